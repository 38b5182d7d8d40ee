import sys
import tempfile

from . import KitError
from .. import kit_folder

LIBRARY = "SG13_dev"

# (layer, datatype) from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "TEXT": (63, 0),
}


def _load():
    python = kit_folder(KitError, "libs.tech", "klayout", "python")
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    import pya

    # the kit's PCell loader writes its code to fixed names in the temporary folder, so two builds at
    # once can remove each other's files; each load gets a folder of its own
    with tempfile.TemporaryDirectory() as folder:
        saved, tempfile.tempdir = tempfile.tempdir, folder
        try:
            import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)
        finally:
            tempfile.tempdir = saved

    if pya.Library.library_by_name(LIBRARY) is None:
        raise KitError(f"the kit's PCell library {LIBRARY} did not register")
    return pya


pya = _load()


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, left, bottom, right, top):
    box = pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def frame(cell, name, outer, inner):
    """The ring between two boxes."""
    dbu = cell.layout().dbu
    ring = pya.Region(outer.to_itype(dbu)) - pya.Region(inner.to_itype(dbu))
    cell.shapes(layer(cell.layout(), name)).insert(ring)


def label(cell, metal, text, left, bottom, right, top):
    """A port: a pin shape on the metal's pin purpose, with its name as text in the middle."""
    box = rect(cell, f"{metal}.pin", left, bottom, right, top)
    cell.shapes(layer(cell.layout(), f"{metal}.text")).insert(pya.DText(text, pya.DTrans(box.center().x, box.center().y)))
    return box


def name_net(cell, metal, text, x, y):
    """A text on the metal's drawing layer, which names an inner net for Magic.

    The text purpose is avoided because the kit's LVS deck makes a top-level pin of every net labelled there.
    """
    cell.shapes(layer(cell.layout(), metal)).insert(pya.DText(text, pya.DTrans(x, y)))


def device(layout, name, **parameters):
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise KitError(f"{LIBRARY} has no PCell {name}")
    return cell


def place(cell, child, x, y, rotation=0):
    transform = pya.DCplxTrans(1.0, rotation, False, x, y)
    return cell.insert(pya.DCellInstArray(child.cell_index(), transform))


def box_of(cell, name):
    """The extent of one layer in a cell and below it, in um."""
    return pya.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).bbox().to_dtype(cell.layout().dbu)


def via_stack(layout, bottom="Metal1", top="Metal2", columns=1, rows=1):
    return device(layout, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)


def microns(value):
    return f"{value:g}u"
