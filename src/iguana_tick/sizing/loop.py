import math
from dataclasses import dataclass, replace

from scipy.optimize import brentq

from .. import model
from ..circuits import ltv_integrator, rc_osc
from ..design import MIN_LENGTH, ChainInverter, Codes, LtvIntegrator, Plate, RcOsc, Size
from ..spec import CLK_EDGE_ROW, CURRENT_ROW, DRIFT_ROW, SENSITIVITY_ROW
from .dac import length_for as dac_length_for
from .devices import mim_density, of, plate_capacitance, probe, square_plate
from .oscillator import SizingError
from .simulate import Condition, SimulationError, deck
from ..circuits.netlist import bench_parameters, loop_parameters
from .inverter import spice

C1_RATIO = 0.9
GRID = 0.01
# lengths of the probe's R_OSC unit, rhigh section and integrator unit in um
PROBE_LENGTHS = (24.0, 20.0, 120.0)


@dataclass(frozen=True)
class Probes:
    """Device readings: every corner at its own supply and at the coldest, reference and hottest
    temperature, every corner at the supply ends at the reference temperature, and the driver's
    corner (ss at the lowest supply and the highest temperature)."""

    temps: dict
    supplies: dict
    driver: object
    typical: object
    reference: float

    def at_reference(self, name):
        return self.temps[name][self.reference]


@dataclass(frozen=True)
class Timing:
    load_ratio: float
    kick_load: float
    duty_slow: float
    duty_fast: float
    duty_mid: float
    tau_loaded: float
    tau_share: float
    r_nominal: float
    r_bound: float
    osc_current: float
    range_share: float
    unit: Size
    range_unit: Size
    unit_resistance: float
    base: float
    gates: float
    rhigh: Size
    rhigh_share: float
    fixed_units: int
    r_built: float
    drift: dict
    drift_max: float
    c_tot: float
    c_osc: float
    c_inv1: float
    c_hidden: float
    c_att: float
    c_osc_plate: Plate
    c_att_plate: Plate
    c_line: float


def loaded_period(duty, kick, tau, delays):
    x = model.ratio_for_duty(duty, kick, tau, *delays)
    return model.period(x, kick, tau, *delays)


def tau_share(duty, kick, tau, delays):
    """d ln T / d ln tau with the duty cycle held, which the loop does."""
    up, down = loaded_period(duty, kick, tau * 1.001, delays), loaded_period(duty, kick, tau * 0.999, delays)
    return (up - down) / (0.002 * loaded_period(duty, kick, tau, delays))


def range_share(targets):
    steps = 2 ** targets.range_bits - 1
    middle = 2 ** (targets.range_bits - 1)
    return max((targets.range_high - 1) / middle, (1 - targets.range_low) / (steps - middle))


def length_for(resistance, fit, grid=GRID):
    heads, per_um = fit
    return round((resistance - heads) / per_um / grid) * grid


def probe_all(spec, targets, benches, runner):
    osc_unit = Size(w=targets.osc_width, l=PROBE_LENGTHS[0])
    rhigh = Size(w=targets.rhigh_width, l=PROBE_LENGTHS[1])
    intg_unit = Size(w=targets.intg_unit_w, l=targets.intg_unit_l)
    cold, hot = benches.temperatures[0], benches.temperatures[-1]
    low, high = benches.supply_low, benches.supply_high
    conditions = []
    for corner in spec.corners:
        conditions += [of(corner, temp=cold), of(corner, temp=benches.temp_ref), of(corner, temp=hot),
                       of(corner, vdd=low, temp=benches.temp_ref), of(corner, vdd=high, temp=benches.temp_ref)]
    slow = next(corner for corner in spec.corners if corner.process == "ss")
    conditions.append(Condition("ss", low, hot, slow.res, slow.cap))
    typical = spec.typical
    conditions.append(of(typical))
    readings = probe(runner, conditions, osc_unit, rhigh, intg_unit, MIN_LENGTH["nmos"], MIN_LENGTH["pmos"])
    temps, supplies = {}, {}
    for index, corner in enumerate(spec.corners):
        part = readings[5 * index:5 * index + 5]
        temps[corner.name] = {cold: part[0], benches.temp_ref: part[1], hot: part[2]}
        supplies[corner.name] = {low: part[3], high: part[4]}
    return (Probes(temps=temps, supplies=supplies, driver=readings[-2], typical=readings[-1],
                   reference=benches.temp_ref), (cold, hot))


