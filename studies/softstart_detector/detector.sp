soft-start detector of clock_buffer, VNEG ramped down and back with CLK held low

.param ramp=20u
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk vss 0
VNEG vneg vss PWL(0 0 1u 0 {1u+ramp} {-vdd} {1u+2*ramp} 0)
XBUF clk a b release vneg vdd vss clock_buffer

.tran 10n {1u+2*ramp} 0 10n
.meas tran release_v FIND v(vneg) WHEN v(release)={vdd/2} RISE=1
.meas tran engage_v FIND v(vneg) WHEN v(release)={vdd/2} FALL=1
.meas tran supply_idle_ua AVG par('-1e6*i(vdd)') FROM=0 TO=1u
.meas tran vneg_idle_ua AVG par('-1e6*i(vneg)') FROM=0 TO=1u

.end
