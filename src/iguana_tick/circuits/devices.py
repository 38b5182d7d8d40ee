from decimal import Decimal

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosHvParams, IhpResParams
from ihp_hdl21.primitives.prim_dicts import caps, ress, xtors

HV_NMOS = next(module for key, module in xtors.items() if key[0] == "HV_NMOS")
HV_PMOS = next(module for key, module in xtors.items() if key[0] == "HV_PMOS")
RPPD = ress["rppd"]
RHIGH = ress["rhigh"]
CMIM = caps["cap_cmim"]


@h.paramclass
class IsolboxParams:
    w = h.Param(dtype=h.Scalar, desc="outer width", default=3 * µ)
    l = h.Param(dtype=h.Scalar, desc="outer length", default=3 * µ)


# ihp-hdl21 has no isolbox, so the kit's subcircuit is declared here with its own pin names
ISOLBOX = h.ExternalModule(
    domain="ihp",
    name="isolbox",
    desc="n-buried-layer isolation of a p-well",
    port_list=[h.Inout(name="isosub"), h.Inout(name="NWell"), h.Inout(name="bn")],
    paramtype=IsolboxParams,
)


def microns(value):
    return h.Prefixed(number=Decimal(f"{value:.3f}").normalize(), prefix=h.Prefix.MICRO)


def mos_params(size):
    return IhpMosHvParams(w=microns(size.w), l=microns(size.l), ng=size.fingers, m=1)


def rppd_params(size):
    return IhpResParams(w=microns(size.w), l=microns(size.l), m=1)


def isolbox_params(size):
    return IsolboxParams(w=microns(size.w), l=microns(size.l))


def cmim_params(plate):
    return IhpCapParams(w=microns(plate.w), l=microns(plate.l), m=1)
