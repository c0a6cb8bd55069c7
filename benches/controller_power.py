"""Power of the controller at an idle input, from its netlist with the kit's typical Liberty.

The controller goes through OpenROAD-flow-scripts with the flow's own configuration as far
as clock tree synthesis (synth, floorplan, place, cts), so that the clock tree and its
buffers exist. OpenROAD writes the netlist of that stage. Icarus runs it with the kit's
cell models at an idle input (up = dn = 0, mode6 fixed) from reset through the power-up
hold and the walk refresh, in 8-bit and in 6-bit mode, and dumps the value changes over
one periodic refresh interval. The RTL runs the same bench, and the two must agree on the
edges that start the refreshes and on a digest of every output at every clock. The cell
models get 0.1 ns from clock to flop output, so that the zero-time steps of the clock
tree's buffers and gates cannot let a flop take data launched on its own edge. OpenROAD
then reads the typical Liberty (1.2 V, 25 C), the placed and clock-synthesised design with
wire loads estimated from its placement, the flow's SDC and the dump, and reports the
power of each group. On this controller the estimate after CTS reads 5 to 20 percent
above the routed design with extracted parasitics and the same dump.

measure(work) returns the figures. It first empties the folders logs, objects, reports,
results and power in work. Run as a script it prints the figures as name = number lines,
with the work folder from the first argument or SIGNOFF_DIR (build/controller_power by
default).
"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
BENCH = ROOT / "tests" / "logic" / "idle_power_bench.sv"
DESIGN = "controller"
PLATFORM = "ihp-sg13g2"
STEPS = ["synth", "floorplan", "place", "cts"]
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
MODES = {"": 0, "_6b": 1}
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
# the periodic refresh at an idle input: 1600 clocks of age, then its own few clocks
WINDOW_CLOCKS = (1600, 1620)
HANG_SECONDS = 600
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

POWER_TCL = """\
foreach name {POWER_ODB POWER_LIB POWER_SDC POWER_RC POWER_VCD POWER_SCOPE} {
  if { ![info exists ::env($name)] } {
    puts "error: $name is not set"
    exit 1
  }
}
read_liberty $::env(POWER_LIB)
read_db $::env(POWER_ODB)
read_sdc $::env(POWER_SDC)
set_propagated_clock [all_clocks]
source $::env(POWER_RC)
estimate_parasitics -placement
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation
puts "power report begins"
report_power -digits 6
puts "power report ends"
"""

NETLIST_TCL = """\
read_db $::env(POWER_ODB)
write_verilog $::env(POWER_NETLIST)
"""


class PowerError(Exception):
    pass


def tail(path, lines=25):
    text = path.read_text(errors="replace").splitlines() if path.exists() else []
    return "\n".join(text[-lines:])


def run(step, command, log, env=None, cwd=None):
    with open(log, "w") as out:
        try:
            status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                    timeout=HANG_SECONDS).returncode
        except subprocess.TimeoutExpired:
            raise PowerError(f"{step} ran past {HANG_SECONDS} s, see {log}")
    if status != 0:
        raise PowerError(f"{step} failed, {command[0]} exited {status}, see {log}:\n{tail(log)}")
    return log.read_text(errors="replace")


def need(path):
    if not path.is_file():
        raise PowerError(f"missing {path}")
    return path


def rtl_sources():
    """The RTL files that the flow's configuration names."""
    text = need(FLOW / "config.mk").read_text()
    match = re.search(r"^export VERILOG_FILES\s*=\s*(.+)$", text, re.M)
    if not match:
        raise PowerError("flow/config.mk names no VERILOG_FILES")
    files = [Path(word.replace("$(PROJECT_DIR)", str(ROOT))) for word in match.group(1).split()]
    return [need(path) for path in files]


def delayed_outputs(library, copy):
    """The kit's cell models with 0.1 ns from clock to output in every flop.

    The models have no delays, and the clock tree's buffers and gates then reach some
    flops a few zero-time steps after others, so that a flop could take data launched on
    the same edge. A tenth of a nanosecond from clock to output orders them as the timed
    design does, where hold is met.
    """
    text = library.read_text()
    modules = re.split(r"(?=^module )", text, flags=re.M)
    changed = 0
    for index, module in enumerate(modules):
        if "ihp_dff" in module:
            module, count = re.subn(r"^(\s*)buf \((Q|Q_N), ", r"\1buf #(0.1) (\2, ", module, flags=re.M)
            if count == 0:
                raise PowerError(f"no output buffer found in a flop model of {library}")
            changed += 1
            modules[index] = module
    if changed < 5:
        raise PowerError(f"only {changed} flop models found in {library}")
    copy.write_text("".join(modules))
    return copy


