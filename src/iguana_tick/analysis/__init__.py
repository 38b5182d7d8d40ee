import math
import os
import sys
from pathlib import Path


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


def read_columns(path, columns, error):
    """The columns of a wrdata file whose first line names its vectors, time first and never falling."""
    import numpy as np

    from .. import shown

    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise error(f"no data file {shown(path)}") from None
    path = shown(path)
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise error(f"the data file {path} is empty")
    names = tuple(numbered[0][1].split())
    if names != tuple(columns):
        raise error(f"the data file {path} has columns {' '.join(names)}, not {' '.join(columns)}")
    rows = []
    for number, line in numbered[1:]:
        try:
            row = [float(cell) for cell in line.split()]
        except ValueError:
            row = []
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise error(f"line {number} of {path} is not {len(columns)} numbers: '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise error(f"the data file {path} holds no waveform")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise error(f"time runs backwards in {path}")
    return tuple(data[:, index] for index in range(len(columns)))
