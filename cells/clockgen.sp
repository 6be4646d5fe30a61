.subckt clockgen_inv a y vdd vss wn=0.42 wp=0.84 length_n=0.15 length_p=0.15 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={length_n} nf={nf} ad={0.29*wn/nf*floor((nf+1)/2)} as={0.29*wn/nf*(floor(nf/2)+1)} pd={2*(wn/nf+0.29)*floor((nf+1)/2)} ps={2*(wn/nf+0.29)*(floor(nf/2)+1)} ; set by instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l={length_p} nf={nf} ad={0.29*wp/nf*floor((nf+1)/2)} as={0.29*wp/nf*(floor(nf/2)+1)} pd={2*(wp/nf+0.29)*floor((nf+1)/2)} ps={2*(wp/nf+0.29)*(floor(nf/2)+1)} ; set by instance
.ends clockgen_inv

.subckt clockgen_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set by instance
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set by instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set by instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set by instance
.ends clockgen_nand2

.subckt clockgen_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set by instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set by instance
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set by instance
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set by instance
.ends clockgen_nor2

.subckt clockgen_nand3 a b c y vdd vss wn=1.26 wp=0.84
xna y a mida vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set by instance
xnb mida b midb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set by instance
xnc midb c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set by instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set by instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set by instance
xpc y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set by instance
.ends clockgen_nand3

.subckt clockgen_nor3 a b c y vdd vss wn=0.42 wp=2.52
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set by instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set by instance
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} ; set by instance
xpa mida a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set by instance
xpb midb b mida vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set by instance
xpc y c midb vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} ; set by instance
.ends clockgen_nor3

.subckt clockgen CLK CLK_EN P1 P1B P2 P2B P1E P1EB P2E P2EB CKA CKB CT CTB CE CEB VDDA VSS

* clock gating
* CLK reaches only gate inputs that a low CLK_EN or a low run holds static.
xenb CLK_EN en_b VDDA VSS clockgen_inv ; minimum, two gate loads
xreq1 CLK CLK_EN request_1 VDDA VSS clockgen_nand2 ; minimum, low CLK load
xreq2 CLK en_b request_2 VDDA VSS clockgen_nor2 ; minimum, low CLK load
xreq2b request_2 request_2_b VDDA VSS clockgen_inv wn=0.84 wp=1.68 ; drives core and CKB buffer

* run latch
* run rises with CLK_EN and falls on the CLK fall after CLK_EN, so the decision
* in the gap after the last P2 still gets CE and CKA.
xrunrst CLK CLK_EN run_b run_reset VDDA VSS clockgen_nor3 ; minimum, static while gated
xrun run_reset run_b run VDDA VSS clockgen_nor2 ; minimum latch
xrunb CLK_EN run run_b VDDA VSS clockgen_nor2 ; minimum latch

* digit steering clocks
xckan CLK run cka_n VDDA VSS clockgen_nand2 wn=1 wp=1 ; drives 50 fF buffer
xcka cka_n CKA VDDA VSS clockgen_inv wn=2 wp=4 ; 50 fF in 0.1 ns
xckb request_2_b CKB VDDA VSS clockgen_inv wn=2 wp=4 ; 50 fF in 0.1 ns

* non-overlap core
* each grant waits for the delayed late phase of the other side, taken from
* the loaded output so the gap counts the real 1 pF edge.
xgrant1 request_1 hold_2 grant_1 VDDA VSS clockgen_nor2 wn=0.42 wp=1.68 ; minimum, one buffer load
xgrant2 request_2_b hold_1 grant_2 VDDA VSS clockgen_nor2 wn=0.42 wp=1.68 ; minimum, one buffer load
xbuf1a grant_1 grant_1_b VDDA VSS clockgen_inv wn=0.42 wp=0.84 ; minimum
xbuf1b grant_1_b early_1 VDDA VSS clockgen_inv wn=1.5 wp=3 ; drives four gates and the lead delay
xbuf2a grant_2 grant_2_b VDDA VSS clockgen_inv wn=0.42 wp=0.84 ; minimum
xbuf2b grant_2_b early_2 VDDA VSS clockgen_inv wn=1.5 wp=3 ; drives four gates and the lead delay