def gate_widths(spec, targets, probes, base, share):
    """Step 7's gates: every range gate is on at the fastest code, so their on-resistance change with
    supply and temperature over base enters B2 and B3 through tau's share of the period."""
    bits = targets.range_bits
    b2 = spec.limit(SENSITIVITY_ROW, "maximum") * targets.gate_share_b2
    b3 = spec.limit(DRIFT_ROW, "maximum") * targets.gate_share_b3
    widths, basis = {}, {}
    for kind in ("r_n_um", "r_p_um"):
        worst_supply = worst_temp = 0.0
        for name, readings in probes.supplies.items():
            (low, low_reading), (high, high_reading) = sorted(readings.items())
            steps = (high - low) / 0.1
            worst_supply = max(worst_supply, abs(getattr(low_reading, kind) - getattr(high_reading, kind)) / steps)
            reference = probes.at_reference(name)
            for reading in probes.temps[name].values():
                worst_temp = max(worst_temp, abs(getattr(reading, kind) - getattr(reference, kind)))
        need_b2 = bits * worst_supply * share * 100 / (base * b2)
        need_b3 = bits * worst_temp * share * 100 / (base * b3)
        widths[kind] = max(need_b2, need_b3)
        basis[kind] = "B2" if need_b2 >= need_b3 else "B3"
    return widths, basis


def carry_weight(units):
    """The largest departure from the mean step of the change of R_OSC's Elmore delay between
    neighbouring range codes from the gates' terminal capacitance, in unit resistances times one
    terminal's capacitance, with every gate of the same size. The segments lie next to the driver in the order of units, and a gate's terminals sit on
    the nodes at both ends of its segment; a bypassed segment leaves its nodes behind the resistance
    of the segments before it that are still in."""
    bits = len(units)

    def elmore(code):
        total, upstream = 0.0, 0.0
        for bit, count in enumerate(units):
            if not (code >> bit) & 1:
                upstream += count
            # the node after segment bit holds this gate's far terminal and the next gate's near one
            total += upstream * (2 if bit + 1 < bits else 1)
        return total

    changes = [elmore(code + 1) - elmore(code) for code in range(2 ** bits - 1)]
    mean = sum(changes) / len(changes)
    return max(abs(change - mean) for change in changes)


def fingers_of(width, targets):
    return max(1, math.ceil(width / targets.finger_width - 1e-9))


def device(width, length, targets, step=0.1):
    fingers = fingers_of(width, targets)
    return Size(w=max(round(math.ceil(width / step - 1e-9) * step, 3), 0.3 * fingers), l=length, fingers=fingers)


