import math
from dataclasses import dataclass, field

from ..design import DesignError, Size
from . import kit
from .kit import pya, rect

PORTS = ("VDD", "VSS", "IN", "OUT", "VCONT")

# layout rules and chosen clearances in um (SG13G2 thick-oxide devices)
POLY_SPACE = 0.18
CONT = 0.16
CONT_PITCH = 0.5
PTAP_WIDTH = 0.78
PTAP_METAL_INSET = 0.09
NTAP_WIDTH = 0.36
NTAP_METAL_INSET = 0.05
NWELL_OVER_NTAP = 0.31
OXIDE_TO_TAP = 0.35
OXIDE_TO_ACTIV = 0.27
OXIDE_OVER_NMOS = (0.27, 0.52)
OXIDE_OVER_PMOS = 0.62
OXIDE_OVER_PAD = 0.1
WELL_TO_ACTIV = 0.7
BLOCK_SPACE = 0.6
DEVICE_SPACE = 0.5
STRIP_HALF = 0.13
GATE_CONTACT = 0.30
GATE_PAD = 0.53
GATE_BAR = (0.25, 0.51)
BAR_OVER_VIA = 0.2
TRACK_WIDTH = 0.26
TRACK_PITCH = 0.5
WIRE_HALF = 0.15
WIRE_CLEAR = 0.52
STEP = 0.01
GRID = 0.005

# OUT runs on Metal3 at the minimum width to keep its capacitance down
RUN_HALF = 0.1

# isolbox PCell with wellwidth 1.05u: ring width and its contact ring's Metal1 band, outwards from the hole
ISOLBOX_RING = 1.05
ISOLBOX_METAL = (0.40, 0.68)

# Poly gaps between resistor arrays. Up to 0.36 um the pSD, SalBlock and EXTBlock of neighbours merge,
# and from 0.82 um they keep their spacing. Arrays of unequal length are kept apart, because a long
# array's SalBlock would come within 0.2 um of a short one's head contacts (Sal.e).
ARRAY_ABUT = (0.18, 0.36)
ARRAY_APART = 0.82


@dataclass
class Mos:
    activ: pya.DBox
    gate: pya.DBox
    left: float
    right: float


@dataclass
class Block:
    """Devices drawn apart at their own origin, with the wires that rise from them to the channel."""

    cell: object
    box: pya.DBox
    wires: list = field(default_factory=list)
    body: tuple = None
    outputs: list = field(default_factory=list)

    def rise(self, net, x, y):
        for other, known, _ in self.wires:
            if abs(x - known) < WIRE_CLEAR - 1e-6:
                raise DesignError(f"the {net} and {other} wires of {self.cell.name} are {abs(x - known):.2f} um apart")
        self.wires.append((net, x, y))


def clear(x, taken):
    return all(abs(x - other) >= WIRE_CLEAR - 1e-6 for other in taken)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def ceil_hundredth(value):
    return math.ceil(round(value * 100, 3)) / 100


def via(cell, x, y, vertical=False):
    kit.place(cell, kit.via_stack(cell.layout()), x, y, 90 if vertical else 0)


def mos(cell, name, size, x, y):
    """A single-finger PCell with its Activ's lower left corner at (x, y)."""
    device = kit.device(cell.layout(), name, w=kit.microns(size.w), l=kit.microns(size.l), ng="1")
    activ, poly = kit.box_of(device, "Activ"), kit.box_of(device, "GatPoly")
    dx, dy = x - activ.left, y - activ.bottom
    kit.place(cell, device, dx, dy)
    activ, poly = activ.moved(dx, dy), poly.moved(dx, dy)
    return Mos(activ, pya.DBox(poly.left, activ.bottom, poly.right, activ.top), activ.left + 0.15, activ.right - 0.15)