* lead delay, early phase falls first
* every delay stage is a long-channel NMOS discharging a MIM capacitor from a
* sharp input edge. Its delay moves least over the corners, because the colder
* corner gains mobility where it loses threshold.
xlead1a early_1 lead_1_a VDDA VSS clockgen_inv ; minimum, sharp edge into the delay stage
xlead1b lead_1_a lead_1_b VDDA VSS clockgen_inv wn=0.42 length_n=1 ; weak pull-down sets the lead
xclead1 lead_1_b VSS sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 ; 42 fF, lead 0.6 ns at ff, -40 C, 1.9 V
xlead1c lead_1_b lead_1_c VDDA VSS clockgen_inv ; minimum, squares the edge
xlead1d lead_1_c late_1 VDDA VSS clockgen_inv ; minimum
xlead2a early_2 lead_2_a VDDA VSS clockgen_inv ; minimum, sharp edge into the delay stage
xlead2b lead_2_a lead_2_b VDDA VSS clockgen_inv wn=0.42 length_n=1 ; weak pull-down sets the lead
xclead2 lead_2_b VSS sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43 ; 42 fF, lead 0.6 ns at ff, -40 C, 1.9 V
xlead2c lead_2_b lead_2_c VDDA VSS clockgen_inv ; minimum, squares the edge
xlead2d lead_2_c late_2 VDDA VSS clockgen_inv ; minimum

* phase 1 drivers
xp1pre early_1 late_1 p1_n VDDA VSS clockgen_nor2 wn=1 wp=4 ; drives two driver chains
xp1a p1_n p1_a VDDA VSS clockgen_inv wn=0.6 wp=1.2 ; fanout 5
xp1b p1_a p1_c VDDA VSS clockgen_inv wn=3 wp=6 ; fanout 5
xp1c p1_c P1 VDDA VSS clockgen_inv wn=16 wp=32 nf=4 ; 1 pF edge near 0.4 ns
xp1ba p1_n p1b_a VDDA VSS clockgen_inv wn=2 wp=4 ; fanout 8
xp1bb p1b_a P1B VDDA VSS clockgen_inv wn=16 wp=32 nf=4 ; 1 pF edge near 0.4 ns
xp1epre early_1 VSS p1e_n VDDA VSS clockgen_nor2 wn=1 wp=4 ; same gate as P1 predriver for equal rise
xp1ea p1e_n p1e_a VDDA VSS clockgen_inv wn=0.6 wp=1.2 ; fanout 5
xp1eb p1e_a p1e_c VDDA VSS clockgen_inv wn=3 wp=6 ; fanout 5
xp1ec p1e_c P1E VDDA VSS clockgen_inv wn=16 wp=32 nf=4 ; 1 pF edge near 0.4 ns
xp1eba p1e_n p1eb_a VDDA VSS clockgen_inv wn=2 wp=4 ; fanout 8
xp1ebb p1eb_a P1EB VDDA VSS clockgen_inv wn=16 wp=32 nf=4 ; 1 pF edge near 0.4 ns

* phase 2 drivers
xp2pre early_2 late_2 p2_n VDDA VSS clockgen_nor2 wn=1 wp=4 ; drives two driver chains
xp2a p2_n p2_a VDDA VSS clockgen_inv wn=0.6 wp=1.2 ; fanout 5
xp2b p2_a p2_c VDDA VSS clockgen_inv wn=3 wp=6 ; fanout 5
xp2c p2_c P2 VDDA VSS clockgen_inv wn=16 wp=32 nf=4 ; 1 pF edge near 0.4 ns
xp2ba p2_n p2b_a VDDA VSS clockgen_inv wn=2 wp=4 ; fanout 8
xp2bb p2b_a P2B VDDA VSS clockgen_inv wn=16 wp=32 nf=4 ; 1 pF edge near 0.4 ns
xp2epre early_2 VSS p2e_n VDDA VSS clockgen_nor2 wn=1 wp=4 ; same gate as P2 predriver for equal rise
xp2ea p2e_n p2e_a VDDA VSS clockgen_inv wn=0.6 wp=1.2 ; fanout 5
xp2eb p2e_a p2e_c VDDA VSS clockgen_inv wn=3 wp=6 ; fanout 5
xp2ec p2e_c P2E VDDA VSS clockgen_inv wn=16 wp=32 nf=4 ; 1 pF edge near 0.4 ns
xp2eba p2e_n p2eb_a VDDA VSS clockgen_inv wn=2 wp=4 ; fanout 8
xp2ebb p2eb_a P2EB VDDA VSS clockgen_inv wn=16 wp=32 nf=4 ; 1 pF edge near 0.4 ns

