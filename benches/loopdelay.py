"""Loop delay over eight clock phases, both directions and both modes, for one corner.

Two decks run side by side, one thread each. The 6-bit deck steps the input up and back
down at eight phases across one clock, then changes to 8-bit mode through a refresh and
takes one 8-bit step. The 8-bit deck steps at eight phases too, then idles until the
periodic refresh is armed and takes one more step, whose sample starts that refresh.
"""

import math
import os
import subprocess
from pathlib import Path

import numpy

from decks import SimulationError, check, columns, flattened, run, without_drives

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.6 / 128
CLOCK = 125e-9
FIRST_EDGE = 50e-9
PHASES = 8
# pairs of steps begin after the power-up refresh and the walk refresh 16 clocks after it
FIRST_PAIR = 15e-6
PAIR = 5e-6
DOWN_AFTER = 2.5e-6
RETURN_AFTER = 4.5e-6
RETURN_TIME = 0.4e-6
# the periodic refresh is armed 150 us after the walk refresh ends (near 13.3 us)
REFRESH_STEP = 170e-6
# after the 6-bit steps the input moves back inside the 8-bit window, then the mode changes
MOVE_IN = 55.5e-6
MODE_CHANGE = 57e-6
MODE_STEP = 60e-6
EDGE = 1e-9
# The harness's guard, a breakpoint 1 ns before every clock edge, costs 12 time points a
# clock even where nothing moves. The 8-bit deck idles from its last return until the
# refresh step, where no step across a clock edge is rejected, so its guard stops there
# (6 points a clock) and starts again ahead of the step.
GUARD_OFF = 57e-6
GUARD_ON = REFRESH_STEP - 2e-6


def step_times(bits):
    """(time, direction) of every step of one deck, with the threshold it crosses."""
    lsb = LSB * (1 if bits == 8 else 4)
    steps = []
    for phase in range(PHASES):
        start = FIRST_PAIR + FIRST_EDGE + phase * (PAIR + CLOCK / PHASES)
        steps.append((start, "up", phase))
        steps.append((start + DOWN_AFTER, "down", phase))
    return lsb, steps


def input_wave(bits):
    """PWL points of the differential input, in volts, with the single 8-bit step that
    follows the sweep."""
    lsb, steps = step_times(bits)
    low, high, down = 0.5 * lsb, 1.25 * lsb, -0.25 * lsb
    points = [(0, low)]
    for time, direction, _ in steps:
        if direction == "up":
            points += [(time, low), (time + EDGE, high)]
        else:
            points += [(time, high), (time + EDGE, down)]
            back = time - DOWN_AFTER + RETURN_AFTER
            points += [(back, down), (back + RETURN_TIME, low)]
    if bits == 6:
        points += [(MOVE_IN, low), (MOVE_IN + RETURN_TIME, 0.5 * LSB)]
    single = single_step(bits)
    return points + [(single, 0.5 * LSB), (single + EDGE, 1.25 * LSB)]


def single_step(bits):
    return MODE_STEP if bits == 6 else REFRESH_STEP


def idle_guard():
    """The clock guard of harness.sp with no corners in the 8-bit deck's idle stretch."""
    first = FIRST_EDGE - 0.5e-9
    corners = int((GUARD_OFF - first) / (CLOCK / 2)) + 1
    points = " ".join(f"{first + index * CLOCK / 2:.10g} {index % 2}" for index in range(corners + 1))
    restart = first + math.ceil((GUARD_ON - first) / CLOCK) * CLOCK
    return [f"vclock_guard clock_guard 0 pwl({points})",
            "rclock_guard clock_guard 0 1meg",
            f"vclock_guard_refresh clock_guard_refresh 0 pwl(0 0 62.5n 1 125n 0) td={restart:.10g} r=0",
            "rclock_guard_refresh clock_guard_refresh 0 1meg"]


def deck(name, bits, end):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    harness = flattened(ROOT / "benches" / "harness.sp").replace("$ROOT", str(ROOT))
    guard = []
    if bits == 8:
        harness = without_drives(harness, "clock_guard")
        guard = idle_guard()
    wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in input_wave(bits))
    return "\n".join([
        f"* junco-level loop delay, {bits}-bit mode",
        header,
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        flattened(ROOT / "spice" / "junco_level.sp"),
        f".param ramp=2u clock_start={FIRST_EDGE} release=2.5u mode6={int(bits == 6)} mode_time={MODE_CHANGE if bits == 6 else 1}",
        ".param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0",
        harness,
        *guard,
        f"vinput input 0 pwl({wave})",
        "binp inp_source 0 v = {vcm} + 0.5*v(input)",
        "binn inn_source 0 v = {vcm} - 0.5*v(input)",
        ".save v(input) v(park) v(vdd) v(xdut.xfrontend.outp) v(xdut.xfrontend.outn)",
        f".tran 20n {end:.6g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(input) v(park) v(vdd) (v(xdut.xfrontend.outn)-v(xdut.xfrontend.outp))/2",
        "rusage time",
        ".endc",
        ".end",
    ])