def contacts_along(cell, left, right, bottom):
    count = max(1, int((right - left - 2 * 0.07 - CONT) / CONT_PITCH) + 1)
    start = snap((left + right) / 2 - (count - 1) * CONT_PITCH / 2)
    for index in range(count):
        x = start + index * CONT_PITCH
        rect(cell, "Cont", x - CONT / 2, bottom, x + CONT / 2, bottom + CONT)


def gate_x(device, left_wired=True):
    """Where the gate's wire rises: over the gate when it clears the wires of both diffusions.

    The wire of a short gate moves left over a diffusion that has no wire, or else beyond the right one.
    """
    centre = snap(device.gate.center().x)
    if not left_wired:
        return min(centre, round(device.right - WIRE_CLEAR, 3))
    if round(min(centre - device.left, device.right - centre), 3) >= WIRE_CLEAR:
        return centre
    return round(device.right + WIRE_CLEAR, 3)


def gate_bar(cell, left, right, activ_top):
    """Poly pad beyond the gate's top end, with contacts under a Metal1 bar; returns the bar.

    The pad starts 0.1 um off the Activ, so that a pad bridging two gates clears the diffusion they share.
    """
    rect(cell, "GatPoly", left, activ_top + 0.1, right, activ_top + GATE_PAD)
    contacts_along(cell, left, right, activ_top + GATE_CONTACT)
    return rect(cell, "Metal1", left, activ_top + GATE_BAR[0], right, activ_top + GATE_BAR[1])


def gate_terminal(cell, block, net, gates, x, activ_top):
    """The bar over gates, lengthened to hold the wire at x."""
    bar = gate_bar(cell, min(gates.left, x - BAR_OVER_VIA), max(gates.right, x + BAR_OVER_VIA), activ_top)
    via(cell, x, bar.center().y)
    block.rise(net, x, bar.center().y)
    return bar


def strip(cell, x, device, down=None):
    """Metal1 over one source or drain. Narrow devices get it lengthened downwards to hold a via."""
    activ = device.activ
    if down is None:
        down = 0.2 if activ.height() < 0.6 else 0.0
    return rect(cell, "Metal1", x - STRIP_HALF, activ.bottom - down, x + STRIP_HALF, activ.top)


def bridge(cell, first, second):
    """Metal1 joining the right diffusion of first to the left one of second, level with their tops."""
    top = min(first.activ.top, second.activ.top)
    rect(cell, "Metal1", first.right - STRIP_HALF, top - 0.3, second.left + STRIP_HALF, top)


def terminal(cell, block, net, x, device):
    y = device.activ.bottom - 0.1 if device.activ.height() < 0.6 else snap(device.activ.center().y)
    via(cell, x, y, vertical=True)
    block.rise(net, x, y)


def output(cell, block, x, device):
    """A drain on OUT, its strip lengthened downwards to a via stack up to Metal3.

    The stack is kept out of the wire clearances, because no wire of the block starts below it.
    """
    strip(cell, x, device, down=0.2)
    y = device.activ.bottom - 0.1
    kit.place(cell, kit.via_stack(cell.layout(), top="Metal3"), x, y, 90)

    # the stack's own Metal2 is below the minimum area
    rect(cell, "Metal2", x - WIRE_HALF, y - 0.25, x + WIRE_HALF, y + 0.25)
    block.outputs.append((x, y))


def ptap(cell, left, bottom, width, height):
    kit.place(cell, kit.device(cell.layout(), "ptap1", w=kit.microns(width), l=kit.microns(height)), left, bottom)


def substrate_ring(cell, inner):
    """Four ptap1 bars around inner, abutted at the corners, under one Metal1 frame; returns the outer edge."""
    outer = inner.enlarged(PTAP_WIDTH, PTAP_WIDTH)
    ptap(cell, outer.left, outer.bottom, outer.width(), PTAP_WIDTH)
    ptap(cell, outer.left, inner.top, outer.width(), PTAP_WIDTH)
    ptap(cell, outer.left, inner.bottom, PTAP_WIDTH, inner.height())
    ptap(cell, inner.right, inner.bottom, PTAP_WIDTH, inner.height())
    kit.frame(cell, "Metal1", outer.enlarged(-PTAP_METAL_INSET, -PTAP_METAL_INSET),
              inner.enlarged(PTAP_METAL_INSET, PTAP_METAL_INSET))
    return outer


