.subckt opamp_boost_p SENSE REF OUT VBP VBN VCASP AMP_EN AMP_ENB VDDA VSS

* input pair and tail
xm1 fold_ref REF tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; gm sets boost loop crossing, input noise
xm2 fold_out SENSE tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to m1
xm3 tail_drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 ; tail of the vbn line
xm4 tail AMP_EN tail_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series switch keeps VBN quiet

* folded sources and cascodes
xm5 source_ref VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=2 as=20.88 ad=10.44 ps=145.16 pd=72.58 ; two units of the vbp line
xm6 source_out VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=2 as=20.88 ad=10.44 ps=145.16 pd=72.58 ; matched to m5
xm7 fold_ref AMP_ENB source_ref VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; series switch on the drain side
xm13 fold_out AMP_ENB source_out VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; matched to m7
xm8 mirror VCASP fold_ref VDDA sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 as=10.875 ad=10.875 ps=75.58 pd=75.58 ; wide, low vsg for the sources' headroom
xm9 OUT VCASP fold_out VDDA sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 as=10.875 ad=10.875 ps=75.58 pd=75.58 ; matched to m8

* mirror load
xm10 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; low vdsat for an output of 0.34 V at slow_cold, long for booster gain
xm11 OUT mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; matched to m10

* off clamp
xm12 OUT AMP_ENB VCASP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; presets the cascode gate to its bias while off
xm14 OUT AMP_EN VCASP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pmos half
xm15 mirror AMP_ENB VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; presets the mirror near its gate voltage while off
xc1 OUT VDDA sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; boost loop margin near 58 deg with the source switch on the fold node
.ends opamp_boost_p

.subckt opamp_boost_n SENSE REF OUT VBP VBN VCASN AMP_EN AMP_ENB VDDA VSS

* input pair and tail
xm1 fold_ref REF tail VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; gm sets boost loop crossing and booster gain
xm2 fold_out SENSE tail VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; matched to m1
xm3 tail_drain VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=2 as=20.88 ad=10.44 ps=145.16 pd=72.58 ; two units of the vbp line
xm4 tail AMP_ENB tail_drain VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; series switch keeps VBP quiet

* folded sinks and cascodes
xm5 sink_ref VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 ; tail plus branch current
xm6 sink_out VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 ; matched to m5
xm7 fold_ref AMP_EN sink_ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series switch on the drain side
xm13 fold_out AMP_EN sink_out VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matched to m7
xm8 mirror VCASN fold_ref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; replica density of bias cascode
xm9 OUT VCASN fold_out VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matched to m8

* mirror load
xm10 mirror mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58 ; low vdsat for an output of 1.35 V at 1.7 V, long for booster gain
xm11 OUT mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58 ; matched to m10

* off clamp
xm12 OUT AMP_ENB VCASN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; presets the cascode gate to its bias while off
xm14 OUT AMP_EN VCASN VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pmos half
xm15 mirror AMP_EN VBP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; presets the mirror near its gate voltage while off
.ends opamp_boost_n

.subckt opamp VINP VINN VOUTP VOUTN VCM IBIAS BIAS_EN AMP_EN AMP_ENB P1 P1B P2 P2B VDDA VSS

* bias input
* the 20 uA from bias_gen is copied eight times into the vbp line, because the line carries 23 pF of gate
* and must settle inside the bias lead at slow_cold
xmb1 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=1 as=10.44 ad=10.44 ps=72.58 pd=72.58 ; one unit, takes the 20 uA from bias_gen
xmb2 copy_drain IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=1 as=10.44 ad=10.44 ps=72.58 pd=72.58 ; one unit
xms1 bias_copy bias_off copy_drain VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series switch, the low-vt leg leaks 0.2 uA at 125 C
xmb3 bias_copy bias_copy VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; copy diode
xmb14 vbp bias_copy VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 as=11.6 ad=9.28 ps=82.9 pd=66.32 ; eight copies, 160 uA
xmb15 vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=288 l=1 nf=8 as=52.2 ad=41.76 ps=362.9 pd=290.32 ; eight units, line diode

