from .. import ROOT
from ..design import load
from . import kit, ltv_inverter, trim_dac

GDS_DIR = ROOT / "build" / "gds"


def draw_trim_dac(layout, design):
    # imported here because the sizing package imports the netlist module
    from ..circuits.netlist import dac_sizes

    return trim_dac.draw(layout, dac_sizes(design))


CELLS = {
    "ltv_inverter": lambda layout, design: ltv_inverter.draw(layout, design.ltv_inverter),
    "trim_dac": draw_trim_dac,
}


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
