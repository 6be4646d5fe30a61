clock generator timing, gating and comparator decision

* supplies, references and common mode
* The clock generator and the comparators have supply sources of their own, so
* that their currents can be read.
vdda vdda 0 {vdd}
vddclock vdd_clock 0 {vdd}
vddcomparator vdd_comparator 0 {vdd}
vrefp refp_source 0 1.2
rrefp refp_source vrefp 50
xdecrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
vrefn refn_source 0 0.6
rrefn refn_source vrefn 50
xdecrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
xdecvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* clock, rising edges at 10 ns + k 100 ns
* CLK_EN rises 0.5 ns after the edge at 110 ns and falls 0.5 ns after the edge
* at 510 ns, the latest the controller allows, so four cycles run and two
* gated cycles follow with CLK running.
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50
ven enable_source 0 pwl(0 0 110.5n 0 111n {vdd} 510.5n {vdd} 511n 0)
ren enable_source clk_en 50
xclockgen clk clk_en p1 p1b p2 p2b p1e p1eb p2e p2eb cka ckb ct ctb ce ceb vdd_clock 0 clockgen

* phase loads
xloadp1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadp1b p1b 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadp2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadp2b p2b 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadp1e p1e 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadp1eb p1eb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadp2e p2e 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadp2eb p2eb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadcka cka 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xloadckb ckb 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* input, 10 mV past each ideal threshold in turn
* Cycles 1 to 4 hold +160, +140, -140 and -160 mV, each set 20 ns into P1.
vinp inp_source 0 pwl(0 0.98 230n 0.98 230.5n 0.97 330n 0.97 330.5n 0.83 430n 0.83 430.5n 0.82)
rinp inp_source inp_drive 50
vinn inn_source 0 pwl(0 0.82 230n 0.82 230.5n 0.83 330n 0.83 330.5n 0.97 430n 0.97 430.5n 0.98)
rinn inn_source inn_drive 50
xmuxnp inp_drive vdda inp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmuxpp inp_drive 0 inp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmuxnn inn_drive vdda inn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmuxpn inn_drive 0 inn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* comparators
xhigh inp inn vrefp vrefn vcm ct ctb ce ceb high_p high_n vdd_comparator 0 comparator
xlow inp inn vrefn vrefp vcm ct ctb ce ceb low_p low_n vdd_comparator 0 comparator

* digit latch and switch driver behind each comparator output
* A NOR latch is set by the decision and cleared while the comparators track,
* then two inverters drive 1 pF of reference switch gates.
.subckt digit_path set clear out vdd
xlatchq clear q_b q vdd 0 nor_gate
xlatchqb set q q_b vdd 0 nor_gate
xdrivea drive_b q 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xdriveap drive_b q vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xdriveb out drive_b 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 as=2.32 ad=1.16 ps=14 pd=7 
xdrivebp out drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 as=4.64 ad=2.32 ps=22 pd=11
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends digit_path
.subckt nor_gate a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends nor_gate
xdigithp high_p ct drive_high_p vdda digit_path
xdigithn high_n ct drive_high_n vdda digit_path
xdigitlp low_p ct drive_low_p vdda digit_path
xdigitln low_n ct drive_low_n vdda digit_path

.control
tran 100p 720n
let half = v(vdda)[0]/2

* gaps between phases, each side counted from its later-switching line
let gap_min = 1
let gap_max = 0
let early_min = 1
let rise_skew = 0
let k = 1
repeat 4
  meas tran p1_fall when v(p1)=$&half fall=$&k
  meas tran p1b_rise when v(p1b)=$&half rise=$&k
  meas tran p1e_fall when v(p1e)=$&half fall=$&k
  meas tran p1eb_rise when v(p1eb)=$&half rise=$&k
  meas tran p2_rise when v(p2)=$&half rise=$&k
  meas tran p2b_fall when v(p2b)=$&half fall=$&k
  meas tran p2e_rise when v(p2e)=$&half rise=$&k
  meas tran p2eb_fall when v(p2eb)=$&half fall=$&k
  meas tran p2_fall when v(p2)=$&half fall=$&k
  meas tran p2b_rise when v(p2b)=$&half rise=$&k
  meas tran p2e_fall when v(p2e)=$&half fall=$&k
  meas tran p2eb_rise when v(p2eb)=$&half rise=$&k
  meas tran p1_rise when v(p1)=$&half rise=$&k
  meas tran p1e_rise when v(p1e)=$&half rise=$&k
  let off_1 = max(p1_fall, p1b_rise)
  let on_2 = min(min(p2_rise, p2b_fall), min(p2e_rise, p2eb_fall))
  let gap_min = min(gap_min, on_2 - off_1)
  let gap_max = max(gap_max, on_2 - off_1)
  let early_min = min(early_min, min(p1_fall, p1b_rise) - max(p1e_fall, p1eb_rise))
  let early_min = min(early_min, min(p2_fall, p2b_rise) - max(p2e_fall, p2eb_rise))
  let rise_skew = max(rise_skew, abs(p1e_rise - p1_rise))
  let rise_skew = max(rise_skew, abs(p2e_rise - p2_rise))
  if k > 1
    let gap_min = min(gap_min, min(p1_rise, p1e_rise) - max(last_p2_fall, last_p2b_rise))
    let gap_max = max(gap_max, min(p1_rise, p1e_rise) - max(last_p2_fall, last_p2b_rise))
  end
  let last_p2_fall = p2_fall
  let last_p2b_rise = p2b_rise
  if k = 2
    meas tran clk_fall when v(clk)=$&half fall=3
    meas tran clk_rise when v(clk)=$&half rise=3
    meas tran ct_fall when v(ct)=$&half fall=3
    meas tran ct_rise when v(ct)=$&half rise=4
    meas tran ce_rise when v(ce)=$&half rise=3
    meas tran ce_fall when v(ce)=$&half fall=3
    meas tran cka_rise when v(cka)=$&half rise=3
    meas tran cka_fall when v(cka)=$&half fall=2
    meas tran ckb_rise when v(ckb)=$&half rise=2
    meas tran ckb_fall when v(ckb)=$&half fall=2
    let p1_rise_2 = p1_rise
    let p1_fall_2 = p1_fall
    let p1e_fall_2 = p1e_fall
    let p2_rise_2 = p2_rise
    let p2_fall_2 = p2_fall
  end
  let k = k + 1
