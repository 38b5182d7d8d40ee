import hdl21 as h

from .devices import HV_NMOS, HV_PMOS, ISOLBOX, RPPD, isolbox_params, mos_params, rppd_params

PORTS = ("VDD", "VSS", "IN", "OUT", "VCONT")


def resistor_chain(module, name, top, bottom, units, unit, bulk):
    nodes = [top] + [module.add(h.Signal(name=f"{name}_{index}")) for index in range(1, units)] + [bottom]
    for index in range(units):
        module.add(RPPD(rppd_params(unit))(p=nodes[index], n=nodes[index + 1], b=bulk), name=f"{name}{index}")


def generate(sizes):
    module = h.Module(name="ltv_inverter")
    for port in PORTS:
        module.add(h.Inout(name=port))
    vdd, vss, inp, out, vcont = (getattr(module, port) for port in PORTS)
    p, n, sp, sn, body = (module.add(h.Signal(name=name)) for name in ("p", "n", "sp", "sn", "body"))

    # main stack
    module.add(HV_PMOS(mos_params(sizes.pm1))(d=p, g=inp, s=vdd, b=vdd), name="pm1")
    module.add(HV_PMOS(mos_params(sizes.pm2))(d=out, g=inp, s=p, b=vdd), name="pm2")
    module.add(HV_NMOS(mos_params(sizes.nm2))(d=out, g=inp, s=n, b=body), name="nm2")
    module.add(HV_NMOS(mos_params(sizes.nm1))(d=n, g=inp, s=vss, b=vss), name="nm1")

    # auxiliary inverter of VCONT with source resistors, driving OUT
    module.add(HV_PMOS(mos_params(sizes.pm3))(d=out, g=vcont, s=sp, b=vdd), name="pm3")
    module.add(HV_NMOS(mos_params(sizes.nm3))(d=out, g=vcont, s=sn, b=vss), name="nm3")
    resistor_chain(module, "rp", vdd, sp, sizes.rp.units, sizes.rp.unit, vss)
    resistor_chain(module, "rn", sn, vss, sizes.rn.units, sizes.rn.unit, vss)

    # NM2's isolated p-well, fed from VCONT through a divider that bounds its forward bias
    resistor_chain(module, "rbs", vcont, body, sizes.rb_series_units, sizes.resistor_unit, vss)
    resistor_chain(module, "rbh", body, vss, sizes.rb_shunt_units, sizes.resistor_unit, vss)
    module.add(ISOLBOX(isolbox_params(sizes.isolbox))(isosub=body, NWell=vdd, bn=vss), name="iso")
    return module
