# bogcycle-adc datasheet

bogcycle-adc is a 10-bit algorithmic (cyclic) ADC hard macro on SKY130 (sky130A). It converts a 1.2 V p-p
differential input at up to 500 kS/s from a 10 MHz clock, on a 1.7 to 1.9 V supply over -40 to 125 C.
The analog core is fully off between conversions and powers on at the start of each one, so the power
falls with the conversion rate down to 1 kS/s with no change of bias current.

One residue amplifier and two pairs of equal 0.5 pF MIM capacitors make every residue. Pair A samples
the input with the amplifier off. The amplifier then powers on and amplifies on pair A while pair B
samples its output, and the two pairs swap roles every clock phase. Two switched-capacitor comparators
at plus and minus Vref/4 decide each 1.5-bit digit, and the controller adds the redundant digits into
the output code.

Every figure in this datasheet comes from simulation. A figure marked "model" comes from the Python
model of the converter with parameters that the same run simulated at the same corner, "schematic" from
the SPICE netlists of the blocks, and "extracted" from the drawn opamp and capacitor pairs extracted
with Magic. Nothing here was measured on silicon.

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | Differential input, common mode 0.9 V, full scale plus and minus Vref |
| VREFP, VREFN | analog in | 1.2 V and 0.6 V, so Vref = 0.6 V; each decoupled on chip by 40 pF |
| VCM | analog in | 0.9 V common mode, decoupled on chip by 40 pF |
| IBIAS_TEST | analog out | Cascoded 1:1 mirror of the 20 uA master bias current, for trim; hold the pin between 0.5 and 1.2 V |
| CLK | in | 10 MHz clock, 50% duty cycle |
| RST_N | in | Asynchronous reset, active low |
| START | in | Convert request, sampled on the rising edge of CLK |
| TRIM[3:0] | in | Bias trim code from fuses |
| TEST_BIAS | in | Holds the bias generator on for trim |
| DOUT[9:0] | out | Output code, offset binary |
| DONE | out | One-cycle pulse, DOUT valid |
| VDDA, VDDD | supply | Analog supply and logic supply, 1.7 to 1.9 V |
| VSS | supply | Common ground |

The core draws charge from the references at the start of every hold, and the on-chip decoupling
restores it within the phase. Every figure below was simulated with the input and each reference driven
through 50 ohm.

## Operation

### Conversion sequence

A conversion takes 20 cycles of CLK (2 us). Cycle 0 starts at the rising edge of CLK at which START is
seen. Phase 1 of a cycle is CLK high and phase 2 is CLK low.

| Cycles | State | Bias | Amplifier | Pair A | Pair B |
|---|---|---|---|---|---|
| 0 to 3, and phase 1 of 4 | lead | on | off | tracks the input | plates reset to VCM |
| phase 2 of 4 | sample | on | off | tracks the input, the comparators decide D1 | plates reset to VCM |
| 5 to 9 | residue | on | on | holds in phase 1, tracks the output in phase 2 | the opposite |
| 10 | done | off | off | idle | idle |
| 11 to 19 | off | off | off | idle | idle |

The input is sampled when pair A's bottom plates open at the end of cycle 4. The first hold starts at the
rising edge of cycle 5 with the amplifier off, so the amplifier must power on and settle within that
phase. The holds of cycles 5 to 9 compute the nine residues V(k) = 2 V(k-1) - D(k) Vref, and each
digit D(k) is -1, 0 or +1.

### Output code

The controller sums the raw code R = sum of D(k) 2^(10-k) over k = 1 to 10 and outputs
DOUT = (R + 1023) >> 1, clamped to 0 to 1023. For an ideal converter this is

    DOUT = floor(511.75 + Vin / LSB), clamped to 0 to 1023, with LSB = 2 Vref / 1024 = 1.172 mV

where Vin = VINP - VINN. The code edges sit a quarter LSB above the multiples of LSB: with every digit
decided at plus and minus Vref/4, the raw code steps from R to R + 1 at Vin = (R + 0.5) Vref / 1024. A
comparator threshold error of up to Vref/4 is corrected by the redundancy.

