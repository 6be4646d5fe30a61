.subckt comparator INP INN RP RN VCM CT CTB CE CEB OUTP OUTN VDDA VSS

* sampling capacitors, four units for Cin and one for Cref a side
* the bottom plate (c1) faces the switches and the top plate (c0) the latch gate
xcinp1 top_p in_bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF unit, ratio by unit count
xcinp2 top_p in_bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF unit, ratio by unit count
xcinp3 top_p in_bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF unit, ratio by unit count
xcinp4 top_p in_bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF unit, ratio by unit count
xcrefp top_p ref_bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF unit, Cref/Cin = 1/4
xcinn1 top_n in_bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF unit, ratio by unit count
xcinn2 top_n in_bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF unit, ratio by unit count
xcinn3 top_n in_bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF unit, ratio by unit count
xcinn4 top_n in_bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF unit, ratio by unit count
xcrefn top_n ref_bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF unit, Cref/Cin = 1/4

* top plate reset to VCM while tracking
xtopsnp top_p CT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; resets 140 fF in 45 ns at slow_cold, small injection
xtopspp top_p CTB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; resets 140 fF in 45 ns at slow_cold, small injection
xtopsnn top_n CT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; resets 140 fF in 45 ns at slow_cold, small injection
xtopspn top_n CTB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; resets 140 fF in 45 ns at slow_cold, small injection

* bottom plates track the input and the crossed reference
* they let go one and two inverters after CT, so always after the top plates
* open, and must settle at VCM before CE fires the latch, because a
* differential step left on the top plates moves the threshold.
xbtbn bottom_track_b CT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 50 fF of switch gates
xbtbp bottom_track_b CT VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 50 fF of switch gates
xbtn bottom_track bottom_track_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 50 fF of switch gates
xbtp bottom_track bottom_track_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 50 fF of switch gates
xinsnp in_bottom_p bottom_track INP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; 5 kohm at slow_cold, tracks 100 fF in 1 ns
xinspp in_bottom_p bottom_track_b INP VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; 5 kohm at slow_cold, tracks 100 fF in 1 ns
xinsnn in_bottom_n bottom_track INN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; 5 kohm at slow_cold, tracks 100 fF in 1 ns
xinspn in_bottom_n bottom_track_b INN VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; 5 kohm at slow_cold, tracks 100 fF in 1 ns
xrefsnp ref_bottom_p bottom_track RN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; static reference, settles within the phase
xrefspp ref_bottom_p bottom_track_b RN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; static reference, settles within the phase
xrefsnn ref_bottom_n bottom_track RP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; static reference, settles within the phase
xrefspn ref_bottom_n bottom_track_b RP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; static reference, settles within the phase

* bottom plates to VCM for the decision
* the Cref switches are sized so that both branches settle with one time
* constant and the top plates see no differential transient on the way.
xincmnp in_bottom_p bottom_track_b VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; settles 100 fF well before CE at slow_cold
xincmpp in_bottom_p bottom_track VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; settles 100 fF well before CE at slow_cold
xincmnn in_bottom_n bottom_track_b VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; settles 100 fF well before CE at slow_cold
xincmpn in_bottom_n bottom_track VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; settles 100 fF well before CE at slow_cold
xrefcmnp ref_bottom_p bottom_track_b VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; balances the fourfold larger reference step
xrefcmpp ref_bottom_p bottom_track VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; balances the fourfold larger reference step
xrefcmnn ref_bottom_n bottom_track_b VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; balances the fourfold larger reference step
xrefcmpn ref_bottom_n bottom_track VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; balances the fourfold larger reference step

* tail strobe, one stage after CEB and so in step with CE at the resets
xstn strobe CEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; tail gate in 50 ps
xstp strobe CEB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; tail gate in 50 ps

* strongarm latch
* standard-Vt cross pairs would stall near 0.7 V at slow_cold, where
* Vtn + |Vtp| nearly reaches VDDA, so both pairs are low-Vt.
* the top plate falls when its input rises, so latch_n goes low when INP - INN
* is above the threshold.
xtail tail strobe VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; tail current for 0.5 ns decision at 10 mV
xpairp drain_p top_p tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 2.5 mV sigma offset
xpairn drain_n top_n tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 2.5 mV sigma offset
xcrossnp latch_p latch_n drain_p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low Vt, regenerates at slow_cold
xcrossnn latch_n latch_p drain_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low Vt, regenerates at slow_cold
xcrosspp latch_p latch_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low Vt, regenerates at slow_cold
xcrosspn latch_n latch_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low Vt, regenerates at slow_cold
xresetlp latch_p CE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge within the track phase
xresetln latch_n CE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge within the track phase
xresetdp drain_p CE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge within the track phase
xresetdn drain_n CE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge within the track phase

* outputs, low while reset
* strong pull-down and weak pull-up put the trip point low, so the common-mode
* dip of both latch nodes never reaches an output.
xoutpn OUTP latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trip point near 0.7 V
xoutpp OUTP latch_n VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trip point near 0.7 V
xoutnn OUTN latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trip point near 0.7 V
xoutnp OUTN latch_p VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trip point near 0.7 V

* wire loads
cw_top_p top_p VSS 2f
cw_top_n top_n VSS 2f
cw_latch_p latch_p VSS 1f
cw_latch_n latch_n VSS 1f
cw_outp OUTP VSS 5f
cw_outn OUTN VSS 5f
.ends comparator
