import argparse
import re
import sys

from .design import DesignError
from .checks.lvs import LvsError
from .layout.extract import ExtractionError
from . import model
from .model import ModelError
from .layout import KitError


def netlist(arguments):
    from .circuits.netlist import write_all

    for path in write_all():
        print(f"wrote {path}")


def layout(arguments):
    from .layout.build import build_all

    for path in build_all():
        print(f"wrote {path}")


def extract(arguments):
    from .circuits import ltv_inverter
    from .layout.extract import extract as extract_cell

    # Magic cannot extract the isolbox, so cells that hold one are signed off on this netlist
    print(f"wrote {extract_cell('ltv_inverter', ltv_inverter.PORTS)}")


def lvs(arguments):
    from .checks.lvs import compare
    from .circuits.netlist import NETLIST_DIR
    from .layout.extract import EXTRACT_DIR

    matched, reason = compare("ltv_inverter", EXTRACT_DIR / "ltv_inverter.lvs.spice", NETLIST_DIR / "ltv_inverter.spice")
    print(f"ltv_inverter: {reason}")
    return 0 if matched else 1


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def quantity(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg])?\s*", text, re.I)
    if match is None:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number (an SI suffix such as k or p may follow)")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def period_model(arguments):
    f_osc = model.frequency(arguments.vdd, arguments.resistance, arguments.capacitance, arguments.ltv,
                            arguments.k, arguments.delay)
    x = arguments.ltv / arguments.vdd
    tau = arguments.resistance * arguments.capacitance
    low, high = model.swing(arguments.vdd, arguments.ltv, arguments.k)
    print(f"f_mhz = {f_osc / 1e6:.6f}")
    print(f"period_ns = {1e9 / f_osc:.6f}")
    print(f"duty_cycle = {model.duty_cycle(x, arguments.k, tau, arguments.delay):.6f}")
    print(f"vosc_low_v = {low:.6f}")
    print(f"vosc_high_v = {high:.6f}")


def figures_of_merit(arguments):
    print(f"fom1 = {model.fom1(arguments.phase_noise, arguments.offset, arguments.frequency, arguments.power):.4f}")
    print(f"fom2 = {model.fom2(arguments.frequency, arguments.power):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iguana-tick")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="write netlist/ from design/iguana_tick.toml").set_defaults(run=netlist)
    commands.add_parser("layout", help="draw build/gds/ from design/iguana_tick.toml").set_defaults(run=layout)
    commands.add_parser("extract", help="extract build/extracted_own/ from build/gds/").set_defaults(run=extract)
    commands.add_parser("lvs", help="compare build/extracted_own/ with netlist/ by netgen").set_defaults(run=lvs)

    period_parser = commands.add_parser("model", help="frequency, duty cycle and swing of the period model")
    period_parser.add_argument("--vdd", type=quantity, required=True, help="supply in V")
    period_parser.add_argument("--resistance", "-r", type=quantity, required=True, help="R_OSC in ohm")
    period_parser.add_argument("--capacitance", "-c", type=quantity, required=True, help="total capacitance on VOSC in F")
    period_parser.add_argument("--ltv", type=quantity, required=True, help="LTV of INV1 in V")
    period_parser.add_argument("--k", type=quantity, default=1.0, help="kick, C_OSC over the total capacitance")
    period_parser.add_argument("--delay", type=quantity, default=0.0, help="chain delay per period in s")
    period_parser.set_defaults(run=period_model)

    fom_parser = commands.add_parser("fom", help="FOM1 and FOM2 of the reference paper")
    fom_parser.add_argument("--phase-noise", type=quantity, required=True, help="L(df) in dBc/Hz")
    fom_parser.add_argument("--offset", type=quantity, required=True, help="offset frequency in Hz")
    fom_parser.add_argument("--frequency", type=quantity, required=True, help="oscillation frequency in Hz")
    fom_parser.add_argument("--power", type=quantity, required=True, help="dissipated power in W")
    fom_parser.set_defaults(run=figures_of_merit)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (DesignError, ExtractionError, KitError, LvsError, ModelError) as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