def timing(spec, targets, fine, inverter, figures, probes, extremes, gates_tt, step=None, tilt_drift=None):
    """Step 3 less the capacitor calibration: tau with R_INTG's load, R_OSC and its rhigh share, C_OSC
    and C_ATT."""
    load_ratio = 1 / (1 + targets.r_intg_ratio)
    kick_load = fine.kick / (1 - load_ratio)
    duty_slow, duty_fast = fine.duty_top, fine.duty_low
    duty_mid = (duty_slow + duty_fast) / 2
    delays = (fine.rise_delay, fine.fall_delay)
    period = 1 / spec.frequency
    tau_loaded = brentq(lambda tau: loaded_period(duty_mid, kick_load, tau, delays) - period,
                        0.2 * period, 2 * period, xtol=1e-15)
    share = tau_share(duty_mid, kick_load, tau_loaded, delays)

    # R_OSC, the least that keeps the R_OSC path and the kick inside their share of B4
    corner = spec.corner(spec.row(CURRENT_ROW).corners[0])
    r_nominal = targets.r_osc
    per_farad = fine.kick * (2 - fine.kick) * corner.vdd * spec.frequency
    r_bound = tau_loaded / ((1 - load_ratio) * targets.osc_current / per_farad)
    if r_nominal < r_bound:
        raise SizingError(f"R_OSC of {r_nominal:.0f} Ohm draws more than {targets.osc_current * 1e6:g} uA "
                          f"in its path and kick; it must be {r_bound:.0f} Ohm or more")
    c_tot = tau_loaded / (r_nominal * (1 - load_ratio))
    osc_current = per_farad * c_tot

    # units: the range step is a whole unit, and the middle code leaves the upper half of the
    # segments in
    step = step or range_share(targets)
    steps = 2 ** targets.range_bits - 1
    middle = 2 ** (targets.range_bits - 1)
    unit_resistance = step * r_nominal
    typical = probes.typical
    unit_length = length_for(unit_resistance, typical.osc_fit(PROBE_LENGTHS[0]))
    unit = Size(w=targets.osc_width, l=unit_length)
    # the range units at their own width, from the kit's sheet model, which the range passes correct
    range_unit = Size(w=targets.range_width, l=round(dac_length_for(unit_resistance, targets.range_width) / 0.005) * 0.005)
    base = r_nominal - (steps - middle) * unit_resistance

    # rhigh share: the least worst drift of R_OSC, through tau's share, and INV1's delays together
    cold, hot = extremes
    drift_of = {}
    for name, temps in probes.temps.items():
        reference = probes.at_reference(name)
        chain = figures[name]
        # the DAC's tilt PMOS of a first pass moves the frequency with temperature as well, and the
        # period by as much the other way
        tilt = tilt_drift[name] if tilt_drift else (0.0, 0.0)
        drift_of[name] = [(temps[temp].r_osc / reference.r_osc - 1, temps[temp].r_high / reference.r_high - 1,
                           (chain[key] - extra) / 100)
                          for temp, key, extra in ((cold, "drift_cold_pct", tilt[0]), (hot, "drift_hot_pct", tilt[1]))]

    def worst(fraction):
        return max(abs(share * ((1 - fraction) * osc + fraction * high) + chain)
                   for ends in drift_of.values() for osc, high, chain in ends)

    fraction = min((index / 1000 for index in range(0, 501)), key=worst)
    high_heads, high_per_um = typical.high_fit(PROBE_LENGTHS[1])
    rhigh_length = length_for(fraction * r_nominal, (high_heads, high_per_um))
    rhigh = Size(w=targets.rhigh_width, l=max(rhigh_length, 0.5))
    r_high_built = high_heads + high_per_um * rhigh.l
    fixed_units = round((base - r_high_built - gates_tt) / unit_resistance)
    osc_heads, osc_per_um = typical.osc_fit(PROBE_LENGTHS[0])
    r_unit_built = osc_heads + osc_per_um * unit.l
    r_built = (fixed_units + steps - middle) * r_unit_built + r_high_built + gates_tt
    # the range units' body capacitance taken as the fixed units' per um2
    range_area = (range_unit.w * range_unit.l) / (unit.w * unit.l)
    c_line = ((fixed_units + (steps - middle) * range_area) * typical.c_osc_body * unit.l / PROBE_LENGTHS[0]
              + typical.c_high_body * rhigh.l / PROBE_LENGTHS[1])
    drift = {name: [100 * (share * ((1 - fraction) * osc + fraction * high) + chain) for osc, high, chain in ends]
             for name, ends in drift_of.items()}

    # capacitors: C_OSC is the kick's share of the whole, and C_ATT the rest after INV1's gates, the
    # wiring and the hidden share of R_OSC's body and the range gates
    density = mim_density("typ")
    c_osc = fine.kick * c_tot
    gate_area = sum(getattr(inverter, name).w * getattr(inverter, name).l for name in ("pm1", "pm2", "nm1", "nm2"))
    c_inv1 = gate_area * targets.gate_cap
    c_hidden = targets.hidden_share * c_tot
    c_att = c_tot - c_osc - c_inv1 - targets.vosc_wiring - c_hidden
    if c_att <= 0:
        raise SizingError(f"C_ATT would be {c_att * 1e15:.1f} fF after INV1's gates, the wiring and the hidden share")
    return Timing(
        load_ratio=load_ratio, kick_load=kick_load, duty_slow=duty_slow, duty_fast=duty_fast, duty_mid=duty_mid,
        tau_loaded=tau_loaded, tau_share=share, r_nominal=r_nominal, r_bound=r_bound, osc_current=osc_current,
        range_share=step, unit=unit, range_unit=range_unit, unit_resistance=r_unit_built, base=base, gates=gates_tt, rhigh=rhigh,
        rhigh_share=fraction, fixed_units=fixed_units, r_built=r_built, drift=drift,
        drift_max=max(abs(value) for ends in drift.values() for value in ends), c_tot=c_tot, c_osc=c_osc,
        c_inv1=c_inv1, c_hidden=c_hidden, c_att=c_att, c_osc_plate=plate_of(c_osc, density),
        c_att_plate=plate_of(c_att, density), c_line=c_line)


