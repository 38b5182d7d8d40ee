"""Step 9: the DAC's tilt PMOS, a supply term of the opposite sign to INV1's decision.

The decision bench shows INV1's delays shortening as VDD rises, mostly through INV1's bias, which the
loop does not remove (reports/supply_budget.md). A PMOS between VDD and the top of the DAC string,
its gate on VSS, has an on-resistance that falls as VDD rises, so VREF/VDD, the duty cycle the loop
holds and x rise with VDD and the period lengthens. Its length is chosen so that this term, at the
typical corner's lowest supply step, takes the decision's share there down to the allowance of
design/targets.toml [tilt]. The top resistor gives up the PMOS's resistance at the typical corner and
supply, so the codes keep their duty cycles there."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from ..circuits import trim_dac
from ..circuits.netlist import spice
from ..design import MIN_LENGTH, Size
from .oscillator import SizingError
from .simulate import Condition, SimulationError, header, run_deck

# bisection on the PMOS length, in um, to the kit's 5 nm grid
GRID = 0.005
LONGEST = 10.0


@dataclass(frozen=True)
class TiltPoint:
    """The DAC at one corner: VREF/VDD at the lowest two and the highest two supply steps and at the
    corner's supply, with the string's current there."""

    ratios: tuple
    current: float
    drop: float
    # VREF/VDD at the corner's own supply
    ratio: float = None

    def correction(self, slope, step):
        """Frequency change in % per 0.1 V from the tilt at the lowest and the highest step; slope is
        d ln f / d duty at the fine range's middle."""
        low = slope * (self.ratios[1] - self.ratios[0]) * 100 * 0.1 / step
        high = slope * (self.ratios[3] - self.ratios[2]) * 100 * 0.1 / step
        return low, high

    @property
    def ohm(self):
        return self.drop / self.current


@dataclass(frozen=True)
class Tilt:
    size: Size
    ohm: float
    needed: float
    share: float
    allowance: float
    slope: float
    points: dict
    steps: list
    step: float


def duty_slope(codes, fine_span):
    """d ln f / d duty across the fine range: the fastest code runs fine_span above the slowest, and the
    duty falls from duty_slow to duty_fast."""
    if not codes.duty_slow > codes.duty_fast:
        raise SizingError(f"the fine range's duty cycles {codes.duty_slow} and {codes.duty_fast} are not falling")
    return -math.log(1 + fine_span) / (codes.duty_slow - codes.duty_fast)