### Timing of START, DONE and DOUT

| Event | Time |
|---|---|
| START seen, cycle 0 begins | rising edge of CLK at which START is high |
| Input sampled | end of cycle 4, when the early phase opens pair A's bottom plates a little ahead of the rising edge, about 500 ns after cycle 0 begins |
| DONE asserted, DOUT updated | rising edge that ends cycle 9, 1000 ns after cycle 0 begins |
| DONE deasserted | next rising edge (DONE is high for one cycle) |
| Next conversion at the earliest | rising edge that ends cycle 19, 2000 ns after cycle 0 begins |

DOUT holds its value until the next DONE. Read it while DONE is high or at any time before the next
DONE. The controller is timed with START and the release of RST_N changing within 20 ns after a
rising edge of CLK, and DONE and DOUT settle at least 20 ns before the next rising edge.

A START that is high at a rising edge while the converter is idle starts a conversion. While a
conversion runs, a rising edge of START (START low at one rising edge of CLK and high at the next) is
remembered and starts the next conversion directly after cycle 19. A START that is still high at the
rising edge of cycle 19 also starts the next conversion there, so a START held high converts back to
back every 20 cycles (500 kS/s). A START pulse of any width shorter than 20 cycles therefore gives
exactly one conversion, and a host may answer each DONE with a START pulse to convert at any rate below
500 kS/s.

RST_N low stops a conversion at once. It sets BIAS_EN, AMP_EN, CLK_EN, SAMPLE_IN and DONE low and DOUT
to 0, so the core is off. The first rising edge with START high after RST_N is released starts a
conversion.

## Power

The energy of a conversion is fixed, and between conversions the core draws only its off current. The
analog power at a rate f is therefore

    P(f) = E f + VDDA Ioff

where E is the energy of one conversion above the off level and Ioff the off current. E is taken from
the analog power averaged over one 2 us period of 500 kS/s in the converter bench, less the off level,
and Ioff is read in the same runs 300 ns after DONE, while it is still decaying. The off current
therefore overstates the settled off current (row off_current_typical under Performance, read 1 ms
after a conversion), and the power at low rates is an upper bound.

<!-- power table, written by scripts/datasheet.py -->
From the converter bench of `signoff run signoff/adc.toml, in .ci/run on a clean clone of revision ecc864e, 2026-12-21`, with the opamp and capacitor pairs extracted and the other blocks from their schematics.

| Corner | Energy of a conversion (nJ) | Off current (uA) | Power at 1 kS/s (uW) | Power at 10 kS/s (uW) | Power at 100 kS/s (uW) | Power at 500 kS/s (uW) |
|---|---|---|---|---|---|---|
| tt | 2.12 | 0.507 | 3.04 | 22.2 | 213 | 1063 |
| slow_cold | 1.26 | 0.506 | 2.12 | 13.4 | 126 | 628 |
| fast_hot | 3.51 | 0.923 | 5.27 | 36.9 | 353 | 1759 |
<!-- end of power table -->

![Analog power against conversion rate](power_rate.png)

The logic supply VDDD feeds only the controller and is not included.

## Performance

The table gives the worst figure of each row at each corner. Corners are tt (1.8 V, 27 C),
slow_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.9 V, 125 C,
resistors and capacitors low). Every bench that uses the bias generator first finds the fuse code that
the trim procedure picks at 27 C for the corner's process at the corner's own supply (8 at tt, 13 at
slow_cold, 2 at fast_hot), not at the 1.8 V of the trim procedure, so the rows leave out the change of
supply between trim and use.
Rows marked stretch are goals beyond the specification. The last column says where each figure comes
from.

<!-- results table, written by scripts/results_table.py -->
From `signoff run signoff/adc.toml, in .ci/run on a clean clone of revision ecc864e, 2026-12-21`.

