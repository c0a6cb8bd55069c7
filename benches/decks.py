"""Pieces shared by the command benches that write and run their own ngspice decks."""

import re
import sys

import numpy


EDGE = 1e-9


class SimulationError(Exception):
    pass


def drives(pins, schedule, vdd, resistance=None, digits=6):
    """PWL sources for logic pins from (time, state) pairs with 1 ns edges, each through a
    controller pin's resistance when one is given. pins holds (name, level of a state).
    Times past 100 us need more than six digits to keep their 1 ns edges."""
    lines = []
    for pin, level in pins:
        points = [f"0 {level(schedule[0][1]) * vdd:.6g}"]
        for (time, state), (_, before) in zip(schedule[1:], schedule[:-1]):
            if level(state) != level(before):
                points.append(f"{time:.{digits}g} {level(before) * vdd:.6g} {time + EDGE:.{digits}g} {level(state) * vdd:.6g}")
        if resistance:
            lines += [f"v{pin} {pin}_drive 0 pwl({' '.join(points)})", f"r{pin} {pin}_drive {pin} {resistance}"]
        else:
            lines.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
    return lines


def code_drives(schedule, vdd, resistance=None, digits=6):
    """Drives of therm and fine from (time, code) pairs."""
    pins = [(f"therm{unit}", lambda code, unit=unit: int(code // 16 > unit)) for unit in range(15)]
    pins += [(f"fine{tap}", lambda code, tap=tap: int(code % 16 == tap)) for tap in range(16)]
    return drives(pins, schedule, vdd, resistance, digits)


def without_drives(deck, pins):
    """The deck with the source and series resistor of each pin that the regular expression
    pins names taken out, for a bench that drives those pins itself."""
    return "\n".join(line for line in deck.split("\n") if not re.match(rf"[vr]({pins}) ", line))


def flattened(path, seen=()):
    """A deck file with the project's .include lines read in, each relative to its own file.

    ngspice looks an included name up along its source path first, where a bench of the same
    name can shadow the cell file, so the files are read in here.
    """
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match and not match[1].startswith("/"):
            included = (path.parent / match[1]).resolve()
            if included not in seen:
                lines.append(flattened(included, (*seen, included)))
        else:
            lines.append(line)
    return "\n".join(lines)


def columns(folder, name, count, what=None):
    """The columns of the wrdata file NAME.txt in folder, which must hold count of them."""
    path = folder / f"{name}.txt"
    try:
        data = numpy.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{name}: cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != count:
        raise SimulationError(f"{name}: {path} does not hold {what or f'{count} columns'}")
    return data.T


def check(name, returncode, log):
    """Raise if ngspice exited badly or its log reports an error."""
    errors = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted", line)]
    if returncode or errors:
        raise SimulationError(f"{name}: ngspice failed: {(errors or [f'exit {returncode}'])[0].strip()}")


def run(main):
    """Exit with main's status, or with 1 and the reason when a simulation failed."""
    try:
        sys.exit(main())
    except (SimulationError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
