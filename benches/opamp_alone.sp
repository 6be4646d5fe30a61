opamp alone: main loop gain and phase margin in the hold configuration, bench-biased

* supplies and pins
vamp vdda 0 {vdd}
vcm_source vcm_pin 0 0.9
rcm vcm_pin vcm 50
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vref_source ref_pin 0 0.9
rref ref_pin ref 50
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* the block is tested alone, so a bench source takes the 20 uA that bias_gen sinks in the core
ibias_source ibias 0 dc 20u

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
xamp gatep gaten outp outn vcm ibias on on off on off off on vdda 0 opamp
xload sump sumn outp outn ref vcm on off vdda hold_load
ldcp outp sumn 1e12
ldcn outn sump 1e12
lbreakp sump gatep 1e9
lbreakn sumn gaten 1e9
cinjectp gatep injectp 1
cinjectn gaten injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac -0.5

* common-mode control held at the value that centres the outputs, through an inductor
lhold xamp.cmfb hold 1e9
vhold hold 0 dc 0.7

.control
set num_threads=1
setplot const

* operating point: bisect the common-mode control voltage
let low = 0.2
let high = 1.2
let step = 0
while step < 30
  let middle = (low + high)/2
  alter vhold dc = const.middle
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

* loop broken with the large L and large C
ac dec 40 1 20g
let loop = -(v(sump) - v(sumn))/(v(gatep) - v(gaten))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain = (v(outp) - v(outn))/(v(gatep) - v(gaten))
let gain_mag = db(gain)
meas ac gain_db find gain_mag at=10
meas ac loop_gain_db find loop_db at=10
meas ac loop_crossover_hz when loop_db=0
meas ac loop_phase_deg find loop_phase at=loop_crossover_hz
let phase_margin_deg = 180 + loop_phase_deg
let crossover_mhz = loop_crossover_hz/1e6
echo phase_margin_deg = $&phase_margin_deg
echo crossover_mhz = $&crossover_mhz
.endc
.end
