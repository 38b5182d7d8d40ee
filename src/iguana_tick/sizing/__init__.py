import shutil
import time
from dataclasses import dataclass, replace
from pathlib import Path

from .. import ROOT
from ..circuits.netlist import bench_parameters
from ..design import MIN_LENGTH, MIN_WIDTH, ChainInverter, Design, Size
from ..spec import load_spec
from .budget import current_terms, inverter_allowance
from .inverter import Search, benches_of, netlists, oscillator_of
from .oscillator import SizingError, fine_range, ltv_reach
from .simulate import Condition, Runner, SimulationError, deck
from .loop import (calibrate, cells_text, codes, integrator_cell, loop_filter, oscillator_cell, probe_all,
                   range_select, range_share, reset_check, run_loop, size_chain, static_errors, timing)
from .targets import TARGETS_FILE, load_amplifier, load_targets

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
    loop: object = None
    dac: object = None
    dac_rules: dict = None
    tilt: object = None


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
         refinements=None, inv1_only=False):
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
    loop = dac = rules = tilt = None
    if not inv1_only:
        design, loop = rest_of_oscillator(spec, targets, targets_path or TARGETS_FILE, fine, design, figures, runner,
                                          log)
        seconds["loop"] = time.monotonic() - clock - seconds["search"] - seconds["verification"]
        log(f"steps 3, 4, 6 and 7 with the calibration and the loop at {spec.typical.name} took {seconds['loop']:.0f} s")
        dac, rules = dac_step(spec, targets, design, run_dir, log)
        design = replace(design, trim_dac=dac.unit)
        tilt = tilt_step(spec, targets, design, figures, loop, rules, run_dir, log)
        if tilt is not None:
            # steps 3 to 8 again with the tilt's drift in the rhigh section's choice, and step 9 on them
            from .tilt import drifts

            drift = drifts(spec, design, tilt, dac_with_tilt(design, rules), loop.extremes, Path(run_dir) / "tilt")
            log("steps 3 to 9 again with the tilt's drift: " + ", ".join(
                f"{name} {cold:+.2f}/{hot:+.2f} %" for name, (cold, hot) in drift.items()))
            design, loop = rest_of_oscillator(spec, targets, targets_path or TARGETS_FILE, fine, design, figures,
                                              runner, log, drift)
            dac, rules = dac_step(spec, targets, design, run_dir, log)
            design = replace(design, trim_dac=dac.unit)
            tilt = tilt_step(spec, targets, design, figures, loop, rules, run_dir, log)
        if tilt is not None:
            design = replace(design, trim_dac=replace(design.trim_dac, tilt=tilt.size, tilt_ohm=round(tilt.ohm, 1)))
    return Outcome(spec=spec, targets=targets, first=first, fine=fine, reach=reach, terms=terms, allowance=allowance,
                   search=search, chosen=(number, inverter, chain, result), figures=figures, design=design,
                   seconds=seconds, trials=trials, refinements=refinements, workers=workers, loop=loop,
                   dac=dac, dac_rules=rules, tilt=tilt)


def dac_step(spec, targets, design, run_dir, log):
    """Step 8 on the design's codes and benches, with its run in run_dir/dac_spread."""
    from .dac import load_rules, size_dac

    rules = load_rules()
    dac = size_dac(spec, targets, design.codes, design.benches, rules, Path(run_dir) / "dac_spread")
    chosen = dac.candidates[dac.chosen]
    log(f"step 8: DAC unit {chosen.unit.w:g} x {chosen.unit.l:g} um, {chosen.dac.segment.count} a segment, "
        f"DNL {rules['sigmas'] * chosen.dnl_sigma:.3f} LSB at {rules['sigmas']:g} sigma ({dac.seconds:.0f} s)")
    return dac, rules


def dac_with_tilt(design, rules):
    """The string of step 8 with a tilt PMOS of size whose ohm comes off its top resistor."""
    from .dac import string

    unit = design.trim_dac
    return lambda size, ohm: string(design.codes, rules, unit.unit, unit.segment_units, size, ohm)


def tilt_step(spec, targets, design, figures, loop, rules, run_dir, log):
    """Step 9 on the DAC of step 8, from the decision bench's share at the typical corner, with its runs
    in run_dir/tilt."""
    from .tilt import size_tilt

    share = figures[spec.typical.name]["share_b2_pct"]
    return size_tilt(spec, targets, design, share, loop.range.fine_span, dac_with_tilt(design, rules),
                     Path(run_dir) / "tilt", log)


@dataclass
class LoopSizing:
    probes: object
    timing: object
    range: object
    chain: object
    loop: object
    errors: dict
    calibration: object
    typical: dict
    reset: object
    attempts: list
    extremes: tuple = None
    tilt_drift: dict = None


