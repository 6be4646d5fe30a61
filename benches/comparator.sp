comparator threshold by successive approximation

* supply, references and common mode through 50 ohm with decoupling
vdda vdda 0 {vdd}
vrefp refp_source 0 1.2
rrefp refp_source vrefp 50
xdecrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
vrefn refn_source 0 0.6
rrefn refn_source vrefn 50
xdecrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
xdecvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* clock and enable
* CLK starts high, so the operating point is a settled P1 track phase and the
* first decision falls in the gap after it.
vclk clk_source 0 pulse({vdd} 0 0.2n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50
ven enable_source 0 {vdd}
ren enable_source clk_en 50
xclockgen clk clk_en p1 p1b p2 p2b p1e p1eb p2e p2eb cka ckb ct ctb ce ceb vdda 0 clockgen

* phase loads, 1 pF of switch gates and wire each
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

* differential input through the mux stand-in, a low-Vt transmission gate
vinp inp_source 0 0.9
rinp inp_source inp_drive 50
vinn inn_source 0 0.9
rinn inn_source inn_drive 50
xmuxnp inp_drive vdda inp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmuxpp inp_drive 0 inp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmuxnn inn_drive vdda inn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmuxpn inn_drive 0 inn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* the two comparators, +Vref/4 and -Vref/4
xhigh inp inn vrefp vrefn vcm ct ctb ce ceb high_p high_n vdda 0 comparator
xlow inp inn vrefn vrefp vcm ct ctb ce ceb low_p low_n vdda 0 comparator
cw_high_p high_p 0 5f
cw_high_n high_n 0 5f
cw_low_p low_p 0 5f
cw_low_n low_n 0 5f

* Newton from the initial guess does not converge on the latches here, so the
* operating point goes straight to gmin stepping, which saves about 250
* iterations a point.
.option noopiter

.control
let step = 100e-12
let found = vector(2)

let target = vector(2)
let target[0] = 0.15
let target[1] = -0.15

* successive approximation: ten decisions over 256 mV around each target (0.25 mV steps); a threshold
* that the window does not hold is then searched over the whole differential input range of plus and
* minus 1.2 V with fourteen decisions (0.15 mV steps), so that one far from its target is still found
let k = 0
repeat 2
  let lo = target[k] - 0.128
  let hi = target[k] + 0.128
  let decisions = 10
  let attempt = 0
  while attempt < 2
    let moved_low = 0
    let moved_high = 0
    let count = 0
    while count < decisions
      let mid = (lo + hi)/2
      let side_p = 0.9 + mid/2
      let side_n = 0.9 - mid/2
      alter vinp dc = $&side_p
      alter vinn dc = $&side_n
      tran $&step 9.5n

*     read the decision as CE starts to fall, at the end of the gap
      let half = v(vdda)[0]/2
      let ce_level = 0.8*v(vdda)[0]
      let above = -1
      let below = -1
      if k = 0
        meas tran above find v(high_p) when v(ce)=$&ce_level fall=1
        meas tran below find v(high_n) when v(ce)=$&ce_level fall=1
      else
        meas tran above find v(low_p) when v(ce)=$&ce_level fall=1
        meas tran below find v(low_n) when v(ce)=$&ce_level fall=1
      end
      if above > half and below < half
        let hi = mid
        let moved_high = 1
      else
        if below > half and above < half
          let lo = mid
          let moved_low = 1
        else
          echo "error: comparator $&k undecided at $&mid V"
          quit 1
        end
      end
      destroy all
      let count = count + 1
    end
    if moved_low = 1 and moved_high = 1
      let attempt = 2
    else
      if attempt = 0
        let lo = -1.2
        let hi = 1.2
        let decisions = 14
        let attempt = 1
      else
        echo "error: threshold $&k outside the input range"
        quit 1
      end
    end
  end
  let found[k] = (lo + hi)/2
  let k = k + 1
end

let high_mv = 1000*found[0]
let low_mv = 1000*found[1]
let error_mv = max(abs(high_mv - 150), abs(low_mv + 150))
echo "threshold_high_mv = $&high_mv"
echo "threshold_low_mv = $&low_mv"
echo "threshold_error_mv = $&error_mv"
.endc
.end
