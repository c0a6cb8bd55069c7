"""Real-number model of the front end, with its parameters from block runs at one corner.

The block decks run one after another, one thread each: the front end's residue after
input and array steps with its droop, the comparator alone (threshold, trim step, and delay
on the loop delay's up and down steps shaped as the residue makes them, and its threshold
at 27 C and 1.2 V where the trim is set), the bias ladder's window taps and the passive
array's levels. A short whole-converter deck times the transistor loop delay at the three
code places of the loop-delay bench, two up and two down steps each at four quarter-clock
phases. The model then runs with the controller RTL in Icarus on the same steps, and on a
-1 dBFS 100 Hz sine whose record goes through the rebuild tool.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy

from decks import EDGE, SimulationError, code_drives, columns, flattened, run, without_drives
from junco_level.rebuild import read_samples, rebuild
from junco_level.record import RecordError
from loopdelay import crossing
from trim import SEARCH_TEMP, SEARCH_VDD, header, simulate

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.6 / 128
CLOCK = 125e-9
FIRST_EDGE = 50e-9
MODEL_FILES = ["model/array.sv", "model/residue.sv", "model/comparator.sv", "model/window.sv",
               "model/frontend.sv", "model/model_bench.sv", "rtl/controller.sv", "rtl/clock_gate.sv"]

# Whole-converter steps at the three places of the loop-delay bench, each a lower code and
# the code above it: mid-scale, the string's middle tap and the thermometer boundary. Each
# place takes two up and two down steps, each at its own quarter of a clock, and the
# quarters turn from place to place so that each direction meets all four. rst_n rises
# while the supply ramps, since the reset synchroniser and the power-up hold keep the
# analog in reset for 66 clocks from the first edge after the release.
# The first sample after power-up would start the walk refresh once the loop settles, and
# a refresh costs as much as a step to simulate. The input starts 2.5 LSB below mid-scale
# instead, so that the loop takes two samples in a row after the return, and each later
# sample follows the last within 15 clocks, so that no refresh starts before the deck ends.
# The input jumps to each place from below, the loop takes one sample every three clocks
# and stops on the place's lower code.
PLACES = (128, 136, 143)
PAIRS = 2
RAMP, RELEASE = 0.3e-6, 0.1e-6
START_LEVEL = -2.5
START_CODE = 126
# a few clocks after the power-up walk's two samples, which follow park's fall on clock 67
# by five and eight clocks
FIRST_JUMP = 78
# clocks from a jump's end to a place's first step, from an up step to its down step and
# from one pair to the next
JUMP_SETTLE, UP_TO_DOWN, PAIR_CLOCKS = 6, 8, 18
SETTLE = 0.8e-6
RETURN_LEAD = 0.25e-6

# front-end residue deck, reset switches open at OPENED
OPENED = 2.5e-6
INPUT_UP, ARRAY_UP, INPUT_DOWN, ARRAY_DOWN = 3.5e-6, 4.2e-6, 4.9e-6, 5.6e-6
DROOP_FROM, RESIDUE_END = 6.4e-6, 7.6e-6
PLATEAU = 0.2e-6

# Comparator delay decks. The residue reaches the comparators as the residue deck measures
# it, a delay and then one pole, and the comparator is not one pole and a delay itself: its
# gain stage takes longer to turn on a slow rise than on a step. Decks up and down are the
# loop delay's own steps at the residue, from the levels of 0.5 to 1.25 LSB and of 0.25 to
# -1.25 LSB at the input, each read on the comparator that takes it. Deck clip gives the
# clipping level: the up comparator takes the down step's overdrive from 40 mV below it.
DELAY_LEVELS = {"up": (0.5, 1.25), "down": (0.25, -1.25)}
CLIP_SPAN = 40e-3
DELAY_STEP = 20e-9
# the slowest decision, the clip step at slow_hot, comes 0.38 us after the step; 1 ns steps
# moved the delays by 0.07 ns against 0.5 ns steps
DELAY_SPAN, DELAY_TIME_STEP = 0.6e-6, 1e-9

# the comparator's first stage unclipped, where the large underdrive showed no saturation
NO_LIMIT = 1.0

# Passive array, one code a slot, longer where the whole array or the input moves. A tap
# of the 640 kOhm string settles to 0.25 LSB in up to 23 ns, and 30 ns slots read the
# middle taps 0.2 LSB short.
SLOT, LONG_SLOT = 80e-9, 100e-9
ARRAY_START = 200e-9
ARRAY_INPUT_STEP = 0.1

# The model's record repeats from one period to the next after start-up (three periods at
# typ gave the same SNDR to 0.001 dB), so one period gives the figure.
SINE_FREQUENCY = 100.0
SINE_AMPLITUDE = 0.6 * 10 ** (-1 / 20)
SINE_SKIP = 0.5e-3
SINE_PERIODS = 1
# residue updates while the array settles: 1 ns on the steps, 5 ns on the sine
STEP_RESOLUTION = 1e-9
SINE_RESOLUTION = 5e-9


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def corner_header():
    return Path(os.environ["SIGNOFF_HEADER"]).read_text()


def netlist():
    return f'.include "{os.environ["SIGNOFF_NETLIST"]}"'


def control(name, nodes, end, step="20n", options=""):
    """The transient and its wrdata, one column a node after time."""
    return "\n".join([
        f".tran {step} {end:.6g} {options}".rstrip(),
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(nodes)}",
        "rusage time",
        ".endc",
    ])


# comparator alone

def comparator_deck(vdd, steps=None):
    """comparator.sp's circuit with a control section of its own: the threshold at trim -0,
    +15 and -15, and with steps the delay of the up, down and clip steps at trim -0."""
    circuit = (ROOT / "benches" / "comparator.sp").read_text().split("\n", 1)[1]
    circuit = circuit.split(".control")[0]
    # The window references and the bias current come from the bias block itself, in place
    # of the comparator bench's stand-ins for the ladder's taps and the mirror.
    circuit, count = re.subn(r"(?ms)^\* Window references.*?^Rrefn [^\n]*\n", "\n".join([
        "* window references from the bias block, vrefp and vrefn through 100 Ohm as in the harnesses",
        "vrefp_pad vrefp_pad 0 {vrefp}",
        "rrefp vrefp_pad vrefp 100",
        "crefp vrefp 0 100p",
        "vrefn_pad vrefn_pad 0 {vrefn}",
        "rrefn vrefn_pad vrefn 100",
        "crefn vrefn 0 100p",
        "vmode mode_sel 0 0",
        "* the reference current as the harnesses give it, 2 uA with 20 MOhm across it",
        "ibias vdds bias_iref dc 2u",
        "ribias vdds bias_iref 20meg",
        "vib_ota bias_ib_ota 0 0.5",
        "xbias bias_iref vrefp vrefn mode_sel refp refn ref_dnp ref_dnn bias_ib_ota ib ib_dn vdds 0 bias",
        "cw_refp refp 0 8f",
        "cw_refn refn 0 8f",
        "* the down comparator, which shares the residue and the ladder's taps in the converter",
        "xdn inn inp ref_dnp ref_dnn 0 0 0 0 0 out_dn ib_dn vddc 0 comparator",
        "xldn_dn 0 out_dn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
        "xldp_dn vdds out_dn vdds vdds sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "cw_ref_dnp ref_dnp 0 8f",
        "cw_ref_dnn ref_dnn 0 8f",
        ".param lsb=4.6875m",
        "",
    ]), circuit)
    if count != 1:
        raise SimulationError("comparator: benches/comparator.sp has no window reference block to replace")
    # and both comparators take their bias current from it
    circuit, count = re.subn(r"(?m)^Xbp2 ib .*\n", "", circuit)
    if count != 1:
        raise SimulationError("comparator: benches/comparator.sp has no bias mirror Xbp2 to replace")
    # The residue deck reads the residue at the comparators' inputs, with their load on it, so
    # the step drives the inputs straight, through the residue's own pole.
    pole = steps["pole"] if steps else 1e-9
    circuit, count = re.subn(r"(?ms)^\* residue drive.*?^Rinn [^\n]*\n", "\n".join([
        "* residue drive, vd = 2 (vdp + v(shaped)) around cm, the step shaped as the residue's",
        "Vdp xp cm dc 0",
        f"Vst step 0 dc 0 pulse(0 0 {DELAY_STEP:.6g} 1n 1n 10u 20u)",
        "Rshape step shaped 1k",
        f"Cshape shaped 0 {pole / 1e3:.6g}",
        "Eshape inp xp shaped 0 1",
        "Ein cm inn inp cm 1",
        "",
    ]), circuit)
    if count != 1:
        raise SimulationError("comparator: benches/comparator.sp has no residue drive to replace")
    half = vdd / 2
    lines = [circuit, ".control", "save v(out) v(out_dn) v(refp) v(refn)", "op",
             "let ref = v(refp) - v(refn)", 'echo "cmp_ref = $&ref"']
    for label, sign, magnitude in (("zero", 0, 0), ("plus", 1, 15), ("minus", 0, 15)):
        levels = [sign] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]
        lines += [f"alter vt{pin} dc = {level * vdd}" for pin, level in zip((4, 3, 2, 1, 0), levels)]
        # each sweep finer and narrower than the last, as in comparator.sp
        lines += [
            "dc vdp -20m 30m 0.5m",
            "let coarse = 1",
            f"meas dc coarse when v(out)={half} rise=1",
            "if coarse < 0.5",
            "  let low = coarse - 0.6m",
            "  let high = coarse + 0.6m",
            "  dc vdp $&low $&high 20u",
            "  let middle = 1",
            f"  meas dc middle when v(out)={half} rise=1",
            "  if middle < 0.5",
            "    let low = middle - 25u",
            "    let high = middle + 25u",
            "    dc vdp $&low $&high 1u",
            "    let fine = 1",
            f"    meas dc fine when v(out)={half} rise=1",
            "    if fine < 0.5",
            "      let threshold = 2 * fine",
            f'      echo "cmp_threshold_{label} = $&threshold"',
            f"      set threshold_{label} = $&fine",
            "    end",
            "  end",
            "end",
        ]
    if steps:
        lines += [f"alter vt{pin} dc = 0" for pin in (4, 3, 2, 1, 0)]
        lines.append(f"alter vcm dc = {steps['common']:.6g}")
        # The operating point takes the step's first level, so that the step can come early.
        lines.append("alter vdp dc = 0")
        for label, output in (("up", "out"), ("down", "out_dn"), ("clip", "out")):
            before, after = steps[label]
            lines += [
                f"alter vst dc = {before / 2:.6g}",
                f"alter @vst[pulse] = [ {before / 2:.6g} {after / 2:.6g} {DELAY_STEP:.6g} 1n 1n 10u 20u ]",
                f"tran 0.2n {DELAY_STEP + DELAY_SPAN:.6g} 0 {DELAY_TIME_STEP:.6g}",
                "let edge = 1",
                f"meas tran edge when v({output})={half} rise=1",
                "if edge < 0.5",
                f"  if edge > {DELAY_STEP + 0.5e-9:.6g}",
                f"    let delay = edge - {DELAY_STEP + 0.5e-9:.6g}",
                f'    echo "cmp_delay_{label} = $&delay"',
                "  end",
                "end",
            ]
    lines += [".endc"]
    return "\n".join(lines)


def comparator(name, temp, vdd, steps=None):
    wanted = ["cmp_ref", "cmp_threshold_zero", "cmp_threshold_plus", "cmp_threshold_minus"]
    if steps:
        wanted += [f"cmp_delay_{label}" for label in ("up", "down", "clip")]
    body = "\n".join([header(temp, vdd), netlist(), comparator_deck(vdd, steps)])
    return simulate(name, body, wanted)


def delay_steps(parts, common):
    """The residue's pole and common mode, and the levels of the loop delay's steps at the
    residue, outn - outp, from the residue deck."""
    steps = {"pole": parts["tau_input"], "common": common}
    for label, levels in DELAY_LEVELS.items():
        steps[label] = tuple(parts["gain"] * level * LSB + parts["offset"] for level in levels)
    # the down step's last level, inverted for the up comparator
    steps["clip"] = (-steps["down"][1] - CLIP_SPAN, -steps["down"][1])
    return steps


def bisect(function, low, high, what):
    """The root of an increasing function between low and high."""
    if not function(low) < 0 < function(high):
        raise SimulationError(f"comparator: no {what} between {low:.3g} and {high:.3g}")
    for _ in range(100):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def stage_crossing(under, over, pole, tau):
    """Time from the start of a residue step, a pole from under below the threshold to over
    above it, until the comparator's first stage, a pole of tau, crosses the threshold."""
    def stage(time):
        if math.isclose(tau, pole, rel_tol=1e-9):
            rest = (1 + time / tau) * math.exp(-time / tau)
        else:
            rest = (tau * math.exp(-time / tau) - pole * math.exp(-time / pole)) / (tau - pole)
        return over - (under + over) * rest
    return bisect(stage, 0.0, 100 * (tau + pole), "crossing of the first stage")