def dac_deck(dac, condition, supplies, code):
    """VREF/VDD of the DAC at code over the given supplies, and the supply current and the PMOS's drop."""
    bits = [(code >> bit) & 1 for bit in range(trim_dac.TRIM_BITS)]
    text = spice(trim_dac.generate(dac))
    head = "v(xdac.head)" if dac.tilt is not None else "v(vdd)"
    lines = [f"* tilt bench: VREF/VDD of trim_dac at code {code}", header(condition), text,
             "vdd vdd 0 3.3"]
    lines += [f"et{bit} t{bit} 0 vdd 0 {value}" for bit, value in enumerate(bits)]
    lines += ["xdac vdd 0 t0 t1 t2 t3 t4 t5 vref trim_dac", ".control", "set wr_singlescale"]
    for supply in supplies:
        lines += [f"alter vdd dc = {supply:.6g}", "op",
                  f"let tilt_ratio = v(vref) / v(vdd)", "let tilt_current = 0 - i(vdd)", f"let tilt_drop = v(vdd) - {head}",
                  "print tilt_ratio", "print tilt_current", "print tilt_drop"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(log, count):
    values = re.findall(r"^tilt_ratio = (\S+)\s*$|^tilt_current = (\S+)\s*$|^tilt_drop = (\S+)\s*$",
                        log, re.M)
    ratios = [float(a) for a, _, _ in values if a]
    currents = [float(b) for _, b, _ in values if b]
    drops = [float(c) for _, _, c in values if c]
    if not len(ratios) == len(currents) == len(drops) == count:
        raise SizingError(f"the tilt bench printed {len(ratios)} ratios, {len(currents)} currents and {len(drops)} "
                          f"drops for {count} supplies")
    for value in ratios + currents + drops:
        if not math.isfinite(value):
            raise SizingError(f"the tilt bench printed {value}")
    return ratios, currents, drops


def middle_code(codes):
    return (codes.fine_steps + 1) // 2


def measure(dac, condition, benches, code, directory):
    low, step, high = benches.supply_low, benches.supply_step, benches.supply_high
    supplies = (low, low + step, high - step, high, condition.vdd)
    try:
        run_deck(dac_deck(dac, condition, supplies, code), directory, timeout=300)
    except SimulationError as error:
        raise SizingError(f"the tilt bench failed: {error}") from None
    ratios, currents, drops = read_points((Path(directory) / "run.out").read_text(), len(supplies))
    if not currents[-1] > 0:
        raise SizingError(f"the DAC draws {currents[-1]} A at {condition.label()}")
    return TiltPoint(ratios=tuple(ratios[:4]), current=currents[-1], drop=drops[-1], ratio=ratios[-1])


def size_tilt(spec, targets, design, share, fine_span, string, directory, log=print):
    """share: the decision bench's B2 share at the typical corner (its lowest supply step); string(size,
    ohm) gives the DAC with the tilt PMOS. Returns None where the share is within the allowance."""
    limit = spec.limit("B2_supply_sensitivity", "maximum")
    allowance = targets.tilt_allowance * limit
    needed = share - allowance
    slope = duty_slope(design.codes, fine_span)
    typical = Condition.of(spec.typical)
    code = middle_code(design.codes)
    steps = []
    if needed <= 0:
        log(f"step 9: the decision's share {share:.3f} %/0.1 V lies within {allowance:.3f}, no tilt")
        return None
    directory = Path(directory)
    # the top resistor that the PMOS's resistance comes off
    room = string(None, 0.0).top.resistance

    def evaluate(length, guess):
        """The term at a length, with the top resistor's share taken from a run with guess and then
        once more from the resistance that run measured; None where the PMOS takes the whole top."""
        size = Size(w=targets.tilt_width, l=round(length / GRID) * GRID)
        ohm = guess
        for _ in range(2):
            if not ohm < room:
                return size, None, None
            point = measure(string(size, ohm), typical, design.benches, code, directory / f"l{len(steps):02d}")
            low, _ = point.correction(slope, design.benches.supply_step)
            steps.append((size.l, ohm, point.ohm, low))
            ohm = point.ohm
        return size, point, -low

    # the term grows with the length, and the resistance about with it
    shortest, longest = MIN_LENGTH["pmos"], LONGEST
    size, point, gained = evaluate(shortest, 0.0)
    if gained >= needed:
        raise SizingError(f"the shortest tilt PMOS corrects {gained:.3f} %/0.1 V, more than the {needed:.3f} needed; "
                          f"the design's tilt width {targets.tilt_width} um is too narrow")
    per_um = point.ohm / size.l
    best = None
    while longest - shortest > GRID:
        middle = (shortest + longest) / 2
        size, point, gained = evaluate(middle, per_um * middle)
        if point is not None:
            per_um = point.ohm / size.l
        if point is None or gained >= needed:
            longest = middle
            if point is not None:
                best = (size, point, gained)
        else:
            shortest = middle
    if best is None:
        raise SizingError(f"no tilt PMOS up to {LONGEST} um corrects the {needed:.3f} %/0.1 V needed within the top "
                          f"resistor's {room / 1e3:.1f} kOhm")
    size, point, gained = best
    ohm = point.ohm
    points = {}
    for corner in spec.corners:
        points[corner.name] = measure(string(size, ohm), Condition.of(corner), design.benches, code,
                                      directory / f"corner_{corner.name}")
    log(f"step 9: tilt PMOS {size.w:g} x {size.l:g} um, {ohm / 1e3:.1f} kOhm at {spec.typical.name}, "
        f"{-gained:.3f} %/0.1 V against the decision's {share:.3f}")
    return Tilt(size=size, ohm=ohm, needed=needed, share=share, allowance=allowance, slope=slope, points=points,
                steps=steps, step=design.benches.supply_step)


def drifts(spec, design, tilt, string, extremes, directory):
    """{corner: (cold, hot)}: the tilt's change of the frequency in % at the temperature ends against the
    reference temperature, at each corner's supply and the middle fine code, from DC runs of the DAC."""
    dac = string(tilt.size, tilt.ohm)
    found = {}
    for corner in spec.corners:
        ratios = {}
        for temp in (extremes[0], design.benches.temp_ref, extremes[1]):
            condition = replace(Condition.of(corner), temp=temp)
            ratios[temp] = measure(dac, condition, design.benches, middle_code(design.codes),
                                   Path(directory) / f"drift_{corner.name}_{temp:g}").ratio
        reference = ratios[design.benches.temp_ref]
        found[corner.name] = tuple(tilt.slope * (ratios[temp] - reference) * 100 for temp in extremes)
    return found
