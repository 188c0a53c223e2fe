# =============================================================================
# benches/noise.py    noise bench command for signoff
# =============================================================================

# signoff runs this from the project's root once a corner, with the corner and
# the extracted netlist in the environment, and reads the printed figures.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

from nuthatch import SynthesisError
from nuthatch.bench import BenchError, run_noise
from nuthatch.logic import load_cells

SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD")


def main(arguments):
    if len(arguments) != 1:
        raise BenchError("usage: benches/noise.py CELL")
    missing = [name for name in SETTINGS if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD: {error}") from error
    cells = load_cells()
    if arguments[0] not in cells:
        raise BenchError(f"cells.toml has no entry for {arguments[0]}")
    cell = cells[arguments[0]]

    kit_netlist = Path("build") / "extracted" / f"{cell.kit_cell}.spice"
    figures = run_noise(cell, os.environ["SIGNOFF_NETLIST"], kit_netlist, os.environ["SIGNOFF_DIR"], vdd,
                        [f".include {os.environ['SIGNOFF_HEADER']}"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SynthesisError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
