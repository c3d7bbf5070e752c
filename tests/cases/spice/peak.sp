triangle peak and a crossing that never comes
V1 a 0 PWL(0 0 5n 1 10n 0)
R1 a 0 1k
.tran 0.1n 10n
.meas tran peak MAX v(a)
.meas tran never WHEN v(a)=2 CROSS=1
.end
