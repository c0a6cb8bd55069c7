import json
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
DESIGN = "controller"
PLATFORM = "ihp-sg13g2"
STEPS = ["synth", "floorplan", "place", "cts", "route"]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
RESULT = re.compile(r"^result (\w+) (\S+)$")


class FlowError(Exception):
    pass


def tail(path, lines=25):
    text = path.read_text(errors="replace").splitlines() if path.exists() else []
    return "\n".join(text[-lines:])


def run(step, command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"{step} failed, {command[0]} exited {status}, see {log}:\n{tail(log)}")


def results(log, names):
    """The named 'result NAME VALUE' lines of a Tcl script's log, each a finite number."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = RESULT.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise FlowError(f"no {name} in {log}")
        try:
            value = float(found[name])
        except ValueError:
            raise FlowError(f"{name} in {log} is {found[name]!r}, not a number")
        if not math.isfinite(value):
            raise FlowError(f"{name} in {log} is {found[name]}: nothing was timed")
        values[name] = found[name]
    return values


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def main():
    # progress shows while a caller reads through a pipe
    sys.stdout.reconfigure(line_buffering=True)
    start = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    print(f"flow: {DESIGN} through OpenROAD-flow-scripts on {PLATFORM}, steps {' '.join(STEPS)},")
    print("flow: then OpenSTA at the slow and fast corners with a 5% derate and a DRC of the routed design,")
    print(f"flow: about 6 minutes on two cores, most of it in detailed routing, in {work}")

    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    home = Path(home)
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    # every run starts from nothing
    for folder in ("logs", "objects", "reports", "results", "checks"):
        shutil.rmtree(work / folder, ignore_errors=True)
    for log in work.glob("make_*.log"):
        log.unlink()
    checks = work / "checks"
    checks.mkdir(parents=True)
    openroad = ["openroad", "-threads", "2", "-no_init", "-exit"]

    # Yosys's abc hangs where TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]
    for step in STEPS:
        began = time.monotonic()
        run(step, make + [step], work / f"make_{step}.log", env)
        print(f"flow: {step} done in {time.monotonic() - began:.0f} s")

    stage = f"{PLATFORM}/{DESIGN}/base"
    routed = need(work / "results" / stage / "5_route.odb")
    metrics = json.loads(need(work / "logs" / stage / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("the detailed router's metrics have no detailedroute__route__drc_errors")
    router = int(metrics["detailedroute__route__drc_errors"])

    platform = home / "platforms" / PLATFORM
    figures = {}
    for corner, liberty in LIBERTY.items():
        corner_env = dict(
            env,
            FLOW_ODB=str(routed),
            FLOW_LIB=str(need(platform / "lib" / liberty)),
            FLOW_SDC=str(need(FLOW / "constraint.sdc")),
            FLOW_RCX=str(need(platform / "rcx_patterns.rules")),
            FLOW_CORNER=corner,
            FLOW_REPORTS=str(checks),
        )
        log = checks / f"{corner}.log"
        run(f"timing at {corner}", openroad + [str(FLOW / "timing.tcl")], log, corner_env)
        slack = results(log, ["setup_slack", "hold_slack"])
        for report in ("setup", "hold", "electrical", "check_setup", "annotation"):
            need(checks / f"{corner}_{report}.rpt")
        figures[f"setup_slack_{corner}_ns"] = slack["setup_slack"]
        figures[f"hold_slack_{corner}_ns"] = slack["hold_slack"]

    drc_env = dict(env, FLOW_ODB=str(routed), FLOW_REPORTS=str(checks))
    log = checks / "drc.log"
    run("drc", openroad + [str(FLOW / "drc.tcl")], log, drc_env)
    counts = results(log, ["drc_markers", "antenna_nets"])
    markers = int(float(counts["drc_markers"]))
    antennas = int(float(counts["antenna_nets"]))
    listed = need(checks / "check_drc.rpt").read_text().count("violation type:")
    if listed != markers:
        raise FlowError(f"check_drc found {markers} markers but its report lists {listed}")
    need(checks / "check_antennas.rpt")

    print(f"flow: violations: router {router}, check_drc {markers}, antenna nets {antennas}")
    print(f"flow: reports in {checks}, done in {time.monotonic() - start:.0f} s")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]}")
    print(f"route_violations = {router + markers + antennas}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
