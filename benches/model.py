"""Real-number model of the front end, with its parameters from block runs at one corner.

The block decks run one after another, one thread each: the comparator alone (threshold,
trim step and delay at three overdrives, and its threshold at 27 C and 1.2 V where the trim
is set), the bias ladder's window taps, the passive array's levels, and the front end's
residue after input and array steps with its droop. A short whole-converter deck times the
transistor loop delay at four clock phases. The model then runs with the controller RTL in
Icarus on the same steps, and on a -1 dBFS 100 Hz sine whose record goes through the
rebuild tool.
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

# Whole-converter steps, each at its own quarter of a clock. rst_n rises while the supply
# ramps, since the reset synchroniser and the power-up hold keep the analog in reset for
# 66 clocks from the first edge after the release, and that is most of the deck's time.
# The first sample after power-up would start the walk refresh once the loop settles, and a
# refresh costs as much as a step to simulate. A move of two LSB, taken as two samples in a
# row, comes first instead, two clocks after park falls, and each later sample follows the
# last within 15 clocks, so that no refresh starts before the deck ends.
RAMP, RELEASE = 0.3e-6, 0.1e-6
MOVE_CLOCK = 69
STEPS = ((79, "up"), (86, "down"), (95, "up"), (102, "down"))
SETTLE = 0.8e-6
RETURN_LEAD = 0.25e-6

# front-end residue deck, reset switches open at OPENED
OPENED = 2.5e-6
INPUT_UP, ARRAY_UP, INPUT_DOWN, ARRAY_DOWN = 3.5e-6, 4.2e-6, 4.9e-6, 5.6e-6
DROOP_FROM, RESIDUE_END = 6.4e-6, 7.6e-6
PLATEAU = 0.2e-6

# Comparator delay decks, underdrive and overdrive at the residue in volts. Deck b is the
# loop delay's own step, from 0.5 to 1.25 LSB at the input, one LSB below the threshold at
# the residue and half an LSB above it.
OVERDRIVES = {"a": (5e-3, 1e-3), "b": (LSB, LSB / 2), "c": (40e-3, 2e-3)}
DELAY_STEP = 20e-9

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

def comparator_deck(vdd, with_delay):
    """comparator.sp's circuit with a control section of its own: the threshold at trim -0,
    +15 and -15, and the delay from three steps through the threshold at trim -0."""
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
        "ibias vdds bias_iref dc 2u",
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
    half = vdd / 2
    lines = [circuit, ".control", "save v(out) v(refp) v(refn)", "op",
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
    if with_delay:
        lines += [f"alter vt{pin} dc = 0" for pin in (4, 3, 2, 1, 0)]
        lines.append("alter vdp dc = $threshold_zero")
        # The operating point takes the step's first level, so that the step can come early.
        for label, (under, over) in OVERDRIVES.items():
            lines += [
                f"alter vst dc = {-under / 2:.6g}",
                f"alter @vst[pulse] = [ {-under / 2:.6g} {over / 2:.6g} {DELAY_STEP:.6g} 1n 1n 10u 20u ]",
                f"tran 0.2n {DELAY_STEP + 400e-9:.6g} 0 0.5n",
                "let edge = 1",
                f"meas tran edge when v(out)={half} rise=1",
                "if edge < 0.5",
                f"  if edge > {DELAY_STEP + 0.5e-9:.6g}",
                f"    let delay = edge - {DELAY_STEP + 0.5e-9:.6g}",
                f'    echo "cmp_delay_{label} = $&delay"',
                "  end",
                "end",
            ]
    lines += [".endc"]
    return "\n".join(lines)


def comparator(name, temp, vdd, with_delay):
    wanted = ["cmp_ref", "cmp_threshold_zero", "cmp_threshold_plus", "cmp_threshold_minus"]
    if with_delay:
        wanted += [f"cmp_delay_{label}" for label in OVERDRIVES]
    body = "\n".join([header(temp, vdd), netlist(), comparator_deck(vdd, with_delay)])
    return simulate(name, body, wanted)


def comparator_timing(values):
    """One pole and a delay through the two small-underdrive steps, then the clipping level
    from the large one: delay = td + tau ln((min(under, limit) + over) / over)."""
    (under_a, over_a), (under_b, over_b), (under_c, over_c) = OVERDRIVES.values()
    delay_a, delay_b, delay_c = (values[f"cmp_delay_{label}"] for label in OVERDRIVES)
    log_a = math.log((under_a + over_a) / over_a)
    log_b = math.log((under_b + over_b) / over_b)
    tau = (delay_a - delay_b) / (log_a - log_b)
    if tau <= 0:
        raise SimulationError(f"comparator: the delay does not fall with overdrive ({delay_a:.3g} s, {delay_b:.3g} s)")
    delay = delay_a - tau * log_a
    limit = None
    if delay_c < delay + tau * math.log((under_c + over_c) / over_c):
        limit = over_c * (math.exp(max(delay_c - delay, 0) / tau) - 1)
    return tau, max(delay, 0.0), limit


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

    # Each tap settles through the string's resistance at that tap. The residue deck's array
    # step arrives at tap 1, so the model adds to each tap only what it takes beyond tap 1.
    slot = {code: index for index, (code, _) in enumerate(slots[:-2])}
    arrival = {}
    for tap in range(1, 16):
        index = slot[128 + tap]
        arrival[tap] = first_order(time, difference, starts[index] + EDGE / 2, settled[index - 1], settled[index],
                                   starts[index + 1])[0]
    settles = [0.0] + [max(arrival[tap] - arrival[1], 0.0) for tap in range(1, 16)]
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
    nodes = ["v(input)", "v(xdut.xfrontend.outn)-v(xdut.xfrontend.outp)"]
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
    time, wave, difference = columns(folder(), "residue", 3)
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
    return parts


# whole converter and model, the same steps

def step_times():
    """(time, direction) of each timed step."""
    return [(FIRST_EDGE + clock * CLOCK + index * CLOCK / 4, direction)
            for index, (clock, direction) in enumerate(STEPS)]


def step_wave():
    """PWL points of the input and the deck's end. The move takes the input from 0.5 LSB
    above the level of code 128 to 0.5 LSB above that of code 130. An up step then goes to
    1.25 LSB above the level, a down step to 0.25 LSB below the next one down, after which
    the input returns to 0.5 LSB above the level ahead of the next up step."""
    move = FIRST_EDGE + MOVE_CLOCK * CLOCK
    base = 2 * LSB
    low, high, down = base + 0.5 * LSB, base + 1.25 * LSB, base - 0.25 * LSB
    steps = step_times()
    points = [(0.0, 0.5 * LSB), (move, 0.5 * LSB), (move + EDGE, low)]
    for (time, direction), following in zip(steps, steps[1:] + [(None, None)]):
        if direction == "up":
            points += [(time, low), (time + EDGE, high)]
        else:
            points += [(time, high), (time + EDGE, down)]
            if following[1] == "up":
                back = time + SETTLE
                if back + RETURN_LEAD > following[0]:
                    raise SimulationError("steps: the input returns too late for the next step")
                points += [(back, down), (back + EDGE, low)]
    return points, steps[-1][0] + SETTLE


def converter_deck():
    points, end = step_wave()
    harness = flattened(ROOT / "benches" / "harness.sp").replace("$ROOT", str(ROOT))
    nodes = ["v(input)", "v(park)", "(v(xdut.xfrontend.outn)-v(xdut.xfrontend.outp))/2"]
    return "\n".join([
        corner_header(), netlist(),
        flattened(ROOT / "spice" / "junco_level.sp"),
        f".param ramp={RAMP} clock_start={FIRST_EDGE} release={RELEASE} mode6=0 mode_time=1",
        ".param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0",
        harness,
        f"vinput input 0 pwl({' '.join(f'{time:.6g} {value:.6g}' for time, value in points)})",
        "binp inp_source 0 v = {vcm} + 0.5*v(input)",
        "binn inn_source 0 v = {vcm} - 0.5*v(input)",
        ".save v(input) v(park) v(xdut.xfrontend.outp) v(xdut.xfrontend.outn)",
        control("converter", nodes, end),
    ])


def windows():
    """End of each step's settling window: the input's next move, or the end of the deck."""
    steps = step_times()
    ends = []
    for (time, direction), following in zip(steps, steps[1:] + [(None, None)]):
        if following[0] is None or direction == "down" and following[1] == "up":
            ends.append(time + SETTLE)
        else:
            ends.append(following[0])
    return ends


def delays(name, time, wave, park, residue_half, park_high):
    """Loop delay of each step, as loopdelay.py times it: from the input's threshold crossing
    to the residue settled within 0.25 LSB of its new level."""
    steps = step_times()
    ends = windows()
    move = FIRST_EDGE + MOVE_CLOCK * CLOCK
    if numpy.interp(move, time, park) > park_high:
        raise SimulationError(f"{name}: the array is still parked at the first move")
    if (park[(time > move) & (time < ends[-1])] > park_high).any():
        raise SimulationError(f"{name}: a refresh fell among the steps")
    found = []
    for index, ((start, direction), window) in enumerate(zip(steps, ends)):
        up = direction == "up"
        threshold = 3 * LSB if up else 2 * LSB
        band = 0.5 * LSB if up else -0.5 * LSB
        crossed = crossing(time, wave, threshold, start - EDGE, window, up, False)
        settled = crossing(time, residue_half, band, start, window, not up, True)
        if crossed is None or settled is None or settled <= crossed:
            raise SimulationError(f"{name}: the {direction} step {index} never settled")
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

    # one simulation at a time, the converter first
    simulate("converter", converter_deck(), [])
    measured = comparator("comparator", corner_temp, corner_vdd, True)
    searched = comparator("comparator_search", SEARCH_TEMP, SEARCH_VDD, False) if searched_apart else measured
    ladder = bias()
    units, taps, settles = array()
    parts = residue()

    offset = measured["cmp_threshold_zero"] - measured["cmp_ref"]
    trim_step = (measured["cmp_threshold_plus"] - measured["cmp_threshold_minus"]) / 30
    tau, delay, limit = comparator_timing(measured)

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
    points, end = step_wave()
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
    if trace.ndim != 2 or trace.shape[0] != 4:
        raise SimulationError("model_steps: trace.txt does not hold time, input, park and residue")
    model_delays = delays("model_steps", trace[0], trace[1], trace[2], trace[3], 0.5)

    time, wave, park, residue_half = columns(folder(), "converter", 4)
    transistor_delays = delays("converter", time, wave, park, residue_half, corner_vdd / 2)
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
    if limit is None:
        print(f"note: the comparator showed no saturation up to {1e3 * OVERDRIVES['c'][0]:.0f} mV of underdrive")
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
