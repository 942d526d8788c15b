"""Figures that an ngspice deck printed as 'name = number'."""
import math
import re
from pathlib import Path

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MissingFigure(RuntimeError):
    pass


def read(path):
    """{name: value} of every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            found[match[1].lower()] = math.nan
    return found


def need(figures, *names):
    """The named figures, in order. A figure that is absent or not a number raises MissingFigure."""
    values = []
    for name in names:
        value = figures.get(name.lower())
        if value is None or not math.isfinite(value):
            raise MissingFigure(f"the run printed no number for {name}")
        values.append(value)
    return values
