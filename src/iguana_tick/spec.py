import math
from dataclasses import dataclass

from . import ROOT, read_toml

SPEC_FILE = ROOT / "signoff" / "iguana_tick.limits.toml"

# rows that the sizing reads, by their names in the specification
FREQUENCY_ROW = "B1_trimmed_freq"
SENSITIVITY_ROW = "B2_supply_sensitivity"
DRIFT_ROW = "B3_temperature_drift"
CURRENT_ROW = "B4_supply_current"
OXIDE_ROW = "R1_gate_oxide_voltage"
BODY_CURRENT_ROW = "C3_body_current"
CLK_EDGE_ROW = "C4_clk_edge"


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"
    unit: str = ""

    @property
    def limit(self):
        sides = []
        if self.minimum is not None:
            sides.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            sides.append(f"at most {self.maximum:g}")
        return " and ".join(sides) or "no limit"


@dataclass(frozen=True)
class Specification:
    corners: tuple
    rows: dict

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"the specification has no corner '{name}'")

    def row(self, name):
        if name not in self.rows:
            raise SpecError(f"the specification has no row '{name}'")
        return self.rows[name]

    def limit(self, name, side):
        value = getattr(self.row(name), side)
        if value is None:
            raise SpecError(f"row '{name}' has no {side}")
        return value

    @property
    def frequency(self):
        """The centre of B1's window, in Hz."""
        row = self.row(FREQUENCY_ROW)
        if row.minimum is None or row.maximum is None:
            raise SpecError(f"row '{FREQUENCY_ROW}' needs both a min and a max")
        return (row.minimum + row.maximum) / 2 * 1e6

    @property
    def supply_range(self):
        values = [corner.vdd for corner in self.corners]
        return min(values), max(values)

    @property
    def temperature_range(self):
        values = [corner.temp for corner in self.corners]
        return min(values), max(values)

    @property
    def typical(self):
        """The corner that B1 names, where the block is trimmed and its nominal figures are read."""
        names = self.row(FREQUENCY_ROW).corners
        if len(names) != 1:
            raise SpecError(f"row '{FREQUENCY_ROW}' must name exactly one corner")
        return self.corner(names[0])


def _number(table, key, where, required=True):
    if key not in table:
        if required:
            raise SpecError(f"{where}: missing key '{key}'")
        return None
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}.{key}: expected a number, got {value!r}")
    return float(value)


def _text(table, key, where, default=None):
    value = table.get(key, default)
    if not isinstance(value, str) or not value:
        raise SpecError(f"{where}: expected text for '{key}', got {value!r}")
    return value


def _corners(data):
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise SpecError("the specification has no [[corner]] tables")
    corners = []
    for index, table in enumerate(tables):
        where = f"corner[{index}]"
        if not isinstance(table, dict):
            raise SpecError(f"{where}: expected a table")
        corners.append(Corner(
            name=_text(table, "name", where),
            process=_text(table, "process", where),
            vdd=_number(table, "vdd", where),
            temp=_number(table, "temp", where),
            res=_text(table, "res", where, "typ"),
            cap=_text(table, "cap", where, "typ"),
        ))
        if corners[-1].vdd <= 0:
            raise SpecError(f"{where}: vdd must be positive")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SpecError("two corners share a name")
    return tuple(corners)


def _rows(data, corner_names):
    tables = data.get("spec")
    if not isinstance(tables, list) or not tables:
        raise SpecError("the specification has no [[spec]] rows")
    rows = {}
    for index, table in enumerate(tables):
        where = f"spec[{index}]"
        if not isinstance(table, dict):
            raise SpecError(f"{where}: expected a table")
        name = _text(table, "name", where)
        corners = table.get("corners", list(corner_names))
        if not isinstance(corners, list) or any(corner not in corner_names for corner in corners):
            raise SpecError(f"{name}: corners {corners!r} are not all corners of the specification")
        rows[name] = Row(
            name=name,
            figure=_text(table, "figure", where),
            minimum=_number(table, "min", name, required=False),
            maximum=_number(table, "max", name, required=False),
            corners=tuple(corners),
        )
    return rows


def load_spec(path=SPEC_FILE):
    data = read_toml(path, SpecError, "specification")
    corners = _corners(data)
    spec = Specification(corners=corners, rows=_rows(data, [corner.name for corner in corners]))

    # the sizing needs these, so a specification without them is refused here
    spec.frequency
    spec.typical
    for name, side in ((SENSITIVITY_ROW, "maximum"), (DRIFT_ROW, "maximum"), (CURRENT_ROW, "maximum"),
                       (OXIDE_ROW, "maximum"), (BODY_CURRENT_ROW, "maximum")):
        spec.limit(name, side)
    return spec