def plate_of(capacitance, density):
    side = square_plate(capacitance, density)
    return Plate(w=side, l=side)


@dataclass(frozen=True)
class Chain:
    driver: ChainInverter
    driver_resistance: float
    driver_share: float
    driver_share_fast: float
    inv3: ChainInverter
    inv4: ChainInverter
    taper_n: float
    taper_p: float
    kick: ChainInverter
    kick_resistance: float
    kick_share: float
    clk_out: ChainInverter
    clk_pre: ChainInverter
    clk_edge: float
    clk_limit: float


def size_chain(spec, targets, timing, probes, inv2):
    """Step 4 by the kit's on-resistance at ss, the lowest supply and the highest temperature."""
    slow = probes.driver
    n_length, p_length = MIN_LENGTH["nmos"], MIN_LENGTH["pmos"]
    bound = targets.driver_share * timing.r_nominal
    driver = ChainInverter(p=device(slow.r_p_um / bound, p_length, targets),
                           n=device(slow.r_n_um / bound, n_length, targets))
    resistance = max(slow.r_n_um / driver.n.w, slow.r_p_um / driver.p.w)

    # INV3 and INV4 taper geometrically from INV2 to the driver
    taper_n = (driver.n.w / inv2.n.w) ** (1 / 3)
    taper_p = (driver.p.w / inv2.p.w) ** (1 / 3)
    inv3 = ChainInverter(p=device(inv2.p.w * taper_p, p_length, targets),
                         n=device(inv2.n.w * taper_n, n_length, targets))
    inv4 = ChainInverter(p=device(inv2.p.w * taper_p ** 2, p_length, targets),
                         n=device(inv2.n.w * taper_n ** 2, n_length, targets))

    # the C_OSC driver's time constant as a share of tau
    kick_bound = targets.kick_share * timing.tau_loaded / timing.c_osc
    kick = ChainInverter(p=device(slow.r_p_um / kick_bound, p_length, targets),
                         n=device(slow.r_n_um / kick_bound, n_length, targets))
    kick_resistance = max(slow.r_n_um / kick.n.w, slow.r_p_um / kick.p.w)

    # CLK buffer: the output stage's 10 % to 90 % edge into the load, from the edge probe
    limit = spec.limit(CLK_EDGE_ROW, "maximum") * 1e-9
    edge = targets.clk_margin * limit
    clk_out = ChainInverter(p=device(slow.edge_p * targets.clk_load / edge, p_length, targets),
                            n=device(slow.edge_n * targets.clk_load / edge, n_length, targets))
    clk_pre = ChainInverter(p=device(clk_out.p.w / targets.clk_taper, p_length, targets),
                            n=device(clk_out.n.w / targets.clk_taper, n_length, targets))
    clk_edge = max(slow.edge_n / clk_out.n.w, slow.edge_p / clk_out.p.w) * targets.clk_load
    return Chain(driver=driver, driver_resistance=resistance, driver_share=resistance / timing.r_nominal,
                 driver_share_fast=resistance / timing.base, inv3=inv3, inv4=inv4, taper_n=taper_n,
                 taper_p=taper_p, kick=kick, kick_resistance=kick_resistance,
                 kick_share=kick_resistance * timing.c_osc / timing.tau_loaded, clk_out=clk_out, clk_pre=clk_pre,
                 clk_edge=clk_edge, clk_limit=limit)


@dataclass(frozen=True)
class Range:
    share: float
    overlap_codes: float
    fine_span: float
    gate: ChainInverter
    gate_basis: dict
    gate_resistance: float
    reset_range: int
    reset_trim: int
    reset_ratio: float
    ratio_bound: float
    ratio_slowest: float
    reset_frequency: dict


def codes_of(timing, fine_steps):
    return [timing.duty_slow - code / fine_steps * (timing.duty_slow - timing.duty_fast) for code in range(fine_steps + 1)]


def shortest_phase(duty_or_x, kick, tau, delays, is_ratio=False):
    x = duty_or_x if is_ratio else model.ratio_for_duty(duty_or_x, kick, tau, *delays)
    return min(model.high_time(x, kick, tau, *delays), model.low_time(x, kick, tau, *delays))