| Row | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|
| residue_error | at most 0.3 mV | 0.0771 | 0.1713 | 0.1037 | cap_pairs, opamp extracted, other blocks schematic |
| noise | at most 200 uV | 180.9 | 166.9 | 192.7 | cap_pairs, opamp extracted, other blocks schematic |
| comparator_threshold | at most 60 mV | 15.88 | 18.62 | 14.38 | schematic |
| bias_trim | at most 5 % | 0.6965 | 0.467 | 0.222 | schematic |
| startup | at most 400 ns | 106.4 | 106 | 59.81 | opamp extracted, other blocks schematic |
| opamp_phase_margin | at least 60 deg | 81.33 | 89.72 | 80.9 | opamp extracted, other blocks schematic |
| boost_phase_margin | at least 45 deg | 60.34 | 61.22 | 60.22 | opamp extracted, other blocks schematic |
| cmfb_phase_margin | at least 45 deg | 81.97 | 87.12 | 82.17 | opamp extracted, other blocks schematic |
| converter_typical | at most 2 LSB | 0.1 |  |  | cap_pairs, opamp extracted, other blocks schematic |
| converter | at most 2 LSB | 0.1 | 0.9 | 0.9 | cap_pairs, opamp extracted, other blocks schematic |
| converter_core_off | at most 1 % | 0.04412 | 0.07041 | 0.05122 | cap_pairs, opamp extracted, other blocks schematic |
| power | at most 3.2 mW | 1.063 |  |  | cap_pairs, opamp extracted, other blocks schematic |
| sndr | at least 54 dB | 60.06 | 60.07 | 59.79 | model, parameters from cap_pairs, opamp extracted, other blocks schematic |
| model_agreement | at most 1 LSB | 0 |  |  | cap_pairs, opamp extracted, other blocks schematic |
| logic_bench | at most 0 | 0 |  |  | RTL |
| logic_reset | at most 0 | 0 |  |  | RTL |
| flow_setup_slack | at least 0 ns | 26.7 |  |  | RTL |
| flow_hold_slack | at least 0 ns | 0.258 |  |  | RTL |
| flow_route_violations | at most 0 | 0 |  |  | RTL |
| sndr_stretch (stretch) | at least 56 dB | 60.06 | 60.07 | 59.79 | model, parameters from cap_pairs, opamp extracted, other blocks schematic |
| off_current_stretch (stretch) | at most 1 uA | 0.06785 | 0.0306 | 0.2736 | cap_pairs, opamp extracted, other blocks schematic |
| residue_fast_low_supply | at most 0.3 mV |  |  | 0.1832 | cap_pairs, opamp extracted, other blocks schematic |
| residue_slow_hot | at most 0.3 mV |  | 0.0763 |  | cap_pairs, opamp extracted, other blocks schematic |
| opamp_power_on | at most 8 ns | 9.613 | 16.31 | 7.304 | opamp extracted, other blocks schematic |
| off_current_typical | at most 0.15 uA | 0.001284 |  |  | cap_pairs, opamp extracted, other blocks schematic |
| capture_margin | at least 10 ns | 44.94 | 43.02 | 45.81 | cap_pairs, opamp extracted, other blocks schematic |
| clock_gap | at least 1.5 ns | 2.683 | 3.57 | 2.273 | schematic |
| clock_gap_max | at most 5 ns | 2.784 | 3.833 | 2.352 | schematic |
| clock_early_lead | at least 0.5 ns | 1.182 | 1.568 | 0.979 | schematic |
| decision_margin | at least 0 ns | 1.343 | 1.822 | 1.116 | schematic |
| comparator_nominal | at most 10 mV | 0.375 | 0.625 | 0.125 | schematic |
| opamp_offset | at least -10 and at most 10 mV | 1.865 |  |  | cap_pairs, opamp extracted, other blocks schematic |
| pair_a_ratio | at least -0.15 and at most 0.15 % | 0.03159 |  |  | cap_pairs, opamp extracted, other blocks schematic |
| pair_b_ratio | at least -0.15 and at most 0.15 % | 0.02575 |  |  | cap_pairs, opamp extracted, other blocks schematic |
| switch_on_resistance | at most 1 kohm | 0.2163 | 0.7711 | 0.1622 | configured |
| top_plate_switch_resistance | at most 4.5 kohm | 1.608 | 3.915 | 1.093 | configured |
| residue_stored_error | at most 0.3 mV | 0.0789 | 0.5713 | 0.1147 | cap_pairs, opamp extracted, other blocks schematic |
| opamp_dc_gain | at least 85 dB | 92.44 | 90.33 | 87.68 | opamp extracted, other blocks schematic |
| opamp_bias_startup | at most 400 ns | 121.4 | 228 | 92.81 | opamp extracted, other blocks schematic |
<!-- end of results table -->

