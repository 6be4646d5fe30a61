.subckt mdac_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; minimum logic
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; high-vt, off leakage at fast_hot
.ends mdac_inv

.subckt mdac_drv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; 0.3 ns edge into 300 fF of switch gates
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; twice n
.ends mdac_drv

.subckt mdac_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.15 ps=2.58 pd=1.3 ; stacked pair, twice the inverter
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.15 ps=2.58 pd=1.3 ; stacked pair
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; as the inverter
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; as the inverter
.ends mdac_nand2

.subckt mdac_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as the inverter
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as the inverter
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.6 l=0.15 as=0.75 ad=0.38 ps=5.78 pd=2.6 ; stacked pair, twice the inverter
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=2.6 l=0.15 as=0.38 ad=0.75 ps=2.6 pd=5.78 ; stacked pair
.ends mdac_nor2

* low-vt transmission gates for mid-rail signals
.subckt mdac_tg a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 768 ohm with p at slow_cold, 0.9 V
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; shortest low-vt p with a model
.ends mdac_tg

.subckt mdac_tgt a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; small channel charge, its split follows the signal
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 3.9 kohm with n at slow_cold, ten time constants of 1 pF in a phase
.ends mdac_tgt

.subckt mdac_tgs a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; about 1.5 kohm at slow_cold, comparator mux
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; pairs with n
.ends mdac_tgs

* transparent latch, q follows d while en is high
.subckt mdac_latch d en enb q vdd vss
xtin d en x enb vdd vss mdac_tgl
xinv x xb vdd vss mdac_inv
xback xb q vdd vss mdac_inv
xtfb q enb x en vdd vss mdac_tgl
.ends mdac_latch

* transparent latch with clear, takes inverted data
.subckt mdac_latchr db en enb clr q vdd vss
xtin db en x enb vdd vss mdac_tgl
xout x clr q vdd vss mdac_nor2
xback q xb vdd vss mdac_inv
xtfb xb enb x en vdd vss mdac_tgl
.ends mdac_latchr

.subckt mdac_tgl a en b enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; logic level pass gate
xp a enb b vdd sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; logic level pass gate
.ends mdac_tgl

* digit bit, set through its window, cleared while the pair tracks
.subckt mdac_digit set window clrb q vdd vss
xgate set window sb vdd vss mdac_nand2
xq sb qb q vdd vss mdac_nand2
xqb clrb q qb vdd vss mdac_nand2
.ends mdac_digit

* switch control with both polarities
.subckt mdac_ctl a y yb vdd vss
xbuf a ab vdd vss mdac_inv
xy ab y vdd vss mdac_drv
xyb y yb vdd vss mdac_drv
.ends mdac_ctl

.subckt mdac_switches VINP VINN VOUTP VOUTN SUMP SUMN VREFP VREFN VCM
+ TAP TAN TBP TBN BSAP BFAP BSAN BFAN BSBP BSBN CMPINP CMPINN
+ CHP CHN CLP CLN HI_A LO_A HI_B LO_B SAMPLE_IN BIAS_EN
+ P1 P1B P2 P2B P1E P1EB P2E P2EB CKA CKB VDDA VSS

* residue mode
* the level from the controller is retimed so that it only changes inside a phase, never near a gap
xbiasn BIAS_EN BIAS_ENB VDDA VSS mdac_inv
xresa SAMPLE_IN P2 P2B BIAS_ENB RES_A VDDA VSS mdac_latchr
xresan RES_A RES_AB VDDA VSS mdac_inv
xresb RES_AB P1 P1B BIAS_ENB RES_B VDDA VSS mdac_latchr
xsel RES_B SEL VDDA VSS mdac_inv

* pair a track and hold
xha P1 RES_A HOLDA_N VDDA VSS mdac_nand2
xhold_a HOLDA_N HOLDA HOLDAB VDDA VSS mdac_ctl2
xtab1 P1 RES_AB TAB1 VDDA VSS mdac_nand2
xtab TAB1 P2B TRKA VDDA VSS mdac_nand2
xtat1 P1E RES_AB TAT1 VDDA VSS mdac_nand2
xtat TAT1 P2EB TRKAT VDDA VSS mdac_nand2
xtop_a TRKAT TOPA TOPAB VDDA VSS mdac_ctl
xtrkan TRKA TRKAB VDDA VSS mdac_inv
xina TRKAB RES_B INA0 VDDA VSS mdac_nor2
xin_a INA0 INA INAB VDDA VSS mdac_ctl
xoutsa TRKAB SEL OUTSA0 VDDA VSS mdac_nor2
xouts_a OUTSA0 OUTSA OUTSAB VDDA VSS mdac_ctl
xoutfa HOLDA OUTSA0 OUTFA_N VDDA VSS mdac_nor2
xoutf_a OUTFA_N OUTFA OUTFAB VDDA VSS mdac_ctl2