def clipped_crossing(under, over, pole, tau, limit):
    """stage_crossing with the first stage's input clipped at limit: the clipped input holds at
    -limit until the residue passes it, and rises as a pole from there."""
    if under <= limit:
        return stage_crossing(under, over, pole, tau)
    held = pole * math.log((under + over) / (limit + over))
    return held + stage_crossing(limit, over, pole, tau)


def comparator_timing(values, steps):
    """The comparator's pole and delay through its up and down steps, then its clipping level
    from the clip step, each step fed to the model's own equations: the residue's pole, then
    the comparator's pole on the clipped difference and its delay. Each delay is timed from
    the start of the residue's move."""
    threshold = values["cmp_threshold_zero"]
    # under and over the threshold, the down comparator on the inverted residue
    up, clip = ((threshold - before, after - threshold) for before, after in (steps["up"], steps["clip"]))
    down = (threshold + steps["down"][0], -steps["down"][1] - threshold)
    if min(*up, *down, *clip) <= 0:
        raise SimulationError("comparator: a delay step does not cross the threshold")
    measured = {label: values[f"cmp_delay_{label}"] for label in ("up", "down", "clip")}
    pole = steps["pole"]
    tau = bisect(lambda tau: stage_crossing(*down, pole, tau) - stage_crossing(*up, pole, tau)
                 - (measured["down"] - measured["up"]), 1e-10, 1e-6, "comparator pole")
    delay = measured["up"] - stage_crossing(*up, pole, tau)
    if delay < 0:
        # A pole alone, then, which errs as much early on one step as late on the other.
        delay = 0.0
        tau = bisect(lambda tau: stage_crossing(*down, pole, tau) + stage_crossing(*up, pole, tau)
                     - measured["down"] - measured["up"], 1e-10, 1e-6, "comparator pole")
    error = max(abs(delay + stage_crossing(*step, pole, tau) - measured[label])
                for label, step in (("up", up), ("down", down)))
    limit = None
    if measured["clip"] < delay + stage_crossing(*clip, pole, tau):
        limit = bisect(lambda limit: delay + clipped_crossing(*clip, pole, tau, limit) - measured["clip"],
                       clip[1], clip[0], "clipping level")
        # the pole and delay hold only where neither loop-delay step is clipped
        if limit < max(up[0], down[0]):
            raise SimulationError(f"comparator: clipping level {1e3 * limit:.3g} mV below the down step's "
                                  f"underdrive of {1e3 * down[0]:.3g} mV")
    return tau, delay, limit, error


