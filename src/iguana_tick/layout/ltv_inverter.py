from dataclasses import dataclass, field

from ..design import DesignError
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
WELL_TO_ACTIV = 0.7
BLOCK_SPACE = 0.6
STRIP_HALF = 0.13
GATE_CONTACT = 0.30
GATE_PAD = 0.53
GATE_BAR = (0.25, 0.51)
TRACK_WIDTH = 0.26
TRACK_PITCH = 0.5
WIRE_HALF = 0.15
WIRE_CLEAR = 0.52

# isolbox PCell with wellwidth 1.05u: ring width and its contact ring's Metal1 band, outwards from the hole
ISOLBOX_RING = 1.05
ISOLBOX_METAL = (0.40, 0.68)


@dataclass
class Mos:
    activ: pya.DBox
    gate: pya.DBox
    left: float
    right: float


@dataclass
class Wiring:
    """Vertical Metal2 wires from terminals to the Metal1 track of their net in the channel."""

    up: list = field(default_factory=list)
    down: list = field(default_factory=list)

    def rise(self, net, x, y):
        self.up.append((net, x, y))

    def fall(self, net, x, side, end=None):
        self.down.append((net, x, side, end))

    def taken(self):
        return [entry[1] for entry in self.up + self.down]

    def free(self, low, high, preferred):
        """A wire position in [low, high], nearest to preferred, that keeps clear of the wires placed so far."""
        taken = self.taken()
        steps = int(round((high - low) / 0.01))
        for x in sorted((round(low + step * 0.01, 3) for step in range(steps + 1)), key=lambda x: abs(x - preferred)):
            if all(abs(x - other) >= WIRE_CLEAR for other in taken):
                return x
        raise DesignError(f"no room for a Metal2 wire between x = {low:.2f} and {high:.2f} um")

    def spans(self):
        found = {}
        for net, x, *_ in self.up + [entry for entry in self.down if entry[3] is None]:
            low, high = found.get(net, (x, x))
            found[net] = (min(low, x), max(high, x))
        return found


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
    start = (left + right) / 2 - (count - 1) * CONT_PITCH / 2
    for index in range(count):
        x = start + index * CONT_PITCH
        rect(cell, "Cont", x - CONT / 2, bottom, x + CONT / 2, bottom + CONT)


def gate_bar(cell, left, right, activ_top):
    """Poly pad beyond the gate's top end, with contacts under a Metal1 bar; returns the bar.

    The pad starts 0.1 um off the Activ, so that a pad bridging two gates clears the diffusion they share.
    """
    rect(cell, "GatPoly", left, activ_top + 0.1, right, activ_top + GATE_PAD)
    contacts_along(cell, left, right, activ_top + GATE_CONTACT)
    return rect(cell, "Metal1", left, activ_top + GATE_BAR[0], right, activ_top + GATE_BAR[1])


def strip(cell, x, device, down=None):
    """Metal1 over one source or drain. Narrow devices get it lengthened downwards to hold a via."""
    activ = device.activ
    if down is None:
        down = 0.2 if activ.height() < 0.6 else 0.0
    return rect(cell, "Metal1", x - STRIP_HALF, activ.bottom - down, x + STRIP_HALF, activ.top)


def terminal(cell, wiring, net, x, device):
    y = device.activ.bottom - 0.1 if device.activ.height() < 0.6 else device.activ.center().y
    via(cell, x, y, vertical=True)
    wiring.rise(net, x, y)


