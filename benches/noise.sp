noise: input-referred noise from .noise of the hold and of the input sampling
* ngspice has no periodic noise analysis: the figure is an estimate from two .noise runs at fixed switch states
.param first_hold=1
.include cells/adc_core.sp
.include benches/trim_code.inc

vdda vdda 0 {vdd}
vrefp refp_src 0 1.2
vrefn refn_src 0 0.6
vvcm vcm_src 0 0.9
rrefp refp_src refp 50
rrefn refn_src refn 50
rvcm vcm_src vcm 50
xdrefp refp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2
xdrefn refn 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2
xdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2
vinp inp_src 0 0.9 ac 1
vinn inn_src 0 0.9
rinp inp_src inp 50
rinn inn_src inn 50

* switch states: first_hold=1 is pair a holding with d = 0 and pair b tracking; 0 is pair a sampling the input
vp1 p1 0 {vdd*first_hold}
vp1b p1b 0 {vdd*(1 - first_hold)}
vp1e p1e 0 {vdd*first_hold}
vp1eb p1eb 0 {vdd*(1 - first_hold)}
vp2 p2 0 {vdd*(1 - first_hold)}
vp2b p2b 0 {vdd*first_hold}
vp2e p2e 0 {vdd*(1 - first_hold)}
vp2eb p2eb 0 {vdd*first_hold}
vcka cka 0 {vdd*first_hold}
vckb ckb 0 0
vsmp sample_in 0 {vdd*(1 - first_hold)}
vbias bias_en 0 {vdd}
vamp amp_en 0 {vdd*first_hold}
vampb amp_enb 0 {vdd*(1 - first_hold)}
vchp chp 0 0
vchn chn 0 {vdd}
vclp clp 0 {vdd}
vcln cln 0 0
vct ct 0 {vdd}
vctb ctb 0 0
vce ce 0 0
vceb ceb 0 {vdd}
vtest test_bias 0 0
vibt ibias_test 0 0.9

* the stage
xbias bias_en test_bias trim3 trim2 trim1 trim0 ibias_test ibias vdda 0 bias_gen
xamp sump sumn voutp voutn vcm ibias bias_en amp_en amp_enb p1 p1b p2 p2b vdda 0 opamp
xcaps tap tan tbp tbn bsap bfap bsan bfan bsbp voutp bsbn voutn 0 cap_pairs
xswitch inp inn voutp voutn sump sumn refp refn vcm
+ tap tan tbp tbn bsap bfap bsan bfan bsbp bsbn cmpinp cmpinn
+ chp chn clp cln hi_a lo_a hi_b lo_b sample_in bias_en
+ p1 p1b p2 p2b p1e p1eb p2e p2eb cka ckb vdda 0 mdac_switches
xcmphi cmpinp cmpinn refp refn vcm ct ctb ce ceb chp_free chn_free vdda 0 comparator
xcmplo cmpinp cmpinn refn refp vcm ct ctb ce ceb clp_free cln_free vdda 0 comparator
cw_ibias ibias 0 30f

* operating point of the floating nodes
* each floating node is held through a noiseless 1 gohm resistor whose far end is a common-mode servo. the
* servos hold the operating point within microvolts, which 125 c leakage through 1 gohm alone does not, and
* a 1 uhz low-pass takes them out of the noise analysis above a few hertz. the summing nodes' differential
* is left to the opamp's own loop, through the resistors across the feedback capacitors
ehold servo_sum 0 vol='0.9 + 1000*(v(vcm) - (v(sump) + v(sumn))/2)'
rservo_sum servo_sum hold_sum 1g noisy=0
cservo_sum hold_sum 0 160u
ecm servo_cm 0 vol='0.6 + 1000*((v(voutp) + v(voutn))/2 - v(vcm))'
rservo_cm servo_cm hold_cm 1g noisy=0
cservo_cm hold_cm 0 160u
rhold_sp sump hold_sum 1g noisy=0
rhold_sn sumn hold_sum 1g noisy=0
rhold_fp voutp sumn 1g noisy=0
rhold_fn voutn sump 1g noisy=0
rhold_cm xamp.cmfb hold_cm 1g noisy=0

* latches that a switch state leaves holding are pulled into the state a conversion leaves them in, because
* the operating point otherwise finds them metastable. each pull carries no current in that state
vforce force_high 0 {vdd}
rforce_res_a xswitch.xresa.x 0 {1k + (1 - first_hold)*1t} noisy=0
rforce_res_b xswitch.xresb.x force_high {1k + first_hold*1t} noisy=0
rforce_high_a xswitch.xdha.qb force_high {1k + (1 - first_hold)*1t} noisy=0
rforce_low_a xswitch.xdlna.qb force_high {1k + (1 - first_hold)*1t} noisy=0
rforce_out_high_b xswitch.xqhb.x 0 1k noisy=0
rforce_out_low_b xswitch.xqlb.x 0 1k noisy=0

* probes across the tracking pair
etrack_bp track_p 0 bsbp tbp 1
etrack_bn track_d track_p bsbn tbn -1
esample_ap sample_p 0 bsap tap 1
esample_an sample_d sample_p bsan tan -1

.control
op
let sum_error = max(abs(v(sump) - v(vcm)), abs(v(sumn) - v(vcm)))
let out_error = max(abs(v(voutp) - v(vcm)), abs(v(voutn) - v(vcm)))
print sum_error out_error
if sum_error > 10m
  echo "Error: a summing node is more than 10 mV from its hold voltage"
end
if out_error > 10m
  echo "Error: an output is more than 10 mV from its hold voltage"
end
noise v(track_d) vinp dec 20 1k 10g
set hold_noise = $&onoise_total

alterparam first_hold=0
reset
op
noise v(sample_d) vinp dec 20 1k 10g
set sample_noise = $&onoise_total

* the first residue refers to the input divided by 2, the later ones by 4, 8 and so on
let sample_uvrms = 1e6*$sample_noise
let hold_uvrms = 1e6*$hold_noise
let input_uvrms = sqrt(sample_uvrms^2 + hold_uvrms^2/4*4/3)
print input_uvrms sample_uvrms hold_uvrms
.endc
.end