# bias ladder

def bias():
    body = "\n".join([
        corner_header(), netlist(),
        "vsupply vdd 0 {vdd}",
        "vrefp_source vrefp 0 {vrefp}",
        "vrefn_source vrefn 0 {vrefn}",
        "iref_source vdd iref dc 2u",
        "vmode mode_sel 0 0",
        "* bias outputs into the diodes of their loads, held here",
        "vib_ota ib_ota 0 0.5",
        "vib_cmp1 ib_cmp1 0 0.5",
        "vib_cmp2 ib_cmp2 0 0.5",
        "xbias iref vrefp vrefn mode_sel ref_upp ref_upn ref_dnp ref_dnn ib_ota ib_cmp1 ib_cmp2 vdd 0 bias",
        ".control",
        "op",
        "let up8 = v(ref_upp) - v(ref_upn)",
        "let dn8 = v(ref_dnp) - v(ref_dnn)",
        'echo "bias_up8 = $&up8"',
        'echo "bias_dn8 = $&dn8"',
        f"alter vmode dc = {os.environ['SIGNOFF_VDD']}",
        "op",
        "let up6 = v(ref_upp) - v(ref_upn)",
        "let dn6 = v(ref_dnp) - v(ref_dnn)",
        'echo "bias_up6 = $&up6"',
        'echo "bias_dn6 = $&dn6"',
        ".endc",
    ])
    return simulate("bias", body, ["bias_up8", "bias_dn8", "bias_up6", "bias_dn6"])


