import math
import re
import statistics
import time
from dataclasses import dataclass

from .. import read_toml
from ..analysis.dac import linearity
from ..circuits.trim_dac import FINE_TAPS, SEGMENTS
from ..design import RPPD_MIN, DacUnit, DesignError, Size, _count, _inverter, _number, _table
from ..spec import CURRENT_ROW
from .oscillator import SizingError
from .simulate import SimulationError, kit_models, run_deck
from .targets import TARGETS_FILE, TargetsError

# the fine string must load its segment by less than 1/64 of it
FINE_LOAD = 64
# rppd of the kit's typical section: sheet resistance, width offset and end resistance times width
SHEET = 260.0
WIDTH_OFFSET = 0.006
END = 35.0
# the model's reference temperature, and the layout grid in um
TNOM = 27.0
GRID = 0.005
BRANCH = re.compile(r"^\s*v(\d+)_(\d+)_([uf])(\d+)#branch\s*=\s*([-+0-9.eE]+)\s*$", re.M)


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


def pieces(target, width, longest, least=1):
    count = max(least, math.ceil(target / resistance(Size(w=width, l=longest))))
    # lengths on the kit's 5 nm grid, which the PCells need
    length = round(length_for(target / count, width) / GRID) * GRID
    return Pieces(piece=Size(w=width, l=round(length, 3)), count=count)


@dataclass(frozen=True)
class TrimDac:
    """A two-step string from VDD to VSS: the top resistor, eight segments of equal units and the
    bottom resistor, with eight fine resistors switched across the selected segment."""

    segment: Pieces
    top: Pieces
    bottom: Pieces
    fine: Pieces
    coarse_gate: object
    fine_gate: object
    bit_inverter: object
    # the PMOS between VDD and the top resistor, and its resistance at tt and the nominal supply
    tilt: Size = None
    tilt_ohm: float = 0.0

    def duty(self, code):
        """VREF over VDD at a trim code (0 gives the highest VREF) with the fine string's loading and
        the trees left out."""
        if not 0 <= code < SEGMENTS * FINE_TAPS:
            raise ValueError(f"trim code {code} lies outside 0 to {SEGMENTS * FINE_TAPS - 1}")
        segment = self.segment.resistance
        level = SEGMENTS * FINE_TAPS - 1 - code
        total = self.tilt_ohm + self.top.resistance + SEGMENTS * segment + self.bottom.resistance
        return (self.bottom.resistance + level * segment / FINE_TAPS) / total


def load_rules(path=TARGETS_FILE):
    data = read_toml(path, TargetsError, "sizing targets")
    try:
        table = _table(data, "dac", "targets")
        widths = table.get("widths")
        if (not isinstance(widths, list) or not widths or any(isinstance(w, bool) or not isinstance(w, (int, float))
                                                               for w in widths)):
            raise DesignError(f"dac.widths: expected a list of widths, got {widths!r}")
        if min(widths) < RPPD_MIN or list(widths) != sorted(set(widths)):
            raise DesignError(f"dac.widths: expected rising widths of at least {RPPD_MIN} um, got {widths!r}")
        return {"widths": [float(w) for w in widths], "segment_units": _count(table, "segment_units", "dac"),
                "fine_ratio": _count(table, "fine_ratio", "dac"), "longest": _number(table, "longest", "dac", 1.0),
                "samples": _count(table, "samples", "dac"), "seed": _count(table, "seed", "dac"),
                "sigmas": _number(table, "sigmas", "dac", 1.0), "dnl_random": _number(table, "dnl_random", "dac", 0.0),
                "coarse_gate": _inverter(table, "coarse_gate", "dac"), "fine_gate": _inverter(table, "fine_gate", "dac"),
                "bit_inverter": _inverter(table, "bit_inverter", "dac")}
    except DesignError as error:
        raise TargetsError(f"{path}: {error}") from None


def string(codes, rules, unit, segment_units, tilt=None, tilt_ohm=0.0):
    """The string's resistors for VREF from duty_slow VDD at code 0 to duty_fast VDD at the last code,
    with segments of segment_units units; the tilt PMOS's tilt_ohm comes off the top resistor."""
    steps = SEGMENTS * FINE_TAPS - 1
    if codes.fine_steps != steps:
        raise ValueError(f"the string has {steps} steps, the design's fine range {codes.fine_steps}")
    if FINE_TAPS * rules["fine_ratio"] < FINE_LOAD:
        raise ValueError(f"the fine string is {FINE_TAPS * rules['fine_ratio']} segments, at least {FINE_LOAD} are needed")
    longest = rules["longest"]
    segment = Pieces(piece=unit, count=segment_units)
    total = steps / FINE_TAPS * segment.resistance / (codes.duty_slow - codes.duty_fast)
    bottom = codes.duty_fast * total
    top = total - bottom - SEGMENTS * segment.resistance - tilt_ohm
    if top <= 0 or bottom <= 0:
        raise ValueError("the fine range leaves no room for the string's end resistors")
    return TrimDac(segment=segment, top=pieces(top, unit.w, longest), bottom=pieces(bottom, unit.w, longest),
                   fine=pieces(rules["fine_ratio"] * segment.resistance, unit.w, longest, segment_units),
                   coarse_gate=rules["coarse_gate"], fine_gate=rules["fine_gate"], bit_inverter=rules["bit_inverter"],
                   tilt=tilt, tilt_ohm=tilt_ohm if tilt is not None else 0.0)