def range_select(spec, targets, fine, timing, probes, fine_steps, efficiency=1.0):
    """Step 7: the overlap of the range steps, the gates and the reset code."""
    delays = (fine.rise_delay, fine.fall_delay)
    slow = loaded_period(timing.duty_slow, timing.kick_load, timing.tau_loaded, delays)
    fast = loaded_period(timing.duty_fast, timing.kick_load, timing.tau_loaded, delays)
    span = slow / fast - 1
    overlap = (span - timing.range_share) / (span / fine_steps)

    widths, basis = gate_widths(spec, targets, probes, timing.base, timing.tau_share)
    n_length, p_length = MIN_LENGTH["nmos"], MIN_LENGTH["pmos"]

    # the gates' capacitance on R_OSC bends the period against the code most at the carry into the top
    # bit, so their terminals are held to the evenness share of C_tot there, which can narrow them below
    # what their on-resistance's shares of B2 and B3 ask
    units = tuple(2 ** bit for bit in range(targets.range_bits))
    terminal = targets.gate_cap * (widths["r_n_um"] * n_length + widths["r_p_um"] * p_length) / 2
    allowed = targets.gate_evenness * timing.c_tot / carry_weight(units)
    if terminal > allowed:
        scale = allowed / terminal
        widths = {kind: width * scale for kind, width in widths.items()}
        basis = {kind: "evenness" for kind in basis}
    gate = ChainInverter(p=device(widths["r_p_um"], p_length, targets), n=device(widths["r_n_um"], n_length, targets))
    typical = probes.typical
    resistance = 1 / (gate.n.w / typical.r_n_um + gate.p.w / typical.r_p_um)

    # reset code: RANGE at the largest tau, and the slowest fine code from which a load to any code,
    # before the loop moves x, keeps C1's shortest phase with the margin
    steps = 2 ** targets.range_bits - 1
    middle = 2 ** (targets.range_bits - 1)
    duties = codes_of(timing, fine_steps)
    # a range step moves the period by efficiency times its share of tau, which the calibration measures
    taus = [timing.tau_loaded * (1 + (middle - code) * timing.range_share * efficiency) for code in range(steps + 1)]
    bound = C1_RATIO + targets.phase_margin

    def ratio(reset):
        worst = math.inf
        x = model.ratio_for_duty(duties[reset], timing.kick_load, timing.tau_loaded, *delays)
        for tau in taus:
            for duty in duties:
                settled = shortest_phase(duty, timing.kick_load, tau, delays)
                worst = min(worst, shortest_phase(x, timing.kick_load, tau, delays, is_ratio=True) / settled)
        return worst

    reset_trim = next((code for code in range(fine_steps + 1) if ratio(code) >= bound), None)
    if reset_trim is None:
        raise SizingError(f"no fine code keeps C1's shortest phase at {bound:.3f} after a load")

    # the reset frequency at each corner, the typical one scaled by the corner's R_OSC and MIM
    reset_tau = taus[0]
    reset_frequency = {}
    for corner in spec.corners:
        reading = probes.at_reference(corner.name)
        resistance_ratio = reading.r_osc / typical.r_osc
        cap_ratio = mim_density(corner.cap)[0] / mim_density("typ")[0]
        scaled = loaded_period(duties[reset_trim], timing.kick_load, reset_tau * resistance_ratio * cap_ratio, delays)
        reset_frequency[corner.name] = 1 / scaled
    return Range(share=timing.range_share, overlap_codes=overlap, fine_span=span, gate=gate, gate_basis=basis,
                 gate_resistance=resistance, reset_range=0, reset_trim=reset_trim, reset_ratio=ratio(reset_trim),
                 ratio_bound=bound, ratio_slowest=ratio(0), reset_frequency=reset_frequency)


@dataclass(frozen=True)
class Loop:
    gains: dict
    gain_min: float
    gain_max: float
    gain_typical: float
    integration: float
    time_constant_tt: float
    pole_max: float
    pole_bound: float
    intg_unit_resistance: float
    r_intg_units: int
    r_ref_units: int
    c_filter: float
    c_intg: float
    c_filter_plate: Plate
    c_intg_plate: Plate


def duty_gain(x_loaded, kick, delays, tau, load_ratio, k_a):
    """d(mean VOSC)/dVCONT: dD/dx with R_INTG's load, times the LTV's slope."""
    slope = model.duty_slope(x_loaded, kick, delays[0] / tau, delays[1] / tau)
    return slope / (1 - load_ratio + load_ratio * slope) * k_a