# passive array

def array_slots():
    """(code, length) of the array deck's slots. The codes climb one unit or one tap at a
    time: each thermometer count at tap 0 up to mid-scale, each tap at mid-scale, the rest of
    the counts, then mid-scale again, and mid-scale with the input stepped."""
    codes = [16 * count for count in range(9)] + [128 + tap for tap in range(1, 16)]
    codes += [16 * count for count in range(9, 16)]
    return [(code, SLOT) for code in codes] + [(128, LONG_SLOT), (128, LONG_SLOT)]


def array():
    vdd = float(os.environ["SIGNOFF_VDD"])
    slots = array_slots()
    starts = ARRAY_START + numpy.cumsum([0.0] + [length for _, length in slots])
    schedule = [(0.0, slots[0][0])] + [(start, code) for start, (code, _) in zip(starts, slots)]
    stepped, end = starts[-2], starts[-1]
    body = "\n".join([
        corner_header(), netlist(),
        flattened(ROOT / "spice" / "cdac.sp"),
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vrefp vrefp_pad 0 {vrefp}",
        "* references through the 100 Ohm that the datasheet allows",
        "rrefp vrefp_pad vrefp 100",
        "vrefn vrefn_pad 0 {vrefn}",
        "rrefn vrefn_pad vrefn 100",
        "vvcm vcm_pad 0 {vcm}",
        "rvcm vcm_pad vcm 20",
        "* input through 1 kOhm, stepped in the last slot",
        f"vinput input 0 pwl(0 0 {stepped:.6g} 0 {stepped + EDGE:.6g} {ARRAY_INPUT_STEP})",
        "binp vinp_source 0 v = {vcm} + 0.5*v(input)",
        "binn vinn_source 0 v = {vcm} - 0.5*v(input)",
        "rinp vinp_source vinp 1k",
        "rinn vinn_source vinn 1k",
        "* amplifier outputs held at vcm, the summing nodes at vcm until 100 ns",
        "routp outp vcm_pad 100",
        "routn outn vcm_pad 100",
        "vhold hold 0 pwl(0 {vdd} 100n {vdd} 101n 0)",
        "xholdp sump hold vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xholdn sumn hold vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "vpark park 0 pwl(0 {vdd} 150n {vdd} 151n 0)",
        *code_drives(schedule, vdd),
        "xdut vinp vinn sump sumn outp outn vrefp vrefn vcm",
        "+ " + " ".join(f"therm{unit}" for unit in range(15)),
        "+ " + " ".join(f"fine{tap}" for tap in range(16)),
        "+ park vdd vss cdac",
        ".save v(sump) v(sumn)",
        control("array", ["v(sump)-v(sumn)"], end, "0.1n", "0 2n"),
    ])
    simulate("array", body, [])
    time, difference = columns(folder(), "array", 2)
    settled = [numpy.interp(start - 2e-9, time, difference) for start in starts[1:]]
    # sump - sumn = k (vin - level), with k from the input step at mid-scale
    scale = (settled[-1] - settled[-2]) / ARRAY_INPUT_STEP
    if scale <= 0:
        raise SimulationError("array: the input step does not move the summing nodes")
    middle = settled[-2]
    level = {code: -(value - middle) / scale for (code, _), value in zip(slots[:-2], settled[:-2])}
    units = [level[16 * (count + 1)] - level[16 * count] for count in range(15)]
    taps = [level[128 + tap] - level[128] for tap in range(16)]

    # Each tap settles through the string's resistance at that tap, and a unit, like tap 0,
    # settles through the references at once. The residue deck's array steps arrive at tap 1
    # and at tap 0, and the model's array delay is their mean, so each part adds what it
    # takes beyond that mean, a unit as tap 0. Where a unit and a tap far along the string
    # move together, at a thermometer boundary, the unit arrives first.
    slot = {code: index for index, (code, _) in enumerate(slots[:-2])}

    def arrival(index):
        return first_order(time, difference, starts[index] + EDGE / 2, settled[index - 1], settled[index],
                           starts[index + 1])[0]

    # unit steps at tap 0 that move the array, leaving out the one that also moves the tap
    # from 15 to 0
    moved = [slot[16 * count] for count in range(1, 16) if count != 9 and units[count - 1] > 8 * LSB]
    if not moved:
        raise SimulationError("array: no unit step moves the array")
    reference = float(numpy.median([arrival(index) for index in moved]))
    middle = (arrival(slot[129]) + reference) / 2
    settles = [reference - middle] + [arrival(slot[128 + tap]) - middle for tap in range(1, 16)]
    return units, taps, settles


