import math
from collections import Counter
from dataclasses import dataclass, field, replace

import optuna

from ..circuits import chain_inverter, ltv_inverter
from ..circuits.netlist import bench_parameters, spice
from ..design import MIN_LENGTH, MIN_WIDTH, RPPD_MIN, Benches, Chain, ChainInverter, LtvInverter, Oscillator, Size
from ..spec import BODY_CURRENT_ROW, CURRENT_ROW, SENSITIVITY_ROW
from .oscillator import SizingError
from .simulate import Condition, SimulationError, deck

# longest rppd unit that the layout draws, and the divider of NM2's p-well, which the search keeps
UNIT_LENGTH = 30.0
SOURCE_WIDTH = 0.5
DIVIDER = dict(resistor_unit=Size(0.5, 30.0), rb_series_units=33, rb_shunt_units=3)
FIRST_BATCH = 3
REFINE_SPAN = 1.4


@dataclass(frozen=True)
class Bound:
    name: str
    low: float
    high: float


# lower bounds are the kit's, upper bounds keep the cell small
SPACE = (
    Bound("stack_n_w", MIN_WIDTH["nmos"], 3.0),
    Bound("stack_n_l", MIN_LENGTH["nmos"], 3.0),
    Bound("stack_p_w", MIN_WIDTH["pmos"], 6.0),
    Bound("stack_p_l", MIN_LENGTH["pmos"], 3.0),
    Bound("aux_p_w", MIN_WIDTH["pmos"], 10.0),
    Bound("aux_p_l", MIN_LENGTH["pmos"], 3.0),
    Bound("aux_n_w", MIN_WIDTH["nmos"], 5.0),
    Bound("aux_n_l", MIN_LENGTH["nmos"], 3.0),
    Bound("rp_length", RPPD_MIN, 60.0),
    Bound("rn_length", RPPD_MIN, 120.0),
    Bound("inv2_p_w", MIN_WIDTH["pmos"], 4.0),
    Bound("inv2_n_w", MIN_WIDTH["nmos"], 2.0),
    Bound("inv2_n_l", MIN_LENGTH["nmos"], 3.0),
)


def snap(value):
    return round(value, 2)


def source_chain(length):
    units = max(1, math.ceil(length / UNIT_LENGTH - 1e-9))
    return Chain(unit=Size(SOURCE_WIDTH, snap(max(RPPD_MIN, length / units))), units=units)


def sizes_of(point, isolbox_size):
    """Cell sizes for a point of the search space (a dict of its bounds' names)."""
    stack_n = Size(snap(point["stack_n_w"]), snap(point["stack_n_l"]))
    stack_p = Size(snap(point["stack_p_w"]), snap(point["stack_p_l"]))
    inverter = LtvInverter(
        pm1=stack_p, pm2=stack_p, nm2=stack_n, nm1=stack_n,
        pm3=Size(snap(point["aux_p_w"]), snap(point["aux_p_l"])),
        nm3=Size(snap(point["aux_n_w"]), snap(point["aux_n_l"])),
        rp=source_chain(point["rp_length"]), rn=source_chain(point["rn_length"]),
        isolbox=isolbox_size(stack_n), **DIVIDER,
    )
    chain = ChainInverter(p=Size(snap(point["inv2_p_w"]), MIN_LENGTH["pmos"]),
                          n=Size(snap(point["inv2_n_w"]), snap(point["inv2_n_l"])))
    return inverter, chain


def point_of(inverter, chain):
    """The search point of a design, for a start from it."""
    return {
        "stack_n_w": inverter.nm1.w, "stack_n_l": inverter.nm1.l,
        "stack_p_w": inverter.pm1.w, "stack_p_l": inverter.pm1.l,
        "aux_p_w": inverter.pm3.w, "aux_p_l": inverter.pm3.l,
        "aux_n_w": inverter.nm3.w, "aux_n_l": inverter.nm3.l,
        "rp_length": inverter.rp.unit.l * inverter.rp.units, "rn_length": inverter.rn.unit.l * inverter.rn.units,
        "inv2_p_w": chain.p.w, "inv2_n_w": chain.n.w, "inv2_n_l": chain.n.l,
    }


def netlists(inverter, chain):
    return spice(ltv_inverter.generate(inverter)), spice(chain_inverter.generate(chain))


