# =============================================================================
# tests/test_block.py    Icarus testbench and routed timing of the bus block
# =============================================================================

import bisect
import os
import re
import shutil
import subprocess

import pytest

from nuthatch import ROOT
from nuthatch.libread import read_library
from nuthatch.rules import kit_root

FAULTS      = ROOT / "tests" / "faults"
NETLIST     = ROOT / "block" / "bus4.v"
REPORT      = ROOT / "build" / "block" / "6_finish.rpt"
SPEF        = ROOT / "build" / "block" / "flow" / "results" / "ihp-sg13g2" / "bus4" / "base" / "6_final.spef"
LIBERTY     = ROOT / "build" / "lib" / "nq_typ_1p20V_25C.lib"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

MAX_PATH   = re.compile(r"^finish report_checks -path_delay max\n-+\n(.*?)(?=^=+$|\Z)", re.MULTILINE | re.DOTALL)
DRIVER     = re.compile(r"^\s*(\d+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+) ([\^v]) (\w+)/Z \((\w+)\)$")
DRIVER_PIN = re.compile(r"^\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+) ([\^v]) (\w+)/(EN|A) \((\w+)\)$")
NET        = re.compile(r"^\s+(\S+) \(net\)$")
INSTANCE   = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);", re.MULTILINE)
CONNECTION = re.compile(r"\.(\w+)\(([^)]*)\)")
EDGES      = {"^": "rise", "v": "fall"}


def copy_block(folder):
    for name in ("block", "verilog"):
        shutil.copytree(ROOT / name, folder / name)


def plant(folder, fault):
    with (FAULTS / fault).open() as patch:
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder)], stdin=patch, check=True)


def run_testbench(folder, work, **environment):
    run = subprocess.run(["bash", "block/testbench.sh", str(work)], cwd=folder,
                         capture_output=True, text=True,
                         env={**os.environ, **environment})
    return run.returncode, run.stdout + run.stderr


def test_block_passes(tmp_path):
    status, output = run_testbench(ROOT, tmp_path)
    assert status == 0, output
    assert "640 vectors, 0 mismatches" in output


def test_swapped_select_fails(tmp_path):
    copy_block(tmp_path)
    plant(tmp_path, "bus4_select_swap.patch")
    status, output = run_testbench(tmp_path, tmp_path / "work")
    assert status != 0
    assert "mismatches" in output and ", 0 mismatches" not in output


def test_open_readout_input_fails_at_once(tmp_path):
    copy_block(tmp_path)
    plant(tmp_path, "bus4_open_input.patch")
    status, output = run_testbench(tmp_path, tmp_path / "work")
    assert status != 0
    assert "x or z at the readout while a driver is on" in output


def test_missing_model_fails(tmp_path):
    copy_block(tmp_path)
    (tmp_path / "verilog" / "nq_tinv_1.v").unlink()
    status, output = run_testbench(tmp_path, tmp_path / "work")
    assert status != 0
    assert "no model verilog/nq_tinv_1.v" in output


def test_missing_kit_fails(tmp_path):
    status, output = run_testbench(ROOT, tmp_path / "work", PDK_ROOT=str(tmp_path / "nokit"))
    assert status != 0
    assert "no model" in output and "nokit" in output


def test_garbled_netlist_fails(tmp_path):
    copy_block(tmp_path)
    netlist = tmp_path / "block" / "bus4.v"
    text = netlist.read_text()
    netlist.write_text(text[: text.index("// keepers")])
    status, output = run_testbench(tmp_path, tmp_path / "work")
    assert status != 0
    assert "compile failed" in output


# -----------------------------------------------------------------------------
# Routed timing: the bus driver on the worst max path, against the Liberty
# -----------------------------------------------------------------------------

def worst_driver(report):
    section = MAX_PATH.search(report.read_text())
    if not section:
        raise ValueError(f"{report}: no report_checks -path_delay max section")
    lines = section.group(1).splitlines()
    for number, line in enumerate(lines):
        output = DRIVER.match(line)
        if not output:
            continue
        source = DRIVER_PIN.match(lines[number - 1]) if number else None
        if not source or source.group(5) != output.group(7):
            raise ValueError(f"{report}: no EN or A line before {line.strip()!r}")
        net = NET.match(lines[number + 1]) if number + 1 < len(lines) else None
        if not net:
            raise ValueError(f"{report}: no net line after {line.strip()!r}")
        return {"instance": output.group(7), "cell": output.group(8), "pin": source.group(6),
                "edge": EDGES[output.group(6)], "slew": float(source.group(1)),
                "cap": float(output.group(2)), "delay": float(output.group(4)), "net": net.group(1)}
    raise ValueError(f"{report}: no driver Z line on the worst max path")


