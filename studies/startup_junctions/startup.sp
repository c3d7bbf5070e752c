pump_core start-up junction bias, ${case}
.lib cornerMOSlv.lib ${mos}
.lib cornerCAP.lib ${cap}
.include ${pump_core}
.temp ${temp}

.param vdd=${vdd} period=50n clock_edge=100p iload=${iload}
.param wn_last=${wn_last} wp_last=${wp_last} ngn_last=${ngn_last} ngp_last=${ngp_last}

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
XA2 a_mid a vdd vss inverter wn={wn_last} wp={wp_last} ngn={ngn_last} ngp={ngp_last}
XB1 clkb b_mid vdd vss inverter wn=10u wp=20u ngn=2 ngp=4
XB2 b_mid b vdd vss inverter wn={wn_last} wp={wp_last} ngn={ngn_last} ngp={ngp_last}

* PUMP AND LOAD
XPUMP a b vneg vdd vss n1 n2 pump_core
CRESERVOIR vneg vss 40p
ILOAD vss vneg {iload}

* JUNCTION AND STRESS PROBES
* Unloaded behavioural sources turn each difference into a node, so that no measure needs par().
BP1 p1_bias 0 V=v(n1)-v(vss)
BP2 p2_bias 0 V=v(n2)-v(vss)
BN1 n1_bias 0 V=v(vneg)-v(n1)
BN2 n2_bias 0 V=v(vneg)-v(n2)
BS1 n1_n2 0 V=v(n1)-v(n2)
BS2 n2_n1 0 V=v(n2)-v(n1)

.ic v(vneg)=0 v(n1)=0 v(n2)=0
.tran ${step} 4u 0 ${step}

* P+ OF MP1 AND MP2 ABOVE THEIR N-WELL
.meas tran n1_above_vss MAX v(p1_bias)
.meas tran n2_above_vss MAX v(p2_bias)
.meas tran n1_above_vss_settled MAX v(p1_bias) FROM=3.5u TO=4u
.meas tran n2_above_vss_settled MAX v(p2_bias) FROM=3.5u TO=4u
.meas tran n1_first_above_0p5 TRIG v(p1_bias) VAL=0.5 RISE=1 TARG v(p1_bias) VAL=0.5 FALL=1
.meas tran n1_last_above_0p5 WHEN v(p1_bias)=0.5 RISE=LAST
.meas tran n2_last_above_0p5 WHEN v(p2_bias)=0.5 RISE=LAST

* N+ OF MN1 AND MN2 BELOW THEIR ISOLATED P-WELL
.meas tran n1_below_vneg MAX v(n1_bias)
.meas tran n2_below_vneg MAX v(n2_bias)
.meas tran n1_below_vneg_settled MAX v(n1_bias) FROM=3.5u TO=4u
.meas tran n2_below_vneg_settled MAX v(n2_bias) FROM=3.5u TO=4u
.meas tran n2_first_below_0p5 TRIG v(n2_bias) VAL=0.5 RISE=1 TARG v(n2_bias) VAL=0.5 FALL=1
.meas tran n1_last_below_0p5 WHEN v(n1_bias)=0.5 RISE=LAST
.meas tran n2_last_below_0p5 WHEN v(n2_bias)=0.5 RISE=LAST

* JUNCTION CURRENT
* PSP reports a forward junction current under ijs, because the forward-biased node is the source
* side of the symmetric model. The junction at the tied source and body never sees bias.
* The device paths follow the instance names in pump_core.spice. The .save list names every measured
* vector, because a bare .save all beside device vectors makes ngspice drop the node names.
.save v(p1_bias) v(p2_bias) v(n1_bias) v(n2_bias) v(n1_n2) v(n2_n1) v(vneg) v(a) v(b) @n.xpump.xmp.xm1.xm1.nsg13_lv_pmos[ijs] @n.xpump.xmp.xm2.xm1.nsg13_lv_pmos[ijs] @n.xpump.xmn.xi.xm1.xm1.nsg13_lv_nmos[ijs] @n.xpump.xmn.xi.xm2.xm1.nsg13_lv_nmos[ijs]
.meas tran mp1_junction_peak MAX @n.xpump.xmp.xm1.xm1.nsg13_lv_pmos[ijs]
.meas tran mp2_junction_peak MAX @n.xpump.xmp.xm2.xm1.nsg13_lv_pmos[ijs]
.meas tran mn1_junction_peak MAX @n.xpump.xmn.xi.xm1.xm1.nsg13_lv_nmos[ijs]
.meas tran mn2_junction_peak MAX @n.xpump.xmn.xi.xm2.xm1.nsg13_lv_nmos[ijs]
.meas tran mp1_junction_charge INTEG @n.xpump.xmp.xm1.xm1.nsg13_lv_pmos[ijs]
.meas tran mp2_junction_charge INTEG @n.xpump.xmp.xm2.xm1.nsg13_lv_pmos[ijs]
.meas tran mn1_junction_charge INTEG @n.xpump.xmn.xi.xm1.xm1.nsg13_lv_nmos[ijs]
.meas tran mn2_junction_charge INTEG @n.xpump.xmn.xi.xm2.xm1.nsg13_lv_nmos[ijs]

* ACROSS MN1 AND MP2
.meas tran n1_over_n2 MAX v(n1_n2)
.meas tran n2_over_n1 MAX v(n2_n1)
.meas tran n1_over_n2_settled MAX v(n1_n2) FROM=3.5u TO=4u
.meas tran n2_over_n1_settled MAX v(n2_n1) FROM=3.5u TO=4u

* OUTPUT
.meas tran vneg_final AVG v(vneg) FROM=3.5u TO=4u

* BUFFER EDGES, FIRST AND SETTLED
.meas tran a_rise_first TRIG v(a) VAL={0.1*vdd} RISE=1 TARG v(a) VAL={0.9*vdd} RISE=1
.meas tran b_fall_first TRIG v(b) VAL={0.9*vdd} FALL=1 TARG v(b) VAL={0.1*vdd} FALL=1
.meas tran a_rise TRIG v(a) VAL={0.1*vdd} RISE=78 TARG v(a) VAL={0.9*vdd} RISE=78
.meas tran a_fall TRIG v(a) VAL={0.9*vdd} FALL=78 TARG v(a) VAL={0.1*vdd} FALL=78
.meas tran b_rise TRIG v(b) VAL={0.1*vdd} RISE=78 TARG v(b) VAL={0.9*vdd} RISE=78
.meas tran b_fall TRIG v(b) VAL={0.9*vdd} FALL=78 TARG v(b) VAL={0.1*vdd} FALL=78
.meas tran skew_first TRIG v(a) VAL={vdd/2} RISE=1 TARG v(b) VAL={vdd/2} FALL=1
.meas tran skew TRIG v(a) VAL={vdd/2} RISE=78 TARG v(b) VAL={vdd/2} FALL=78

.control
set num_threads=1
.endc

.end
