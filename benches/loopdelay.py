"""Loop delay over eight clock phases, both directions and both modes, at three code places,
for one corner.

One deck powers up in 6-bit mode and steps the input up and back down at eight phases across
one clock at each 6-bit place, in ascending order. It then changes to 8-bit mode through a
refresh, takes one 8-bit step at the thermometer boundary, from 143 to 144, and steps at
each 8-bit place in the same way, in descending order, so that the input moves as few codes
as it can. It idles until the periodic refresh is armed and takes one more step, from 128
to 129, whose sample starts that refresh. The bench fails if a refresh falls inside a timed
step's window or a step does not move between the codes of its place.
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
# The lower code of each place's pair, in the order stepped: the present codes, the
# string's middle tap and the thermometer boundary, at each mode's own step. The 6-bit
# places rise to 140 and the 8-bit ones fall from 143, so that the input moves few codes
# across the mode change and the 8-bit places end at the refresh step's codes.
PLACES = {6: (128, 136, 140), 8: (143, 136, 128)}
# pairs of steps begin after the power-up refresh and the walk refresh 16 clocks after it
FIRST_PAIR = 15e-6
# The up and down windows, each 1 us, hold a delay up to the 8-bit limit, and a step that
# has not settled by the end of its window fails the bench. The return ends 0.175 us
# before the next pair, and the delays at 128 and 129 came out within 0.3 ns of those of
# 5 us pairs.
PAIR = 2.375e-6
DOWN_AFTER = 1e-6
RETURN_AFTER = 2e-6
RETURN_TIME = 0.2e-6
# The input jumps between places and the loop slews one step every 3 clocks, which takes
# fewer Newton iterations than a ramp that it tracks. A jump takes at most 8 steps, half a
# walk, and the next jump waits until the loop has stopped, so that its first step starts a
# new run. A move down jumps to the down level and then returns, so that the loop stops on
# the place's lower code.
JUMP_STEPS = 8
JUMP_SETTLE = 0.5e-6
MOVE_SETTLE = 1e-6
# a refresh that ends within this of a timed step still blinds or disturbs it
REFRESH_CLEAR = 1e-6
# After the 6-bit places the input moves to the middle of 8-bit code 142, 1.5 LSB inside the
# 6-bit window of code 140, and the mode changes. After the mode change's refresh the loop
# slews from 140 to 142 in two samples, the last about 1.9 us after the mode pin moves, the
# input jumps to code 143, and the 8-bit step after the mode change goes from 143 to 144
# with a window up to the move down to 143.
MOVE_IN_LEVEL = 14.5 * LSB
MODE_CHANGE_AFTER = 1.5e-6
WALK_AFTER = 2.5e-6
MODE_WINDOW = 1.5e-6
MODE_STEP_FROM = 143
# The mode change's refresh ends about 0.8 us after the mode pin moves, and the periodic
# refresh is armed 150 us after that.
REFRESH_ARMED = 150.8e-6
REFRESH_MARGIN = 1.5e-6
EDGE = 1e-9
# The harness's guard, a breakpoint 1 ns before every clock edge, costs 12 time points a
# clock even where nothing moves. Where no step across a clock edge is rejected it stops (6
# points a clock). In the power-up that is from 1.5 us after the release of reset, when the
# mode select has settled, to shortly before the power-up refresh returns the array at
# 10.80 us, from 0.9 us after that to shortly before the walk refresh parks it at 12.93 us,
# and from 0.9 us after that refresh returns it at 13.43 us to the first step. These times
# are clock counts of the controller from the release. From the first step on the guard
# stops wherever the loop has settled: each timed step keeps it for 0.9 us, past its
# decision and the move of the array for any delay within the 1 us limit, each jump for
# 0.9 us after its last sample is due, and the mode change through its refresh and the
# slew after it up to the next jump. The returns to a place's low level move the input
# inside the window and take no guard.
POWER_UP_QUIET = ((4e-6, 10.25e-6), (11.75e-6, 12.75e-6))
POWER_UP_END = 14.375e-6
GUARD_BEFORE = 20e-9
GUARD_AFTER = 0.9e-6


def whole_clocks(time):
    """The first time at or after time that lies a whole number of clocks after FIRST_PAIR,
    so that a place's phase 0 falls where the first place's does."""
    return FIRST_PAIR + math.ceil((time - FIRST_PAIR) / CLOCK - 1e-6) * CLOCK


def unit(bits):
    return 1 if bits == 8 else 4


def levels(bits, code):
    """The low, high and down levels of the input at a place, in volts: 0.5 step above the
    place's lower code, 0.25 step past its up threshold and 0.25 step past its down one."""
    step = LSB * unit(bits)
    offset = (code - 128) * LSB
    return offset + 0.5 * step, offset + 1.25 * step, offset - 0.25 * step


