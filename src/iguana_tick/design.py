import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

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
class LtvInverter:
    pm1: Size
    pm2: Size
    nm2: Size
    nm1: Size
    pm3: Size
    nm3: Size
    resistor_unit: Size
    rp_units: int
    rn_units: int
    rb_series_units: int
    rb_shunt_units: int
    isolbox: Size


@dataclass(frozen=True)
class Design:
    ltv_inverter: LtvInverter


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


def _ltv_inverter(data):
    where = "ltv_inverter"
    table = _table(data, where, "design")
    unit = _table(table, "resistor_unit", where)
    box = _table(table, "isolbox", where)
    return LtvInverter(
        pm1=_mos(table, "pm1", where, "pmos"),
        pm2=_mos(table, "pm2", where, "pmos"),
        nm2=_mos(table, "nm2", where, "nmos"),
        nm1=_mos(table, "nm1", where, "nmos"),
        pm3=_mos(table, "pm3", where, "pmos"),
        nm3=_mos(table, "nm3", where, "nmos"),
        resistor_unit=Size(
            w=_number(unit, "w", f"{where}.resistor_unit", RPPD_MIN),
            l=_number(unit, "l", f"{where}.resistor_unit", RPPD_MIN),
        ),
        rp_units=_count(table, "rp_units", where),
        rn_units=_count(table, "rn_units", where),
        rb_series_units=_count(table, "rb_series_units", where),
        rb_shunt_units=_count(table, "rb_shunt_units", where),
        isolbox=Size(
            w=_number(box, "w", f"{where}.isolbox", ISOLBOX_MIN),
            l=_number(box, "l", f"{where}.isolbox", ISOLBOX_MIN),
        ),
    )


def load(path=DESIGN_FILE):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"design file {path} not found; run `iguana-tick size` or restore it") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None
    return Design(ltv_inverter=_ltv_inverter(data))
