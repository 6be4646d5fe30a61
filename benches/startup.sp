bias_gen start-up: BIAS_EN to master current and every opamp bias node within 1% of final
.include benches/trim_code.inc

vdda vdda 0 {vdd}
ven en_src 0 pwl(0 0 0.2n {vdd})
ren en_src bias_en 50
vtest_bias test_bias 0 0
vpin ibias_test 0 0.9

xdut bias_en test_bias trim3 trim2 trim1 trim0 ibias_test iout vdda 0 bias_gen

* the opamp's bias input as load, amplifier off as in the lead
vsense iout_load iout 0
vvcm vcm 0 0.9
xamp vcm vcm outp outn vcm iout_load bias_en 0 vdda 0 vdda 0 vdda vdda 0 opamp

.control
set num_threads=1
option method=gear
save i(vsense) i(vdda) v(iout_load) v(xamp.vbp) v(xamp.vbn) v(xamp.vcasn) v(xamp.vcasp) v(xamp.vref_fold)
+ v(xamp.vref_sink) v(xamp.vbs)
tran 0.1n 1.5u 0 1n
meas tran final avg i(vsense) from=1.3u to=1.5u
if ( final < 1e-6 )
  echo "error: no master current at the end of the run"
  quit 1
end
let error = abs(i(vsense) - final) / final
let outside = (error gt 0.01) * time
let settle_ns = vecmax(outside) * 1e9
meas tran vdda_on avg i(vdda) from=1.3u to=1.5u
if ( vdda_on > -1e-6 )
  echo "error: no supply current at the end of the run"
  quit 1
end
let supply_ua = -vdda_on * 1e6
let final_ua = final * 1e6
echo "master_ua = $&final_ua"
echo "supply_ua = $&supply_ua"
echo "settle_ns = $&settle_ns"

* each opamp bias node within 1% of its final voltage
let opamp_bias_settle_ns = 0
foreach node iout_load xamp.vbp xamp.vbn xamp.vcasn xamp.vcasp xamp.vref_fold xamp.vref_sink xamp.vbs
  meas tran node_final avg v($node) from=1.3u to=1.5u
  let node_outside = (abs(v($node) - node_final) gt 0.01*abs(node_final)) * time
  let node_ns = vecmax(node_outside) * 1e9
  echo "node $node final $&node_final V settles at $&node_ns ns"
  if node_ns > opamp_bias_settle_ns
    let opamp_bias_settle_ns = node_ns
  end
end
echo "opamp_bias_settle_ns = $&opamp_bias_settle_ns"
.endc
.end
