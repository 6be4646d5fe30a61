.subckt opamp_boost_p SENSE REF OUT VBP VBN VCASP AMP_EN AMP_ENB VDDA VSS

* input pair and tail
xm1 fold_ref REF tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.3 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; gm sets boost loop crossing
xm2 fold_out SENSE tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.3 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; matched to m1
xm3 tail_drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 ; tail at main sink density
xm4 tail AMP_EN tail_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series switch keeps VBN quiet

* folded sources and cascodes
xm5 source_ref VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.75 nf=2 as=10.44 ad=5.22 ps=73.16 pd=36.58 ; tail plus branch current
xm6 source_out VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.75 nf=2 as=10.44 ad=5.22 ps=73.16 pd=36.58 ; matched to m5
xm7 fold_ref AMP_ENB source_ref VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; series switch on the drain side
xm13 fold_out AMP_ENB source_out VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; matched to m7
xm8 mirror VCASP fold_ref VDDA sky130_fd_pr__pfet_01v8 w=12.5 l=0.2 as=3.625 ad=3.625 ps=25.58 pd=25.58 ; wide, keeps the fold pole above the loop crossing
xm9 OUT VCASP fold_out VDDA sky130_fd_pr__pfet_01v8 w=12.5 l=0.2 as=3.625 ad=3.625 ps=25.58 pd=25.58 ; matched to m8

* mirror load
xm10 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; long for booster gain
xm11 OUT mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; matched to m10

* off clamp
xm12 OUT AMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pulls cascode gate to the rail, long for leakage
xc1 OUT VDDA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 deg boost loop margin
.ends opamp_boost_p

.subckt opamp_boost_n SENSE REF OUT VBP VBN VCASN AMP_EN AMP_ENB VDDA VSS

* input pair and tail
xm1 fold_ref REF tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; gm sets boost loop crossing
xm2 fold_out SENSE tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; matched to m1
xm3 tail_drain VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.75 nf=2 as=10.44 ad=5.22 ps=73.16 pd=36.58 ; tail at main source density
xm4 tail AMP_ENB tail_drain VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; series switch keeps VBP quiet

* folded sinks and cascodes
xm5 sink_ref VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 ; tail plus branch current
xm6 sink_out VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 ; matched to m5
xm7 fold_ref AMP_EN sink_ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series switch on the drain side
xm13 fold_out AMP_EN sink_out VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matched to m7
xm8 mirror VCASN fold_ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; replica density of bias cascode
xm9 OUT VCASN fold_out VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matched to m8

* mirror load
xm10 mirror mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; long for booster gain
xm11 OUT mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; matched to m10

* off clamp
xm12 OUT AMP_ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pulls cascode gate to ground
.ends opamp_boost_n

.subckt opamp VINP VINN VOUTP VOUTN VCM IBIAS AMP_EN AMP_ENB P1 P1B P2 P2B VDDA VSS

* bias chain
xmb1 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=0.75 as=5.22 ad=5.22 ps=36.58 pd=36.58 ; takes the 20 uA from bias_gen
xmb4 vcasn IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; auxiliary leg, long for leakage
xmb5 vcasn vcasn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; sets sink drain near 0.25 V
xmb6 vcasp vcasn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; copies the auxiliary current
xmb7 vcasp vcasp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; sets source drain 0.3 V below VDDA
xmb8 vref_fold IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=0.75 as=5.22 ad=5.22 ps=36.58 pd=36.58 ; replica of main source
xmb9 vbn vcasp vref_fold VDDA sky130_fd_pr__pfet_01v8 w=6.25 l=0.2 as=1.8125 ad=1.8125 ps=13.08 pd=13.08 ; replica of pmos cascode
xmb10 vbn vcasn vref_sink VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; replica of nmos cascode
xmb11 vref_sink vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 ; replica of main sink

* bias decoupling
xcb1 IBIAS VDDA sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; supply-referred bias
xcb2 vbn VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; absorbs tail and sink kicks
xcb3 vcasp VDDA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; booster cascode gate
xcb4 vcasn VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; booster cascode gate
xcb5 vref_fold VDDA sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; booster reference, kickback
xcb6 vref_sink VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; booster reference, kickback

* input pair and tail
xm1 fold_n VINP tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 ; gm for 150 MHz loaded, 0.2 V tail at slow_cold
xm2 fold_p VINN tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 ; matched to m1
xm3 tail_drain vbn VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 as=19.72 ad=18.56 ps=145.86 pd=137.28 ; two branch currents at sink density
xm4 tail AMP_EN tail_drain VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 ; series switch keeps vbn quiet

* folded sources
xm5 fold_p IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=288 l=0.75 nf=16 as=46.98 ad=41.76 ps=329.22 pd=292.64 ; input plus branch current
xm6 fold_n IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=288 l=0.75 nf=16 as=46.98 ad=41.76 ps=329.22 pd=292.64 ; matched to m5