def bench_results(text, source):
    """The bench's 'result NAME VALUES' lines."""
    found = {}
    for line in text.splitlines():
        if line.startswith("result "):
            words = line.split()
            found[words[1]] = words[2:]
    for name in ("refresh_edges", "window_clocks", "window_ns", "window_samples", "mode_sel", "unknown_reads",
                 "output_digest"):
        if name not in found:
            raise PowerError(f"no {name} from the bench in {source}")
    return found


def simulate(work, name, image, mode6, vcd=None):
    log = work / f"{name}.log"
    command = ["vvp", "-n", str(image), f"+mode6={mode6}", f"+vcd={vcd or os.devnull}"]
    text = run(f"the {name} run", command, log)
    if "FATAL" in text or "fatal" in text.lower():
        raise PowerError(f"the {name} run stopped, see {log}")
    return bench_results(text, log)


def power_groups(text, source):
    """Internal, switching, leakage and total power in watts for each group of report_power."""
    if "power report begins" not in text or "power report ends" not in text:
        raise PowerError(f"no power report in {source}")
    report = text.split("power report begins", 1)[1].split("power report ends", 1)[0]
    groups = {}
    for line in report.splitlines():
        words = line.split()
        if words and words[0] in GROUPS:
            values = words[1:]
            if len(values) != 5 or not all(re.fullmatch(NUMBER, value) for value in values[:4]) \
                    or not values[4].endswith("%"):
                raise PowerError(f"unreadable power line in {source}: {line.strip()}")
            numbers = [float(value) for value in values[:4]]
            if not all(math.isfinite(value) and value >= 0 for value in numbers):
                raise PowerError(f"power line out of range in {source}: {line.strip()}")
            groups[words[0]] = dict(zip(("internal", "switching", "leakage", "total"), numbers))
    missing = [group for group in GROUPS if group not in groups]
    if missing:
        raise PowerError(f"no {', '.join(missing)} row in the power report of {source}")
    total = groups["Total"]["total"]
    summed = sum(groups[group]["total"] for group in GROUPS[:-1])
    if total <= 0 or abs(summed - total) > 1e-3 * total + 1e-10:
        raise PowerError(f"the power groups of {source} sum to {summed:.6g} W, not to the total {total:.6g} W")
    return groups


def activity_counts(text, source):
    """report_activity_annotation's counts of pins annotated from the dump and left out."""
    counts = []
    for origin in ("vcd", "unannotated"):
        match = re.search(rf"^\s*{origin}\s+(\d+)\s*$", text, re.M)
        if not match:
            raise PowerError(f"no count of {origin} pins in {source}")
        counts.append(int(match.group(1)))
    return counts