def move(points, busy, bits, code, level, place, time):
    """Jumps of the input from code and level to the low level of place, from time, with the
    guard's stretch of each. Returns the time after the last jump, or after the return of a
    move down."""
    while code != place:
        jump = max(-JUMP_STEPS * unit(bits), min(JUMP_STEPS * unit(bits), place - code))
        code += jump
        target = levels(bits, code)[0 if jump > 0 else 2]
        points += [(time, level), (time + EDGE, target)]
        slew = abs(jump) // unit(bits) * 3 * CLOCK
        busy.append((time - GUARD_BEFORE, time + slew + GUARD_AFTER))
        time += slew + JUMP_SETTLE
        level = target
    low = levels(bits, place)[0]
    if level != low:
        points += [(time, level), (time + RETURN_TIME, low)]
        time += RETURN_TIME
    return time


def pairs(points, steps, bits, place, start):
    """An up and a down step at each phase at one place from start. Returns the time after
    the last pair."""
    low, high, down = levels(bits, place)
    upper = place + unit(bits)
    for phase in range(PHASES):
        time = start + FIRST_EDGE + phase * (PAIR + CLOCK / PHASES)
        steps.append(dict(bits=bits, time=time, direction="up", phase=phase, place=place, start=place,
                          end=upper, window=time + DOWN_AFTER))
        steps.append(dict(bits=bits, time=time + DOWN_AFTER, direction="down", phase=phase, place=place,
                          start=upper, end=place, window=time + RETURN_AFTER))
        points += [(time, low), (time + EDGE, high), (time + DOWN_AFTER, high),
                   (time + DOWN_AFTER + EDGE, down), (time + RETURN_AFTER, down),
                   (time + RETURN_AFTER + RETURN_TIME, low)]
    return time + PAIR


def schedule():
    """The input's PWL points, every timed step, the times of the mode change, of the 8-bit
    step after it and of the refresh step, and the stretches that keep the clock guard.

    Each step is a dict of its mode, time, direction, phase, place, the codes it moves
    between and the end of its window."""
    points = [(0, levels(6, 128)[0])]
    steps = []
    busy = []
    code, level, time = 128, points[0][1], FIRST_PAIR
    for place in PLACES[6]:
        moved = move(points, busy, 6, code, level, place, time)
        start = whole_clocks(moved + MOVE_SETTLE) if moved > time else time
        time = pairs(points, steps, 6, place, start)
        code, level = place, levels(6, place)[0]
    # the input moves inside the 6-bit window of code 140 and the loop stays there
    points += [(time, level), (time + RETURN_TIME, MOVE_IN_LEVEL)]
    mode_change = time + MODE_CHANGE_AFTER
    # the mode change's refresh, and the slew from 140 to 142 after it
    busy.append((mode_change - GUARD_BEFORE, mode_change + WALK_AFTER))
    moved = move(points, busy, 8, 142, MOVE_IN_LEVEL, MODE_STEP_FROM, mode_change + WALK_AFTER)
    # the 8-bit step after the mode change, from 143 to 144 at the thermometer boundary
    mode_step = whole_clocks(moved + MOVE_SETTLE)
    low, high, _ = levels(8, MODE_STEP_FROM)
    points += [(mode_step, low), (mode_step + EDGE, high)]
    busy.append((mode_step - GUARD_BEFORE, mode_step + GUARD_AFTER))
    code, level, time = MODE_STEP_FROM + 1, high, mode_step + MODE_WINDOW
    for place in PLACES[8]:
        moved = move(points, busy, 8, code, level, place, time)
        time = pairs(points, steps, 8, place, whole_clocks(moved + MOVE_SETTLE))
        code, level = place, levels(8, place)[0]
    refresh_step = whole_clocks(mode_change + REFRESH_ARMED + REFRESH_MARGIN)
    points += [(refresh_step, 0.5 * LSB), (refresh_step + EDGE, 1.25 * LSB)]
    busy += [(item["time"] - GUARD_BEFORE, item["time"] + GUARD_AFTER) for item in steps]
    busy.append((refresh_step - GUARD_BEFORE, math.inf))
    return points, steps, mode_change, mode_step, refresh_step, busy


