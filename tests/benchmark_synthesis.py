# =============================================================================
# tests/benchmark_synthesis.py    synthesis time and solver work per cell
# =============================================================================

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nuthatch import ROOT
from nuthatch.netlist import read_netlist
from nuthatch.rules import load_rules
from nuthatch.synth import synthesise
from nuthatch.template import load_template

CELLS = [ROOT / "spice" / "nq_tinv_1.spice",
         ROOT / "tests" / "cases" / "layout" / "nq_nand2_probe.spice",
         ROOT / "tests" / "cases" / "layout" / "nq_nor2_probe.spice"]


def main(paths):
    rules, template = load_rules(), load_template()
    print(f"{'cell':<16} {'sites':>5} {'widenings':>9} {'route work':>10} {'seconds':>8}")
    for path in paths:
        circuit = read_netlist(path, rules, template)
        start = time.perf_counter()
        routing = synthesise(circuit, rules, template)
        seconds = time.perf_counter() - start
        print(f"{circuit.name:<16} {routing.placement.sites:>5} {len(routing.history):>9} "
              f"{routing.work:>10.2f} {seconds:>8.1f}")


if __name__ == "__main__":
    main([Path(argument) for argument in sys.argv[1:]] or CELLS)
