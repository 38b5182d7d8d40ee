import argparse
import sys

from .design import DesignError
from .checks.lvs import LvsError
from .layout.extract import ExtractionError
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iguana-tick")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="write netlist/ from design/iguana_tick.toml").set_defaults(run=netlist)
    commands.add_parser("layout", help="draw build/gds/ from design/iguana_tick.toml").set_defaults(run=layout)
    commands.add_parser("extract", help="extract build/extracted_own/ from build/gds/").set_defaults(run=extract)
    commands.add_parser("lvs", help="compare build/extracted_own/ with netlist/ by netgen").set_defaults(run=lvs)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (DesignError, ExtractionError, KitError, LvsError) as error:
        print(f"iguana-tick: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
