import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import ROOT

EXTRACT_DIR = ROOT / "build" / "extracted_own"

ACTIV, PSD, CONT, METAL1, NWELL, NBULAY = (1, 0), (14, 0), (6, 0), (8, 0), (31, 0), (32, 0)


class ExtractionError(Exception):
    pass


@dataclass(frozen=True)
class Isolbox:
    w: float
    l: float
    ring_probe: tuple
    well_probe: tuple


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _probe(contacts, what):
    boxes = sorted((polygon.bbox() for polygon in contacts.each()), key=lambda box: (box.left, box.bottom))
    if not boxes:
        raise ExtractionError(f"no contact found on {what}")
    center = boxes[0].center()
    return (center.x, center.y)


def find_isolboxes(gds, cell_name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractionError(f"{gds} has no cell {cell_name}")
    dbu = layout.dbu
    activ, psd, cont, metal1 = (_region(layout, cell, layer) for layer in (ACTIV, PSD, CONT, METAL1))
    nwell, buried = _region(layout, cell, NWELL), _region(layout, cell, NBULAY)
    wired = cont & activ & metal1
    found = []
    for layer_polygon in buried.each():
        # an ntap1 draws buried layer under its n-well too; only a box with p-well inside is an isolbox
        if (db.Region(layer_polygon) - nwell).is_empty():
            continue
        rings = nwell.interacting(db.Region(layer_polygon))
        if rings.count() != 1:
            raise ExtractionError(f"buried layer at {layer_polygon.bbox()} is not enclosed by exactly one n-well ring")
        outer = rings.bbox()
        inner = db.Region(layer_polygon.bbox()).sized(-1) - nwell
        ring_contacts = wired & rings - psd
        well_contacts = (wired & psd).inside(db.Region(outer)) & inner
        found.append(Isolbox(
            w=round(outer.height() * dbu, 3),
            l=round(outer.width() * dbu, 3),
            ring_probe=_probe(ring_contacts, "the n-ring of the isolbox"),
            well_probe=_probe(well_contacts, "a p-tap inside the isolbox"),
        ))
    outside = wired & psd - nwell.sized(2000)
    substrate_probe = _probe(outside, "a substrate tap outside every n-well")
    return found, substrate_probe, dbu


MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
extract do local
extract all
ext2spice lvs
ext2spice -o {lvs_spice}
ext2spice cthresh 0
ext2spice -o {spice}
{probes}
quit -noprompt
"""

# magic names the tap contacts by their own types, which getnode needs alone in the selection
PROBE = "box {x}um {y}um {x2}um {y2}um\nselect area {kind}\nputs \"PROBE {name} [getnode]\""
P_TAPS = "ptapdiffcont,psubdiffcont,hvpsubdiffcont"
TAP_TYPES = {"substrate": P_TAPS, "ring": "ntapdiffcont,nsubdiffcont,hvnsubdiffcont", "well": P_TAPS}


def run_magic(gds, cell, probes, directory):
    directory.mkdir(parents=True, exist_ok=True)
    lines = [
        PROBE.format(name=name, kind=TAP_TYPES[name.rstrip("0123456789")], x=x, y=y, x2=x + 0.01, y2=y + 0.01)
        for name, (x, y) in probes.items()
    ]
    spice = directory / f"{cell}_magic.spice"
    lvs_spice = directory / f"{cell}_magic_lvs.spice"
    script = directory / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(
        gds=Path(gds).resolve(), cell=cell, spice=spice.name, lvs_spice=lvs_spice.name, probes="\n".join(lines),
    ))
    if not os.environ.get("PDK_ROOT"):
        raise ExtractionError("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
        cwd=directory, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    (directory / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not spice.exists() or not lvs_spice.exists():
        raise ExtractionError(f"magic failed on {gds}; see {directory / 'magic.out'}")
    # getnode marks a global name with "!", which ext2spice drops
    nets = {name: net.rstrip("!") for name, net in re.findall(r"^PROBE (\w+) (.*?)\s*$", result.stdout, re.M)}
    missing = [name for name in probes if not nets.get(name)]
    if any(" " in nets.get(name, "") for name in probes):
        raise ExtractionError(f"a probe touched more than one net: {nets}")
    if missing:
        raise ExtractionError(f"magic found no net at probe {', '.join(missing)}; see {directory / 'magic.out'}")
    ext = directory / f"{cell}_flat.ext"
    if not ext.exists():
        raise ExtractionError(f"magic wrote no {ext.name}")
    return spice.read_text(), lvs_spice.read_text(), ext.read_text(), nets


RESISTOR = re.compile(r'^device rsubckt \S+ .*? "[^"]+" "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+ "([^"]+)"', re.M)
CAPACITOR = re.compile(r"^C\d+ (\S+) (\S+) (\S+)(?:\s+\$.*)?$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([afpnum]?)", text, re.I)
    if match is None:
        raise ExtractionError(f"unreadable capacitance {text!r} in magic's netlist")
    return float(match[1]) * SCALE.get(match[2].lower(), 1.0)


def resistor_bodies(ext_text):
    return {body: (first, second) for body, first, second in RESISTOR.findall(ext_text)}


def lump_bodies(lines, bodies):
    """Moves the capacitance of each resistor body, which Magic leaves on a node of its own,
    half to each end of the resistor, so that no node is held by capacitors alone."""
    result, count = [], 0
    for line in lines:
        match = CAPACITOR.match(line)
        if match is None:
            result.append(line)
            continue
        first, second, value = match.groups()
        ends_first = bodies.get(first, (first,))
        ends_second = bodies.get(second, (second,))
        share = f"{farads(value) / (len(ends_first) * len(ends_second)):.6g}"
        for a in ends_first:
            for b in ends_second:
                if a != b:
                    result.append(f"C{count} {a} {b} {share}")
                    count += 1
    return result


def assemble(magic_text, cell, ports, isolboxes, nets, bodies=None):
    match = re.search(rf"^\.subckt {cell}_flat ([^\n]*)$", magic_text, re.M)
    if match is None:
        raise ExtractionError(f"magic's netlist has no subcircuit {cell}_flat")
    found = match[1].split()
    if sorted(found) != sorted(ports):
        raise ExtractionError(f"magic found ports {found}, the schematic has {list(ports)}")
    body = magic_text[match.end():]
    end = body.find("\n.ends")
    if end < 0:
        raise ExtractionError("magic's netlist is not closed by .ends")
    inner = lump_bodies(body[:end].strip("\n").splitlines(), bodies or {})
    devices = [
        f"Xisolbox{index} {nets[f'well{index}']} {nets[f'ring{index}']} {nets['substrate']} isolbox w={box.w}u l={box.l}u"
        for index, box in enumerate(isolboxes)
    ]
    lines = [
        f"* generated by `iguana-tick extract` from build/gds/{cell}.gds: Magic's flat extraction with the isolbox added",
        f".subckt {cell} {' '.join(ports)}",
        *inner,
        *devices,
        f".ends {cell}",
    ]
    return "\n".join(lines) + "\n"


def extract(cell, ports, gds=None, directory=EXTRACT_DIR):
    gds = Path(gds or ROOT / "build" / "gds" / f"{cell}.gds")
    if not gds.exists():
        raise ExtractionError(f"no layout {gds}")
    isolboxes, substrate_probe, dbu = find_isolboxes(gds, cell)
    probes = {"substrate": substrate_probe}
    for index, box in enumerate(isolboxes):
        probes[f"ring{index}"] = box.ring_probe
        probes[f"well{index}"] = box.well_probe
    probes = {name: (x * dbu, y * dbu) for name, (x, y) in probes.items()}
    magic_text, lvs_text, ext_text, nets = run_magic(gds, cell, probes, directory / cell)
    (directory / f"{cell}.lvs.spice").write_text(assemble(lvs_text, cell, ports, isolboxes, nets))
    path = directory / f"{cell}.spice"
    path.write_text(assemble(magic_text, cell, ports, isolboxes, nets, resistor_bodies(ext_text)))
    return path
