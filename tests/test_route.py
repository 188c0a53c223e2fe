# =============================================================================
# tests/test_route.py    routing grid, spacing flags and fills
# =============================================================================

from dataclasses import replace
from types import SimpleNamespace

import pytest

from nuthatch import ROOT, SynthesisError
from nuthatch.geometry import Box, kept_strap
from nuthatch.graph import ACTIV, CUT, METAL, POLY, Item, build_grid, following, poly_row_groups, rows_at
from nuthatch.netlist import read_netlist
from nuthatch.place import Placement, Slot, place
from nuthatch.route import route
from nuthatch.rules import load_rules
from nuthatch.solver import Infeasible
from nuthatch.flow import FlowModel
from nuthatch.spacing import (Fills, Shapes, between_boxes, corner_strips, limits, merged_clean, relate,
                               spacing_table, table_of)
from nuthatch.template import finger_span, load_template, outer_rows

RULES    = load_rules()
TEMPLATE = load_template()
TABLE    = limits(RULES)
CASES    = ROOT / "tests" / "cases" / "layout"
STEP     = 5

NARROW_INVERTER = """\
* nq_inv_narrow inverter whose fingers leave the outer poly rows open
.subckt nq_inv_narrow Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends nq_inv_narrow
"""


NARROW_NAND = """\
* nq_nand_narrow NAND whose N fingers are those of a predriver
.subckt nq_nand_narrow Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN0 Y A n1 VSS sg13_lv_nmos w=0.42u l=0.13u
XN1 n1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends nq_nand_narrow
"""


# Z's column between two fingers a device, with a P device of C on either
# side, so that C must cross it
CROSSING = """\
* nq_crossing_{name} output stage between two devices of one input
.subckt nq_crossing_{name} Z Y1 Y2 PG NG C VDD VSS
*.PININFO PG:I NG:I C:I Z:O Y1:O Y2:O VDD:B VSS:B
XP0 Z PG VDD VDD sg13_lv_pmos w={p}u l=0.13u ng=2
XN0 Z NG VSS VSS sg13_lv_nmos w={n}u l=0.13u ng=2
XP1 Y1 C VDD VDD sg13_lv_pmos w={c}u l=0.13u
XP2 Y2 C VDD VDD sg13_lv_pmos w={c}u l=0.13u
.ends nq_crossing_{name}
"""


def placed(path):
    circuit = read_netlist(path, RULES, TEMPLATE)
    return place(circuit, RULES, TEMPLATE)


def free(kind, layer, box):
    return Item(f"free_{kind}", kind, [(layer, box)])


def fixed(kind, layer, box, net="A"):
    return Item(f"fixed_{kind}", kind, [(layer, box)], net=net)


def span(item, line):
    """An item's extent along a grid line."""
    orientation, layer, _ = line
    box = shape(item, layer)
    return (box.x0, box.x1) if orientation == "h" else (box.y0, box.y1)


def shape(item, layer):
    return next(box for shape_layer, box in item.shapes if shape_layer == layer)


@pytest.fixture(scope="module")
def nand2():
    placement = placed(CASES / "nq_nand2_probe.spice")
    grid = build_grid(placement)
    return SimpleNamespace(placement=placement, grid=grid, spacing=spacing_table(grid))


@pytest.fixture(scope="module")
def narrow(tmp_path_factory):
    path = tmp_path_factory.mktemp("narrow") / "nq_inv_narrow.spice"
    path.write_text(NARROW_INVERTER)
    return build_grid(placed(path))


