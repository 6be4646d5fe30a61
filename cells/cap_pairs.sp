.subckt cap_pairs TAP TAN TBP TBN BSAP BFAP BSAN BFAN BSBP BFBP BSBN BFBN VSS

* pair a
xcsap TAP BSAP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF, kT/C of 1 pF a side with cf
xcfap TAP BFAP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; equal to cs for a gain of two
xcsan TAN BSAN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF
xcfan TAN BFAN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF

* pair b
xcsbp TBP BSBP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF
xcfbp TBP BFBP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF
xcsbn TBN BSBN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF
xcfbn TBN BFBN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF

* wire loads
* bottom plates sit on metal 3 over the substrate; top plates are routed above
cw_bsap BSAP VSS 40f
cw_bfap BFAP VSS 40f
cw_bsan BSAN VSS 40f
cw_bfan BFAN VSS 40f
cw_bsbp BSBP VSS 40f
cw_bfbp BFBP VSS 40f
cw_bsbn BSBN VSS 40f
cw_bfbn BFBN VSS 40f
cw_tap TAP VSS 8f
cw_tan TAN VSS 8f
cw_tbp TBP VSS 8f
cw_tbn TBN VSS 8f
.ends cap_pairs
