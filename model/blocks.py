"""Block simulations that give the model its parameters, each a short deck of its own, and their readers."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent

SOURCE_OHMS = 50.0


def includes(header, netlist, *extra):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in extra]
    return "\n".join(lines)


# fuse code

def trim_deck(header, netlist):
    """The trim search of the benches alone, so the decks that follow need not repeat it around a whole
    residue stage."""
    return f"""trim: fuse code of the die, found as the benches find it
{includes(header, netlist, "benches/trim_code.inc")}
.end
"""


def trim_code(log):
    found = re.findall(r"^trim_code = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise SimulationError(f"trim: expected one trim code in the log, found {len(found)}")
    code = float(found[0])
    if code != int(code) or not 0 <= code <= 15:
        raise SimulationError(f"trim: code {found[0]} is not one of 0 to 15")
    return int(code)


def trim_pins(code):
    lines = ["* trim pins at the code that the trim search found"]
    for bit in (3, 2, 1, 0):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit} 0 {level}")
    return "\n".join(lines)


def from_bench(bench, header, netlist, control=None, code=None):
    """A project bench deck with the run's models and cells, its own includes made absolute and, where
    control is given, its control section replaced."""
    text = (ROOT / "benches" / bench).read_text()
    lines = text.splitlines()
    body = "\n".join(lines[1:])
    if code is not None:
        body, count = re.subn(r"^\.include\s+benches/trim_code\.inc\s*$", lambda match: trim_pins(code), body,
                              flags=re.M)
        if count != 1:
            raise SimulationError(f"benches/{bench} does not include the trim search once")
    body = re.sub(r"^\.include\s+(cells|benches)/", lambda match: f".include {ROOT}/{match.group(1)}/", body,
                  flags=re.M)
    if control is not None:
        cut = re.search(r"^\.control\b", body, re.M)
        if cut is None:
            raise SimulationError(f"benches/{bench} has no control section")
        body = body[:cut.start()] + control
    return f"{lines[0]}\n{includes(header, netlist)}\n{body}\n"


# capacitor units

def unit_name(width, length):
    return f"unit_{width:g}_{length:g}".replace(".", "p").replace("-", "m")


def unit_deck(header, netlist, sizes):
    sources, measures = [], []
    for index, (width, length) in enumerate(sizes):
        sources.append(f"vunit{index} top{index} 0 dc 0 ac 1")
        sources.append(f"xunit{index} top{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")
        measures.append(f"let {unit_name(width, length)}_ff = -1e15*imag(i(vunit{index}))/(2*pi*1e6)")
        measures.append(f'echo "{unit_name(width, length)}_ff = $&{unit_name(width, length)}_ff"')
    return f"""units: capacitance of each capacitor size of the drawn pairs at the corner
{includes(header, netlist)}

{chr(10).join(sources)}

.control
ac lin 1 1meg 1meg
{chr(10).join(measures)}
.endc
.end
"""


def read_units(log, sizes):
    found = {}
    for width, length in sizes:
        farads = spice.figure(log, f"{unit_name(width, length)}_ff", "units") * 1e-15
        if farads <= 0:
            raise SimulationError(f"units: capacitor {width:g} x {length:g} reads {farads:g} F")
        found[(width, length)] = farads
    return found


# sampling switch

SWITCH_LEVELS = (0.6, 1.2, 0.01)


def switch_deck(header, netlist):
    start, stop, step = SWITCH_LEVELS
    return f"""switch: on-resistance of the sampling gate over the signal range, and the top-plate gate at vcm
{includes(header, netlist)}

vdda vdda 0 {{vdd}}
ven en 0 {{vdd}}
venb enb 0 0
vsig a 0 0.9
itest b 0 -10u
xtg a b en enb vdda 0 mdac_tg
* the top-plate gate takes 2 uA, for a drop near 10 mV as in the others
itestt d 0 -2u
xtgt a d en enb vdda 0 mdac_tgt