# front-end residue

def residue_deck():
    vdd = float(os.environ["SIGNOFF_VDD"])
    harness = flattened(ROOT / "benches" / "static_harness.sp")
    # the code drives of the harness give way to a code that steps
    harness = without_drives(harness, r"therm\d+|fine\d+")
    schedule = [(0.0, 128), (ARRAY_UP, 129), (ARRAY_DOWN, 128)]
    low, high, down = 0.5 * LSB, 1.25 * LSB, -0.25 * LSB
    wave = [(0, 0), (1e-6, low), (INPUT_UP, low), (INPUT_UP + EDGE, high),
            (INPUT_DOWN, high), (INPUT_DOWN + EDGE, down)]
    nodes = ["v(input)", "v(xdut.xfrontend.outn)-v(xdut.xfrontend.outp)",
             "(v(xdut.xfrontend.outn)+v(xdut.xfrontend.outp))/2"]
    return "\n".join([
        corner_header(), netlist(),
        flattened(ROOT / "spice" / "junco_level.sp"),
        f".param code=128 mode6=0 opened={OPENED}",
        ".param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0",
        harness,
        *code_drives(schedule, vdd, "1k"),
        f"vinput input 0 pwl({' '.join(f'{time:.6g} {value:.6g}' for time, value in wave)})",
        ".save v(input) v(xdut.xfrontend.outp) v(xdut.xfrontend.outn)",
        "* from zero charge with the supply ramp, as the threshold decks start",
        control("residue", nodes, RESIDUE_END, "10n", "0 20n uic"),
    ])


def plateau(time, wave, before):
    inside = (time > before - PLATEAU) & (time < before - 10e-9)
    if not inside.any():
        raise SimulationError("residue: no points before an event")
    return float(wave[inside].mean())


def first_order(time, wave, start, before, after, end):
    """Pole and delay of a step from its 25% and 75% crossings."""
    rising = after > before
    times = []
    for fraction in (0.25, 0.75):
        passed = crossing(time, wave, before + fraction * (after - before), start, end, rising, False)
        if passed is None:
            raise SimulationError(f"residue: the step at {start * 1e6:.3g} us never reached {fraction:.0%}")
        times.append(passed - start)
    tau = (times[1] - times[0]) / math.log(3)
    return tau, times[0] - tau * math.log(4 / 3)


def residue():
    simulate("residue", residue_deck(), [])
    time, wave, difference, common = columns(folder(), "residue", 4)
    levels = [plateau(time, difference, moment) for moment in (INPUT_UP, ARRAY_UP, INPUT_DOWN, ARRAY_DOWN)]
    levels.append(plateau(time, difference, DROOP_FROM))
    inputs = [plateau(time, wave, moment) for moment in (INPUT_UP, ARRAY_UP, ARRAY_DOWN)]
    gain_up = (levels[1] - levels[0]) / (inputs[1] - inputs[0])
    gain_down = (levels[3] - levels[2]) / (inputs[2] - inputs[1])
    gain = (gain_up + gain_down) / 2
    offset = levels[0] - gain * inputs[0]
    fits = {
        "input": [first_order(time, difference, INPUT_UP + EDGE / 2, levels[0], levels[1], ARRAY_UP),
                  first_order(time, difference, INPUT_DOWN + EDGE / 2, levels[2], levels[3], ARRAY_DOWN)],
        "array": [first_order(time, difference, ARRAY_UP + EDGE / 2, levels[1], levels[2], INPUT_DOWN),
                  first_order(time, difference, ARRAY_DOWN + EDGE / 2, levels[3], levels[4], DROOP_FROM)],
    }
    idle = time >= DROOP_FROM
    droop = numpy.polyfit(time[idle], difference[idle], 1)[0]
    parts = {"gain": gain, "offset": offset, "droop": droop}
    for path, (up, down) in fits.items():
        parts[f"tau_{path}"] = (up[0] + down[0]) / 2
        parts[f"delay_{path}"] = max((up[1] + down[1]) / 2, 0.0)
    # the outputs' common mode, which the comparators' inputs sit at
    return parts, plateau(time, common, INPUT_UP)


