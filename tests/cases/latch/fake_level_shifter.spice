.param rdrive=10k cnet=10f hold_pg_z1=10k rout_pg=1 rout_pb=1 rout_sg=1 rout_sb=1 cextra_sg=1f

.subckt fake_level_shifter CON PG PB SG SB VDD VSS VNEG
* CON SELECTS
BPG pg_on VSS V=0.5*(1+tanh(50*(v(CON,VSS)-0.5*v(VDD,VSS))))
BSG sg_on VSS V=1-v(pg_on,VSS)

* LATCH NETS
* Each net is driven to the level that CON asks for through a resistor, so a preset holds it only
* until its capacitor charges. hold_pg_z1 at 1e15 keeps PG_Z1 at its preset.
BPGX1 pg_x1_d VSS V=v(pg_on,VSS)*v(VNEG,VSS)
BPGX2 pg_x2_d VSS V=v(sg_on,VSS)*v(VNEG,VSS)
BPGM pg_m_d VSS V=v(sg_on,VSS)*v(VNEG,VSS)
BPGNOK pg_nok_d VSS V=v(pg_on,VSS)*v(VNEG,VSS)
BPGZ1 pg_z1_d VSS V=v(pg_on,VSS)*v(VDD,VSS)
BPGZ2 pg_z2_d VSS V=v(sg_on,VSS)*v(VDD,VSS)
BPGU pg_u_d VSS V=v(pg_on,VSS)*v(VDD,VSS)
BPGRDY pg_rdy_d VSS V=v(pg_on,VSS)*v(VDD,VSS)
BPGREQ pg_req_d VSS V=v(sg_on,VSS)*v(VDD,VSS)
BSGX1 sg_x1_d VSS V=v(sg_on,VSS)*v(VNEG,VSS)
BSGX2 sg_x2_d VSS V=v(pg_on,VSS)*v(VNEG,VSS)
BSGM sg_m_d VSS V=v(pg_on,VSS)*v(VNEG,VSS)
BSGNOK sg_nok_d VSS V=v(sg_on,VSS)*v(VNEG,VSS)
BSGZ1 sg_z1_d VSS V=v(sg_on,VSS)*v(VDD,VSS)
BSGZ2 sg_z2_d VSS V=v(pg_on,VSS)*v(VDD,VSS)
BSGU sg_u_d VSS V=v(sg_on,VSS)*v(VDD,VSS)
BSGRDY sg_rdy_d VSS V=v(sg_on,VSS)*v(VDD,VSS)
BSGREQ sg_req_d VSS V=v(pg_on,VSS)*v(VDD,VSS)
RPGX1 pg_x1_d PG_x1 {rdrive}
RPGX2 pg_x2_d PG_x2 {rdrive}
RPGM pg_m_d PG_m {rdrive}
RPGNOK pg_nok_d PG_nok {rdrive}
RPGZ1 pg_z1_d PG_z1 {hold_pg_z1}
RPGZ2 pg_z2_d PG_z2 {rdrive}
RPGU pg_u_d PG_u {rdrive}
RPGRDY pg_rdy_d PG_rdy {rdrive}
RPGREQ pg_req_d PG_req {rdrive}
RSGX1 sg_x1_d SG_x1 {rdrive}
RSGX2 sg_x2_d SG_x2 {rdrive}
RSGM sg_m_d SG_m {rdrive}
RSGNOK sg_nok_d SG_nok {rdrive}
RSGZ1 sg_z1_d SG_z1 {rdrive}
RSGZ2 sg_z2_d SG_z2 {rdrive}
RSGU sg_u_d SG_u {rdrive}
RSGRDY sg_rdy_d SG_rdy {rdrive}
RSGREQ sg_req_d SG_req {rdrive}
CPGX1 PG_x1 VSS {cnet}
CPGX2 PG_x2 VSS {cnet}
CPGM PG_m VSS {cnet}
CPGNOK PG_nok VSS {cnet}
CPGZ1 PG_z1 VSS {cnet}
CPGZ2 PG_z2 VSS {cnet}
CPGU PG_u VSS {cnet}
CPGRDY PG_rdy VSS {cnet}
CPGREQ PG_req VSS {cnet}
CSGX1 SG_x1 VSS {cnet}
CSGX2 SG_x2 VSS {cnet}
CSGM SG_m VSS {cnet}
CSGNOK SG_nok VSS {cnet}
CSGZ1 SG_z1 VSS {cnet}
CSGZ2 SG_z2 VSS {cnet}
CSGU SG_u VSS {cnet}
CSGRDY SG_rdy VSS {cnet}
CSGREQ SG_req VSS {cnet}

* OUTPUTS
* The resistor in series with each output sets its rail error against the bench's rload.
XPGP pg_o PG_req VDD VDD sg13_lv_pmos w=2u l=0.13u
XPGN pg_o PG_nok VNEG VNEG sg13_lv_nmos w=1u l=0.13u
XSGP sg_o SG_req VDD VDD sg13_lv_pmos w=2u l=0.13u
XSGN sg_o SG_nok VNEG VNEG sg13_lv_nmos w=1u l=0.13u
XPBP pb_o SG_x1 VSS VSS sg13_lv_pmos w=2u l=0.13u
XPBN pb_o SG_nok VNEG VNEG sg13_lv_nmos w=1u l=0.13u
XSBP sb_o PG_x1 VSS VSS sg13_lv_pmos w=2u l=0.13u
XSBN sb_o PG_nok VNEG VNEG sg13_lv_nmos w=1u l=0.13u
RPG pg_o PG {rout_pg}
RPB pb_o PB {rout_pb}
RSG sg_o SG {rout_sg}
RSB sb_o SB {rout_sb}
CSG SG VSS {cextra_sg}
.ends fake_level_shifter