def loop_filter(spec, targets, fine, timing, figures, probes):
    """Step 6: the integrator's time constant at the lowest gain over the corners and the ends of the
    fine range, and its pole at the highest."""
    gains = {}
    for name, values in figures.items():
        delays = (values["t_r_ns"] * 1e-9, values["t_f_ns"] * 1e-9)
        pair = []
        for duty, key in ((timing.duty_slow, "k_a_slow"), (timing.duty_fast, "k_a_fast")):
            x = model.ratio_for_duty(duty, timing.kick_load, timing.tau_loaded, *delays)
            pair.append(duty_gain(x, timing.kick_load, delays, timing.tau_loaded, timing.load_ratio, values[key]))
        gains[name] = pair
    every = [gain for pair in gains.values() for gain in pair]
    gain_min, gain_max = min(every), max(every)
    integration = gain_min * targets.loop_settle
    pole_max = gain_max / (2 * math.pi * integration)
    pole_bound = targets.pole_share * spec.frequency
    if pole_max > pole_bound:
        raise SizingError(f"the loop's pole reaches {pole_max / 1e3:.0f} kHz at the highest gain, past "
                          f"{pole_bound / 1e3:.0f} kHz")

    typical = probes.typical
    r_intg_units = max(1, round(targets.r_intg_ratio * timing.r_nominal / typical.r_intg))
    r_ref_units = max(1, round(targets.r_ref_ratio * r_intg_units))
    density = mim_density("typ")
    c_filter = integration / (r_intg_units * typical.r_intg)
    c_intg = integration / (r_ref_units * typical.r_intg)
    typical_gain = sum(gains[spec.typical.name]) / 2
    return Loop(gains=gains, gain_min=gain_min, gain_max=gain_max, gain_typical=typical_gain,
                integration=integration, time_constant_tt=integration / typical_gain, pole_max=pole_max,
                pole_bound=pole_bound, intg_unit_resistance=typical.r_intg, r_intg_units=r_intg_units,
                r_ref_units=r_ref_units, c_filter=c_filter, c_intg=c_intg,
                c_filter_plate=plate_of(c_filter, density), c_intg_plate=plate_of(c_intg, density))


def integrator_cell(targets, loop, amplifier):
    return LtvIntegrator(unit=Size(w=targets.intg_unit_w, l=targets.intg_unit_l), r_intg_units=loop.r_intg_units,
                         r_ref_units=loop.r_ref_units, c_filter=loop.c_filter_plate, c_intg=loop.c_intg_plate,
                         c_comp=amplifier["c_comp"], **{key: amplifier[key] for key in (
                             "bias_p", "bias_n", "tail", "pair", "mirror", "output_p", "output_n")})


def oscillator_cell(chain_cell, timing, gate, gate_inverter):
    return RcOsc(inv3=chain_cell.inv3, inv4=chain_cell.inv4, driver=chain_cell.driver, kick=chain_cell.kick,
                 clk_pre=chain_cell.clk_pre, clk_out=chain_cell.clk_out, gate=gate, gate_inverter=gate_inverter,
                 unit=timing.unit, range_unit=timing.range_unit, fixed_units=timing.fixed_units,
                 range_units=tuple(2 ** bit for bit in range(rc_osc.RANGE_BITS)), rhigh=timing.rhigh,
                 c_osc=timing.c_osc_plate, c_att=timing.c_att_plate)


def integrator_decks(spec, design, figures, cells):
    """The integrator bench at every corner, with VCONT at the two ends of the fine range from the
    ltv bench."""
    jobs = []
    base = bench_parameters(design.oscillator, design.benches, 0, 0, design.benches.comp_load) + loop_parameters(design)
    for corner in spec.corners:
        values = figures[corner.name]
        parameters = base + (f".param control_slow={values['control_slow_v']:.6g} "
                             f"control_fast={values['control_fast_v']:.6g}\n")
        jobs.append((f"integrator_{corner.name}", deck("integrator", Condition.of(corner), cells,
                                                      {"bench_params.spice": parameters})))
    return jobs


def static_errors(spec, design, figures, runner, cells):
    outcome = runner.map(integrator_decks(spec, design, figures, cells))
    found = {}
    for corner, result in zip(spec.corners, outcome):
        if isinstance(result, SimulationError):
            raise SizingError(f"the integrator bench failed at {corner.name}: {result}")
        missing = [key for key in ("static_error_pct", "gain_min", "current_max_ua") if key not in result]
        if missing:
            raise SizingError(f"the integrator bench at {corner.name} printed no {', '.join(missing)}")
        found[corner.name] = result
    return found


