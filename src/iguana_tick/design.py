import math
from dataclasses import dataclass, replace

from . import ROOT, read_toml

DESIGN_FILE = ROOT / "design" / "iguana_tick.toml"

# kit limits in um (IHP SG13G2 layout rules and PCell minimums)
MIN_LENGTH = {"nmos": 0.45, "pmos": 0.40}
MIN_WIDTH = {"nmos": 0.30, "pmos": 0.30}
RPPD_MIN = 0.50
RHIGH_MIN = 0.50
CMIM_MIN = 1.14
ISOLBOX_MIN = 3.0


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class Chain:
    """A resistor made of equal rppd units in series."""

    unit: Size
    units: int


@dataclass(frozen=True)
class LtvInverter:
    pm1: Size
    pm2: Size
    nm2: Size
    nm1: Size
    pm3: Size
    nm3: Size
    rp: Chain
    rn: Chain
    resistor_unit: Size
    rb_series_units: int
    rb_shunt_units: int
    isolbox: Size


@dataclass(frozen=True)
class ChainInverter:
    p: Size
    n: Size


@dataclass(frozen=True)
class Plate:
    """A MIM capacitor's plate in um."""

    w: float
    l: float


@dataclass(frozen=True)
class RcOsc:
    inv3: ChainInverter
    inv4: ChainInverter
    driver: ChainInverter
    kick: ChainInverter
    clk_pre: ChainInverter
    clk_out: ChainInverter
    gate: ChainInverter
    gate_inverter: ChainInverter
    unit: Size
    fixed_units: int
    range_units: tuple
    rhigh: Size
    c_osc: Plate
    c_att: Plate
    # the range segments' unit, narrower than the fixed units' for less body capacitance; None keeps unit
    range_unit: Size = None


@dataclass(frozen=True)
class LtvIntegrator:
    unit: Size
    r_intg_units: int
    r_ref_units: int
    c_filter: Plate
    c_intg: Plate
    c_comp: Plate
    bias_p: Size
    bias_n: Size
    tail: Size
    pair: Size
    mirror: Size
    output_p: Size
    output_n: Size


@dataclass(frozen=True)
class Codes:
    """VREF over VDD at the fine codes' ends (code 0 is the slowest) and the reset code."""

    duty_slow: float
    duty_fast: float
    fine_steps: int
    range_steps: int
    reset_range: int
    reset_trim: int
    range_share: float
    load_ratio: float
    control_ratio: float
    ltv_slope: float

    def duty(self, code):
        return self.duty_slow - code / self.fine_steps * (self.duty_slow - self.duty_fast)


@dataclass(frozen=True)
class Oscillator:
    frequency: float
    kick: float
    ratio_low: float
    ratio_mid: float
    ratio_top: float
    tau: float
    weight_rise: float
    weight_fall: float

    @property
    def period(self):
        return 1 / self.frequency


@dataclass(frozen=True)
class Benches:
    supply_low: float
    supply_high: float
    supply_step: float
    temperatures: tuple
    temp_ref: float
    headroom: float
    comp_load: float
    clk_load: float


@dataclass(frozen=True)
class DacUnit:
    """The trim string's unit resistor and the units in series in each coarse segment; tilt is the PMOS
    between VDD and the string's top, whose on-resistance falls as VDD rises, and tilt_ohm its
    resistance at the typical corner and supply, which the top resistor gives up (None without one)."""

    unit: Size
    segment_units: int
    tilt: Size = None
    tilt_ohm: float = None


@dataclass(frozen=True)
class Design:
    ltv_inverter: LtvInverter
    chain_inverter: ChainInverter
    oscillator: Oscillator
    benches: Benches
    rc_osc: RcOsc = None
    ltv_integrator: LtvIntegrator = None
    codes: Codes = None
    trim_dac: DacUnit = None
    # corner name: (range code, trim code), written by `iguana-tick osc`
    trim: dict = None


def _number(table, key, where, minimum):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}.{key}: expected a number, got {value!r}")
    if value < minimum:
        raise DesignError(f"{where}.{key} = {value} is below the minimum of {minimum}")
    return float(value)


def _count(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}.{key}: expected a whole number of at least 1, got {value!r}")
    return value


def _table(parent, key, where):
    if key not in parent:
        raise DesignError(f"{where}: missing table '{key}'")
    value = parent[key]
    if not isinstance(value, dict):
        raise DesignError(f"{where}.{key}: expected a table, got {value!r}")
    return value