def well_ring(cell, inner):
    """Drawn n+ tie around inner; returns the outer edge of its Activ."""
    outer = inner.enlarged(NTAP_WIDTH, NTAP_WIDTH)
    kit.frame(cell, "Activ", outer, inner)
    kit.frame(cell, "Metal1", outer.enlarged(-NTAP_METAL_INSET, -NTAP_METAL_INSET),
              inner.enlarged(NTAP_METAL_INSET, NTAP_METAL_INSET))

    # contacts on the band centres, corners held by the horizontal sides
    middle = NTAP_WIDTH / 2
    for y in (inner.bottom - middle, inner.top + middle):
        contacts_along(cell, outer.left, outer.right, y - CONT / 2)
    for x in (inner.left - middle, inner.right + middle):
        count = max(1, int((inner.height() - 2 * 0.18 - CONT) / CONT_PITCH) + 1)
        start = snap(inner.center().y - (count - 1) * CONT_PITCH / 2)
        for index in range(count):
            y = start + index * CONT_PITCH
            rect(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    return outer


# NM2 in the isolbox

@dataclass
class Isolated:
    nm2: Mos
    oxide: pya.DBox
    body_x: float
    tap_bottom: float
    hole: pya.DBox


def isolated_parts(cell, block, size):
    """NM2 with its gate bar and oxide, the isolbox hole's lower left corner at the origin.

    Returns them with the smallest hole that also holds the body tap above the oxide.
    """
    body_x = WELL_TO_ACTIV + 0.2
    nm2 = mos(cell, "nmosHV", size, body_x + WIRE_CLEAR - 0.1, WELL_TO_ACTIV)
    x = gate_x(nm2)
    bar = gate_terminal(cell, block, "IN", nm2.gate, x, nm2.activ.top)
    oxide = pya.DBox(nm2.activ.left - OXIDE_OVER_NMOS[0], nm2.activ.bottom - OXIDE_OVER_NMOS[1],
                     max(nm2.activ.right + OXIDE_OVER_NMOS[0], bar.right + OXIDE_OVER_PAD),
                     nm2.activ.top + GATE_PAD + 0.1)
    tap_bottom = oxide.top + OXIDE_TO_ACTIV
    right = oxide.right + WELL_TO_ACTIV - OXIDE_OVER_NMOS[0]
    return Isolated(nm2, oxide, body_x, tap_bottom, pya.DBox(0, 0, right, tap_bottom + PTAP_WIDTH + WELL_TO_ACTIV))


def isolbox_size(nm2: Size) -> Size:
    """The smallest isolbox, rounded up to 0.01 um, that holds NM2 and its body tap as draw() places them."""
    layout = kit.new_layout()
    cell = layout.create_cell("isolbox_probe")
    hole = isolated_parts(cell, Block(cell, pya.DBox()), nm2).hole
    return Size(w=ceil_hundredth(hole.height() + 2 * ISOLBOX_RING), l=ceil_hundredth(hole.width() + 2 * ISOLBOX_RING))


def isolated_nmos(layout, sizes):
    """NM2 and its body tap inside the isolbox, with the hole's lower left corner at the origin."""
    cell = layout.create_cell("isolated_nmos")
    block = Block(cell, pya.DBox())
    parts = isolated_parts(cell, block, sizes.nm2)
    nm2, box = parts.nm2, sizes.isolbox
    hole = pya.DBox(0, 0, box.l - 2 * ISOLBOX_RING, box.w - 2 * ISOLBOX_RING)
    kit.place(cell, kit.device(layout, "isolbox", w=kit.microns(box.w), l=kit.microns(box.l), cont_ring="O"), 0, 0)
    rect(cell, "ThickGateOx", parts.oxide.left, parts.oxide.bottom, parts.oxide.right, parts.oxide.top)

    # body tap kept out of the thick oxide, so that it is an ordinary ptap1
    tap = pya.DBox(WELL_TO_ACTIV, parts.tap_bottom, hole.right - WELL_TO_ACTIV, parts.tap_bottom + PTAP_WIDTH)
    ptap(cell, tap.left, tap.bottom, tap.width(), tap.height())
    via(cell, parts.body_x, tap.center().y)

    # named here, or Magic names the net after the label inside ptap1
    kit.name_net(cell, "Metal1", "body", tap.center().x, tap.center().y)

    strip(cell, nm2.left, nm2)
    terminal(cell, block, "n", nm2.left, nm2)
    output(cell, block, nm2.right, nm2)

    # n-ring tied from the right end of its top band
    ring_y = hole.top + sum(ISOLBOX_METAL) / 2
    via(cell, hole.right + 0.2, ring_y)
    block.rise("VDD", hole.right + 0.2, ring_y)

    block.box = hole.enlarged(ISOLBOX_RING, ISOLBOX_RING)
    block.body = (parts.body_x, tap.center().y)
    return block


# NM1 and NM3

def nmos_pair(layout, sizes):
    """NM1 and NM3 side by side in one substrate ring, its lower left corner at the origin."""
    cell = layout.create_cell("nmos_pair")
    block = Block(cell, pya.DBox())
    inner_left = inner_bottom = PTAP_WIDTH
    y = inner_bottom + OXIDE_TO_TAP + OXIDE_OVER_NMOS[1]
    nm1 = mos(cell, "nmosHV", sizes.nm1, inner_left + OXIDE_TO_TAP + OXIDE_OVER_NMOS[0], y)
    nm3 = mos(cell, "nmosHV", sizes.nm3, nm1.activ.right + DEVICE_SPACE, y)

    strip(cell, nm1.left, nm1, down=nm1.activ.bottom - inner_bottom + PTAP_METAL_INSET + 0.01)
    for net, x, device in (("n", nm1.right, nm1), ("sn", nm3.right, nm3)):
        strip(cell, x, device)
        terminal(cell, block, net, x, device)
    output(cell, block, nm3.left, nm3)
    gate_terminal(cell, block, "IN", nm1.gate, gate_x(nm1, left_wired=False), nm1.activ.top)
    bar3 = gate_terminal(cell, block, "VCONT", nm3.gate, gate_x(nm3), nm3.activ.top)

    top = max(nm1.activ.top, nm3.activ.top)
    oxide = pya.DBox(nm1.activ.left - OXIDE_OVER_NMOS[0], y - OXIDE_OVER_NMOS[1],
                     max(nm3.activ.right + OXIDE_OVER_NMOS[0], bar3.right + OXIDE_OVER_PAD), top + GATE_PAD + 0.2)
    rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    ring = substrate_ring(cell, oxide.enlarged(OXIDE_TO_TAP, OXIDE_TO_TAP))

    band = ring.top - PTAP_WIDTH / 2
    via(cell, ring.left + 0.5, band)
    block.rise("VSS", ring.left + 0.5, band)
    block.box = ring
    return block


# PM1, PM2 and PM3

def pmos_trio(layout, sizes):
    """PM3, PM2 and PM1 from the left in one n-well ring, level at their tops, its lower left corner at the origin.

    PM1 and PM2 of equal width share their middle diffusion, and are joined in Metal1 otherwise.
    """
    cell = layout.create_cell("pmos_trio")
    block = Block(cell, pya.DBox())
    inner_left = inner_bottom = NWELL_OVER_NTAP + NTAP_WIDTH
    x = inner_left + OXIDE_TO_TAP + OXIDE_OVER_PMOS
    top = inner_bottom + OXIDE_TO_TAP + OXIDE_OVER_PMOS + max(sizes.pm1.w, sizes.pm2.w, sizes.pm3.w)
    pm1 = mos(cell, "pmosHV", sizes.pm1, x, top - sizes.pm1.w)
    shared = sizes.pm1.w == sizes.pm2.w
    # a shared diffusion puts PM2's first contact column on PM1's last; any offset merges them into contact bars
    pm2 = mos(cell, "pmosHV", sizes.pm2, pm1.right - 0.15 if shared else pm1.activ.right + DEVICE_SPACE, top - sizes.pm2.w)
    pm3 = mos(cell, "pmosHV", sizes.pm3, pm2.activ.right + DEVICE_SPACE, top - sizes.pm3.w)
    bottom = min(device.activ.bottom for device in (pm1, pm2, pm3))

    strip(cell, pm1.left, pm1, down=pm1.activ.bottom - inner_bottom + NTAP_METAL_INSET + 0.01)
    strip(cell, pm1.right, pm1)
    if not shared:
        strip(cell, pm2.left, pm2)
        bridge(cell, pm1, pm2)
    bridge(cell, pm2, pm3)

    # OUT taken down from the drain that reaches lower
    if pm3.activ.bottom <= pm2.activ.bottom:
        strip(cell, pm2.right, pm2)
        output(cell, block, pm3.left, pm3)
    else:
        strip(cell, pm3.left, pm3)
        output(cell, block, pm2.right, pm2)
    strip(cell, pm3.right, pm3)
    terminal(cell, block, "sp", pm3.right, pm3)
    gates = pya.DBox(pm1.gate.left, pm1.gate.bottom, pm2.gate.right, pm1.gate.top)
    gate_terminal(cell, block, "IN", gates, snap(pm1.gate.center().x), top)
    gate_terminal(cell, block, "VCONT", pm3.gate, gate_x(pm3, left_wired=False), top)

    oxide = pya.DBox(pm1.activ.left - OXIDE_OVER_PMOS, bottom - OXIDE_OVER_PMOS,
                     pm3.activ.right + OXIDE_OVER_PMOS, top + GATE_PAD + 0.3)
    rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # one pSD over all three, whose own implants would leave notches
    rect(cell, "pSD", pm1.activ.left - 0.18, bottom - 0.4, pm3.activ.right + 0.18, top + 0.4)
    ring = well_ring(cell, oxide.enlarged(OXIDE_TO_TAP, OXIDE_TO_TAP))
    well = ring.enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP)
    rect(cell, "NWell", well.left, well.bottom, well.right, well.top)

    band = ring.top - NTAP_WIDTH / 2
    via(cell, ring.left + 1.0, band)
    block.rise("VDD", ring.left + 1.0, band)
    block.box = well

    # mirrored to bring the drains on OUT next to the NMOS blocks
    return mirror(block)