# -----------------------------------------------------------------------------
# Spacing flags
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("layer, rule, kinds, flag", [
    (POLY,  "Gat.b", ("poly", "gate"),   "close"),
    (POLY,  "Gat.b", ("poly", "pwire"),  "close"),
    (METAL, "M1.b",  ("metal", "strap"), "close"),
    (METAL, "M1.b",  ("metal", "wire"),  "close"),
    (CUT,   "Cnt.b", ("pad", "strap"),   "clash"),
    (CUT,   "Cnt.b", ("pad", "cut"),     "clash"),
])
def test_space_inside_and_at_rule(layer, rule, kinds, flag):
    space = RULES.nm(rule)
    first_kind, second_kind = kinds
    first = free(first_kind, layer, Box(0, 0, 160, 160))

    def second(gap):
        box = Box(160 + gap, 0, 320 + gap, 160)
        return fixed(second_kind, layer, box) if second_kind in ("gate", "strap") else free(second_kind, layer, box)

    assert relate(TABLE, first, second(space - STEP)) == {flag}
    assert relate(TABLE, first, second(space)) == set()


def test_metal_beside_rail_keeps_rail_space():
    rail = fixed("rail", METAL, Box(0, -220, 1920, 220), net="VSS")
    strap = fixed("strap", METAL, Box(0, -220, 1920, 220))
    rail_space, space = RULES.nm("M1.e"), RULES.nm("M1.b")
    assert rail_space > space

    def node(gap):
        return free("metal", METAL, Box(400, 220 + gap, 560, 380 + gap))

    assert relate(TABLE, node(rail_space - STEP), rail) == {"close"}
    assert relate(TABLE, node(rail_space), rail) == set()
    assert relate(TABLE, node(space), rail) == {"close"}
    assert relate(TABLE, node(space), strap) == set()


@pytest.mark.parametrize("second, flags", [
    (Box(160, 0, 320, 160),   {"touch"}),
    (Box(160, 100, 320, 260), {"touch", "bad"}),
    (Box(100, 100, 260, 260), {"touch", "bad"}),
    (Box(100, 0, 260, 160),   {"touch"}),
])
def test_touching_metal_neck(second, flags):
    first = free("metal", METAL, Box(0, 0, 160, 160))
    assert relate(TABLE, first, free("wire", METAL, second)) == flags


def test_fixed_pair_is_never_flagged():
    gate = fixed("gate", POLY, Box(0, 0, 130, 1000), net="A")
    other = fixed("gate", POLY, Box(150, 0, 280, 1000), net="B")
    assert relate(TABLE, gate, other) == set()


# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

def test_pin_landing_size(nand2):
    grid = nand2.grid
    long = RULES.nm("V1.a") + 2 * RULES.nm("V1.c1")
    short = RULES.nm("V1.a") + 2 * RULES.nm("V1.c")
    pins = [item for item in grid.items if item.kind == "pin"]
    assert pins
    for pin in pins:
        box = shape(pin, METAL)
        assert (box.x1 - box.x0, box.y1 - box.y0) in ((long, short), (short, long))
        assert pin.point[0] in grid.pin_columns and pin.point[1] in grid.tracks


@pytest.mark.parametrize("turn", [0, 1])
def test_pin_landing_decides_space(nand2, turn):
    grid = nand2.grid
    x, y = grid.pin_columns[0], grid.tracks[2]
    pin = grid.items[grid.index[f"pin{x}_{y}_{turn}"]]
    node = grid.items[grid.index[f"m{x}_{y}"]]
    landing, wire = shape(pin, METAL), shape(node, METAL)
    space = RULES.nm("M1.b")

    # A strap beside the long side of the landing, M1.b clear of the wire.
    if turn == 0:
        beside = Box(wire.x0 - space - 160, y - 80, wire.x0 - space, y + 80)
        clear = Box(landing.x0 - space - 160, y - 80, landing.x0 - space, y + 80)
    else:
        beside = Box(x - 80, wire.y0 - space - 160, x + 80, wire.y0 - space)
        clear = Box(x - 80, landing.y0 - space - 160, x + 80, landing.y0 - space)

    assert relate(TABLE, node, fixed("strap", METAL, beside)) == set()
    assert relate(TABLE, pin, fixed("strap", METAL, beside)) == {"close"}
    assert relate(TABLE, pin, fixed("strap", METAL, clear)) == set()