def _mos(parent, key, where, kind):
    table = _table(parent, key, where)
    name = f"{where}.{key}"
    fingers = _count(table, "fingers", name) if "fingers" in table else 1
    return Size(w=_number(table, "w", name, MIN_WIDTH[kind] * fingers), l=_number(table, "l", name, MIN_LENGTH[kind]),
                fingers=fingers)


def _plate(parent, key, where):
    table = _table(parent, key, where)
    name = f"{where}.{key}"
    return Plate(w=_number(table, "w", name, CMIM_MIN), l=_number(table, "l", name, CMIM_MIN))


def _inverter(parent, key, where):
    table = _table(parent, key, where)
    name = f"{where}.{key}"
    return ChainInverter(p=_mos(table, "p", name, "pmos"), n=_mos(table, "n", name, "nmos"))


def _resistor(parent, key, where):
    table = _table(parent, key, where)
    name = f"{where}.{key}"
    return Size(w=_number(table, "w", name, RPPD_MIN), l=_number(table, "l", name, RPPD_MIN))


def _chain(parent, key, where):
    return Chain(unit=_resistor(parent, key, where), units=_count(_table(parent, key, where), "units", f"{where}.{key}"))


def _ltv_inverter(data):
    where = "ltv_inverter"
    table = _table(data, where, "design")
    box = _table(table, "isolbox", where)
    return LtvInverter(
        pm1=_mos(table, "pm1", where, "pmos"),
        pm2=_mos(table, "pm2", where, "pmos"),
        nm2=_mos(table, "nm2", where, "nmos"),
        nm1=_mos(table, "nm1", where, "nmos"),
        pm3=_mos(table, "pm3", where, "pmos"),
        nm3=_mos(table, "nm3", where, "nmos"),
        rp=_chain(table, "rp", where),
        rn=_chain(table, "rn", where),
        resistor_unit=_resistor(table, "resistor_unit", where),
        rb_series_units=_count(table, "rb_series_units", where),
        rb_shunt_units=_count(table, "rb_shunt_units", where),
        isolbox=Size(
            w=_number(box, "w", f"{where}.isolbox", ISOLBOX_MIN),
            l=_number(box, "l", f"{where}.isolbox", ISOLBOX_MIN),
        ),
    )


def _chain_inverter(data):
    where = "chain_inverter"
    table = _table(data, where, "design")
    return ChainInverter(p=_mos(table, "p", where, "pmos"), n=_mos(table, "n", where, "nmos"))


def _oscillator(data):
    where = "oscillator"
    table = _table(data, where, "design")
    values = {key: _number(table, key, where, 0.0) for key in
              ("frequency", "kick", "ratio_low", "ratio_mid", "ratio_top", "tau", "weight_rise", "weight_fall")}
    if not 0 < values["ratio_low"] < values["ratio_mid"] < values["ratio_top"] < 1:
        raise DesignError(f"{where}: the LTV ratios must rise from ratio_low to ratio_top inside (0, 1)")
    if not 0 < values["kick"] <= 1 or values["frequency"] <= 0 or values["tau"] <= 0:
        raise DesignError(f"{where}: kick must lie in (0, 1], frequency and tau must be positive")
    return Oscillator(**values)


def _benches(data):
    where = "benches"
    table = _table(data, where, "design")
    temperatures = table.get("temperatures")
    if not isinstance(temperatures, list) or len(temperatures) != 5 or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) for value in temperatures):
        raise DesignError(f"{where}.temperatures: expected a list of five numbers, got {temperatures!r}")
    benches = Benches(
        supply_low=_number(table, "supply_low", where, 0.0),
        supply_high=_number(table, "supply_high", where, 0.0),
        supply_step=_number(table, "supply_step", where, 0.001),
        temperatures=tuple(float(value) for value in temperatures),
        temp_ref=_number(table, "temp_ref", where, -273.0),
        headroom=_number(table, "headroom", where, 0.0),
        comp_load=_number(table, "comp_load", where, 0.0),
        clk_load=_number(table, "clk_load", where, 0.0),
    )
    if benches.supply_high <= benches.supply_low or benches.temp_ref not in benches.temperatures:
        raise DesignError(f"{where}: the supply range is empty or temp_ref is not one of the temperatures")
    return benches


