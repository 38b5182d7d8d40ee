import hdl21 as h

from .devices import CMIM, HV_NMOS, HV_PMOS, RHIGH, RPPD, cmim_params, mos_params, rppd_params

RANGE_BITS = 4
PORTS = ("VDD", "VSS", *(f"RANGE{bit}" for bit in range(RANGE_BITS)), "VOSC", "COMP", "CLK")
# the supplies of rc_osc_split, which the supply budget moves one at a time
SPLIT_SUPPLIES = ("VDD_CHAIN", "VDD_DRIVE", "VDD_RANGE", "VDD_CLK")


def inverter(module, name, sizes, a, y, supply=None):
    supply = module.VDD if supply is None else supply
    module.add(HV_PMOS(mos_params(sizes.p))(d=y, g=a, s=supply, b=supply), name=f"{name}_p")
    module.add(HV_NMOS(mos_params(sizes.n))(d=y, g=a, s=module.VSS, b=module.VSS), name=f"{name}_n")


def units(module, name, top, bottom, count, unit):
    nodes = [top] + [module.add(h.Signal(name=f"{name}_{index}")) for index in range(1, count)] + [bottom]
    for index in range(count):
        module.add(RPPD(rppd_params(unit))(p=nodes[index], n=nodes[index + 1], b=module.VSS), name=f"{name}_r{index}")


def generate(chain, sizes, split=False):
    """split gives rc_osc_split, whose chain, drivers, range gates and clock buffer each have a supply
    pin of their own (SPLIT_SUPPLIES) in place of VDD."""
    if len(sizes.range_units) != RANGE_BITS:
        raise ValueError(f"rc_osc has {RANGE_BITS} range bits, the design gives {len(sizes.range_units)} segments")
    module = h.Module(name="rc_osc_split" if split else "rc_osc")
    ports = (*SPLIT_SUPPLIES, *PORTS[1:]) if split else PORTS
    for port in ports:
        module.add(h.Inout(name=port))
    chain_supply, drive, range_supply, clock = (
        (getattr(module, name) for name in SPLIT_SUPPLIES) if split else (module.VDD,) * 4)
    n2, n3, n4, va, vb, clk_in = (module.add(h.Signal(name=name)) for name in ("n2", "n3", "n4", "va", "vb", "clk_in"))

    # chain: V_A (odd stage) drives R_OSC, V_B (the next, even stage) drives C_OSC
    inverter(module, "inv2", chain, module.COMP, n2, chain_supply)
    inverter(module, "inv3", sizes.inv3, n2, n3, chain_supply)
    inverter(module, "inv4", sizes.inv4, n3, n4, chain_supply)
    inverter(module, "inv5", sizes.driver, n4, va, drive)
    inverter(module, "inv6", sizes.kick, va, vb, drive)

    # clock buffer, outside the loop
    inverter(module, "clk1", sizes.clk_pre, vb, clk_in, clock)
    inverter(module, "clk2", sizes.clk_out, clk_in, module.CLK, clock)

    # range segments next to the driver, where their gates see a rail; RANGEn high bypasses segment n
    top = va
    for bit, count in enumerate(sizes.range_units):
        select = getattr(module, f"RANGE{bit}")
        select_b = module.add(h.Signal(name=f"range_b{bit}"))
        end = module.add(h.Signal(name=f"seg{bit}"))
        inverter(module, f"sel{bit}", sizes.gate_inverter, select, select_b, range_supply)
        units(module, f"rs{bit}", top, end, count, sizes.range_unit or sizes.unit)
        module.add(HV_NMOS(mos_params(sizes.gate.n))(d=top, g=select, s=end, b=module.VSS), name=f"tg{bit}_n")
        module.add(HV_PMOS(mos_params(sizes.gate.p))(d=top, g=select_b, s=end, b=range_supply), name=f"tg{bit}_p")
        top = end

    # rhigh section against the positive TC of rppd and of the chain delay, then the fixed units
    fixed = module.add(h.Signal(name="fixed"))
    module.add(RHIGH(rppd_params(sizes.rhigh))(p=top, n=fixed, b=module.VSS), name="rh")
    units(module, "rf", fixed, module.VOSC, sizes.fixed_units, sizes.unit)

    module.add(CMIM(cmim_params(sizes.c_osc))(p=module.VOSC, n=vb), name="c_osc")
    module.add(CMIM(cmim_params(sizes.c_att))(p=module.VOSC, n=module.VSS), name="c_att")
    return module
