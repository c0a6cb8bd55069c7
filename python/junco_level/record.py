"""Compare a converter run with the ideal level-crossing record of its input."""

import argparse
import dataclasses
import math
import re
import sys

LSB_8BIT = 0.6 / 128
MID_CODE = 128
TICK = 1e-6
STEPS = {8: 1, 6: 4}
TOPS = {8: 255, 6: 252}


class RecordError(Exception):
    """An input that cannot be read or does not make sense."""


@dataclasses.dataclass(frozen=True)
class Sample:
    time: float
    code: int
    dt: int
    up: bool


@dataclasses.dataclass(frozen=True)
class Crossing:
    time: float
    early: float
    code: int
    up: bool


@dataclasses.dataclass
class Result:
    crossings: int = 0
    samples: int = 0
    missed: int = 0
    extra: int = 0
    code_error_lsb: float = 0.0
    dt_error_periods: float = 0.0
    summed_dt_error_ticks: float = 0.0
    misses: list = dataclasses.field(default_factory=list)


def level(code):
    return (code - MID_CODE) * LSB_8BIT


def _vcd(path):
    """A VCD's text, its time unit in seconds and its one-bit signals by name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"cannot read the record {path}: {error.strerror}") from None
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale or "$enddefinitions" not in text:
        raise RecordError(f"{path} is no VCD: it lacks $timescale or $enddefinitions")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    ids = {name: ident for ident, name in re.findall(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end", text)}
    return text, unit, ids


def read_vcd(path, names):
    """Sample records from a VCD of the output word, one per rising edge of valid.

    names maps valid, dir and the code and dt bits (code7..code0, dt7..dt0) to the VCD's signal names.
    """
    text, unit, ids = _vcd(path)
    wanted = ["valid", "dir"] + [f"code{bit}" for bit in range(8)] + [f"dt{bit}" for bit in range(8)]
    missing = [names.get(key, key) for key in wanted if names.get(key, key) not in ids]
    if missing:
        raise RecordError(f"{path} lacks the signals {', '.join(missing)}")
    keys = {ids[names.get(key, key)]: key for key in wanted}
    state, samples, time, was_valid = {}, [], 0.0, "0"

    def close_step():
        # values change on the same edge as valid, so a sample is read once its whole time step is in
        if state.get("valid") == "1" and was_valid != "1":
            bits = [state.get(f"code{bit}", "x") for bit in range(8)] + [state.get(f"dt{bit}", "x") for bit in range(8)]
            if any(bit not in "01" for bit in bits + [state.get("dir", "x")]):
                raise RecordError(f"{path}: unknown output bits at {time:.9g} s")
            code = sum(int(state[f"code{bit}"]) << bit for bit in range(8))
            dt = sum(int(state[f"dt{bit}"]) << bit for bit in range(8))
            samples.append(Sample(time, code, dt, state["dir"] == "1"))
        return state.get("valid", "0")

    for line in text.split("$enddefinitions", 1)[1].split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            if not re.fullmatch(r"#\d+", line):
                raise RecordError(f"{path}: garbled time line {line!r}")
            was_valid = close_step()
            time = int(line[1:]) * unit
        elif line[0] in "01xzXZ" and len(line) > 1:
            if line[1:] in keys:
                state[keys[line[1:]]] = line[0].lower()
        else:
            raise RecordError(f"{path}: garbled value line {line!r}")
    close_step()
    return samples


def rising_edges(path, name):
    """Times at which a one-bit signal of a VCD rises."""
    text, unit, ids = _vcd(path)
    if name not in ids:
        raise RecordError(f"{path} has no signal {name}")
    edges, time, value = [], 0.0, "0"
    for line in text.split("$enddefinitions", 1)[1].split("\n"):
        line = line.strip()
        if line.startswith("#"):
            time = int(line[1:]) * unit
        elif line[1:] == ids[name] and line[0] in "01":
            if line[0] == "1" and value != "1":
                edges.append(time)
            value = line[0]
    return edges


def first_after(times, start, name):
    """The first time at or after start."""
    later = [time for time in times if time >= start]
    if not later:
        raise RecordError(f"{name} never rises after {start * 1e6:g} us")
    return later[0]


def read_wave(path):
    """Time and differential input from ngspice's wrdata (two columns, or pairs of columns).

    Lines that start with # are comments.
    """
    times, values = [], []
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise RecordError(f"cannot read the input wave {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled line {line[:60]!r}") from None
        if len(row) < 2:
            raise RecordError(f"{path}:{number}: needs a time and a value")
        if times and row[0] < times[-1]:
            raise RecordError(f"{path}:{number}: time runs backwards")
        times.append(row[0])
        values.append(row[1])
    if len(times) < 2:
        raise RecordError(f"{path} holds fewer than two points")
    return times, values


def _cross(t0, v0, t1, v1, target):
    if v1 == v0:
        return t1
    return t0 + (target - v0) * (t1 - t0) / (v1 - v0)


def ideal_record(times, values, bits, start_code, start_time=None, tolerance=2.3e-3):
    """The crossings that an ideal converter in the given mode makes, from start_code at start_time.

    A crossing's early bound is when the input came within tolerance of the level it crosses.
    """
    step, top = STEPS[bits], TOPS[bits]
    if start_code % step or not 0 <= start_code <= top:
        raise RecordError(f"start code {start_code} is not a code of the {bits}-bit mode")
    start_time = times[0] if start_time is None else start_time
    code, crossings = start_code, []
    near_up = near_down = None
    for index in range(1, len(times)):
        t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
        if t1 <= start_time:
            continue
        if t0 < start_time:
            v0, t0 = v0 + (v1 - v0) * (start_time - t0) / (t1 - t0), start_time
        while True:
            up_level = level(code + step) if code + step <= top else math.inf
            down_level = level(code - step) if code - step >= 0 else -math.inf
            if near_up is None and max(v0, v1) >= up_level - tolerance:
                near_up = t0 if v0 >= up_level - tolerance else _cross(t0, v0, t1, v1, up_level - tolerance)
            if near_down is None and min(v0, v1) <= down_level + tolerance:
                near_down = t0 if v0 <= down_level + tolerance else _cross(t0, v0, t1, v1, down_level + tolerance)
            # an input already past a level crosses it at once
            if v1 >= up_level or v0 >= up_level:
                when = t0 if v0 >= up_level else _cross(t0, v0, t1, v1, up_level)
                code += step
                crossings.append(Crossing(when, near_up, code, True))
            elif v1 <= down_level or v0 <= down_level:
                when = t0 if v0 <= down_level else _cross(t0, v0, t1, v1, down_level)
                code -= step
                crossings.append(Crossing(when, near_down, code, False))
            else:
                break
            near_up = near_down = None
            t0, v0 = when, v0 if when == t0 else (up_level if crossings[-1].up else down_level)
        # a level left behind by more than the tolerance is no longer near
        if code + step <= top and v1 < level(code + step) - tolerance:
            near_up = None
        if code - step >= 0 and v1 > level(code - step) + tolerance:
            near_down = None
    return crossings


def compare(crossings, samples, bits, start_time, end_time, late=2.5e-6):
    """Match the converter's samples to the ideal crossings, in order.

    A sample matches a crossing of the same code and direction that happened at most `late` before it,
    or whose input was already within the threshold tolerance when it came. Samples that repeat the
    previous code (the keep-alive sample) are no crossings. The summed dt runs from the first matched
    sample, keep-alive samples included, and is held against the time elapsed between the samples,
    which is the converter's time base alone. The spread of the loop delay comes on top of it and is
    held per sample by the dt error. An extra sample starts the sum again.
    """
    result = Result(crossings=len(crossings))
    kept = [sample for sample in samples if sample.time >= start_time]
    result.samples = len(kept)
    previous_code = next((sample.code for sample in reversed(samples) if sample.time < start_time), None)
    ideal_index, last_match, carried = 0, None, 0
    first_match, summed = None, 0
    for sample in kept:
        carried += sample.dt
        if sample.code == previous_code:
            continue
        previous_code = sample.code
        found = None
        for index in range(ideal_index, len(crossings)):
            crossing = crossings[index]
            if crossing.early > sample.time:
                break
            if crossing.code == sample.code and crossing.up == sample.up and sample.time - crossing.time <= late:
                found = index
                break
        if found is None:
            result.extra += 1
            result.misses.append(f"extra sample at {sample.time * 1e6:.3f} us, code {sample.code}")
            last_match, carried = None, 0
            first_match, summed = None, 0
            continue
        for skipped in crossings[ideal_index:found]:
            result.missed += 1
            result.misses.append(f"missed crossing at {skipped.time * 1e6:.3f} us, code {skipped.code}")
        ideal_index = found + 1
        if last_match is not None:
            ideal_ticks = (crossings[found].time - last_match.time) / TICK
            result.dt_error_periods = max(result.dt_error_periods, abs(carried - ideal_ticks))
        if first_match is None:
            first_match, summed = sample, 0
        else:
            summed += carried
            elapsed = (sample.time - first_match.time) / TICK
            result.summed_dt_error_ticks = max(result.summed_dt_error_ticks, abs(summed - elapsed))
        last_match, carried = crossings[found], 0
    for skipped in crossings[ideal_index:]:
        if skipped.time + late < end_time:
            result.missed += 1
            result.misses.append(f"missed crossing at {skipped.time * 1e6:.3f} us, code {skipped.code}")
    result.code_error_lsb = max((_code_error(crossings, sample, bits, late) for sample in kept), default=0.0)
    return result


def _code_error(crossings, sample, bits, late):
    """Distance in LSB from the sample's code to the nearest code the ideal record held within `late` before it."""
    step = STEPS[bits]
    held = [crossing.code for crossing in crossings if sample.time - late <= crossing.time <= sample.time]
    before = [crossing.code for crossing in crossings if crossing.time < sample.time - late]
    upcoming = [crossing.code for crossing in crossings if crossing.early <= sample.time < crossing.time]
    candidates = held + before[-1:] + upcoming
    if not candidates:
        return 0.0
    return min(abs(sample.code - code) for code in candidates) / step


