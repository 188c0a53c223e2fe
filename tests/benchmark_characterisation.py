# =============================================================================
# tests/benchmark_characterisation.py    characterisation time per corner
# =============================================================================

import json
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nuthatch import ROOT
from nuthatch.char import characterise, load_corners
from nuthatch.logic import load_cells


# Corners run one after another here, each in one single-threaded ngspice
# process, so every figure is the time that one core spends on that corner.
def main(names):
    table = load_cells()
    cells = [table[name] for name in names]
    print(f"{'corner':<18} {'cells':>5} {'runs':>6} {'seconds':>8}")
    with tempfile.TemporaryDirectory() as scratch:
        for corner in load_corners():
            start = time.perf_counter()
            results = characterise(cells, corner, ROOT / "build" / "extracted", Path(scratch))
            seconds = time.perf_counter() - start
            runs = json.loads(results.read_text())["runs"]
            print(f"{corner.name:<18} {len(cells):>5} {runs:>6} {seconds:>8.1f}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["nq_tinv_1"])
