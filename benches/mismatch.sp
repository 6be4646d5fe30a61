mismatch: opamp offset and capacitor ratios of the residue stage, one sample a run
.include benches/trim_code.inc

vdda vdda 0 {vdd}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50

* bias and opamp, on, clocks held in phase 1
vbias bias_en 0 {vdd}
vtest test_bias 0 0
vibt ibias_test 0 0.9
vamp amp_en 0 {vdd}
vampb amp_enb 0 0
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
xbias bias_en test_bias trim3 trim2 trim1 trim0 ibias_test ibias vdda 0 bias_gen
cw_ibias ibias 0 30f

* each output drives its own inverting input, so the differential output is the input-referred offset
xamp outn outp outp outn vcm ibias bias_en amp_en amp_enb p1 p1b p2 p2b vdda 0 opamp
cw_outp outp 0 30f
cw_outn outn 0 30f

* the switched-capacitor common-mode loop has no dc path with its clocks held, so a slow servo holds
* the output common mode at vcm through 1 gohm, as in the noise bench
ecm servo_cm 0 vol='0.6 + 1000*((v(outp) + v(outn))/2 - v(vcm))'
rservo_cm servo_cm xamp.cmfb 1g

* capacitor pairs
* top plates on their measuring sources, each cs bottom plate driven in phase and each cf in quadrature,
* so one ac point gives both capacitors of a side
xcaps tap tan tbp tbn bsap bfap bsan bfan bsbp bfbp bsbn bfbn 0 cap_pairs
vtap tap 0 0.9
vtan tan 0 0.9
vtbp tbp 0 0.9
vtbn tbn 0 0.9
vbsap bsap_src 0 dc 0.9 ac 1 0
vbfap bfap_src 0 dc 0.9 ac 1 90
vbsan bsan_src 0 dc 0.9 ac 1 0
vbfan bfan_src 0 dc 0.9 ac 1 90
vbsbp bsbp_src 0 dc 0.9 ac 1 0
vbfbp bfbp_src 0 dc 0.9 ac 1 90
vbsbn bsbn_src 0 dc 0.9 ac 1 0
vbfbn bfbn_src 0 dc 0.9 ac 1 90
rbsap bsap_src bsap 50
rbfap bfap_src bfap 50
rbsan bsan_src bsan 50
rbfan bfan_src bfan 50
rbsbp bsbp_src bsbp 50
rbfbp bfbp_src bfbp 50
rbsbn bsbn_src bsbn 50
rbfbn bfbn_src bfbn 50

.control
op
let out_cm = (v(outp) + v(outn))/2 - v(vcm)
let opamp_offset_mv = 1000*(v(outp) - v(outn))
let cm_error_mv = 1000*abs(out_cm)
print opamp_offset_mv cm_error_mv
if cm_error_mv gt 10
  echo "Error: the output common mode is more than 10 mV from vcm"
end

* cs/cf of a side from the top-plate current i = jw (cs v(bs) + cf v(bf))
ac lin 1 1meg 1meg
let ratio_ap = -(real(i(vtap))*real(v(bfap)) + imag(v(bfap))*imag(i(vtap)))/(imag(v(bsap))*imag(i(vtap)) + real(v(bsap))*real(i(vtap)))
let ratio_an = -(real(i(vtan))*real(v(bfan)) + imag(v(bfan))*imag(i(vtan)))/(imag(v(bsan))*imag(i(vtan)) + real(v(bsan))*real(i(vtan)))
let ratio_bp = -(real(i(vtbp))*real(v(bfbp)) + imag(v(bfbp))*imag(i(vtbp)))/(imag(v(bsbp))*imag(i(vtbp)) + real(v(bsbp))*real(i(vtbp)))
let ratio_bn = -(real(i(vtbn))*real(v(bfbn)) + imag(v(bfbn))*imag(i(vtbn)))/(imag(v(bsbn))*imag(i(vtbn)) + real(v(bsbn))*real(i(vtbn)))
let pair_a_ratio_error_pct = 100*(real(ratio_ap + ratio_an)/2 - 1)
let pair_b_ratio_error_pct = 100*(real(ratio_bp + ratio_bn)/2 - 1)
print pair_a_ratio_error_pct pair_b_ratio_error_pct
.endc
.end
