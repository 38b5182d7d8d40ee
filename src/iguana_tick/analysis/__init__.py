import os
import sys


def post_main(name, figures, error, argv=None):
    """A bench's post script: the figures of the run's folder (the argument or SIGNOFF_DIR), printed as
    'name = value'; 1 when they can't be read, 2 without a folder."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: give the run's folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except error as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0