* pair b track and hold
xhb P2 RES_B HOLDB_N VDDA VSS mdac_nand2
xhold_b HOLDB_N HOLDB HOLDBB VDDA VSS mdac_ctl2
xtbb1 P2 SEL TBB1 VDDA VSS mdac_nand2
xtbb TBB1 P1B TRKB VDDA VSS mdac_nand2
xtbt1 P2E SEL TBT1 VDDA VSS mdac_nand2
xtbt TBT1 P1EB TRKBT VDDA VSS mdac_nand2
xtop_b TRKBT TOPB TOPBB VDDA VSS mdac_ctl
xouts_b TRKB OUTSB OUTSBB VDDA VSS mdac_ctl

* digit latches
* each bit is cleared while its pair tracks and while the bias is off
xclra TRKA BIAS_ENB CLRAB VDDA VSS mdac_nor2
xclrb TRKB BIAS_ENB CLRBB VDDA VSS mdac_nor2
xdha CHP CKA CLRAB HA VDDA VSS mdac_digit
xdhna CHN CKA CLRAB HNA VDDA VSS mdac_digit
xdla CLP CKA CLRAB LA VDDA VSS mdac_digit
xdlna CLN CKA CLRAB LNA VDDA VSS mdac_digit
xdhb CHP CKB CLRBB HB VDDA VSS mdac_digit
xdhnb CHN CKB CLRBB HNB VDDA VSS mdac_digit
xdlb CLP CKB CLRBB LB VDDA VSS mdac_digit
xdlnb CLN CKB CLRBB LNB VDDA VSS mdac_digit

* reference selection
* a reference switch closes only on a valid digit, so a late decision delays the reference but never picks a wrong one
xmida HNA LA MIDA_N VDDA VSS mdac_nand2
xmidai MIDA_N MIDA VDDA VSS mdac_inv
xrpa1 HOLDA HA RPA_N VDDA VSS mdac_nand2
xrp_a RPA_N RPA RPAB VDDA VSS mdac_ctl2
xrna1 HOLDA LNA RNA_N VDDA VSS mdac_nand2
xrn_a RNA_N RNA RNAB VDDA VSS mdac_ctl2
xrma1 HOLDA MIDA RMA_N VDDA VSS mdac_nand2
xrm_a RMA_N RMA RMAB VDDA VSS mdac_ctl2
xmidb HNB LB MIDB_N VDDA VSS mdac_nand2
xmidbi MIDB_N MIDB VDDA VSS mdac_inv
xrpb1 HOLDB HB RPB_N VDDA VSS mdac_nand2
xrp_b RPB_N RPB RPBB VDDA VSS mdac_ctl2
xrnb1 HOLDB LNB RNB_N VDDA VSS mdac_nand2
xrn_b RNB_N RNB RNBB VDDA VSS mdac_ctl2
xrmb1 HOLDB MIDB RMB_N VDDA VSS mdac_nand2
xrm_b RMB_N RMB RMBB VDDA VSS mdac_ctl2

* output latches for the controller
* open while the pair holds, so a digit stays readable for a whole cycle after its latch is cleared
xopena HOLDA_N BIAS_EN OPENA VDDA VSS mdac_nand2
xopenai OPENA OPENA_N VDDA VSS mdac_inv
xopenb HOLDB_N BIAS_EN OPENB VDDA VSS mdac_nand2
xopenbi OPENB OPENB_N VDDA VSS mdac_inv
xqha HA OPENA OPENA_N QHA VDDA VSS mdac_latch
xqla LNA OPENA OPENA_N QLA VDDA VSS mdac_latch
xqhb HB OPENB OPENB_N QHB VDDA VSS mdac_latch
xqlb LNB OPENB OPENB_N QLB VDDA VSS mdac_latch
xohai QHA HI_AN VDDA VSS mdac_inv
xoha HI_AN HI_A VDDA VSS mdac_inv
xolai QLA LO_AN VDDA VSS mdac_inv
xola LO_AN LO_A VDDA VSS mdac_inv
xohbi QHB HI_BN VDDA VSS mdac_inv
xohb HI_BN HI_B VDDA VSS mdac_inv
xolbi QLB LO_BN VDDA VSS mdac_inv
xolb LO_BN LO_B VDDA VSS mdac_inv

