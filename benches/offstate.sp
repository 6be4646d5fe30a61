offstate: core with every enable low, clock running
.param trim_code=8
.include cells/adc_core.sp

vdda vdda 0 {vdd}
vrefp refp_src 0 1.2
vrefn refn_src 0 0.6
vvcm vcm_src 0 0.9
rrefp refp_src refp 50
rrefn refn_src refn 50
rvcm vcm_src vcm 50
vinp inp_src 0 1.2
vinn inn_src 0 0.6
rinp inp_src inp 50
rinn inn_src inn 50

* the host clock keeps running between conversions
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vtrim3 trim3 0 {vdd*floor(trim_code/8)}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtest test_bias 0 0
vibt ibias_test 0 0.9

* controller outputs held low
vbias bias_en 0 0
vamp amp_en 0 0
vck clk_en 0 0
vsmp sample_in 0 0

xcore inp inn refp refn vcm ibias_test clk trim3 trim2 trim1 trim0 test_bias
+ bias_en amp_en clk_en sample_in hi_a lo_a hi_b lo_b vdda 0 adc_core
cw_hia hi_a 0 5f
cw_loa lo_a 0 5f
cw_hib hi_b 0 5f
cw_lob lo_b 0 5f

.control
save vdda#branch vrefp#branch vrefn#branch vvcm#branch vibt#branch
tran 0.1n 1200n 0 1n
let i_vdda = -i(vdda)
meas tran i_vdda_off avg i_vdda from=1000n to=1200n
meas tran i_refp_off avg i(vrefp) from=1000n to=1200n
meas tran i_refn_off avg i(vrefn) from=1000n to=1200n
meas tran i_vcm_off avg i(vvcm) from=1000n to=1200n
meas tran i_test_off avg i(vibt) from=1000n to=1200n
let current_ua = 1e6*(abs(i_vdda_off) + abs(i_refp_off) + abs(i_refn_off) + abs(i_vcm_off))
let test_pin_ua = 1e6*abs(i_test_off)
print current_ua test_pin_ua
.endc
.end
