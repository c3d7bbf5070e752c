pump_core settled point at the sizes of designs/switch_driver.toml

* The model study sets every parameter of the next two lines by name, and the corner's
* capacitance in c_flying, so this deck is its only testbench.
.param period=50n clock_edge=100p c_flying=10p alpha=0 beta=0 reservoir=40p
.param step=100p settle_periods=60 window_periods=20
.param vstart={-(vdd-iload*period/(2*c_flying))}
.param window_start={settle_periods*period} window_middle={(settle_periods+window_periods/2)*period}
.param stop={(settle_periods+window_periods)*period}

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
* The reservoir and the alpha and beta parasitics are ideal capacitors, which a study bench may use.
* The kit's cap_cmim model carries no plate parasitics, so alpha and beta come only from here.
XPUMP a b vneg vdd vss n1 n2 pump_core
CRESERVOIR vneg vss {reservoir}
ILOAD vss vneg {iload}
CALPHA1 n1 vss {alpha*c_flying}
CALPHA2 n2 vss {alpha*c_flying}
CBETA1 a vss {beta*c_flying}
CBETA2 b vss {beta*c_flying}

* VNEG starts near its settled value, and N1 and N2 in the state that A low and B high leave them,
* so that the run settles within a few microseconds.
.ic v(vneg)={vstart} v(n1)={vstart} v(n2)=0
.tran {step} {stop} 0 {step}

* SETTLED WINDOW
.meas tran vneg_v AVG v(vneg) FROM={window_start} TO={stop}
.meas tran supply_ua AVG par('-1e6*i(vdd)') FROM={window_start} TO={stop}
.meas tran vneg_early AVG v(vneg) FROM={window_start} TO={window_middle}
.meas tran vneg_late AVG v(vneg) FROM={window_middle} TO={stop}
.meas tran vneg_drift_mv PARAM='1e3*(vneg_late-vneg_early)'

.end
