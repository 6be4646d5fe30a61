capture: the read window of pair a's output latch around the controller's falling-edge read
.param vin_case=0.45 hi_swap=0 lo_swap=0 trim_code=8
.option klu
.include cells/adc_core.sp

* supplies and references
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

* comparator references
vchp chp_src 0 {1.2 - 0.6*hi_swap}
vchn chn_src 0 {0.6 + 0.6*hi_swap}
vclp clp_src 0 {0.6 + 0.6*lo_swap}
vcln cln_src 0 {1.2 - 0.6*lo_swap}
rchp chp_src crefh_p 50
rchn chn_src crefh_n 50
rclp clp_src crefl_p 50
rcln cln_src crefl_n 50
xdchp crefh_p 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdchn crefh_n 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdclp crefl_p 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdcln crefl_n 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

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
vtrim3 trim3 0 {vdd*floor(trim_code/8)}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtest test_bias 0 0
vibt ibias_test 0 0.9

* the residue stage as in the core
xbbias bias_c bias_en bias_enb vdda 0 adc_core_buf
xbamp amp_c amp_en amp_enb vdda 0 adc_core_buf
xbclk clk_en_c clk_en clk_enb vdda 0 adc_core_buf
xbsmp sample_c sample_in sample_inb vdda 0 adc_core_buf
xbias bias_en test_bias trim3 trim2 trim1 trim0 ibias_test ibias vdda 0 bias_gen
xclock clk clk_en p1 p1b p2 p2b p1e p1eb p2e p2eb cka ckb ct ctb ce ceb vdda 0 clockgen
xamp sump sumn voutp voutn vcm ibias amp_en amp_enb p1 p1b p2 p2b vdda 0 opamp
xcaps tap tan tbp tbn bsap bfap bsan bfan bsbp voutp bsbn voutn 0 cap_pairs
xswitch inp inn voutp voutn sump sumn refp refn vcm
+ tap tan tbp tbn bsap bfap bsan bfan bsbp bsbn cmpinp cmpinn
+ chp chn clp cln hi_a lo_a hi_b lo_b sample_in bias_en
+ p1 p1b p2 p2b p1e p1eb p2e p2eb cka ckb vdda 0 mdac_switches
xcmphi cmpinp cmpinn crefh_p crefh_n vcm ct ctb ce ceb chp chn vdda 0 comparator
xcmplo cmpinp cmpinn crefl_p crefl_n vcm ct ctb ce ceb clp cln vdda 0 comparator
cw_ibias ibias 0 30f
cw_chp chp 0 20f
cw_chn chn 0 20f
cw_clp clp 0 20f
cw_cln cln 0 20f
cw_hia hi_a 0 20f
cw_loa lo_a 0 20f
cw_hib hi_b 0 20f
cw_lob lo_b 0 20f

.control
save clk p2 xswitch.ha hi_a
tran 0.05n 660n 0 0.2n

* d1 = +1 is read at the falling edge of cycle 5; d3 = 0 follows in the next hold
meas tran read_at when v(clk)=0.9 fall=6
meas tran valid_from when v(hi_a)=0.9 rise=1 td=500n
meas tran valid_until when v(hi_a)=0.9 fall=1 td=560n
meas tran cleared_at when v(xswitch.ha)=0.9 fall=1 td=520n
let before_ns = 1e9*(read_at - valid_from)
let after_ns = 1e9*(valid_until - read_at)
let clear_after_read_ns = 1e9*(cleared_at - read_at)
let capture_margin_ns = min(before_ns, after_ns)
print before_ns after_ns clear_after_read_ns capture_margin_ns
.endc
.end
