import shutil
import time
from dataclasses import dataclass, replace
from pathlib import Path

from .. import ROOT
from ..circuits.netlist import bench_parameters
from ..design import Design
from ..spec import load_spec
from .budget import current_terms, inverter_allowance
from .inverter import Search, benches_of, netlists, oscillator_of
from .oscillator import SizingError, fine_range, ltv_reach
from .simulate import Condition, Runner, SimulationError, deck
from .targets import load_targets

RUN_DIR = ROOT / "build" / "sizing"


@dataclass
class Outcome:
    spec: object
    targets: object
    first: object
    fine: object
    reach: object
    terms: list
    allowance: float
    search: object
    chosen: tuple
    figures: dict
    design: Design
    seconds: dict
    trials: int
    refinements: int
    workers: int


def verify(spec, fine, benches, inverter, chain, runner, comp_load, full=True):
    """Both benches on the chosen schematic cells at every corner, with comp_load on COMP. A light pass
    reads only the delays at the corner's supply and the top ratio's; the full pass runs the benches
    as signoff does."""
    cell, stage = netlists(inverter, chain)
    oscillator = oscillator_of(spec, fine)
    jobs = []
    for corner in spec.corners:
        plan = benches if full else replace(benches, supply_low=corner.vdd, supply_high=corner.vdd)
        parameters = bench_parameters(oscillator, plan, 5 if full else 0, 2, comp_load)
        jobs.append((f"ltv_{corner.name}", deck("ltv", Condition.of(corner), cell, {"bench_params.spice": parameters})))
        jobs.append((f"decision_{corner.name}", deck("decision", Condition.of(corner), cell, {
            "bench_params.spice": parameters, "chain_inverter.spice": stage})))
    outcome = runner.map(jobs)
    figures = {}
    for index, corner in enumerate(spec.corners):
        ltv, decision = outcome[2 * index], outcome[2 * index + 1]
        for name, result in (("ltv", ltv), ("decision", decision)):
            if isinstance(result, SimulationError):
                raise SizingError(f"the {name} bench failed on the chosen cells at {corner.name}: {result}")
        figures[corner.name] = {**ltv, **decision}
    return figures


def size(spec_path=None, targets_path=None, trials=None, workers=2, start=None, run_dir=RUN_DIR, log=print,
         refinements=None):
    clock = time.monotonic()
    seconds = {}
    spec = load_spec(spec_path) if spec_path else load_spec()
    targets = load_targets(targets_path) if targets_path else load_targets()
    trials = targets.trials if trials is None else trials
    refinements = targets.refinements if refinements is None else refinements

    # the layout module loads the kit's PCell library, so it comes in only when a sizing runs
    from ..layout.ltv_inverter import isolbox_size

    first = fine_range(spec, targets)
    reach = ltv_reach(first, targets)
    terms = current_terms(spec, targets, first)
    allowance = inverter_allowance(spec, terms)
    if allowance <= 0:
        raise SizingError(f"B4 leaves INV1 no current: the other terms take {sum(t.current for t in terms) * 1e6:.1f} uA")
    log(f"step 1: x {first.ratio_low:.3f} to {first.ratio_top:.3f}, k = {first.kick:.3f}, tau = {first.tau * 1e9:.2f} ns")
    log(f"step 5: INV1 search, {trials} trials and {refinements} refinements on {workers} workers, "
        f"INV1 allowance {allowance * 1e6:.1f} uA")

    # one folder per run, in a tree that holds this sizing's runs alone
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    runner = Runner(run_dir, workers)
    search = Search(spec, targets, first, reach, runner, isolbox_size, allowance * 1e6)
    number, inverter, chain, result = search.run(trials, refinements, targets.seed, start)
    seconds["search"] = time.monotonic() - clock
    log(f"step 5: trial {number} chosen, share {max(result.share.values()):.3f} %/0.1 V, "
        f"static current {result.current:.1f} uA ({seconds['search']:.0f} s)")

    # step 1 again with the delays of the chosen INV1: the typical corner's give tau and the weights,
    # the longest t_r at the highest supply bounds the kick under R1
    benches = benches_of(spec, targets)
    load = benches.comp_load + targets.out_wiring
    light = verify(spec, first, benches, inverter, chain, runner, load, full=False)
    typical = light[spec.typical.name]
    delays = (typical["t_r_ns"] * 1e-9, typical["t_f_ns"] * 1e-9)
    rise_high = max(values["t_r_top_ns"] for values in light.values()) * 1e-9
    fine = fine_range(spec, targets, rise_high, delays)
    reach = ltv_reach(fine, targets)
    figures = verify(spec, fine, benches, inverter, chain, runner, load, full=True)
    seconds["verification"] = time.monotonic() - clock - seconds["search"]
    log(f"step 1 again: x {fine.ratio_low:.3f} to {fine.ratio_top:.3f}, k = {fine.kick:.3f}, "
        f"tau = {fine.tau * 1e9:.2f} ns ({seconds['verification']:.0f} s of verification)")

    design = Design(ltv_inverter=inverter, chain_inverter=chain, oscillator=oscillator_of(spec, fine), benches=benches)
    return Outcome(spec=spec, targets=targets, first=first, fine=fine, reach=reach, terms=terms, allowance=allowance,
                   search=search, chosen=(number, inverter, chain, result), figures=figures, design=design,
                   seconds=seconds, trials=trials, refinements=refinements, workers=workers)
