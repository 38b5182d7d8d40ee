from iguana_tick import ROOT
from iguana_tick.sizing.simulate import Condition, header, run_deck


def run(directory, bench_text, cells_text, process="tt", vdd=3.3, temp=27):
    """A bench of benches/ on the given cells at one condition, with $ROOT read as the checkout."""
    title, _, body = bench_text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return run_deck(f"* {title}\n{header(Condition(process, vdd, temp))}\n{cells_text}\n{body}", directory)
