"""Trim search and trimmed window thresholds for one corner and mismatch sample."""

import os
import re
import subprocess
from pathlib import Path

from decks import EDGE, SimulationError, check, code_drives, drives, flattened, run, without_drives

ROOT = Path(__file__).resolve().parents[1]
SEARCH_TEMP, SEARCH_VDD = 27, 1.2
CODES = (4, 128, 252)
FULL_TRIM = 15
# input travel each side of the level, in LSB: the full trim and the offset need 5, while
# the untrimmed and trimmed thresholds lie within 1 LSB of the ideal ones
SPAN_FULL, SPAN_NEAR = 5, 3
LSB = 0.6 / 128
RATE = LSB / 1e-6
# the reset switches open at OPENED after the supply ramp, and each later refresh holds
# them closed for REFRESH; the array returns half a clock after they open
OPENED = 6e-6
REFRESH = 1e-6
RETURN = 62.5e-9
MOVE = 0.5e-6


def header(temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    return text


def trim_pins(prefix, index):
    """The pins of one signed trim, sign bit first, with the level of each for a pair of
    trims (up, down) whose entry index is that comparator's."""
    pins = [(f"{prefix}4", lambda trims: int(trims[index] < 0))]
    pins += [(f"{prefix}{bit}", lambda trims, bit=bit: (abs(trims[index]) >> bit) & 1) for bit in range(4)]
    return pins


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


def ramps(segments, refresh):
    """Times of each segment's ramp, the input's PWL points and the drives' schedules.

    Each segment holds the input travel below its level, ramps it up through the level and
    back down at 1 LSB/us, and is measured from its rising start to 0.3 us after its end.
    Between segments the trims change, and with refresh the array parks and returns at
    the next code, with the input moved while parked.
    """
    times, wave = [], []
    reset, codes, trims = [(0, 1)], [(0, 128)], []
    start = 0.0
    for index, (code, trim_up, trim_down, span) in enumerate(segments):
        level, travel = (code - 128) * LSB, span * LSB
        if index == 0:
            opened = OPENED
            wave.append((0, level - travel))
        else:
            opened = start + REFRESH if refresh else start
            wave += [(start + EDGE, wave[-1][1]), (start + MOVE, level - travel)]
            if refresh:
                reset.append((start, 1))
                codes.append((start, 128))
        if index == 0 or refresh:
            reset.append((opened, 0))
            codes.append((opened + RETURN, code))
        trims.append((start, (trim_up, trim_down)))
        rising = opened + 1.5e-6
        peak = rising + 2 * travel / RATE
        falling = peak + 2 * travel / RATE
        times.append((level, rising, peak, falling))
        wave += [(rising, level - travel), (peak, level + travel), (falling, level - travel)]
        start = falling + 0.3e-6
    return times, wave, reset, codes, trims, start


def thresholds(name, temp, vdd, segments, refresh=False):
    """Input-referred errors in mV of the up and down thresholds, one pair a segment of
    (code, trim up, trim down, span in LSB), against the ideal level of each threshold."""
    times, wave, reset, codes, trims, end = ramps(segments, refresh)
    supply = float(vdd)
    measures = []
    for index, (level, rising, peak, falling) in enumerate(times):
        window, after = f"from={rising:.6g} to={peak:.6g}", f"from={peak:.6g} to={falling + 0.3e-6:.6g}"
        measures += [
            f".meas tran up_on{index} find v(input) when v(up)={{vdd/2}} rise=1 {window}",
            f".meas tran up_off{index} find v(input) when v(up)={{vdd/2}} fall=1 {after}",
            f".meas tran dn_off{index} find v(input) when v(dn)={{vdd/2}} fall=1 {window}",
            f".meas tran dn_on{index} find v(input) when v(dn)={{vdd/2}} rise=1 {after}",
            f".meas tran up_error_mv{index} param='1000*((up_on{index}+up_off{index})/2-({level:.6g})-lsb)'",
            f".meas tran dn_error_mv{index} param='1000*((dn_on{index}+dn_off{index})/2-({level:.6g})+lsb)'",
        ]
    harness = flattened(ROOT / "benches" / "static_harness.sp")
    # the harness's single refresh, code and trims give way to the segments' drives
    harness = without_drives(harness, r"reset|park|therm\d+|fine\d+|trim_\w+")
    body = "\n".join([
        header(temp, vdd),
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        flattened(ROOT / "spice" / "junco_level.sp"),
        f".param mode6=0 lsb={LSB}",
        harness,
        *drives([("ota_rst", lambda state: state)], reset, supply, "1k"),
        *drives([("park", lambda state: state)], [(time + RETURN if not state else time, state) for time, state in reset], supply, "1k"),
        *code_drives(codes, supply, "1k"),
        *drives(trim_pins("trim_up", 0) + trim_pins("trim_dn", 1), trims, supply),
        f"vinput input 0 pwl({' '.join(f'{time:.6g} {value:.6g}' for time, value in wave)})",
        ".save v(input) v(up) v(dn)",
        "* The project's reltol of 1e-4 holds here. With 3e-4, which took a third less time, and",
        "* 100 Ohm on the references, decks of slow_cold samples 2 and 6 stopped with 'Timestep",
        "* too small' at node vdd.",
        "* The transient starts from zero charge (uic) where the supply ramp of static_harness.sp",
        "* starts. The operating point with the supply at zero and the references already on",
        "* forward-biases the switch wells, and at slow_cold ngspice fell back to a transient",
        "* operating point that ran for tens of minutes.",
        "* The step may grow to 200 ns between the comparators' edges. With 500 ns a step of",
        "* 0.3 us or more ran into a comparator's regeneration, the next steps were cut to",
        "* 1e-18 s, and the deck stopped with 'Timestep too small' at node vdd (typ sample 2 and",
        "* fast_hot sample 18). 200 ns moved the thresholds by 0.01 mV and cost no more time.",
        f".tran 100n {end:.6g} 0 200n uic",
        "* each threshold is taken halfway between its rising and falling toggles, so that",
        "* the comparators' delay cancels",
        *measures,
    ])
    wanted = [f"{edge}_error_mv{index}" for index in range(len(segments)) for edge in ("up", "dn")]
    values = simulate(name, body, wanted)
    return [(values[f"up_error_mv{index}"], values[f"dn_error_mv{index}"]) for index in range(len(segments))]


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

    The search deck takes the untrimmed thresholds at code 128, then the thresholds with
    both trims at +15 and at -15, changing the trims between ramps. The chosen codes are
    then held while one deck takes the thresholds at codes 4, 128 and 252 at the corner
    itself, with a refresh before each code as the controller makes one.
    """
    corner_temp, corner_vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    searched = [(128, 0, 0, SPAN_NEAR), (128, FULL_TRIM, FULL_TRIM, SPAN_FULL), (128, -FULL_TRIM, -FULL_TRIM, SPAN_FULL)]
    (up0, down0), (up_plus, down_plus), (up_minus, down_minus) = thresholds("search", SEARCH_TEMP, SEARCH_VDD, searched)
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

    held = [(code, trim_up, trim_down, SPAN_NEAR) for code in CODES]
    worst = 0.0
    for code, (up, down) in zip(CODES, thresholds("corner", corner_temp, corner_vdd, held, refresh=True)):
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
