import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import post_main

CODES = 64
LEVELS_FILE = "dac_levels.txt"


class DacError(Exception):
    pass


@dataclass(frozen=True)
class Linearity:
    """DNL and INL in LSB of a string whose output falls as the code rises (code 0 is the highest)."""

    lsb: float
    dnl: tuple
    inl: tuple

    @property
    def dnl_max(self):
        return max(abs(value) for value in self.dnl)

    @property
    def inl_max(self):
        return max(abs(value) for value in self.inl)

    @property
    def monotonic(self):
        # a step of zero or less is a missing or reversed code
        return all(value > -1 for value in self.dnl)


def linearity(levels):
    """DNL of every step and INL of every code against the line through both end codes."""
    levels = [float(value) for value in levels]
    if len(levels) < 3:
        raise DacError(f"{len(levels)} levels are too few for a DNL")
    if not all(math.isfinite(value) for value in levels):
        raise DacError("a level is not a finite number")
    lsb = (levels[0] - levels[-1]) / (len(levels) - 1)
    if lsb <= 0:
        raise DacError(f"the end codes give no falling span ({levels[0]:.6g} to {levels[-1]:.6g})")
    dnl = tuple((upper - lower) / lsb - 1 for upper, lower in zip(levels, levels[1:]))
    inl = tuple((levels[0] - level) / lsb - code for code, level in enumerate(levels))
    return Linearity(lsb=lsb, dnl=dnl, inl=inl)


def read_levels(path):
    """The bench's file: one 'code level' line for each of the 64 codes, in code order."""
    path = Path(path)
    if not path.exists():
        raise DacError(f"there is no file {path}")
    levels = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            code, level = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise DacError(f"{path}:{number}: expected a code and a level, got {line!r}") from None
        # ngspice may print a code as 1 or 1.0, but never as a fraction
        if len(fields) != 2 or code != len(levels) or not math.isfinite(level):
            raise DacError(f"{path}:{number}: expected code {len(levels)} and a level, got {line!r}")
        levels.append(level)
    if len(levels) != CODES:
        raise DacError(f"{path} holds {len(levels)} codes, not {CODES}")
    return levels


def figures(folder):
    found = linearity(read_levels(Path(folder) / LEVELS_FILE))
    return {"dnl_max_lsb": found.dnl_max, "inl_max_lsb": found.inl_max, "monotonic": int(found.monotonic),
            "lsb_mv": found.lsb * 1e3}


def main(argv=None):
    return post_main("dac", figures, DacError, argv)


if __name__ == "__main__":
    sys.exit(main())