end

* gated with CLK running, after the run latch has dropped
* Whole clock periods only, so the charge that CLK couples through the input
* gates averages out of the supply current.
meas tran clock_current avg i(vddclock) from=600n to=700n
meas tran comparator_current avg i(vddcomparator) from=600n to=700n
meas tran clock_running avg i(vddclock) from=210.25n to=410.25n
meas tran comparator_running avg i(vddcomparator) from=210.25n to=410.25n
meas tran swing_request pp v(xclockgen.request_1) from=570n to=720n
meas tran swing_run pp v(xclockgen.run_reset) from=570n to=720n
meas tran swing_cka pp v(xclockgen.cka_n) from=570n to=720n
meas tran swing_ce pp v(ce) from=570n to=720n
let gated_swing = 1000*max(max(swing_request, swing_run), max(swing_cka, swing_ce))
meas tran before_p1 max v(p1) from=0 to=110n
meas tran before_p2 max v(p2) from=0 to=110n
meas tran before_ct max v(ct) from=0 to=110n
meas tran before_ce max v(ce) from=0 to=110n
meas tran after_p1 max v(p1) from=520n to=720n
meas tran after_p2 max v(p2) from=520n to=720n
meas tran after_ct max v(ct) from=520n to=720n
meas tran after_ce max v(ce) from=570n to=720n
meas tran after_cka max v(cka) from=570n to=720n
meas tran after_ckb max v(ckb) from=520n to=720n
meas tran after_p1b min v(p1b) from=520n to=720n
let gated_high = max(max(max(before_p1, before_p2), max(before_ct, before_ce)), max(max(after_p1, after_p2), max(after_ct, after_ce)))
let gated_high = max(gated_high, max(max(after_cka, after_ckb), v(vdda)[0] - after_p1b))

* first phase after enable, last phase before gating
meas tran enable_rise when v(clk_en)=$&half rise=1
meas tran first_p1 when v(p1)=$&half rise=1
meas tran first_p2 when v(p2)=$&half rise=1
meas tran last_clk_rise when v(clk)=$&half rise=6
meas tran last_p2_fall when v(p2)=$&half fall=4

* decisions at 10 mV past each threshold, two per input case; the last one follows the last phase
let decision_max = 0
let path_max = 0
let slack_min = 1
let phases = v(p1) + v(p2)
let j = 1
repeat 8
  meas tran ce_edge when v(ce)=$&half rise=$&j
  let from_ce = ce_edge - 0.1e-9
  if j <= 2
    meas tran out_edge when v(high_p)=$&half rise=1 from=$&from_ce
    meas tran drive_edge when v(drive_high_p)=$&half rise=1 from=$&from_ce
  end
  if j > 2 and j <= 4
    meas tran out_edge when v(high_n)=$&half rise=1 from=$&from_ce
    meas tran drive_edge when v(drive_high_n)=$&half rise=1 from=$&from_ce
  end
  if j > 4 and j <= 6
    meas tran out_edge when v(low_p)=$&half rise=1 from=$&from_ce
    meas tran drive_edge when v(drive_low_p)=$&half rise=1 from=$&from_ce
  end
  if j > 6
    meas tran out_edge when v(low_n)=$&half rise=1 from=$&from_ce
    meas tran drive_edge when v(drive_low_n)=$&half rise=1 from=$&from_ce
  end
  let decision_max = max(decision_max, out_edge - ce_edge)
  let path_max = max(path_max, drive_edge - ce_edge)
  if j < 8
    meas tran next_phase when phases=$&half rise=1 from=$&from_ce
    let slack_min = min(slack_min, next_phase - drive_edge)
  end
  let j = j + 1
