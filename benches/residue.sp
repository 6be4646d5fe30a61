residue: first hold from the opamp off, forced digits and one real decision
* a digit is forced by swapping the references of one comparator, so the real comparators still decide it
.param vin_case=0 hi_swap=0 lo_swap=0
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
* the lead is 300 ns, shorter than the converter's 500 ns, to save run time. every bias node settles
* within 200 ns (startup bench), so the hold starts from the same state
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vbias bias_c 0 pwl(0 0 5.3n 0 5.5n {vdd})
vclken clk_en_c 0 pwl(0 0 5.3n 0 5.5n {vdd})
vsmp sample_c 0 pwl(0 0 55.3n 0 55.5n {vdd} 255.3n {vdd} 255.5n 0)
vamp amp_c 0 pwl(0 0 305.3n 0 305.5n {vdd})
vtest test_bias 0 0
vibt ibias_test 0 0.9

* the residue stage as in the core
xbbias bias_c bias_en bias_enb vdda 0 adc_core_buf
xbamp amp_c amp_en amp_enb vdda 0 adc_core_buf
xbclk clk_en_c clk_en clk_enb vdda 0 adc_core_buf
xbsmp sample_c sample_in sample_inb vdda 0 adc_core_buf
xbias bias_en test_bias trim3 trim2 trim1 trim0 ibias_test ibias vdda 0 bias_gen
xclock clk clk_en p1 p1b p2 p2b p1e p1eb p2e p2eb cka ckb ct ctb ce ceb vdda 0 clockgen
xamp sump sumn voutp voutn vcm ibias bias_en amp_en amp_enb p1 p1b p2 p2b vdda 0 opamp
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
save voutp voutn p1 hi_a lo_a vdda inp_src inn_src tbp tbn bsbp bsbn xswitch.topb
let worst = 0
let worst_stored = 0
let failed = 0
* vin, hi_swap, lo_swap and the digit expected
compose case_vin values 0 0 0.6 (-0.6) 0.16
compose case_hi values 0 1 0 0 0
compose case_lo values 1 0 0 0 0
compose case_digit values (-1) 1 1 (-1) 1
let index = 0
while index < 5
  let this_vin = case_vin[index]
  let this_hi = case_hi[index]
  let this_lo = case_lo[index]
  alterparam vin_case = $&this_vin
  alterparam hi_swap = $&this_hi
  alterparam lo_swap = $&this_lo
  reset
  tran 0.05n 365n 0 0.2n
  meas tran hold_start when v(p1)=0.9 rise=4
  let read_at = hold_start + 40e-9
  let vout_diff = v(voutp) - v(voutn)
  let vin_diff = v(inp_src) - v(inn_src)
  meas tran out find vout_diff at=$&read_at
  meas tran vid find vin_diff at=$&read_at
  meas tran hi find v(hi_a) at=$&read_at
  meas tran lo find v(lo_a) at=$&read_at
  meas tran supply find v(vdda) at=$&read_at
  let digit = (hi gt supply/2) - (lo gt supply/2)
  let error_case = 1000*abs(out - (2*vid - digit*0.6))
  let digit_wanted = case_digit[index]
  if index < 4
    if digit <> digit_wanted
      let failed = 1
    end
  end
  echo "case $&index: vin $&vid digit $&digit error $&error_case mV"
  if error_case > worst
    let worst = error_case
  end

  * charge that pair b keeps on its capacitors when its top plates open at the end of the hold. it is read
  * once the top-plate gate is below a tenth of the supply, before the end of pair a's hold moves the
  * output. cs and cf are drawn equal, so each side is the mean of both bottom plates less the top
  let gate_off = supply/10
  meas tran sample_at when v(xswitch.topb)=$&gate_off fall=1 td=$&hold_start
  let stored_p = (v(bsbp) + v(voutp))/2 - v(tbp)
  let stored_n = (v(bsbn) + v(voutn))/2 - v(tbn)
  let stored_diff = stored_p - stored_n
  meas tran stored find stored_diff at=$&sample_at
  let stored_case = 1000*abs(stored - (2*vid - digit*0.6))
  echo "case $&index: pair b stores $&stored V, error $&stored_case mV"
  if stored_case > worst_stored
    let worst_stored = stored_case
  end
  let index = index + 1
end
if failed > 0
  echo "Error: a forced digit was not taken"
end
let error_mv = worst
let stored_error_mv = worst_stored
print error_mv stored_error_mv
.endc
.end
