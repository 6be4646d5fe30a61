.subckt adc_core_buf a y yb vdd vss
xn1 an a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; light load on the controller pin
xp1 an a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; twice n
xn2 y an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; drives the block enables
xp2 y an vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice n
xn3 yb y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; complement
xp3 yb y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice n
cw_an an vss 5f
.ends adc_core_buf

.subckt adc_core VINP VINN VREFP VREFN VCM IBIAS_TEST CLK TRIM3 TRIM2 TRIM1 TRIM0 TEST_BIAS
+ BIAS_EN_C AMP_EN_C CLK_EN_C SAMPLE_IN_C HI_A LO_A HI_B LO_B VDDA VSS

* controller inputs
xbbias BIAS_EN_C BIAS_EN BIAS_ENB VDDA VSS adc_core_buf
xbamp AMP_EN_C AMP_EN AMP_ENB VDDA VSS adc_core_buf
xbclk CLK_EN_C CLK_EN CLK_ENB VDDA VSS adc_core_buf
xbsmp SAMPLE_IN_C SAMPLE_IN SAMPLE_INB VDDA VSS adc_core_buf

* reference decoupling
* 40 pF a pin keeps 50 ohm times the decoupling at 2 ns
xdrefp VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2 ; 40 pF
xdrefn VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2 ; 40 pF
xdvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2 ; 40 pF

* bias and clocks
xbias BIAS_EN TEST_BIAS TRIM3 TRIM2 TRIM1 TRIM0 IBIAS_TEST IBIAS VDDA VSS bias_gen
xclock CLK CLK_EN P1 P1B P2 P2B P1E P1EB P2E P2EB CKA CKB CT CTB CE CEB VDDA VSS clockgen

* residue stage
xamp SUMP SUMN VOUTP VOUTN VCM IBIAS BIAS_EN AMP_EN AMP_ENB P1 P1B P2 P2B VDDA VSS opamp
xcaps TAP TAN TBP TBN BSAP BFAP BSAN BFAN BSBP VOUTP BSBN VOUTN VSS cap_pairs
xswitch VINP VINN VOUTP VOUTN SUMP SUMN VREFP VREFN VCM
+ TAP TAN TBP TBN BSAP BFAP BSAN BFAN BSBP BSBN CMPINP CMPINN
+ CHP CHN CLP CLN HI_A LO_A HI_B LO_B SAMPLE_IN BIAS_EN
+ P1 P1B P2 P2B P1E P1EB P2E P2EB CKA CKB VDDA VSS mdac_switches

* comparators at plus and minus vref/4
xcmphi CMPINP CMPINN VREFP VREFN VCM CT CTB CE CEB CHP CHN VDDA VSS comparator
xcmplo CMPINP CMPINN VREFN VREFP VCM CT CTB CE CEB CLP CLN VDDA VSS comparator

* wire loads
cw_ibias IBIAS VSS 30f
cw_chp CHP VSS 20f
cw_chn CHN VSS 20f
cw_clp CLP VSS 20f
cw_cln CLN VSS 20f
.ends adc_core
