# =============================================================================
# tests/benchmark_synthesis.py    synthesis time and solver work per cell
# =============================================================================

import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nuthatch import ROOT, SynthesisError
from nuthatch.netlist import read_netlist
from nuthatch.rules import load_rules
from nuthatch.solver import Ledger
from nuthatch.synth import Synthesis
from nuthatch.template import load_template

# Architecture section 15: the synthesis of nine cells and the probes takes at
# most 8 minutes on two cores. It is printed beside the sum, never asserted.
BUDGET = "nine cells and the probes in 8 minutes on two cores"


def default_cells():
    """Every cell of the library that has a netlist, then every probe."""
    cells = []
    for config, folder in (("nq.toml", ROOT / "spice"), ("probes.toml", ROOT / "tests" / "cases" / "layout")):
        with (ROOT / "signoff" / config).open("rb") as handle:
            names = tomllib.load(handle)["library"]["cells"]
        cells += [folder / f"{name}.spice" for name in names if (folder / f"{name}.spice").exists()]
    return cells


def run(path, rules, template):
    """Synthesise one cell, printing each try as it ends; its summary line and wall time."""
    circuit = read_netlist(path, rules, template)
    synthesis = Synthesis(circuit, rules, template, Ledger(),
                          log=lambda line: print(f"  {circuit.name}: {line}", flush=True))
    start = time.perf_counter()
    try:
        routing = synthesis.run()
        width, status = f"{routing.placement.sites}", "routed"
    except SynthesisError as error:
        width, status = "-", type(error).__name__
    seconds = time.perf_counter() - start
    ledger = synthesis.ledger
    for what, work in ledger.solves:
        print(f"  {circuit.name}: solve {what.split(': ', 1)[-1]:<28} work {work:6.2f}")
    sized = [attempt.size for attempt in synthesis.tries if attempt.size]
    table = sum(size["table"] for size in sized)
    pairs = "/".join(str(size["pairs"]) for size in sized) or "-"
    before = f"{synthesis.widenings[0]:.1f}" if synthesis.widenings else "-"
    line = (f"{circuit.name:<16} {width:>5} {len(synthesis.tries):>5} {len(synthesis.widenings):>9} "
            f"{ledger.spent:>6.1f} {before:>8} {table:>7.1f} {seconds:>8.1f}  {pairs}  {status}")
    return line, seconds


def main(paths):
    rules, template = load_rules(), load_template()
    results = [run(path, rules, template) for path in paths]
    print()
    print(f"{'cell':<16} {'sites':>5} {'tries':>5} {'widenings':>9} {'work':>6} {'to widen':>8} "
          f"{'table s':>7} {'seconds':>8}  spacing pairs a try  status")
    for line, _ in results:
        print(line)
    total = sum(seconds for _, seconds in results)
    print(f"\nsynthesis of {len(results)} netlists one after another on one core: {total:.1f} s "
          f"(budget, reported only: {BUDGET})")


if __name__ == "__main__":
    main([Path(argument) for argument in sys.argv[1:]] or default_cells())
