Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's supply, temperature
and process ranges, outside the sign-off. The table gives the worst figure of each row at each crossing.
A figure marked missed fails the row's limit there. The drawn opamp and capacitor pairs are simulated
from their extracted layout wherever a bench uses them, and the other blocks from their schematics; the
closing line of each run names the blocks taken from schematics:

- Not a sign-off. Schematic of bias_gen, clockgen, mdac_switches, comparator; runs in build/crossings/crossings/spec
- Not a sign-off. Schematic of bias_gen, clockgen, mdac_switches, comparator; runs in build/crossings/untrimmed/spec


This page is written by scripts/crossings.py (`make crossings`) from the runs below, on revision
1fefb03::

    signoff sim build/crossings/crossings.toml residue loop opamp_hold noise startup trim switch comparator clockgen offstate --corner slow_cold,fast_hot_low_supply,slow_hot,slow_passives_low,fast_passives_high --samples 0 -j 4 --out build/crossings/crossings
    signoff sim signoff/adc.toml converter --corner tt,slow_cold,fast_hot --at trim_fixed=8 -j 4 --out build/crossings/untrimmed

The crossings are:

- slow_cold: ss, 1.7 V, -40 C, resistors and capacitors high
- fast_hot_low_supply: ff, 1.7 V, 125 C, resistors and capacitors low
- slow_hot: ss, 1.7 V, 125 C, resistors and capacitors high
- slow_passives_low: ss, 1.7 V, -40 C, resistors and capacitors low
- fast_passives_high: ff, 1.9 V, 125 C, resistors and capacitors high

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot_low_supply
     - slow_hot
     - slow_passives_low
     - fast_passives_high
   * - residue_error
     - at most 0.3 mV
     - 0.1713
     - 0.1832
     - 0.0763
     - 0.3978 (missed)
     - 0.0839
   * - noise
     - at most 200 uV
     - 166.9
     - 192
     - 166.9
     - 192.6
     - 167.9
   * - bias_trim
     - at most 5 %
     - 0.467
     - 0.857
     - 0.467
     - 1.172
     - 2.111
   * - startup
     - at most 400 ns
     - 106
     - 94.45
     - 86.33
     - 107.2
     - 52.29
   * - opamp_phase_margin
     - at least 60 deg
     - 89.72
     - 83.47
     - 88.83
     - 85.87
     - 83.5
   * - boost_phase_margin
     - at least 45 deg
     - 61.22
     - 61.4
     - 64.82
     - 58.48
     - 62.88
   * - cmfb_phase_margin
     - at least 45 deg
     - 87.12
     - 84.05
     - 87.76
     - 86.17
     - 81.74
   * - off_current_stretch
     - at most 1 uA
     - 0.0306
     - 0.248
     - 0.0306
     - 0.03056
     - 0.2735
   * - switch_on_resistance
     - at most 1 kohm
     - 0.7711
     - 0.2577
     - 0.4481
     - 0.7711
     - 0.1622
   * - clock_gap
     - at least 1.5 ns
     - 3.57
     - 2.629
     - 4.424
     - 2.99
     - 2.765
   * - clock_gap_max
     - at most 5 ns
     - 3.833
     - 2.694
     - 4.569
     - 3.217
     - 2.829
   * - clock_early_lead
     - at least 0.5 ns
     - 1.568
     - 1.113
     - 2.067
     - 1.294
     - 1.245
   * - decision_margin
     - at least 0 ns
     - 1.822
     - 1.328
     - 2.522
     - 1.272
     - 1.528
   * - comparator_nominal
     - at most 10 mV
     - 0.625
     - 0.125
     - 0.375
     - 0.375
     - 0.125
   * - opamp_power_on
     - at most 8 ns
     - 16.31 (missed)
     - 7.495
     - 9.152 (missed)
     - 14.88 (missed)
     - 8.157 (missed)
   * - residue_stored_error
     - at most 0.3 mV
     - 0.5713 (missed)
     - 0.1913
     - 0.0852
     - 0.1065
     - 0.0891
   * - top_plate_switch_resistance
     - at most 4.5 kohm
     - 3.915
     - 1.467
     - 2.271
     - 3.915
     - 1.093
   * - opamp_dc_gain
     - at least 85 dB
     - 90.33
     - 83.39 (missed)
     - 86.65
     - 90.28
     - 87.46
   * - opamp_bias_startup
     - at most 400 ns
     - 228
     - 107.5
     - 131.3
     - 213.2
     - 101.3

Untrimmed die
-------------

The converter at the nominal fuse code 8 at every corner, in place of the code that the trim procedure
picks, shows that an untrimmed die still converts.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - converter
     - at most 2 LSB
     - 0.1
     - 1.033
     - 0.9
   * - converter_core_off
     - at most 1 %
     - 0.04412
     - 0.08297
     - 0.03954
