from dataclasses import dataclass, field

from ..circuits.trim_dac import FINE_BITS, FINE_TAPS, SEGMENTS, TRIM_BITS
from ..design import DesignError
from . import kit
from .kit import pya
from .ltv_inverter import (ARRAY_APART, GATE_PAD, NTAP_WIDTH, NWELL_OVER_NTAP, OXIDE_OVER_NMOS, OXIDE_OVER_PMOS,
                           OXIDE_TO_TAP, POLY_SPACE, PTAP_METAL_INSET, PTAP_WIDTH, NTAP_METAL_INSET, gate_bar, mos, snap,
                           strip, substrate_ring, well_ring)

# wiring in um, with wires as wide as the via pads so that no two pads on a wire leave a notch
VIA = 0.19
PAD = 0.29
WIRE = 0.29
PITCH = 0.52
CONT = 0.16
STRIP = 0.26
STRIP_REACH = 0.2

# gate buses beyond the Activ
BUS = 0.26
BUS_NEAR = 0.35
BUS_STEP = 0.5
POLY_PAST_CONTACT = 0.16
OXIDE_PAST_POLY = 0.2
UNIT_GAP = 0.4
WELL_SPACE = 0.6

# rppd on its side, measured from the ends of the body
HEAD = 0.28
HEAD_REACH = 0.43
HEAD_INNER = 0.13
LEG = 0.29
ARCH = 0.29
LEVEL_FIRST = 0.45
LEVEL_PITCH = PITCH
RESISTOR_TO_BLOCK = 1.0
RESISTOR_TO_WELL = 1.0
MARGIN = 0.5