def oscillator_of(spec, fine):
    return Oscillator(frequency=spec.frequency, kick=fine.kick, ratio_low=fine.ratio_low, ratio_mid=fine.ratio_mid,
                      ratio_top=fine.ratio_top, tau=fine.tau, weight_rise=fine.weight_rise,
                      weight_fall=fine.weight_fall)


def benches_of(spec, targets):
    """Supply staircase and temperatures of the benches, from the specification's ranges."""
    low, high = spec.supply_range
    cold, hot = spec.temperature_range
    reference = spec.typical.temp
    if not cold < reference < hot:
        raise SizingError(f"the typical corner's {reference:g} C does not lie between {cold:g} C and {hot:g} C")
    temperatures = (cold, (cold + reference) / 2, reference, (reference + hot) / 2, hot)
    return Benches(supply_low=low, supply_high=high, supply_step=targets.supply_step,
                   temperatures=tuple(round(value, 2) for value in temperatures), temp_ref=reference,
                   headroom=targets.control_headroom, comp_load=targets.comp_route, clk_load=targets.clk_load)


@dataclass
class Evaluation:
    """What the search knows of one candidate."""

    reach: dict = field(default_factory=dict)      # corner: (LTV/VDD at VCONT = headroom, at VDD - headroom)
    middle: dict = field(default_factory=dict)     # corner: LTV/VDD at VCONT = VDD / 2
    body_current: dict = field(default_factory=dict)
    share: dict = field(default_factory=dict)      # corner: B2 share of the delays at the lowest supply step
    current: float | None = None                   # INV1's static current at the top ratio, B4's corner
    failure: str = ""

    def reach_violation(self, reach):
        total = 0.0
        for top, low in self.reach.values():
            total += max(0.0, reach.top - top) + max(0.0, low - reach.low)
        return total


