# =============================================================================
# nuthatch/cli.py    command line for building cells
# =============================================================================

import argparse
import json
import os
import sys
from pathlib import Path

from nuthatch import SynthesisError
from nuthatch.bench import run_noise
from nuthatch.char import MODELS, characterise, load_corners, subckt_ports
from nuthatch.datasheet import layout_svg, markdown_text
from nuthatch.draw import write_gds
from nuthatch.lef import write_lef
from nuthatch.libread import read_library
from nuthatch.liberty import liberty_text
from nuthatch.logic import load_cells
from nuthatch.netlist import read_netlist
from nuthatch.rules import load_rules
from nuthatch.synth import synthesise
from nuthatch.template import load_template
from nuthatch.verilog import model_text


def partial(path):
    return path.with_name(f".{path.name}.partial")


def build(netlist, out, rules, template):
    netlist = Path(netlist)
    circuit = read_netlist(netlist, rules, template)
    if circuit.name != netlist.stem:
        raise SynthesisError(f"{netlist}: .subckt {circuit.name} does not match the file name")
    routing = synthesise(circuit, rules, template, log=lambda line: print(f"{circuit.name}: {line}", flush=True))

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


def write_whole(target, text):
    target.parent.mkdir(parents=True, exist_ok=True)
    partial(target).write_text(text)
    os.replace(partial(target), target)


def chosen_cells(names):
    table = load_cells()
    missing = [name for name in names if name not in table]
    if missing:
        raise SynthesisError(f"cells.toml has no entry for {', '.join(missing)}")
    return [table[name] for name in names]


def run_characterise(arguments):
    cells = chosen_cells(arguments.cells)
    corners = {corner.name: corner for corner in load_corners()}
    if arguments.corner not in corners:
        raise SynthesisError(f"no corner {arguments.corner} in the limits file")
    out = Path(arguments.out)
    results = characterise(cells, corners[arguments.corner], out / "extracted", out / "char")
    command = f"python -m nuthatch characterise --corner {arguments.corner} {' '.join(arguments.cells)}"
    target = out / "lib" / f"nq_{arguments.corner}.lib"
    write_whole(target, liberty_text(cells, results, out / "lef", command))
    print(f"wrote {target}")


def run_model(arguments):
    out = Path(arguments.out)
    library = read_library(arguments.liberty)
    for cell in chosen_cells(arguments.cells):
        ports = subckt_ports(out / "extracted" / f"{cell.name}.spice", cell.name)
        command = f"python -m nuthatch model {cell.name}"
        target = out / "verilog" / f"{cell.name}.v"
        write_whole(target, model_text(cell, ports, library, command))
        print(f"wrote {target}")


def run_bench(arguments):
    # the same bench that signoff runs, here for the datasheet
    out = Path(arguments.out)
    for cell in chosen_cells(arguments.cells):
        figures = {}
        for corner in load_corners():
            models = [f".lib cornerMOSlv.lib {MODELS[corner.process]}", f".temp {corner.temp:g}"]
            figures[corner.name] = run_noise(cell, out / "extracted" / f"{cell.name}.spice",
                                             out / "extracted" / f"{cell.kit_cell}.spice",
                                             out / "noise" / cell.name / corner.name, corner.vdd, models)
        command = f"python -m nuthatch noise {cell.name}"
        target = out / "noise" / f"{cell.name}.json"
        write_whole(target, json.dumps({"command": command, "corners": figures}, indent=1) + "\n")
        print(f"wrote {target}")


def run_datasheet(arguments):
    out = Path(arguments.out)
    for cell in chosen_cells(arguments.cells):
        command = f"python -m nuthatch datasheet {cell.name}"
        texts = {"md": markdown_text(cell, out, command), "svg": layout_svg(out / "gds" / f"{cell.name}.gds", command)}
        for suffix, text in texts.items():
            target = out / "doc" / f"{cell.name}.{suffix}"
            write_whole(target, text)
            print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nuthatch", description="Layout synthesiser for the nq cell library.")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="write GDS and LEF for each netlist")
    builder.add_argument("netlists", nargs="+", help="spice/CELL.spice")
    builder.add_argument("--out", default="build", help="output folder (default: build)")
    characteriser = commands.add_parser("characterise", help="simulate cells at one corner and write its Liberty")
    characteriser.add_argument("cells", nargs="+")
    characteriser.add_argument("--corner", required=True)
    characteriser.add_argument("--out", default="build")
    modeller = commands.add_parser("model", help="write each cell's Verilog model")
    modeller.add_argument("cells", nargs="+")
    modeller.add_argument("--liberty", default="build/lib/nq_typ_1p20V_25C.lib")
    modeller.add_argument("--out", default="build")
    noise = commands.add_parser("noise", help="run each cell's noise bench at every corner for its datasheet")
    noise.add_argument("cells", nargs="+")
    noise.add_argument("--out", default="build")
    describer = commands.add_parser("datasheet", help="write each cell's datasheet and layout picture")
    describer.add_argument("cells", nargs="+")
    describer.add_argument("--out", default="build")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "characterise":
            run_characterise(arguments)
        elif arguments.command == "model":
            run_model(arguments)
        elif arguments.command == "noise":
            run_bench(arguments)
        elif arguments.command == "datasheet":
            run_datasheet(arguments)
        else:
            rules, template = load_rules(), load_template()
            for netlist in arguments.netlists:
                build(netlist, Path(arguments.out), rules, template)
    except SynthesisError as error:
        print(f"nuthatch: {error}", file=sys.stderr)
        return 1
    return 0
