import math
from dataclasses import dataclass

from . import ROOT, read_toml

DESIGN_FILE = ROOT / "design" / "iguana_tick.toml"

# kit limits in um (IHP SG13G2 layout rules and PCell minimums)
MIN_LENGTH = {"nmos": 0.45, "pmos": 0.40}
MIN_WIDTH = {"nmos": 0.30, "pmos": 0.30}
RPPD_MIN = 0.50
ISOLBOX_MIN = 3.0


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float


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


@dataclass(frozen=True)
class Design:
    ltv_inverter: LtvInverter
    chain_inverter: ChainInverter
    oscillator: Oscillator
    benches: Benches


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
    return Size(w=_number(table, "w", name, MIN_WIDTH[kind]), l=_number(table, "l", name, MIN_LENGTH[kind]))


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
    )
    if benches.supply_high <= benches.supply_low or benches.temp_ref not in benches.temperatures:
        raise DesignError(f"{where}: the supply range is empty or temp_ref is not one of the temperatures")
    return benches


def load(path=DESIGN_FILE):
    data = read_toml(path, DesignError, "design file")
    return Design(ltv_inverter=_ltv_inverter(data), chain_inverter=_chain_inverter(data),
                  oscillator=_oscillator(data), benches=_benches(data))
