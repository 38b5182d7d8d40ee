import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import post_main, read_columns

START_FILE = "startup_clk.data"
SETTLED_FILE = "settled_clk.data"
READING_FILE = "startup_reading.txt"
COLUMNS = ("time", "v(clk)")
READING_KEYS = ("supply", "run_end", "load_at", "settled", "settled_from", "settled_to", "trim_err_pct", "fixed",
                "fixed_err_pct")

BAND = 0.01
START_LIMIT_US = 5.0
TRIM_LIMIT_PCT = 0.5


class StartupError(Exception):
    pass


@dataclass
class Reading:
    """What the deck decided: supply, run end and load time in s, the settled window and the errors."""
    supply: float
    run_end: float
    load_at: float
    settled: bool
    settled_from: float
    settled_to: float
    trim_err_pct: float
    fixed: bool
    fixed_err_pct: float


def read_clock(path):
    """time and v(clk) of a wrdata file with its vector names on the first line."""
    return read_columns(path, COLUMNS, StartupError)


def read_reading(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise StartupError(f"no reading file {path}") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            number_read = float(value)
        except ValueError:
            number_read = math.nan
        if not equals or name not in READING_KEYS or name in values or not math.isfinite(number_read):
            raise StartupError(f"line {number} of {path} is not one 'name = number' of a known name: '{line.strip()}'")
        values[name] = number_read
    if missing := [name for name in READING_KEYS if name not in values]:
        raise StartupError(f"{path} gives no {', '.join(missing)}")
    for flag in ("settled", "fixed"):
        if values[flag] not in (0, 1):
            raise StartupError(f"{flag} in {path} is {values[flag]:g}, not 0 or 1")
    reading = Reading(**values)
    if reading.supply <= 0 or reading.run_end <= 0:
        raise StartupError(f"{path} gives no positive supply and run end")
    if reading.settled and not 0 < reading.settled_from < reading.settled_to:
        raise StartupError(f"the settled window in {path} runs from {reading.settled_from:g} "
                           f"to {reading.settled_to:g} s")
    reading.settled, reading.fixed = bool(reading.settled), bool(reading.fixed)
    return reading


def crossings(times, values, level, rising=True):
    """Times at which values pass level upward (or downward), linear between the points."""
    if rising:
        index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phases(times, values, level):
    """Every complete phase as (start, end, high), from one crossing of level to the next."""
    edges = sorted([(time, True) for time in crossings(times, values, level, True)]
                   + [(time, False) for time in crossings(times, values, level, False)])
    return [(start, end, rising) for (start, rising), (end, _) in zip(edges, edges[1:])]


def start_time(rises, period, band=BAND):
    """The first rising edge after which every period stays within band of period, or None when the last
    period is still outside it or there is no period at all."""
    if period <= 0:
        raise StartupError(f"the settled period is {period:g} s")
    rises = np.asarray(rises)
    if len(rises) < 2:
        return None
    outside = np.abs(np.diff(rises) / period - 1) > band
    if outside[-1]:
        return None
    late = np.nonzero(outside)[0]
    return float(rises[late[-1] + 1] if len(late) else rises[0])


def settled_clock(times, values, level, start, end):
    """Mean period and the shorter of the mean high and low phases within start to end. The deck writes
    its edges with six digits, so the window reaches 1 ns further at each end."""
    slack = 1e-9
    rises = [time for time in crossings(times, values, level) if start - slack <= time <= end + slack]
    inside = [phase for phase in phases(times, values, level) if start - slack <= phase[0] and phase[1] <= end + slack]
    highs = [finish - begin for begin, finish, high in inside if high]
    lows = [finish - begin for begin, finish, high in inside if not high]
    if len(rises) < 3 or not highs or not lows:
        raise StartupError(f"the settled clock has {len(rises)} rising edges and {len(inside)} phases "
                           f"from {start:g} to {end:g} s")
    return float(rises[-1] - rises[0]) / (len(rises) - 1), float(min(np.mean(highs), np.mean(lows)))


def shortest_phase_ratio(times, values, level, load_at, settled_phase):
    """The shortest phase that ends after the load over the settled shorter phase; 0 when none ends."""
    after = [end - start for start, end, _ in phases(times, values, level) if end > load_at]
    return float(min(after) / settled_phase) if after else 0.0


def judged_ok(start_us, trim_err_pct, fixed_err_pct=None):
    """Started within the limit, and trimmed within the limit at the loaded or the corrected code."""
    if start_us is None or start_us > START_LIMIT_US:
        return False
    errors = [trim_err_pct] + ([] if fixed_err_pct is None else [fixed_err_pct])
    return any(abs(error) <= TRIM_LIMIT_PCT for error in errors)


def figures(folder):
    folder = Path(folder)
    reading = read_reading(folder / READING_FILE)
    times, values = read_clock(folder / START_FILE)
    level = reading.supply / 2
    if not reading.settled:
        return {"t_start_us": reading.run_end * 1e6, "min_phase_ratio": 0.0, "ok": 0}

    settled_times, settled_values = read_clock(folder / SETTLED_FILE)
    period, phase = settled_clock(settled_times, settled_values, level, reading.settled_from, reading.settled_to)
    start = start_time(crossings(times, values, level), period)
    start_us = None if start is None else start * 1e6
    fixed = reading.fixed_err_pct if reading.fixed else None
    return {
        "t_start_us": reading.run_end * 1e6 if start_us is None else start_us,
        "min_phase_ratio": shortest_phase_ratio(times, values, level, reading.load_at, phase),
        "ok": int(judged_ok(start_us, reading.trim_err_pct, fixed)),
    }


def main(argv=None):
    return post_main("startup", figures, StartupError, argv)


if __name__ == "__main__":
    sys.exit(main())
