"""Rebuild the converter's input from its samples and measure SNDR and ENOB at one frequency.

A sample (code, dt, up) says that the input crossed level(code) = (code - 128) x 0.6/128 V, dt ticks
of 1 us after the previous sample. As in the ideal rule of record.py, the crossed level is that of the
new code in both directions: an upward crossing raises the code by one step of the mode (1 in 8-bit
mode, 4 in 6-bit mode) and a downward one lowers it by one step. A sample that repeats the previous
code is the keep-alive sample, which carries dt = 255 and tells that the input is still inside the
hysteresis band around level(code), so the rebuild holds that level.

The time of a sample is the running sum of dt from the start of the record, the first sample's own dt
included. The rebuilt signal passes linearly through (time, level) of every sample. It is resampled
on a uniform grid of about one tick over a whole number of periods, a sine at the given frequency plus
DC is fitted by least squares, and SNDR is the fitted sine's power over the power of the residue,
harmonics included. ENOB is (SNDR - 1.76 dB) / 6.02 dB.

A record is a text file of `code dt up` lines (up is 1 for an upward crossing), one sample a line in
time order, with # starting a comment line. A file whose name ends in .vcd is read instead as a VCD of
the output word by record.py's reader, and only its code, dt and dir are used.
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

from junco_level.record import STEPS, TICK, TOPS, RecordError, Sample, level, read_vcd

KEEP_ALIVE = 255
FULL_SCALE = 0.6


@dataclasses.dataclass(frozen=True)
class Result:
    samples: int
    periods: int
    amplitude: float
    sndr_db: float
    enob: float


def read_text(path):
    """Samples from a text record: lines of `code dt up`, with # starting a comment line."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise RecordError(f"cannot read the record {path}: {error.strerror}") from None
    samples, ticks = [], 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            code, dt, up = (int(word) for word in words)
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled line {line[:60]!r}, expected `code dt up`") from None
        if not 0 <= dt <= KEEP_ALIVE:
            raise RecordError(f"{path}:{number}: dt {dt} lies outside 0 to {KEEP_ALIVE}")
        if up not in (0, 1):
            raise RecordError(f"{path}:{number}: up is {up}, not 0 or 1")
        ticks += dt
        samples.append(Sample(ticks * TICK, code, dt, bool(up)))
    return samples


def read_samples(path, names=None):
    """Samples from a text record, or from a VCD of the output word if the name ends in .vcd."""
    samples = read_vcd(path, names or {}) if str(path).endswith(".vcd") else read_text(path)
    if not samples:
        raise RecordError(f"{path} holds no samples")
    return samples


def check(samples, bits):
    """Every code belongs to the mode, every crossing moves one step its own way, keep-alives carry 255."""
    step, top = STEPS[bits], TOPS[bits]
    for index, sample in enumerate(samples):
        if sample.code % step or not 0 <= sample.code <= top:
            raise RecordError(f"sample {index + 1}: code {sample.code} is not a code of the {bits}-bit mode")
        if index == 0:
            continue
        previous = samples[index - 1].code
        if sample.code == previous:
            if sample.dt != KEEP_ALIVE:
                raise RecordError(f"sample {index + 1}: code {previous} repeats with dt {sample.dt}, "
                                  f"but only a keep-alive repeats a code and it carries dt {KEEP_ALIVE}")
            continue
        expected = previous + step if sample.up else previous - step
        if sample.code != expected:
            direction = "up" if sample.up else "down"
            raise RecordError(f"sample {index + 1}: code goes from {previous} to {sample.code} on a crossing "
                              f"marked {direction}, which must end at {expected}")


def sample_times(samples):
    return np.cumsum([sample.dt for sample in samples]) * TICK


def sample_levels(samples):
    return np.array([level(sample.code) for sample in samples])


