# Behavioural model

The model converts a differential input as the core does. Pair A samples the input, nine holds alternate
between pair A (holds 1, 3, 5, 7 and 9) and pair B (holds 2, 4, 6 and 8), two comparators decide each
digit, and the controller adds the digits. The equations are in converter.py. Every parameter comes from
block simulations that the model's own bench runs at the corner of its run, with the drawn opamp and
capacitor pairs extracted (characterise.py, blocks.py).

## Conversion

| Step | Equation |
|---|---|
| Sampling | each side lags its input by its time constant, v - tau(v) dv/dt, with tau = (50 ohm + R_top + R_on(v)/2)(Cs + Cf), then a static gain and offset and the kT/C noise of both sides |
| Hold | V(k) = (1 + Cs/Cf) V(k-1) - D(k) (Cs/Cf) Vref on each side with its own capacitors, divided by 1 + 1/(A beta), beta = Cf / (Cs + Cf + Cp) |
| Settling | the stored residue differs from that static value by an offset and a slope times the output step, the first hold from the opamp's off state (outputs at zero), the later holds from the previous residue |
| Noise | the hold noise across the tracking pair is added to every stored residue |
| Digits | D = +1 above the high threshold, -1 below the low threshold, else 0 |
| Code | R = sum of D(i) 2^(10 - i), DOUT = (R + 1023) >> 1, clamped to 0 to 1023, as rtl/adc_ctrl.sv does it |

Cp is the capacitance of the summing node other than Cs and Cf. Its part in the drawn pair is read from the
netlist, where a coupling from a top plate to the other side's bottom plate counts against Cs or Cf, and
the rest (opamp input, switches) is what makes the model's feedback factor equal the simulated one.

## Parameters

| Parameter | Deck | Simulation |
|---|---|---|
| Fuse code | trim | benches/trim_code.inc alone; every other deck runs at the code it prints |
| Cs, Cf and Cp of each side of each pair | units | each capacitor size of cap_pairs at the corner, with the capacitors of cap_pairs read from the run's netlist |
| Opamp gain A and feedback factor | gain | pair A's hold with d = 0 and pair B tracking, the opamp's outputs broken from the load by large inductors, the common mode held by a slow servo; the gain at 10 Hz, the feedback factor at 100 kHz |
| Comparator thresholds | comparator | benches/comparator.sp as it is |
| R_on over 0.6 to 1.2 V, R_top at 0.9 V | switch | the sampling and top-plate gates of the mdac switches with a test current, as the switch bench does |
| Hold noise | noise | the hold run of benches/noise.sp; an estimate from .noise, since ngspice has no periodic noise analysis |
| Sampling gain and offset, settling of the first and later holds | hold | sample, first hold from the opamp off and second hold on the core's residue stage (bias, clock generator, opamp, pairs, switch block, comparators), three cases with forced digits |

Each mismatch draw gives every cap_mim_m3_1 device its own error of 0.47% divided by the square root of
its area in square microns, from a generator seeded with the draw's number. The comparators get no random
offsets, because the redundancy corrects errors up to Vref/4.

## Bench figures

`signoff sim signoff/adc.toml model` prints sndr_db, the worst of draws 1 to 20 with a sine of 249.5 kHz at
-1 dBFS and 1024 conversions at 500 kS/s. It also prints every parameter and the SNDR of the worst draw with
each error term taken away, and writes the codes of the worst draw to worst_codes.txt and the first holds to
block_hold0.dat to block_hold2.dat in its run folder. Quantization alone gives 60.96 dB.

## Agreement with the transistors

The agreement bench runs benches/converter.sp and then benches/agreement.py, which runs the model's decks
in the same folder (without the switch and noise decks, which a DC input does not need) and converts the
deck's input with the nominal pairs and no noise. It prints the difference of the two codes in LSB.

The figures of both benches at each corner are in the datasheet, from the sign-off run that it names.

## Limits

- The later holds share one offset and slope, fitted to pair B's second hold. The second hold of the core
  depends on the first by up to about 1 mV in ways that the fit does not follow; its largest residual is
  printed (see the design notes, Behavioural model).
- Tracking is a first-order lag, valid while the time constant is far below a period of the input (5 ns
  against 4 us at slow_cold).
- The noise is an estimate, added per conversion from a generator of fixed seed.