* comparator input
xselb SEL SELI_N VDDA VSS mdac_inv
xseld SELI_N SELD VDDA VSS mdac_inv
xseldb SELD SELDB VDDA VSS mdac_inv
xmuxip VINP CMPINP SELD SELDB VDDA VSS mdac_tgs
xmuxin VINN CMPINN SELD SELDB VDDA VSS mdac_tgs
xmuxop VOUTP CMPINP SELDB SELD VDDA VSS mdac_tgs
xmuxon VOUTN CMPINN SELDB SELD VDDA VSS mdac_tgs

* pair a switches
* the top plate of the p side feeds the inverting input of the p output. the top-plate switches are small,
* because the share of their channel charge that stays on the top plate follows the bottom-plate switches'
* resistance, and so the signal
xsatp TAP VCM TOPA TOPAB VDDA VSS mdac_tgt
xsatn TAN VCM TOPA TOPAB VDDA VSS mdac_tgt
xsasp TAP SUMN HOLDA HOLDAB VDDA VSS mdac_tg
xsasn TAN SUMP HOLDA HOLDAB VDDA VSS mdac_tg
xsaisp BSAP VINP INA INAB VDDA VSS mdac_tg
xsaifp BFAP VINP INA INAB VDDA VSS mdac_tg
xsaisn BSAN VINN INA INAB VDDA VSS mdac_tg
xsaifn BFAN VINN INA INAB VDDA VSS mdac_tg
xsaosp BSAP VOUTP OUTSA OUTSAB VDDA VSS mdac_tg
xsaosn BSAN VOUTN OUTSA OUTSAB VDDA VSS mdac_tg
xsaofp BFAP VOUTP OUTFA OUTFAB VDDA VSS mdac_tg
xsaofn BFAN VOUTN OUTFA OUTFAB VDDA VSS mdac_tg
xsarpp BSAP VREFP RPA RPAB VDDA VSS mdac_tg
xsarpn BSAN VREFN RPA RPAB VDDA VSS mdac_tg
xsarnp BSAP VREFN RNA RNAB VDDA VSS mdac_tg
xsarnn BSAN VREFP RNA RNAB VDDA VSS mdac_tg
xsarmp BSAP VCM RMA RMAB VDDA VSS mdac_tg
xsarmn BSAN VCM RMA RMAB VDDA VSS mdac_tg

* pair b switches
xsbtp TBP VCM TOPB TOPBB VDDA VSS mdac_tgt
xsbtn TBN VCM TOPB TOPBB VDDA VSS mdac_tgt
xsbsp TBP SUMN HOLDB HOLDBB VDDA VSS mdac_tg
xsbsn TBN SUMP HOLDB HOLDBB VDDA VSS mdac_tg
xsbosp BSBP VOUTP OUTSB OUTSBB VDDA VSS mdac_tg
xsbosn BSBN VOUTN OUTSB OUTSBB VDDA VSS mdac_tg
xsbrpp BSBP VREFP RPB RPBB VDDA VSS mdac_tg
xsbrpn BSBN VREFN RPB RPBB VDDA VSS mdac_tg
xsbrnp BSBP VREFN RNB RNBB VDDA VSS mdac_tg
xsbrnn BSBN VREFP RNB RNBB VDDA VSS mdac_tg
xsbrmp BSBP VCM RMB RMBB VDDA VSS mdac_tg
xsbrmn BSBN VCM RMB RMBB VDDA VSS mdac_tg

* wire loads
cw_sump SUMP VSS 10f
cw_sumn SUMN VSS 10f
cw_voutp VOUTP VSS 30f
cw_voutn VOUTN VSS 30f
cw_cmpinp CMPINP VSS 15f
cw_cmpinn CMPINN VSS 15f
cw_topa TOPA VSS 20f
cw_topab TOPAB VSS 20f
cw_topb TOPB VSS 20f
cw_topbb TOPBB VSS 20f
cw_holda HOLDA VSS 20f
cw_holdab HOLDAB VSS 20f
cw_holdb HOLDB VSS 20f
cw_holdbb HOLDBB VSS 20f
cw_ina INA VSS 20f
cw_inab INAB VSS 20f
cw_outsa OUTSA VSS 15f
cw_outsab OUTSAB VSS 15f
cw_outfa OUTFA VSS 15f
cw_outfab OUTFAB VSS 15f
cw_outsb OUTSB VSS 15f
cw_outsbb OUTSBB VSS 15f
cw_hia HI_A VSS 20f
cw_loa LO_A VSS 20f
cw_hib HI_B VSS 20f
cw_lob LO_B VSS 20f
.ends mdac_switches

* switch control from an active-low input
.subckt mdac_ctl2 an y yb vdd vss
xy an y vdd vss mdac_drv
xyb y yb vdd vss mdac_drv
.ends mdac_ctl2
