.subckt cap_pairs TAP TAN TBP TBN BSAP BFAP BSAN BFAN BSBP BFBP BSBN BFBN VSS

* pair a
xcsap1 TAP BSAP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755 ; 125 fF unit, four make the 0.5 pF that kT/C of 1 pF a side needs with cf
xcsap2 TAP BSAP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsap3 TAP BSAP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsap4 TAP BSAP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfap1 TAP BFAP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755 ; the same units as cs for a gain of two
xcfap2 TAP BFAP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfap3 TAP BFAP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfap4 TAP BFAP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsan1 TAN BSAN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsan2 TAN BSAN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsan3 TAN BSAN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsan4 TAN BSAN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfan1 TAN BFAN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfan2 TAN BFAN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfan3 TAN BFAN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfan4 TAN BFAN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755

* pair b
xcsbp1 TBP BSBP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsbp2 TBP BSBP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsbp3 TBP BSBP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsbp4 TBP BSBP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfbp1 TBP BFBP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfbp2 TBP BFBP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfbp3 TBP BFBP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfbp4 TBP BFBP sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsbn1 TBN BSBN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsbn2 TBN BSBN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsbn3 TBN BSBN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsbn4 TBN BSBN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfbn1 TBN BFBN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfbn2 TBN BFBN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfbn3 TBN BFBN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfbn4 TBN BFBN sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
.ends cap_pairs
