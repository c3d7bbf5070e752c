divider with a resistor that has no value
V1 in 0 1.2
R1 in out
R2 out 0 20k
.tran 1n 10n
.meas tran vout FIND v(out) AT=5n
.end