def _rc_osc(data):
    where = "rc_osc"
    table = _table(data, where, "design")
    stages = {key: _inverter(table, key, where) for key in
              ("inv3", "inv4", "driver", "kick", "clk_pre", "clk_out", "gate", "gate_inverter")}
    units = table.get("range_units")
    if not isinstance(units, list) or not units or not all(
            isinstance(value, int) and not isinstance(value, bool) and value >= 1 for value in units):
        raise DesignError(f"{where}.range_units: expected a list of whole numbers of at least 1, got {units!r}")
    rhigh = _table(table, "rhigh", where)
    return RcOsc(**stages, unit=_resistor(table, "unit", where), fixed_units=_count(table, "fixed_units", where),
                 range_units=tuple(units),
                 rhigh=Size(w=_number(rhigh, "w", f"{where}.rhigh", RHIGH_MIN), l=_number(rhigh, "l", f"{where}.rhigh", RHIGH_MIN)),
                 c_osc=_plate(table, "c_osc", where), c_att=_plate(table, "c_att", where),
                 range_unit=_resistor(table, "range_unit", where) if "range_unit" in table else None)


def _ltv_integrator(data):
    where = "ltv_integrator"
    table = _table(data, where, "design")
    devices = {key: _mos(table, key, where, kind) for key, kind in (
        ("bias_p", "pmos"), ("bias_n", "nmos"), ("tail", "nmos"), ("pair", "nmos"), ("mirror", "pmos"),
        ("output_p", "pmos"), ("output_n", "nmos"))}
    return LtvIntegrator(unit=_resistor(table, "unit", where), r_intg_units=_count(table, "r_intg_units", where),
                         r_ref_units=_count(table, "r_ref_units", where), c_filter=_plate(table, "c_filter", where),
                         c_intg=_plate(table, "c_intg", where), c_comp=_plate(table, "c_comp", where), **devices)


def _codes(data):
    where = "codes"
    table = _table(data, where, "design")
    slow, fast = _number(table, "duty_slow", where, 0.0), _number(table, "duty_fast", where, 0.0)
    if not 0 < fast < slow < 1:
        raise DesignError(f"{where}: duty_fast must lie below duty_slow inside (0, 1)")
    codes = Codes(duty_slow=slow, duty_fast=fast, fine_steps=_count(table, "fine_steps", where),
                  range_steps=_count(table, "range_steps", where), reset_range=int(_number(table, "reset_range", where, 0)),
                  reset_trim=int(_number(table, "reset_trim", where, 0)),
                  range_share=_number(table, "range_share", where, 0.0), load_ratio=_number(table, "load_ratio", where, 0.0),
                  control_ratio=_number(table, "control_ratio", where, 0.0), ltv_slope=_number(table, "ltv_slope", where, 0.01))
    if codes.reset_range > codes.range_steps or codes.reset_trim > codes.fine_steps:
        raise DesignError(f"{where}: the reset code lies outside the codes")
    return codes


def load(path=DESIGN_FILE):
    data = read_toml(path, DesignError, "design file")
    design = Design(ltv_inverter=_ltv_inverter(data), chain_inverter=_chain_inverter(data),
                    oscillator=_oscillator(data), benches=_benches(data))
    # a design of the INV1 steps alone has no tables for the rest of the oscillator yet
    if "rc_osc" in data or "ltv_integrator" in data or "codes" in data:
        design = replace(design, rc_osc=_rc_osc(data), ltv_integrator=_ltv_integrator(data), codes=_codes(data))
    if "trim_dac" in data:
        table = _table(data, "trim_dac", "design")
        if ("tilt" in table) != ("tilt_ohm" in table):
            raise DesignError("trim_dac: tilt and tilt_ohm come together")
        tilt = _mos(table, "tilt", "trim_dac", "pmos") if "tilt" in table else None
        tilt_ohm = _number(table, "tilt_ohm", "trim_dac", 0.0) if "tilt" in table else None
        design = replace(design, trim_dac=DacUnit(unit=_resistor(table, "unit", "trim_dac"),
                                                  segment_units=_count(table, "segment_units", "trim_dac"),
                                                  tilt=tilt, tilt_ohm=tilt_ohm))
    if "trim" in data:
        design = replace(design, trim=_trim(data, design.codes))
    return design


def _trim(data, codes):
    table = _table(data, "trim", "design")
    if codes is None:
        raise DesignError("trim: trim codes need the [codes] table")
    found = {}
    for corner, pair in table.items():
        if (not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(code, int) and not isinstance(code, bool)
                                                                    for code in pair)):
            raise DesignError(f"trim.{corner}: expected [range code, trim code], got {pair!r}")
        if not (0 <= pair[0] <= codes.range_steps and 0 <= pair[1] <= codes.fine_steps):
            raise DesignError(f"trim.{corner}: {pair} lies outside the codes")
        found[corner] = tuple(pair)
    return found