# whole converter and model, the same steps

def schedule():
    """The input's PWL points, the timed steps and the deck's end. Each step is a dict of its
    time, direction, codes before and after, and the end of its window. The input sits 0.5
    LSB above a place's lower code, an up step goes to 1.25 LSB above it and a down step to
    0.25 LSB below it, after which the input returns ahead of the next up step."""
    points = [(0.0, START_LEVEL * LSB)]
    steps = []
    code = START_CODE
    jump = FIRST_EDGE + FIRST_JUMP * CLOCK
    for index, place in enumerate(PLACES):
        low, high, down = ((place - 128 + level) * LSB for level in (0.5, 1.25, -0.25))
        points += [(jump, points[-1][1]), (jump + EDGE, low)]
        clock = math.ceil((jump - FIRST_EDGE) / CLOCK) + 3 * (place - code) + JUMP_SETTLE
        for pair in range(PAIRS):
            quarter = index + 2 * pair
            up = FIRST_EDGE + clock * CLOCK + quarter % 4 * CLOCK / 4
            down_time = FIRST_EDGE + (clock + UP_TO_DOWN) * CLOCK + (quarter + 1) % 4 * CLOCK / 4
            back = down_time + SETTLE
            steps.append(dict(time=up, direction="up", before=place, after=place + 1, window=down_time))
            steps.append(dict(time=down_time, direction="down", before=place + 1, after=place, window=back))
            points += [(up, low), (up + EDGE, high), (down_time, high), (down_time + EDGE, down)]
            clock += PAIR_CLOCKS
            if pair + 1 < PAIRS:
                following = FIRST_EDGE + clock * CLOCK + (quarter + 2) % 4 * CLOCK / 4
                if back + RETURN_LEAD > following:
                    raise SimulationError("steps: the input returns too late for the next step")
                points += [(back, down), (back + EDGE, low)]
        jump, code = back, place
    return points, steps, back


def converter_deck():
    points, _, end = schedule()
    vdd = float(os.environ["SIGNOFF_VDD"])
    harness = flattened(ROOT / "benches" / "harness.sp").replace("$ROOT", str(ROOT))
    drives = [f"therm{unit}" for unit in range(15)] + [f"fine{tap}" for tap in range(16)]
    # the code that the array shows, from its drives
    shown = " + ".join([f"16*v(therm{unit})" for unit in range(15)] + [f"{tap}*v(fine{tap})" for tap in range(1, 16)])
    nodes = ["v(input)", "v(park)", "(v(xdut.xfrontend.outn)-v(xdut.xfrontend.outp))/2", f"({shown})/{vdd}"]
    return "\n".join([
        corner_header(), netlist(),
        flattened(ROOT / "spice" / "junco_level.sp"),
        f".param ramp={RAMP} clock_start={FIRST_EDGE} release={RELEASE} mode6=0 mode_time=1",
        ".param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0",
        harness,
        f"vinput input 0 pwl({' '.join(f'{time:.6g} {value:.6g}' for time, value in points)})",
        "binp inp_source 0 v = {vcm} + 0.5*v(input)",
        "binn inn_source 0 v = {vcm} - 0.5*v(input)",
        ".save v(input) v(park) v(xdut.xfrontend.outp) v(xdut.xfrontend.outn) " + " ".join(f"v({pin})" for pin in drives),
        control("converter", nodes, end),
    ])


def held(time, values, moment):
    """The last value at or before moment."""
    return values[max(numpy.searchsorted(time, moment, side="right") - 1, 0)]


