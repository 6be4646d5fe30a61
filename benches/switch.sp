switch: on-resistance of the mdac transmission gates across the signal range
.include cells/mdac_switches.sp

vdda vdda 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vsig a 0 0.9
itest b 0 -10u
xtg a b en enb vdda 0 mdac_tg
xtgs a c en enb vdda 0 mdac_tgs
itests c 0 -10u
* the top-plate gate takes 2 uA, for a drop near 10 mV as in the others
xtgt a d en enb vdda 0 mdac_tgt
itestt d 0 -2u

.control
dc vsig 0.6 1.2 0.01
let ron = (v(b) - v(a))/10u
let rons = (v(c) - v(a))/10u
let ront = (v(d) - v(a))/2u
meas dc ron_mid find ron at=0.9
meas dc ron_max max ron
meas dc ron_min min ron
meas dc mux_max max rons
meas dc top_mid find ront at=0.9
meas dc top_max max ront
let ron_kohm = ron_mid/1000
let ron_max_kohm = ron_max/1000
let ron_spread_pct = 100*(ron_max - ron_min)/ron_mid
let mux_kohm = mux_max/1000
let top_kohm = top_mid/1000
let top_max_kohm = top_max/1000
print ron_kohm ron_max_kohm ron_spread_pct mux_kohm top_kohm top_max_kohm
.endc
.end
