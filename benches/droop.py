"""Droop over 200 us of idle input at three codes, held one after another in one transient.

The supply ramps once and the reset switches first open at OPENED, as static_harness.sp
opens them at power-up. Each later code follows a refresh: the array parks on mid-scale and
the reset switches close, the input moves to the next code's level while C_IN is parked,
and after RESET_HOLD the switches open and the array and C_IN return at the code half a
clock later, as at power-up. Each hold runs 200 us from 3 us after its opening. The residue
sits 0.9 LSB above the level of each code, just inside the up threshold, at mid-scale and
near each end of the range.

Only the difference of the two summing nodes' leakage moves the residue, through C_FB. Each
node's leakage is its charge slope, the whole node capacitance times its own slope less C_FB
times its output's slope, with the capacitors at their typical value, so the figure reads
about 10% high at the fast corner and 10% low at the slow ones.
"""

import os
from pathlib import Path

from decks import code_drives, columns, drives, flattened, run, without_drives
from trim import simulate

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.6 / 128
CODES = (128, 8, 248)
ABOVE = 0.9
PARKED = 128
OPENED = 8e-6
RETURN = 62.5e-9
# The controller closes the reset switches half a clock after it parks the array and holds
# them for three clocks. Their closing kicks the summing nodes' common mode by about 200 mV
# through the OTA's compensation switches, and three clocks later it is still 19 mV from
# settled at fast_hot, which moves the residue at the start of the hold by 0.02 LSB. After
# 2 us the residue starts where it does after power-up. The switches close with the park,
# as at power-up, which takes fewer time points than half a clock apart.
RESET_HOLD = 2e-6
MOVE = 250e-9
HOLD_FROM, HOLD = 3e-6, 200e-6
# each refresh starts 1 us after the hold before it ends
AFTER = 1e-6
# The step may grow to 1 us throughout, as it did in the deck of three transients, whose
# guard, a pulse of zero width, set no breakpoint after its first period.
MAX_STEP = 1e-6

# node capacitance, 40 units of cap_cmim and about 80 fF of wire, switch and OTA gate
UNIT = 49e-15
FEEDBACK = 8 * UNIT
NODE = 40 * UNIT + 80e-15

FRONTEND = "xdut.xfrontend"
NODES = [("residue", "residue")] + [(node, f"v({FRONTEND}.{node})") for node in ("sump", "sumn", "outp", "outn")]
FIGURES = ("droop_code{}_lsb", "residue_code{}_lsb", "leakage_sump_code{}_pa", "leakage_sumn_code{}_pa",
           "leakage_difference_code{}_pa", "sum_cm_drift_code{}_mv", "sump_less_sumn_code{}_mv")


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def schedule():
    """The opening of the reset switches before each hold and the start of each refresh."""
    openings, refreshes = [OPENED], [0.0]
    for _ in CODES[1:]:
        refreshes.append(openings[-1] + HOLD_FROM + HOLD + AFTER)
        openings.append(refreshes[-1] + RESET_HOLD)
    return openings, refreshes


def level(code):
    return (code - 128 + ABOVE) * LSB