.control
dc vsig {start} {stop} {step}
let ron = (v(b) - v(a))/10u
let ront = (v(d) - v(a))/2u
meas dc top_ohms find ront at=0.9
set wr_singlescale
set wr_vecnames
wrdata switch.dat ron
.endc
.end
"""


def read_switch(folder, log):
    path = Path(folder) / "switch.dat"
    columns = list(spice.read_table(path).values())
    if len(columns) != 2:
        raise SimulationError(f"{path}: {len(columns)} columns for 2")
    table = np.column_stack(columns)
    start, stop, step = SWITCH_LEVELS
    if table.shape[0] < round((stop - start) / step) + 1:
        raise SimulationError(f"{path}: {table.shape[0]} rows")
    if abs(table[0, 0] - start) > 1e-6 or abs(table[-1, 0] - stop) > 1e-6:
        raise SimulationError(f"{path}: sweep from {table[0, 0]:g} to {table[-1, 0]:g} V")
    if np.any(table[:, 1] <= 0):
        raise SimulationError(f"{path}: an on-resistance is not positive")
    top = spice.figure(log, "top_ohms", "switch")
    if top <= 0:
        raise SimulationError(f"switch: top-plate gate reads {top:g} ohm")
    return table[:, 0], table[:, 1], top


# comparator thresholds

def comparator_deck(header, netlist):
    return from_bench("comparator.sp", header, netlist)


def read_thresholds(log):
    found = spice.figures(log, ["threshold_high_mv", "threshold_low_mv"], "comparator")
    high, low = found["threshold_high_mv"] * 1e-3, found["threshold_low_mv"] * 1e-3
    if not low < 0 < high:
        raise SimulationError(f"comparator: thresholds {low:g} and {high:g} V")
    return high, low


# opamp noise

NOISE_CONTROL = """.control
op
let sum_error = max(abs(v(sump) - v(vcm)), abs(v(sumn) - v(vcm)))
let out_error = max(abs(v(voutp) - v(vcm)), abs(v(voutn) - v(vcm)))
print sum_error out_error
if sum_error > 10m
  echo "Error: a summing node is more than 10 mV from its hold voltage"
end
if out_error > 10m
  echo "Error: an output is more than 10 mV from its hold voltage"
end
noise v(track_d) vinp dec 20 1k 10g
set hold_noise = $&onoise_total
let hold_uvrms = 1e6*$hold_noise
echo "hold_uvrms = $&hold_uvrms"
.endc
.end
"""


def noise_deck(header, netlist, code):
    """The noise bench's hold run alone: .noise of the first hold, integrated across the tracking pair.
    ngspice has no periodic noise analysis, so this is an estimate from one run at fixed switch states."""
    return from_bench("noise.sp", header, netlist, NOISE_CONTROL, code)


def read_noise(log):
    value = spice.figure(log, "hold_uvrms", "noise")
    if value <= 0:
        raise SimulationError(f"noise: {value:g} uV rms")
    return value * 1e-6


# opamp gain and feedback factor

def gain_deck(header, netlist, code):
    return f"""gain: opamp dc gain and feedback factor of pair a in its hold, drawn pairs
{includes(header, netlist)}
{trim_pins(code)}

vdda vdda 0 {{vdd}}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
xdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2
vbias bias_en 0 {{vdd}}
vtest test_bias 0 0
vibt ibias_test 0 0.9
xbias bias_en test_bias trim3 trim2 trim1 trim0 ibias_test ibias vdda 0 bias_gen
cw_ibias ibias 0 30f
von on 0 {{vdd}}
voff off 0 0

* opamp in phase 1, its outputs broken from the load through large inductors
xamp sump sumn ampp ampn vcm ibias bias_en on off on off off on vdda 0 opamp
lbreakp ampp outp 1e9
lbreakn ampn outn 1e9
cinjectp outp injectp 1
cinjectn outn injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac -0.5

* each output reaches the opposite summing node through a large inductor at dc
ldcp outp sumn 1e12
ldcn outn sump 1e12

* common mode held at vcm by a slow servo on the control node, as in the noise bench
ecm servo_cm 0 vol='0.6 + 1000*((v(ampp) + v(ampn))/2 - v(vcm))'
rservo_cm servo_cm hold_cm 1g noisy=0
cservo_cm hold_cm 0 160u
rhold_cm xamp.cmfb hold_cm 1g noisy=0

