import math
from dataclasses import dataclass

from .. import read_toml
from ..circuits.trim_dac import FINE_TAPS, SEGMENTS
from ..design import ChainInverter, DesignError, Size, _count, _inverter, _number, _resistor, _table
from .targets import TARGETS_FILE, TargetsError

# the fine string must load its segment by less than 1/64 of it
FINE_LOAD = 64
# rppd of the kit's typical section: sheet resistance, width offset and end resistance times width
SHEET = 260.0
WIDTH_OFFSET = 0.006
END = 35.0


def resistance(size):
    """rppd resistance in Ohm of a straight piece, from the kit model's typical geometry terms."""
    return SHEET * size.l / (size.w + WIDTH_OFFSET) + 2 * END / size.w


def length_for(target, width):
    return (target - 2 * END / width) * (width + WIDTH_OFFSET) / SHEET


@dataclass(frozen=True)
class Pieces:
    """A resistor of count equal straight pieces in series."""

    piece: Size
    count: int

    @property
    def resistance(self):
        return self.count * resistance(self.piece)


def pieces(target, width, longest):
    count = max(1, math.ceil(target / resistance(Size(w=width, l=longest))))
    return Pieces(piece=Size(w=width, l=round(length_for(target / count, width), 3)), count=count)


@dataclass(frozen=True)
class TrimDac:
    """A two-step string from VDD to VSS: the top resistor, eight one-unit segments and the bottom
    resistor, with eight fine resistors switched across the selected segment."""

    unit: Size
    top: Pieces
    bottom: Pieces
    fine: Pieces
    coarse_gate: ChainInverter
    fine_gate: ChainInverter
    bit_inverter: ChainInverter

    def duty(self, code):
        """VREF over VDD at a trim code (0 gives the highest VREF) with the fine string's loading and
        the trees left out."""
        if not 0 <= code < SEGMENTS * FINE_TAPS:
            raise ValueError(f"trim code {code} lies outside 0 to {SEGMENTS * FINE_TAPS - 1}")
        segment = resistance(self.unit)
        level = SEGMENTS * FINE_TAPS - 1 - code
        total = self.top.resistance + SEGMENTS * segment + self.bottom.resistance
        return (self.bottom.resistance + level * segment / FINE_TAPS) / total


def load_rules(path=TARGETS_FILE):
    data = read_toml(path, TargetsError, "sizing targets")
    try:
        table = _table(data, "dac", "targets")
        return {"unit": _resistor(table, "unit", "dac"), "fine_ratio": _count(table, "fine_ratio", "dac"),
                "longest": _number(table, "longest", "dac", 1.0), "coarse_gate": _inverter(table, "coarse_gate", "dac"),
                "fine_gate": _inverter(table, "fine_gate", "dac"), "bit_inverter": _inverter(table, "bit_inverter", "dac")}
    except DesignError as error:
        raise TargetsError(f"{path}: {error}") from None


def first_cut(codes, rules):
    """The string's resistors for VREF from duty_slow VDD at code 0 to duty_fast VDD at the last code."""
    steps = SEGMENTS * FINE_TAPS - 1
    if codes.fine_steps != steps:
        raise ValueError(f"the string has {steps} steps, the design's fine range {codes.fine_steps}")
    if FINE_TAPS * rules["fine_ratio"] < FINE_LOAD:
        raise ValueError(f"the fine string is {FINE_TAPS * rules['fine_ratio']} segments, at least {FINE_LOAD} are needed")
    unit, longest = rules["unit"], rules["longest"]
    segment = resistance(unit)
    total = steps / FINE_TAPS * segment / (codes.duty_slow - codes.duty_fast)
    bottom = codes.duty_fast * total
    top = total - bottom - SEGMENTS * segment
    if top <= 0 or bottom <= 0:
        raise ValueError("the fine range leaves no room for the string's end resistors")
    return TrimDac(unit=unit, top=pieces(top, unit.w, longest), bottom=pieces(bottom, unit.w, longest),
                   fine=pieces(rules["fine_ratio"] * segment, unit.w, longest), coarse_gate=rules["coarse_gate"],
                   fine_gate=rules["fine_gate"], bit_inverter=rules["bit_inverter"])
