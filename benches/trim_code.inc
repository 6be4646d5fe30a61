* fuse code of the die, found in the run by the trim procedure's search, at the corner's supply, not 1.8 V
* a replica bias generator on its own supply is read at 27 c with TEST_BIAS high and its pin at 0.9 V, then
* powered down, so it never loads a measured supply. the deck's bias generators take trim3 to trim0
.param trim_code=8 trim_search=1 trim_fixed=-1

* a fixed code from the command line (--at trim_fixed=8) stands in for the search, for the untrimmed check
vtrim_fixed trim_fixed_node 0 {trim_fixed}

* trim pins of the deck
vtrim3 trim3 0 {vdd*floor(trim_code/8)}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}

* replica
vreplica_vdd replica_vdd 0 {vdd*trim_search}
vreplica_test replica_test_src 0 {vdd*trim_search}
rreplica_test replica_test_src replica_test_bias 50
vreplica_en replica_bias_en 0 0
vreplica_trim3 replica_trim3 0 {vdd*trim_search}
vreplica_trim2 replica_trim2 0 0
vreplica_trim1 replica_trim1 0 0
vreplica_trim0 replica_trim0 0 0
vreplica_pin replica_pin 0 {0.9*trim_search}
vreplica_out replica_out 0 {(vdd - 0.7)*trim_search}
xreplica_bias replica_bias_en replica_test_bias replica_trim3 replica_trim2 replica_trim1 replica_trim0
+ replica_pin replica_out replica_vdd 0 bias_gen

* the search alters the replica's pins between operating points at 27 c and resets once at the end,
* which restores the corner's temperature. the pins start at code 8, the first code that it reads
.control
setplot const
let trim_supply = 0
let trim_pins = 8
let trim_volts = 0
let trim_readings = vector(16)*0
let trim_nominal = 20u
let trim_found = 0
let trim_low = 0
let trim_high = 0
let trim_code_read = 0
let trim_reading = 0
let trim_valid = 0
let trim_step = 0
let trim_chosen = -1
op
if v(trim_fixed_node) ge 0
  let trim_chosen = v(trim_fixed_node)
  let trim_step = 6
end
option temp=27

* four bisection steps, most significant bit first, then both codes that bracket nominal
while trim_step lt 6
  if trim_step lt 4
    let trim_code_read = trim_found + 2^(3 - trim_step)
  end
  if trim_step eq 4
    let trim_low = trim_found
    let trim_high = trim_found + 1 - (trim_found gt 14)
    let trim_code_read = trim_low
  end
  if trim_step eq 5
    let trim_code_read = trim_high
  end

  if trim_readings[trim_code_read] eq 0
    if trim_code_read ne trim_pins
      let trim_volts = trim_supply*floor(trim_code_read/8)
      alter vreplica_trim3 dc = $&trim_volts
      let trim_volts = trim_supply*(floor(trim_code_read/4) - 2*floor(trim_code_read/8))
      alter vreplica_trim2 dc = $&trim_volts
      let trim_volts = trim_supply*(floor(trim_code_read/2) - 2*floor(trim_code_read/4))
      alter vreplica_trim1 dc = $&trim_volts
      let trim_volts = trim_supply*(trim_code_read - 2*floor(trim_code_read/2))
      alter vreplica_trim0 dc = $&trim_volts
      let trim_pins = trim_code_read
    end
    let trim_reading = 0
    destroy all
    op
    let trim_reading = -i(vreplica_pin)
    let trim_supply = v(replica_vdd)
    let trim_valid = (trim_reading ge 5u)*(trim_reading le 80u)
    if trim_valid lt 1
      echo "Error: trim search, no operating point or a reading outside 5 to 80 uA at code $&trim_code_read"
      quit 1
    end
    let trim_readings[$&trim_code_read] = trim_reading
  end
  let trim_reading = trim_readings[trim_code_read]

  if trim_step lt 4
    if trim_reading le trim_nominal
      let trim_found = trim_code_read
    end
  end
  let trim_step = trim_step + 1
end

* nearer of the two bracketing codes, the lower one on a tie
if trim_chosen lt 0
  if trim_readings[trim_low] gt trim_readings[trim_high]
    echo "Error: trim search, current falls from code $&trim_low to code $&trim_high"
    quit 1
  end
  let trim_chosen = trim_low
  if abs(trim_readings[trim_high] - trim_nominal) lt abs(trim_readings[trim_low] - trim_nominal)
    let trim_chosen = trim_high
  end
  let trim_chosen_ua = 1e6*trim_readings[trim_chosen]
  echo "trim_test_ua = $&trim_chosen_ua"
end
echo "trim_code = $&trim_chosen"

alterparam trim_code = $&trim_chosen
alterparam trim_search = 0
reset
destroy all
.endc