* cascodes
xm7 VOUTP gate_pcas_p fold_p VDDA sky130_fd_pr__pfet_01v8 w=50 l=0.2 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 ; swing to 1.2 V at slow_cold
xm8 VOUTN gate_pcas_n fold_n VDDA sky130_fd_pr__pfet_01v8 w=50 l=0.2 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 ; matched to m7
xm9 VOUTP gate_ncas_p sink_p VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32 ; swing to 0.6 V
xm10 VOUTN gate_ncas_n sink_n VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32 ; matched to m9

* sinks under common-mode control
xm11 sink_p cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 as=10.44 ad=9.28 ps=77.22 pd=68.64 ; replica density, long for output resistance
xm12 sink_n cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 as=10.44 ad=9.28 ps=77.22 pd=68.64 ; matched to m11

* gain boosters
xbp_p fold_p vref_fold gate_pcas_p IBIAS vbn vcasp AMP_EN AMP_ENB VDDA VSS opamp_boost_p
xbp_n fold_n vref_fold gate_pcas_n IBIAS vbn vcasp AMP_EN AMP_ENB VDDA VSS opamp_boost_p
xbn_p sink_p vref_sink gate_ncas_p IBIAS vbn vcasn AMP_EN AMP_ENB VDDA VSS opamp_boost_n
xbn_n sink_n vref_sink gate_ncas_n IBIAS vbn vcasn AMP_EN AMP_ENB VDDA VSS opamp_boost_n

* switched-capacitor common-mode feedback
xcc1 VOUTP cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; senses output common mode
xcc2 VOUTN cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; matched to cc1
xcc3 AMP_ENB cmfb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; cancels the sink gate charge released at power-on
xcrap refresh_ap_out refresh_ap_ctl sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; refresh, a quarter of cc
xmsap1 refresh_ap_out P1 VOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to output
xmsap2 refresh_ap_out P1B VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half for high outputs
xmsap3 refresh_ap_ctl P1 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to control
xmsap4 refresh_ap_out P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to VCM
xmsap5 refresh_ap_out P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half at mid-rail
xmsap6 refresh_ap_ctl P2 vbn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to sink bias
xcran refresh_an_out refresh_an_ctl sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; refresh, a quarter of cc
xmsan1 refresh_an_out P1 VOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to output
xmsan2 refresh_an_out P1B VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half for high outputs
xmsan3 refresh_an_ctl P1 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to control
xmsan4 refresh_an_out P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to VCM
xmsan5 refresh_an_out P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half at mid-rail
xmsan6 refresh_an_ctl P2 vbn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to sink bias
xcrbp refresh_bp_out refresh_bp_ctl sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; refresh, a quarter of cc
xmsbp1 refresh_bp_out P2 VOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to output
xmsbp2 refresh_bp_out P2B VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half for high outputs
xmsbp3 refresh_bp_ctl P2 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to control
xmsbp4 refresh_bp_out P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to VCM
xmsbp5 refresh_bp_out P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half at mid-rail
xmsbp6 refresh_bp_ctl P1 vbn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to sink bias
xcrbn refresh_bn_out refresh_bn_ctl sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; refresh, a quarter of cc
xmsbn1 refresh_bn_out P2 VOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to output
xmsbn2 refresh_bn_out P2B VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half for high outputs
xmsbn3 refresh_bn_ctl P2 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to control
xmsbn4 refresh_bn_out P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to VCM
xmsbn5 refresh_bn_out P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half at mid-rail
xmsbn6 refresh_bn_ctl P1 vbn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to sink bias

* off clamps
* the summing-node clamps act as the top-plate switches of the sample, so AMP_EN must rise
* before the bottom-plate switches open, or their charge injection is stored on the capacitors.
xmc1 cmfb AMP_ENB vbn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; resets control side
xmc2 VINP AMP_ENB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; summing node, small injection
xmc3 VINP AMP_EN VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; pmos half at mid-rail
xmc4 VINN AMP_ENB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; matched to mc2
xmc5 VINN AMP_EN VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matched to mc3
xmc6 VOUTP AMP_ENB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; holds the output at VCM while off
xmc7 VOUTP AMP_EN VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; pmos half at mid-rail
xmc8 VOUTN AMP_ENB VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; matched to mc6
xmc9 VOUTN AMP_EN VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matched to mc7


* power-on charge compensation
xcs1 AMP_EN VINP sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; cancels the input pair kick at power-on
xcs2 AMP_EN VINN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; matched to cs1

* wire loads
cw_fold_p fold_p VSS 5f
cw_fold_n fold_n VSS 5f
cw_outp VOUTP VSS 10f
cw_outn VOUTN VSS 10f
cw_cmfb cmfb VSS 5f
.ends opamp
