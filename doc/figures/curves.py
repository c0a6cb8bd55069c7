"""Draws the datasheet's curves from run folders of `signoff sim` or `signoff run`.

Each run folder holds spec/BENCH/POINT/ as signoff leaves it, and only files that the benches
write there are read. Run from the project root with the Python that has matplotlib:

    PYTHONPATH=python python3 doc/figures/curves.py build/figures/loopdelay build/figures/mismatch build/figures/side

The model's spectrum is drawn from spec/model/CORNER/record.txt, or from a record given
with --model-record. --values prints the numbers behind each curve without matplotlib.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from junco_level import rebuild
from junco_level.record import STEPS, TICK, RecordError

ROOT = Path(__file__).resolve().parents[2]

WIDTH, HEIGHT, DPI = 640, 400, 100
CURVES = ("loopdelay", "trim", "droop", "model", "activity", "noise")
CLOCK_NS = 125
PHASES = 8
DELAY_LIMIT_US = 1.0
THRESHOLD_LIMIT_MV = 2.3
DROOP_LIMIT_LSB = 0.25
HOLD_US = 200
# the droop deck's hold starts 3 us after the reset switches open
HOLD_START_US = 3
DROOP_CODES = (128, 8, 248)
TRIM_CODES = (4, 128, 252)
SEGMENTS = ("slow", "medium", "fast")
NOISE_FIGURES = ("ota_noise_uv", "comparator_noise_uv", "input_noise_uv", "decision_noise_uv", "decision_bandwidth_hz")
# the residue at the comparators is twice the converter's input
FRONT_END_GAIN = 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2", "#17becf"]


class Missing(Exception):
    """A file or a value that a curve needs is not in the run."""


class Point:
    """One corner or mismatch sample of one bench, as signoff names its folder."""

    def __init__(self, run, folder):
        self.run, self.folder = run, folder
        match = re.fullmatch(r"(.*?)_sample_(\d+)", folder.name)
        self.corner, self.sample = (match[1], int(match[2])) if match else (folder.name, None)

    @property
    def label(self):
        return self.corner if self.sample is None else f"{self.corner} sample {self.sample}"

    def file(self, name):
        path = self.folder / name
        if not path.is_file():
            raise Missing(f"{path} is missing")
        return path

    def log(self):
        """The bench's output: command.log for a command bench, run.log for a deck."""
        for name in ("command.log", "run.log"):
            if (self.folder / name).is_file():
                return (self.folder / name).read_text(errors="replace")
        raise Missing(f"{self.folder} holds neither command.log nor run.log")

    def values(self):
        """{name: last value} of the log's `name = number` lines, as signoff reads them."""
        found = {}
        for name, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})", self.log()):
            found[name.lower()] = float(number)
        return found

    def value(self, values, name):
        if name not in values:
            raise Missing(f"{self.folder}: no value for {name} in its log")
        return values[name]

    def view(self):
        """Which cells were simulated from their extracted layouts, from the run's cells.spice."""
        text = self.file("cells.spice").read_text(errors="replace")
        cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
        extracted = [cell for cell in cells if re.search(rf"(?im)^\*\s*{re.escape(cell)},?\s+extracted by", text)]
        if not cells:
            raise Missing(f"{self.folder}/cells.spice names no cell")
        return f"extracted {', '.join(extracted)}" if extracted else "schematic"


def points(runs, bench):
    """Every point of a bench over the run folders, in corner and sample order."""
    found = []
    for run in runs:
        folder = run / "spec" / bench
        if folder.is_dir():
            found += [Point(run, path) for path in sorted(folder.iterdir()) if path.is_dir()]
    if not found:
        raise Missing(f"no run of bench {bench}: none of {', '.join(str(run) for run in runs)} holds spec/{bench}/")
    return sorted(found, key=lambda point: (point.corner != "typ", point.corner, point.sample or 0))


def labelled(chosen):
    """Each point's label, with its run folder's name where two runs hold the same point."""
    seen = [point.label for point in chosen]
    return [(f"{point.run.name} {point.label}" if seen.count(point.label) > 1 else point.label, point) for point in chosen]