* pair a holds with d = 0, pair b tracks the outputs
xcaps tap tan tbp tbn bsap bfap bsan bfan bsbp outp bsbn outn 0 cap_pairs
xsasp tap sumn on off vdda 0 mdac_tg
xsasn tan sump on off vdda 0 mdac_tg
xsaofp bfap outp on off vdda 0 mdac_tg
xsaofn bfan outn on off vdda 0 mdac_tg
xsarmp bsap vcm on off vdda 0 mdac_tg
xsarmn bsan vcm on off vdda 0 mdac_tg
xsatp tap vcm off on vdda 0 mdac_tgt
xsatn tan vcm off on vdda 0 mdac_tgt
xsbtp tbp vcm on off vdda 0 mdac_tgt
xsbtn tbn vcm on off vdda 0 mdac_tgt
xsbosp bsbp outp on off vdda 0 mdac_tg
xsbosn bsbn outn on off vdda 0 mdac_tg
xsbsp tbp sumn off on vdda 0 mdac_tg
xsbsn tbn sump off on vdda 0 mdac_tg
* estimated wire loads of the mdac switches
cw_sump sump 0 10f
cw_sumn sumn 0 10f
cw_outp outp 0 30f
cw_outn outn 0 30f

.control
op
let out_cm = (v(ampp) + v(ampn))/2 - v(vcm)
let out_diff = v(ampp) - v(ampn)
if abs(out_cm) > 10m
  echo "Error: the output common mode is more than 10 mV from vcm"
end
if abs(out_diff) > 20m
  echo "Error: the outputs are more than 20 mV apart at the common mode"
end
ac lin 1 10 10
let gain = (v(ampp) - v(ampn))/(v(sump) - v(sumn))
let gain_abs = mag(gain)
let gain_real = real(gain)
echo "gain = $&gain_abs"
echo "gain_real = $&gain_real"

* the feedback factor is read where the capacitors, not the leakage of the summing nodes, set it
ac lin 1 100k 100k
let beta = (v(sumn) - v(sump))/(v(outp) - v(outn))
let beta_abs = mag(beta)
let beta_real = real(beta)
echo "feedback_factor = $&beta_abs"
echo "feedback_real = $&beta_real"

.endc
.end
"""


@dataclass(frozen=True)
class Gain:
    gain: float
    feedback_factor: float


def read_gain(log):
    found = spice.figures(log, ["gain", "gain_real", "feedback_factor", "feedback_real"], "gain")
    if found["gain_real"] <= 0 or found["feedback_real"] <= 0:
        raise SimulationError("gain: the loop is not negative feedback")
    if not 0.1 < found["feedback_factor"] < 0.5 or found["gain"] < 10:
        raise SimulationError(f"gain: gain {found['gain']:g}, feedback factor {found['feedback_factor']:g}")
    return Gain(found["gain"], found["feedback_factor"])


# sample, first hold from the opamp off and second hold

@dataclass(frozen=True)
class HoldCase:
    vin: float
    first_digit: int
    second_digit: int
    high_swap: int
    low_swap: int


# the first case holds a residue of zero after power-on and then steps the output by +0.6 V, the third
# steps it by -0.6 V from the same first hold, and the second steps it by +0.6 V at power-on and leaves it
# in place. A digit is forced as in the residue bench, by swapping the references of one comparator, so the
# real comparators still decide it
HOLD_CASES = (HoldCase(0.3, 1, -1, 0, 1), HoldCase(0.0, -1, 1, 0, 1), HoldCase(0.3, 1, 1, 1, 0))

CURVE_NS = (10, 20, 30, 40)

# the clock edge that ends the sample phase; the first phase 2 before it is the sample phase
SAMPLE_END = 5e-9
END_TIME = SAMPLE_END + 100e-9 + 3e-9
MAX_STEP = 0.1e-9


def hold_deck(header, netlist, case, code, waveform="hold.dat"):
    edge = SAMPLE_END * 1e9
    curve = []
    for hold in (1, 2):
        for offset in CURVE_NS:
            curve.append(f"let at = hold{hold} + {offset}n")
            curve.append(f"meas tran out{hold}_{offset}ns find out at=$&at")
        curve.append(f"meas tran out{hold}_sample find out at=$&sample{hold}")
    curve = "\n".join(curve)
    return f"""hold: sample, first hold from the opamp off and second hold, residue stage of the core
