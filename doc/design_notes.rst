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

**Top-plate switch above its tracking budget.** The 2/0.15 and 4/0.35 top-plate gate had no measurement of its
own. Read by the switch bench with 2 uA, it had 4.95 kohm at 0.9 V at slow_cold (4.70 kohm with 10 uA),
against the 4.5 kohm that ten time constants of 1 pF allow in a 45 ns phase. With the code that the trim
search picks at slow_cold (13), the residue bench read 0.307 mV 40 ns into the hold and 0.765 mV on the charge
that pair B keeps when its top plates open. Pair B loads the output while its top plates track VCM through
that gate. The gate is now 2.5/0.15 and 5/0.35, at most 3.91 kohm over 0.6 to 1.2 V at slow_cold, and the same
run reads 0.131 mV and 0.201 mV (`signoff sim signoff/adc.toml residue switch --corner slow_cold`, every block
from its schematic). The wider gate lets more opamp noise onto pair B while it tracks, and the noise bench at
tt and 125 C went from 192.5 to 196.4 uV.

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
sat at the edge of triode. A 0.2 um cascode, larger sources, a 0.3 um input and a longer booster mirror
raised it, but the loop bench of that revision still read 72.4 dB at fast_hot once the corner ran at its
own temperature and supply (next note).

**Boosters out of headroom at 125 C.** The loop bench (`signoff sim signoff/adc.toml loop`, schematic, bias
at code 8) read 90.3 dB at tt, 72.4 dB at fast_hot and 63.9 dB at fast_hot with 1.7 V, and the residue bench
2.58 mV at fast_hot with 1.7 V. The PMOS mirror of the NMOS-cascode booster (6/3) had 0.81 V of saturation
voltage at 27 uA and 125 C but only 0.66 V across it, so the booster that holds the sink nodes lost its
gain first. Both booster references also kept the main sources and sinks 0.15 to 0.3 V above saturation at
125 C, which left the PMOS cascodes no room with the output at 1.2 V and a 1.7 V supply. The references
come from long diode-connected legs whose overdrive grows with the constant-gm current at 125 C (1.46
times nominal on a trimmed ff die) much faster than the saturation voltages that they track. The booster
mirrors now run at a low overdrive (12/3 and 48/3), the reference legs were resized so the main sources
and sinks sit 0.03 to 0.12 V above saturation at every corner and crossing, the PMOS cascodes are 1.5
times wider, and the main sources and booster legs are 1 um long. The bench prints the gain at the common
mode and with the outputs 0.3 V either side of it: at least 87.2 dB at tt, slow_cold and fast_hot, 82.9 dB
at fast_hot with 1.7 V (`signoff sim signoff/adc.toml loop --schematic`, trimmed codes).

**Bias nodes slower than the bias lead.** The hold bench gives the bias 428 ns before AMP_EN and read 237 mV
of error at slow_cold, while the residue bench of the core, which gives it 500 ns, read 0.13 mV. The
start-up bench watched only the master current (106 ns). The opamp's own bias nodes took 410 to 520 ns:
the IBIAS line carried about 7 pF of gate and 1.25 pF of decoupling on 11 to 15 uA, the cascode-gate leg
ran at a sixth of the master current, and the replica branch that makes vbn and the booster references at
one master current. The 20 uA is now copied eight times into the PMOS line (vbp) that feeds the sources,
the replica branch runs at four times the master current and the cascode-gate leg at one, and the
start-up bench prints the last node to settle within 1%: 102, 138 and 69 ns at tt, slow_cold and fast_hot
(`signoff sim signoff/adc.toml startup --schematic`).

