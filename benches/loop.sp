opamp loop gains in the hold configuration: main loop, boost loops and common-mode loop
.include benches/trim_code.inc

* supplies and pins
vamp vdda 0 {vdd}
vcm_source vcm_pin 0 0.9
rcm vcm_pin vcm 50
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vref_source ref_pin 0 0.9
rref ref_pin ref 50
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vtest_pin ibias_test 0 0.9
vtest_off test_off 0 0
xbias_main on test_off trim3 trim2 trim1 trim0 ibias_test bias_main vdda 0 bias_gen
xbias_amp on test_off trim3 trim2 trim1 trim0 ibias_test bias_amp vdda 0 bias_gen

* static hold state
von on 0 {vdd}
voff off 0 0

* hold load: feedback caps, sampling caps to the reference, other pair, comparator inputs
.subckt hold_load sump sumn outp outn ref vcm on off vdda
xcfp outp sumn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcfn outn sump sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp csbp sumn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn csbn sump sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xswp1 csbp on ref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xswp2 csbp off ref vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xswn1 csbn on ref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xswn2 csbn off ref vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
cw_sump sump 0 30f
cw_sumn sumn 0 30f
xtp1 outp on trackbp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtp2 outp off trackbp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xctp trackbp tracktp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xtt1 tracktp on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtt2 tracktp off vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xtn1 outn on trackbn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtn2 outn off trackbn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xctn trackbn tracktn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xtt3 tracktn on vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xtt4 tracktn off vcm vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xkp1 outp on comparep 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkp2 outp off comparep vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xckp comparep 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xkp3 outp on comparep2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkp4 outp off comparep2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xckp2 comparep2 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xkn1 outn on comparen 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkn2 outn off comparen vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xckn comparen 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xkn3 outn on comparen2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkn4 outn off comparen2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xckn2 comparen2 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
cw_outp outp 0 50f
cw_outn outn 0 50f
.ends hold_load

* main loop opened at the opamp inputs
xmain gatep gaten mainp mainn vcm bias_main on on off on off off on vdda 0 opamp
xmainload mainsump mainsumn mainp mainn ref vcm on off vdda hold_load
* a dc offset in each feedback path sets the outputs swing apart, so the gain is also read at the ends of the range
lmaindcp mainp swingp 1e12
vswingp swingp mainsumn dc 0
lmaindcn mainn swingn 1e12
vswingn swingn mainsump dc 0
lbreakp mainsump gatep 1e9
lbreakn mainsumn gaten 1e9
cinjectp gatep injectp 1
cinjectn gaten injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac -0.5

* inner loops closed, with shunt injections and kill capacitors
xamp sump sumn outp outn vcm bias_amp on on off on off off on vdda 0 opamp
xampload sump sumn outp outn ref vcm on off vdda hold_load
lampdcp outp sumn 1e12
lampdcn outn sump 1e12
iboostp 0 xamp.fold_p dc 0 ac 0
iboostn 0 xamp.sink_p dc 0 ac 0
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0
ckillp1 xamp.xbp_p.fold_ref 0 1e-18
ckillp2 xamp.xbp_p.fold_out 0 1e-18
ckilln1 xamp.xbn_p.fold_ref 0 1e-18
ckilln2 xamp.xbn_p.fold_out 0 1e-18
ckillcm xamp.cmfb 0 1e-18

* common-mode control held at the value that centres the outputs, through inductors
lholdmain xmain.cmfb hold 1e9
lholdamp xamp.cmfb hold 1e9
vhold hold 0 dc 0.7

* Newton from the initial guess fails at every operating point of this deck and gmin stepping then
* starts again from nothing, so the operating points go straight to gmin stepping: the same figures at
* tt, slow_cold and fast_hot in 11 to 15% less time
.option noopiter

.control
* the ac runs use klu, whose pivoting keeps the 1e12 H and 1 F break elements from adding
* numerical noise to the loop gain; the operating points use the default solver, which
* converges at slow_cold where klu does not
set num_threads=1
setplot const
let loop_closed = 0
let boost_p_margin = 0
let boost_n_margin = 0
let gain_min = 0
let swing_out = 0
let held = 0

* operating point: bisect the common-mode control voltage
let low = 0.2
let high = 1.2
let step = 0
while step < 30
  let middle = (low + high)/2
  alter vhold dc = const.middle
  option sparse
  op
  if v(outp) > 0.9
    let const.low = const.middle
  else
    let const.high = const.middle
  end
  let const.step = const.step + 1
end
let output_cm = v(outp)
echo output_cm_v = $&output_cm
let const.held = const.middle

