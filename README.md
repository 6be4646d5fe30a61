# bogcycle-adc

bogcycle-adc is a 10-bit algorithmic (cyclic) ADC hard macro on SKY130 (sky130A). It converts at
500 kS/s from a 10 MHz clock with a full scale of 1.2 V p-p differential, from a 1.7 to 1.9 V supply over
-40 to 125 C. The whole analog core (bias, residue amplifier, comparators and clock generator) is off
between conversions, so power follows the conversion rate with no change of bias current. The residue
amplifier is a gain-boosted folded cascode that is off while the input is sampled and powers on from cold
at the start of the first hold phase.

One amplifier and two pairs of equal 0.5 pF MIM capacitors make every residue. Pair A samples the input
with the amplifier off. The amplifier then powers on and amplifies on pair A while pair B samples its
output, and the pairs swap roles every phase. Two switched-capacitor comparators at plus and minus Vref/4
decide each 1.5-bit digit, and a SystemVerilog controller sequences the conversion and adds up the
redundant digits.

While the amplifier is off, its cascode gates and booster mirrors are held at their bias voltages and
series switches keep its branches from conducting, so at AMP_EN it only has to slew its outputs. Between
conversions BIAS_EN holds every bias line at its rail.

## Block diagram

```
              VREFP VREFN VCM            TRIM[3:0] TEST_BIAS
                 |    |    |                  |
 VINP, VINN ---> mdac_switches <---------> cap_pairs         bias_gen ----> IBIAS_TEST
                    |      ^                (A and B)           | 20 uA
        SUMP, SUMN  v      | VOUTP, VOUTN                       v
                 +-----------------------------------------------+
                 |  opamp: gain-boosted folded cascode, SC-CMFB  | <-- BIAS_EN, AMP_EN
                 +-----------------------------------------------+
                    |  comparator input mux
                    v
         comparator (+Vref/4)   comparator (-Vref/4)
                    |
         digit latches, output latches --- HI_A LO_A HI_B LO_B ---> adc_ctrl ---> DOUT[9:0], DONE
                                                                      |
 CLK ---> clockgen (P1, P2, early phases, CT, CE, CKA, CKB) <-- BIAS_EN AMP_EN CLK_EN SAMPLE_IN
```

## Results

The table below is written by scripts/results_table.py from spec/values.csv of the sign-off run that it
names. Each row gives the worst figure at each corner, and the last column names the cells that its bench
simulated from their extracted layout, read from the headers of the run's netlists (the opamp and both
capacitor pairs are drawn; the other blocks are simulated from their schematics; "configured" marks the
switch bench, which includes the schematic of its gates itself). Rows judged on the Python model say so
ahead of the netlists that gave the model its parameters, and "RTL" marks the controller's testbench and
flow. Every bench that uses the bias generator first finds the fuse
code that the trim procedure picks at 27 C for the corner's process at the corner's own supply (8 at tt,
13 at slow_cold, 2 at fast_hot), not at the 1.8 V of the trim procedure, and runs at that code, so the
rows leave out the change of supply between trim and use. The untrimmed die, at code 8 everywhere, is
checked once in doc/crossings.rst.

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

The opamp and the capacitor pairs also sign off alone, drawn and extracted, in signoff/opamp.toml (main
loop phase margin) and signoff/cap_pairs.toml (ratio of each pair and their difference), with DRC in the
kit's KLayout deck and Magic's rules and LVS by Magic and netgen.

Rows still missed, with their figures and attempts, are listed in signoff/pending with the rows missed at
the crossings.

## Running

    make converter      # the whole converter at tt; prints the code of each of the five inputs
    make model          # the model's SNDR near fs/2 at tt, with its parameters simulated first
    make logic          # the controller's self-checking testbench and reset test (Icarus)
    make flow           # the controller through the OpenROAD flow on sky130hd, into build/flow
    make test           # the project's own tests (pytest)
    python3 scripts/trim.py READINGS    # the fuse code from tester readings (doc/datasheet.md)

The sign-off needs `signoff`, the project's sign-off tool, with ngspice, Icarus Verilog, Verilator, Magic,
netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, Python 3 with numpy,
scipy, pytest and klayout, and the sky130A PDK under $PDK_ROOT. `python3 scripts/datasheet.py RUN_DIR --run
"..."` writes the datasheet's tables and plots from the folder of one sign-off run, and needs matplotlib
besides, which the sign-off does not use.
`make signoff` runs every bench at every corner and ends with one line, and only SIGNOFF PASS is signed
off. `make BENCH CORNER=slow_cold` runs one bench at one corner, `make layout` writes the GDS of the drawn
cells under build/gds, and `make crossings` runs each block's shortest bench at the crossings of the
supply, temperature and process ranges and writes doc/crossings.rst. `make times RUN=... CI_LOG=... CI_RUN=...` runs
every bench at tt, extracted and on the schematic, and writes the run-times table below. CI runs .ci/run, which installs what
it uses, runs the tests and the sign-off of each configuration, and prints signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | Differential input, common mode 0.9 V |
| VREFP, VREFN, VCM | analog in | 1.2 V, 0.6 V and 0.9 V, each decoupled on chip by 40 pF |
| IBIAS_TEST | analog out | Cascoded 1:1 mirror of the master bias current, for trim |
| CLK | in | 10 MHz clock |
| RST_N | in | Asynchronous reset, active low |
| START | in | Convert request, sampled on the rising edge of CLK |
| TRIM[3:0] | in | Bias trim code from fuses |
| TEST_BIAS | in | Holds the bias generator on for trim |
| DOUT[9:0] | out | Output code |
| DONE | out | One-cycle pulse in cycle 10, DOUT valid |
| VDDA, VDDD, VSS | supply | Analog supply, logic supply, common ground |