def mirror(block):
    """Flips a block left to right within its own box."""
    axis = block.box.left + block.box.right
    block.cell.transform(pya.DTrans(pya.DTrans.M90, axis, 0))
    block.wires = [(net, round(axis - x, 3), y) for net, x, y in block.wires]
    block.outputs = [(round(axis - x, 3), y) for x, y in block.outputs]
    return block


def place(top, block, dx, dy=0.0):
    """Moves a block's drawing into top by (dx, dy); returns its wires there."""
    instance = top.insert(pya.DCellInstArray(block.cell.cell_index(), pya.DTrans(dx, dy)))
    instance.flatten(1)
    top.layout().delete_cell(block.cell.cell_index())
    block.box = block.box.moved(dx, dy)
    if block.body:
        block.body = (block.body[0] + dx, block.body[1] + dy)
    block.outputs = [(x + dx, y + dy) for x, y in block.outputs]
    return [(net, x + dx, y + dy) for net, x, y in block.wires]


def clear_offset(xs, start, taken, what):
    """The first offset from start at which every x keeps clear of the wires taken."""
    for step in range(4000):
        offset = round(start + step * STEP, 3)
        if all(clear(x + offset, taken) for x in xs):
            return offset
    raise DesignError(f"no room for the wires of {what}")


# Resistor arrays

