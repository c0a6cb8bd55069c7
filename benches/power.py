"""Static power of the whole IP at an idle input, analog and controller, in both modes."""

import os
import re
from pathlib import Path

from controller_power import PowerError, measure
from decks import flattened, run
from trim import header, simulate

ROOT = Path(__file__).resolve().parents[1]
ANALOG = ("supply_uw", "vrefp_uw", "vrefn_uw", "vcm_uw", "references_uw", "analog_uw")
MODES = (("", 0), ("_6b", 1))


def analog(suffix, mode6):
    """The analog deck at the corner in one mode: the supply and the references."""
    deck = flattened(ROOT / "benches" / "power.sp").split("\n", 1)[1]
    deck = re.sub(r"(?m)^\.end\s*$", "", deck)
    deck, count = re.subn(r"(?m)^(\.param code=\S+) mode6=0\b", rf"\1 mode6={mode6}", deck)
    if count != 1:
        raise KeyError("benches/power.sp has no '.param code=... mode6=0' line to set the mode in")
    body = "\n".join([
        header(os.environ["SIGNOFF_TEMP"], os.environ["SIGNOFF_VDD"]),
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        deck,
    ])
    return simulate(f"analog{suffix or '_8b'}", body, ANALOG)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    print("power: the analog deck in 8-bit and 6-bit mode, about 30 s each, then the controller")
    # the controller's part is always from the typical Liberty, the corner of the row
    controller = measure(work / "controller")
    for suffix, mode6 in MODES:
        values = analog(suffix, mode6)
        for name in ANALOG:
            print(f"{name.replace('_uw', suffix + '_uw')} = {values[name]:.4f}")
        logic = controller[f"controller{suffix}_uw"]
        print(f"static{suffix}_uw = {values['analog_uw'] + logic:.4f}")
    for name, value in controller.items():
        print(f"{name} = {value:.4f}")
    return 0


def checked():
    try:
        return main()
    except PowerError as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    run(checked)