def delays(name, time, wave, park, residue_half, code, park_high):
    """Loop delay of each step, as loopdelay.py times it: from the input's threshold crossing
    to the residue settled within 0.25 LSB of its new level. Each step must move the array
    between the codes of its place, and no refresh may fall among the steps."""
    _, steps, end = schedule()
    move = FIRST_EDGE + FIRST_JUMP * CLOCK
    if numpy.interp(move, time, park) > park_high:
        raise SimulationError(f"{name}: the array is still parked at the first move")
    if (park[(time > move) & (time < end)] > park_high).any():
        raise SimulationError(f"{name}: a refresh fell among the steps")
    found = []
    for index, step in enumerate(steps):
        up = step["direction"] == "up"
        start, window = step["time"], step["window"]
        codes = (round(held(time, code, start - EDGE)), round(held(time, code, window - EDGE)))
        if codes != (step["before"], step["after"]):
            raise SimulationError(f"{name}: the {step['direction']} step {index} went from code {codes[0]} to "
                                  f"{codes[1]}, not {step['before']} to {step['after']}")
        # the up threshold lies one LSB above the lower code, the down one on it
        threshold = (min(step["before"], step["after"]) - 128 + (1 if up else 0)) * LSB
        band = 0.5 * LSB if up else -0.5 * LSB
        crossed = crossing(time, wave, threshold, start - EDGE, window, up, False)
        settled = crossing(time, residue_half, band, start, window, not up, True)
        if crossed is None or settled is None or settled <= crossed:
            raise SimulationError(f"{name}: the {step['direction']} step {index} never settled")
        found.append(settled - crossed)
    return found


def compile_model():
    target = folder() / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *MODEL_FILES], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode or not target.exists():
        raise SimulationError(f"model: iverilog failed: {(done.stderr or done.stdout).strip()}")
    return target


def simulate_model(name, program, arguments, expected):
    """One run of the model; every block parameter it was given must come back in its log."""
    command = ["vvp", "-n", str(program), *arguments]
    done = subprocess.run(command, cwd=folder(), capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder() / f"{name}.log").write_text(f"{' '.join(command)}\n{log}")
    if done.returncode or "model stopped" not in log:
        raise SimulationError(f"{name}: the model failed: {log.strip().splitlines()[-1] if log.strip() else 'no output'}")
    echoed = dict(re.findall(r"(?m)^parameter (\w+) = (\S+)$", log))
    for key, value in expected.items():
        if key not in echoed or not math.isclose(float(echoed[key]), value, rel_tol=1e-4, abs_tol=1e-15):
            raise SimulationError(f"{name}: the model did not take {key} = {value:.6g}; see {name}.log")


def trim_code(offset, step):
    """The trim, in units with positive raising the threshold, that best cancels offset."""
    return max(-15, min(15, round(-offset / step)))


