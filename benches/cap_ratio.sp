cap_ratio: gain of two of each capacitor pair in its hold connection, from the drawn block
* each pair is closed around an ideal differential amplifier of 1e9 that only measures the passive block,
* which has no supply, so the deck uses no {vdd}. the other pair is connected as it tracks, with its bottom
* plates on the outputs and its top plates on vcm (ac ground)

* pair a holds
vina ina 0 dc 0 ac 0.5
eina inan 0 ina 0 -1
ea1 outap 0 tan tap 5e8
ea2 outan 0 tap tan 5e8
xa tap tan tbpa tbna ina outap inan outan outap outap outan outan 0 cap_pairs
vtbpa tbpa 0 0
vtbna tbna 0 0

* pair b holds
vinb inb 0 dc 0 ac 0.5
einb inbn 0 inb 0 -1
eb1 outbp 0 tbn tbp 5e8
eb2 outbn 0 tbp tbn 5e8
xb tapb tanb tbp tbn outbp outbp outbn outbn inb outbp inbn outbn 0 cap_pairs
vtapb tapb 0 0
vtanb tanb 0 0

* dc path for the summing nodes, 1e-7 of the 16 kohm of 1 pF at 10 MHz
rtap tap 0 1e12
rtan tan 0 1e12
rtbp tbp 0 1e12
rtbn tbn 0 1e12

.ac lin 1 10meg 10meg

.control
run
let ratio_a = -real((v(outap) - v(outan)) / (v(ina) - v(inan)))
let ratio_b = -real((v(outbp) - v(outbn)) / (v(inb) - v(inbn)))
let pair_a_error_pct = 100 * abs(ratio_a - 1)
let pair_b_error_pct = 100 * abs(ratio_b - 1)
let pair_difference_pct = 100 * abs(ratio_a - ratio_b)
let pair_a_signed_pct = 100 * (ratio_a - 1)
let pair_b_signed_pct = 100 * (ratio_b - 1)
print pair_a_error_pct pair_b_error_pct pair_difference_pct pair_a_signed_pct pair_b_signed_pct
.endc
.end
