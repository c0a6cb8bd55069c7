"""Print the samples of a whole-converter run: time, code, delta-t and direction."""

import sys
from pathlib import Path

from junco_level.record import RecordError, read_vcd


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m junco_level.listing RUN_FOLDER", file=sys.stderr)
        return 2
    found = sorted(Path(argv[0]).rglob("record.vcd"))
    if not found:
        print(f"error: no record.vcd below {argv[0]}", file=sys.stderr)
        return 2
    try:
        samples = read_vcd(found[-1], {})
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{found[-1]}: {len(samples)} samples")
    print(f"{'time us':>10} {'code':>5} {'dt':>4} dir")
    for sample in samples:
        print(f"{sample.time * 1e6:10.3f} {sample.code:5d} {sample.dt:4d} {'up' if sample.up else 'down'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
