pump_core settled point at the sizes of designs/switch_driver.toml

.param period=50n clock_edge=100p c_flying=10p
.param vstart={-(vdd-iload*period/(2*c_flying))}

.subckt inverter in out vdd vss wn=1u wp=2u ngn=1 ngp=1
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends inverter

* SUPPLIES AND CLOCKS
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk vss PULSE(0 {vdd} 0 {clock_edge} {clock_edge} {period/2-clock_edge} {period})
VCLKB clkb vss PULSE({vdd} 0 0 {clock_edge} {clock_edge} {period/2-clock_edge} {period})

* BUFFER CHAINS
XA1 clk a_mid vdd vss inverter wn=10u wp=20u ngn=2 ngp=4
XA2 a_mid a vdd vss inverter wn=40u wp=120u ngn=8 ngp=12
XB1 clkb b_mid vdd vss inverter wn=10u wp=20u ngn=2 ngp=4
XB2 b_mid b vdd vss inverter wn=40u wp=120u ngn=8 ngp=12

* PUMP AND LOAD
* The reservoir is an ideal capacitor, which this study bench may use.
XPUMP a b vneg vdd vss n1 n2 pump_core
CRESERVOIR vneg vss 40p
ILOAD vss vneg {iload}

.ic v(vneg)={vstart} v(n1)={vstart} v(n2)=0
.tran 100p 4u 0 100p

* SETTLED WINDOW
.meas tran vneg_v AVG v(vneg) FROM=3u TO=4u
.meas tran supply_ua AVG par('-1e6*i(vdd)') FROM=3u TO=4u
.meas tran vneg_early AVG v(vneg) FROM=3u TO=3.5u
.meas tran vneg_late AVG v(vneg) FROM=3.5u TO=4u
.meas tran vneg_drift_mv PARAM='1e3*(vneg_late-vneg_early)'

.end