def measure(work):
    work = Path(work).resolve()
    began = time.monotonic()
    print(f"controller_power: {DESIGN} through OpenROAD-flow-scripts, steps {' '.join(STEPS)}, in {work}")
    print("controller_power: then its netlist in Icarus with the kit's cell models at an idle input,")
    print("controller_power: 8-bit and 6-bit, and OpenROAD report_power at typ with each run's value changes:")
    print("controller_power: about a minute on one core")

    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise PowerError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    home = Path(home)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    library = need(models / "sg13g2_stdcell.v")
    primitives = need(models / "sg13g2_udp.v")
    for tool in ("make", "yosys", "openroad", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise PowerError(f"{tool} is not on PATH")
    platform = home / "platforms" / PLATFORM
    liberty = need(platform / "lib" / LIBERTY)
    rc = need(platform / "setRC.tcl")
    sdc = need(FLOW / "constraint.sdc")
    sources = rtl_sources()

    # every run starts from nothing
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results", "power"):
        shutil.rmtree(work / folder, ignore_errors=True)
    for log in work.glob("make_*.log"):
        log.unlink()
    out = work / "power"
    out.mkdir()
    cells = [delayed_outputs(library, out / "sg13g2_stdcell.v"), primitives]

    # Yosys's abc hangs where TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    for step in STEPS:
        start = time.monotonic()
        run(step, make + [step], work / f"make_{step}.log", env)
        print(f"controller_power: {step} done in {time.monotonic() - start:.0f} s")
    odb = need(work / "results" / PLATFORM / DESIGN / "base" / "4_cts.odb")

    openroad = ["openroad", "-threads", "1", "-no_init", "-exit"]
    netlist = out / f"{DESIGN}_cts.v"
    script = out / "netlist.tcl"
    script.write_text(NETLIST_TCL)
    run("write_verilog", openroad + [str(script)], out / "netlist.log",
        dict(env, POWER_ODB=str(odb), POWER_NETLIST=str(netlist)))
    need(netlist)
    flops = len(re.findall(r"^\s*sg13g2_s?df\w*\s", netlist.read_text(), re.M))
    gates = len(re.findall(r"^\s*sg13g2_s?lgcp\w*\s", netlist.read_text(), re.M))

    # the netlist and the RTL, each with the bench
    images = {}
    for name, files in (("gate", [netlist, *cells]), ("rtl", sources)):
        image = out / f"{name}.vvp"
        run(f"iverilog ({name})", ["iverilog", "-g2012", "-o", str(image), *map(str, files), str(need(BENCH))],
            out / f"iverilog_{name}.log")
        images[name] = need(image)

    script = out / "power.tcl"
    script.write_text(POWER_TCL)
    figures = {}
    for suffix, mode6 in MODES.items():
        bits = 6 if mode6 else 8
        vcd = out / f"idle{suffix or '_8b'}.vcd"
        gate = simulate(out, f"gate{suffix or '_8b'}", images["gate"], mode6, vcd)
        rtl = simulate(out, f"rtl{suffix or '_8b'}", images["rtl"], mode6)
        for name in ("refresh_edges", "window_clocks", "window_samples", "mode_sel", "output_digest"):
            if gate[name] != rtl[name]:
                raise PowerError(f"{bits}-bit: the netlist gives {name} {' '.join(gate[name])}, "
                                 f"the RTL {' '.join(rtl[name])}")
        clocks = int(gate["window_clocks"][0])
        if not WINDOW_CLOCKS[0] <= clocks <= WINDOW_CLOCKS[1] or int(gate["unknown_reads"][0]) != 0 \
                or int(gate["mode_sel"][0]) != mode6:
            raise PowerError(f"{bits}-bit: the idle run gave a window of {clocks} clocks, "
                             f"{gate['unknown_reads'][0]} unknown reads and mode_sel {gate['mode_sel'][0]}")
        window_ns = float(gate["window_ns"][0])
        if abs(window_ns - 125.0 * clocks) > 0.01:
            raise PowerError(f"{bits}-bit: the dump spans {window_ns} ns, not {clocks} clocks")
        need(vcd)

        log = out / f"power{suffix or '_8b'}.log"
        text = run(f"report_power ({bits}-bit)", openroad + [str(script)], log,
                   dict(env, POWER_ODB=str(odb), POWER_LIB=str(liberty), POWER_SDC=str(sdc), POWER_RC=str(rc),
                        POWER_VCD=str(vcd), POWER_SCOPE="idle_power_bench/dut"))
        annotated, unannotated = activity_counts(text, log)
        if annotated < 100 or unannotated != 0:
            raise PowerError(f"{bits}-bit: {annotated} pins annotated from the dump and {unannotated} not, see {log}")
        groups = power_groups(text, log)
        name = f"controller{suffix}"
        figures[f"{name}_uw"] = groups["Total"]["total"] * 1e6
        figures[f"{name}_clock_uw"] = groups["Clock"]["total"] * 1e6
        figures[f"{name}_sequential_uw"] = groups["Sequential"]["total"] * 1e6
        figures[f"{name}_combinational_uw"] = groups["Combinational"]["total"] * 1e6
        figures[f"{name}_leakage_uw"] = groups["Total"]["leakage"] * 1e6
        figures[f"{name}_window_us"] = window_ns / 1000.0
        figures[f"{name}_window_samples"] = float(gate["window_samples"][0])
    figures["controller_flops"] = float(flops)
    figures["controller_clock_gates"] = float(gates)
    print(f"controller_power: {flops} flops and {gates} clock gates, done in {time.monotonic() - began:.0f} s, "
          f"logs in {out}")
    return figures


def main():
    sys.stdout.reconfigure(line_buffering=True)
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    else:
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller_power")
    figures = measure(work)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except PowerError as error:
        print(f"controller_power: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