* vin {case.vin:g} V, digits {case.first_digit:+d} and {case.second_digit:+d}
.option klu noopiter
{includes(header, netlist, "cells/adc_core.sp")}
{trim_pins(code)}

* supplies and references
vdda vdda 0 {{vdd}}
vrefp refp_src 0 1.2
vrefn refn_src 0 0.6
vvcm vcm_src 0 0.9
rrefp refp_src refp 50
rrefn refn_src refn 50
rvcm vcm_src vcm 50
xdrefp refp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2
xdrefn refn 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2
xdvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=2

* comparator references
vchp chp_src 0 {1.2 - 0.6 * case.high_swap:g}
vchn chn_src 0 {0.6 + 0.6 * case.high_swap:g}
vclp clp_src 0 {0.6 + 0.6 * case.low_swap:g}
vcln cln_src 0 {1.2 - 0.6 * case.low_swap:g}
rchp chp_src crefh_p 50
rchn chn_src crefh_n 50
rclp clp_src crefl_p 50
rcln cln_src crefl_n 50
xdchp crefh_p 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdchn crefh_n 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdclp crefl_p 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdcln crefl_n 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* input
vinp inp_src 0 {0.9 + case.vin / 2:.6f}
vinn inn_src 0 {0.9 - case.vin / 2:.6f}
rinp inp_src inp 50
rinn inn_src inn 50

