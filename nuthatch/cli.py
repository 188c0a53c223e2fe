# =============================================================================
# nuthatch/cli.py    command line for building cells
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

from nuthatch import SynthesisError
from nuthatch.draw import write_gds
from nuthatch.lef import write_lef
from nuthatch.netlist import read_netlist
from nuthatch.rules import load_rules
from nuthatch.synth import synthesise
from nuthatch.template import load_template


def partial(path):
    return path.with_name(f".{path.name}.partial")


def build(netlist, out, rules, template):
    netlist = Path(netlist)
    circuit = read_netlist(netlist, rules, template)
    if circuit.name != netlist.stem:
        raise SynthesisError(f"{netlist}: .subckt {circuit.name} does not match the file name")
    routing = synthesise(circuit, rules, template)

    # Both views go to hidden names first and are renamed only once both are
    # whole, so a failed build never leaves a view that make takes as current.
    targets = {"gds": out / "gds" / f"{circuit.name}.gds", "lef": out / "lef" / f"{circuit.name}.lef"}
    writers = {"gds": write_gds, "lef": write_lef}
    try:
        for view, target in targets.items():
            target.parent.mkdir(parents=True, exist_ok=True)
            writers[view](routing, partial(target))
        for target in targets.values():
            os.replace(partial(target), target)
    finally:
        for target in targets.values():
            partial(target).unlink(missing_ok=True)

    placement = routing.placement
    area = placement.width * template.height / 1e6
    print(f"{circuit.name:<12} {placement.sites:>3} sites  {area:8.4f} um2")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nuthatch", description="Layout synthesiser for the nq cell library.")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="write GDS and LEF for each netlist")
    builder.add_argument("netlists", nargs="+", help="spice/CELL.spice")
    builder.add_argument("--out", default="build", help="output folder (default: build)")
    arguments = parser.parse_args(argv)

    try:
        rules, template = load_rules(), load_template()
        for netlist in arguments.netlists:
            build(netlist, Path(arguments.out), rules, template)
    except SynthesisError as error:
        print(f"nuthatch: {error}", file=sys.stderr)
        return 1
    return 0