* main loop broken with the large L and large C
option klu
ac dec 40 1 20g
let loop = -(v(mainsump) - v(mainsumn))/(v(gatep) - v(gaten))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain = (v(mainp) - v(mainn))/(v(gatep) - v(gaten))
let gain_mag = db(gain)
meas ac gain_db find gain_mag at=10
let const.gain_min = gain_db
meas ac ugf_hz when gain_mag=0
meas ac gain_10meg_db find gain_mag at=10e6
meas ac loop_crossover_hz when loop_db=0
meas ac loop_phase_deg find loop_phase at=loop_crossover_hz
let phase_margin_deg = 180 + loop_phase_deg
echo phase_margin_deg = $&phase_margin_deg
let ugf_mhz = ugf_hz/1e6
echo ugf_mhz = $&ugf_mhz
let gbw_mhz = 10*10^(gain_10meg_db/20)
echo gbw_mhz = $&gbw_mhz

* dc gain with the outputs 0.3 v either side of the common mode; the circuit is symmetric, so one sign serves
alter vswingp dc = -0.3
alter vswingn dc = 0.3
let const.low = 0.2
let const.high = 1.2
let const.step = 0
while const.step < 30
  let const.middle = (const.low + const.high)/2
  alter vhold dc = const.middle
  option sparse
  op
  if (v(mainp) + v(mainn))/2 > 0.9
    let const.low = const.middle
  else
    let const.high = const.middle
  end
  let const.step = const.step + 1
end
let const.swing_out = v(mainp) - v(mainn)
echo output_swing_v = $&const.swing_out
* only the gain at 10 Hz is read here
option klu
ac dec 1 1 100
let gain_swing = db((v(mainp) - v(mainn))/(v(gatep) - v(gaten)))
meas ac gain_swing_db find gain_swing at=10
if gain_swing_db < const.gain_min
  let const.gain_min = gain_swing_db
end
let gain_min_db = const.gain_min
echo gain_min_db = $&gain_min_db

* back to the common mode for the inner loops
alter vswingp dc = 0
alter vswingn dc = 0
* the circuit of the first operating point again, so the control found there; every ac run finds its
* own operating point
alter vhold dc = const.held

* inner loops from the node impedance with the loop closed and with its gain stage shorted
* (the loop gain is z_dead/z_closed - 1); the boost loops are killed at the folding nodes of
* their own booster, the common-mode loop at the control node
alter iboostp ac = 1
option klu
ac dec 40 1 20g
let const.loop_closed = v(xamp.fold_p)
alter ckillp1 = 1
alter ckillp2 = 1
option klu
ac dec 40 1 20g
let boostp = v(xamp.fold_p)/const.loop_closed - 1
let boostp_db = db(boostp)
let boostp_phase = 180/pi*cph(boostp)
meas ac boostp_dc_db find boostp_db at=10
meas ac boostp_crossover_hz when boostp_db=0
meas ac boostp_phase_deg find boostp_phase at=boostp_crossover_hz
let const.boost_p_margin = 180 + boostp_phase_deg
alter ckillp1 = 1e-18
alter ckillp2 = 1e-18
alter iboostp ac = 0

alter iboostn ac = 1
option klu
ac dec 40 1 20g
let const.loop_closed = v(xamp.sink_p)
alter ckilln1 = 1
alter ckilln2 = 1
option klu
ac dec 40 1 20g
let boostn = v(xamp.sink_p)/const.loop_closed - 1
let boostn_db = db(boostn)
let boostn_phase = 180/pi*cph(boostn)
meas ac boostn_dc_db find boostn_db at=10
meas ac boostn_crossover_hz when boostn_db=0
meas ac boostn_phase_deg find boostn_phase at=boostn_crossover_hz
let const.boost_n_margin = 180 + boostn_phase_deg
alter ckilln1 = 1e-18
alter ckilln2 = 1e-18
alter iboostn ac = 0

alter icmp ac = 1
alter icmn ac = 1
option klu
ac dec 40 1 20g
let const.loop_closed = v(outp) + v(outn)
alter ckillcm = 1
option klu
ac dec 40 1 20g
let cmloop = (v(outp) + v(outn))/const.loop_closed - 1
let cmloop_db = db(cmloop)
let cmloop_phase = 180/pi*cph(cmloop)
meas ac cmfb_dc_db find cmloop_db at=10
meas ac cmfb_crossover_hz when cmloop_db=0
meas ac cmfb_phase_deg find cmloop_phase at=cmfb_crossover_hz

let boost_phase_margin_deg = const.boost_p_margin
if const.boost_n_margin < const.boost_p_margin
  let boost_phase_margin_deg = const.boost_n_margin
end
let cmfb_phase_margin_deg = 180 + cmfb_phase_deg
echo boost_p_phase_margin_deg = $&const.boost_p_margin
echo boost_n_phase_margin_deg = $&const.boost_n_margin
echo boost_phase_margin_deg = $&boost_phase_margin_deg
echo cmfb_phase_margin_deg = $&cmfb_phase_margin_deg
.endc
.end
