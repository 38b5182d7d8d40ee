import hdl21 as h

from .rc_osc import RANGE_BITS
from .trim_dac import TRIM_BITS

PORTS = ("VDD", "VSS", *(f"TRIM{bit}" for bit in range(TRIM_BITS)), *(f"RANGE{bit}" for bit in range(RANGE_BITS)), "CLK")


def generate(cells):
    """cells: the Hdl21 modules of ltv_inverter, ltv_integrator, rc_osc and trim_dac."""
    module = h.Module(name="iguana_tick")
    for port in PORTS:
        module.add(h.Inout(name=port))
    vdd, vss = module.VDD, module.VSS
    vosc, comp, vcont, vref = (module.add(h.Signal(name=name)) for name in ("vosc", "comp", "vcont", "vref"))
    ranges = {f"RANGE{bit}": getattr(module, f"RANGE{bit}") for bit in range(RANGE_BITS)}
    trims = {f"TRIM{bit}": getattr(module, f"TRIM{bit}") for bit in range(TRIM_BITS)}

    module.add(cells["ltv_inverter"](VDD=vdd, VSS=vss, IN=vosc, OUT=comp, VCONT=vcont), name="inv")
    module.add(cells["ltv_integrator"](VDD=vdd, VSS=vss, VREF=vref, VOSC=vosc, VCONT=vcont), name="int")
    module.add(cells["rc_osc"](VDD=vdd, VSS=vss, VOSC=vosc, COMP=comp, CLK=module.CLK, **ranges), name="osc")
    module.add(cells["trim_dac"](VDD=vdd, VSS=vss, VREF=vref, **trims), name="dac")
    return module