* the operating point stands for the end of the bias lead: the bias generator and the opamp bias are on
* (bias_en), the clock runs in phase 2, pair a tracks the input and pair b is reset while the opamp is off.
* the switch block's own BIAS_EN (switch_en) is low there, which puts its latches in the state that a lead
* leaves, and rises right after, so its residue-mode latch takes SAMPLE_IN in this phase 2 as in the sample
* phase. the clock edge that ends the sample phase follows, and AMP_EN 0.3 ns after that edge
vclk clk_src 0 pulse(0 {{vdd}} {edge:g}n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vbias bias_c 0 {{vdd}}
vswitch switch_c 0 pwl(0 0 0.3n 0 0.5n {{vdd}})
vclken clk_en_c 0 {{vdd}}
vsmp sample_c 0 0
vamp amp_c 0 pwl(0 0 {edge + 0.3:g}n 0 {edge + 0.5:g}n {{vdd}})
vtest test_bias 0 0
vibt ibias_test 0 0.9
cw_bias bias_c 0 20f
cw_switch switch_c 0 20f
cw_amp amp_c 0 20f
cw_clk clk_en_c 0 20f
cw_smp sample_c 0 20f

* the residue stage as in the core
xbbias bias_c bias_en bias_enb vdda 0 adc_core_buf
xbswitch switch_c switch_en switch_enb vdda 0 adc_core_buf
xbamp amp_c amp_en amp_enb vdda 0 adc_core_buf
xbclk clk_en_c clk_en clk_enb vdda 0 adc_core_buf
xbsmp sample_c sample_in sample_inb vdda 0 adc_core_buf
xbias bias_en test_bias trim3 trim2 trim1 trim0 ibias_test ibias vdda 0 bias_gen
xclock clk clk_en p1 p1b p2 p2b p1e p1eb p2e p2eb cka ckb ct ctb ce ceb vdda 0 clockgen
xamp sump sumn voutp voutn vcm ibias bias_en amp_en amp_enb p1 p1b p2 p2b vdda 0 opamp
xcaps tap tan tbp tbn bsap bfap bsan bfan bsbp voutp bsbn voutn 0 cap_pairs
xswitch inp inn voutp voutn sump sumn refp refn vcm
+ tap tan tbp tbn bsap bfap bsan bfan bsbp bsbn cmpinp cmpinn
+ chp chn clp cln hi_a lo_a hi_b lo_b sample_in switch_en
+ p1 p1b p2 p2b p1e p1eb p2e p2eb cka ckb vdda 0 mdac_switches
xcmphi cmpinp cmpinn crefh_p crefh_n vcm ct ctb ce ceb chp chn vdda 0 comparator
xcmplo cmpinp cmpinn crefl_p crefl_n vcm ct ctb ce ceb clp cln vdda 0 comparator
cw_ibias ibias 0 30f
cw_chp chp 0 20f
cw_chn chn 0 20f
cw_clp clp 0 20f
cw_cln cln 0 20f
cw_hia hi_a 0 20f
cw_loa lo_a 0 20f
cw_hib hi_b 0 20f
cw_lob lo_b 0 20f

.control
save voutp voutn tap tan tbp tbn bsap bsan bfap bfan bsbp bsbn p1 p2 inp_src inn_src refp refn vdda
+ hi_a lo_a hi_b lo_b xswitch.topa xswitch.topb amp_en
tran 0.05n {END_TIME * 1e9:g}n 0 {MAX_STEP * 1e9:g}n
let supply = v(vdda)[0]
let half = supply/2
let gate_off = supply/10
meas tran hold1 when v(p1)=$&half rise=1
meas tran hold2 when v(p2)=$&half rise=1 td=$&hold1
meas tran sample0 when v(xswitch.topa)=$&gate_off fall=1
meas tran sample1 when v(xswitch.topb)=$&gate_off fall=1 td=$&hold1
meas tran sample2 when v(xswitch.topa)=$&gate_off fall=2

* digits that the controller would read, in the middle of each hold
let at = hold1 + 25n
meas tran first_high find v(hi_a) at=$&at
meas tran first_low find v(lo_a) at=$&at
let at = hold2 + 25n
meas tran second_high find v(hi_b) at=$&at
meas tran second_low find v(lo_b) at=$&at
let first_digit = (first_high gt half) - (first_low gt half)
let second_digit = (second_high gt half) - (second_low gt half)
if first_digit <> {case.first_digit}
  echo "Error: the first digit is $&first_digit, not the forced {case.first_digit}"
end
if second_digit <> {case.second_digit}
  echo "Error: the second digit is $&second_digit, not the forced {case.second_digit}"
end

* each pair's stored differential voltage, its two capacitors taken as equal
let stored_a = ((v(bsap) + v(bfap))/2 - v(tap)) - ((v(bsan) + v(bfan))/2 - v(tan))
let stored_b = ((v(bsbp) + v(voutp))/2 - v(tbp)) - ((v(bsbn) + v(voutn))/2 - v(tbn))
let out = v(voutp) - v(voutn)
let input = v(inp_src) - v(inn_src)
let reference = v(refp) - v(refn)
set wr_singlescale
set wr_vecnames
wrdata {waveform} out v(amp_en) v(p1)
meas tran vin find input at=$&sample0
meas tran v0 find stored_a at=$&sample0
meas tran v1 find stored_b at=$&sample1
meas tran v2 find stored_a at=$&sample2
meas tran vref1 find reference at=$&sample1
meas tran vref2 find reference at=$&sample2
{curve}
let hold1_ns = (sample1 - hold1)*1e9
let hold2_ns = (sample2 - hold2)*1e9
echo "hold1_ns = $&hold1_ns"
echo "hold2_ns = $&hold2_ns"
.endc
.end
"""


@dataclass(frozen=True)
class HoldResult:
    case: HoldCase
    vin: float
    v0: float
    v1: float
    v2: float
    hold1: float
    hold2: float
    curve: dict


def read_hold(log, case):
    names = ["vin", "v0", "v1", "v2", "hold1_ns", "hold2_ns", "vref1", "vref2"]
    curve_names = [f"out{hold}_{offset}ns" for hold in (1, 2) for offset in CURVE_NS]
    curve_names += ["out1_sample", "out2_sample"]
    found = spice.figures(log, names + curve_names, "hold")
    for name in ("v0", "v1", "v2"):
        if abs(found[name]) > 1.0:
            raise SimulationError(f"hold: {name} = {found[name]:g} V is outside the range")
    for name in ("hold1_ns", "hold2_ns"):
        if not 30 < found[name] < 50:
            raise SimulationError(f"hold: {name} = {found[name]:g} ns")
    return HoldResult(case, found["vin"], found["v0"], found["v1"], found["v2"], found["hold1_ns"] * 1e-9,
                      found["hold2_ns"] * 1e-9, {name: found[name] for name in curve_names})
