# =============================================================================
# tests/test_layout.py    layout invariants of a synthesised cell
# =============================================================================

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from decimal import Decimal, InvalidOperation
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from nuthatch import ROOT
from nuthatch.draw import write_gds
from nuthatch.lef import write_lef
from nuthatch.netlist import RAILS, read_netlist
from nuthatch.geometry import internal_nets
from nuthatch.rules import load_rules
from nuthatch.synth import synthesise
from nuthatch.template import load_template

RULES    = load_rules()
TEMPLATE = load_template()
CELL     = "nq_tinv_1"
DBU      = 0.001


class UnreadableLayout(Exception):
    """A GDS or LEF file that the checks cannot read."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_cell(path):
    path = Path(path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UnreadableLayout(f"{path}: cannot read ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise UnreadableLayout(f"{path}: {len(tops)} top cells, not one")

    # Rules are compared in nanometres, so any other database unit is refused.
    if not math.isclose(layout.dbu, DBU):
        raise UnreadableLayout(f"{path}: database unit {layout.dbu} um, not {DBU} um")
    return layout, tops[0]


def region(layout, cell, name):
    number, datatype = TEMPLATE.layers[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()


def labels(layout, cell, name):
    number, datatype = TEMPLATE.layers[name]
    found = []
    for shape in cell.shapes(layout.layer(number, datatype)).each():
        if shape.is_text():
            found.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
    return sorted(found, key=lambda label: (label[0], label[1].x, label[1].y))


def pieces(region):
    return sorted(region.merged().each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom,
                                                               polygon.bbox().right, polygon.bbox().top))


def um(item):
    return str(item.to_dtype(DBU))


def boundary_of(layout, cell):
    boundary = region(layout, cell, "prBoundary")
    if boundary.count() != 1 or not boundary[0].is_box():
        return None
    return boundary.bbox()


def holds(box, bounds):
    return box.x0 <= bounds.left and box.y0 <= bounds.bottom and bounds.right <= box.x1 and bounds.top <= box.y1


def edge_faults(pairs, what):
    return [f"{what} at {um(pair)}" for pair in sorted(pairs.each(), key=lambda pair: str(pair))]


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def check_gates(path):
    layout, cell = read_cell(path)
    activ = region(layout, cell, "Activ")
    poly = region(layout, cell, "GatPoly")
    length, cap, clearance = RULES.nm("Gat.a"), RULES.nm("Gat.c"), RULES.nm("Gat.d")
    gates = poly & activ
    if gates.is_empty():
        return ["no GatPoly over Activ"]

    faults = []
    strips = db.Region()
    for gate in pieces(gates):
        box = gate.bbox()
        if not gate.is_box():
            faults.append(f"gate {um(gate)} is not a rectangle")
            continue
        if box.width() != length:
            faults.append(f"gate {um(box)} is {box.width()} nm long, not Gat.a ({length} nm)")
        diffusion = activ.interacting(db.Region(box))
        if diffusion.count() != 1:
            faults.append(f"gate {um(box)} lies on {diffusion.count()} Activ pieces")
            continue
        piece = diffusion.bbox()
        if (box.bottom, box.top) != (piece.bottom, piece.top):
            faults.append(f"gate {um(box)} does not cross its Activ {um(piece)} whole")
        if not piece.left < box.left < box.right < piece.right:
            faults.append(f"gate {um(box)} ends its Activ {um(piece)}")

        # end caps on both sides of the Activ
        strip = db.Box(box.left, piece.bottom - cap, box.right, piece.top + cap)
        if not (db.Region(strip) - poly).is_empty():
            faults.append(f"gate {um(box)} does not run straight through its end caps {um(strip)}")
        strips.insert(strip)

    # stubs, pads and poly wires
    rest = poly - strips
    for polygon in pieces(rest.interacting(activ)):
        faults.append(f"poly {um(polygon.bbox())} touches Activ outside a gate")
    faults += edge_faults(rest.separation_check(activ, clearance, False, db.Metrics.Euclidian),
                          f"poly closer than Gat.d ({clearance} nm) to Activ")
    return faults


def check_diffusion(path, routing):
    layout, cell = read_cell(path)
    activ = region(layout, cell, "Activ")
    poly = region(layout, cell, "GatPoly")
    cuts = region(layout, cell, "Cont")
    gates = poly & activ
    placement = routing.placement
    metal = [(box, net) for layer, box, net in routing.shapes() if layer == "Metal1"]

    def covering(cut):
        return {net for box, net in metal if holds(box, cut.bbox())}

    def row_of(piece):
        return next((kind for kind, box in routing.fixed.activ if holds(box, piece)), None)

    faults = []
    for piece in pieces(activ - poly):
        bounds = piece.bbox()
        nets = set()

        # contact straps in the writer's net map
        contacts = pieces(cuts & db.Region(piece))
        for cut in contacts:
            found = covering(cut)
            if not found:
                faults.append(f"contact {um(cut.bbox())} has no Metal1 in the writer's net map")
            nets |= found

        # facing terminals of the neighbouring fingers
        beside = pieces(gates.interacting(db.Region(piece)))
        kind = row_of(bounds)
        slots = placement.rows.get(kind, [])
        for gate in beside:
            box = gate.bbox()
            centre = (box.left + box.right) // 2
            slot = next((slot for slot in slots if slot.x == centre), None)
            if slot is None:
                faults.append(f"gate {um(box)} beside Activ {um(bounds)} has no finger in the placement")
                continue
            nets.add(slot.right if box.right <= bounds.left else slot.left)

        if not contacts and len(beside) != 2:
            faults.append(f"Activ {um(bounds)} has no contact and lies beside {len(beside)} gates")
        if len(nets) > 1:
            faults.append(f"Activ {um(bounds)} joins nets {', '.join(sorted(nets))}")
    return faults


def check_pins(path):
    layout, cell = read_cell(path)
    boundary = boundary_of(layout, cell)
    if boundary is None:
        return ["no single prBoundary box"]
    pins = region(layout, cell, "Metal1.pin")
    names = labels(layout, cell, "Metal1.text")

    # Via1 footprints with enclosure, in both orientations
    cut = RULES.nm("V1.a")
    long, short = cut + 2 * RULES.nm("V1.c1"), cut + 2 * RULES.nm("V1.c")
    low, high = TEMPLATE.signal_tracks
    sites = boundary.width() // TEMPLATE.site
    footprints = []
    for i in range(1, sites):
        for j in range(low, high + 1):
            x = boundary.left + TEMPLATE.site * i
            y = boundary.bottom + TEMPLATE.track_pitch * j
            for across, up in ((long, short), (short, long)):
                footprints.append(db.Box(x - across // 2, y - up // 2, x - across // 2 + across, y - up // 2 + up))

    rail_points = [point for name, point in names if name in RAILS]
    signal = [pin for pin in pieces(pins)
              if not any(pin.inside(point) for point in rail_points)]
    faults = []
    if not signal:
        faults.append("no signal pin")
    for name, point in names:
        if name not in RAILS and not any(pin.inside(point) for pin in signal):
            faults.append(f"label {name} at {um(point)} is on no signal pin")
    for pin in signal:
        shape = db.Region(pin)
        if not any((db.Region(footprint) - shape).is_empty() for footprint in footprints):
            faults.append(f"pin {um(pin.bbox())} holds no Via1 footprint on a track crossing")
    return faults


def lef_width(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise UnreadableLayout(f"{path}: cannot read ({error})") from error
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if len(sizes) != 1:
        raise UnreadableLayout(f"{path}: {len(sizes)} SIZE statements, not one")
    try:
        width = Decimal(sizes[0][0]) * 1000
    except InvalidOperation as error:
        raise UnreadableLayout(f"{path}: cannot read SIZE {sizes[0][0]}") from error
    return int(width) if width == width.to_integral_value() else width


def check_width(gds_path, lef_path):
    layout, cell = read_cell(gds_path)
    lef = lef_width(lef_path)
    boundary = boundary_of(layout, cell)
    if boundary is None:
        return ["no single prBoundary box"]

    faults = []
    site, width = TEMPLATE.site, boundary.width()
    if width % site:
        faults.append(f"prBoundary {um(boundary)} is {width} nm wide, not a whole number of {site} nm sites")
    if lef % site:
        faults.append(f"LEF SIZE width {lef} nm is not a whole number of {site} nm sites")
    if lef != width:
        faults.append(f"LEF SIZE width {lef} nm differs from prBoundary width {width} nm")
    return faults


def check_area(path, layer, rule):
    layout, cell = read_cell(path)
    shapes = region(layout, cell, layer)
    least = round(RULES.value(rule) * 1e6)
    if shapes.is_empty():
        return [f"no {layer}"]
    return [f"{layer} piece {um(piece.bbox())} covers {piece.area()} nm2, below {rule} ({least} nm2)"
            for piece in pieces(shapes) if piece.area() < least]


def check_metal_area(path):
    return check_area(path, "Metal1", "M1.d")


def check_poly_area(path):
    return check_area(path, "GatPoly", "Gat.e")


def check_spacing(path):
    layout, cell = read_cell(path)
    poly = region(layout, cell, "GatPoly")
    metal = region(layout, cell, "Metal1")
    euclidian = db.Metrics.Euclidian
    faults = []
    for layer, shapes, width, space in (("GatPoly", poly, "Gat.a", "Gat.b"), ("Metal1", metal, "M1.a", "M1.b")):
        faults += edge_faults(shapes.width_check(RULES.nm(width), False, euclidian),
                              f"{layer} narrower than {width} ({RULES.nm(width)} nm)")
        faults += edge_faults(shapes.space_check(RULES.nm(space), False, euclidian),
                              f"{layer} closer than {space} ({RULES.nm(space)} nm)")
    return faults


def least_space(path, layer, reach=1000):
    layout, cell = read_cell(path)
    shapes = region(layout, cell, layer)
    pairs = list(shapes.space_check(reach, False, db.Metrics.Euclidian).each())
    if not pairs:
        raise UnreadableLayout(f"{path}: no two {layer} edges within {reach} nm")
    return min(pair.distance() for pair in pairs)


# -----------------------------------------------------------------------------
# Built cell
# -----------------------------------------------------------------------------

@dataclass
class Built:
    routing: object
    gds: Path
    lef: Path


def drawn_views(routing, folder):
    """GDS and LEF of a routing, written to a folder."""
    built = Built(routing, folder / f"{CELL}.gds", folder / f"{CELL}.lef")
    write_gds(routing, built.gds)
    write_lef(routing, built.lef)
    return built


# The views are those that `make` built before pytest runs, and the routing
# is the session's one synthesis of the same netlist.
@pytest.fixture(scope="session")
def built(synthesis):
    routing, _ = synthesis(ROOT / "spice" / f"{CELL}.spice")
    return Built(routing, ROOT / "build" / "gds" / f"{CELL}.gds", ROOT / "build" / "lef" / f"{CELL}.lef")


# -----------------------------------------------------------------------------
# Invariants of the cell
# -----------------------------------------------------------------------------

def test_gates_are_straight_rectangles(built):
    assert check_gates(built.gds) == []


def test_diffusion_shared_only_between_equal_nets(built):
    assert check_diffusion(built.gds, built.routing) == []


def test_pins_sit_on_track_crossings(built):
    assert check_pins(built.gds) == []


def test_width_is_whole_sites(built):
    assert check_width(built.gds, built.lef) == []


def test_metal1_pieces_hold_least_area(built):
    assert check_metal_area(built.gds) == []


def test_poly_and_metal1_width_and_space(built):
    assert check_spacing(built.gds) == []


def test_fault_rule_sets_a_drawn_space(built):
    # The planted rule-table fault lowers Gat.b, so Gat.b must be a space
    # that the cell is actually drawn at (the A and ENB pads beside the
    # gates to their right).
    assert least_space(built.gds, "GatPoly") == RULES.nm("Gat.b")


def test_second_build_is_byte_identical(built, tmp_path_factory):
    # the session's synthesis, drawn again, against the views that make built
    again = drawn_views(built.routing, tmp_path_factory.mktemp("second"))
    assert again.gds.read_bytes() == built.gds.read_bytes()
    assert again.lef.read_bytes() == built.lef.read_bytes()


# -----------------------------------------------------------------------------
# Planted rule-table fault
# -----------------------------------------------------------------------------

# signoff's faults check does not credit this fault (see signoff/pending), so
# the patched table is also built here and measured against the kit's Gat.b.
FAULT = ROOT / "tests" / "faults" / "rule_spacing.patch"


def test_rule_spacing_fault_draws_below_gat_b(tmp_path):
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0].lower()
    shutil.copytree(ROOT / "tech", tmp_path / "tech")
    with FAULT.open() as patch:
        subprocess.run(["patch", "-p1", "--quiet", "-d", str(tmp_path)], stdin=patch, check=True)

    patched = load_rules(tmp_path / "tech" / "sg13g2_rules.toml")
    circuit = read_netlist(ROOT / "spice" / f"{CELL}.spice", patched, TEMPLATE)
    gds = tmp_path / f"{CELL}.gds"
    write_gds(synthesise(circuit, patched, TEMPLATE), gds)

    # the three edge pairs beside the pads and stubs that the patch names
    assert least_space(gds, "GatPoly") == RULES.nm("Gat.b") - RULES.nm("grid")
    assert len([fault for fault in check_spacing(gds) if "GatPoly closer than Gat.b" in fault]) == 3


# -----------------------------------------------------------------------------
# Small layouts for the checks
# -----------------------------------------------------------------------------

def draw(path, shapes, texts=()):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("probe")
    for name, boxes in shapes.items():
        target = top.shapes(layout.layer(*TEMPLATE.layers[name]))
        for box in boxes:
            target.insert(db.Box(*box))
    for name, x, y in texts:
        top.shapes(layout.layer(*TEMPLATE.layers["Metal1.text"])).insert(db.Text(name, db.Trans(db.Point(x, y))))
    layout.write(str(path))
    return path


def probe_lef(path, width_um):
    path.write_text(f"MACRO probe\n  CLASS CORE ;\n  SIZE {width_um} BY {TEMPLATE.height / 1000:g} ;\nEND probe\n")
    return path


GAT_A, GAT_C, GAT_D = RULES.nm("Gat.a"), RULES.nm("Gat.c"), RULES.nm("Gat.d")
SITE, PITCH         = TEMPLATE.site, TEMPLATE.track_pitch
STEP                = RULES.nm("grid")
ACTIV               = (0, 0, 1000, 740)
GATE_X              = 435


def gate(length=GAT_A, cap=GAT_C):
    return (GATE_X, -cap, GATE_X + length, ACTIV[3] + cap)


# -----------------------------------------------------------------------------
# Gate check
# -----------------------------------------------------------------------------

def test_gate_check_passes_a_clean_gate(tmp_path):
    stub = (GATE_X + GAT_A, ACTIV[3] + GAT_D, 800, ACTIV[3] + GAT_D + GAT_A)
    path = draw(tmp_path / "gate.gds", {"Activ": [ACTIV], "GatPoly": [gate(), stub]})
    assert check_gates(path) == []


def test_gate_check_finds_a_narrow_gate(tmp_path):
    path = draw(tmp_path / "gate.gds", {"Activ": [ACTIV], "GatPoly": [gate(length=GAT_A - STEP)]})
    assert [fault for fault in check_gates(path) if "not Gat.a" in fault]


def test_gate_check_finds_a_short_end_cap(tmp_path):
    path = draw(tmp_path / "gate.gds", {"Activ": [ACTIV], "GatPoly": [gate(cap=GAT_C - STEP)]})
    assert [fault for fault in check_gates(path) if "end caps" in fault]


def test_gate_check_finds_a_stub_near_activ(tmp_path):
    stub = (GATE_X + GAT_A, ACTIV[3] + GAT_D - STEP, 800, ACTIV[3] + GAT_D - STEP + GAT_A)
    path = draw(tmp_path / "gate.gds", {"Activ": [ACTIV], "GatPoly": [gate(), stub]})
    assert [fault for fault in check_gates(path) if "Gat.d" in fault]


def test_gate_check_finds_a_gate_ending_its_activ(tmp_path):
    edge = (ACTIV[2] - GAT_A, -GAT_C, ACTIV[2], ACTIV[3] + GAT_C)
    path = draw(tmp_path / "gate.gds", {"Activ": [ACTIV], "GatPoly": [edge]})
    assert [fault for fault in check_gates(path) if "ends its Activ" in fault]


# -----------------------------------------------------------------------------
# Diffusion check
# -----------------------------------------------------------------------------

def test_diffusion_check_finds_a_second_net_on_a_contact(built):
    extra = []
    for layer, box, net in built.routing.shapes():
        if layer == "Cont" and net == "Z":
            extra.append(("Metal1", box, "A"))
            break
    shorted = SimpleNamespace(placement=built.routing.placement, fixed=built.routing.fixed,
                              shapes=lambda: [*built.routing.shapes(), *extra])
    faults = check_diffusion(built.gds, shorted)
    assert extra and [fault for fault in faults if "joins nets A, Z" in fault]


def test_diffusion_check_finds_unequal_internal_node(built):
    placement = built.routing.placement
    internal = internal_nets(placement.circuit)
    kind, s = next((kind, s) for kind, slots in sorted(placement.rows.items()) for s, slot in enumerate(slots)
                   if slot.right in internal)
    rows = dict(placement.rows)
    rows[kind] = list(rows[kind])
    rows[kind][s] = replace(rows[kind][s], right=rows[kind][s].left)
    changed = SimpleNamespace(placement=replace(placement, rows=rows), fixed=built.routing.fixed,
                              shapes=built.routing.shapes)
    nets = ", ".join(sorted({rows[kind][s].left, placement.rows[kind][s].right}))
    assert [fault for fault in check_diffusion(built.gds, changed) if f"joins nets {nets}" in fault]


# -----------------------------------------------------------------------------
# Pin check
# -----------------------------------------------------------------------------

VIA_LONG  = RULES.nm("V1.a") + 2 * RULES.nm("V1.c1")
VIA_SHORT = RULES.nm("V1.a") + 2 * RULES.nm("V1.c")
BOUNDARY  = (0, 0, 3 * SITE, TEMPLATE.height)


def pin_layout(path, x, y, across, up):
    pin = (x - across // 2, y - up // 2, x - across // 2 + across, y - up // 2 + up)
    return draw(path, {"prBoundary": [BOUNDARY], "Metal1": [pin], "Metal1.pin": [pin]}, [("A", x, y)])


@pytest.mark.parametrize("across, up", [(VIA_LONG, VIA_SHORT), (VIA_SHORT, VIA_LONG)])
def test_pin_check_passes_a_via_footprint(tmp_path, across, up):
    assert check_pins(pin_layout(tmp_path / "pin.gds", SITE, 2 * PITCH, across, up)) == []


@pytest.mark.parametrize("across, up", [(VIA_LONG - STEP, VIA_SHORT), (VIA_LONG, VIA_SHORT - STEP),
                                        (VIA_SHORT - STEP, VIA_LONG), (VIA_SHORT, VIA_LONG - STEP)])
def test_pin_check_finds_short_enclosure(tmp_path, across, up):
    faults = check_pins(pin_layout(tmp_path / "pin.gds", SITE, 2 * PITCH, across, up))
    assert len(faults) == 1 and "holds no Via1 footprint" in faults[0]


@pytest.mark.parametrize("x, y", [(0, 2 * PITCH), (3 * SITE, 2 * PITCH), (SITE, PITCH), (SITE, 8 * PITCH),
                                  (SITE + STEP, 2 * PITCH), (SITE, 2 * PITCH + STEP)])
def test_pin_check_finds_pin_off_the_crossings(tmp_path, x, y):
    faults = check_pins(pin_layout(tmp_path / "pin.gds", x, y, VIA_LONG, VIA_SHORT))
    assert len(faults) == 1 and "holds no Via1 footprint" in faults[0]


def test_pin_check_ignores_rails_but_needs_a_signal_pin(tmp_path):
    half = TEMPLATE.rail_width // 2
    rail = (0, -half, 3 * SITE, half)
    path = draw(tmp_path / "pin.gds", {"prBoundary": [BOUNDARY], "Metal1": [rail], "Metal1.pin": [rail]},
                [("VSS", SITE, 0)])
    assert check_pins(path) == ["no signal pin"]


# -----------------------------------------------------------------------------
# Width check
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("boundary, size, clean", [
    (3 * SITE,        "1.44",  True),
    (3 * SITE + STEP, "1.445", False),
    (3 * SITE - STEP, "1.435", False),
    (3 * SITE,        "1.445", False),
    (3 * SITE + STEP, "1.44",  False),
    (3 * SITE,        "1.92",  False),
])
def test_width_check(tmp_path, boundary, size, clean):
    gds = draw(tmp_path / "cell.gds", {"prBoundary": [(0, 0, boundary, TEMPLATE.height)]})
    faults = check_width(gds, probe_lef(tmp_path / "cell.lef", size))
    assert (faults == []) == clean, faults


def test_width_check_needs_a_boundary(tmp_path):
    gds = draw(tmp_path / "cell.gds", {"Metal1": [(0, 0, SITE, SITE)]})
    assert check_width(gds, probe_lef(tmp_path / "cell.lef", "0.48")) == ["no single prBoundary box"]


@pytest.mark.parametrize("text", ["", "MACRO probe\nEND probe\n", "  SIZE wide BY 3.78 ;\n",
                                  "  SIZE 1.44 BY 3.78 ;\n  SIZE 1.44 BY 3.78 ;\n"])
def test_width_check_raises_on_bad_lef(tmp_path, text):
    gds = draw(tmp_path / "cell.gds", {"prBoundary": [(0, 0, SITE, TEMPLATE.height)]})
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(UnreadableLayout, match="cell.lef"):
        check_width(gds, path)


def test_width_check_raises_on_missing_lef(tmp_path):
    gds = draw(tmp_path / "cell.gds", {"prBoundary": [(0, 0, SITE, TEMPLATE.height)]})
    with pytest.raises(UnreadableLayout, match="absent.lef"):
        check_width(gds, tmp_path / "absent.lef")


# -----------------------------------------------------------------------------
# Metal1 area and spacing checks
# -----------------------------------------------------------------------------

LEAST_AREA = round(RULES.value("M1.d") * 1e6)
M1_A       = RULES.nm("M1.a")
M1_LENGTH  = -(-LEAST_AREA // M1_A // STEP) * STEP


POLY_LEAST  = round(RULES.value("Gat.e") * 1e6)
POLY_LENGTH = -(-POLY_LEAST // GAT_A // STEP) * STEP
AREA_CASES  = [(check_metal_area, "Metal1", M1_A, M1_LENGTH, "M1.d"),
               (check_poly_area, "GatPoly", GAT_A, POLY_LENGTH, "Gat.e")]


@pytest.mark.parametrize("check, layer, width, length, rule", AREA_CASES)
def test_area_check_passes_the_least_piece(tmp_path, check, layer, width, length, rule):
    path = draw(tmp_path / "piece.gds", {layer: [(0, 0, width, length)]})
    assert check(path) == []


@pytest.mark.parametrize("check, layer, width, length, rule", AREA_CASES)
def test_area_check_finds_a_short_piece(tmp_path, check, layer, width, length, rule):
    path = draw(tmp_path / "piece.gds", {layer: [(0, 0, width, length - STEP)]})
    faults = check(path)
    assert len(faults) == 1 and f"below {rule}" in faults[0]


@pytest.mark.parametrize("check, layer, width, length, rule", AREA_CASES)
def test_area_check_needs_its_layer(tmp_path, check, layer, width, length, rule):
    path = draw(tmp_path / "piece.gds", {"Activ": [ACTIV]})
    assert check(path) == [f"no {layer}"]


@pytest.mark.parametrize("layer, width, space", [("GatPoly", "Gat.a", "Gat.b"), ("Metal1", "M1.a", "M1.b")])
def test_spacing_check(tmp_path, layer, width, space):
    wide, apart = RULES.nm(width), RULES.nm(space)

    def pair(gap, across=wide):
        return [(0, 0, across, 1000), (across + gap, 0, 2 * across + gap, 1000)]

    assert check_spacing(draw(tmp_path / "clean.gds", {layer: pair(apart)})) == []
    close = check_spacing(draw(tmp_path / "close.gds", {layer: pair(apart - STEP)}))
    narrow = check_spacing(draw(tmp_path / "narrow.gds", {layer: pair(apart, wide - STEP)}))
    assert close and all(f"closer than {space}" in fault for fault in close)
    assert narrow and all(f"narrower than {width}" in fault for fault in narrow)


def test_spacing_check_finds_a_pad_notch(tmp_path):
    # A pad 90 nm from its own gate, joined by a stub, leaves notches above
    # and below the stub, which the kit's deck reports as Gat.b spacing.
    pad = RULES.nm("Cnt.a") + 2 * RULES.nm("Cnt.d")
    left = GAT_A + 90
    shapes = [(0, 0, GAT_A, 1000), (GAT_A, 435, left + pad, 435 + GAT_A), (left, 350, left + pad, 350 + pad)]
    faults = check_spacing(draw(tmp_path / "notch.gds", {"GatPoly": shapes}))
    assert len(faults) == 2 and all("closer than Gat.b" in fault for fault in faults)


@pytest.mark.parametrize("gaps", [(180, 175), (175, 180)])
def test_least_space_of_two_gaps(tmp_path, gaps):
    first, second = gaps
    boxes = [(0, 0, GAT_A, 1000)]
    for gap in (first, second):
        left = boxes[-1][2] + gap
        boxes.append((left, 0, left + GAT_A, 1000))
    assert least_space(draw(tmp_path / "gaps.gds", {"GatPoly": boxes}), "GatPoly") == 175


def test_least_space_needs_two_shapes(tmp_path):
    path = draw(tmp_path / "one.gds", {"GatPoly": [(0, 0, GAT_A, 1000)]})
    with pytest.raises(UnreadableLayout, match="no two GatPoly edges"):
        least_space(path, "GatPoly")


# -----------------------------------------------------------------------------
# Files the checks cannot read
# -----------------------------------------------------------------------------

CHECKS = {
    "gates":     lambda path: check_gates(path),
    "diffusion": lambda path: check_diffusion(path, None),
    "pins":      lambda path: check_pins(path),
    "width":     lambda path: check_width(path, probe_lef(path.parent / "cell.lef", "0.48")),
    "area":      lambda path: check_metal_area(path),
    "poly area": lambda path: check_poly_area(path),
    "spacing":   lambda path: check_spacing(path),
    "space":     lambda path: least_space(path, "GatPoly"),
}


@pytest.mark.parametrize("check", sorted(CHECKS))
def test_check_raises_on_missing_gds(tmp_path, check):
    with pytest.raises(UnreadableLayout, match="absent.gds"):
        CHECKS[check](tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"", b"not a stream file\x00\x01", b"\x00\x06\x00\x02\x02\x58"])
@pytest.mark.parametrize("check", sorted(CHECKS))
def test_check_raises_on_unreadable_gds(tmp_path, check, content):
    path = tmp_path / "broken.gds"
    path.write_bytes(content)
    with pytest.raises(UnreadableLayout, match="broken.gds"):
        CHECKS[check](path)


@pytest.mark.parametrize("check", sorted(CHECKS))
def test_check_raises_on_two_top_cells(tmp_path, check):
    layout = db.Layout()
    layout.dbu = DBU
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*TEMPLATE.layers["Metal1"])).insert(db.Box(0, 0, SITE, SITE))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(UnreadableLayout, match="2 top cells"):
        CHECKS[check](path)
