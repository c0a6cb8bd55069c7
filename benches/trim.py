"""Trim search and trimmed window thresholds for one corner and mismatch sample."""

import os
import re
import subprocess
from pathlib import Path

from decks import SimulationError, check, flattened, run

ROOT = Path(__file__).resolve().parents[1]
SEARCH_TEMP, SEARCH_VDD = 27, 1.2
CODES = (4, 128, 252)
FULL_TRIM = 15
# input travel each side of the level, in LSB: the full trim and the offset need 5, while
# the untrimmed and trimmed thresholds lie within 1 LSB of the ideal ones
SPAN_FULL, SPAN_NEAR = 5, 3


def header(temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    return text


def trim_bits(prefix, value):
    """A signed trim value as its sign bit and four magnitude bits."""
    magnitude = abs(value)
    bits = {f"{prefix}4": int(value < 0)}
    bits |= {f"{prefix}{bit}": (magnitude >> bit) & 1 for bit in range(4)}
    return " ".join(f"{name}={level}" for name, level in bits.items())


def simulate(name, body, wanted):
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check(name, done.returncode, log)
    values = {}
    for key, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log):
        try:
            values[key.lower()] = float(number)
        except ValueError:
            pass
    missing = [key for key in wanted if key not in values]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)}; see {name}.log")
    return values


def thresholds(name, temp, vdd, code, trim_up, trim_down, span=SPAN_NEAR):
    body = "\n".join([
        header(temp, vdd),
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f".param code={code} mode6=0 span={span}",
        f".param {trim_bits('tu', trim_up)} {trim_bits('td', trim_down)}",
        flattened(ROOT / "benches" / "threshold.sp"),
    ])
    values = simulate(name, body, ["up_error_mv", "dn_error_mv"])
    # input-referred, in mV, against the ideal level of each threshold
    return values["up_error_mv"], values["dn_error_mv"]


def trim_steps(name, temp, vdd):
    """The comparator bench's sweep of all 32 trim codes, referred to the converter input."""
    deck = (ROOT / "benches" / "comparator.sp").read_text().split("\n", 1)[1]
    deck = re.sub(r"(?m)^\.end\s*$", "", deck)
    body = "\n".join([header(temp, vdd), f'.include "{os.environ["SIGNOFF_NETLIST"]}"', deck])
    values = simulate(name, body, ["trim_step_input_mv"])
    return values["trim_step_input_mv"]


def choose(offset, plus, minus):
    """The trim value that best cancels offset, from the thresholds with trim at +15 and -15.

    Each direction's shift gives its polarity and mean step, and the code is taken from the
    direction that opposes the offset. The margin is the smaller range less the offset, so
    that it holds for an offset of either sign.
    """
    plus_shift, minus_shift = plus - offset, minus - offset
    if plus_shift == 0 or minus_shift == 0 or (plus_shift > 0) == (minus_shift > 0):
        raise SimulationError("the trim does not move the threshold both ways")
    shift, sign = (plus_shift, 1) if (plus_shift > 0) == (offset < 0) else (minus_shift, -1)
    value = sign * max(0, min(FULL_TRIM, round(-offset / shift * FULL_TRIM)))
    return value, min(abs(plus_shift), abs(minus_shift)) - abs(offset)


def main():
    """Search at 27 C and 1.2 V on the corner's process, then hold the trim at the corner.

    The search takes the untrimmed thresholds at code 128 and the thresholds with both trims
    at +15 and at -15. The chosen codes are then held while the thresholds at codes 4, 128
    and 252 are taken at the corner itself.
    """
    corner_temp, corner_vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    up0, down0 = thresholds("search_untrimmed", SEARCH_TEMP, SEARCH_VDD, 128, 0, 0)
    up_plus, down_plus = thresholds("search_plus", SEARCH_TEMP, SEARCH_VDD, 128, FULL_TRIM, FULL_TRIM, SPAN_FULL)
    up_minus, down_minus = thresholds("search_minus", SEARCH_TEMP, SEARCH_VDD, 128, -FULL_TRIM, -FULL_TRIM, SPAN_FULL)
    trim_up, margin_up = choose(up0, up_plus, up_minus)
    trim_down, margin_down = choose(down0, down_plus, down_minus)
    print(f"untrimmed_up_mv = {up0:.4f}")
    print(f"untrimmed_dn_mv = {down0:.4f}")
    print(f"range_up_plus_mv = {up_plus - up0:.4f}")
    print(f"range_up_minus_mv = {up_minus - up0:.4f}")
    print(f"range_dn_plus_mv = {down_plus - down0:.4f}")
    print(f"range_dn_minus_mv = {down_minus - down0:.4f}")
    print(f"trim_up_code = {trim_up}")
    print(f"trim_dn_code = {trim_down}")

    worst = 0.0
    for code in CODES:
        up, down = thresholds(f"corner_code{code}", corner_temp, corner_vdd, code, trim_up, trim_down)
        print(f"up_error_code{code}_mv = {up:.4f}")
        print(f"dn_error_code{code}_mv = {down:.4f}")
        worst = max(worst, abs(up), abs(down))
    step = trim_steps("trim_step", corner_temp, corner_vdd)
    print(f"threshold_error_mv = {worst:.4f}")
    print(f"step_mv = {step:.4f}")
    print(f"range_margin_mv = {min(margin_up, margin_down):.4f}")
    return 0


if __name__ == "__main__":
    run(main)