**Noise at fast_hot.** The noise bench read 207.1 uV at fast_hot (214 uV with the trimmed code), and a .noise
breakdown by device at the hold showed the main sinks at 31% of the hold noise, the input pair at 22%, the
sources at 12% and the PMOS-cascode boosters at 10%. The sinks now run at twice the overdrive (a quarter of
the W/L), with their own gate reference for the common-mode refresh, and the output load is larger: a
0.5 pF capacitor between the outputs and common-mode sense capacitors of 0.8 pF. The noise reads 185.6,
170.4 and 198.7 uV at tt, slow_cold and fast_hot (`signoff sim signoff/adc.toml noise --schematic`).

**Fold node collapsed while slewing.** With a branch current of six units against a tail of sixteen, the
input pair took more current than the source could give while the outputs slewed, a fold node fell below
its booster's reference, and that booster drove its cascode off and recovered from the rail. The hold at
slow_cold then read 90 mV 40 ns into the hold. Each source now carries the input current and an equal
branch, so the input can never take more than the source gives.

**Booster output slewed from the rail.** The boosters' off clamps held the cascode gates at the rails, and
each mirror node had to charge from zero before its output could sink current. At slow_cold the PMOS-cascode
booster took 12 ns to bring its output from 1.7 V to 0.35 V, and larger booster mirrors made it worse. While
the opamp is off, each cascode gate is now held at its bias (vcasp or vcasn) and each booster mirror near its
gate voltage, and series switches between the sources and sinks and their fold and sink nodes keep the main
branches from conducting while off. The hold bench reads 11.2, 17.1 and 8.3 ns to come within 60 mV
(`signoff sim signoff/adc.toml opamp_hold --schematic`), which is still above the 8 ns of the power-on
row.

**Source switch let booster noise through.** The first source switch (low-Vt, 120/0.35) cut the PMOS-cascode
booster's phase margin from 54 to 44 degrees, and its noise peaked near the booster crossing at 150 MHz. The
noise at fast_hot rose by 18 uV. A short standard-Vt switch gives the fold node less capacitance for its
resistance, and a larger booster output capacitor (14 x 14 um) brings the margin to 58 degrees.

**Slow settling at slow_cold with the larger load.** The larger load halved the loaded unity-gain frequency
(355 to 104 MHz at slow_cold), and the residue bench at slow_cold read 0.60 mV. The main amplifier's
currents and widths were raised by half, which gives 158 MHz there and 0.169 mV (`signoff sim
signoff/adc.toml residue --schematic`). The charge that pair B keeps at slow_cold is still above its row:
0.368 mV on the schematic and 0.571 mV with the drawn core, against 0.201 mV with the first opamp. Pair B
tracks the output through a 3.9 kohm top-plate gate there, and with the slower settling of the larger load
its lag is what remains. A wider gate would add charge injection to pair A's sample and noise at fast_hot.

**Opamp off current.** Standard-Vt PMOS switches at 0.15 um and the low-Vt PMOS bias legs leaked 1 uA at
fast_hot. The switches are 0.35 um long and one auxiliary bias leg was removed, which gives 0.22 uA.

**Bias input floating after a conversion.** The converter bench reads 0.25 uA between conversions at tt, 0.9
us after DONE, while the offstate bench with every enable low from the start read 0.007 uA. In a copy of the
converter deck with a zero-volt source in the supply of each block (tt, not kept), the opamp drew 231 nA of
the 236 nA from VDDA in that cycle, every other block less than 3 nA, and 16 nA more flowed at the VCM pin.
When BIAS_EN falls, nothing pulls the opamp's IBIAS node to VDDA. It rises only through the subthreshold
current of its diode-connected PMOS (1.37 V 0.15 us after the bias turns off, 1.49 V 1 us after DONE, 1.77 V
after 1 ms), and the PMOS mirrors on it keep conducting. With the same probes in the offstate deck (tt, not
kept), the opamp drew 3.2 uA on average 0.05 to 0.15 us after the bias turned off, 62 nA over the next 8 us,
4.6 nA over the 90 us after that and 0.6 nA over the rest of a 1 ms gap. The offstate bench now converts once
and reads the current 1 ms later, 1.3 nA at tt and 27 C, with a mean of 4.6 nA over the gap. A conversion at
tt takes 0.61 nC (1.10 nJ), so at 1 kS/s the tail adds about 0.8% to the power. A clamp would need BIAS_EN,
which the opamp does not see (AMP_EN is low through the whole bias lead), so none was added.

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

