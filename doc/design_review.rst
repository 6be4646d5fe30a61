Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation. Each finding below
has a failing case that was worked through step by step, and a fix that is now part of the design. The last
column names the bench, case or recorded run in this project that covers it. "Not built yet" means the
covering part is still on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The residue cases +0.6 V with D = +1 and -0.6 V with D = -1 draw no charge from the references and
       cancel a capacitor ratio error. A 1 fF coupling onto the summing node reads 0 mV there and 1.2 mV at
       0 V with D = -1.
     - high
     - Force the digit and add 0 V with D = +1 and with D = -1, compared with the nominal ratio. The worst
       of the four cases is the figure.
     - residue bench, cases 0 to 3 (the digit is forced by swapping one comparator's references)
   * - R2
     - A standard-Vt transmission gate passing 0.9 V has 15.4 kohm at slow_cold, so the mid-rail switches
       cannot track.
     - high
     - Every mid-rail switch is a low-Vt transmission gate (nfet_01v8_lvt 10/0.15 with pfet_01v8_lvt
       20/0.35), and pair A tracks the input for the whole bias lead.
     - switch bench and its rows switch_on_resistance and top_plate_switch_resistance at every corner
   * - R3
     - In the hold the summing nodes and the common-mode control node touch only capacitors and off
       switches, so .noise runs at an operating point set by leakage, with the outputs possibly at a rail.
     - high
     - Hold each floating node at its hold-state voltage through a 1 Gohm noiseless resistor, fail the bench
       unless the operating point is within 10 mV, integrate across the tracking pair from 1 kHz to 10 GHz,
       and add no switch kT/C twice.
     - noise bench
   * - R4
     - A floating common-mode feedback node drifts by 0.5 V in the 1 ms gap at 1 kS/s, and a clamped one
       loses its charge, so the first hold starts far from the output common mode.
     - medium
     - The CMFB capacitors are reset to defined voltages while the opamp is off, and every converter run
       starts from the DC off state.
     - converter bench (each input converted from the DC off state)
   * - R5
     - Pair B keeps the last residue of the previous conversion, so the first hold after a conversion at
       -full scale has to move the output by 0.98 V.
     - medium
     - Both plates of pair B are held at VCM during the lead: pair B tracks the opamp outputs, which are
       clamped to VCM while the opamp is off, with its top plates on VCM.
     - converter and residue benches (pair B starts from its reset state). The residue bench also reads the
       charge that pair B keeps when its top plates open at the end of the first hold (residue_stored_error)
   * - R6
     - A digit captured on the edge that ends its phase has only the clock-generator and latch delay as hold
       margin, which d_cosim cannot show.
     - medium
     - One digit latch for each pair, and an output latch for the controller (see case 1 of the second
       review), read half a cycle inside its validity.
     - capture bench and its row capture_margin; the flow times the digit inputs from the window that the
       capture bench reads (flow rows flow_setup_slack and flow_hold_slack)
   * - R7
     - A late decision leaves the previous digit on the reference switches, and kicks the summing node
       0.54 V the wrong way.
     - medium
     - The digit latch is cleared while its pair tracks, and a reference switch closes only on a valid
       digit. The non-overlap gap exceeds a decision at 10 mV overdrive plus latch and driver.
     - residue bench, case 4 (real comparators at 10 mV overdrive)
   * - R8
     - With 6% trim steps a one-sided bisection may end 5.9% low, and a plain test mirror adds an error the
       trim cannot see.
     - medium
     - Geometric 5% steps over a span of 2.08, a fifth reading that keeps the nearer of the two bracketing
       codes, and a cascoded test mirror.
     - trim bench and the tests of the trim procedure. Every bench that uses the bias generator runs the code
       that the same search finds at 27 C in its own run
   * - R9
     - The CPU time of the sign-off was budgeted for one run and not for the total of all benches, corners
       and samples.
     - medium
     - One input a converter run, thresholds by successive approximation, and the CPU time of every bench
       recorded.
     - README, table of run times
   * - R10
     - With standard-Vt switches the tracking time constant moves by 3.8 ns over the signal range, which the
       model would not see.
     - medium
     - Low-Vt switches, and the model takes the switch on-resistance over the signal range from a block
       simulation at each corner.
     - model bench: the on-resistance of the sampling gate over 0.6 to 1.2 V at each corner sets each side's
       tracking time constant in the model, whose SNDR with the input near fs/2 is held by the row sndr
   * - R11
     - The 1% off-current row allows 17 uA, ten times the conversion power at 1 kS/s.
     - medium
     - A design target of 0.15 uA at typical, held by a row of the project's own.
     - offstate bench and its row off_current_typical, read 1 ms after a conversion

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A digit latch is cleared while its pair tracks, so D1 is valid only while CLK is high in cycle 5, and
       a capture on the falling edge races the clear by about 1.5 ns. A late capture reads a legal 0.
     - high
     - Each pair has an output latch that is open while the pair holds and closed while it tracks. The
       controller reads it, and a digit stays readable from early in its hold phase to early in the next.
     - capture bench and its row capture_margin. At tt (``signoff sim signoff/adc.toml capture --corner
       tt``, schematic) the read lies 44.9 ns after D1 is valid and 54.9 ns before it changes, while the
       digit latch clears 4.6 ns after the read. The flow's input delays come from the least window of
       the three corners (43.0 ns before the read, 54.0 ns after it).
   * - 2
     - A START pulse in cycles 1 to 19 has no defined result, and a host that answers DONE with a pulse
       can wait forever or convert too fast.
     - medium
     - A START seen during cycles 1 to 19 is remembered and starts a conversion at cycle 20.
     - logic bench and its row logic_bench: pulses of 1, 2 and 11 cycles in each of cycles 1 to 19 must
       start the next conversion exactly at cycle 20, and 300 DONEs are answered with a one-cycle pulse
       (see also case 10).
   * - 3
     - Every binding row passes with an off current that stops power scaling near 10 kS/s.
     - medium
     - A row of the project's own holds the off current at 0.15 uA at tt, 27 C.
     - offstate bench and its row off_current_typical, read 1 ms after a conversion

Netlist review
--------------

The netlists and the logs of a full sign-off of the first converter were read again, with a few runs of the
benches. Each finding is repaired, and the last column names the run, row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 125 C the boosters ran out of headroom. The NMOS-cascode booster's PMOS mirror (6/3) had 0.8 V
       of saturation voltage against 0.66 V across it, and both booster references kept the sink and fold
       nodes 0.2 to 0.3 V further from the rails than the devices needed. The main gain fell to 72 dB at
       fast_hot and 64 dB at fast_hot with 1.7 V, and the residue read 2.58 mV there.
     - high
     - Booster mirrors with low saturation voltage, booster references that leave the main sources and
       sinks 0.03 to 0.12 V above saturation, wider PMOS cascodes, and main sources and booster legs on a
       one-micron line.
     - loop bench, row opamp_dc_gain (the lower of the gain at the common mode and 0.3 V either side of it),
       and the residue rows residue_fast_low_supply and residue_slow_hot
   * - 2
     - The residue bench read the output 40 ns into the hold but not the charge that pair B keeps when its
       top plates open, and the top-plate gate was never measured (4.95 kohm at slow_cold).
     - medium
     - The residue bench also prints the error of that charge, and the top-plate gate is wider.
     - rows residue_stored_error and top_plate_switch_resistance (switch bench)
   * - 3
     - Every bench ran the bias at the nominal code, so the corners simulated untrimmed dies (1.97 times the
       nominal current at fast_hot, 0.58 times at slow_cold).
     - medium
     - Each bench that uses the bias generator finds its fuse code in its own run as the trim procedure does,
       from operating points of a replica at 27 C.
     - every bench prints trim_code; doc/crossings.rst runs the converter once at code 8 at each corner
   * - 4
     - The hold bench gave the bias 428 ns and read 237 mV of error at slow_cold, because the opamp's own
       bias nodes took 410 to 520 ns to settle behind their decoupling capacitors.
     - high
     - The bias input is copied eight times into the line that feeds the sources, and the replica and
       cascode legs run at four and one times the master current, so every bias node settles in 140 ns.
     - startup bench, row opamp_bias_startup; opamp_hold bench
   * - 5
     - Noise at fast_hot was 207 uV against 200 uV.
     - medium
     - Sinks at four times the overdrive, a larger output load and common-mode sense capacitance, and the
       booster loop compensated for the switch capacitance on the fold node.
     - noise bench, at every corner
   * - 6
     - The converter read 0.25 uA between conversions while the offstate bench, with every enable low from
       the start, read 0.007 uA.
     - low
     - The difference is the decay of the opamp's bias lines after BIAS_EN falls. The offstate bench now
       converts once and reads the current 1 ms later.
     - offstate bench, rows off_current_typical and off_current_stretch
   * - 7
     - The README's results differed from the run that it named.
     - low
     - The table is written from spec/values.csv of one run by scripts/results_table.py.
     - tests/test_results_table.py
   * - 8
     - A clean run of CI took 40 minutes on 8 cores and 232 CPU minutes, a quarter of it for the one planted
       fault.
     - medium
     - The comparator fault is caught by a nominal comparator row in three short runs, the converter runs
       stop 300 ns after DONE, the residue bench's lead is 300 ns, the loop bench searches its common-mode
       control twice rather than three times, and CI installs ngspice, Icarus and Verilator where they are
       missing.
     - .ci/run; the run times in the README
   * - 9
     - The comparator fault left a comment claiming 25 fF on a capacitor that it makes 100 fF.
     - low
     - The comment on the changed line claims nothing.
     - tests/faults/comparator_cref_size.patch
   * - 10
     - A START wider than one cycle converted twice. A request was remembered whenever START was high outside
       cycle 19, which includes the edge that ends cycle 0, so START raised at 110 ns and dropped at 260 ns
       (rising CLK edges at 50, 150 and 250 ns) started a second conversion at 2150 ns, and a host that holds
       START until DONE always got one conversion more.
     - high
     - Only a rising edge of START (low at one rising CLK edge and high at the next) seen during a conversion
       is remembered for cycle 20. A held START still converts back to back by its level at cycle 19.
     - logic bench and its row logic_bench: pulses of 1, 2 and 11 cycles, a held START dropped in each of
       cycles 0, 1, 7, 10, 18 and 19, and pulses in each of cycles 1 to 19. ``signoff sim signoff/adc.toml
       logic`` prints failures = 0 with the repaired controller and 2829 with the previous one.
   * - 11
     - Documents called each row trimmed by the trim procedure, and the ideal code floor(512 + Vin / LSB).
     - low
     - They say codes are found at each corner's supply; the ideal is 511.75.
     - no test; the ideal model matched at 2,000,001 inputs