* bias off
* between conversions the bias lines would drift to the rails only through subthreshold current, and the
* low-vt legs on them leak microamperes at 125 C, so BIAS_EN low holds them at the rails
xmk1 bias_off BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; inverter
xmk2 bias_off BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; high-vt, off leakage at 125 C
xmk3 IBIAS BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bias input to the rail
xmk4 vbp BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; line to the rail within the off time
xmk5 bias_copy bias_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; copy diode off
xmk6 vbn bias_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; vbn line off
xmk7 vcasp BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pmos cascodes off through their preset gates
xmk8 vcasn bias_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; nmos cascodes off through their preset gates

* cascode gates, auxiliary leg
xmb4 aux_drain vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=108 l=1 nf=3 as=20.88 ad=20.88 ps=145.16 pd=145.16 ; three units, the gate lines settle inside the lead
xms2 vcasn bias_off aux_drain VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; series switch
xmb5 vcasn vcasn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=3.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; vcasn, with m10 sets the sink drain
xmb6 vcasp vcasn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=3.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; copies the auxiliary current
xmb7 vcasp vcasp VDDA VDDA sky130_fd_pr__pfet_01v8 w=72 l=1.2 nf=2 as=20.88 ad=10.44 ps=145.16 pd=72.58 ; leaves the main sources 0.04 to 0.08 V above vdsat at every corner

* booster references and vbn, a replica branch at four units
xmb8 vref_fold vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=144 l=1 nf=4 as=31.32 ad=20.88 ps=217.74 pd=145.16 ; replica of main source
xmb9 vbn vcasp vref_fold VDDA sky130_fd_pr__pfet_01v8 w=70 l=0.2 nf=2 as=20.3 ad=10.15 ps=141.16 pd=70.58 ; replica of pmos cascode
xmb10 vbn vcasn vref_sink VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=4 as=11.31 ad=7.54 ps=79.74 pd=53.16 ; wide, puts the sink drain 0.03 to 0.12 V above vdsat
xmb11 vref_sink vbn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32 ; tail density

* sink reference for the common-mode refresh
xmb12 vbs_drain vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=2 as=20.88 ad=10.44 ps=145.16 pd=72.58 ; two units
xms3 vbs bias_off vbs_drain VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series switch
xmb13 vbs vbs VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 ; sink density, the gate voltage the sinks need

* bias decoupling
xcb1 vbp VDDA sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; supply-referred line
xcb2 vbn VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; absorbs tail and sink kicks
xcb3 vcasp VDDA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; booster cascode gate
xcb4 vcasn VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; booster cascode gate
xcb5 vref_fold VDDA sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; booster reference, kickback
xcb6 vref_sink VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; booster reference, kickback
xcb7 vbs VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; refresh reference

* input pair and tail
xm1 fold_n VINP tail VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=12 as=20.3 ad=17.4 ps=144.06 pd=123.48 ; gm for 160 MHz loaded at slow_cold, 0.2 V tail
xm2 fold_p VINN tail VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3 nf=12 as=20.3 ad=17.4 ps=144.06 pd=123.48 ; matched to m1
xm3 tail_drain vbn VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=48 as=29 ad=27.84 ps=214.5 pd=205.92 ; 24 times the master current
xm4 tail AMP_EN tail_drain VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 as=11.6 ad=8.7 ps=82.32 pd=61.74 ; series switch keeps vbn quiet

* folded sources
* each source carries the input current and an equal branch, so a slewing input pair never takes more than
* the sources give and the boosters never see a collapsed fold node
xm5 source_p vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=864 l=1 nf=24 as=135.72 ad=125.28 ps=943.54 pd=870.96 ; 24 units, long for gain
xm6 source_n vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=864 l=1 nf=24 as=135.72 ad=125.28 ps=943.54 pd=870.96 ; matched to m5
xm15 fold_p AMP_ENB source_p VDDA sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=9 as=29 ad=29 ps=202.9 pd=202.9 ; series switch, std-vt at 0.15 for the least fold capacitance per ohm
xm16 fold_n AMP_ENB source_n VDDA sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=9 as=29 ad=29 ps=202.9 pd=202.9 ; matched to m15