def rest_of_oscillator(spec, targets, targets_path, fine, design, figures, runner, log, tilt_drift=None):
    """Steps 3, 4, 6 and 7, the calibration of C_ATT on the loop bench, and the whole loop bench at
    the typical corner."""
    fine_steps = 2 ** targets.trim_bits - 1
    probes, extremes = probe_all(spec, targets, design.benches, runner)

    # a range step moves the period by less than its share of tau, because R_OSC's body capacitance,
    # the gates and the delays do not scale with it, so R_OSC is sized again for the step's measured
    # effect until the period's step is the rule's
    wanted = range_share(targets)
    share, efficiency, attempts, errors, calibration = wanted, 1.0, [], None, None
    amplifier = load_amplifier(targets_path)
    gate_inverter = ChainInverter(p=Size(w=MIN_WIDTH["pmos"], l=MIN_LENGTH["pmos"]),
                                  n=Size(w=MIN_WIDTH["nmos"], l=MIN_LENGTH["nmos"]))
    for attempt in range(targets.range_passes):
        # the gates sit in R_OSC, so step 3 runs again with the middle code's gate in
        first = timing(spec, targets, fine, design.ltv_inverter, figures, probes, extremes, 0.0, share, tilt_drift)
        selected = range_select(spec, targets, fine, first, probes, fine_steps, efficiency)
        timed = timing(spec, targets, fine, design.ltv_inverter, figures, probes, extremes, selected.gate_resistance,
                       share, tilt_drift)
        selected = range_select(spec, targets, fine, timed, probes, fine_steps, efficiency)
        log(f"step 3: R_OSC {timed.r_built / 1e3:.1f} kOhm, C_tot {timed.c_tot * 1e12:.3f} pF, "
            f"rhigh share {timed.rhigh_share:.3f}, C_ATT {timed.c_att * 1e15:.0f} fF, range step {share:.5f}")
        chained = size_chain(spec, targets, timed, probes, design.chain_inverter)
        log(f"step 4: driver {chained.driver.n.w:g}/{chained.driver.p.w:g} um, "
            f"{chained.driver_share:.2%} of R_OSC at ss")
        loop = loop_filter(spec, targets, fine, timed, figures, probes)
        log(f"step 6: gain {loop.gain_min:.3f} to {loop.gain_max:.3f}, R_INTG C_filter {loop.integration * 1e9:.0f} ns, "
            f"pole {loop.pole_max / 1e3:.0f} kHz")
        log(f"step 7: range step {selected.share:.5f}, {selected.overlap_codes:.1f} codes of overlap, "
            f"reset code ({selected.reset_range}, {selected.reset_trim})")
        design = replace(design, rc_osc=oscillator_cell(chained, timed, selected.gate, gate_inverter),
                         ltv_integrator=integrator_cell(targets, loop, amplifier),
                         codes=codes(targets, timed, selected, None, figures, spec))
        if errors is None:
            errors = static_errors(spec, design, figures, runner, cells_text(design))
            worst = max(values["static_error_pct"] for values in errors.values())
            log(f"step 6: static error at most {worst:.4f} % of VDD")
        calibration, design = calibrate(spec, targets, timed, design, runner, log,
                                        calibration.scale if attempts else 1.0)
        efficiency = calibration.efficiency
        attempts.append((share, efficiency, calibration.passes[-1][5]["f_mid_mhz"], calibration.slow_mhz))
        log(f"range pass {attempt}: the step moves the period by {efficiency:.3f} of its share of tau")
        if abs(share * efficiency / wanted - 1) <= targets.range_tolerance:
            break
        share = wanted / efficiency
    else:
        raise SizingError(f"the range step's effect on the period stayed {efficiency:.3f} of its share of tau, "
                          f"off the wanted step, after {targets.range_passes} passes")
    selected = range_select(spec, targets, fine, timed, probes, fine_steps, efficiency)
    design = replace(design, codes=codes(targets, timed, selected, calibration, figures, spec))
    typical = run_loop(runner, spec, design, 7, f"loop_{spec.typical.name}")
    log(f"loop at {spec.typical.name}: f_mid {typical['f_mid_mhz']:.4f} MHz, predicted code "
        f"({typical['range_pred']:.0f}, {typical['trim_pred']:.0f}) at {typical['f_pred_mhz']:.4f} MHz")

    # the range steps move the period less than tau, so the loop bench's model takes the step that
    # the reset run measured at this corner
    check = reset_check(design, typical)
    design = replace(design, codes=replace(design.codes, range_share=round(check.effective_share, 6)))
    log(f"reset code: model {check.cases['as built'][0]:.4f} MHz against {check.measured_mhz:.4f} MHz, "
        f"effective range step {check.effective_share:.5f}")
    return design, LoopSizing(probes=probes, timing=timed, range=selected, chain=chained, loop=loop, errors=errors,
                              calibration=calibration, typical=typical, reset=check, attempts=attempts,
                              extremes=extremes, tilt_drift=tilt_drift)