def quiet(busy):
    """The stretches without the guard, each a (start, end) pair in time order: those of the
    power-up, and from the first step on every gap between the stretches of busy."""
    stretches = list(POWER_UP_QUIET)
    end = POWER_UP_END
    for start, finish in sorted(busy):
        if start > end:
            stretches.append((end, start))
        end = max(end, finish)
    return stretches


def guard(quiet):
    """The clock guard of harness.sp with no corners inside the quiet stretches, each a
    (start, end) pair in time order, and repeating from the end of the last."""
    first = FIRST_EDGE - 0.5e-9
    restart = first + math.ceil((quiet[-1][1] - first) / CLOCK) * CLOCK
    corners = [first + index * CLOCK / 2 for index in range(round((restart - first) / (CLOCK / 2)))]
    points = " ".join(f"{time:.10g} {index % 2}" for index, time in enumerate(corners)
                      if not any(start < time < end for start, end in quiet))
    return [f"vclock_guard clock_guard 0 pwl({points})",
            "rclock_guard clock_guard 0 1meg",
            f"vclock_guard_repeat clock_guard_repeat 0 pwl(0 0 62.5n 1 125n 0) td={restart:.10g} r=0",
            "rclock_guard_repeat clock_guard_repeat 0 1meg"]


ARRAY = [f"therm{index}" for index in range(15)] + [f"fine{tap}" for tap in range(16)]
NODES = ["v(input)", "v(park)", "v(ota_rst)", "v(vdd)"] + [f"v({pin})" for pin in ARRAY]


