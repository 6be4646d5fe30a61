bias_gen start-up: BIAS_EN to master current within 1% of final

vdda vdda 0 {vdd}
ven en_src 0 pwl(0 0 0.2n {vdd})
ren en_src bias_en 50
vtest_bias test_bias 0 0
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vpin ibias_test 0 0.9

xdut bias_en test_bias trim3 trim2 trim1 trim0 ibias_test iout vdda 0 bias_gen

* opamp bias input: diode load and the gates of its 10x mirror
vsense iout_load iout 0
xload iout_load iout_load vload vload sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcopy copy_drain iout_load vload vload sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 as=29 ad=29 ps=200.58 pd=200.58
vcopy copy_drain 0 0.9
vload vload 0 {vdd}
cw_load iout_load 0 30f

.control
set num_threads=1
option method=gear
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
.endc
.end
