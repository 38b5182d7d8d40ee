import hdl21 as h

from .rc_osc import RANGE_BITS, SPLIT_SUPPLIES
from .trim_dac import TRIM_BITS

PORTS = ("VDD", "VSS", *(f"TRIM{bit}" for bit in range(TRIM_BITS)), *(f"RANGE{bit}" for bit in range(RANGE_BITS)), "CLK")
# the supplies of iguana_tick_split: INV1, the integrator, the string DAC and those of rc_osc_split
SPLIT_TOP_SUPPLIES = ("VDD_INV1", "VDD_INT", "VDD_DAC", *SPLIT_SUPPLIES)


def generate(cells, split=False):
    """cells: the Hdl21 modules of ltv_inverter, ltv_integrator, rc_osc and trim_dac; with split, rc_osc is
    rc_osc_split and every part of the block has a supply pin of its own (SPLIT_TOP_SUPPLIES)."""
    module = h.Module(name="iguana_tick_split" if split else "iguana_tick")
    ports = (*SPLIT_TOP_SUPPLIES, *PORTS[1:]) if split else PORTS
    for port in ports:
        module.add(h.Inout(name=port))
    vss = module.VSS
    inv1, integrator, dac, *oscillator = (
        (getattr(module, name) for name in SPLIT_TOP_SUPPLIES) if split else (module.VDD,) * len(SPLIT_TOP_SUPPLIES))
    vosc, comp, vcont, vref = (module.add(h.Signal(name=name)) for name in ("vosc", "comp", "vcont", "vref"))
    ranges = {f"RANGE{bit}": getattr(module, f"RANGE{bit}") for bit in range(RANGE_BITS)}
    trims = {f"TRIM{bit}": getattr(module, f"TRIM{bit}") for bit in range(TRIM_BITS)}
    supplies = dict(zip(SPLIT_SUPPLIES, oscillator)) if split else {"VDD": module.VDD}

    module.add(cells["ltv_inverter"](VDD=inv1, VSS=vss, IN=vosc, OUT=comp, VCONT=vcont), name="inv")
    module.add(cells["ltv_integrator"](VDD=integrator, VSS=vss, VREF=vref, VOSC=vosc, VCONT=vcont), name="int")
    module.add(cells["rc_osc"](**supplies, VSS=vss, VOSC=vosc, COMP=comp, CLK=module.CLK, **ranges), name="osc")
    module.add(cells["trim_dac"](VDD=dac, VSS=vss, VREF=vref, **trims), name="dac")
    return module
