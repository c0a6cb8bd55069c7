"""Self-checking controller bench in Icarus, every case, for one run of the logic bench.

The controller is compiled twice with the bench in tests/logic: once with the real-number
front end of model/, which most cases use, and once with the ideal front end of
tests/logic/frontend_ideal.sv for the nine D2 time-base sequences of 10,000 samples each.
The model steps its residue every 2 ns for 1 us after each move of the array, so one such
sequence took 261 s with it against about 10 s with the ideal front end, and the time base
that they test depends only on the clock edges at which the comparators assert.

Cases run in two processes. Each prints its failed checks and one result line, and writes
every sample with the crossing it took to CASE.samples in the work folder. The eight release
cases play one input with rst_n rising at eight offsets across one clock period and also
write every change of the outputs to CASE.trace. Their samples and traces must match those
of the first, line for line, and each line that differs counts as a failure. The figures
are failures, the failed checks over all cases with those lines, and reset_unknown_outputs,
the output bits unknown at any read after the first reset in the reset case.
"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ["tests/logic/controller_bench.sv"]
CONTROLLER = ["rtl/controller.sv", "rtl/clock_gate.sv"]
PROCESSES = 2
# A hang at one instant of simulated time never reaches a case's limit of simulated time,
# so a wall-clock bound backs it up.
HANG_SECONDS = 1200
RELEASES = [f"release{eighth}" for eighth in range(8)]
FIGURES = ("checks", "failures", "samples", "crossings", "matched", "missed", "keep_alives", "refreshes",
           "periodic", "longest_refresh_gap_us", "delay_us", "late_us", "dt_error_ticks",
           "summed_dt_error_ticks", "exempt", "exempt_delay_us", "exempt_dt_error_ticks", "collided",
           "covered_clocks", "unknown_output_bits", "simulated_us")


def cases():
    """(name, front end, plusargs, limit of simulated time in us, rough CPU cost for ordering)."""
    table = [
        ("R4_sine", "model", ["+case=R4_sine"], 6000, 55),
        ("R5_overrange", "model", ["+case=R5_overrange"], 2500, 12),
        ("R10_collisions", "model", ["+case=R10_collisions"], 5000, 40),
        ("R12_modes", "model", ["+case=R12_modes"], 3000, 12),
    ]
    for fraction in range(8):
        table.append((f"D2_fraction{fraction}", "ideal", ["+case=D2_fraction", f"+fraction={fraction}"], 30000, 9))
    table.append(("D2_random", "ideal", ["+case=D2_random"], 60000, 13))
    for bits in (8, 6):
        for slope in ("0.05", "0.10", "0.20", "0.43", "0.70", "1.00"):
            table.append((f"D7_{bits}bit_{slope}", "model", ["+case=D7_slope", f"+bits={bits}", f"+slope={slope}"],
                          1000, 1 + 6 * float(slope)))
    table += [
        ("walk8", "model", ["+case=walk8"], 1000, 3),
        ("walk6", "model", ["+case=walk6"], 1000, 2),
        ("idle", "model", ["+case=idle"], 1500, 1),
        ("reset", "model", ["+case=reset"], 500, 1),
    ]
    for eighth, name in enumerate(RELEASES):
        table.append((name, "model", ["+case=release", f"+eighth={eighth}"], 500, 1))
    return table


def compile_bench(work):
    """One simulation image for each front end."""
    models = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "model").glob("*.sv")
                    if path.name != "model_bench.sv")
    if not models:
        raise RuntimeError("no model sources in model/")
    images = {}
    for front, sources in (("model", models), ("ideal", ["tests/logic/frontend_ideal.sv"])):
        image = work / f"{front}.vvp"
        command = ["iverilog", "-g2012", "-Wall", "-I", "tests/logic", "-o", str(image),
                   *CONTROLLER, *sources, *BENCH]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        for line in (done.stdout + done.stderr).splitlines():
            print(f"iverilog ({front}): {line}")
        if done.returncode != 0 or not image.exists():
            raise RuntimeError(f"iverilog failed for the {front} front end (exit {done.returncode})")
        images[front] = image
    return images


def run_case(work, images, case):
    began = time.monotonic()
    outcome = simulate(work, images, case)
    return (*outcome, time.monotonic() - began)


def simulate(work, images, case):
    name, front, plusargs, limit, _ = case
    log = work / f"{name}.log"
    command = ["vvp", "-n", str(images[front]), *plusargs, f"+limit_us={limit}", f"+record={work / name}.samples"]
    if name in RELEASES:
        command.append(f"+trace={work / name}.trace")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        return name, front, None, [], f"no end after {HANG_SECONDS} s of wall time"
    log.write_text(done.stdout + done.stderr)
    lines = done.stdout.splitlines()
    fails = [line for line in lines if line.startswith("fail ")]
    if any(line.startswith("timeout ") for line in lines):
        return name, front, None, fails, f"passed its limit of {limit} us of simulated time"
    if done.returncode != 0:
        return name, front, None, fails, f"vvp exit {done.returncode}, see {log}"
    results = [line.split() for line in lines if line.startswith("result ")]
    if len(results) != 1:
        return name, front, None, fails, f"{len(results)} result lines, see {log}"
    words = results[0]
    if len(words) != 2 + 2 * len(FIGURES) or words[1] != name:
        return name, front, None, fails, f"unreadable result line, see {log}"
    figures = {}
    for key, value in zip(words[2::2], words[3::2]):
        if key not in FIGURES:
            return name, front, None, fails, f"unknown figure {key}, see {log}"
        figures[key] = float(value)
    if set(figures) != set(FIGURES):
        return name, front, None, fails, f"figures missing, see {log}"
    if figures["checks"] < 1 or figures["failures"] != sum(1 for line in fails if " more failures " not in line) \
            + sum(int(line.split(": ")[-1].split()[0]) for line in fails if " more failures " in line):
        return name, front, None, fails, f"failure count does not match the failed checks, see {log}"
    return name, front, figures, fails, None


def release_differences(work):
    """Lines of the release cases' samples and traces that differ from the first case's,
    the comment lines left out, and a line on each case that differs."""
    total, notes = 0, []
    for suffix in ("samples", "trace"):
        records = {}
        for name in RELEASES:
            path = work / f"{name}.{suffix}"
            if not path.is_file():
                raise RuntimeError(f"no {path}")
            records[name] = [line for line in path.read_text().splitlines() if not line.startswith("#")]
            if len(records[name]) < 10:
                raise RuntimeError(f"{path} holds {len(records[name])} lines, too few to compare")
        first = records[RELEASES[0]]
        for name in RELEASES[1:]:
            other = records[name]
            differing = [index for index, (a, b) in enumerate(zip(first, other)) if a != b]
            count = len(differing) + abs(len(first) - len(other))
            total += count
            if count:
                at = differing[0] if differing else min(len(first), len(other))
                notes.append(f"fail {name} release: {count} lines of its {suffix} differ from {RELEASES[0]}'s, "
                             f"the first at record {at + 1}")
    return total, notes


def main():
    began = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        images = compile_bench(work)
    except RuntimeError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    table = cases()
    order = sorted(table, key=lambda case: -case[4])
    with ThreadPoolExecutor(PROCESSES) as pool:
        done = {result[0]: result for result in pool.map(lambda case: run_case(work, images, case), order)}

    print(f"{'case':16} {'front':5} {'result':6} {'samples':>7} {'missed':>6} {'keep':>4} {'refresh':>7} "
          f"{'longest':>8} {'delay':>8} {'late':>8} {'dt err':>6} {'sum err':>7} {'checks':>7} {'failed':>6} "
          f"{'time':>5}")
    failures = 0
    errors = []
    details = []
    unknown = None
    for name, *_ in table:
        _, front, figures, fails, error, seconds = done[name]
        if error:
            errors.append(f"{name}: {error}")
            print(f"{name:16} {front:5} ERROR  {error}")
        else:
            failures += int(figures["failures"])
            verdict = "PASS" if figures["failures"] == 0 else "FAIL"
            print(f"{name:16} {front:5} {verdict:6} {figures['samples']:7.0f} {figures['missed']:6.0f} "
                  f"{figures['keep_alives']:4.0f} {figures['refreshes']:7.0f} "
                  f"{figures['longest_refresh_gap_us']:6.1f}us {figures['delay_us']:6.3f}us "
                  f"{figures['late_us']:6.3f}us {figures['dt_error_ticks']:6.3f} "
                  f"{figures['summed_dt_error_ticks']:7.3f} {figures['checks']:7.0f} {figures['failures']:6.0f} "
                  f"{seconds:4.0f}s")
            if name == "reset":
                unknown = int(figures["unknown_output_bits"])
        details += fails[:5]
        if len(fails) > 5:
            details.append(f"fail {name}: {len(fails) - 5} more lines in {work / name}.log")
    try:
        different, notes = release_differences(work)
    except RuntimeError as error:
        errors.append(f"release: {error}")
    else:
        failures += different
        details += notes
        print(f"release: {len(RELEASES)} offsets across one clock period, {different} lines of samples and "
              f"output traces differ from {RELEASES[0]}'s")
    for line in details:
        print(line)
    print(f"logic: {len(table)} cases on {PROCESSES} processes in {time.monotonic() - began:.0f} s, "
          f"samples and logs in {work}")
    if errors or unknown is None:
        for error in errors or ["the reset case gave no figure"]:
            print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