A held START converts every 20 cycles (500 kS/s). A rising edge of START seen while a conversion runs starts
the next one at cycle 20, so a START pulse of any width below 20 cycles gives one conversion and a host may
answer DONE with a pulse. doc/datasheet.md gives the timing, the power against rate and the trim procedure.

## Layout

layout/core_layout.py draws the opamp and the capacitor pairs with klayout.db (`make layout`).

| Cell | Size | Drawing |
|---|---|---|
| cap_pairs | 10,172 um² | 32 units of 125 fF in one common-centroid array with a ring of dummies; summing nodes on metal 5 over their own columns, bottom plates on metal 2 below |
| opamp | 211 x 319 um | p half and n half mirrored; common-centroid input pair and interdigitated booster pairs with dummies; each fold node one array with its cascode and series switch |

![capacitor pairs](doc/cap_pairs_layout.png)
![opamp](doc/opamp_layout.png)

## Files

| Path | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a block; adc_core.sp connects them |
| rtl/adc_ctrl.sv | The controller |
| benches/ | ngspice decks, the trim search that each bench includes, the controller's testbenches and the command benches (trim, model, logic, flow) |
| layout/ | The layout script of the drawn cells |
| model/ | The Python model of the converter and the block simulations that give its parameters |
| flow/ | The controller's design configuration and constraints for the OpenROAD flow |
| scripts/ | The trim procedure, the converter's figures, the results table, the datasheet tables and plots, the crossing runs, the run times, the layout pictures |
| tests/ | pytest tests, test inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, crossings, plots and layout pictures |

## Run times

The benches that do not simulate the drawn cells (trim, switch, comparator, clockgen) run the same
netlists both ways, and their two columns differ only by the load of the machine. The loop, startup, mismatch
and opamp_hold benches grow most with extraction, as they simulate the opamp with little else around it.
Each run of the agreement bench is a converter run at tt followed by the model's own block simulations.
The sign-off starts its runs in the order of the rows, those of the locked limits first. signoff/adc.toml
lists the project's rows longest run first, and .ci/run runs the opamp configuration beside adc, so that
the cores stay busy to within about a minute of the end of the spec check (design notes, Benches, "Order
of the sign-off's runs"). The faults that the sign-off plants after the spec check take the last one or
two minutes. Clean-clone CI runs of revisions f8dceb8 and ecc864e, whose benches are the same, took 28.6
and 32.6 min on this machine, because the same runs took up to a quarter longer in the second. The design
notes (Benches, "Run time of the converter deck") record a faster setting of the converter deck that was
tried and not kept.

<!-- run times, written by scripts/bench_times.py -->

CPU time of each bench at tt (all its runs, mismatch samples included), from scripts/bench_times.py on revision 1fefb03 for the benches from converter to mismatch but loop, with --benches logic,flow on revision d0a6c16, and with --benches loop,model on revision f8dceb8, one bench after another. The
extracted column simulates the drawn opamp and capacitor pairs from their extracted netlists, as the
sign-off does; the schematic column runs the same bench with --schematic.

| Bench | Extracted (CPU s) | Schematic (CPU s) | Growth |
|---|---|---|---|
| converter | 1616 | 914 | 1.77 x |
| residue | 939 | 644 | 1.46 x |
| noise | 49 | 28 | 1.75 x |
| trim | 4 | 4 | 1.00 x |
| startup | 21 | 6 | 3.50 x |
| offstate | 290 | 134 | 2.16 x |
| switch | 1 | 1 | 1.00 x |
| comparator | 273 | 299 | 0.91 x |
| clockgen | 31 | 34 | 0.91 x |
| loop | 278 | 70 | 3.97 x |
| opamp_hold | 250 | 88 | 2.84 x |
| capture | 104 | 75 | 1.39 x |
| mismatch | 97 | 28 | 3.46 x |
| logic | 6 | 6 | 1.00 x |
| flow | 301 | 279 | 1.08 x |
| model | 137 | 90 | 1.52 x |

The runs named above did not time agreement.

The whole CI run (.ci/run on a clean clone of revision ecc864e with an empty HOME, 8 cores) took 32.6 min of wall time and 242 CPU-min.

<!-- end of run times -->