def gate_terminal(cell, wiring, net, bar, low=None, high=None):
    low = bar.left + 0.15 if low is None else low
    high = bar.right - 0.15 if high is None else high
    x = wiring.free(low, high, bar.center().x)
    via(cell, x, bar.center().y)
    wiring.rise(net, x, bar.center().y)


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
        start = inner.center().y - (count - 1) * CONT_PITCH / 2
        for index in range(count):
            y = start + index * CONT_PITCH
            rect(cell, "Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    return outer


def isolated_nmos(cell, wiring, sizes, body_x):
    """NM2 and its body tap inside the isolbox. The hole is placed so that the body wire lands on the tap."""
    box = sizes.isolbox
    hole_left = body_x - 0.9
    hole = pya.DBox(hole_left, ISOLBOX_RING, hole_left + box.l - 2 * ISOLBOX_RING, box.w - ISOLBOX_RING)
    kit.place(cell, kit.device(cell.layout(), "isolbox", w=kit.microns(box.w), l=kit.microns(box.l), cont_ring="O"),
              hole.left, hole.bottom)

    nm2 = mos(cell, "nmosHV", sizes.nm2, body_x + WIRE_CLEAR - 0.1, hole.bottom + WELL_TO_ACTIV)
    bar = gate_bar(cell, nm2.gate.left, nm2.gate.right, nm2.activ.top)
    oxide = pya.DBox(nm2.activ.left - OXIDE_OVER_NMOS[0], nm2.activ.bottom - OXIDE_OVER_NMOS[1],
                     nm2.activ.right + OXIDE_OVER_NMOS[0], nm2.activ.top + GATE_PAD + 0.1)
    rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # body tap kept out of the thick oxide, so that it is an ordinary ptap1
    bottom = oxide.top + OXIDE_TO_ACTIV
    tap = pya.DBox(hole.left + WELL_TO_ACTIV, bottom, hole.right - WELL_TO_ACTIV, bottom + PTAP_WIDTH)
    if nm2.activ.right + WELL_TO_ACTIV > hole.right or tap.top + WELL_TO_ACTIV > hole.top:
        raise DesignError(f"isolbox {box.l:g} x {box.w:g} um (l x w) is too small for NM2 and its body tap")
    ptap(cell, tap.left, tap.bottom, tap.width(), tap.height())
    via(cell, body_x, tap.center().y)
    wiring.fall("body", body_x, "top", tap.center().y)

    # named here, or Magic names the net after the label inside ptap1
    kit.name_net(cell, "Metal1", "body", tap.center().x, tap.center().y)

    strip(cell, nm2.left, nm2)
    strip(cell, nm2.right, nm2)
    terminal(cell, wiring, "n", nm2.left, nm2)
    terminal(cell, wiring, "OUT", nm2.right, nm2)
    gate_terminal(cell, wiring, "IN", bar)
    ring_y = hole.top + sum(ISOLBOX_METAL) / 2
    x = wiring.free(hole.left, hole.right, hole.right - 1.5)
    via(cell, x, ring_y)
    wiring.rise("VDD", x, ring_y)
    return hole.enlarged(ISOLBOX_RING, ISOLBOX_RING)


def nmos_pair(cell, wiring, sizes, left):
    """NM1 below NM3 in one substrate ring."""
    inner_left, inner_bottom = left + PTAP_WIDTH, PTAP_WIDTH
    x = inner_left + OXIDE_TO_TAP + OXIDE_OVER_NMOS[0]
    nm1 = mos(cell, "nmosHV", sizes.nm1, x, inner_bottom + OXIDE_TO_TAP + OXIDE_OVER_NMOS[1])
    nm3 = mos(cell, "nmosHV", sizes.nm3, x, nm1.activ.top + GATE_BAR[1] + 0.45)
    bar1 = gate_bar(cell, nm1.gate.left, nm1.gate.right, nm1.activ.top)
    bar3 = gate_bar(cell, nm3.gate.left, nm3.gate.right, nm3.activ.top)
    oxide = pya.DBox(nm1.activ.left - OXIDE_OVER_NMOS[0], nm1.activ.bottom - OXIDE_OVER_NMOS[1],
                     max(nm1.activ.right, nm3.activ.right) + OXIDE_OVER_NMOS[0], nm3.activ.top + GATE_PAD + 0.2)
    rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    inner = oxide.enlarged(OXIDE_TO_TAP, OXIDE_TO_TAP)
    ring = substrate_ring(cell, inner)

    strip(cell, nm1.left, nm1, down=nm1.activ.bottom - inner.bottom + PTAP_METAL_INSET + 0.01)
    for net, x, device in (("n", nm1.right, nm1), ("OUT", nm3.left, nm3), ("sn", nm3.right, nm3)):
        strip(cell, x, device)
        terminal(cell, wiring, net, x, device)
    gate_terminal(cell, wiring, "VCONT", bar3)
    gate_terminal(cell, wiring, "IN", bar1, low=max(bar1.left + 0.15, nm3.activ.right + 0.3))
    band = ring.top - PTAP_WIDTH / 2
    x = wiring.free(ring.left + 0.5, ring.right - 0.5, ring.center().x)
    via(cell, x, band)
    wiring.rise("VSS", x, band)
    return ring


def pmos_trio(cell, wiring, sizes, left):
    """PM1 and PM2 sharing their middle diffusion, PM3 beside them, in one n-well ring."""
    inner_left = left + NWELL_OVER_NTAP + NTAP_WIDTH
    inner_bottom = NWELL_OVER_NTAP + NTAP_WIDTH
    x = inner_left + OXIDE_TO_TAP + OXIDE_OVER_PMOS
    y = inner_bottom + OXIDE_TO_TAP + OXIDE_OVER_PMOS
    pm1 = mos(cell, "pmosHV", sizes.pm1, x, y)
    # PM2's first contact column lands on PM1's last; any offset merges them into contact bars
    pm2 = mos(cell, "pmosHV", sizes.pm2, pm1.right - 0.15, y)
    pm3 = mos(cell, "pmosHV", sizes.pm3, pm2.activ.right + 0.5, pm2.activ.top - sizes.pm3.w)
    bar12 = gate_bar(cell, pm1.gate.left, pm2.gate.right, pm2.activ.top)
    bar3 = gate_bar(cell, pm3.gate.left, pm3.gate.right, pm3.activ.top)
    oxide = pya.DBox(pm1.activ.left - OXIDE_OVER_PMOS, min(pm1.activ.bottom, pm3.activ.bottom) - OXIDE_OVER_PMOS,
                     pm3.activ.right + OXIDE_OVER_PMOS, pm2.activ.top + GATE_PAD + 0.3)
    rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # one pSD over PM2 and PM3, whose own implants would leave a notch
    rect(cell, "pSD", pm1.activ.left - 0.18, pm3.activ.bottom - 0.4, pm3.activ.right + 0.18, pm3.activ.top + 0.4)
    inner = oxide.enlarged(OXIDE_TO_TAP, OXIDE_TO_TAP)
    ring = well_ring(cell, inner)
    well = ring.enlarged(NWELL_OVER_NTAP, NWELL_OVER_NTAP)
    rect(cell, "NWell", well.left, well.bottom, well.right, well.top)

    strip(cell, pm1.left, pm1, down=pm1.activ.bottom - inner.bottom + NTAP_METAL_INSET + 0.01)
    strip(cell, pm3.left, pm3)
    rect(cell, "Metal1", pm2.right - STRIP_HALF, pm3.activ.bottom + 0.2, pm3.left + STRIP_HALF, pm3.activ.bottom + 0.5)
    for net, x, device in (("OUT", pm2.right, pm2), ("sp", pm3.right, pm3)):
        strip(cell, x, device)
        terminal(cell, wiring, net, x, device)
    gate_terminal(cell, wiring, "IN", bar12, high=pm1.gate.right - 0.15)
    gate_terminal(cell, wiring, "VCONT", bar3)
    band = ring.top - NTAP_WIDTH / 2
    x = wiring.free(ring.left + 0.3, ring.right - 0.3, ring.left + 1.0)
    via(cell, x, band)
    wiring.rise("VDD", x, band)
    return well


# Resistor array

@dataclass
class Array:
    pitch: float
    width: float
    length: float
    head: float  # from a unit's end to the centre of its head's Metal1
    y: float = 0.0

    def column(self, index):
        return index * self.pitch

    def centre(self, index):
        return self.column(index) + self.width / 2

    def head_y(self, side):
        return self.y - self.head if side == "bottom" else self.y + self.length + self.head


def chain(cell, array, first, units, start):
    """Join units first.. in series by head links, the first link on the side opposite start."""
    side = start
    for index in range(first, first + units - 1):
        side = "top" if side == "bottom" else "bottom"
        y = array.head_y(side)
        rect(cell, "Metal1", array.column(index) + 0.02, y - 0.15, array.column(index + 1) + array.width - 0.02, y + 0.15)


def draw(layout, sizes):
    top = layout.create_cell("ltv_inverter")
    wiring = Wiring()

    # resistor columns: rbh, rbs (meeting at the body link on top), rn, rp
    unit = sizes.resistor_unit
    resistor = kit.device(layout, "rppd", w=kit.microns(unit.w), l=kit.microns(unit.l))
    array = Array(pitch=round(unit.w + POLY_SPACE, 3), width=unit.w, length=unit.l,
                  head=-(kit.box_of(resistor, "Metal1").bottom + 0.15))
    shunt = sizes.rb_shunt_units
    chains = [(0, shunt + sizes.rb_series_units, ("VSS", "VCONT"))]
    chains.append((chains[-1][0] + chains[-1][1], sizes.rn_units, ("sn", "VSS")))
    chains.append((chains[-1][0] + chains[-1][1], sizes.rp_units, ("VDD", "sp")))
    for first, units, (start, end) in chains:
        wiring.fall(start, array.centre(first), "bottom")
        wiring.fall(end, array.centre(first + units - 1), "bottom" if units % 2 == 0 else "top")
    body_x = (array.centre(shunt - 1) + array.centre(shunt)) / 2

    # devices in one row
    iso = isolated_nmos(top, wiring, sizes, body_x)
    pair = nmos_pair(top, wiring, sizes, iso.right + BLOCK_SPACE)
    trio = pmos_trio(top, wiring, sizes, pair.right + BLOCK_SPACE)

    # channel of Metal1 tracks, packed into as few rows as their spans allow
    row_top = max(iso.top, pair.top, trio.top)
    rows, track = [], {}
    for net, (low, high) in sorted(wiring.spans().items(), key=lambda item: item[1]):
        level = next((index for index, right in enumerate(rows) if right + 0.6 < low), len(rows))
        rows[level:level + 1] = [high]
        track[net] = row_top + 0.45 + level * TRACK_PITCH
    for net, (low, high) in wiring.spans().items():
        y = track[net]
        box = rect(top, "Metal1", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)
        if net in PORTS:
            kit.label(top, "Metal1", net, box.left, box.bottom, box.right, box.top)

    # resistors above the channel
    array.y = max(track.values()) + TRACK_WIDTH / 2 + 0.3 + array.head + 0.15
    for index in range(sum(units for _, units, _ in chains)):
        kit.place(top, resistor, array.column(index), array.y)
    for first, units, _ in chains:
        chain(top, array, first, units, "bottom")

    # Metal2 wires, each with a via at its track or head
    wires = []
    for net, x, y in wiring.up:
        via(top, x, track[net])
        wires.append((x, y, track[net]))
    for net, x, side, end in wiring.down:
        y = array.head_y(side)
        via(top, x, y)
        if end is None:
            via(top, x, track[net])
        wires.append((x, track[net] if end is None else end, y))
    for x, low, high in wires:
        rect(top, "Metal2", x - WIRE_HALF, min(low, high) - WIRE_HALF, x + WIRE_HALF, max(low, high) + WIRE_HALF)
    return top
