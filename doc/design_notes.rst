Design notes
============

Each note gives a design failure met while the converter was built, its cause and its fix. Figures come
from the runs named, all on the schematic.

Residue stage and switch control
--------------------------------

**Sampling instant raced the controller.** As first planned, the level that moves pair A from the input to
the opamp output fell on the clock edge that ends SAMPLE, in the same nanosecond as the early phase that
defines the sampling instant. Whichever came first decided whether pair A sampled the input or the clamped
output. The residue-mode levels are now retimed inside the core: RES_A is a latch open during P2 and RES_B a
latch open during P1, and SAMPLE_IN falls on the falling edge of cycle 4. Each level then changes only in the
middle of a phase, where it steers nothing, and the sampling instant is set by P2E alone.

**Digit read while it was being cleared.** A digit latch is cleared while its pair tracks, so D1 was valid
only during the first half of cycle 5, and a capture on the falling edge raced the clear. Each pair now has
an output latch, open while the pair holds and closed while it tracks, and the controller reads that.

**Pair B feedback capacitors needed no switch.** The feedback capacitor of pair B sits on the opamp output
in every phase, tracking or holding, and during the lead the output is clamped to VCM, which also resets
it. Its bottom plates are wired to the outputs, which removes two series resistances from the feedback loop.

**Top-plate switch charge followed the signal.** With a 10/0.15 and 20/0.35 low-Vt gate as top-plate
switch, the residue bench at tt read 0.35 to 0.43 mV with 0.6 V at the input and 0.06 to 0.09 mV with 0 V.
The differential charge on the top plates moved by 340 uV pF while that switch turned off. The top plates
sit at VCM, but the share of the channel charge that stays on them follows the resistance of the
bottom-plate switches, which differs at 1.2 V and at 0.6 V. The top-plate switches are now 2/0.15 and 4/0.35
(about 4 kohm at slow_cold, still ten time constants of 1 pF in one phase), and the same run moves the
charge by 3.4 uV pF.

**Comparator kick at the sampling instant.** The comparators tracked on the early phases and let go of
their bottom plates one or two inverters later, 0.1 ns before the PMOS half of pair A's top-plate switch
was off, and kicked VINP by up to 6 mV. Their track clock now follows the late phases, so the kick comes
about 1 ns after the MDAC top plates open. Each decision still reaches its reference switch driver 1.1 to
1.8 ns before the next phase (clockgen bench), a margin that the bench now measures from the driven digit
to the next phase rather than as the gap less the decision path, which ignored where in the gap the
strobe starts.

Bias generator
--------------

**No headroom for standard-Vt PMOS.** Their threshold is about 1.0 V (1.15 V at slow_cold), so the first
beta multiplier had no headroom at 1.7 V. The core now uses low-Vt PMOS behind a standard-Vt supply switch.

**Uneven trim steps.** Binary series segments gave steps of 4.1 to 5.9%, because the current goes as
R^-1.9 over a 1.44 resistor span. A nested resistor network fitted to the simulated current against
resistance now gives 4.7 to 5.4%.

**Switch resistance comparable to a step.** A 420 ohm switch against 200 to 500 ohm steps moved the codes.
Each step is now a fixed resistor with a switched shunt of 3 kohm or more.

**Shared node names joined two circuits.** Internal nodes of the trim network and of the test mirror had
the same names, which joined them and scrambled the codes. They were renamed.

**Off current at 125 C.** Off current was 366 nA at fast_hot, 125 C, of which 327 nA leaked through the
enable inverter's short PMOS, and a low-Vt PMOS whose gate was clamped to VDDA still saw 90 mV. The inverter
PMOS and the supply switch were lengthened, and the gate node is clamped to the switched rail.

**Ringing current sense.** Trapezoidal integration rang on the current-sense source and gave false
start-up times of 308 and 1500 ns. The start-up and trim decks use the gear method.

**Test mirror at 0.5 V.** The first cascode bias gave a test-mirror error of -1.07% with the pin at 0.5 V
at fast_hot, 125 C. It was resized, and reads -0.55% there.

**Supply sensitivity against start-up time.** A core PMOS of 1 um length gave 4% per 100 mV, and 2 um gave
2% but a 190 ns start-up. The length is 1.5 um (2.3% per 100 mV at tt, 107 ns), and the trim network was
refitted after each change.

Opamp
-----

**Simple boosters did not fit the voltages.** The PMOS-cascode booster senses about 1.5 V and drives 0.4 to
1 V, which a five-transistor amplifier cannot do. Both boosters are folded cascodes.