* cascodes
xm7 VOUTP gate_pcas_p fold_p VDDA sky130_fd_pr__pfet_01v8 w=210 l=0.2 nf=21 as=31.9 ad=31.9 ps=226.38 pd=226.38 ; low vdsat, output to 1.2 V at 1.7 V and 125 C
xm8 VOUTN gate_pcas_n fold_n VDDA sky130_fd_pr__pfet_01v8 w=210 l=0.2 nf=21 as=31.9 ad=31.9 ps=226.38 pd=226.38 ; matched to m7
xm9 VOUTP gate_ncas_p sink_p VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 as=8.12 ad=6.96 ps=60.06 pd=51.48 ; swing to 0.6 V
xm10 VOUTN gate_ncas_n sink_n VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 as=8.12 ad=6.96 ps=60.06 pd=51.48 ; matched to m9

* sinks under common-mode control
xm11 sinkd_p cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 as=8.12 ad=6.96 ps=60.06 pd=51.48 ; high overdrive halves their noise
xm12 sinkd_n cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 as=8.12 ad=6.96 ps=60.06 pd=51.48 ; matched to m11
xm17 sink_p AMP_EN sinkd_p VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 as=11.6 ad=8.7 ps=82.32 pd=61.74 ; series switch, lets the cascode gate sit at its bias while off
xm18 sink_n AMP_EN sinkd_n VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 as=11.6 ad=8.7 ps=82.32 pd=61.74 ; matched to m17

* gain boosters
xbp_p fold_p vref_fold gate_pcas_p vbp vbn vcasp AMP_EN AMP_ENB VDDA VSS opamp_boost_p
xbp_n fold_n vref_fold gate_pcas_n vbp vbn vcasp AMP_EN AMP_ENB VDDA VSS opamp_boost_p
xbn_p sink_p vref_sink gate_ncas_p vbp vbn vcasn AMP_EN AMP_ENB VDDA VSS opamp_boost_n
xbn_n sink_n vref_sink gate_ncas_n vbp vbn vcasn AMP_EN AMP_ENB VDDA VSS opamp_boost_n

* output load
xcx VOUTP VOUTN sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; narrows the noise bandwidth of the hold

* switched-capacitor common-mode feedback
xcc1 VOUTP cmfb sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; senses output common mode, also output load
xcc2 VOUTN cmfb sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; matched to cc1
xcc3 AMP_ENB cmfb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; cancels the sink gate charge released at power-on
xcrap refresh_ap_out refresh_ap_ctl sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; refresh, a quarter of cc
xmsap1 refresh_ap_out P1 VOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to output
xmsap2 refresh_ap_out P1B VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half for high outputs
xmsap3 refresh_ap_ctl P1 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to control
xmsap4 refresh_ap_out P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to VCM
xmsap5 refresh_ap_out P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half at mid-rail
xmsap6 refresh_ap_ctl P2 vbs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to the sink reference
xcran refresh_an_out refresh_an_ctl sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; refresh, a quarter of cc
xmsan1 refresh_an_out P1 VOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to output
xmsan2 refresh_an_out P1B VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half for high outputs
xmsan3 refresh_an_ctl P1 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to control
xmsan4 refresh_an_out P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to VCM
xmsan5 refresh_an_out P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half at mid-rail
xmsan6 refresh_an_ctl P2 vbs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to the sink reference
xcrbp refresh_bp_out refresh_bp_ctl sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; refresh, a quarter of cc
xmsbp1 refresh_bp_out P2 VOUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to output
xmsbp2 refresh_bp_out P2B VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half for high outputs
xmsbp3 refresh_bp_ctl P2 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to control
xmsbp4 refresh_bp_out P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to VCM
xmsbp5 refresh_bp_out P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half at mid-rail
xmsbp6 refresh_bp_ctl P1 vbs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to the sink reference
xcrbn refresh_bn_out refresh_bn_ctl sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; refresh, a quarter of cc
xmsbn1 refresh_bn_out P2 VOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to output
xmsbn2 refresh_bn_out P2B VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half for high outputs
xmsbn3 refresh_bn_ctl P2 cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; connects refresh cap to control
xmsbn4 refresh_bn_out P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to VCM
xmsbn5 refresh_bn_out P1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pmos half at mid-rail
xmsbn6 refresh_bn_ctl P1 vbs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; recharges to the sink reference

* off clamps
* the summing-node clamps act as the top-plate switches of the sample, so AMP_EN must rise
* before the bottom-plate switches open, or their charge injection is stored on the capacitors.
xmc1 cmfb AMP_ENB vbs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; resets control side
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
.ends opamp
