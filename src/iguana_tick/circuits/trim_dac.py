import hdl21 as h

from .devices import HV_NMOS, HV_PMOS, mos_params
from .rc_osc import inverter, units

COARSE_BITS = 3
FINE_BITS = 3
SEGMENTS = 2**COARSE_BITS
FINE_TAPS = 2**FINE_BITS
TRIM_BITS = COARSE_BITS + FINE_BITS
PORTS = ("VDD", "VSS", *(f"TRIM{bit}" for bit in range(TRIM_BITS)), "VREF")


def gate(module, name, sizes, a, b, on, off):
    """A transmission gate between a and b that conducts while on is high and off is low."""
    module.add(HV_NMOS(mos_params(sizes.n))(d=a, g=on, s=b, b=module.VSS), name=f"{name}_n")
    module.add(HV_PMOS(mos_params(sizes.p))(d=a, g=off, s=b, b=module.VDD), name=f"{name}_p")


def tree(module, name, sizes, inputs, bits, output):
    """A binary tree of gates: bits[0] picks within each pair of inputs, the last bit drives output."""
    level = list(inputs)
    for depth, (bit, bit_b) in enumerate(bits):
        last = depth == len(bits) - 1
        picked = []
        for pair in range(len(level) // 2):
            node = output if last else module.add(h.Signal(name=f"{name}_{depth}_{pair}"))
            gate(module, f"{name}{depth}_{pair}a", sizes, level[2 * pair], node, bit_b, bit)
            gate(module, f"{name}{depth}_{pair}b", sizes, level[2 * pair + 1], node, bit, bit_b)
            picked.append(node)
        level = picked
    return level[0]


def generate(sizes):
    module = h.Module(name="trim_dac")
    for port in PORTS:
        module.add(h.Inout(name=port))

    # bit inverters
    bits = []
    for bit in range(TRIM_BITS):
        trim = getattr(module, f"TRIM{bit}")
        trim_b = module.add(h.Signal(name=f"trim_b{bit}"))
        inverter(module, f"inv{bit}", sizes.bit_inverter, trim, trim_b)
        bits.append((trim, trim_b))

    # coarse string, tap 0 at the top: code 0 gives the highest VREF, the slowest frequency
    taps = [module.add(h.Signal(name=f"tap{index}")) for index in range(SEGMENTS + 1)]
    # the tilt PMOS, always on, whose on-resistance falls as VDD rises, so that VREF/VDD rises with VDD
    # against the decision's share of B2
    head = module.VDD
    if sizes.tilt is not None:
        head = module.add(h.Signal(name="head"))
        module.add(HV_PMOS(mos_params(sizes.tilt))(d=head, g=module.VSS, s=module.VDD, b=module.VDD), name="tilt")
    units(module, "rtop", head, taps[0], sizes.top.count, sizes.top.piece)
    for index in range(SEGMENTS):
        units(module, f"rseg{index}", taps[index], taps[index + 1], sizes.segment.count, sizes.segment.piece)
    units(module, "rbot", taps[SEGMENTS], module.VSS, sizes.bottom.count, sizes.bottom.piece)

    # the fine string spans the segment that the upper bits select
    upper = module.add(h.Signal(name="upper"))
    lower = module.add(h.Signal(name="lower"))
    tree(module, "tu", sizes.coarse_gate, taps[:SEGMENTS], bits[FINE_BITS:], upper)
    tree(module, "tl", sizes.coarse_gate, taps[1:], bits[FINE_BITS:], lower)
    fine = [upper] + [module.add(h.Signal(name=f"fine{index}")) for index in range(1, FINE_TAPS)] + [lower]
    for index in range(FINE_TAPS):
        units(module, f"rfine{index}", fine[index], fine[index + 1], sizes.fine.count, sizes.fine.piece)

    tree(module, "tf", sizes.fine_gate, fine[:FINE_TAPS], bits[:FINE_BITS], module.VREF)
    return module
