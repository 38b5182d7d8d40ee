from .. import ROOT
from ..design import load
from . import kit, ltv_inverter

GDS_DIR = ROOT / "build" / "gds"
CELLS = {"ltv_inverter": lambda layout, design: ltv_inverter.draw(layout, design.ltv_inverter)}


def build(name, design=None, directory=GDS_DIR):
    design = design or load()
    layout = kit.new_layout()
    cell = CELLS[name](layout, design)

    # plain cells only, so that tools without the kit's PCell library read the same shapes
    options = kit.pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    path = directory / f"{name}.gds"
    cell.write(str(path), options)
    return path


def build_all(design=None, directory=GDS_DIR):
    directory.mkdir(parents=True, exist_ok=True)
    design = design or load()
    return [build(name, design, directory) for name in CELLS]