def sized(design, rules=None):
    """The string of the design file's unit."""
    if design.codes is None or design.trim_dac is None:
        raise DesignError("the design file has no [codes] or [trim_dac] table for the trim DAC")
    unit = design.trim_dac
    return string(design.codes, rules or load_rules(), unit.unit, unit.segment_units, unit.tilt, unit.tilt_ohm or 0.0)


# worst string current

def corner_sheet(res):
    text = (kit_models() / "cornerRES.lib").read_text()
    section = re.search(rf"^\.LIB res_{res}\b(.*?)^\.ENDL", text, re.S | re.M | re.I)
    value = re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", section[1]) if section else None
    if not value:
        raise SimulationError(f"cornerRES.lib gives no rsh_rppd for res_{res}")
    return float(value[1])


def temperature_terms():
    text = (kit_models() / "resistors_mod.lib").read_text()
    model = re.search(r"^\.model res_rppd\b(.*?)^\.ends", text, re.S | re.M)
    terms = [re.search(rf"^\+{name}=([0-9.eE+-]+)", model[1], re.M) if model else None for name in ("tc1", "tc2")]
    if not all(terms):
        raise SimulationError("resistors_mod.lib gives no tc1 and tc2 for res_rppd")
    return tuple(float(term[1]) for term in terms)


@dataclass(frozen=True)
class CurrentBound:
    current: float
    supply: float
    temp: float
    sheet: float
    factor: float
    segment: float

    def string_current(self, total):
        """The string's current at the bound's condition for a string of total Ohm at the typical sheet."""
        return self.supply / (total * self.factor)


def current_bound(spec, targets, codes, benches):
    """The least segment resistance at the typical sheet that keeps the string within the DAC's share
    of B4 at the highest supply of the benches, the lowest sheet of the corners and the coldest
    temperature."""
    current = targets.dac * spec.limit(CURRENT_ROW, "maximum") * 1e-6
    sheet = min(corner_sheet(corner.res) for corner in spec.corners)
    tc1, tc2 = temperature_terms()
    temp = min(benches.temperatures)
    factor = sheet / corner_sheet("typ") * (1 + tc1 * (temp - TNOM) + tc2 * (temp - TNOM) ** 2)
    total = benches.supply_high / (current * factor)
    segment = total * (codes.duty_slow - codes.duty_fast) * FINE_TAPS / codes.fine_steps
    return CurrentBound(current=current, supply=benches.supply_high, temp=temp, sheet=sheet, factor=factor,
                        segment=segment)


# Monte Carlo spread of the kit's rppd mismatch model