def test_pin_close_where_wire_is_clear(nand2):
    grid, spacing = nand2.grid, nand2.spacing
    flagged = spacing.touch | spacing.close | spacing.bad
    found = []
    for a, b in sorted(spacing.close):
        for pin, other in ((a, b), (b, a)):
            item = grid.items[pin]
            if item.kind != "pin" or grid.items[other].kind == "pin":
                continue
            node = grid.index[f"m{item.point[0]}_{item.point[1]}"]
            if node != other and tuple(sorted((node, other))) not in flagged:
                found.append((item.name, grid.items[other].name))
    assert found


# -----------------------------------------------------------------------------
# Fills
# -----------------------------------------------------------------------------

def test_neighbour_nodes_fill_with_their_wire(nand2):
    grid, spacing = nand2.grid, nand2.spacing
    checked = 0
    for (kind, (x, y)), node in sorted(grid.nodes.items()):
        if kind != "metal":
            continue
        right = grid.nodes.get(("metal", (following(grid.metal_columns, x), y)))
        pair = tuple(sorted((node, right))) if right is not None else None
        if pair not in spacing.close:
            continue
        assert {grid.index[f"mh{x}_{y}"]} in spacing.fills[pair]
        checked += 1
    assert checked


def test_straight_fill_lies_between_pair(nand2):
    grid, spacing = nand2.grid, nand2.spacing
    checked = 0
    for (a, b), options in sorted(spacing.fills.items()):
        first, second = grid.items[a], grid.items[b]
        if first.kind != "metal" or second.kind != "metal" or first.point[1] != second.point[1]:
            continue
        line = ("h", METAL, first.point[1])
        (_, low), (high, _) = sorted((span(first, line), span(second, line)))
        runs = [option for option in options if all(line in grid.items[c].lines for c in option)]
        assert runs, (first.name, second.name)
        for option in runs:
            spans = sorted(span(grid.items[c], line) for c in option)
            assert all(start < high and end > low for start, end in spans)
            reach = low
            for start, end in spans:
                assert start <= reach
                reach = max(reach, end)
            assert reach >= high
        checked += 1
    assert checked


def covered(hole, boxes):
    """Area of a gap that one or two boxes cover together. A gap of no width
    along one side counts as one unit across."""
    hole = (hole[0], hole[1], max(hole[2], hole[0] + 1), max(hole[3], hole[1] + 1))

    def clip(box):
        return max(hole[0], box.x0), max(hole[1], box.y0), min(hole[2], box.x1), min(hole[3], box.y1)

    def size(part):
        return max(0, part[2] - part[0]) * max(0, part[3] - part[1])
    parts = [clip(box) for box in boxes]
    total = sum(size(part) for part in parts)
    if len(parts) == 2:
        first, second = parts
        total -= size((max(first[0], second[0]), max(first[1], second[1]),
                       min(first[2], second[2]), min(first[3], second[3])))
    return total


@pytest.mark.parametrize("second, covers", [
    (Box(40, -5, 100, 15), True),     # the two meet over the gap
    (Box(30, -5, 99, 15), False),     # overlapping, 1 nm short at the end
    (Box(61, -5, 100, 15), False),    # apart, 1 nm short in the middle
])
def test_two_boxes_fill_a_gap(second, covers):
    # a gap from 0 to 100 nm between two wires, 10 nm tall
    first = Box(0, -5, 60, 15)
    ends = [Box(-160, 0, 0, 10), Box(100, 0, 260, 10)]
    for c, d in ((first, second), (second, first)):
        items = [free("wire", METAL, box) for box in (*ends, c, d)]
        spacing = table_of(items, TABLE)
        assert (0, 1) in spacing.close
        assert ({2, 3} in spacing.fills[0, 1]) == covers
        assert (covered((0, 0, 100, 10), [c, d]) >= 100 * 10) == covers


