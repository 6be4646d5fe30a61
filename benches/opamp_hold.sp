opamp hold phase from power-off, flip-around mdac with forced digit
.include benches/trim_code.inc

* supplies and pins
vamp vdda_amp 0 {vdd}
vbench vdda 0 {vdd}
vcm_source vcm_pin 0 0.9
rcm vcm_pin vcm 50
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vrefp_source vrefp_pin 0 1.2
rrefp vrefp_pin vrefp 50
xcrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vrefn_source vrefn_pin 0 0.6
rrefn vrefn_pin vrefn 50
xcrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias generator, on 428 ns before AMP_EN, a little more than the bias lead
vbias_en bias_en 0 pwl(0 0 10n 0 10.2n {vdd})
vtest_off test_off 0 0
vtest_pin ibias_test 0 0.9
xbias bias_en test_off trim3 trim2 trim1 trim0 ibias_test ibias vdda 0 bias_gen

* differential input
vinp_source inp_pin 0 0.9
rinp inp_pin inp 50
vinn_source inn_pin 0 0.9
rinn inn_pin inn 50

* phases, 0.2 ns edges
* AMP_EN releases the summing-node clamps 0.5 ns before the bottom plates open, like P2E, so the
* clamps act as the top-plate switches. With AMP_EN on the P1 edge, charge escapes through the
* clamps while the hold switches kick the summing nodes.
vp2 p2 0 pwl(0 0 10n 0 10.2n {vdd} 438.5n {vdd} 438.7n 0)
vp2b p2b 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 438.5n 0 438.7n {vdd})
vp1 p1 0 pwl(0 0 440n 0 440.2n {vdd})
vp1b p1b 0 pwl(0 {vdd} 440n {vdd} 440.2n 0)
ven amp_en 0 pwl(0 0 438n 0 438.2n {vdd})
venb amp_enb 0 pwl(0 {vdd} 438n {vdd} 438.2n 0)
vdp dplus 0 pwl(0 0 440n 0 440.2n 0)
vdpb dplusb 0 pwl(0 {vdd} 440n {vdd} 440.2n {vdd})
vdm dminus 0 pwl(0 0 440n 0 440.2n {vdd})
vdmb dminusb 0 pwl(0 {vdd} 440n {vdd} 440.2n 0)
von on 0 {vdd}
voff off 0 0

* opamp
xamp sump sumn outp outn vcm ibias bias_en amp_en amp_enb p1 p1b p2 p2b vdda_amp 0 opamp

* p side: summing node sumn, output outp
xcfp outbp sumn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp csbp sumn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsfp1 outbp p2 inp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsfp2 outbp p2b inp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xssp1 csbp p2 inp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xssp2 csbp p2b inp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xhfp1 outbp p1 outp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhfp2 outbp p1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xrpp1 csbp dplus vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrpp2 csbp dplusb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xrnp1 csbp dminus vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrnp2 csbp dminusb vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
cw_sumn sumn 0 30f

* n side: summing node sump, output outn
xcfn outbn sump sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn csbn sump sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsfn1 outbn p2 inn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsfn2 outbn p2b inn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xssn1 csbn p2 inn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xssn2 csbn p2b inn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xhfn1 outbn p1 outn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xhfn2 outbn p1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xrpn1 csbn dminus vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrpn2 csbn dminusb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xrnn1 csbn dplus vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrnn2 csbn dplusb vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
cw_sump sump 0 30f

* other pair tracking the output, reset to VCM before the hold
xctp trackbp tracktp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xttp1 trackbp p1 outp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xttp2 trackbp p1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xtrp1 trackbp p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtrp2 trackbp p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xtcp1 tracktp on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtcp2 tracktp off vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xctn trackbn tracktn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xttn1 trackbn p1 outn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xttn2 trackbn p1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xtrn1 trackbn p2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtrn2 trackbn p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xtcn1 tracktn on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtcn2 tracktn off vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* comparator inputs behind their 1 kohm mux
xmxp1 outp on comparep 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmxp2 outp off comparep vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcmpp comparep 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xmxp3 outp on comparep2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmxp4 outp off comparep2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcmpp2 comparep2 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xmxn1 outn on comparen 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmxn2 outn off comparen vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcmpn comparen 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xmxn3 outn on comparen2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmxn4 outn off comparen2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcmpn2 comparen2 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
cw_outp outp 0 50f
cw_outn outn 0 50f

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vrefp) v(vrefn) v(vdda) i(vamp)
op
let supply = v(vdda)
set vsup = "$&supply"
setplot const
let worst = 0
let slowest = 0
let wake = 0
let current = 0
let idle = 0
let run = 0
while run < 4
  let vin = 0
  let digit = -1
  if run eq 1
    let digit = 1
  end
  if run eq 2
    let vin = 0.6
    let digit = 1
  end
  if run eq 3
    let vin = -0.6
  end
  alter vinp_source dc = 0.9 + vin/2
  alter vinn_source dc = 0.9 - vin/2
  if digit > 0
    alter @vdp[pwl] = [ 0 0 440n 0 440.2n $vsup ]
    alter @vdpb[pwl] = [ 0 $vsup 440n $vsup 440.2n 0 ]
    alter @vdm[pwl] = [ 0 0 440n 0 440.2n 0 ]
    alter @vdmb[pwl] = [ 0 $vsup 440n $vsup 440.2n $vsup ]
  else
    alter @vdp[pwl] = [ 0 0 440n 0 440.2n 0 ]
    alter @vdpb[pwl] = [ 0 $vsup 440n $vsup 440.2n $vsup ]
    alter @vdm[pwl] = [ 0 0 440n 0 440.2n $vsup ]
    alter @vdmb[pwl] = [ 0 $vsup 440n $vsup 440.2n 0 ]
  end
  tran 20p 480n 0 50p

  * residue against 2 vin - d vref of the sampled voltages
  let input = v(inp) - v(inn)
  let reference = v(vrefp) - v(vrefn)
  let output = v(outp) - v(outn)
  meas tran vsampled find input at=438n
  meas tran vref_end find reference at=480n
  meas tran vout_end find output at=480n
  meas tran supply_on avg i(vamp) from=470n to=480n
  meas tran supply_off find i(vamp) at=8n
  let ideal = 2*vsampled - const.digit*vref_end
  let error = abs(vout_end - ideal)

  * last times the output is more than 0.14 mV and 10 % of the step from its final value
  let deviation = abs(output - vout_end)
  meas tran settled when deviation=0.14m cross=last
  meas tran powered when deviation=60m cross=last
  let settle_time = settled - 438.1n
  let power_time = powered - 438.1n
  echo case vin $&const.vin digit $&const.digit residue_error_v $&error settle_s $&settle_time power_on_s $&power_time
  if error > const.worst
    let const.worst = error
  end
  if settle_time > const.slowest
    let const.slowest = settle_time
  end
  if power_time > const.wake
    let const.wake = power_time
  end
  if -supply_on > const.current
    let const.current = -supply_on
  end
  if -supply_off > const.idle
    let const.idle = -supply_off
  end
  let const.run = const.run + 1
end
let error_mv = const.worst*1e3
let settle_ns = const.slowest*1e9
let power_on_ns = const.wake*1e9
let on_current_ma = const.current*1e3
let off_current_ua = const.idle*1e6
echo error_mv = $&error_mv
echo settle_ns = $&settle_ns
echo power_on_ns = $&power_on_ns
echo on_current_ma = $&on_current_ma
echo off_current_ua = $&off_current_ua
.endc
.end
