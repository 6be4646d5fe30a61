converter: one dc input converted from the off state, controller in d_cosim
.param vin_diff=0.01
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

* clock, reset and start from the host
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 20n 0 20.5n {vdd})
vstart start 0 pwl(0 0 110n 0 110.5n {vdd} 170n {vdd} 170.5n 0)
vtest test_bias 0 0
vibt ibias_test 0 0.9

* core
xcore inp inn refp refn vcm ibias_test clk trim3 trim2 trim1 trim0 test_bias
+ bias_en amp_en clk_en sample_in hi_a lo_a hi_b lo_b vdda 0 adc_core

* controller
* verilated, because the trim search runs analyses before the conversion and icarus runs only once a process
aadc [clk rst_n start hi_a lo_a hi_b lo_b] [d_clk d_rst_n d_start d_hi_a d_lo_a d_hi_b d_lo_b] to_logic
actl [d_clk d_rst_n d_start d_hi_a d_lo_a d_hi_b d_lo_b]
+ [d_bias_en d_amp_en d_clk_en d_sample_in d_done d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ controller
adac [d_bias_en d_amp_en d_clk_en d_sample_in d_done d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [bias_en amp_en clk_en sample_in done dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
* clock to output of the controller's flip-flops
.model controller d_cosim simulation="$ROOT/build/rtl/adc_ctrl.so" delay=0.3n

* controller pins as routed
cw_bias bias_en 0 20f
cw_amp amp_en 0 20f
cw_clk clk_en 0 20f
cw_smp sample_in 0 20f

.control
save vdda#branch vrefp#branch vrefn#branch vvcm#branch refp refn vcm vdda done
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 inp_src inn_src
tran 0.05n 1460n 0 0.2n

* waveforms for the figures, which scripts/converter_figures.py takes from the run folder
set wr_singlescale
set wr_vecnames
let i_vdda = -i(vdda)
let i_refp = -i(vrefp)
let i_refn = -i(vrefn)
let i_vcm = -i(vvcm)
let vin_diff = v(inp_src) - v(inn_src)
wrdata converter.dat v(vdda) i_vdda v(refp) i_refp v(refn) i_refn v(vcm) i_vcm vin_diff v(done)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