def footnote(chosen, extra=""):
    """Where a curve comes from: the runs, the corners and the view of each point."""
    runs = sorted({str(point.run) for point in chosen})
    corners = sorted({point.corner for point in chosen}, key=lambda corner: (corner != "typ", corner))
    samples = sorted({point.sample for point in chosen if point.sample is not None})
    views = sorted({point.view() for point in chosen})
    where = ", ".join(corners) + (f", samples {samples[0]} to {samples[-1]}" if len(samples) > 1 else "")
    text = f"run {' '.join(runs)}: {where}; {'; '.join(views)}"
    return text + (f"; {extra}" if extra else "")


def seconds(word):
    """A SPICE number with its suffix, as in 8u or 1.5meg."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?\w*", word.strip().lower())
    if not match:
        raise ValueError(word)
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1)


# loop delay

def loop_delays(point):
    """{(bits, direction): [delay in us at each phase]} from the note lines of loopdelay.py."""
    found = {}
    for bits, direction, phase, delay in re.findall(
            rf"(?m)^note: ([68])-bit (up|down) step at phase (\d+) settles ({NUMBER}) us", point.log()):
        found.setdefault((int(bits), direction), {})[int(phase)] = float(delay)
    if not found:
        raise Missing(f"{point.folder}/command.log has no per-phase note lines; the run predates them in benches/loopdelay.py")
    for key, delays in found.items():
        if sorted(delays) != list(range(PHASES)):
            raise Missing(f"{point.folder}: the {key[0]}-bit {key[1]} steps lack phases {sorted(set(range(PHASES)) - set(delays))}")
    if len(found) != 4:
        raise Missing(f"{point.folder}: per-phase delays only for {sorted(found)}")
    return {key: [delays[phase] for phase in range(PHASES)] for key, delays in found.items()}


def loopdelay_data(runs):
    chosen = points(runs, "loopdelay")
    return chosen, {label: loop_delays(point) for label, point in labelled(chosen)}


def loopdelay_plot(plt, runs, out):
    chosen, data = loopdelay_data(runs)
    phases = np.arange(PHASES) * CLOCK_NS / PHASES
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    for panel, bits in zip(axes, (8, 6)):
        for index, (label, delays) in enumerate(data.items()):
            colour = COLOURS[index % len(COLOURS)]
            panel.plot(phases, delays[(bits, "up")], "o-", color=colour, markersize=3, label=f"{label} up")
            panel.plot(phases, delays[(bits, "down")], "s--", color=colour, markersize=3, label=f"{label} down")
        panel.axhline(DELAY_LIMIT_US, color="black", linestyle=":", linewidth=1)
        panel.text(phases[-1], DELAY_LIMIT_US, "limit 1 us", ha="right", va="bottom", fontsize=7)
        panel.set_title(f"{bits}-bit mode", fontsize=9)
        panel.set_xlabel("step time after a clock edge (ns)", fontsize=8)
        panel.set_xticks(phases)
        panel.tick_params(labelsize=7)
        panel.grid(alpha=0.3)
    axes[0].set_ylabel("loop delay (us)", fontsize=8)
    top = max(DELAY_LIMIT_US, max(max(max(values) for values in delays.values()) for delays in data.values()))
    axes[0].set_ylim(0, 1.1 * top)
    axes[1].legend(fontsize=6, loc="lower right", ncol=1 + (len(data) > 2))
    figure.suptitle("Loop delay over clock phase, up and down steps", fontsize=10)
    return finish(figure, out / "loopdelay.png", footnote(chosen, "crossing to residue settled within 0.25 LSB"))


# threshold error before and after trim

def trim_data(runs):
    chosen = points(runs, "trim")
    data = {}
    for label, point in labelled(chosen):
        values = point.values()
        untrimmed = [point.value(values, f"untrimmed_{side}_mv") for side in ("up", "dn")]
        trimmed = [point.value(values, f"{side}_error_code{code}_mv") for side in ("up", "dn") for code in TRIM_CODES]
        data[label] = (point, untrimmed, trimmed)
    return chosen, data


def trim_plot(plt, runs, out):
    chosen, data = trim_data(runs)
    figure, axis = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    corners = sorted({point.corner for point in chosen}, key=lambda corner: (corner != "typ", corner))
    shift = {corner: 0.12 * (index - (len(corners) - 1) / 2) for index, corner in enumerate(corners)}
    for index, corner in enumerate(corners):
        colour = COLOURS[index % len(COLOURS)]
        rows = [(point, untrimmed, trimmed) for point, untrimmed, trimmed in data.values() if point.corner == corner]
        where = np.array([point.sample or 0 for point, _, _ in rows]) + shift[corner]
        before = np.array([untrimmed for _, untrimmed, _ in rows])
        after = np.array([trimmed for _, _, trimmed in rows])
        axis.plot(np.repeat(where, 2), before.ravel(), "o", markerfacecolor="none", color=colour, markersize=5,
                  label=f"{corner} untrimmed")
        axis.plot(np.repeat(where, after.shape[1]), after.ravel(), ".", color=colour, markersize=5,
                  label=f"{corner} trimmed")
    for sign in (1, -1):
        axis.axhline(sign * THRESHOLD_LIMIT_MV, color="black", linestyle=":", linewidth=1)
    axis.text(axis.get_xlim()[0], THRESHOLD_LIMIT_MV, " limit 2.3 mV", ha="left", va="bottom", fontsize=7)
    axis.axhline(0, color="grey", linewidth=0.5)
    samples = sorted({point.sample or 0 for point in chosen})
    axis.set_xticks(samples)
    axis.set_xlabel("mismatch sample" if any(samples) else "nominal run", fontsize=8)
    axis.set_ylabel("threshold error, input-referred (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, loc="upper right", ncol=len(corners))
    axis.set_title("Window threshold error before and after trim, 8-bit mode", fontsize=10)
    extra = "untrimmed: up and down at code 128, 27 C, 1.2 V; trimmed: up and down at codes 4, 128, 252 at the corner"
    return finish(figure, out / "trim.png", footnote(chosen, extra))


def two_columns(path, what):
    """A wrdata file of two columns and two rows or more."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise Missing(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 or len(data) < 2:
        raise Missing(f"{path} does not hold {what} columns")
    return data