def test_gate_end_notch_fills_only_round_a_corner(nand2):
    grid, spacing = nand2.grid, nand2.spacing
    fills = Fills(grid.items, Shapes(grid.items), TABLE, spacing)
    fills.gaps()
    corners = fills.corner_covers()
    notches = []
    for number, (a, b) in enumerate(fills.pairs):
        first, second = grid.items[a], grid.items[b]
        if (a, b) not in spacing.close or {first.kind, second.kind} != {"gate", "poly"}:
            continue
        x0, y0, x1, y1 = hole = between_boxes(shape(first, POLY), shape(second, POLY))
        options = corners.get(number, [])
        if x0 < x1 and y0 < y1 and all(option in options for option in spacing.fills[a, b]):
            notches.append((a, b, hole, options))
    assert notches
    for a, b, hole, options in notches:
        x0, y0, x1, y1 = hole
        assert not set(grid.items[a].lines) & set(grid.items[b].lines)
        for other, item in enumerate(grid.items):
            if other in (a, b):
                continue
            for layer, box in item.shapes:
                if layer == POLY:
                    assert not (box.x0 <= x0 and box.y0 <= y0 and box.x1 >= x1 and box.y1 >= y1), item.name
        assert all(len(option) == 2 for option in options)


# concave corners
def corner_items(*boxes):
    return [Item(f"item{number}", "wire", [(METAL, box)]) for number, box in enumerate(boxes)]


RISER  = Box(1445, 1180, 1605, 1570)     # up the column from 1.26 to 1.49 um
RUNNER = Box(1445, 1180, 1820, 1340)     # along 1.26 um to the next column


@pytest.mark.parametrize("riser, runner, joins", [
    (RISER, RUNNER, True),
    (Box(1445, 1181, 1605, 1570), RUNNER, True),
    (Box(1445, 1340, 1605, 1570), RUNNER, False),     # riser 1 nm short of the corner
    (RISER, Box(1606, 1180, 1820, 1340), False),      # runner 1 nm short of the corner
    (Box(1445, 1180, 1605, 1409), RUNNER, False),     # riser 1 nm short of the upper node
])
def test_concave_corner_fills_a_diagonal_pair(riser, runner, joins):
    node, edge = Box(1445, 1410, 1605, 1570), Box(1660, 1180, 1820, 1340)
    for first, second in ((node, edge), (edge, node)):
        spacing = table_of(corner_items(first, second, riser, runner), TABLE)
        assert (0, 1) in spacing.close
        assert ({2, 3} in spacing.fills[0, 1]) == joins


def test_corner_needs_pair_apart_on_both_axes():
    touching = Box(880, 1020, 1040, 1180), Box(1040, 1180, 1200, 1340)
    facing = Box(880, 1020, 1040, 1180), Box(1100, 1100, 1260, 1260)
    assert corner_strips(*touching) == []
    assert corner_strips(*facing) == []
    first, second = (free("metal", METAL, box) for box in touching)
    assert relate(TABLE, first, second) == {"touch", "bad"}


def test_parallel_edges_fill_only_when_covered(nand2):
    grid, spacing = nand2.grid, nand2.spacing
    checked = 0
    for (a, b), options in sorted(spacing.fills.items()):
        first, second = grid.items[a], grid.items[b]
        if first.kind != "wire" or second.kind != "wire" or (a, b) not in spacing.close:
            continue
        if first.lines[0][0] != "h" or second.lines[0][0] != "h":
            continue
        x0, y0, x1, y1 = hole = between_boxes(shape(first, METAL), shape(second, METAL))
        for option in options:
            boxes = [box for c in option for layer, box in grid.items[c].shapes if layer == METAL]
            if len(boxes) <= 2 and not corner_strips(shape(first, METAL), shape(second, METAL)):
                assert covered(hole, boxes) >= max(1, x1 - x0) * max(1, y1 - y0), \
                    [grid.items[c].name for c in option]
        checked += 1
    assert checked


# A pad reaching past an L through the corner node leaves a notch.
PAD     = Box(700, 1390, 1050, 1650)
LANDING = Box(815, 1155, 1105, 1365)


@pytest.mark.parametrize("option, clean", [
    ([Box(795, 1180, 955, 1340), Box(795, 1180, 955, 1570)], False),     # the L leaves 1040 to 1050 open
    ([Box(795, 1180, 1050, 1570)], True),
    ([Box(795, 1180, 1049, 1570)], False),                               # 1 nm short of the pad's end
])
def test_run_beside_pad_measured_merged(option, clean):
    for first, second in ((PAD, LANDING), (LANDING, PAD)):
        items = corner_items(first, second, *option)
        assert merged_clean(items, TABLE, 0, 1, range(2, len(items))) == clean