* non-overlap delay, from each loaded late phase back to the other grant
xhold1a P1 hold_1_a VDDA VSS clockgen_inv ; minimum, sharp edge into the delay stage
xhold1b hold_1_a hold_1_b VDDA VSS clockgen_inv wn=0.42 length_n=1 ; weak pull-down sets the gap
xchold1b hold_1_b VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, gap 1.5 ns or more at fast_hot
xhold1c hold_1_b hold_1_c VDDA VSS clockgen_inv ; minimum, sharp edge into the delay stage
xhold1d hold_1_c hold_1_d VDDA VSS clockgen_inv wn=0.42 length_n=1 ; weak pull-down sets the gap
xchold1d hold_1_d VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, gap 1.5 ns or more at fast_hot
xhold1e hold_1_d hold_1_e VDDA VSS clockgen_inv ; minimum, squares the edge
xhold1f hold_1_e hold_1 VDDA VSS clockgen_inv ; minimum
xhold2a P2 hold_2_a VDDA VSS clockgen_inv ; minimum, sharp edge into the delay stage
xhold2b hold_2_a hold_2_b VDDA VSS clockgen_inv wn=0.42 length_n=1 ; weak pull-down sets the gap
xchold2b hold_2_b VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, gap 1.5 ns or more at fast_hot
xhold2c hold_2_b hold_2_c VDDA VSS clockgen_inv ; minimum, sharp edge into the delay stage
xhold2d hold_2_c hold_2_d VDDA VSS clockgen_inv wn=0.42 length_n=1 ; weak pull-down sets the gap
xchold2d hold_2_d VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34 fF, gap 1.5 ns or more at fast_hot
xhold2e hold_2_d hold_2_e VDDA VSS clockgen_inv ; minimum, squares the edge
xhold2f hold_2_e hold_2 VDDA VSS clockgen_inv ; minimum

* comparator track clock, high while either phase is high
* it follows the late phases, not the early ones: the comparators' bottom plates kick their input node when
* they let go, and that kick must come after the mdac top plates have opened on the early phase
xcti p1_n p2_n ct_int VDDA VSS clockgen_nand2 wn=1 wp=1.2 ; fanout 5
xctb ct_int CTB VDDA VSS clockgen_inv wn=1 wp=2 ; two comparators and wire
xcta ct_int ct_int_b VDDA VSS clockgen_inv wn=0.6 wp=1.2 ; fanout 4
xct ct_int_b CT VDDA VSS clockgen_inv wn=1 wp=2 ; two comparators and wire

* comparator evaluate clock
* CE rises a short delay after CT falls, once the comparator bottom plates have
* settled at VCM, and falls as soon as CT rises. The arm latch keeps CE low
* until the first early phase after enable, because CT is also low before it.
xctd1 ct_int_b ct_delay_a VDDA VSS clockgen_inv wn=0.42 length_n=1 ; weak pull-down sets the CE delay
xcctd ct_delay_a VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 ; 10 fF, bottom plates settle first
xctd2 ct_delay_a ct_delay_b VDDA VSS clockgen_inv ; minimum, squares the edge
xarm run_b arm_b arm VDDA VSS clockgen_nor2 ; minimum latch
xarmb ct_int arm arm_b VDDA VSS clockgen_nor2 ; minimum latch
xcepre ct_int_b ct_delay_b arm ce_pre_b VDDA VSS clockgen_nand3 ; minimum
xcea ce_pre_b ce_mid VDDA VSS clockgen_inv wn=0.6 wp=1.2 ; fanout 4
xceb ce_mid CEB VDDA VSS clockgen_inv wn=2 wp=4 ; two comparators and wire
xce CEB CE VDDA VSS clockgen_inv wn=2 wp=4 ; two comparators and wire

* wire loads
cw_request_2_b request_2_b VSS 2f
cw_early_1 early_1 VSS 3f
cw_early_2 early_2 VSS 3f
cw_ct_int ct_int VSS 2f
cw_ct CT VSS 20f
cw_ctb CTB VSS 20f
cw_ce CE VSS 20f
cw_ceb CEB VSS 20f
.ends clockgen
