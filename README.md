# bogcycle-adc

bogcycle-adc is a 10-bit algorithmic (cyclic) ADC hard macro on SKY130 (sky130A). It converts at
500 kS/s from a 10 MHz clock with a full scale of 1.2 V p-p differential, from a 1.7 to 1.9 V supply over
-40 to 125 C. The whole analog core (bias, residue amplifier, comparators and clock generator) is off
between conversions, so power follows the conversion rate with no change of bias current. The residue
amplifier is a gain-boosted folded cascode that is off while the input is sampled and powers on from cold
at the start of the first hold phase.

One amplifier and two pairs of equal 0.5 pF MIM capacitors make every residue. Pair A samples the input
with the amplifier off; the amplifier then powers on and amplifies on pair A while pair B samples its
output, and the pairs swap roles every phase. Two switched-capacitor comparators at plus and minus Vref/4
decide each 1.5-bit digit, and a SystemVerilog controller sequences the conversion and adds up the
redundant digits.

## Block diagram

```
              VREFP VREFN VCM            TRIM[3:0] TEST_BIAS
                 |    |    |                  |
 VINP, VINN ---> mdac_switches <---------> cap_pairs         bias_gen ----> IBIAS_TEST
                    |      ^                (A and B)           | 20 uA
        SUMP, SUMN  v      | VOUTP, VOUTN                       v
                 +-----------------------------------------------+
                 |  opamp: gain-boosted folded cascode, SC-CMFB  |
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

Every figure below is from the schematic (estimated wire loads, no layout yet), from the sign-off run
`signoff run signoff/adc.toml` of this revision unless the run is named, with the bias at its nominal trim
code 8 at every corner. The rows are the specification's; the project's own rows carry the plan's budgets.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| converter_typical, converter: worst code error of five DC inputs | 2 LSB | 0.9 | 0.9 | 0.9 |
| converter_core_off: current between conversions | 1% | 0.11% | 0.05% | 0.05% |
| power: average analog power at 500 kS/s | 3.2 mW | 0.57 | | |
| residue_error: first hold from the amplifier off, 0.6 V step | 0.3 mV | 0.043 | 0.336 | 0.909 |
| noise: input-referred, 125 C | 200 uV | 211.6 | 199.1 | 223.6 |
| comparator_threshold: worst of 20 mismatch samples | 60 mV | 13.6 | 12.6 | 15.1 |
| bias_trim: master current after trim, 27 C | 5% | 0.70 | 0.47 | 0.22 |
| startup: bias within 1% after BIAS_EN | 400 ns | 105 | 115 | 89 |
| opamp_phase_margin | 60 deg | 98 | 124 | 94 |
| boost_phase_margin | 45 deg | 52 | 56 | 50 |
| cmfb_phase_margin | 45 deg | 94 | 109 | 91 |
| off_current_typical (project): off current at 27 C | 0.15 uA | 0.007 | | |
| off_current_stretch: off current at 125 C | 1 uA | 0.09 | | 0.36 |

Rows still missed, the parts not built yet (the Python model and its agreement, the controller's logic
bench, reset test and flow, the layout, the datasheet) and the planted faults still to come are listed in
signoff/pending with what was measured.

## Running

    make converter      # the whole converter at tt; prints the code of each of the five inputs
    make test           # the project's own tests (pytest)

The sign-off needs `signoff`, the project's sign-off tool, with ngspice, Icarus Verilog, Python 3 with
numpy and pytest, and the sky130A PDK under $PDK_ROOT. `make signoff` runs every bench at every corner and
ends with one line, and only SIGNOFF PASS is signed off. `make BENCH CORNER=slow_cold` runs one bench at
one corner. CI runs .ci/run, which installs what it uses, runs the tests and the sign-off of each
configuration, and prints signoff/pending.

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

A held START converts every 20 cycles (500 kS/s). A START pulse seen while a conversion runs starts the
next one at cycle 20, so a host may answer DONE with a pulse.

## Files

| Path | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a block; adc_core.sp connects them |
| rtl/adc_ctrl.sv | The controller |
| benches/ | ngspice decks and bench scripts, one a row group |
| scripts/ | The trim procedure and the converter's figures |
| tests/ | pytest tests, test inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and design notes |

## Run times

CPU time of one run of each bench at tt, on this machine, as measured with `signoff sim`:

| Bench | Runs at a corner | CPU a run |
|---|---|---|
| converter | 5 (one a DC input) | 5.6 min (7.6 at slow_cold) |
| residue | 1 (five cases) | 5.6 min |
| comparator | 20 (mismatch samples) | 28 s |
| opamp_hold | 1 | 1.9 min |
| offstate | 2 (27 C and 125 C) | 67 s |
| loop | 1 | 72 s |
| clockgen | 1 | 73 s |
| noise | 1 (125 C) | 45 s |
| startup | 1 | 5 s |
| trim | 1 (27 C) | 4 s |
| switch | 1 | 2 s |

These were taken with other simulations running, so they are upper bounds. The planted fault reruns the
converter at tt (five runs). The CPU time of the whole CI run is given below.