def deck(name, end):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    harness = flattened(ROOT / "benches" / "harness.sp").replace("$ROOT", str(ROOT))
    harness = without_drives(harness, "clock_guard")
    points, _, mode_change, _, _, busy = schedule()
    wave = " ".join(f"{time:.10g} {value:.6g}" for time, value in points)
    residue = "(v(xdut.xfrontend.outn)-v(xdut.xfrontend.outp))/2"
    return "\n".join([
        "* junco-level loop delay",
        header,
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        flattened(ROOT / "spice" / "junco_level.sp"),
        f".param ramp=2u clock_start={FIRST_EDGE} release=2.5u mode6=1 mode_time={mode_change:.10g}",
        ".param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0",
        harness,
        *guard(quiet(busy)),
        f"vinput input 0 pwl({wave})",
        "binp inp_source 0 v = {vcm} + 0.5*v(input)",
        "binn inn_source 0 v = {vcm} - 0.5*v(input)",
        f".save {' '.join(NODES)} v(xdut.xfrontend.outp) v(xdut.xfrontend.outn)",
        f".tran 20n {end:.10g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(NODES)} {residue}",
        "rusage all",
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


def read(folder, name):
    """The deck's waveforms: time, input, residue, the code that the array shows and whether
    a refresh holds the array or the reset switches."""
    data = columns(folder, name, 1 + len(NODES) + 1, "time, input, park, ota_rst, vdd, the array drives and residue")
    time, wave, park, reset, vdd = data[:5]
    high = data[5:5 + len(ARRAY)] > vdd.max() / 2
    units, taps = high[:15], high[15:]
    # the taps are one-hot once the controller drives them; code_at reads -1 elsewhere
    code = numpy.where(taps.sum(axis=0) == 1, 16 * units.sum(axis=0) + numpy.argmax(taps, axis=0), -1)
    refresh = (park > vdd.max() / 2) | (reset > vdd.max() / 2)
    return dict(time=time, wave=wave, residue=data[-1], code=code, refresh=refresh, park=park, vdd=vdd)


def refreshes(data):
    """Start times of every refresh after power-up."""
    rising = numpy.nonzero(data["refresh"][1:] & ~data["refresh"][:-1])[0]
    return data["time"][rising + 1]


def clear(data, name, after, before, what):
    """Fail when a refresh holds the array or the reset switches between after and before."""
    inside = (data["time"] >= after) & (data["time"] <= before)
    if data["refresh"][inside].any():
        first = data["time"][inside][numpy.argmax(data["refresh"][inside])]
        raise SimulationError(f"{name}: a refresh at {1e6 * first:.3f} us falls inside the window of {what}")


def code_at(data, time):
    """The code that the array shows at time, -1 where the fine taps are not one-hot."""
    return int(data["code"][max(numpy.searchsorted(data["time"], time) - 1, 0)])


def delays(data, name):
    """Loop delay of each step in us, timed from the input's threshold crossing to the
    residue settled within 0.25 LSB of its new level, keyed by mode, place, direction and
    phase."""
    time, wave, residue = data["time"], data["wave"], data["residue"]
    found = {}
    for item in schedule()[1]:
        start, window, up = item["time"], item["window"], item["direction"] == "up"
        step = LSB * unit(item["bits"])
        what = f"the {item['bits']}-bit {item['direction']} step from code {item['start']} at phase {item['phase']}"
        clear(data, name, start - REFRESH_CLEAR, window, what)
        before, after = code_at(data, start), code_at(data, window)
        if (before, after) != (item["start"], item["end"]):
            raise SimulationError(f"{name}: {what} moved from code {before} to {after}, "
                                  f"not from {item['start']} to {item['end']}")
        offset = (item["place"] - 128) * LSB
        threshold = offset + (step if up else 0.0)
        band = 0.5 * step if up else -0.5 * step
        crossed = crossing(time, wave, threshold, start, window, up, False)
        settled = crossing(time, residue, band, start, window, not up, True)
        if crossed is None or settled is None:
            raise SimulationError(f"{name}: {what} did not settle within its window of "
                                  f"{1e6 * (window - start):.3f} us")
        found[(item["bits"], item["place"], item["direction"], item["phase"])] = (1e6 * (settled - crossed), item)
    return found


def single(data, name, code, start, end, refresh):
    """Delay of an 8-bit up step from code outside the places, and for the refresh step its
    residue when the array parks against the settled 0.25 LSB. The refresh that follows
    that step parks the array, so it is timed to its first settling."""
    time, wave, residue = data["time"], data["wave"], data["residue"]
    what = "the step that should start the periodic refresh" if refresh else "the 8-bit step after the mode change"
    clear(data, name, start - REFRESH_CLEAR, start if refresh else end, what)
    # the refresh that follows the refresh step parks the array on mid-scale again
    shown = data["code"][(time > start) & (time < end)]
    if code_at(data, start) != code or (code + 1 not in shown if refresh else code_at(data, end) != code + 1):
        raise SimulationError(f"{name}: {what} did not move from code {code} to {code + 1}")
    crossed = crossing(time, wave, (code - 127) * LSB, start, end, True, False)
    settled = crossing(time, residue, 0.5 * LSB, start + EDGE, end, False, not refresh)
    if crossed is None or settled is None:
        raise SimulationError(f"{name}: {what} never settled")
    if not refresh:
        return 1e6 * (settled - crossed), None
    parked = crossing(time, data["park"], data["vdd"].max() / 2, start, end, True, False)
    if parked is None:
        raise SimulationError(f"{name}: no refresh followed {what}")
    at_park = numpy.interp(parked - 2e-9, time, residue)
    return 1e6 * (settled - crossed), abs(at_park / LSB - 0.25)


def phase_of(time):
    """Eighths of a clock from the swept steps' phase 0 to time."""
    return round((time - FIRST_PAIR - FIRST_EDGE) / (CLOCK / PHASES), 6) % PHASES


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    _, _, _, mode_step, refresh_step, _ = schedule()
    end = refresh_step + 2e-6
    (folder / "steps.sp").write_text(deck("steps", end))
    with open(folder / "steps.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "steps.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    check("steps", done.returncode, (folder / "steps.log").read_text())

    data = read(folder, "steps")
    found = delays(data, "steps")
    mode_change, _ = single(data, "steps", MODE_STEP_FROM, mode_step, mode_step + MODE_WINDOW, False)
    refresh, settled = single(data, "steps", 128, refresh_step, end, True)
    print("note: refreshes start at " + ", ".join(f"{1e6 * start:.3f}" for start in refreshes(data)) + " us")
    for bits in (6, 8):
        # every phase at the present codes for the datasheet's curve, as notes and not figures
        for direction in ("up", "down"):
            delay = {phase: found[(bits, 128, direction, phase)][0] for phase in range(PHASES)}
            for phase in range(PHASES):
                print(f"note: {bits}-bit {direction} step at phase {phase} settles {delay[phase]:.4f} us after its crossing")
            worst = max(delay, key=delay.get)
            short = "up" if direction == "up" else "dn"
            print(f"delay_{bits}{short}_us = {delay[worst]:.4f}")
            print(f"delay_{bits}{short}_phase = {worst}")
            print(f"delay_{bits}{short}_spread_us = {delay[worst] - min(delay.values()):.4f}")
        # the other places in a form that the datasheet's curve does not read
        for place in sorted(PLACES[bits]):
            if place == 128:
                continue
            for direction in ("up", "down"):
                for phase in range(PHASES):
                    delay, item = found[(bits, place, direction, phase)]
                    print(f"note: {bits}-bit {direction} step from code {item['start']} to {item['end']}, "
                          f"phase {phase}, settles {delay:.4f} us after its crossing")
        for place in sorted(PLACES[bits]):
            worst = max(delay for (mode, at, _, _), (delay, _) in found.items() if (mode, at) == (bits, place))
            print(f"delay_{bits}b_at{place}_us = {worst:.4f}")

        candidates = [(delay, item["start"], item["end"], item["time"], "")
                      for (mode, _, _, _), (delay, item) in found.items() if mode == bits]
        if bits == 8:
            candidates += [(mode_change, MODE_STEP_FROM, MODE_STEP_FROM + 1, mode_step, "the step after the mode change, "),
                           (refresh, 128, 129, refresh_step, "the step that starts the periodic refresh, ")]
        delay, start, end, time, kind = max(candidates)
        phase = phase_of(time)
        print(f"note: worst {bits}-bit step: {kind}from code {start} to {end}, "
              f"{'up' if end > start else 'down'}, phase {phase:.1f}, {delay:.4f} us")
        print(f"delay_{bits}b_us = {delay:.4f}")
        print(f"delay_{bits}b_from_code = {start}")
        print(f"delay_{bits}b_to_code = {end}")
        print(f"delay_{bits}b_up = {int(end > start)}")
        print(f"delay_{bits}b_phase = {phase:.1f}")
    print(f"delay_8mode_change_us = {mode_change:.4f}")
    print(f"delay_8refresh_us = {refresh:.4f}")
    print(f"settled_at_park_lsb = {settled:.4f}")
    return 0


if __name__ == "__main__":
    run(main)
