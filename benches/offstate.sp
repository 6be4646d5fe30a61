offstate: core current in the gap that one conversion leaves at 1 ks/s
.param vin_diff=0.31
.option klu
.include cells/adc_core.sp
.include benches/trim_code.inc

* supplies and references
vdda vdda 0 {vdd}
vrefp refp_src 0 1.2
vrefn refn_src 0 0.6
vvcm vcm_src 0 0.9
rrefp refp_src refp 50
rrefn refn_src refn 50
rvcm vcm_src vcm 50

* input
vinp inp_src 0 {0.9 + vin_diff/2}
vinn inn_src 0 {0.9 - vin_diff/2}
rinp inp_src inp 50
rinn inn_src inn 50

* host clock for the conversion and the next nine cycles
* it then stops, so that the time step can grow over the gap, and the current is read with clk low. the
* core gates the clock while off, which the clockgen bench checks with the clock running, and trapezoidal
* steps across running clock edges add a false current of about 6 na for every nanosecond of step at tt
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 49.5n 100n 20)
rclk clk_src clk 50

* the controller's sequence for one conversion, each 0.3 ns after its edge
vbias bias_c 0 pwl(0 0 5.3n 0 5.5n {vdd} 1055.3n {vdd} 1055.5n 0)
vclken clk_en_c 0 pwl(0 0 5.3n 0 5.5n {vdd} 1005.3n {vdd} 1005.5n 0)
vsmp sample_c 0 pwl(0 0 55.3n 0 55.5n {vdd} 455.3n {vdd} 455.5n 0)
vamp amp_c 0 pwl(0 0 505.3n 0 505.5n {vdd} 1005.3n {vdd} 1005.5n 0)
vtest test_bias 0 0
vibt ibias_test 0 0.9

* core
xcore inp inn refp refn vcm ibias_test clk trim3 trim2 trim1 trim0 test_bias
+ bias_c amp_c clk_en_c sample_c hi_a lo_a hi_b lo_b vdda 0 adc_core
cw_hia hi_a 0 20f
cw_loa lo_a 0 20f
cw_hib hi_b 0 20f
cw_lob lo_b 0 20f

.control
save vdda#branch vrefp#branch vrefn#branch vvcm#branch vibt#branch xcore.ibias
tran 0.05n 1000.005u 0 1u

* each pin's mean first, as in the converter bench
* the ten microseconds before the next conversion would start
meas tran pin_vdda avg i(vdda) from=990.005u to=1000.005u
meas tran pin_refp avg i(vrefp) from=990.005u to=1000.005u
meas tran pin_refn avg i(vrefn) from=990.005u to=1000.005u
meas tran pin_vcm avg i(vvcm) from=990.005u to=1000.005u
meas tran pin_test avg i(vibt) from=990.005u to=1000.005u
let current_ua = 1e6*(abs(pin_vdda) + abs(pin_refp) + abs(pin_refn) + abs(pin_vcm))
let test_pin_ua = 1e6*abs(pin_test)

* the gap from the bias turning off, for the power at 1 ks/s
meas tran gap_vdda avg i(vdda) from=1055.5n to=1000.005u
meas tran gap_refp avg i(vrefp) from=1055.5n to=1000.005u
meas tran gap_refn avg i(vrefn) from=1055.5n to=1000.005u
meas tran gap_vcm avg i(vvcm) from=1055.5n to=1000.005u
let gap_mean_ua = 1e6*(abs(gap_vdda) + abs(gap_refp) + abs(gap_refn) + abs(gap_vcm))

* a cycle 0.9 us after done, where the converter bench reads it
meas tran early_vdda avg i(vdda) from=1905n to=2005n
meas tran early_refp avg i(vrefp) from=1905n to=2005n
meas tran early_refn avg i(vrefn) from=1905n to=2005n
meas tran early_vcm avg i(vvcm) from=1905n to=2005n
let early_ua = 1e6*(abs(early_vdda) + abs(early_refp) + abs(early_refn) + abs(early_vcm))

* the opamp's bias node, floating up after the bias turns off
meas tran ibias_early find v(xcore.ibias) at=2005n
meas tran ibias_settled find v(xcore.ibias) at=1000.005u
print current_ua gap_mean_ua early_ua test_pin_ua
.endc
.end
