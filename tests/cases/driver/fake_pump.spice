* Stand-in for a charge pump, to test the driver bench. A and B come from CLK through inverters, and
* A drives a diode pump onto VNEG. In pump_core, N1 and N2 are held by sources, so the stress and
* junction figures of its two devices can be worked out by hand.
.param n1_level=0.3 n2_level=-1.1 flying=10p push=0 delay_a=1 delay_b=1
.model pump_diode D(IS=1e-6 N=1)

.subckt inverter in out vdd vss
XN out in vss vss sg13_lv_nmos w=1u l=0.13u
XP out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter

.subckt pump_core a b vneg vdd vss n1 n2
XMP n1 n2 vss vss sg13_lv_pmos w=1u l=0.13u
XMN n1 vss vneg vneg sg13_lv_nmos w=1u l=0.13u
VN1 n1 vss {n1_level}
VN2 n2 vss {n2_level}
.ends pump_core

.subckt fake_pump CLK A B N1 N2 VNEG VDD VSS
XA1 CLK a1 VDD VSS inverter
RA a1 a2 {delay_a}
CA a2 VSS 20f
XA2 a2 A VDD VSS inverter
XB1 CLK b1 VDD VSS inverter
XB2 b1 b2 VDD VSS inverter
RB b2 b3 {delay_b}
CB b3 VSS 20f
XB3 b3 B VDD VSS inverter
XPUMP A B VNEG VDD VSS N1 N2 pump_core
CFLY A P {flying}
DCLAMP P VSS pump_diode
DOUT VNEG P pump_diode
CRES VNEG VSS 40p
IPUSH VSS VNEG {push}
.ends fake_pump