def window(times, frequency, periods, skip):
    """Start time and whole number of periods to analyse, after dropping the first `skip` seconds."""
    start = max(skip, times[0])
    period = 1 / frequency
    # a hair of slack so that a span of exactly N periods counts as N
    available = math.floor((times[-1] - start) / period + 1e-9)
    if available < 1:
        raise RecordError(f"the record spans {(times[-1] - start) * 1e6:.6g} us after {start * 1e6:.6g} us, "
                          f"less than one period of {period * 1e6:.6g} us")
    if periods is None:
        return start, available
    if periods > available:
        raise RecordError(f"{periods} periods asked for, but the record holds {available} after {start * 1e6:.6g} us")
    return start, periods


def grid(start, frequency, periods):
    """Uniform times over exactly `periods` periods, about one tick apart, the end excluded."""
    count = math.ceil(periods / (frequency * TICK))
    return start + np.arange(count) * (periods / frequency / count)


def interpolate(times, values, when):
    """Linear interpolation through (times, values); equal times make a step, taken on its far side."""
    segment = np.clip(np.searchsorted(times, when, side="right") - 1, 0, len(times) - 2)
    t0, t1 = times[segment], times[segment + 1]
    v0, v1 = values[segment], values[segment + 1]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def fit_sine(when, values, frequency):
    """Amplitude of the least-squares sine at `frequency` plus DC, and the residue."""
    phase = 2 * math.pi * frequency * (when - when[0])
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return math.hypot(coefficients[0], coefficients[1]), values - basis @ coefficients


def sndr_db(amplitude, residue):
    signal = amplitude**2 / 2
    noise = float(np.mean(residue**2))
    if signal == 0 or noise == 0:
        raise RecordError(f"signal power {signal:.3g} V2 and residue power {noise:.3g} V2 give no SNDR")
    return 10 * math.log10(signal / noise)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def rebuild(samples, bits, frequency, periods=None, skip=0.0):
    if frequency <= 0:
        raise RecordError(f"frequency {frequency:g} Hz is not positive")
    if len(samples) < 2:
        raise RecordError(f"{len(samples)} sample cannot span a period")
    check(samples, bits)
    times, levels = sample_times(samples), sample_levels(samples)
    start, periods = window(times, frequency, periods, skip)
    when = grid(start, frequency, periods)
    values = interpolate(times, levels, when)
    if np.ptp(values) == 0:
        raise RecordError(f"the rebuilt signal stays at {values[0] * 1e3:.6g} mV after {start * 1e6:.6g} us")
    amplitude, residue = fit_sine(when, values, frequency)
    used = int(np.count_nonzero((times >= start) & (times <= when[-1])))
    sndr = sndr_db(amplitude, residue)
    return Result(used, periods, amplitude, sndr, enob(sndr))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record", help="text record of `code dt up` lines, or a VCD of the output word")
    parser.add_argument("--bits", type=int, choices=(8, 6), required=True)
    parser.add_argument("--frequency", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--periods", type=int, help="periods to analyse (all whole periods if left out)")
    parser.add_argument("--skip-us", type=float, default=0.0, help="start-up part to drop")
    parser.add_argument("--names", default="", help="VCD signal names, as key=name,key=name")
    arguments = parser.parse_args(argv)
    pairs = [pair for pair in arguments.names.split(",") if pair]
    if any("=" not in pair for pair in pairs):
        parser.error(f"--names {arguments.names!r} is not of the form key=name,key=name")
    names = dict(pair.split("=", 1) for pair in pairs)
    try:
        if arguments.periods is not None and arguments.periods < 1:
            raise RecordError(f"--periods {arguments.periods} is less than one period")
        if arguments.skip_us < 0:
            raise RecordError(f"--skip-us {arguments.skip_us:g} is negative")
        samples = read_samples(arguments.record, names)
        result = rebuild(samples, arguments.bits, arguments.frequency, arguments.periods, arguments.skip_us * 1e-6)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"samples = {result.samples}")
    print(f"periods = {result.periods}")
    print(f"amplitude_mv = {result.amplitude * 1e3:.6g}")
    print(f"amplitude_dbfs = {20 * math.log10(result.amplitude / FULL_SCALE):.6g}")
    print(f"sndr_db = {result.sndr_db:.6g}")
    print(f"enob = {result.enob:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
