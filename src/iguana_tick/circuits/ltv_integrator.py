import hdl21 as h

from .devices import CMIM, HV_NMOS, HV_PMOS, cmim_params, mos_params
from .rc_osc import units

PORTS = ("VDD", "VSS", "VREF", "VOSC", "VCONT")


def generate(sizes):
    module = h.Module(name="ltv_integrator")
    for port in PORTS:
        module.add(h.Inout(name=port))
    vdd, vss, vref, vosc, vcont = (getattr(module, port) for port in PORTS)
    plus, minus, bias, tail, mirror, first = (
        module.add(h.Signal(name=name)) for name in ("plus", "minus", "bias", "tail", "mirror", "first"))

    # VCONT must rise when mean VOSC exceeds VREF, because INV1's LTV falls as VCONT rises, so
    # VOSC is filtered into the plus input and the integrating capacitor closes on the minus input
    units(module, "ri", vosc, plus, sizes.r_intg_units, sizes.unit)
    module.add(CMIM(cmim_params(sizes.c_filter))(p=plus, n=vss), name="c_filter")
    units(module, "rr", vref, minus, sizes.r_ref_units, sizes.unit)
    module.add(CMIM(cmim_params(sizes.c_intg))(p=minus, n=vcont), name="c_intg")

    # bias
    module.add(HV_PMOS(mos_params(sizes.bias_p))(d=bias, g=bias, s=vdd, b=vdd), name="bias_p")
    module.add(HV_NMOS(mos_params(sizes.bias_n))(d=bias, g=bias, s=vss, b=vss), name="bias_n")

    # first stage
    module.add(HV_NMOS(mos_params(sizes.tail))(d=tail, g=bias, s=vss, b=vss), name="tail")
    module.add(HV_NMOS(mos_params(sizes.pair))(d=mirror, g=minus, s=tail, b=vss), name="in_m")
    module.add(HV_NMOS(mos_params(sizes.pair))(d=first, g=plus, s=tail, b=vss), name="in_p")
    module.add(HV_PMOS(mos_params(sizes.mirror))(d=mirror, g=mirror, s=vdd, b=vdd), name="load_m")
    module.add(HV_PMOS(mos_params(sizes.mirror))(d=first, g=mirror, s=vdd, b=vdd), name="load_p")

    # second stage, which carries the current of NM2's body divider
    module.add(HV_PMOS(mos_params(sizes.output_p))(d=vcont, g=first, s=vdd, b=vdd), name="out_p")
    module.add(HV_NMOS(mos_params(sizes.output_n))(d=vcont, g=bias, s=vss, b=vss), name="out_n")
    module.add(CMIM(cmim_params(sizes.c_comp))(p=first, n=vcont), name="c_comp")
    return module