def test_pad_needs_only_its_poly_node(nand2):
    grid, spacing = nand2.grid, nand2.spacing
    flow = FlowModel(grid, spacing, ["A"], [])
    pads = [i for i in flow.allowed if grid.items[i].kind == "pad"]
    assert pads
    for i in pads:
        ends = flow.ends(i)
        assert len(ends) == 1 and grid.items[ends[0]].kind == "poly"
        assert any(grid.items[j].kind == "metal" for j in grid.items[i].joins)


# -----------------------------------------------------------------------------
# Metal1 rows beside the straps
# -----------------------------------------------------------------------------

def test_rows_pass_full_band_straps(nand2):
    grid = nand2.grid
    step = RULES.nm("M1.b") + RULES.nm("M1.a") // 2
    extra = sorted(set(grid.metal_rows) - set(grid.tracks))
    assert extra == [710, 1100, 1490, 1960, 2710, 2740]
    for y in extra:
        edges = [(box.y0, box.y1) for box, _ in (kept_strap(grid.rules, contact) for contact in grid.fixed.contacts)]
        assert any(y in (low - step, high + step) for low, high in edges)


def test_row_beside_narrow_strap_is_kept(tmp_path):
    path = tmp_path / "nq_nand_narrow.spice"
    path.write_text(NARROW_NAND)
    grid = build_grid(placed(path))
    step = RULES.nm("M1.b") + RULES.nm("M1.a") // 2
    low = TEMPLATE.rail_width // 2 + RULES.nm("M1.e") + RULES.nm("M1.a") // 2
    for contact in grid.fixed.contacts:
        box = kept_strap(grid.rules, contact)[0]
        for y in (box.y0 - step, box.y1 + step):
            assert (y in grid.metal_rows) == (low <= y <= TEMPLATE.height - low), (contact.net, y)
    signal = next(c for c in grid.fixed.contacts if c.kind == "n" and c.net not in ("VDD", "VSS"))
    assert kept_strap(grid.rules, signal)[0].y1 + step in grid.metal_rows


# -----------------------------------------------------------------------------
# Finger positions
# -----------------------------------------------------------------------------

def test_narrow_fingers_clear_outer_rows():
    rows = outer_rows(RULES, TEMPLATE)
    clear = RULES.nm("Gat.b") + RULES.nm("Gat.c")
    low, high = finger_span(RULES, TEMPLATE, "n", 300)
    assert (low - rows["under"][1], high - low) == (clear, 300)
    low, high = finger_span(RULES, TEMPLATE, "p", 300)
    assert (rows["over"][0] - high, high - low) == (clear, 300)


@pytest.mark.parametrize("kind, width, rail_side", [
    ("n", 730,  False),
    ("n", 735,  True),
    ("p", 1010, False),
    ("p", 1015, True),
])
def test_finger_moves_to_rail_side(kind, width, rail_side):
    low, high = finger_span(RULES, TEMPLATE, kind, width)
    assert high - low == width
    band_low, band_high = TEMPLATE.band(kind)
    assert band_low <= low and high <= band_high
    edge = low == band_low if kind == "n" else high == band_high
    assert edge == rail_side


# -----------------------------------------------------------------------------
# Narrow fingers on the grid
# -----------------------------------------------------------------------------