**Controller lost to the trim search.** Each bench that uses the bias generator now finds its fuse code in its
own run, as the trim procedure does on the tester. Operating points of a replica bias generator on its own
supply are taken at 27 C, and the analysis follows at the corner's temperature with the code found. The
converter deck ran its controller in d_cosim on Icarus, whose simulator runs once a process, so the first
operating point used it up and the conversion found the controller with no inputs or outputs ("This VVP
simulation has already run and can not be reused"). A .if that left the controller out during the search broke
the kit's model parameters in ngspice-45. The controller is now verilated for d_cosim, which survives several
analyses and a reset and gives the same five codes at tt. The search alters the replica's trim pins between
operating points and resets once at the end, which also restores the corner's temperature.

**Slow operating points in the noise bench.** Its option gminsteps=100 with itl1=1000 made every operating
point run a failing gmin stepping before source stepping found it, about 8 s each, so the trim search took
longer than the noise analyses. Without the option dynamic gmin stepping finds the same point, and at code 8
the bench reads 192.52, 175.15 and 207.08 uV at tt, slow_cold and fast_hot against 192.52, 175.15 and 207.07
uV with it.

**Numerical noise in the loop gain.** After the opamp was resized, the loop bench's ac results jittered by
about 1 dB from one frequency point to the next, and the crossover measure once found 28 MHz where the loop
gain was 11 dB. The default sparse solver loses precision with the 1e12 H and 1 F break elements. The ac
runs now use KLU, which gives smooth curves. KLU does not find the operating points at slow_cold, so the
operating points keep the default solver.

**False off current from the running clock.** The offstate bench read 7.2 nA at tt with the clock running and
time steps of 1 ns. The gated clock generator alone draws 6.3 nA with 1 ns steps, 3.7 nA with 0.2 ns, 0.82 nA
with 0.05 ns and 0.45 nA with 0.02 ns, because trapezoidal steps across the clock edges leave a charge error
that grows with the step. The offstate bench now reads the current with the clock stopped low, and the
clockgen bench keeps its check of the gated clock generator with the clock running.

**Comparator search span.** The comparator bench looked for each threshold within 128 mV of its target, and
with the reference capacitors drawn four units large (the planted fault comparator_cref_size) the
thresholds sat near 540 mV, outside that span, so the bench stopped with an error and gave no figure to
miss. A threshold that the window does not hold is now searched over the whole differential input range
of plus and minus 1.2 V with fourteen decisions. `signoff sim signoff/adc.toml comparator --corner tt`
reads 149.62 and -149.62 mV on the design and 540.31 and -540.31 mV on a copy with the fault applied.

**Run time of the loop bench.** The loop bench found the common-mode control that centres the outputs by
thirty bisection steps, three times, and each operating point started from nothing (3.7 s at tt with the
extracted opamp), and the clean-clone CI run of revision 130f320 took 199 CPU-min, at its bound. A dc sweep of the control would
start each point from the last, but under the sign-off's simulator settings every point fell back to gmin
stepping; a servo on the control kept the operating point from converging; regula falsi needed 12 points
in place of 30, but at fast_hot the ac run's own operating point then failed to converge with KLU, and the
bench printed a gain of 0 dB. The bench keeps the bisection, reuses the first search's control for the inner
loops (the same circuit, so the same bisection), and reads the gain with the outputs apart at 10 Hz alone.
`signoff sim signoff/adc.toml loop --corner tt,slow_cold,fast_hot` gives every printed figure of the last
CI run to its last digit, in 4.7, 3.6 and 3.9 min of one thread each.

**Run time of the converter deck.** With the model's agreement bench, the clean-clone CI run of revision
fceec61 took 38.3 min and 261 CPU-min, and its 20 converter runs (15 for the converter rows, 5 for the
agreement) took about 134 of them. Because the deck holds XSPICE devices (the controller in d_cosim and its
bridges), ngspice lowers trtol from 7 to 1 for it, so it runs with a tighter truncation-error control than
every other bench, and its 0.2 ns step limit sets most of its time points. Two looser settings were run with
`signoff sim signoff/adc.toml converter` (opamp and pairs extracted). With `set xtrtol=7` alone, a run at tt
with vin_diff=0.01 took 253 s of CPU against 303 s, and runs at slow_cold and fast_hot with vin_diff=0.57 gave
codes 997 and 998. With a 0.4 ns step limit as well, the run at tt took 169 s, and the whole bench at the
three corners gave the codes of the CI run at every input but fast_hot with vin_diff=0.57, with analog power
within 0.2% and the off current within 1.3%. Both settings changed that code from 997 to 998 (code error 0.9
to 0.1 LSB), so the input lies at a code edge within the simulator's accuracy. Neither setting was kept,
because a looser run would report the better of the two. The deck keeps trtol at 1 and the
0.2 ns limit, and CI takes longer than its 30-minute aim.

**Order of the sign-off's runs.** The sign-off starts its runs in the order of the rows, those of the locked
limits first, on as many threads as the machine has cores. The clean-clone CI run of revision b2f2689 took
35.1 min and 238 CPU-min (user and system). Its spec check ran eight runs at a time for 26 min, and then
fewer for its last 5 min. The runs that started last were the two long residue crossings, whose rows stood
last in signoff/adc.toml, with opamp_hold, and they were alone on the machine. The opamp configuration
then took 1.5 min more after the adc run. The project's rows now stand longest run first. The opamp
configuration now runs beside adc. cap_pairs still runs alone first, because its planted fault is judged
in a copy of the whole project. In the clean-clone CI run of revision e827da7, eight runs were busy until
34 min of the spec check's 34.9 min. The runs of the first 20 min took 30 to 40% longer than the same runs
of the b2f2689 run, on the same netlists (residue at tt 7.7 min against 5.5, converter at tt with
vin_diff=0.01 7.9 against 5.7), and the later runs took as long as before. So that run took 37.6 min and
272 CPU-min. The loop bench also spent 11 to 15% of its time on a Newton attempt at each operating point
that always failed, before gmin stepping began again from nothing. With option noopiter it prints the same
figures at all three corners in that much less time (runs of the e827da7 netlists, one thread each). The
clean-clone CI run of revision 63d991f, with that option, took 33.4 min and 250 CPU-min, and its spec
check had eight runs busy to within a minute of its end. Its planted faults took the last 2.1 min. The
fault of pair B runs the model bench at three corners, two at a time, and each model run took about 1 min
with its block decks two at a time (55 s at fast_hot). The model bench now runs them three at a time, so
its three hold decks, the longest, run side by side. `signoff sim signoff/adc.toml model --corner fast_hot`
then took 45 s with its extraction, and gave the same figures. The clean-clone CI run of revision f8dceb8
took 28.6 min and 219 CPU-min (spec check 26.8 min, faults 1.5 min). Its spec/values.csv holds the same
rows and figures as that of the b2f2689 run, in the new order of the rows. The clean-clone CI run of
revision ecc864e, with the same benches, took 32.6 min and 242 CPU-min (spec check 30.5 min, faults 1.7
min), and its spec/values.csv equals that of the f8dceb8 run. These runs ran on the same machine, and the
same runs took up to 40% longer in one CI run than in another.

Core logic
----------

**A wide START converted twice.** The controller remembered a request whenever START was high outside
cycle 19, and that includes the edge that ends cycle 0, so a START held for two cycles or until DONE started
one more conversion. It now remembers only a rising edge of START seen during a conversion, and a START still
high at cycle 19 goes on by its level. The logic testbench (`signoff sim signoff/adc.toml logic`) reads
failures = 0 with the repair and 2829 with the previous controller.

**Off current at fast_hot.** The first converter run at fast_hot read 24 uA between conversions, 1.94% of
the mean current during a conversion, against 1%. Standard-Vt PMOS at 0.15 um leak about 150 nA/um at ff,
125 C, and the switch logic and input buffers of the core used them throughout. Their PMOS are now high-Vt,
as in the clock generator, and the off-state bench reads 0.36 uA at fast_hot.

Layout
------

The residue amplifier is drawn by layout/core_layout.py as the cell opamp, 211 by 319 um. Six rows of
transistors run across it, bottom up: the p switches of the common-mode refresh with the replica legs, the n
switches with the bias legs and the bias input copy, the n tails and sinks, the input pair with the n
cascodes and the n devices of the boosters, the p cascodes with the p devices of the boosters, and the
sources on vbp. The p half of every row is on the left and its mirror on the right. Each p cascode shares
its fold columns with its source switch, so a fold node is one array and one short met4 track in the
channel above the input pair, with a free place on either side. Between the rows, met3 drops meet met4
tracks, and a p net shares its place in a channel with its n mirror, each in its own half, so that both
halves see the same wiring. The output load xcx lies under the bottom row with the common-mode and refresh
capacitors beside it, and the decoupling capacitors lie above the sources. VDDA and VSS run on met5 rails at
both edges over met4 tracks two or three places wide, vbp has a two-place track and a 0.8 um riser, and the
straps of the supplies and of every net carrying 160 uA or more leave through several drops. The notes below
give each failure met on the way, from `signoff run signoff/opamp.toml --only drc,lvs`, from
`signoff run signoff/opamp.toml` and from the benches on the extracted block.

**Dummy gate tie under a gate bar.** A dummy finger is tied to its own diffusion through a poly head and
local interconnect. At the end of an array whose far gate bar runs across the dummy to its pad, the head
landed on the bar, and KLayout reported merged licons (licon.1, licon.2) and li spacing. The head now goes
to the side where no bar passes.

**Gate contacts too close to P diffusion.** Magic requires 0.235 um from a poly contact to P diffusion
(licon.9 with psdm.5a). The gate bar of a single-gate array sat 0.14 um from the diffusion, which put its
contacts 0.23 um away. The bar now sits 0.15 um away.

**Short tracks.** A met4 track with a single drop was 0.2 um² (met4.4a asks 0.24 um²). Every track is now
at least 0.8 um long.

**Latch-up distance.** With one tap strip between rows, Magic reported diffusion more than 15 um from its
tap (LU.2, LU.3) across the 18 um fingers of the current-source row. Every row now has a tap strip on both
sides. The 36 um fingers of the vbp row are too long for those strips alone, so that row also has n taps
between its arrays and in the middle of each main source.

**MIM to unrelated metal3.** The summing-node capacitors xcs1 and xcs2 were first joined to the drop from
the input-pair gate pad by a metal3 bridge. KLayout took the bridge as part of the bottom plate, but Magic
still reported capm.11 (1.34 um from capm to metal3 outside the plate). Each capacitor now reaches the VINP
or VINN track through its own drop and keeps 2.8 um from the pad's drop (see the offset note below).

**Drops of one net side by side.** Two drops of one net that landed less than 0.4 um apart drew
overlapping via3 (via3.1_b) and left met3 slivers (met3.2). Drops of one net closer than 0.7 um now share
one via3 and a met3 bridge.

**Estimated wire loads.** LVS refused the schematic while it held the ideal capacitors of its estimated
wire loads. They were removed from cells/opamp.sp once the layout passed DRC and LVS, so every bench now
simulates the extracted netlist instead.

**Booster loads resized.** The mirror loads of both boosters changed size during layout (nfet_01v8_lvt
2/1 to 6/0.5, pfet_01v8_lvt 6/3 to 16/0.5), and LVS reported the mismatch. The size table at the top of
the opamp part of the script holds every device, so the change was one line each.

**Mirrored fold arrays.** Each fold array mixes 0.15 um switch fingers with 0.2 um cascode fingers. Its
mirror first kept the list of finger lengths in the original order, and LVS counted 20 kinds of pfet_01v8
against 18. Mirroring now reverses the lengths with the fingers.

**Vias on a wide riser.** The riser of vbp is 0.8 um wide and meets two-place tracks. Its met3 ended 0.19 um
past the track centres and the tracks ended at the riser's centre, while the via3 array covered both, and
KLayout (via3.4_a, m4.3_a) and Magic (met4.3, via3.5) reported the cuts. A riser now covers the full width
of its tracks and each track the full width of the riser.

**Netlist changed while drawn.** While the drawing was under way, cells/opamp.sp grew its main path by half
(pair 120/0.3, tail 192/0.5, sources 864/1, cascodes 210/0.2, source switches 180/0.15, sinks 48/1 and sink
switches 60/0.15), then gained the port BIAS_EN with its bias-off devices and changed xmb5 and xmb6 to
10/3.5, and LVS reported each device that no longer matched. The size table took each change. Each main
source is now two arrays of twelve fingers with an n tap between them, the bias-off switches and pulls sit
beside the sources and in the n bias row, and the high-Vt PMOS of the inverter brought the hvtp layer into
the script.

**Offset from the summing-node wiring.** The first drawing that passed DRC and LVS read an error of 1.25 mV
with `signoff sim signoff/adc.toml opamp_hold --corner slow_cold --at trim_code=13` on the extracted block,
against 0.02 mV on the schematic of that time, with both output steps shifted the same way. The summing nodes
coupled unequally to nodes that move when the amplifier powers on. The fold columns of the input pair crossed
the VINP gate bar and its tail columns the VINN bar, so VINP had 5.3 fF to the two fold nodes against 4.5 fF
for VINN, and VINN had 3.9 fF to the tail against 3.2 fF. The pair's drains and tail now leave on straps
across the fingers, fold_p near the VINP bar and fold_n near the VINN bar, and two more tail drops go up to a
short track of their own so that both bars are crossed by tail drops alike. A p net and its n mirror now share
their place in a channel. The drop from the VINN pad rises past whatever lies beside the pair, so the
summing-node capacitors, whose plates are VINP and VINN, now sit next to the pair, halfway up it and 2.8 um
from the pad drops, and the booster inputs come after the tail switch. The same run then read 0.054 mV
extracted and 0.118 mV on the schematic of the present netlist.

**Input pair order.** The finger pairs of the input pair followed every other letter of ABBAABBA, which
alternates the two inputs and leaves their centroids one pair apart. They now follow ABABBBAAABAB, which is
its own mirror with the inputs exchanged and puts both centroids in the middle.

**Extracted against schematic.** `signoff sim signoff/adc.toml loop` at tt, slow_cold and fast_hot, with
`--at trim_code=8`, 13 and 2, once on the extracted block and once with `--schematic`, reads as below,
extracted first and schematic in brackets. The booster n margin alone falls by 7 to 11 degrees, to 63.6
degrees at tt against 72.9, because its output node gate_ncas carries 38 fF of wiring. The booster p margin
still sets boost_phase_margin_deg at tt and fast_hot, and at slow_cold the two are within half a degree.

========== =============== =============== ================= ============== ===============
Corner     gain_db         gain_min_db     phase_margin_deg  boost margin   cmfb margin
========== =============== =============== ================= ============== ===============
tt         92.96 (92.99)   92.44 (92.47)   81.3 (82.6)       60.3 (59.8)    82.0 (81.0)
slow_cold  90.86 (90.98)   90.33 (90.45)   89.7 (91.6)       61.2 (61.3)    87.1 (87.3)
fast_hot   89.09 (89.12)   87.68 (87.74)   80.9 (82.0)       60.2 (59.6)    82.2 (80.7)
========== =============== =============== ================= ============== ===============

`signoff sim signoff/adc.toml noise --corner fast_hot --at trim_code=2` reads 192.7 uV extracted and
198.6 uV on the schematic. The opamp_hold run reads a power-on time of 16.3 ns extracted against 14.0 ns
on the schematic. With the wiring capacitance of the booster nodes taken out of the extracted
netlist the same deck reads 15.6 ns, and with all wiring capacitance taken out 15.5 ns, so most of the
difference comes from the extracted devices and not from the wiring. That was not traced further.

The capacitor pairs are drawn by the same script as the cell cap_pairs. Each 0.5 pF capacitor is four
units of 125 fF (capm 7.755 um square), all 32 in one array of eight columns and four rows inside a ring
of dummy units whose plates are both on VSS. The right half mirrors the left with p and n exchanged and the
upper half mirrors the lower with Cs and Cf exchanged, so every capacitor has its centroid at the centre
of the array. Pair A holds the two outer and the two centre columns and pair B the others. Each summing
node then borders as many units of the other pair's p side as of its n side, and its coupling to them
reaches the differential gain only as common mode. The summing nodes run on met5 strips over their own
columns, to buses above the array for TAP and TBP and below it for TAN and TBN, and the bottom plates run
on met2 under the array to trunks at the sides. The figures below are from `signoff extract
signoff/cap_pairs.toml cap_pairs` and `signoff run signoff/cap_pairs.toml`, on the extracted block.

**Via2 beside the MIM edge.** Each bottom plate reaches its met2 track through a via2 in the 0.45 um
margin of the plate. At 0.125 um from capm the KLayout deck accepted it, but Magic grows a via2 cut by
0.04 um before it checks the 0.1 um spacing to capm (capm.8) and reported it at every unit. The cuts now
sit 0.15 um from capm.

**Via3 under a via4.** Once the top plates were contacted from a met4 bar, Magic reported the MIM contact
width (via3.1) at 480 places. A via3 on capm and a via4 cannot share a place in Magic's contact planes, so
the via3 under each via4 was clipped. The via3 cuts of a unit now lie in a band between its two via4.

**Top-plate wiring capacitance.** The first drawing had a met4 patch over every whole unit and the two
met5 strips of a column 1.6 um apart. Magic counts met4 over the bottom plate as wiring beside the MIM
device, which put 25.4 fF between each summing node and each of its own bottom plates (5% of the
capacitor), and it extracted 67.6 fF between TAP and TAN. The top plate is now reached from a met4 bar
under its own strip only, and the strips are 3.4 um apart, which gives 7.1 fF and 18.7 fF.

**Summing-node load.** That drawing still had full met4 patches on VSS under the strips where they cross
the top and bottom dummies, a met4 line on VSS in every column gap, and all four buses above the array,
so TAP and TAN saw different crossings. TAP had 28.3 fF to VSS and TAN 29.9 fF. The residue bench
(`signoff sim signoff/adc.toml residue`, extracted capacitor pairs with every other block from its
schematic) read 0.20 mV at tt, against 0.079 mV with the schematic and its estimated wire loads, and its
error changed with the sign of the step. The dummies under the strips now reach VSS from one edge, the
column-gap lines are kept only in the dummy rows, the strips end 2 um beyond the outer active row, and the
TAN and TBN buses are the mirror of the TAP and TBP buses through the centre of the array. Each summing
node now has 18.0 fF to VSS, 9.0 fF to the other summing node of its pair and 8.2 fF to the top plates of
the other pair, the same on both sides, and the same bench reads 0.110 mV at tt and 0.351 mV at slow_cold
(0.174 mV with the schematic and its estimated wire loads), so the residue row now misses at slow_cold
as well as at fast_hot.

Behavioural model
-----------------

The model (model/, run by `signoff sim signoff/adc.toml model`) takes its parameters from short decks of its
own in the run's folder, at the run's corner, with the drawn opamp and capacitor pairs extracted. The notes
below give what failed while those decks were built. Figures marked "by hand" come from ngspice on copies of
the decks that `signoff sim signoff/adc.toml model --corner tt` wrote, at tt, extracted.

**Trim search around a whole residue stage.** Each deck first included benches/trim_code.inc, whose search
takes its operating points on the whole circuit of the deck and then resets it. In the hold deck that was
about 30 s of the 85 s of CPU (by hand). The search now runs once in a deck of its own, with the replica bias
generator alone, and the other decks take the code it prints. The hold deck then took 53 s.

**Hold deck with its own switch timing.** The first hold deck drove every switch of the pairs from its own
control waveform, each through one mdac driver, so the hold switch, the reference switches and the feedback
switch of pair A opened on the same edge at the end of the first hold. The charge of the reference switches
reached the floating summing node, which keeps it into the next hold on about 0.40 pF of opamp input and
switches, and the second hold read 2.83 mV low for a 0.6 V step (by hand). In the core each reference switch
opens a NAND gate and a driver after its hold switch. The deck now runs the core's own switch block, clock
generator and comparators, with the digits forced by swapping comparator references as in the residue bench,
and the same hold reads 0.38 mV high.

**Pair A sampled nothing.** The hold deck starts from an operating point in the sample phase, with the bias
and the clock running, which stands for a settled lead. With the switch block enabled in that operating point,
a .nodeset did not keep pair B's residue-mode latch in its reset state, so the mux and the input switches of
pair A stayed off and pair A held 19 uV for a 0.3 V input (by hand). The switch block's BIAS_EN is now low in
the operating point and rises 0.3 ns into the run, which clears its latches as a lead does.

**Feedback factor read at 10 Hz.** The gain deck first read the feedback factor of pair A's hold at 10 Hz,
where the leakage of the summing nodes shares the divider with the capacitors, and it read 1.31. At 100 kHz it
reads 0.343 at tt, which leaves 403 fF of opamp input and switch capacitance on each summing node beside the
57 fF that the drawn pair puts there. The opamp's gain is still read at 10 Hz.

**Run time of the hold deck.** With the default solver the hold deck took 53 s of CPU, and 29 s with KLU and
without the initial Newton iterations, for stored residues that differ by less than 1 nV (by hand). The
deck keeps KLU, as the residue and converter decks do.

**Second hold depends on the first.** The stored residue of the second hold, against the static hold of the
model with the drawn pairs, the simulated gain and the feedback factor, reads -1.14 mV when the first hold
ended at +0.6 V (input 0 V, digits -1 and +1) and +0.38 mV when it ended at 0 V (input 0.3 V, digits +1 and -1
or +1 and +1, steps of +0.6 and -0.6 V), at tt. Two more cases by hand read +0.22 mV after a first residue of
+0.3 V and -0.14 mV after -0.3 V. Neither a term in the step nor one in the first residue fits all five, and
the charge equations of the drawn pairs and their couplings leave no differential charge of that size. This
was not traced further. The model keeps an offset and a slope in the step for the later holds, fitted by least
squares over its three cases, and prints the largest residual of the fit as later_fit_residual_mv: 1.02 mV at
tt, 1.24 mV at slow_cold and 0.71 mV at fast_hot (`signoff sim signoff/adc.toml model --corner
tt,slow_cold,fast_hot`). A residue error of 1 mV in the second hold is 0.25 mV at the input, 0.2 LSB.