end

let gap_ns = 1e9*gap_min
let gap_max_ns = 1e9*gap_max
let early_ns = 1e9*early_min
let early_rise_skew_ns = 1e9*rise_skew
let decision_ns = 1e9*decision_max
let decision_path_ns = 1e9*path_max
let margin_ns = 1e9*slack_min
let clock_gated_na = -1e9*clock_current
let comparators_gated_na = -1e9*comparator_current
let clock_running_ua = -1e6*clock_running
let comparators_running_ua = -1e6*comparator_running
let gated_output_max_mv = 1000*gated_high
let enable_to_p1_ns = 1e9*(first_p1 - enable_rise)
let p1_lead_over_p2_ns = 1e9*(first_p2 - first_p1)
let last_p2_after_clk_rise_ns = 1e9*(last_p2_fall - last_clk_rise)
let p1_after_clk_rise_ns = 1e9*(p1_rise_2 - clk_rise)
let p1_after_clk_fall_ns = 1e9*(p1_fall_2 - clk_fall)
let p1e_after_clk_fall_ns = 1e9*(p1e_fall_2 - clk_fall)
let p2_after_clk_fall_ns = 1e9*(p2_rise_2 - clk_fall)
let p2_after_clk_rise_ns = 1e9*(p2_fall_2 - clk_rise - 100e-9)
let ct_fall_after_p1e_fall_ns = 1e9*(ct_fall - p1e_fall_2)
let ce_rise_after_ct_fall_ns = 1e9*(ce_rise - ct_fall)
let ct_rise_after_p2_rise_ns = 1e9*(ct_rise - p2_rise_2)
let ce_fall_after_p2_rise_ns = 1e9*(ce_fall - p2_rise_2)
let cka_rise_before_p2_fall_ns = 1e9*(p2_fall_2 - cka_rise)
let cka_fall_before_p1_fall_ns = 1e9*(p1_fall_2 - cka_fall)
let cka_rise_after_clk_rise_ns = 1e9*(cka_rise - clk_rise - 100e-9)
let cka_fall_after_clk_fall_ns = 1e9*(cka_fall - clk_fall)
let ckb_rise_after_clk_fall_ns = 1e9*(ckb_rise - clk_fall)
let ckb_fall_after_clk_rise_ns = 1e9*(ckb_fall - clk_rise - 100e-9)
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_ns = $&early_ns"
echo "early_rise_skew_ns = $&early_rise_skew_ns"
echo "decision_ns = $&decision_ns"
echo "decision_path_ns = $&decision_path_ns"
echo "margin_ns = $&margin_ns"
echo "clock_gated_na = $&clock_gated_na"
echo "comparators_gated_na = $&comparators_gated_na"
echo "clock_running_ua = $&clock_running_ua"
echo "comparators_running_ua = $&comparators_running_ua"
echo "gated_swing_mv = $&gated_swing"
echo "gated_output_max_mv = $&gated_output_max_mv"
echo "enable_to_p1_ns = $&enable_to_p1_ns"
echo "p1_lead_over_p2_ns = $&p1_lead_over_p2_ns"
echo "last_p2_after_clk_rise_ns = $&last_p2_after_clk_rise_ns"
echo "p1_after_clk_rise_ns = $&p1_after_clk_rise_ns"
echo "p1_after_clk_fall_ns = $&p1_after_clk_fall_ns"
echo "p1e_after_clk_fall_ns = $&p1e_after_clk_fall_ns"
echo "p2_after_clk_fall_ns = $&p2_after_clk_fall_ns"
echo "p2_after_clk_rise_ns = $&p2_after_clk_rise_ns"
echo "ct_fall_after_p1e_fall_ns = $&ct_fall_after_p1e_fall_ns"
echo "ce_rise_after_ct_fall_ns = $&ce_rise_after_ct_fall_ns"
echo "ct_rise_after_p2_rise_ns = $&ct_rise_after_p2_rise_ns"
echo "ce_fall_after_p2_rise_ns = $&ce_fall_after_p2_rise_ns"
echo "cka_rise_before_p2_fall_ns = $&cka_rise_before_p2_fall_ns"
echo "cka_fall_before_p1_fall_ns = $&cka_fall_before_p1_fall_ns"
echo "cka_rise_after_clk_rise_ns = $&cka_rise_after_clk_rise_ns"
echo "cka_fall_after_clk_fall_ns = $&cka_fall_after_clk_fall_ns"
echo "ckb_rise_after_clk_fall_ns = $&ckb_rise_after_clk_fall_ns"
echo "ckb_fall_after_clk_rise_ns = $&ckb_fall_after_clk_rise_ns"
.endc
.end