def deck():
    openings, refreshes = schedule()
    vdd = float(os.environ["SIGNOFF_VDD"])
    harness = flattened(ROOT / "benches" / "static_harness.sp")
    # the harness's one opening and its code give way to the refreshes and codes below
    harness = without_drives(harness, r"reset|park|therm\d+|fine\d+")
    reset, park, codes, wave = [(0.0, 1)], [(0.0, 1)], [(0.0, PARKED)], [(0.0, 0.0), (1e-6, level(CODES[0]))]
    for code, opened, refresh in zip(CODES, openings, refreshes):
        if refresh:
            park.append((refresh, 1))
            codes.append((refresh, PARKED))
            reset.append((refresh, 1))
            wave += [(refresh + RETURN, wave[-1][1]), (refresh + RETURN + MOVE, level(code))]
        reset.append((opened, 0))
        park.append((opened + RETURN, 0))
        codes.append((opened + RETURN, code))
    starts = [opened + HOLD_FROM for opened in openings]
    ends = [start + HOLD for start in starts]
    stop = ends[-1] + AFTER

    residue = f"(v({FRONTEND}.outn) - v({FRONTEND}.outp))/2"
    control = [
        ".control",
        f"tran 20n {stop:.9g} 0 {MAX_STEP:.9g} uic",
        f"let residue = {residue}",
        "let worst = 0",
    ]
    for code, start, end in zip(CODES, starts, ends):
        control += [f"meas tran {name}_start{code} find {node} at={start:.9g}" for name, node in NODES]
        control += [f"meas tran {name}_end{code} find {node} at={end:.9g}" for name, node in NODES]
        control += [
            f"let droop = abs(residue_end{code} - residue_start{code})/{LSB:.9g}",
            f"let wave{code} = (residue - residue_start{code})/{LSB:.9g}",
            f"let residue_lsb = residue_start{code}/{LSB:.9g}",
            f"let leak_p = 1e12*({NODE:.6g}*(sump_end{code} - sump_start{code}) - {FEEDBACK:.6g}*(outp_end{code} - outp_start{code}))/{HOLD:.6g}",
            f"let leak_n = 1e12*({NODE:.6g}*(sumn_end{code} - sumn_start{code}) - {FEEDBACK:.6g}*(outn_end{code} - outn_start{code}))/{HOLD:.6g}",
            "let leak_difference = leak_p - leak_n",
            f"let drift = 1000*((sump_end{code} + sumn_end{code}) - (sump_start{code} + sumn_start{code}))/2",
            f"let offset = 1000*(sump_start{code} - sumn_start{code})",
            *(f'echo "{name.format(code)} = $&{vector}"' for name, vector in
              zip(FIGURES, ("droop", "residue_lsb", "leak_p", "leak_n", "leak_difference", "drift", "offset"))),
            "if droop > worst",
            "  let worst = droop",
            "end",
        ]
    control += [
        'echo "droop_lsb = $&worst"',
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata holds.txt {' '.join(f'wave{code}' for code in CODES)}",
        "rusage time",
        ".endc",
    ]
    return "\n".join([
        Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        flattened(ROOT / "spice" / "junco_level.sp"),
        f".param mode6=0 opened={OPENED:.9g} lsb={LSB:.9g}",
        ".param tu4=0 tu3=0 tu2=0 tu1=0 tu0=0 td4=0 td3=0 td2=0 td1=0 td0=0",
        harness,
        *drives([("ota_rst", lambda state: state)], reset, vdd, "1k", 9),
        *drives([("park", lambda state: state)], park, vdd, "1k", 9),
        *code_drives(codes, vdd, "1k", 9),
        f"vinput input 0 pwl({' '.join(f'{time:.9g} {value:.9g}' for time, value in wave)})",
        f".save v({FRONTEND}.outp) v({FRONTEND}.outn) v({FRONTEND}.sump) v({FRONTEND}.sumn)",
        "* The project's reltol of 1e-4 holds here. With 3e-4, which took a sixth to a quarter less",
        "* time, the supply ramp of slow_cold sample 1 stopped with a time step too small.",
        "* The transient starts from zero charge everywhere (uic), where the supply ramp of",
        "* static_harness.sp starts. The operating point with the supply at zero and the",
        "* references already on forward-biases the switches' wells, and for half of the samples",
        "* at fast_hot Newton reaches it only through gmin stepping.",
        *control,
    ]), openings, refreshes, stop


def main():
    body, openings, refreshes, stop = deck()
    wanted = [name.format(code) for code in CODES for name in FIGURES] + ["droop_lsb"]
    values = simulate("droop", body, wanted)
    # Each code's residue from the start of its hold, from its refresh to the next one, with
    # time moved so that every hold starts where the first one does, as the datasheet's
    # curve reads it.
    time, *waves = columns(folder(), "holds", 1 + len(CODES))
    bounds = refreshes + [stop]
    for index, (code, wave) in enumerate(zip(CODES, waves)):
        inside = (time >= bounds[index]) & (time <= bounds[index + 1])
        shift = openings[index] - OPENED
        with open(folder() / f"droop_code{code}.txt", "w") as file:
            for moment, value in zip(time[inside], wave[inside]):
                file.write(f" {moment - shift:.10e} {value:.10e} \n")
    for name in wanted:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    run(main)