def main():
    corner_temp, corner_vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    searched_apart = (corner_temp, corner_vdd) != (SEARCH_TEMP, SEARCH_VDD)

    # one simulation at a time, the converter first, and the residue before the comparator,
    # whose steps it shapes
    simulate("converter", converter_deck(), [])
    parts, common = residue()
    steps = delay_steps(parts, common)
    measured = comparator("comparator", corner_temp, corner_vdd, steps)
    searched = comparator("comparator_search", SEARCH_TEMP, SEARCH_VDD) if searched_apart else measured
    ladder = bias()
    units, taps, settles = array()

    offset = measured["cmp_threshold_zero"] - measured["cmp_ref"]
    trim_step = (measured["cmp_threshold_plus"] - measured["cmp_threshold_minus"]) / 30
    tau, delay, limit, fit_error = comparator_timing(measured, steps)

    # The trim is set where production sets it, on the threshold seen at the input: the
    # comparator's offset less, for the up comparator, or plus, for the down one, the
    # residue's offset from the reset switches, taken at the corner.
    search_offset = searched["cmp_threshold_zero"] - searched["cmp_ref"]
    search_step = (searched["cmp_threshold_plus"] - searched["cmp_threshold_minus"]) / 30
    trim_up = trim_code(search_offset - parts["offset"], search_step)
    trim_down = trim_code(search_offset + parts["offset"], search_step)

    parameters = {f"array_unit{unit}": value for unit, value in enumerate(units)}
    parameters |= {f"array_fine{tap}": value for tap, value in enumerate(taps)}
    parameters |= {f"array_settle{tap}": value for tap, value in enumerate(settles)}
    parameters |= {f"residue_{key}": value for key, value in parts.items()}
    for side in ("up", "dn"):
        parameters |= {f"comparator_{side}_offset": offset, f"comparator_{side}_trim_step": trim_step,
                       f"comparator_{side}_tau": tau, f"comparator_{side}_delay": delay,
                       f"comparator_{side}_limit": NO_LIMIT if limit is None else limit}
    parameters |= {"window_reference8_up": ladder["bias_up8"], "window_reference8_dn": ladder["bias_dn8"],
                   "window_reference6_up": ladder["bias_up6"], "window_reference6_dn": ladder["bias_dn6"]}
    arguments = [f"+{key}={value:.9g}" for key, value in parameters.items()]
    arguments += [f"+release={RELEASE}", f"+clock_start={FIRST_EDGE + 0.5e-9}"]
    expected = {key: float(f"{value:.9g}") for key, value in parameters.items()}
    program = compile_model()

    # model on the converter's steps
    points, _, end = schedule()
    (folder() / "steps.txt").write_text("".join(f"{time:.9g} {value:.9g}\n" for time, value in points))
    # the converter deck holds every trim pin low
    simulate_model("model_steps", program, arguments + ["+trim_up=0", "+trim_dn=0", "+input=steps.txt",
                                                        "+trace=trace.txt", "+input_step=20e-9",
                                                        f"+residue_step={STEP_RESOLUTION}", f"+stop={end}"],
                   expected)
    try:
        trace = numpy.loadtxt(folder() / "trace.txt", comments="#").T
    except (OSError, ValueError) as error:
        raise SimulationError(f"model_steps: cannot read trace.txt: {error}") from None
    if trace.ndim != 2 or trace.shape[0] != 5:
        raise SimulationError("model_steps: trace.txt does not hold time, input, park, residue and code")
    model_delays = delays("model_steps", *trace, 0.5)

    transistor_delays = delays("converter", *columns(folder(), "converter", 5), corner_vdd / 2)
    errors = [100 * abs(model - transistor) / transistor for model, transistor in zip(model_delays, transistor_delays)]
    worst = max(range(len(errors)), key=errors.__getitem__)

    # model on the sine
    stop = SINE_SKIP + SINE_PERIODS / SINE_FREQUENCY + 1e-3
    simulate_model("model_sine", program, arguments + [f"+trim_up={trim_up}", f"+trim_dn={trim_down}",
                                                       f"+sine_amplitude={SINE_AMPLITUDE:.9g}",
                                                       f"+sine_frequency={SINE_FREQUENCY}", "+input_step=100e-9",
                                                       f"+residue_step={SINE_RESOLUTION}", "+residue_idle_step=1e-6",
                                                       "+record=record.txt", f"+stop={stop}"], expected)
    try:
        samples = read_samples(folder() / "record.txt")
        result = rebuild(samples, 8, SINE_FREQUENCY, SINE_PERIODS, SINE_SKIP)
    except RecordError as error:
        raise SimulationError(f"rebuild: {error}") from None

    print("note: block parameters from transistor runs at this corner")
    print(f"comparator_offset_mv = {1e3 * offset:.4f}")
    print(f"comparator_trim_step_mv = {1e3 * trim_step:.4f}")
    print(f"comparator_tau_ns = {1e9 * tau:.2f}")
    print(f"comparator_delay_ns = {1e9 * delay:.2f}")
    print(f"comparator_step_error_ns = {1e9 * fit_error:.2f}")
    if limit is None:
        print(f"note: the comparator showed no saturation up to {1e3 * CLIP_SPAN:.0f} mV of underdrive")
    else:
        print(f"comparator_limit_mv = {1e3 * limit:.3f}")
    print(f"trim_up_code = {trim_up}")
    print(f"trim_dn_code = {trim_down}")
    print(f"window_reference8_mv = {1e3 * ladder['bias_up8']:.4f}")
    print(f"residue_gain = {parts['gain']:.4f}")
    print(f"residue_offset_mv = {1e3 * parts['offset']:.4f}")
    print(f"residue_tau_input_ns = {1e9 * parts['tau_input']:.2f}")
    print(f"residue_delay_input_ns = {1e9 * parts['delay_input']:.2f}")
    print(f"residue_tau_array_ns = {1e9 * parts['tau_array']:.2f}")
    print(f"residue_delay_array_ns = {1e9 * parts['delay_array']:.2f}")
    print(f"residue_droop_lsb = {parts['droop'] * 200e-6 / parts['gain'] / LSB:.5f}")
    print(f"array_unit_min_lsb = {min(units) / LSB:.4f}")
    print(f"array_unit_max_lsb = {max(units) / LSB:.4f}")
    print(f"array_fine_step_min_lsb = {min(numpy.diff(taps)) / LSB:.4f}")
    print(f"array_fine_step_max_lsb = {max(numpy.diff(taps)) / LSB:.4f}")
    print(f"array_settle_max_ns = {1e9 * max(settles):.2f}")
    print(f"array_settle_reference_ns = {1e9 * settles[0]:.2f}")
    for index, step in enumerate(schedule()[1]):
        print(f"note: step {index} {step['direction']} from code {step['before']} to {step['after']}")
    print("note: loop_delay_transistor figures from the whole converter on transistors")
    for index, value in enumerate(transistor_delays):
        print(f"loop_delay_transistor_step{index}_us = {1e6 * value:.4f}")
    print(f"loop_delay_transistor_us = {1e6 * max(transistor_delays):.4f}")
    print("note: the figures below come from the real-number model")
    for index, value in enumerate(model_delays):
        print(f"loop_delay_model_step{index}_us = {1e6 * value:.4f}")
    print(f"loop_delay_model_us = {1e6 * max(model_delays):.4f}")
    print(f"loop_delay_error_pct = {errors[worst]:.2f}")
    print(f"loop_delay_error_step = {worst}")
    print(f"sine_samples = {result.samples}")
    print(f"sine_amplitude_mv = {1e3 * result.amplitude:.3f}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    return 0


def checked():
    try:
        return main()
    except OSError as error:
        raise SimulationError(f"a tool could not run: {error}") from None


if __name__ == "__main__":
    run(checked)
