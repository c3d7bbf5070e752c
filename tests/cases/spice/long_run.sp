divider run past its step limit
V1 in 0 PULSE(0 1.2 0 1n 1n 10n 20n)
R1 in out 10k
R2 out 0 20k
.tran 10p 1u 0 10p
.meas tran vout AVG v(out) FROM=0.5u TO=1u
.end