def via(cell, level, x, y):
    """Via1 (level 1) or Via2 (level 2) with square pads on the metals below and above."""
    below, above = ("Metal1", "Metal2") if level == 1 else ("Metal2", "Metal3")
    kit.rect(cell, f"Via{level}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for metal in (below, above):
        kit.rect(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def vertical(cell, metal, x, y1, y2, width=WIRE):
    return kit.rect(cell, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(cell, metal, y, x1, x2, width=WIRE):
    return kit.rect(cell, metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


# Common-centroid strings

def centroid_order(resistors, count):
    """The (resistor, unit) at each position, the resistors in order and then mirrored, for count passes.

    Every resistor then has its centroid at the middle of the row, which an odd count cannot give.
    """
    if resistors < 1 or count < 2 or count % 2:
        raise DesignError(f"a common-centroid string needs an even number of units per resistor, not {count}")
    forward = list(range(resistors))
    return [(resistor, unit) for unit in range(count) for resistor in (forward if unit % 2 == 0 else forward[::-1])]


def string_heads(taps, prefix, count):
    """(near net, far net) at each position of a centroid string between taps.

    Units alternate in direction, so the taps meet on the near side and the inner nodes on the far side.
    """
    def node(resistor, index):
        if index == 0:
            return taps[resistor]
        if index == count:
            return taps[resistor + 1]
        return f"{prefix}{resistor}_{index}"

    heads = []
    for resistor, unit in centroid_order(len(taps) - 1, count):
        first, second = node(resistor, unit), node(resistor, unit + 1)
        heads.append((first, second) if unit % 2 == 0 else (second, first))
    return heads


def nesting(spans):
    """The level of every span (first, last), 1 for the innermost. Spans must nest or lie apart."""
    level = {}
    for net, (first, last) in sorted(spans.items(), key=lambda item: item[1][1] - item[1][0]):
        inner = 0
        for other, depth in level.items():
            low, high = spans[other]
            if first <= low and high <= last:
                inner = max(inner, depth)
            elif low <= last and first <= high:
                raise DesignError(f"the links of {net} and {other} would cross")
        level[net] = inner + 1
    return level


@dataclass
class Pin:
    """A vertical Metal2 wire that a track can land on, at x = low below the jog and x = high above it."""

    net: str
    low: float
    high: float
    bottom: float
    top: float
    jog: float = 0.0
    stretch: bool = True

    def x(self, y):
        return self.high if y >= self.jog else self.low


class Stacked:
    """Pitch and height of equal rppd pieces on their sides, stacked at the poly spacing."""

    @property
    def pitch(self):
        return snap(self.piece.w + POLY_SPACE)

    @property
    def height(self):
        return (self.pieces - 1) * self.pitch + self.piece.w

    def y(self, index):
        """The centre line of piece index, counted from the bottom."""
        return snap(self.bottom + index * self.pitch + self.piece.w / 2)


@dataclass
class String(Stacked):
    """Equal rppd pieces on their sides, stacked, with a dummy below and above the units."""

    piece: object
    heads: list
    near_right: bool
    left: float = 0.0
    bottom: float = 0.0

    @property
    def pieces(self):
        return len(self.heads) + 2

    def head_x(self, right):
        return self.left + self.piece.l + HEAD if right else self.left - HEAD

    def level_x(self, right, level):
        reach = HEAD_REACH + LEVEL_FIRST + (level - 1) * LEVEL_PITCH
        return self.left + self.piece.l + reach if right else self.left - reach

    def positions(self, near):
        found = {}
        for index, nets in enumerate(self.heads):
            found.setdefault(nets[0 if near else 1], []).append(index + 1)
        return found

    def levels(self, near):
        return nesting({net: (min(at), max(at)) for net, at in self.positions(near).items()})

    def reach(self, right):
        """How far the string's drawing goes beyond the body on one side."""
        levels = self.levels(right == self.near_right)
        return HEAD_REACH + LEVEL_FIRST + (max(levels.values()) - 1) * LEVEL_PITCH + PAD / 2

    @property
    def width(self):
        return self.reach(False) + self.piece.l + self.reach(True)

    def place(self, outline_left, bottom):
        self.left = snap(outline_left + self.reach(False))
        self.bottom = snap(bottom)

    def draw(self, cell, resistor, rail):
        for index in range(self.pieces):
            kit.place(cell, resistor, self.left + self.piece.l, self.bottom + index * self.pitch, 90)
        pins = {}
        for right in (True, False):
            near = right == self.near_right
            levels = self.levels(near)
            for net, at in self.positions(near).items():
                x = self.level_x(right, levels[net])
                low, high = self.y(min(at)), self.y(max(at))
                for index in at:
                    horizontal(cell, "Metal1", self.y(index), self.head_x(right), x, LEG)
                if not near:
                    vertical(cell, "Metal1", x, low - LEG / 2, high + LEG / 2, ARCH)
                    continue
                for index in at:
                    via(cell, 1, x, self.y(index))
                if low == high:
                    # a single end's pad, long enough for the Metal2 minimum area
                    kit.rect(cell, "Metal2", x - PAD / 2, low - 0.25, x + PAD / 2, low + 0.25)
                else:
                    vertical(cell, "Metal2", x, low, high)
                kit.name_net(cell, "Metal2", net, x, low)
                pins[net] = Pin(net, x, x, low, high, low, stretch=False)

        # dummies shorted over their bodies and tied to the VSS rail, the upper one through the lower
        last = self.pieces - 1
        for index in (0, last):
            horizontal(cell, "Metal1", self.y(index), self.head_x(False), self.head_x(True), LEG)
        middle = snap(self.left + self.piece.l / 2)
        kit.rect(cell, "Metal1", middle - 0.15, rail, middle + 0.15, self.y(0))
        far = self.head_x(not self.near_right)
        via(cell, 1, far, self.y(0))
        via(cell, 1, far, self.y(last))
        vertical(cell, "Metal2", far, self.y(0), self.y(last))
        return pins


# End resistors

@dataclass
class Chain(Stacked):
    """Pieces on their sides, stacked and joined at alternate ends, from a tap on the left to a supply."""

    piece: object
    count: int
    tap: str
    supply: str
    left: float = 0.0
    bottom: float = 0.0

    @property
    def pieces(self):
        return self.count

    @property
    def right(self):
        return self.left + self.piece.l

    @property
    def supply_right(self):
        return self.count % 2 == 1

    def draw(self, cell, resistor):
        head = (self.piece.w - 0.04) / 2
        for index in range(self.count):
            kit.place(cell, resistor, self.right, self.bottom + index * self.pitch, 90)
        for index in range(1, self.count):
            if index % 2:
                left, right = self.right + HEAD_INNER, self.right + HEAD_REACH
            else:
                left, right = self.left - HEAD_REACH, self.left - HEAD_INNER
            kit.rect(cell, "Metal1", left, self.y(index - 1) - head, right, self.y(index) + head)


# Transistor block

@dataclass
class Unit:
    """Two transmission-gate halves sharing the middle diffusion, or a bit inverter when nets is None."""

    sizes: object
    nets: tuple = None
    bit: int = 0
    centre: float = 0.0


@dataclass
class Group:
    """Units on the gates of one bit, placed after their Metal2 drops (TRIM, then trim_b for pairs)."""

    bit: int
    units: list
    inverter: bool = False
    drops: list = field(default_factory=list)

    @property
    def nets(self):
        return (f"TRIM{self.bit}",) if self.inverter else (f"TRIM{self.bit}", f"trim_b{self.bit}")


def tree_levels(name, sizes, inputs, bits, output):
    """The pairs of one tree level by level, as circuits.trim_dac.tree connects them."""
    levels, level = [], list(inputs)
    for depth, bit in enumerate(bits):
        last = depth == len(bits) - 1
        picked, units = [], []
        for pair in range(len(level) // 2):
            node = output if last else f"{name}_{depth}_{pair}"
            units.append(Unit(sizes, (level[2 * pair], node, level[2 * pair + 1]), bit))
            picked.append(node)
        levels.append(units)
        level = picked
    return levels


def groups(sizes, taps, fine):
    """Coarse levels from the left, where the coarse string comes in, then the bit inverters, then the fine
    levels mirrored towards the fine string on the right. The two coarse trees alternate pair by pair."""
    coarse_bits = list(range(FINE_BITS, TRIM_BITS))
    upper = tree_levels("tu", sizes.coarse_gate, taps[:SEGMENTS], coarse_bits, "upper")
    lower = tree_levels("tl", sizes.coarse_gate, taps[1:], coarse_bits, "lower")
    fine_levels = tree_levels("tf", sizes.fine_gate, fine[:FINE_TAPS], list(range(FINE_BITS)), "VREF")
    found = [Group(first[0].bit, [unit for pair in zip(first, second) for unit in pair])
             for first, second in zip(upper, lower)]
    for bit in (*coarse_bits, *reversed(range(FINE_BITS))):
        found.append(Group(bit, [Unit(sizes.bit_inverter, bit=bit)], inverter=True))
    return found + [Group(units[0].bit, units) for units in reversed(fine_levels)]


class Block:
    """PMOS row over NMOS row, each in its ring, with a Metal2 column on every diffusion and gate net.

    Drawn with the inner left edge of the rings at x = 0 and the outer bottom of the substrate ring at y = 0.
    """

    def __init__(self, layout, sizes, taps, fine):
        for inverter in (sizes.coarse_gate, sizes.fine_gate, sizes.bit_inverter):
            for size in (inverter.p, inverter.n):
                if size.fingers != 1:
                    raise DesignError(f"the DAC's devices are drawn with one finger, not {size.fingers}")
        self.layout = layout
        self.cell = layout.create_cell("trim_dac_block")
        self.groups = groups(sizes, taps, fine)
        self.units = [unit for group in self.groups for unit in group.units]
        self.pins = {}
        self.ports = []
        self.via_y = {}
        self.widths = {}

    def activ_width(self, row, size):
        key = (row, size.w, size.l)
        if key not in self.widths:
            name = "pmosHV" if row == "p" else "nmosHV"
            device = kit.device(self.layout, name, w=kit.microns(size.w), l=kit.microns(size.l), ng="1")
            self.widths[key] = kit.box_of(device, "Activ").width()
        return self.widths[key]

    def offsets(self, unit, row):
        """Column offsets from the unit's centre and the half width of its Activ in one row."""
        size = unit.sizes.p if row == "p" else unit.sizes.n
        step = round(self.activ_width(row, size) - 0.3, 3)
        if unit.nets is None:
            return (-step / 2, step / 2), step / 2 + 0.15
        return (-step, 0.0, step), step + 0.15

    def arrange(self):
        column = 0.6 - PITCH
        activ = {"p": -1.0, "n": -1.0}
        for group in self.groups:
            group.drops = []
            for _ in group.nets:
                column += PITCH
                group.drops.append(round(column, 3))
            for unit in group.units:
                centre = column + PITCH
                for row in ("p", "n"):
                    offsets, half = self.offsets(unit, row)
                    centre = max(centre, column + PITCH - offsets[0], activ[row] + UNIT_GAP + half)
                unit.centre = snap(centre)
                for row in ("p", "n"):
                    offsets, half = self.offsets(unit, row)
                    activ[row] = unit.centre + half
                column = unit.centre + max(self.offsets(unit, row)[0][-1] for row in ("p", "n"))
        self.last_column = column

    def stack(self, reach):
        wn = max(unit.sizes.n.w for unit in self.units)
        wp = max(unit.sizes.p.w for unit in self.units)
        gate_reach = BUS_NEAR + BUS_STEP + POLY_PAST_CONTACT + OXIDE_PAST_POLY
        self.y_n = snap(PTAP_WIDTH + OXIDE_TO_TAP + gate_reach)
        self.ptap_top = snap(self.y_n + wn + OXIDE_OVER_NMOS[1] + OXIDE_TO_TAP)
        well_bottom = self.ptap_top + PTAP_WIDTH + WELL_SPACE
        self.ntap_bottom = snap(well_bottom + NWELL_OVER_NTAP + NTAP_WIDTH)
        self.y_p = snap(self.ntap_bottom + OXIDE_TO_TAP + OXIDE_OVER_PMOS + wp)
        self.ntap_top = snap(max(self.y_p + gate_reach + OXIDE_TO_TAP, reach))
        self.jog = snap(self.ptap_top + PTAP_WIDTH + WELL_SPACE / 2)
        self.vss_band = (PTAP_METAL_INSET, PTAP_WIDTH - PTAP_METAL_INSET)
        self.vdd_band = (self.ntap_top + NTAP_METAL_INSET, self.ntap_top + NTAP_WIDTH - NTAP_METAL_INSET)

    def draw(self, reach=0.0):
        """Draws the block, its n-ring reaching at least up to reach."""
        self.arrange()
        self.stack(reach)
        activ = {"p": [], "n": []}
        inverters = []
        for group in self.groups:
            gates = {"p": ([], []), "n": ([], [])}
            for unit in group.units:
                devices = {row: self.devices(unit, row) for row in ("p", "n")}
                for row in ("p", "n"):
                    activ[row] += [device.activ for device in devices[row]]
                    for index, device in enumerate(devices[row]):
                        gates[row][index].append(device.gate)
                    self.strips(row, devices[row])
                if unit.nets is None:
                    inverters.append((unit, devices["n"][0], devices["p"][0]))
                    continue
                for index, net in enumerate(unit.nets):
                    self.column(net, column_x(devices["n"], index), column_x(devices["p"], index))
            self.gate_buses(group, gates)
        self.wells(activ)
        for unit, n, p in inverters:
            self.column(f"trim_b{unit.bit}", n.left, p.left)
            vertical(self.cell, "Metal2", p.right, self.via_y["p", round(p.right, 3)], self.vdd_y)
            via(self.cell, 1, p.right, self.vdd_y)
            vertical(self.cell, "Metal2", n.right, self.vss_y, self.via_y["n", round(n.right, 3)])
            via(self.cell, 1, n.right, self.vss_y)
        return self

    def devices(self, unit, row):
        size = unit.sizes.p if row == "p" else unit.sizes.n
        name = "pmosHV" if row == "p" else "nmosHV"
        bottom = self.y_n if row == "n" else self.y_p - size.w
        offsets, half = self.offsets(unit, row)
        if unit.nets is None:
            return [mos(self.cell, name, size, unit.centre - half, bottom)]
        return [mos(self.cell, name, size, unit.centre + offsets[0] - 0.15, bottom),
                mos(self.cell, name, size, unit.centre - 0.15, bottom)]

    def strips(self, row, devices):
        """Metal1 over every diffusion, reaching towards the other row to hold a via."""
        activ = devices[0].activ
        reach = STRIP_REACH if activ.height() < 0.6 else 0.0
        for x in sorted({round(x, 3) for device in devices for x in (device.left, device.right)}):
            if row == "n":
                edge = activ.top + reach
                kit.rect(self.cell, "Metal1", x - STRIP / 2, activ.bottom, x + STRIP / 2, edge)
                y = snap(edge - PAD / 2)
            else:
                edge = activ.bottom - reach
                kit.rect(self.cell, "Metal1", x - STRIP / 2, edge, x + STRIP / 2, activ.top)
                y = snap(edge + PAD / 2)
            via(self.cell, 1, x, y)
            self.via_y[row, x] = y

    def column(self, net, n_x, p_x):
        """Metal2 from the NMOS diffusion up to the PMOS one, stepping across at the jog height."""
        n_x, p_x = round(n_x, 3), round(p_x, 3)
        bottom, top = self.via_y["n", n_x], self.via_y["p", p_x]
        vertical(self.cell, "Metal2", n_x, bottom, self.jog)
        vertical(self.cell, "Metal2", p_x, self.jog, top)
        if n_x != p_x:
            horizontal(self.cell, "Metal2", self.jog, min(n_x, p_x) - WIRE / 2, max(n_x, p_x) + WIRE / 2)
        self.pins.setdefault(net, []).append(Pin(net, n_x, p_x, bottom, top, self.jog))

    def gate_buses(self, group, gates):
        """Poly from every gate to a contact on its bus, and the bus to its drop.

        The near PMOS bus and the far NMOS bus carry TRIM, the other two trim_b, so that each drop joins one
        bus of each row.
        """
        for row, sign, edge in (("p", 1, self.y_p), ("n", -1, self.y_n)):
            for index, found in enumerate(gates[row]):
                if not found:
                    continue
                y = snap(edge + sign * (BUS_NEAR + index * BUS_STEP))
                for gate in found:
                    x = snap(gate.center().x)
                    end = gate.top if sign > 0 else gate.bottom
                    kit.rect(self.cell, "GatPoly", gate.left, end, gate.right, y + sign * POLY_PAST_CONTACT)
                    kit.rect(self.cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
                trim = group.inverter or (row == "p") == (index == 0)
                drop = group.drops[0 if trim else 1]
                right = max(snap(gate.center().x) for gate in found) + CONT / 2 + 0.05
                horizontal(self.cell, "Metal1", y, drop - PAD / 2, right, BUS)
                via(self.cell, 1, drop, y)
        p_near, n_near = self.y_p + BUS_NEAR, self.y_n - BUS_NEAR
        if group.inverter:
            spans = [(p_near, n_near)]
        else:
            spans = [(p_near, n_near - BUS_STEP), (p_near + BUS_STEP, n_near)]
        for net, x, (top, bottom) in zip(group.nets, group.drops, spans):
            bottom, top = snap(bottom), snap(top)
            vertical(self.cell, "Metal2", x, bottom, top)
            self.pins.setdefault(net, []).append(Pin(net, x, x, bottom, top, bottom))
            if group.inverter:
                self.ports.append((net, x, bottom))

    def wells(self, activ):
        """Thick oxide and implants over the rows, and the two rings."""
        cell = self.cell
        p_left, p_right = min(box.left for box in activ["p"]), max(box.right for box in activ["p"])
        n_left, n_right = min(box.left for box in activ["n"]), max(box.right for box in activ["n"])
        p_bottom = min(box.bottom for box in activ["p"])
        gate_reach = BUS_NEAR + BUS_STEP + POLY_PAST_CONTACT
        n_oxide = pya.DBox(n_left - OXIDE_OVER_NMOS[0], self.y_n - gate_reach - OXIDE_PAST_POLY,
                           n_right + OXIDE_OVER_NMOS[0], self.ptap_top - OXIDE_TO_TAP)
        p_oxide = pya.DBox(p_left - OXIDE_OVER_PMOS, p_bottom - OXIDE_OVER_PMOS, p_right + OXIDE_OVER_PMOS,
                           self.y_p + gate_reach + OXIDE_PAST_POLY)
        for oxide in (n_oxide, p_oxide):
            kit.rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

        # one pSD over the PMOS and their gate poly, whose own implants would leave notches
        kit.rect(cell, "pSD", p_left - 0.18, p_bottom - 0.4, p_right + 0.18, self.y_p + gate_reach + 0.1)

        right = snap(max(self.last_column + 0.6, n_oxide.right + OXIDE_TO_TAP, p_oxide.right + OXIDE_TO_TAP))
        substrate_ring(cell, pya.DBox(0, PTAP_WIDTH, right, self.ptap_top))
        ring = well_ring(cell, pya.DBox(0, self.ntap_bottom, right, self.ntap_top))
        self.well = ring.enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP)
        kit.rect(cell, "NWell", self.well.left, self.well.bottom, self.well.right, self.well.top)
        self.right = right + PTAP_WIDTH
        self.vss_y = snap(sum(self.vss_band) / 2)
        self.vdd_y = snap(sum(self.vdd_band) / 2)

    def place(self, top, dx):
        """Moves the drawing into top, dx to the right; returns its pins there."""
        instance = top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(dx, 0)))
        instance.flatten(1)
        self.layout.delete_cell(self.cell.cell_index())
        self.ports = [(net, x + dx, bottom) for net, x, bottom in self.ports]
        return {net: [Pin(net, pin.low + dx, pin.high + dx, pin.bottom, pin.top, pin.jog) for pin in found]
                for net, found in self.pins.items()}


def column_x(devices, index):
    if len(devices) == 1:
        return (devices[0].left, devices[0].right)[index]
    return (devices[0].left, devices[0].right, devices[1].right)[index]


# Tracks

def route(cell, pins, low, high):
    """One Metal3 track for every net of two pins or more, with the pins' Metal2 stretched to it.

    The nets with the narrowest choice of height go first, and each takes the free height that needs the least
    stretching.
    """
    nets = {net: found for net, found in pins.items() if len(found) > 1}

    def window(net):
        fixed = [pin for pin in nets[net] if not pin.stretch]
        return max([low] + [pin.bottom for pin in fixed]), min([high] + [pin.top for pin in fixed])

    def span(net):
        xs = [x for pin in nets[net] for x in (pin.low, pin.high)]
        return min(xs), max(xs)

    placed, tracks = [], {}
    for net in sorted(nets, key=lambda net: (window(net)[1] - window(net)[0], span(net)[0] - span(net)[1])):
        bottom, top = window(net)
        left, right = span(net)
        best = None
        for step in range(int(round((top - bottom) / 0.01)) + 1):
            y = snap(bottom + step * 0.01)
            if any(a < right + 0.6 and left - 0.6 < b and abs(y - other) < PITCH - 1e-6 for other, a, b in placed):
                continue
            cost = sum(max(0.0, pin.bottom - y, y - pin.top) for pin in nets[net])
            if best is None or cost < best[0] - 1e-9:
                best = (cost, y)
        if best is None:
            raise DesignError(f"no room for the track of {net}")
        y = tracks[net] = best[1]
        placed.append((y, left, right))
        horizontal(cell, "Metal3", y, left - WIRE / 2, right + WIRE / 2)
        for pin in nets[net]:
            x = pin.x(y)
            if not pin.bottom <= y <= pin.top:
                vertical(cell, "Metal2", x, y, pin.top if y > pin.top else pin.bottom)
            via(cell, 2, x, y)
    return tracks


# Tilt PMOS

@dataclass
class Tilt:
    """The tilt PMOS in an n-well ring of its own, its lower left corner at (left, bottom): source on the
    ring, drain on head, gate on VSS."""

    size: object
    left: float = 0.0
    bottom: float = 0.0

    def draw(self, cell):
        inner = NWELL_OVER_NTAP + NTAP_WIDTH + OXIDE_TO_TAP + OXIDE_OVER_PMOS
        device = mos(cell, "pmosHV", self.size, self.left + inner + 0.6, self.bottom + inner)
        activ = device.activ

        # source strip down onto the ring, drain strip up to a via clear of the gate bar's side
        ring_inner_bottom = self.bottom + NWELL_OVER_NTAP + NTAP_WIDTH
        strip(cell, device.left, device, down=activ.bottom - ring_inner_bottom + NTAP_METAL_INSET + 0.01)
        strip(cell, device.right, device, down=0.0)
        self.drain = (snap(device.right + 0.6), snap(activ.center().y))
        horizontal(cell, "Metal1", self.drain[1], device.right, self.drain[0], WIRE)
        via(cell, 1, *self.drain)
        bar = gate_bar(cell, device.gate.left - 0.1, device.gate.right + 0.1, activ.top)
        self.gate = (snap(bar.center().x), snap(bar.center().y))
        via(cell, 1, *self.gate)

        oxide = pya.DBox(activ.left - OXIDE_OVER_PMOS, activ.bottom - OXIDE_OVER_PMOS,
                         self.drain[0] + PAD / 2 + OXIDE_OVER_PMOS, activ.top + GATE_PAD + 0.3)
        kit.rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
        kit.rect(cell, "pSD", activ.left - 0.18, activ.bottom - 0.4, activ.right + 0.18, activ.top + 0.4)
        self.ring = well_ring(cell, oxide.enlarged(OXIDE_TO_TAP, OXIDE_TO_TAP))
        self.well = self.ring.enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP)
        kit.rect(cell, "NWell", self.well.left, self.well.bottom, self.well.right, self.well.top)
        return self


# Cell

def check_grid(sizes):
    """Every length of the sizes on the kit's 5 nm grid, so that the drawn devices are the schematic's."""
    found = [(name, getattr(sizes, name).piece) for name in ("segment", "top", "bottom", "fine")]
    found += [(f"{name} {kind}", getattr(getattr(sizes, name), kind)) for name in ("coarse_gate", "fine_gate",
                                                                                  "bit_inverter") for kind in "pn"]
    if sizes.tilt is not None:
        found.append(("tilt", sizes.tilt))
    for name, size in found:
        if snap(size.w) != round(size.w, 3) or snap(size.l) != round(size.l, 3):
            raise DesignError(f"the {name} size {size.w:g} x {size.l:g} um is off the 5 nm grid")


def draw(layout, sizes):
    check_grid(sizes)
    top = layout.create_cell("trim_dac")
    taps = [f"tap{index}" for index in range(SEGMENTS + 1)]
    fine = ["upper"] + [f"fine{index}" for index in range(1, FINE_TAPS)] + ["lower"]
    coarse = String(sizes.segment.piece, string_heads(taps, "rseg", sizes.segment.count), near_right=True)
    fine_string = String(sizes.fine.piece, string_heads(fine, "rfine", sizes.fine.count), near_right=False)

    # the strings stand on the VSS rail, and the block grows to their height when they are the taller
    rail = PTAP_WIDTH - PTAP_METAL_INSET
    bottom = snap(rail + 0.4)
    reach = bottom + max(coarse.height, fine_string.height) + 0.5 - NTAP_METAL_INSET
    block = Block(layout, sizes, taps, fine).draw(reach)
    chains = [Chain(sizes.bottom.piece, sizes.bottom.count, "tap8", "VSS"),
              Chain(sizes.top.piece, sizes.top.count, "tap0", "VDD")]

    # a Metal2 wire at the left edge for every chain end on the left, and the same at the right edge; with
    # a tilt PMOS, its gate and ring take the two outermost wires on the left, and the top chain's supply
    # end rises to its drain
    ends_left = [(chain, False) for chain in chains] + [(chain, True) for chain in chains if not chain.supply_right]
    ends_right = [(chain, True) for chain in chains if chain.supply_right]
    tilt = Tilt(sizes.tilt) if sizes.tilt is not None else None
    outer = 2 if tilt else 0
    inner_left = MARGIN + (len(ends_left) + outer) * PITCH

    # coarse string, block and fine string in a row
    coarse.place(inner_left, bottom)
    block_left = snap(inner_left + coarse.width + RESISTOR_TO_BLOCK + PTAP_WIDTH)
    fine_string.place(block_left + block.right + RESISTOR_TO_BLOCK, bottom)
    pins = block.place(top, block_left)

    resistors = {}

    def resistor(piece):
        if (piece.w, piece.l) not in resistors:
            resistors[piece.w, piece.l] = kit.device(layout, "rppd", w=kit.microns(piece.w), l=kit.microns(piece.l))
        return resistors[piece.w, piece.l]

    for string in (coarse, fine_string):
        for net, pin in string.draw(top, resistor(string.piece), rail - 0.1).items():
            pins.setdefault(net, []).append(pin)

    # end resistors above the block, clear of the n-well
    y = snap(block.well.top + RESISTOR_TO_WELL + 0.2)
    for chain in chains:
        chain.left, chain.bottom = snap(inner_left + HEAD_REACH + PITCH), y
        chain.draw(top, resistor(chain.piece))
        y = snap(y + chain.height + ARRAY_APART)
    if tilt:
        tilt.left, tilt.bottom = snap(inner_left + HEAD_REACH + PITCH), snap(y - ARRAY_APART + RESISTOR_TO_WELL)
        tilt.draw(top)
    right = max(fine_string.left + fine_string.piece.l + fine_string.reach(True),
                max(chain.right for chain in chains) + HEAD_REACH, tilt.well.right if tilt else 0.0)
    width = snap(right + len(ends_right) * PITCH + MARGIN)

    # rails on the bands of the rings, across the cell
    vss = horizontal(top, "Metal1", sum(block.vss_band) / 2, 0, width, block.vss_band[1] - block.vss_band[0])
    vdd = horizontal(top, "Metal1", sum(block.vdd_band) / 2, 0, width, block.vdd_band[1] - block.vdd_band[0])
    rails = {"VSS": block.vss_y, "VDD": block.vdd_y}
    margins = [snap(MARGIN + (outer + index) * PITCH) for index in range(len(ends_left))]
    margins += [snap(right + (index + 1) * PITCH) for index in range(len(ends_right))]
    for (chain, supply), x in zip(ends_left + ends_right, margins):
        index = chain.count - 1 if supply else 0
        head = chain.right + HEAD if supply and chain.supply_right else chain.left - HEAD
        y = chain.y(index)
        horizontal(top, "Metal1", y, head, x, LEG)
        via(top, 1, x, y)
        if supply and tilt and chain.supply == "VDD":
            # the top chain hangs from the tilt PMOS's drain
            vertical(top, "Metal2", x, y, tilt.drain[1])
            horizontal(top, "Metal2", tilt.drain[1], x, tilt.drain[0])
            kit.name_net(top, "Metal2", "head", x, y)
        elif supply:
            vertical(top, "Metal2", x, rails[chain.supply], y)
            via(top, 1, x, rails[chain.supply])
        else:
            pins.setdefault(chain.tap, []).append(Pin(chain.tap, x, x, y, y, y))
    if tilt:
        # the gate over the ring to the outermost wire and down to VSS; the ring on the next one to VDD
        gate_x, ring_x = snap(MARGIN), snap(MARGIN + PITCH)
        over = snap(tilt.well.top + 0.5)
        vertical(top, "Metal2", tilt.gate[0], tilt.gate[1], over)
        horizontal(top, "Metal2", over, gate_x, tilt.gate[0])
        vertical(top, "Metal2", gate_x, rails["VSS"], over)
        via(top, 1, gate_x, rails["VSS"])
        band = snap(tilt.ring.bottom + NTAP_WIDTH / 2)
        horizontal(top, "Metal1", band, ring_x, tilt.ring.left + NTAP_WIDTH)
        via(top, 1, ring_x, band)
        vertical(top, "Metal2", ring_x, rails["VDD"], band)
        via(top, 1, ring_x, rails["VDD"])

    route(top, pins, block.vss_band[1] + 0.5, block.vdd_band[0] - 0.5)

    # ports
    kit.label(top, "Metal1", "VSS", vss.left, vss.bottom, vss.left + 2.0, vss.top)
    kit.label(top, "Metal1", "VDD", vdd.left, vdd.bottom, vdd.left + 2.0, vdd.top)
    for net, x, bottom in block.ports:
        kit.label(top, "Metal2", net, x - WIRE / 2, bottom, x + WIRE / 2, bottom + 0.5)
    vref = pins["VREF"][0]
    kit.label(top, "Metal2", "VREF", vref.high - WIRE / 2, vref.top - 0.5, vref.high + WIRE / 2, vref.top)
    return top
