* Stand-ins for the buffers bench. Both buffers are inverter chains, and the conventional one also
* charges cx_conventional at A and at B on every edge where the recycling one charges cx_recycling, so
* the two supplies differ by 2 (cx_conventional - cx_recycling) VDD f. pump_core is a two-phase diode pump.
.param cx_conventional=1p cx_recycling=0 flying=10p tank=4p delay_a=1 delay_b=1
.model pump_diode D(IS=1e-6 N=1)

.subckt inverter in out vdd vss
XN out in vss vss sg13_lv_nmos w=2u l=0.13u
XP out in vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends inverter

.subckt clock_buffer CLK A B RELEASE VNEG VDD VSS
XA1 CLK a1 VDD VSS inverter
RA a1 a2 1
CA a2 VSS 20f
XA2 a2 A VDD VSS inverter
RB CLK b1 1
CB b1 VSS 20f
XB1 b1 B VDD VSS inverter
CXA A VSS {cx_conventional}
CXB B VSS {cx_conventional}
RRELEASE RELEASE VDD 1k
.ends clock_buffer

.subckt clock_buffer_recycling CLK A B RELEASE VNEG VDD VSS
XA1 CLK a1 VDD VSS inverter
RA a1 a2 {delay_a}
CA a2 VSS 20f
XA2 a2 A VDD VSS inverter
RB CLK b1 {delay_b}
CB b1 VSS 20f
XB1 b1 B VDD VSS inverter
CXA A VSS {cx_recycling}
CXB B VSS {cx_recycling}
RRELEASE RELEASE VDD 1k
.ends clock_buffer_recycling

.subckt pump_core A B VNEG VDD VSS N1 N2
CFLYA A N1 {flying}
DCLAMPA N1 VSS pump_diode
DOUTA VNEG N1 pump_diode
CFLYB B N2 {flying}
DCLAMPB N2 VSS pump_diode
DOUTB VNEG N2 pump_diode
.ends pump_core

.subckt reservoir VNEG VSS
CRESERVOIR VNEG VSS {tank}
.ends reservoir