@dataclass
class Array:
    """A chain of equal rppd units side by side, joined by head links that alternate top and bottom."""

    unit: Size
    units: int
    nets: tuple
    head: float  # from a unit's end to the centre of its head's Metal1
    left: float = 0.0
    y: float = 0.0

    @property
    def pitch(self):
        return round(self.unit.w + POLY_SPACE, 3)

    def column(self, index):
        return self.left + index * self.pitch

    def centre(self, index):
        return snap(self.column(index) + self.unit.w / 2)

    @property
    def right(self):
        return self.column(self.units - 1) + self.unit.w

    def head_y(self, side):
        return self.y - self.head if side == "bottom" else self.y + self.unit.l + self.head

    def ends(self):
        """(net, x, side) of the wires at the chain's two ends.

        A single unit has both ends in one column, so its top end is taken out sideways on a Metal1 tab.
        """
        last = self.centre(self.units - 1) + (WIRE_CLEAR if self.units == 1 else 0.0)
        return [(self.nets[0], self.centre(0), "bottom"), (self.nets[1], last, "bottom" if self.units % 2 == 0 else "top")]

    @property
    def reach(self):
        """The right edge of its Metal1, a tab included."""
        return max(self.right, self.ends()[1][1] + BAR_OVER_VIA)

    def draw(self, cell, resistor):
        for index in range(self.units):
            kit.place(cell, resistor, self.column(index), self.y)
        side = "bottom"
        for index in range(self.units - 1):
            side = "top" if side == "bottom" else "bottom"
            y = self.head_y(side)
            rect(cell, "Metal1", self.column(index) + 0.02, y - 0.15, self.column(index + 1) + self.unit.w - 0.02, y + 0.15)
        if self.units == 1:
            y = self.head_y("top")
            rect(cell, "Metal1", self.centre(0), y - 0.15, self.reach, y + 0.15)


