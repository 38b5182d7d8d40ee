import re
from dataclasses import dataclass

from .simulate import Condition, SimulationError, header, kit_models

PROBE = """\
* on-resistance of a 1 um wide device of each kind at the supply, with 50 mV across it
xn drain_n vdd 0 0 sg13_hv_nmos w=1u l={n_length}u ng=1
vn drain_n 0 0.05
xp drain_p 0 vdd vdd sg13_hv_pmos w=1u l={p_length}u ng=1
vp vdd drain_p 0.05
vdd vdd 0 {{vdd}}

* resistors at 1 V, the R_OSC unit and the rhigh section also at twice their length, which
* separates the heads' resistance from the body's
xosc osc 0 0 rppd w={osc_w}u l={osc_l}u
vosc osc 0 1
xosc2 osc2 0 0 rppd w={osc_w}u l={osc_l2}u
vosc2 osc2 0 1
xhigh high 0 0 rhigh w={high_w}u l={high_l}u
vhigh high 0 1
xhigh2 high2 0 0 rhigh w={high_w}u l={high_l2}u
vhigh2 high2 0 1
xintg intg 0 0 rppd w={intg_w}u l={intg_l}u
vintg intg 0 1

* 10 % to 90 % edges of 1 um devices into 50 fF from a fast input step
xen out_n in_n 0 0 sg13_hv_nmos w=1u l={n_length}u ng=1
cen out_n 0 50f
xep out_p in_p vdd vdd sg13_hv_pmos w=1u l={p_length}u ng=1
cep out_p 0 50f
vin_n in_n 0 pulse(0 {{vdd}} 0.1n 10p 10p 10n 20n)
vin_p in_p 0 pulse({{vdd}} 0 0.1n 10p 10p 10n 20n)
.ic v(out_n)={{vdd}} v(out_p)=0

* body capacitance of the R_OSC unit and the rhigh section, both ends driven together
xoscb oscb oscb 0 rppd w={osc_w}u l={osc_l}u
voscb oscb 0 dc 0 ac 1
xhighb highb highb 0 rhigh w={high_w}u l={high_l}u
vhighb highb 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_osc_body = abs(imag(i(voscb))) / (2 * pi * 1e6)
let c_high_body = abs(imag(i(vhighb))) / (2 * pi * 1e6)
print c_osc_body c_high_body
op
let r_n_um = abs(0.05 / i(vn))
let r_p_um = abs(0.05 / i(vp))
let r_osc = abs(1 / i(vosc))
let r_osc2 = abs(1 / i(vosc2))
let r_high = abs(1 / i(vhigh))
let r_high2 = abs(1 / i(vhigh2))
let r_intg = abs(1 / i(vintg))
print r_n_um r_p_um r_osc r_osc2 r_high r_high2 r_intg
tran 2p 5n uic
let high90 = 0.9 * {vdd_value}
let low10 = 0.1 * {vdd_value}
meas tran fall_n trig v(out_n) val=$&high90 fall=1 targ v(out_n) val=$&low10 fall=1
meas tran rise_p trig v(out_p) val=$&low10 rise=1 targ v(out_p) val=$&high90 rise=1
let edge_n = fall_n / 50e-15
let edge_p = rise_p / 50e-15
print edge_n edge_p
.endc
.end
"""


@dataclass(frozen=True)
class Reading:
    """On-resistance of 1 um of width in Ohm um, the 10 % to 90 % edge of 1 um into a load over that
    load (s um / F), the resistors in Ohm, the R_OSC unit and the rhigh section also at twice their
    length, and the body capacitance of those two in F."""

    r_n_um: float
    r_p_um: float
    r_osc: float
    r_osc2: float
    r_high: float
    r_high2: float
    r_intg: float
    edge_n: float
    edge_p: float
    c_osc_body: float
    c_high_body: float

    def osc_fit(self, length):
        """Heads' resistance and resistance per um of the R_OSC unit's width."""
        return 2 * self.r_osc - self.r_osc2, (self.r_osc2 - self.r_osc) / length

    def high_fit(self, length):
        return 2 * self.r_high - self.r_high2, (self.r_high2 - self.r_high) / length


def probe_deck(condition, osc_unit, high, intg_unit, n_length, p_length):
    body = PROBE.format(n_length=f"{n_length:g}", p_length=f"{p_length:g}", osc_w=f"{osc_unit.w:g}",
                        osc_l=f"{osc_unit.l:g}", osc_l2=f"{2 * osc_unit.l:g}", high_w=f"{high.w:g}",
                        high_l=f"{high.l:g}", high_l2=f"{2 * high.l:g}", intg_w=f"{intg_unit.w:g}",
                        intg_l=f"{intg_unit.l:g}", vdd_value=f"{condition.vdd:g}")
    return f"* device probe at {condition.label()}\n{header(condition)}\n{body}"


def probe(runner, conditions, osc_unit, high, intg_unit, n_length, p_length):
    """A Reading for each condition, in order."""
    jobs = [(f"devices_{condition.label()}", probe_deck(condition, osc_unit, high, intg_unit, n_length, p_length))
            for condition in conditions]
    readings = []
    for condition, figures in zip(conditions, runner.map(jobs)):
        if isinstance(figures, SimulationError):
            raise figures
        missing = [name for name in Reading.__dataclass_fields__ if name not in figures]
        if missing:
            raise SimulationError(f"the device probe at {condition.label()} printed no {', '.join(missing)}")
        readings.append(Reading(**{name: figures[name] for name in Reading.__dataclass_fields__}))
    return readings


def mim_density(cap):
    """Area and perimeter capacitance of cap_cmim (F/um2, F/um) at a corner of cornerCAP.lib."""
    models = kit_models()
    corners = (models / "cornerCAP.lib").read_text()
    section = re.search(rf"^\.LIB cap_{cap}\b(.*?)^\.ENDL", corners, re.S | re.M | re.I)
    if not section:
        raise SimulationError(f"cornerCAP.lib has no section cap_{cap}")
    area = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", section[1])
    core = re.search(r"\.model cmim_core C \(.*?CJSW=([0-9.eE+-]+)", (models / "capacitors_mod.lib").read_text())
    if not area or not core:
        raise SimulationError("the kit's MIM model gives no cap_carea or CJSW")
    factors = [float(part) for part in area[1].split("*")]
    value = 1.0
    for factor in factors:
        value *= factor
    # cap_carea is per m2 in the model's scale, which is fF per um2 times 1e-15
    return value, float(core[1])


def plate_capacitance(plate, density):
    area, perimeter = density
    return area * plate.w * plate.l + perimeter * 2 * (plate.w + plate.l)


def square_plate(capacitance, density, grid=0.01):
    """The square plate, on a grid in um, nearest to a capacitance."""
    area, perimeter = density
    side = (-4 * perimeter + ((4 * perimeter) ** 2 + 4 * area * capacitance) ** 0.5) / (2 * area)
    return round(side / grid) * grid


def of(corner, vdd=None, temp=None):
    return Condition(corner.process, corner.vdd if vdd is None else vdd, corner.temp if temp is None else temp,
                     corner.res, corner.cap)
