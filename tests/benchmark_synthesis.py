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


def default_cells():
    """Every cell of the library that has a netlist, then every probe."""
    cells = []
    for config, folder in (("nq.toml", ROOT / "spice"), ("probes.toml", ROOT / "tests" / "cases" / "layout")):
        with (ROOT / "signoff" / config).open("rb") as handle:
            names = tomllib.load(handle)["library"]["cells"]
        cells += [folder / f"{name}.spice" for name in names if (folder / f"{name}.spice").exists()]
    return cells


def run(path, rules, template):
    """Synthesise one cell, printing each try as it ends, and return its summary line."""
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
    before = f"{synthesis.widenings[0]:.1f}" if synthesis.widenings else "-"
    return (f"{circuit.name:<16} {width:>5} {len(synthesis.tries):>5} {len(synthesis.widenings):>9} "
            f"{ledger.spent:>6.1f} {before:>8} {seconds:>8.1f}  {status}")


def main(paths):
    rules, template = load_rules(), load_template()
    lines = [run(path, rules, template) for path in paths]
    print()
    print(f"{'cell':<16} {'sites':>5} {'tries':>5} {'widenings':>9} {'work':>6} {'to widen':>8} {'seconds':>8}  status")
    for line in lines:
        print(line)


if __name__ == "__main__":
    main([Path(argument) for argument in sys.argv[1:]] or default_cells())