class Search:
    """Step 5. INV1 and INV2 sized for the delays' share of B2 within INV1's share of B4, with the LTV
    reach and NM2's body current (C3) as constraints."""

    def __init__(self, spec, targets, fine, reach, runner, isolbox_size, allowance):
        self.spec, self.targets, self.fine, self.reach = spec, targets, fine, reach
        self.runner, self.isolbox_size, self.allowance = runner, isolbox_size, allowance
        self.oscillator = oscillator_of(spec, fine)
        self.benches = benches_of(spec, targets)
        self.budget = targets.delay_share_of_b2 * spec.limit(SENSITIVITY_ROW, "maximum")
        self.body_limit = spec.limit(BODY_CURRENT_ROW, "maximum")

        # the delays' share of B2 is worst at the slowest MOS corners and the lowest supply step
        self.share_corners = [corner for corner in spec.corners if corner.process == "ss"]
        if not self.share_corners:
            raise SizingError("the specification has no slow (ss) corner for the delay search")
        names = spec.row(CURRENT_ROW).corners
        if len(names) != 1:
            raise SizingError(f"row '{CURRENT_ROW}' must name exactly one corner")
        self.current_corner = spec.corner(names[0])
        self.evaluations = []
        self.misses = Counter()

    def parameters(self, supplies, ratio_mid=None, temp_count=0, top_count=0):
        """Bench parameters of a search run. Its schematic cell gets the estimate of its own wiring on
        COMP, and the ltv bench sweeps VCONT in 50 mV steps, on whose grid the reach points lie."""
        benches = replace(self.benches, supply_low=supplies[0], supply_high=supplies[-1])
        oscillator = replace(self.oscillator, ratio_mid=ratio_mid or self.oscillator.ratio_mid)
        load = self.benches.comp_load + self.targets.out_wiring
        return bench_parameters(oscillator, benches, temp_count, top_count, comp_load=load, ltv_step=0.05)

    def evaluate(self, inverter, chain):
        cell, stage = netlists(inverter, chain)
        result = Evaluation()
        full = self.parameters((self.benches.supply_low, self.benches.supply_high))

        # the corners that failed most often so far go first, and a failing batch ends the trial; the
        # batch does not follow the number of workers, so that the trials do not either
        order = sorted(self.spec.corners, key=lambda corner: -self.misses[corner.name])
        for batch in (order[:FIRST_BATCH], order[FIRST_BATCH:]):
            jobs = [(f"ltv_{corner.name}", deck("ltv", Condition.of(corner), cell, {"bench_params.spice": full}))
                    for corner in batch]
            for corner, figures in zip(batch, self.runner.map(jobs)):
                if isinstance(figures, SimulationError):
                    result.failure = f"ltv bench at {corner.name}: {figures}"
                    return result
                result.reach[corner.name] = (figures["ltv_low"] / corner.vdd, figures["ltv_high"] / corner.vdd)
                result.middle[corner.name] = figures["ltv_mid_v"] / corner.vdd
                result.body_current[corner.name] = figures["body_current_ua"]
                if corner == self.current_corner:
                    result.current = figures.get("i_top_ua")
                if Evaluation(reach={corner.name: result.reach[corner.name]}).reach_violation(self.reach) > 0:
                    self.misses[corner.name] += 1
            if result.reach_violation(self.reach) > 0 or max(result.body_current.values()) > self.body_limit:
                return result

        low = self.benches.supply_low
        pair = (low, round(low + self.benches.supply_step, 6))
        includes = {"bench_params.spice": self.parameters(pair), "chain_inverter.spice": stage}
        jobs = [(f"decision_{corner.name}", deck("decision", Condition.of(corner), cell, includes))
                for corner in self.share_corners]
        for corner, figures in zip(self.share_corners, self.runner.map(jobs)):
            if isinstance(figures, SimulationError) or "share_b2_pct" not in figures:
                result.failure = f"decision bench at {corner.name}: {figures}"
                return result
            result.share[corner.name] = figures["share_b2_pct"]
        return result

    def feasible(self, result):
        return (not result.failure and len(result.reach) == len(self.spec.corners)
                and result.reach_violation(self.reach) == 0
                and max(result.body_current.values()) <= self.body_limit and result.current is not None)

    def cost(self, result):
        """Share of B2 down to its budget, then least current; current past the allowance costs share."""
        if not self.feasible(result):
            return 10.0 + 10 * result.reach_violation(self.reach)
        share = max(result.share.values())
        load = result.current / self.allowance
        return max(share, self.budget) + 0.5 * max(0.0, load - 1) + 0.02 * load

    def best(self):
        feasible = [entry for entry in self.evaluations if self.feasible(entry[3])]
        if not feasible:
            least = min(self.evaluations, key=lambda entry: entry[3].reach_violation(self.reach))
            raise SizingError(f"none of {len(self.evaluations)} candidates reached the LTV ratios {self.reach.low:.3f} "
                              f"to {self.reach.top:.3f} at every corner within C3 (least shortfall "
                              f"{least[3].reach_violation(self.reach):.3f} of VDD)")
        return min(feasible, key=lambda entry: (self.cost(entry[3]), entry[0]))

    def objective(self, trial, space=SPACE):
        point = {bound.name: trial.suggest_float(bound.name, bound.low, bound.high, log=True) for bound in space}
        inverter, chain = sizes_of(point, self.isolbox_size)
        result = self.evaluate(inverter, chain)
        self.evaluations.append((len(self.evaluations), inverter, chain, result))
        return self.cost(result)

    def run(self, trials, refinements, seed, start=None):
        """A TPE search over the whole space, then a second one in a box of REFINE_SPAN around the
        first one's best candidate, inside the bounds."""
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=min(20, trials))
        study = optuna.create_study(direction="minimize", sampler=sampler)
        if start is not None:
            point = point_of(*start)
            study.enqueue_trial({bound.name: min(max(point[bound.name], bound.low), bound.high) for bound in SPACE})
        study.optimize(self.objective, n_trials=trials)
        if refinements:
            centre = point_of(*self.best()[1:3])
            box = [Bound(bound.name, max(bound.low, centre[bound.name] / REFINE_SPAN),
                         min(bound.high, centre[bound.name] * REFINE_SPAN)) for bound in SPACE]
            sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=min(10, refinements))
            refine = optuna.create_study(direction="minimize", sampler=sampler)
            refine.enqueue_trial({bound.name: min(max(centre[bound.name], bound.low), bound.high) for bound in box})
            refine.optimize(lambda trial: self.objective(trial, box), n_trials=refinements)
        return self.best()

    def curve(self, bins=8):
        """The least delay share of the feasible candidates against INV1's current, in equal current bins."""
        points = sorted((entry[3].current, max(entry[3].share.values())) for entry in self.evaluations
                        if self.feasible(entry[3]))
        if not points:
            return []
        low, high = points[0][0], points[-1][0]
        width = (high - low) / bins or 1.0
        rows = []
        for index in range(bins):
            inside = [point for point in points if low + index * width <= point[0] <= low + (index + 1) * width]
            if inside:
                best = min(inside, key=lambda point: point[1])
                rows.append((low + index * width, low + (index + 1) * width, len(inside), best[0], best[1]))
        return rows
