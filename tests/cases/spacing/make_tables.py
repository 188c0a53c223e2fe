# =============================================================================
# tests/cases/spacing/make_tables.py    writes the committed spacing tables
# =============================================================================
#
# Run from the root of a checkout:  python tests/cases/spacing/make_tables.py [commit]
#
# For each cell of CASES it places the netlist as the first try of synthesis
# does (no room, no cut, least width), builds the routing grid and its
# spacing table with the checkout's own code, and writes the grid's items
# and the table, compressed with xz, to tests/cases/spacing/<cell>.json.xz,
# whose first line says how it was made. The commit named on
# the command line goes into each file's first line, so a table says which
# code made it. tests/test_spacing.py holds the table of today's code equal
# to each file, pair for pair.

import lzma
import json
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from nuthatch.graph import build_grid                  # noqa: E402
from nuthatch.netlist import read_netlist              # noqa: E402
from nuthatch.place import place                       # noqa: E402
from nuthatch.rules import load_rules                  # noqa: E402
from nuthatch.solver import Ledger                     # noqa: E402
from nuthatch.spacing import spacing_table             # noqa: E402
from nuthatch.template import load_template            # noqa: E402

CASES = ("spice/nq_tinv_1.spice", "spice/nq_mux2i_1.spice", "spice/nq_tbufq_2.spice",
         "tests/cases/layout/nq_nand2_probe.spice")
OUT   = ROOT / "tests" / "cases" / "spacing"


def item_record(item):
    return {"name": item.name, "kind": item.kind, "net": item.net,
            "shapes": [[layer, box.x0, box.y0, box.x1, box.y1] for layer, box in item.shapes],
            "point": list(item.point) if item.point else None,
            "lines": [list(line) for line in item.lines]}


def table_record(spacing):
    record = {flag: sorted(list(pair) for pair in getattr(spacing, flag))
              for flag in ("touch", "close", "bad", "clash")}
    record["barred"] = sorted(spacing.barred)
    record["fills"] = [[a, b, [sorted(option) for option in options]]
                       for (a, b), options in spacing.fills.items()]
    return record


def main(commit):
    rules, template = load_rules(), load_template()
    for path in CASES:
        circuit = read_netlist(ROOT / path, rules, template)
        placement = place(circuit, rules, template, {}, Ledger())
        grid = build_grid(placement)
        spacing = spacing_table(grid)
        target = OUT / f"{circuit.name}.json.xz"
        header = (f"Written by tests/cases/spacing/make_tables.py from {path} at commit {commit}: "
                  f"the grid of the first try ({placement.sites} sites) and its spacing table.")
        record = {"sites": placement.sites,
                  "items": [item_record(item) for item in grid.items], "table": table_record(spacing)}
        text = header + "\n" + json.dumps(record, separators=(",", ":"))
        target.write_bytes(lzma.compress(text.encode(), preset=9 | lzma.PRESET_EXTREME))
        print(f"{target}: {len(grid.items)} items, {len(spacing.fills)} fills")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "unknown")