def pins_on(net):
    return [(instance, cell, pin)
            for cell, instance, ports in INSTANCE.findall(NETLIST.read_text())
            for pin, wire in CONNECTION.findall(ports) if wire.strip() == net]


def wire_capacitance(net):
    text = SPEF.read_text()
    mapped = re.search(rf"^(\*\d+) {re.escape(net)}$", text, re.MULTILINE)
    name = mapped.group(1) if mapped else net
    total = re.search(rf"^\*D_NET {re.escape(name)} (\S+)$", text, re.MULTILINE)
    assert total, f"{SPEF}: no *D_NET for {net}"
    return float(total.group(1))


def pin_capacitance(pin, edge):
    return float(pin.attributes.get(f"{edge}_capacitance", pin.attributes["capacitance"]))


def segment(axis, point):
    upper = min(max(bisect.bisect_left(axis, point), 1), len(axis) - 1)
    return upper - 1, (point - axis[upper - 1]) / (axis[upper] - axis[upper - 1])


def interpolate(table, slew, load):
    row, across = segment(table.floats("index_1")[0], slew)
    column, along = segment(table.floats("index_2")[0], load)
    values = table.floats("values")
    low, high = (values[i][column] + along * (values[i][column + 1] - values[i][column]) for i in (row, row + 1))
    return low + across * (high - low)


def arc(cell, pin):
    kinds = {"EN": "three_state_enable", "A": "combinational"}
    for timing in cell.one("pin", "Z").all("timing"):
        if timing.attributes["related_pin"] == pin and timing.attributes["timing_type"] == kinds[pin]:
            return timing
    raise AssertionError(f"{cell.name}: no {kinds[pin]} arc from {pin} to Z")


# The kit's whole Liberty takes the reader a minute, so only the kit cells the
# block uses are cut out and read.
@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    found = {cell.name: cell for cell in read_library(LIBERTY).all("cell")}
    kit = (kit_root() / KIT_LIBERTY).read_text()
    folder = tmp_path_factory.mktemp("kit")
    for name in {cell for cell, _, _ in INSTANCE.findall(NETLIST.read_text()) if cell.startswith("sg13g2_")}:
        start = kit.index(f"cell ({name})")
        depth = 0
        for end in range(kit.index("{", start), len(kit)):
            depth += {"{": 1, "}": -1}.get(kit[end], 0)
            if depth == 0:
                break
        excerpt = folder / f"{name}.lib"
        excerpt.write_text(f"library (kit) {{\n{kit[start:end + 1]}\n}}\n")
        found[name] = read_library(excerpt).one("cell", name)
    return found


# The report prints two decimals, and OpenSTA may time the driver into an
# effective capacitance below the net's total, so each figure is allowed 15 %
# or 0.01 pF / 0.02 ns, whichever is larger. Twice the delay, or the other
# edge's table and capacitances, still fall outside.
def test_bus_driver_matches_liberty(cells):
    driver = worst_driver(REPORT)
    pins = pins_on(driver["net"])
    assert (driver["instance"], driver["cell"], "Z") in pins, f"{driver['instance']}/Z is not on {driver['net']}"

    # load on the bus net
    load = sum(pin_capacitance(cells[cell].one("pin", pin), driver["edge"]) for _, cell, pin in pins)
    load += wire_capacitance(driver["net"])
    assert load == pytest.approx(driver["cap"], rel=0.15, abs=0.01), f"{driver['net']}: {load:.4f} pF from the Liberty and SPEF"

    # delay of the driver's arc
    table = arc(cells[driver["cell"]], driver["pin"]).one(f"cell_{driver['edge']}")
    delay = interpolate(table, driver["slew"], load)
    assert delay == pytest.approx(driver["delay"], rel=0.15, abs=0.02), \
        f"{driver['instance']} {driver['pin']} to Z: {delay:.4f} ns from the Liberty table"


def without_max_path(text):
    start = text.index("finish report_checks -path_delay max")
    return text[:start] + text[text.index("=====", start):]


def without_driver_cap(text):
    return re.sub(r"^(\s+\d+)\s+[\d.]+(\s+.*/Z \()", r"\1\2", text, flags=re.MULTILINE)


@pytest.mark.parametrize("garble, message", [(without_max_path, "no report_checks -path_delay max"),
                                             (without_driver_cap, "no driver Z line")])
def test_garbled_report_fails(tmp_path, garble, message):
    report = tmp_path / "6_finish.rpt"
    report.write_text(garble(REPORT.read_text()))
    with pytest.raises(ValueError, match=message):
        worst_driver(report)
