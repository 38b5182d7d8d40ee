from dataclasses import dataclass

from ..spec import CURRENT_ROW


@dataclass(frozen=True)
class Term:
    name: str
    current: float   # A
    basis: str


def current_terms(spec, targets, fine):
    """B4's terms other than INV1's at B4's corner. The R_OSC path and the kick grow with the total
    capacitance on VOSC, which tau over R_OSC gives until step 3 sizes R_OSC."""
    limit = spec.limit(CURRENT_ROW, "maximum") * 1e-6
    corner = spec.corner(spec.row(CURRENT_ROW).corners[0])
    vdd, frequency, kick = corner.vdd, spec.frequency, fine.kick
    total = fine.tau / targets.r_osc
    return [
        Term("R_OSC path", kick * total * vdd * frequency, f"k C_tot VDD f, C_tot = {total * 1e12:.3f} pF"),
        Term("kick of C_OSC", kick * (1 - kick) * total * vdd * frequency, "k (1 - k) C_tot VDD f"),
        Term("CLK load", targets.clk_load * vdd * frequency, f"{targets.clk_load * 1e12:g} pF at VDD and f"),
        Term("chain and driver", targets.chain_and_driver * limit, "share of B4 until sized"),
        Term("integrator", targets.integrator * limit, "share of B4 until sized"),
        Term("DAC", targets.dac * limit, "share of B4 until sized"),
        Term("margin", targets.margin * limit, "share of B4 kept free"),
    ]


def inverter_allowance(spec, terms):
    return spec.limit(CURRENT_ROW, "maximum") * 1e-6 - sum(term.current for term in terms)