Two rows are missed. The opamp takes longer than the 8 ns of opamp_power_on to settle linearly after
AMP_EN at tt and slow_cold, and the charge that pair B keeps at the end of the first hold is above the
0.3 mV of residue_stored_error at slow_cold. Three design attempts at each are recorded with the project
(doc/attempts). The residue is read 40 ns into the hold, and residue_error, which includes the power-on,
is met at every corner.

<!-- model plots, written by scripts/datasheet.py -->
From the model bench at tt of `signoff run signoff/adc.toml, in .ci/run on a clean clone of revision ecc864e, 2026-12-21`. The first plot is the model's output spectrum for the worst of its 20 capacitor draws. The second is the first hold of one of the model's block simulations, the opamp powering on into pair A with the opamp and the capacitor pairs extracted, and the dashed line marks where the residue row reads it.

![Spectrum of the model near fs/2](model_spectrum.png)

![First hold from power-on](first_hold.png)
<!-- end of model plots -->

## Trim procedure

The master bias current is trimmed once at test, at 27 C, by the 4-bit code TRIM[3:0]. The current
rises with the code in steps of about 5%. The tester reads the mirrored current at IBIAS_TEST and
scripts/trim.py turns the readings into the fuse code by bisection. It then compares the two codes that
bracket the 20 uA nominal and keeps the nearer one.

1. Power the macro at 1.8 V and 27 C with RST_N low, and hold TEST_BIAS high, so the bias generator is
   on while the rest of the core is off.
2. Force IBIAS_TEST to 0.9 V with the current meter (any voltage from 0.5 to 1.2 V serves).
3. Set TRIM[3:0] = 1000 (code 8), read the current and enter it in a record file as one line
   `8 20.12e-6` (code, then amperes). Lines that start with `#` are comments.
4. Run `python3 scripts/trim.py RECORD`. While it needs another reading, it names the code and exits
   with a non-zero status, for example `no reading for code 4; set TRIM[3:0] = 0100, read IBIAS_TEST and
   add '4 <amperes>' to the record`.
5. Set that code, read the current, add the line and run the script again. Repeat until it prints the
   fuse code, which takes five or six readings.
6. Blow the printed code into the fuses, for example `fuse code = 8 (TRIM[3:0] = 1000), 20.123 uA,
   0.62% from nominal`.

The script rejects a record with a clear message and a non-zero exit when a reading is missing, is not
a number, is outside 5 to 80 uA, is given twice for one code, or when the current falls from the lower
to the upper bracketing code. Each of these means a test fault (an open or shorted pin, a wrong unit or a
garbled record), and the part must be read again rather than trimmed.

The trimmed master current is within 5% of nominal at 27 C at every process and supply corner (row
bias_trim, with each die trimmed at the supply of its corner).

## Layout

The opamp and both capacitor pairs are drawn by layout/core_layout.py with klayout.db (`make layout`),
pass DRC and LVS in their own sign-off configurations, and are simulated from their extracted netlists
in every bench. The other blocks are simulated from their schematics with estimated wire loads.

| Cell | Size | Drawing |
|---|---|---|
| cap_pairs | 10,172 um² | 32 units of 125 fF in one common-centroid array with a ring of dummies; summing nodes on metal 5 over their own columns, bottom plates on metal 2 below |
| opamp | 211 x 319 um | p half and n half mirrored; common-centroid input pair and interdigitated booster pairs with dummies; each fold node one array with its cascode and series switch |

![Drawn capacitor pairs](cap_pairs_layout.png)

![Drawn opamp](opamp_layout.png)