**Clamps stored charge injection.** With AMP_EN on the hold edge, the summing-node clamps were still on
while the hold switches kicked the summing nodes, and the hold bench read 53 mV of error. In the core the
summing-node clamps release with AMP_EN at the start of cycle 5, about 4 ns before P1 connects pair A, and
the residue bench reads 0.04 mV at tt.

**Slow power-on.** The boosters slewed large cascode gates and long mirror gates from the rails with 18 uA,
which took over 15 ns. Smaller cascodes, short mirrors and 36 uA booster tails bring it to 11.4 ns at tt,
still longer than the 8 ns of the plan (see the opamp_power_on row). The residue settles 18 ns before it is
read.

**Tail switch kicked the bias line.** With the series switch below the tail device, switching coupled into
the bias node. The series switches now sit on the drain side of the tail and source devices.

**Replicas off by 7 to 27%.** ngspice picks a model bin from the total width, so a single 4 um replica did
not match the multi-finger devices. Every replica and its mirror now use at least 7 um with the same finger
width, which leaves about 1 mV of common-mode offset.

**Common-mode dip at power-on.** The sinks and the input pair release gate charge as they leave triode, and
the outputs dipped 50 to 70 mV. The CMFB now controls all of the sinks, and small MIM capacitors couple
AMP_ENB into the CMFB control node and AMP_EN into the summing nodes. The dip is now -22 to +15 mV.

**Booster loop margin of 14 degrees.** The booster crossing at 600 MHz was above its own fold pole at
450 MHz. A lower booster gm, a wider booster cascode and 50 fF at its output give 49 to 56 degrees.

**Gain of 83.5 dB at fast_hot.** The 0.15 um PMOS cascode had an intrinsic gain of 7.5 and the PMOS source
sat at the edge of triode. A 0.2 um cascode, larger sources, a 0.3 um input and a longer booster mirror give
87.3 dB.

**Opamp off current.** Standard-Vt PMOS switches at 0.15 um and the low-Vt PMOS bias legs leaked 1 uA at
fast_hot. The switches are 0.35 um long and one auxiliary bias leg was removed, which gives 0.22 uA.

Comparator and clock generator
------------------------------

**Threshold 10 mV low.** The latch fired while the bottom plates were still moving to VCM, and the reference
branch was the slower one, so the threshold read 139.6 mV. The bottom plates now switch one and two
inverters after CT, CE comes 0.5 to 0.8 ns later, and each reference VCM switch is sized 1.5/4 of the input
one for its fourfold larger step. The error without mismatch is about 0.1 mV.

**Leakage while gated.** Standard PMOS at 0.15 um made the gated clock generator draw 28 uA at fast_hot.
High-Vt PMOS throughout its logic bring this to 87 nA.

**Gap of 2.9 to 6.9 ns.** High-Vt PMOS charging MIM delay capacitors were too weak at slow_cold. The delay
stages are long-channel NMOS discharging MIM capacitors from sharp edges, and the gap is 1.74 to 4.41 ns
over all the crossings tried.

**Short early lead at ff, -40 C, 1.9 V.** The lead was 0.51 ns. Its capacitor went from 30 to 42 fF, for
0.65 ns.

**Latch stall at slow_cold.** Vtn plus |Vtp| nearly equals VDDA there, and the latch sat near 0.7 V for
about 2 ns. Low-Vt cross-coupled pairs resolve in about 0.6 ns.

**Weak low-Vt switches at mid-rail.** A minimum low-Vt NMOS reaches 210 kohm at 0.9 V at slow_cold through
body effect. The top-plate and input switches were widened, and the bottom-plate timing is taken from CT so
the top plates always open first.

Benches
-------

**Noise operating point.** With the summing nodes held to VCM through 1 Gohm alone, the leakage of the off
switches at 125 C moved them by 162 mV and the bench stopped on its 10 mV check. A servo on each node then
held them, but it also overrode the opamp's differential loop at low frequency and the hold noise read
1.37 mV. The hold resistors now end on a common-mode servo only, and the hold noise reads 322 uV.

Core logic
----------

**Off current at fast_hot.** The first converter run at fast_hot read 24 uA between conversions, 1.94% of
the mean current during a conversion, against 1%. Standard-Vt PMOS at 0.15 um leak about 150 nA/um at ff,
125 C, and the switch logic and input buffers of the core used them throughout. Their PMOS are now high-Vt,
as in the clock generator, and the off-state bench reads 0.36 uA at fast_hot.