def start_state(samples, start_time, bits):
    """The converter's code at start_time: the code of the last sample before it."""
    before = [sample for sample in samples if sample.time < start_time]
    if not before:
        raise RecordError(f"no sample before {start_time * 1e6:g} us, so the start code is unknown")
    code = before[-1].code
    if code % STEPS[bits]:
        raise RecordError(f"code {code} at the start is not a code of the {bits}-bit mode")
    return code


def value_at(times, values, when):
    """The input at a time, by linear interpolation."""
    if not times[0] <= when <= times[-1]:
        raise RecordError(f"{when * 1e6:g} us lies outside the input wave")
    index = next(index for index, time in enumerate(times) if time >= when)
    if index == 0 or times[index] == when:
        return values[index]
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def check_start(times, values, code, bits, start_time):
    """The start code's distance in LSB from the band that an ideal converter allows at start_time."""
    step = STEPS[bits]
    value = value_at(times, values, start_time)
    low, high = level(code - step), level(code + step)
    if low <= value <= high:
        return 0.0
    return (low - value if value < low else value - high) / (step * LSB_8BIT)


def measure(vcd, wave, bits, start_time, names=None):
    samples = read_vcd(vcd, names or {})
    times, values = read_wave(wave)
    if start_time >= times[-1]:
        raise RecordError(f"the run ends at {times[-1] * 1e6:g} us, before the comparison starts")
    code = start_state(samples, start_time, bits)
    crossings = ideal_record(times, values, bits, code, start_time)
    result = compare(crossings, samples, bits, start_time, times[-1])
    result.code_error_lsb = max(result.code_error_lsb, check_start(times, values, code, bits, start_time))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vcd", required=True, help="output word from ngspice's eprvcd")
    parser.add_argument("--wave", required=True, help="differential input from ngspice's wrdata")
    parser.add_argument("--bits", type=int, choices=(8, 6), required=True)
    parser.add_argument("--from-us", type=float, required=True, help="start of the comparison")
    parser.add_argument("--prefix", default="", help="prefix for the printed figures")
    parser.add_argument("--names", default="", help="signal names, as key=name,key=name")
    parser.add_argument("--park", default="", help="the park signal, to count refreshes in the comparison")
    parser.add_argument("--from-refresh", action="store_true",
                        help="start at the first refresh (rising park) after --from-us")
    arguments = parser.parse_args(argv)
    names = dict(pair.split("=", 1) for pair in arguments.names.split(",") if pair)
    if arguments.from_refresh and not arguments.park:
        parser.error("--from-refresh needs --park")
    try:
        edges = rising_edges(arguments.vcd, arguments.park) if arguments.park else []
        start = arguments.from_us * 1e-6
        if arguments.from_refresh:
            start = first_after(edges, start, arguments.park)
        result = measure(arguments.vcd, arguments.wave, arguments.bits, start, names)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in result.misses:
        print(f"note: {line}")
    prefix = arguments.prefix
    if arguments.park:
        print(f"{prefix}refreshes = {len([time for time in edges if time >= start])}")
    print(f"{prefix}crossings = {result.crossings}")
    print(f"{prefix}samples = {result.samples}")
    print(f"{prefix}missed = {result.missed}")
    print(f"{prefix}extra = {result.extra}")
    print(f"{prefix}code_error_lsb = {result.code_error_lsb:.6g}")
    print(f"{prefix}dt_error_periods = {result.dt_error_periods:.6g}")
    print(f"{prefix}summed_dt_error_ticks = {result.summed_dt_error_ticks:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