def spread_deck(candidates, samples, seed):
    """One operating point of every unit and fine piece of samples strings for each candidate, each
    piece alone at 1 V through its own source."""
    lines = ["* trim_dac unit spread", f".lib {kit_models() / 'cornerRES.lib'} res_typ_mismatch",
             f".option seed={seed}", "vtop top 0 1"]
    for index, dac in enumerate(candidates):
        for sample in range(samples):
            for kind, part, count in (("u", dac.segment.piece, SEGMENTS * dac.segment.count),
                                      ("f", dac.fine.piece, FINE_TAPS * dac.fine.count)):
                for number in range(count):
                    name = f"{index}_{sample}_{kind}{number}"
                    lines.append(f"v{name} top a{name} 0")
                    lines.append(f"x{name} a{name} 0 0 rppd w={part.w:g}u l={part.l:g}u")
    lines += [".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spread(log, candidates, samples):
    """Resistances from the run's branch currents: [candidate][sample] -> (units, fine pieces)."""
    found = {}
    for match in BRANCH.finditer(log):
        found[(int(match[1]), int(match[2]), match[3], int(match[4]))] = float(match[5])
    result = []
    for index, dac in enumerate(candidates):
        runs = []
        for sample in range(samples):
            parts = []
            for kind, count in (("u", SEGMENTS * dac.segment.count), ("f", FINE_TAPS * dac.fine.count)):
                values = []
                for number in range(count):
                    current = found.get((index, sample, kind, number))
                    if current is None or not current > 0:
                        raise SimulationError(f"the spread run gave no current for piece {index}_{sample}_{kind}{number}")
                    values.append(1 / current)
                parts.append(values)
            runs.append(tuple(parts))
        result.append(runs)
    return result


def levels(dac, segments, fines):
    """VREF over VDD at every code with ideal switches: the fine string loads the selected segment."""
    top, bottom = dac.top.resistance, dac.bottom.resistance
    fine_total = sum(fines)
    found = []
    for coarse in range(SEGMENTS):
        loaded = segments[coarse] * fine_total / (segments[coarse] + fine_total)
        below = bottom + sum(segments[coarse + 1:])
        total = top + sum(segments) - segments[coarse] + loaded + bottom
        for fine in range(FINE_TAPS):
            found.append((below + loaded * (1 - sum(fines[:fine]) / fine_total)) / total)
    return found


@dataclass(frozen=True)
class Candidate:
    dac: TrimDac
    unit_sigma: float
    segment_sigma: float
    dnl_sigma: float
    dnl_max: float
    inl_sigma: float
    inl_max: float
    monotonic: bool

    @property
    def unit(self):
        return self.dac.segment.piece

    @property
    def area(self):
        """Drawn rppd area in um2, heads left out."""
        parts = ((SEGMENTS, self.dac.segment), (1, self.dac.top), (1, self.dac.bottom), (FINE_TAPS, self.dac.fine))
        return sum(times * part.count * part.piece.w * part.piece.l for times, part in parts)


def judged(dac, runs, unit_count):
    units = [value for segments, _ in runs for value in segments]
    mean = statistics.fmean(units)
    segment_values = []
    dnl, inl, monotonic = [], [], True
    for segments, fines in runs:
        grouped = [sum(segments[unit_count * index:unit_count * (index + 1)]) for index in range(SEGMENTS)]
        pieces_each = len(fines) // FINE_TAPS
        fine_values = [sum(fines[pieces_each * index:pieces_each * (index + 1)]) for index in range(FINE_TAPS)]
        segment_values += grouped
        found = linearity(levels(dac, grouped, fine_values))
        dnl += found.dnl
        inl += found.inl
        monotonic = monotonic and found.monotonic
    segment_mean = statistics.fmean(segment_values)
    return Candidate(dac=dac, unit_sigma=statistics.pstdev(units) / mean,
                     segment_sigma=statistics.pstdev(segment_values) / segment_mean,
                     dnl_sigma=math.sqrt(statistics.fmean(value * value for value in dnl)),
                     dnl_max=max(abs(value) for value in dnl),
                     inl_sigma=math.sqrt(statistics.fmean(value * value for value in inl)),
                     inl_max=max(abs(value) for value in inl), monotonic=monotonic)


def passes(candidate, rules):
    return (candidate.monotonic and rules["sigmas"] * candidate.dnl_sigma <= rules["dnl_random"]
            and candidate.dnl_max <= rules["dnl_random"])


def first_passing(candidates, rules):
    return next((index for index, candidate in enumerate(candidates) if passes(candidate, rules)), None)


@dataclass(frozen=True)
class DacSizing:
    bound: CurrentBound
    candidates: tuple
    chosen: int
    seconds: float

    @property
    def unit(self):
        return DacUnit(unit=self.candidates[self.chosen].unit, segment_units=self.candidates[self.chosen].dac.segment.count)


def size_dac(spec, targets, codes, benches, rules, directory):
    """Step 8: the unit of every candidate width at the current bound, its Monte Carlo spread, and the
    first width whose DNL holds at the rule's sigmas."""
    clock = time.monotonic()
    bound = current_bound(spec, targets, codes, benches)
    unit_target = bound.segment / rules["segment_units"]
    candidates = []
    for width in rules["widths"]:
        length = math.ceil(length_for(unit_target, width) * 100) / 100
        if length < RPPD_MIN:
            raise SizingError(f"a unit of {unit_target:.0f} Ohm is shorter than {RPPD_MIN} um at {width:g} um wide")
        candidates.append(string(codes, rules, Size(w=width, l=length), rules["segment_units"]))
    run_deck(spread_deck(candidates, rules["samples"], rules["seed"]), directory, timeout=1800)
    log = (directory / "run.out").read_text()
    spread = read_spread(log, candidates, rules["samples"])
    judged_all = tuple(judged(dac, runs, rules["segment_units"]) for dac, runs in zip(candidates, spread))
    chosen = first_passing(judged_all, rules)
    if chosen is None:
        raise SizingError(f"no unit width of {rules['widths']} keeps |DNL| within {rules['dnl_random']} LSB at "
                          f"{rules['sigmas']} sigma")
    return DacSizing(bound=bound, candidates=judged_all, chosen=chosen, seconds=time.monotonic() - clock)