def resistor_cell(layout, unit):
    return kit.device(layout, "rppd", w=kit.microns(unit.w), l=kit.microns(unit.l))


def follow(array, previous, taken):
    """Places array right of previous, at the first gap where its end wires keep clear of the wires taken."""
    gaps = []
    if array.unit.l == previous.unit.l and previous.reach == previous.right:
        gaps += [round(ARRAY_ABUT[0] + step * STEP, 3) for step in range(round((ARRAY_ABUT[1] - ARRAY_ABUT[0]) / STEP) + 1)]
    apart = max(ARRAY_APART, previous.reach - previous.right + BAR_OVER_VIA)
    gaps += [round(apart + step * STEP, 3) for step in range(4000)]
    for gap in gaps:
        array.left = round(previous.right + gap, 3)
        if all(clear(x, taken) for _, x, _ in array.ends()):
            return
    raise DesignError(f"no room for the end wires of the {array.nets[0]} to {array.nets[1]} resistor")


def draw(layout, sizes):
    need = isolbox_size(sizes.nm2)
    box = sizes.isolbox
    if box.w < need.w - 1e-9 or box.l < need.l - 1e-9:
        raise DesignError(f"isolbox {box.w:g} x {box.l:g} um (w x l) is smaller than the {need.w:g} x {need.l:g} um "
                          "that NM2 and its body tap need")
    top = layout.create_cell("ltv_inverter")

    # divider: rbh then rbs, joined at the body link
    shunt = sizes.rb_shunt_units
    unit = sizes.resistor_unit
    resistors = {unit: resistor_cell(layout, unit)}
    head = -(kit.box_of(resistors[unit], "Metal1").bottom + 0.15)
    divider = Array(unit, shunt + sizes.rb_series_units, ("VSS", "VCONT"), head)
    body_x = snap((divider.centre(shunt - 1) + divider.centre(shunt)) / 2)
    body_side = "top" if shunt % 2 == 1 else "bottom"
    falls = [(net, x, divider, side) for net, x, side in divider.ends()]
    taken = [x for _, x, _, _ in falls] + [body_x]

    # devices in one row, NM2 level with NM1 and NM3, shifted where a wire would meet one from the resistors
    blocks = [isolated_nmos(layout, sizes), nmos_pair(layout, sizes), pmos_trio(layout, sizes)]
    iso, pair = blocks[:2]
    rising = place(top, iso, body_x - iso.body[0], pair.outputs[0][1] - iso.outputs[0][1])
    if not all(clear(x, taken) for _, x, _ in rising):
        raise DesignError("the wires of NM2 meet those of the divider")
    left = iso.box.right + BLOCK_SPACE
    for block in blocks[1:]:
        xs = [x for _, x, _ in block.wires]
        offset = clear_offset(xs, left - block.box.left, taken + [x for _, x, _ in rising], block.cell.name)
        rising += place(top, block, offset)
        left = block.box.right + BLOCK_SPACE
    taken += [x for _, x, _ in rising]

    # source resistors right of the divider
    arrays = [divider]
    for chain, nets in ((sizes.rn, ("sn", "VSS")), (sizes.rp, ("VDD", "sp"))):
        if chain.unit not in resistors:
            resistors[chain.unit] = resistor_cell(layout, chain.unit)
        array = Array(chain.unit, chain.units, nets, head)
        follow(array, arrays[-1], taken)
        ends = array.ends()
        falls += [(net, x, array, side) for net, x, side in ends]
        taken += [x for _, x, _ in ends]
        arrays.append(array)

    # channel of Metal1 tracks, packed into as few rows as their spans allow
    spans = {}
    for net, x, *_ in rising + falls:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    row_top = max(block.box.top for block in blocks)
    rows, track = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        level = next((index for index, right in enumerate(rows) if right + 0.6 < low), len(rows))
        rows[level:level + 1] = [high]
        track[net] = row_top + 0.45 + level * TRACK_PITCH
    for net, (low, high) in spans.items():
        y = track[net]
        box = rect(top, "Metal1", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)
        if net in PORTS:
            kit.label(top, "Metal1", net, box.left, box.bottom, box.right, box.top)

    # resistors above the channel, their lower ends level
    y = max(track.values()) + TRACK_WIDTH / 2 + 0.3 + head + 0.15
    for array in arrays:
        array.y = y
        array.draw(top, resistors[array.unit])

    # Metal2 wires, each with a via at both ends
    wires = []
    for net, x, y in rising:
        via(top, x, track[net])
        wires.append((x, y, track[net]))
    for net, x, array, side in falls:
        y = array.head_y(side)
        via(top, x, y)
        via(top, x, track[net])
        wires.append((x, y, track[net]))
    link_y = divider.head_y(body_side)
    via(top, body_x, link_y)
    wires.append((body_x, iso.body[1], link_y))
    for x, low, high in wires:
        rect(top, "Metal2", x - WIRE_HALF, min(low, high) - WIRE_HALF, x + WIRE_HALF, max(low, high) + WIRE_HALF)

    # OUT on Metal3 along the foot of its drains, away from the channel
    outputs = sorted(point for block in blocks for point in block.outputs)
    level = sorted(y for _, y in outputs)[len(outputs) // 2]
    metal3 = top.shapes(kit.layer(layout, "Metal3"))
    metal3.insert(pya.DBox(outputs[0][0] - RUN_HALF, level - RUN_HALF, outputs[-1][0] + RUN_HALF, level + RUN_HALF))
    for x, y in outputs:
        metal3.insert(pya.DBox(x - RUN_HALF, min(y, level) - RUN_HALF, x + RUN_HALF, max(y, level) + RUN_HALF))

    # OUT has no track, so its port is labelled on NM2's drain strip
    x, y = outputs[0]
    kit.label(top, "Metal1", "OUT", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return top