# droop

def droop_wave(point, code):
    """Time from the start of the hold in us and the residue's change in LSB."""
    path = point.file(f"droop_code{code}.txt")
    data = two_columns(path, "time and residue")
    # the bench's own deck, or run.sp in a run of the deck that ran each code from power-up
    deck = point.file("droop.sp" if (point.folder / "droop.sp").is_file() else "run.sp")
    opened = re.findall(r"(?im)^\.param\b.*?\bopened\s*=\s*(\S+)", deck.read_text(errors="replace"))
    if not opened:
        raise Missing(f"{deck} sets no opened")
    start = seconds(opened[-1]) * 1e6 + HOLD_START_US
    time, residue = data[:, 0] * 1e6 - start, data[:, 1]
    inside = (time >= 0) & (time <= HOLD_US)
    if time[-1] < HOLD_US:
        raise Missing(f"{path} ends {time[-1]:.1f} us into the hold, before {HOLD_US} us")
    return time[inside], residue[inside]


def droop_data(runs):
    chosen = points(runs, "droop")
    return chosen, {label: {code: droop_wave(point, code) for code in DROOP_CODES} for label, point in labelled(chosen)}


def droop_plot(plt, runs, out):
    chosen, data = droop_data(runs)
    figure, axis = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    width = 1.2 if len(data) == 1 else 0.7
    for index, code in enumerate(DROOP_CODES):
        for number, waves in enumerate(data.values()):
            time, residue = waves[code]
            axis.plot(time, residue, color=COLOURS[index], linewidth=width, alpha=0.8,
                      label=f"code {code}" if number == 0 else None)
    for sign in (1, -1):
        axis.axhline(sign * DROOP_LIMIT_LSB, color="black", linestyle=":", linewidth=1)
    axis.text(HOLD_US, DROOP_LIMIT_LSB, "limit 0.25 LSB", ha="right", va="bottom", fontsize=7)
    axis.set_xlim(0, HOLD_US)
    top = max(DROOP_LIMIT_LSB, max(np.abs(residue).max() for waves in data.values() for _, residue in waves.values()))
    axis.set_ylim(-1.15 * top, 1.15 * top)
    axis.set_xlabel("time from the start of the hold (us)", fontsize=8)
    axis.set_ylabel("residue change, input-referred (8-bit LSB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    count = f", {len(data)} runs" if len(data) > 1 else ""
    axis.set_title(f"Droop over 200 us of idle input after a refresh{count}", fontsize=10)
    return finish(figure, out / "droop.png", footnote(chosen, "residue 0.9 LSB above the code's level"))


# model spectrum

def record_frequency(path, given):
    """The sine's frequency: given, or from a comment line of the record that says `at F Hz`."""
    if given:
        return given
    for line in Path(path).read_text(errors="replace").split("\n"):
        match = re.match(rf"\s*#.*\bat ({NUMBER}) Hz\b", line)
        if match:
            return float(match[1])
    raise Missing(f"{path} states no sine frequency in a comment line (`... at F Hz`); give --model-frequency")


def record_bits(samples):
    """8-bit mode if any code is not a multiple of four, else 6-bit mode."""
    return 8 if any(sample.code % STEPS[6] for sample in samples) else 6


def spectrum(samples, bits, frequency):
    """Frequencies and dBFS of the rebuilt input over the whole periods that rebuild analyses.

    The rebuild is resampled on rebuild's grid, about one tick apart over a whole number of
    periods, so that the sine and its harmonics fall on bins and need no window.
    """
    rebuild.check(samples, bits)
    times, levels = rebuild.sample_times(samples), rebuild.sample_levels(samples)
    start, periods = rebuild.window(times, frequency, None, 0.0)
    when = rebuild.grid(start, frequency, periods)
    values = rebuild.interpolate(times, levels, when)
    amplitude = np.abs(np.fft.rfft(values - values.mean())) * 2 / len(values)
    bins = np.arange(len(amplitude)) * frequency / periods
    return bins[1:], 20 * np.log10(np.maximum(amplitude[1:], 1e-12) / rebuild.FULL_SCALE), periods


def model_data(runs, record=None, frequency=None):
    """The record's samples, mode, frequency, spectrum and rebuild result, from a run or a file."""
    if record:
        chosen, path = [], Path(record)
        if not path.is_file():
            raise Missing(f"{path} is missing")
    else:
        chosen = points(runs, "model")
        if len(chosen) > 1:
            chosen = [point for point in chosen if point.corner == "typ" and point.sample is None] or chosen[:1]
        path = chosen[0].file("record.txt")
    try:
        samples = rebuild.read_samples(path)
        bits = record_bits(samples)
        frequency = record_frequency(path, frequency)
        result = rebuild.rebuild(samples, bits, frequency)
        bins, dbfs, periods = spectrum(samples, bits, frequency)
    except RecordError as error:
        raise Missing(f"{path}: {error}") from None
    return chosen, path, bits, frequency, result, bins, dbfs


def model_plot(plt, runs, out, record=None, frequency=None):
    chosen, path, bits, frequency, result, bins, dbfs = model_data(runs, record, frequency)
    figure, axis = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    axis.plot(bins, dbfs, color=COLOURS[0], linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlim(bins[0], bins[-1])
    axis.set_ylim(max(dbfs.min(), -160) - 5, 5)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("amplitude (dBFS)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.set_title(f"Model output spectrum, {bits}-bit mode, {frequency:g} Hz sine: "
                   f"SNDR {result.sndr_db:.1f} dB, ENOB {result.enob:.2f}", fontsize=10)
    where = f"record {path}" if record else footnote(chosen, "real-number model")
    extra = f"; {len(bins)} bins over {result.periods} periods, linear rebuild on a {TICK * 1e6:g} us grid"
    return finish(figure, out / "model_spectrum.png", where + extra)


# energy per sample

def activity_data(runs):
    """Idle power, each slope's samples, length and energy, and the fit of energy to
    idle power times length plus a dynamic energy per sample."""
    chosen = points(runs, "activity")
    if len(chosen) > 1:
        chosen = [point for point in chosen if point.corner == "typ" and point.sample is None] or chosen[:1]
    point = chosen[0]
    values = point.values()
    idle = point.value(values, "idle_uw")
    rows = []
    for segment in SEGMENTS:
        samples = point.value(values, f"{segment}_samples")
        if samples < 1:
            raise Missing(f"{point.folder}: the {segment} slope made no sample")
        rows.append((segment, samples, point.value(values, f"{segment}_us"), point.value(values, f"{segment}_pj")))
    # least squares over the idle segment and the slopes, energy = power x length + samples x dynamic
    lengths = [point.value(values, "idle_us")] + [length for _, _, length, _ in rows]
    counts = [point.value(values, "idle_samples")] + [samples for _, samples, _, _ in rows]
    energies = [point.value(values, "idle_pj")] + [energy for *_, energy in rows]
    (power, dynamic), *_ = np.linalg.lstsq(np.column_stack([lengths, counts]), np.array(energies), rcond=None)
    return chosen, idle, rows, power, dynamic


def activity_plot(plt, runs, out):
    chosen, idle, rows, power, dynamic = activity_data(runs)
    figure, axis = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    rate = np.array([samples / length for _, samples, length, _ in rows])
    energy = np.array([total / samples for _, samples, _, total in rows])
    line = np.logspace(math.log10(0.03), math.log10(3), 100)
    axis.plot(line, power / line + dynamic, color="grey", linewidth=1,
              label=f"fit: {power:.1f} uW / activity + {dynamic:.1f} pJ")
    axis.plot(rate, energy, "o", color=COLOURS[0], label=f"transistor run, idle {idle:.1f} uW")
    for (segment, samples, *_), x, y in zip(rows, rate, energy):
        axis.annotate(f"{int(samples)} samples, {y:.0f} pJ", (x, y), textcoords="offset points", xytext=(6, 4), fontsize=7)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("input activity (samples per us)", fontsize=8)
    axis.set_ylabel("energy per sample (pJ)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title("Energy per sample against input activity, 8-bit mode", fontsize=10)
    extra = "supply and references, controller not included; slopes of 0.1, 0.3 and 1 LSB/us, each with 1.5 us of settling"
    return finish(figure, out / "activity.png", footnote(chosen, extra))


# noise

def noise_data(runs):
    """Input-referred densities of the OTA and the comparator, and the deck's figures."""
    chosen = points(runs, "noise")
    if len(chosen) > 1:
        chosen = [point for point in chosen if point.corner == "typ" and point.sample is None] or chosen[:1]
    point = chosen[0]
    values = point.values()
    figures = {name: point.value(values, name) for name in NOISE_FIGURES}
    spectra = {}
    for name in ("ota", "comparator"):
        spectra[name] = two_columns(point.file(f"{name}_noise.txt"), "frequency and density").T
    return chosen, figures, spectra


def noise_plot(plt, runs, out):
    chosen, figures, spectra = noise_data(runs)
    figure, axis = plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)
    frequency, density = spectra["ota"]
    axis.loglog(frequency, density, color=COLOURS[0],
                label=f"OTA in tracking feedback, {figures['ota_noise_uv']:.0f} uV rms")
    frequency, density = spectra["comparator"]
    axis.loglog(frequency, density / FRONT_END_GAIN, color=COLOURS[1],
                label=f"one comparator, {figures['comparator_noise_uv'] / FRONT_END_GAIN:.0f} uV rms")
    axis.axvspan(1e3, 1e7, color="grey", alpha=0.1, label="band of the rms figures")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("input-referred density (nV/sqrt(Hz))", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(f"Input-referred noise, {figures['input_noise_uv']:.0f} uV rms from 1 kHz to 10 MHz", fontsize=10)
    extra = (f"referred to the converter's input; through OTA and comparator {figures['decision_noise_uv']:.0f} uV rms "
             f"in their {figures['decision_bandwidth_hz'] / 1e6:.2f} MHz bandwidth")
    return finish(figure, out / "noise.png", footnote(chosen, extra))


# output

def finish(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=6, color="#444444", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)
    return path


def show_values(name, runs, arguments):
    """The numbers behind one curve, as text."""
    if name == "loopdelay":
        _, data = loopdelay_data(runs)
        for label, delays in data.items():
            for (bits, direction), values in sorted(delays.items()):
                print(f"loopdelay {label} {bits}-bit {direction}: " + " ".join(f"{value:.3f}" for value in values) + " us")
    elif name == "trim":
        _, data = trim_data(runs)
        for label, (_, untrimmed, trimmed) in data.items():
            worst = max(abs(value) for value in trimmed)
            print(f"trim {label}: untrimmed up {untrimmed[0]:.3f} dn {untrimmed[1]:.3f} mV, trimmed worst {worst:.3f} mV")
    elif name == "droop":
        _, data = droop_data(runs)
        for label, waves in data.items():
            print(f"droop {label}: " + ", ".join(f"code {code} {waves[code][1][-1]:+.4f}" for code in DROOP_CODES) + " LSB at 200 us")
    elif name == "model":
        _, path, bits, frequency, result, bins, dbfs = model_data(runs, arguments.model_record, arguments.model_frequency)
        print(f"model {path}: {bits}-bit, {frequency:g} Hz, {result.periods} periods, "
              f"SNDR {result.sndr_db:.2f} dB, ENOB {result.enob:.2f}, sine {dbfs.max():.1f} dBFS, "
              f"next largest bin {np.sort(dbfs)[-2]:.1f} dBFS")
    elif name == "activity":
        _, idle, rows, power, dynamic = activity_data(runs)
        print(f"activity idle {idle:.2f} uW; fit {power:.2f} uW and {dynamic:.2f} pJ per sample")
        for segment, samples, length, total in rows:
            print(f"activity {segment}: {int(samples)} samples in {length:.2f} us, {samples / length:.3f} per us, "
                  f"{total:.1f} pJ, {total / samples:.1f} pJ per sample")
    elif name == "noise":
        _, figures, _ = noise_data(runs)
        print("noise " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", type=Path, help="run folders, each holding spec/BENCH/POINT/")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "figures", help="folder for the PNGs (default doc/figures)")
    parser.add_argument("--only", default=",".join(CURVES), help=f"curves to draw, of {', '.join(CURVES)} (default all)")
    parser.add_argument("--model-record", help="a record of `code dt up` lines to draw in place of the run's record.txt")
    parser.add_argument("--model-frequency", type=float, help="the model sine's frequency in Hz, if its record does not state it")
    parser.add_argument("--values", action="store_true", help="print the numbers behind each curve and draw nothing")
    arguments = parser.parse_args(argv)
    wanted = [name for name in arguments.only.split(",") if name]
    if unknown := [name for name in wanted if name not in CURVES]:
        parser.error(f"unknown curves {', '.join(unknown)}; they are {', '.join(CURVES)}")
    if missing := [str(run) for run in arguments.runs if not run.is_dir()]:
        print(f"error: no run folder {', '.join(missing)}", file=sys.stderr)
        return 2
    try:
        if arguments.values:
            for name in wanted:
                show_values(name, arguments.runs, arguments)
            return 0
        try:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot as plt
        except ImportError:
            print(f"error: matplotlib is not installed for {sys.executable}; `{sys.executable} -m pip install matplotlib`",
                  file=sys.stderr)
            return 2
        arguments.out.mkdir(parents=True, exist_ok=True)
        draw = {"loopdelay": loopdelay_plot, "trim": trim_plot, "droop": droop_plot, "activity": activity_plot,
                "noise": noise_plot,
                "model": lambda plt, runs, out: model_plot(plt, runs, out, arguments.model_record, arguments.model_frequency)}
        for name in wanted:
            path = draw[name](plt, arguments.runs, arguments.out)
            plt.close("all")
            print(f"wrote {path}")
    except Missing as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