def loop_deck(spec, design, cells, runs, corner=None, range_code=None):
    corner = corner or spec.typical
    parameters = (bench_parameters(design.oscillator, design.benches, 0, 0, design.benches.comp_load)
                  + loop_parameters(design, runs))
    if range_code is not None:
        middle = f"range_mid={(design.codes.range_steps + 1) // 2} "
        if middle not in parameters:
            raise SizingError("the loop bench's parameters name no middle range code")
        parameters = parameters.replace(middle, f"range_mid={range_code} ")
    return deck("loop", Condition.of(corner), cells, {"bench_params.spice": parameters})


def cells_text(design):
    from ..circuits import ltv_inverter

    return "\n".join([spice(ltv_inverter.generate(design.ltv_inverter)),
                      spice(ltv_integrator.generate(design.ltv_integrator)),
                      spice(rc_osc.generate(design.chain_inverter, design.rc_osc))])


# a crash guard only: the whole loop bench at a slow corner takes about ten minutes on one core
LOOP_TIMEOUT = 3600
LOOP_FIGURES = ("f_mid_mhz", "vcont_mid_v", "t_r_mid_ns", "t_f_mid_ns", "duty_mid", "drift_mid_pct")


def run_loop(runner, spec, design, runs, tag, range_codes=(None,)):
    """The loop bench's figures, for each of range_codes in place of the middle range code (None
    keeps it)."""
    cells = cells_text(design)
    jobs = [(tag if code is None else f"{tag}_range{code}", loop_deck(spec, design, cells, runs, range_code=code))
            for code in range_codes]
    results = runner.map(jobs, LOOP_TIMEOUT)
    for result in results:
        if isinstance(result, SimulationError):
            raise SizingError(f"the loop bench failed: {result}")
        missing = [key for key in LOOP_FIGURES if key not in result]
        if missing:
            raise SizingError(f"the loop bench printed no {', '.join(missing)}")
    return results[0] if range_codes == (None,) else results


@dataclass(frozen=True)
class Calibration:
    passes: list
    scale: float
    c_osc_plate: Plate
    c_att_plate: Plate
    model_mhz: float
    model_line_mhz: float
    control_ratio: float
    slow_mhz: float
    efficiency: float


def model_frequency(timing, c_osc, c_rest, result, c_line=0.0):
    """The loaded period model's frequency at the middle code with the plates, INV1's gates and the
    wiring, at the run's duty cycle and delays. c_line is capacitance that lengthens tau without
    joining the kick, as R_OSC's own body does to a first order."""
    total = c_osc + c_rest
    delays = (result["t_r_mid_ns"] * 1e-9, result["t_f_mid_ns"] * 1e-9)
    kick = c_osc / total / (1 - timing.load_ratio)
    tau = timing.r_built * (1 - timing.load_ratio) * (total + c_line)
    return 1 / loaded_period(result["duty_mid"], kick, tau, delays)


def calibrate(spec, targets, timing, design, runner, log, scale=1.0):
    """Both plates scaled together on the loop bench at the typical corner until the middle code runs
    within the tolerance of the target frequency. R_OSC's body capacitance is spread along it, so it
    slows the relaxation without joining the kick, and the period model leaves it out; the scale is
    found by the secant method on the period, which needs no model of it."""
    density = mim_density("typ")
    fixed = timing.c_inv1 + targets.vosc_wiring
    first = design.rc_osc
    target = 1 / spec.frequency
    passes, previous = [], None
    for number in range(targets.calibration_passes):
        osc = replace(first, c_osc=plate_of(timing.c_osc * scale, density),
                      c_att=plate_of(timing.c_att * scale, density))
        design = replace(design, rc_osc=osc)
        c_osc, c_att = plate_capacitance(osc.c_osc, density), plate_capacitance(osc.c_att, density)
        result, slow = run_loop(runner, spec, design, 1, f"calibration_{number}", (None, design.codes.reset_range))
        frequency = result["f_mid_mhz"] * 1e6
        passes.append((scale, osc.c_osc, c_osc, osc.c_att, c_att, result, slow))
        log(f"calibration {number}: scale {scale:.4f}, C_OSC {osc.c_osc.w:g} um and C_ATT {osc.c_att.w:g} um "
            f"square, f_mid {result['f_mid_mhz']:.4f} MHz, {slow['f_mid_mhz']:.4f} MHz at range code "
            f"{design.codes.reset_range}")
        if abs(frequency / spec.frequency - 1) <= targets.calibration_tolerance:
            break
        period = 1 / frequency
        if previous is None:
            following = scale * target / period
        else:
            slope = (period - previous[1]) / (scale - previous[0])
            if slope <= 0:
                raise SizingError("the period did not grow with the plates' scale")
            following = scale + (target - period) / slope
        previous, scale = (scale, period), following
        if scale <= 0:
            raise SizingError("the calibration would scale the plates below zero")
    else:
        raise SizingError(f"the middle code missed {spec.frequency / 1e6:g} MHz by more than "
                          f"{targets.calibration_tolerance:.1%} after {targets.calibration_passes} passes")
    return Calibration(passes=passes, scale=scale, c_osc_plate=osc.c_osc, c_att_plate=osc.c_att,
                       model_mhz=model_frequency(timing, c_osc, c_att + fixed, result) / 1e6,
                       model_line_mhz=model_frequency(timing, c_osc, c_att + fixed, result, timing.c_line) / 1e6,
                       control_ratio=result["vcont_mid_v"] / spec.typical.vdd, slow_mhz=slow["f_mid_mhz"],
                       efficiency=efficiency(design, timing, result, slow)), design