def test_under_row_passes_narrow_gate_end(narrow):
    gate = next(item for item in narrow.items if item.kind == "gate")
    x = gate.lines[0][2]
    node = narrow.items[narrow.nodes["poly", (x, narrow.outer["under"])]]
    assert relate(TABLE, node, gate) == set()

    # gate of a finger spanning the full N band
    column = shape(gate, POLY)
    end = TEMPLATE.n_band[0] - RULES.nm("Gat.c")
    full = fixed("gate", POLY, Box(column.x0, end, column.x1, column.y1))
    assert relate(TABLE, node, full) == {"close"}


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_narrow_edge_row_reaches_one_pad_pitch(order):
    # An N piece of 0.74 um and one of 0.37 um: the first's edge rows cross
    # the cell, the second's stop one pad pitch past its Activ.
    wide, narrow = ("n", Box(0, 560, 2000, 1300)), ("n", Box(3000, 710, 4000, 1080))
    activ = [wide, narrow, ("p", Box(0, 2130, 4000, 3250))]
    if order == "narrow first":
        activ.reverse()
    outer, edges, gap = poly_row_groups(RULES, TEMPLATE, activ)
    line = RULES.nm("Gat.d") + RULES.nm("Gat.a") // 2
    pitch = 2 * (RULES.nm("Cnt.a") // 2 + RULES.nm("Cnt.d")) + RULES.nm("Gat.b")
    assert pitch == 480
    assert edges[1300 + line] is None and edges[2130 - line] is None
    assert edges[1080 + line] == [(3000 - pitch, 4000 + pitch)]

    groups, apart = (outer, edges, TEMPLATE.tracks(), gap), RULES.nm("Gat.a") // 2
    for x, inside in ((3000 - pitch, True), (3000 - pitch - STEP, False), (4000 + pitch, True),
                      (4000 + pitch + STEP, False)):
        rows = rows_at(x, groups, apart)
        assert (1080 + line in rows) == inside, x
        assert 1300 + line in rows


def test_full_band_bars_node_beside_narrow_finger(narrow):
    gate = next(item for item in narrow.items if item.kind == "gate")
    x = gate.lines[0][2]
    finger = next(box for kind, box in narrow.fixed.activ if kind == "n")
    row = finger.y1 + RULES.nm("Gat.d") + RULES.nm("Gat.a") // 2
    node = narrow.items[narrow.nodes["poly", (x, row)]]
    activ = fixed("activ", ACTIV, finger, net="~activ")
    assert relate(TABLE, node, activ) == set()

    band = Box(finger.x0, TEMPLATE.n_band[0], finger.x1, TEMPLATE.n_band[1])
    assert relate(TABLE, node, fixed("activ", ACTIV, band, net="~activ")) == {"bar"}


# -----------------------------------------------------------------------------
# Closed column
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, widths, routes", [
    ("wide",   ("2.24", "1.48", "1.12"), False),
    ("narrow", ("1.12", "0.74", "0.56"), True),
])
def test_net_across_closed_column(tmp_path, name, widths, routes):
    # Full-band fingers close Z's column to C; fingers of half that width
    # open the poly rows around their gate ends.
    p, n, c = widths
    path = tmp_path / f"nq_crossing_{name}.spice"
    path.write_text(CROSSING.format(name=name, p=p, n=n, c=c))
    circuit = read_netlist(path, RULES, TEMPLATE)
    finger = {(f.device, f.index): f for f in circuit.fingers}
    xs = [520, 1030, 1540, 2050]
    rows = {"p": [Slot(finger["XP1", 0], xs[0], "Y1", "VDD"), Slot(finger["XP0", 0], xs[1], "VDD", "Z"),
                  Slot(finger["XP0", 1], xs[2], "Z", "VDD"), Slot(finger["XP2", 0], xs[3], "VDD", "Y2")],
            "n": [Slot(finger["XN0", 0], xs[1], "VSS", "Z"), Slot(finger["XN0", 1], xs[2], "Z", "VSS")]}
    placement = Placement(circuit, RULES, TEMPLATE, 6, rows, {"p": [True] * 3, "n": [True]})
    if routes:
        assert route(placement).nets
    else:
        with pytest.raises(Infeasible):
            route(placement)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tracks", [(), (7, 2)])
def test_grid_without_signal_track_fails(nand2, tracks):
    template = replace(TEMPLATE, signal_tracks=tracks)
    with pytest.raises(SynthesisError, match="no signal track"):
        build_grid(replace(nand2.placement, template=template))
