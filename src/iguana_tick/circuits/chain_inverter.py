import hdl21 as h

from .devices import HV_NMOS, HV_PMOS, mos_params

PORTS = ("VDD", "VSS", "A", "Y")


def generate(sizes):
    module = h.Module(name="chain_inverter")
    for port in PORTS:
        module.add(h.Inout(name=port))
    module.add(HV_PMOS(mos_params(sizes.p))(d=module.Y, g=module.A, s=module.VDD, b=module.VDD), name="p")
    module.add(HV_NMOS(mos_params(sizes.n))(d=module.Y, g=module.A, s=module.VSS, b=module.VSS), name="n")
    return module