def efficiency(design, timing, middle, slow):
    """The change of the period per range step over the step's share of tau, between the middle range
    code and the reset range code at the middle fine code."""
    steps = (design.codes.range_steps + 1) // 2 - design.codes.reset_range
    return (middle["f_mid_mhz"] / slow["f_mid_mhz"] - 1) / (steps * timing.range_share)


def codes(targets, timing, rng, calibration, figures, spec):
    typical = figures[spec.typical.name]
    return Codes(duty_slow=round(timing.duty_slow, 4), duty_fast=round(timing.duty_fast, 4),
                 fine_steps=2 ** targets.trim_bits - 1, range_steps=2 ** targets.range_bits - 1,
                 reset_range=rng.reset_range, reset_trim=rng.reset_trim,
                 range_share=round(timing.range_share, 6), load_ratio=round(timing.load_ratio, 4),
                 control_ratio=round(calibration.control_ratio, 4) if calibration else 0.4,
                 ltv_slope=round(typical["k_a"], 3))


@dataclass(frozen=True)
class ResetCheck:
    """The loop bench's middle reading carried to the reset code by the period model, against the
    transient there, with faults that the comparison must catch."""

    measured_mhz: float
    cases: dict
    effective_share: float


def reset_check(design, result):
    codes = design.codes
    kick = design.oscillator.kick / (1 - codes.load_ratio)
    middle = (codes.range_steps + 1) // 2
    steps = middle - codes.reset_range
    period = 1 / (result["f_mid_mhz"] * 1e6)
    measured = result["f_reset_mhz"]
    delays = (result["t_r_mid_ns"] * 1e-9, result["t_f_mid_ns"] * 1e-9)
    reset_delays = (result["t_r_reset_ns"] * 1e-9, result["t_f_reset_ns"] * 1e-9)

    def predict(mid_delays, end_delays, share):
        tau = brentq(lambda tau: loaded_period(result["duty_mid"], kick, tau, mid_delays) - period,
                     0.05 * period, 2 * period, xtol=1e-15)
        return 1e-6 / loaded_period(result["duty_reset"], kick, tau * (1 + steps * share), end_delays)

    share = codes.range_share
    cases = {
        "as built": predict(delays, reset_delays, share),
        "t_r and t_f swapped": predict(delays[::-1], reset_delays[::-1], share),
        "delays doubled": predict(tuple(2 * d for d in delays), tuple(2 * d for d in reset_delays), share),
        "range step doubled": predict(delays, reset_delays, 2 * share),
        "range sense swapped": predict(delays, reset_delays, -share),
    }
    tau_mid = brentq(lambda tau: loaded_period(result["duty_mid"], kick, tau, delays) - period,
                     0.05 * period, 2 * period, xtol=1e-15)
    tau_reset = brentq(lambda tau: loaded_period(result["duty_reset"], kick, tau, delays) - 1e-6 / measured,
                       0.05 * period, 4 * period, xtol=1e-15)
    return ResetCheck(measured_mhz=measured, cases={name: (value, (value / measured - 1) * 100)
                                                    for name, value in cases.items()},
                      effective_share=(tau_reset / tau_mid - 1) / steps)