def crossing(time, wave, level, after, before, rising, last):
    """Interpolated time at which wave passes level in one direction inside (after, before)."""
    inside = (time > after) & (time < before)
    index = numpy.nonzero(inside)[0]
    if len(index) < 2:
        return None
    chosen = wave[index]
    sign = chosen > level if rising else chosen < level
    passes = numpy.nonzero(sign[1:] & ~sign[:-1])[0]
    if len(passes) == 0:
        return None
    k = index[passes[-1] if last else passes[0]]
    fraction = (level - wave[k]) / (wave[k + 1] - wave[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def delays(bits, data, name):
    """Loop delay of each step in us, timed from the input's threshold crossing to the
    residue settled within 0.25 LSB of its new level."""
    time, wave, _, _, residue = data
    lsb, steps = step_times(bits)
    found = {}
    for start, direction, phase in steps:
        up = direction == "up"
        threshold = lsb if up else 0.0
        band = 0.5 * lsb if up else -0.5 * lsb
        window = start + (DOWN_AFTER if up else RETURN_AFTER - DOWN_AFTER)
        crossed = crossing(time, wave, threshold, start, window, up, False)
        settled = crossing(time, residue, band, start, window, not up, True)
        if crossed is None or settled is None:
            raise SimulationError(f"{name}: the {direction} step at phase {phase} never settled")
        found[(direction, phase)] = 1e6 * (settled - crossed)
    return found


def single(bits, data, name):
    """Delay of the 8-bit step after the sweep, and its residue when the array parks against
    the settled 0.25 LSB. The refresh that follows the 8-bit deck's step parks the array, so
    that step is timed to its first settling."""
    time, wave, park, vdd, residue = data
    end = time[-1]
    start = single_step(bits)
    crossed = crossing(time, wave, LSB, start, end, True, False)
    settled = crossing(time, residue, 0.5 * LSB, start + EDGE, end, False, bits == 6)
    if crossed is None or settled is None:
        raise SimulationError(f"{name}: the 8-bit step after the sweep never settled")
    if bits == 6:
        return 1e6 * (settled - crossed), None
    parked = crossing(time, park, vdd.max() / 2, start, end, True, False)
    if parked is None:
        raise SimulationError(f"{name}: no refresh followed the step that should start it")
    at_park = numpy.interp(parked - 2e-9, time, residue)
    return 1e6 * (settled - crossed), abs(at_park / LSB - 0.25)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = {"steps6": (6, MODE_STEP + 2e-6), "steps8": (8, REFRESH_STEP + 4e-6)}
    started = {}
    for name, (bits, end) in runs.items():
        (folder / f"{name}.sp").write_text(deck(name, bits, end))
        log = open(folder / f"{name}.log", "w")
        started[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT), log)
    for name, (process, log) in started.items():
        process.wait()
        log.close()
        check(name, process.returncode, (folder / f"{name}.log").read_text())

    found, after = {}, {}
    for name, (bits, _) in runs.items():
        data = columns(folder, name, 5, "time, input, park, vdd and residue")
        found[bits] = delays(bits, data, name)
        after[bits] = single(bits, data, name)
    for bits in (6, 8):
        for direction in ("up", "down"):
            delay = {phase: found[bits][(direction, phase)] for phase in range(PHASES)}
            # every phase for the datasheet's curve, as notes and not figures
            for phase in range(PHASES):
                print(f"note: {bits}-bit {direction} step at phase {phase} settles {delay[phase]:.4f} us after its crossing")
            worst = max(delay, key=delay.get)
            short = "up" if direction == "up" else "dn"
            print(f"delay_{bits}{short}_us = {delay[worst]:.4f}")
            print(f"delay_{bits}{short}_phase = {worst}")
            print(f"delay_{bits}{short}_spread_us = {delay[worst] - min(delay.values()):.4f}")
    mode_change, _ = after[6]
    refresh, settled = after[8]
    print(f"delay_8mode_change_us = {mode_change:.4f}")
    print(f"delay_8refresh_us = {refresh:.4f}")
    print(f"delay_6b_us = {max(found[6].values()):.4f}")
    print(f"delay_8b_us = {max(max(found[8].values()), mode_change, refresh):.4f}")
    print(f"settled_at_park_lsb = {settled:.4f}")
    return 0


if __name__ == "__main__":
    run(main)
