capture: the read window of pair a's output latch around the controller's falling-edge read
.param vin_case=0.45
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
vinp inp_src 0 {0.9 + vin_case/2}
vinn inn_src 0 {0.9 - vin_case/2}
rinp inp_src inp 50
rinn inn_src inn 50

* clock and the controller's sequence, each 0.3 ns after its edge
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vbias bias_c 0 pwl(0 0 5.3n 0 5.5n {vdd})
vclken clk_en_c 0 pwl(0 0 5.3n 0 5.5n {vdd})
vsmp sample_c 0 pwl(0 0 55.3n 0 55.5n {vdd} 455.3n {vdd} 455.5n 0)
vamp amp_c 0 pwl(0 0 505.3n 0 505.5n {vdd})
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
save clk xcore.xswitch.ha hi_a
tran 0.05n 660n 0 0.2n

* d1 = +1 is read at the falling edge of cycle 5; d3 = 0 follows in the next hold
meas tran read_at when v(clk)=0.9 fall=6
meas tran valid_from when v(hi_a)=0.9 rise=1 td=500n
meas tran valid_until when v(hi_a)=0.9 fall=1 td=560n
meas tran cleared_at when v(xcore.xswitch.ha)=0.9 fall=1 td=520n
let before_ns = 1e9*(read_at - valid_from)
let after_ns = 1e9*(valid_until - read_at)
let clear_after_read_ns = 1e9*(cleared_at - read_at)
let capture_margin_ns = min(before_ns, after_ns)
print before_ns after_ns clear_after_read_ns capture_margin_ns
.endc
.end
