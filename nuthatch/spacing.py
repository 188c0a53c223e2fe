# =============================================================================
# nuthatch/spacing.py    spacing table of routing grid items
# =============================================================================

from dataclasses import dataclass, field
from math import hypot

import klayout.db as db

from nuthatch.graph import ACTIV, CUT, METAL, POLY

# Items farther apart than this never meet a spacing rule.
REACH  = 600
PLAIN  = ("metal", "poly", "wire", "pwire", "reach")


@dataclass
class Spacing:
    """Pairs of items that touch, that come too close, that may never stand
    together, and the items that no net may use."""
    touch: set = field(default_factory=set)
    close: set = field(default_factory=set)
    bad: set = field(default_factory=set)
    clash: set = field(default_factory=set)
    barred: set = field(default_factory=set)
    fills: dict = field(default_factory=dict)

    def neighbours(self, index):
        return self.adjacent.get(index, set())


def limits(rules):
    return {"space": {METAL: rules.nm("M1.b"), POLY: rules.nm("Gat.b"), CUT: rules.nm("Cnt.b")},
            "width": {METAL: rules.nm("M1.a"), POLY: rules.nm("Gat.a")},
            "rail": rules.nm("M1.e"), "gate_d": rules.nm("Gat.d"), "cut_e": rules.nm("Cnt.e")}


def nested(low_a, high_a, low_b, high_b):
    return (low_b <= low_a and high_a <= high_b) or (low_a <= low_b and high_b <= high_a)


def relate(table, first, second):
    """Flags of one pair: bar, touch, bad, close, clash."""
    flags = set()
    if first.fixed and second.fixed:
        return flags
    for layer_a, box_a in first.shapes:
        for layer_b, box_b in second.shapes:
            if {layer_a, layer_b} == {POLY, ACTIV}:
                if box_a.distance(box_b) < table["gate_d"]:
                    flags.add("bar")
                continue
            if {layer_a, layer_b} == {CUT, ACTIV}:
                if "cut" in (first.kind, second.kind):
                    continue
                if box_a.distance(box_b) < table["cut_e"]:
                    flags.add("bar")
                continue
            if layer_a != layer_b or layer_a == ACTIV:
                continue
            distance = box_a.distance(box_b)
            if layer_a == CUT:
                if distance < table["space"][CUT]:
                    flags.add("clash")
                continue
            space = table["rail"] if layer_a == METAL and "rail" in (first.kind, second.kind) \
                else table["space"][layer_a]
            if distance == 0:
                flags.add("touch")
                if bad_touch(box_a, box_b, table["width"][layer_a]):
                    flags.add("bad")
            elif distance < space:
                flags.add("close")
    return flags


def bad_touch(a, b, width):
    """A neck where two shapes meet along less than the least width, or a jog
    whose inner corners come closer than it."""
    wide = min(a.x1, b.x1) - max(a.x0, b.x0)
    tall = min(a.y1, b.y1) - max(a.y0, b.y0)
    if wide <= 0 or tall <= 0:
        return max(wide, tall) < width
    if nested(a.x0, a.x1, b.x0, b.x1) or nested(a.y0, a.y1, b.y0, b.y1):
        return False
    return hypot(wide, tall) < width


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def spacing_table(grid):
    items = grid.items
    table = limits(grid.rules)
    spacing = Spacing()
    for a, item in enumerate(items):
        if item.kind == "activ":
            continue
        box = item.bbox()
        for b in sorted(grid.near((box.x0 - REACH, box.y0 - REACH, box.x1 + REACH, box.y1 + REACH))):
            if b <= a:
                continue
            flags = relate(table, item, items[b])
            if "bar" in flags:
                spacing.barred.update(index for index in (a, b) if not items[index].fixed)
            for flag in ("touch", "close", "bad", "clash"):
                if flag in flags:
                    getattr(spacing, flag).add((a, b))

    # Activ, which the grid does not index, bars a free item only; there are
    # few pieces, and the ties sit under every column.
    activ = [index for index, item in enumerate(items) if item.kind == "activ"]
    for index, item in enumerate(items):
        if item.fixed:
            continue
        if any("bar" in relate(table, item, items[other]) for other in activ):
            spacing.barred.add(index)

    spacing.adjacent = {}
    for a, b in spacing.touch:
        spacing.adjacent.setdefault(a, set()).add(b)
        spacing.adjacent.setdefault(b, set()).add(a)
    for pair in sorted(spacing.close | spacing.bad):
        spacing.fills[pair] = fill_options(grid, spacing, table, *pair)
    return spacing


# -----------------------------------------------------------------------------
# Fills
# -----------------------------------------------------------------------------

def span(item, line):
    orientation, layer, _ = line
    boxes = [box for shape_layer, box in item.shapes if shape_layer == layer]
    if orientation == "h":
        return min(box.x0 for box in boxes), max(box.x1 for box in boxes)
    return min(box.y0 for box in boxes), max(box.y1 for box in boxes)


def run(grid, a, b, line):
    """Items on a line that close the gap between a and b, or None."""
    items = grid.items
    span_a, span_b = span(items[a], line), span(items[b], line)
    low, high = min(span_a[1], span_b[1]), max(span_a[0], span_b[0])
    if high <= low:
        return []
    chain = [index for index in grid.lines.get(line, ()) if items[index].kind in PLAIN
             and index not in (a, b) and span(items[index], line)[0] < high and span(items[index], line)[1] > low]
    reach = low
    for start, end in sorted(span(items[index], line) for index in chain):
        if start > reach:
            break
        reach = max(reach, end)
    return chain if reach >= high else None


def fill_options(grid, spacing, table, a, b):
    """Sets of items, any one of which, used whole, fills the gap between a
    and b. An empty set means that a fixed shape fills it already."""
    items = grid.items
    first, second = items[a], items[b]
    options = []

    # straight run on a shared line
    for line in first.lines:
        if line in second.lines:
            chain = run(grid, a, b, line)
            if chain:
                options.append(set(chain))

    # an L through a corner node
    if first.point and second.point and first.point[0] != second.point[0] and first.point[1] != second.point[1]:
        for layer in (METAL, POLY):
            kind = "metal" if layer == METAL else "poly"
            for corner in ((first.point[0], second.point[1]), (second.point[0], first.point[1])):
                node = grid.nodes.get((kind, corner))
                if node is None:
                    continue
                legs = []
                for end in (a, b):
                    line = ("h", layer, corner[1]) if items[end].point[1] == corner[1] else ("v", layer, corner[0])
                    if line not in items[end].lines:
                        legs = None
                        break
                    legs.append(run(grid, end, node, line))
                if legs and all(leg is not None for leg in legs):
                    options.append({node, *legs[0], *legs[1]})

    # A run or an L fits the lattice's own widths; beside a wider pad or pin
    # it may leave a notch, so there the merged shapes are measured.
    if first.kind not in PLAIN or second.kind not in PLAIN:
        options = [option for option in options if merged_clean(grid, table, a, b, option)]

    # A shape touching both fills a neck or jog when it meets each cleanly.
    holes = gaps(table, first, second)
    if not holes:
        for c in sorted(spacing.neighbours(a) & spacing.neighbours(b)):
            if tuple(sorted((a, c))) in spacing.bad or tuple(sorted((b, c))) in spacing.bad:
                continue
            if items[c].fixed:
                return [set()]
            options.append({c})
        return options

    # Shapes apart on both axes also stand clean when others meet them at a
    # concave corner of the gap, which the deck does not measure as a space.
    options += corner_options(grid, a, b, holes)

    # A space is filled by one or two shapes that cover the gap between them.
    # A pair is measured exactly only when its two shares could add up.
    near = set()
    for layer, hole in holes:
        near |= {c for c in grid.near(hole) if c not in (a, b)
                 and any(shape_layer == layer and covered(hole, [box]) > 0 for shape_layer, box in items[c].shapes)}
    near = sorted(near)
    needed = [area(hole) for layer, hole in holes]
    boxes = {c: [[box for shape_layer, box in items[c].shapes if shape_layer == layer] for layer, hole in holes]
             for c in near}
    share = {c: [covered(hole, boxes[c][k]) for k, (layer, hole) in enumerate(holes)] for c in near}
    for c in near:
        if all(share[c][k] >= needed[k] for k in range(len(holes))):
            if items[c].fixed:
                return [set()]
            options.append({c})
    alone = {c for option in options for c in option if len(option) == 1}
    rest = [c for c in near if c not in alone]
    clipped = {c: [clip(hole, boxes[c][k]) for k, (layer, hole) in enumerate(holes)] for c in rest}
    for count, c in enumerate(rest):
        for d in rest[count + 1:]:
            if not pair_covers(holes, needed, share, clipped, boxes, c, d):
                continue
            if items[c].fixed and items[d].fixed:
                return [set()]
            options.append({c, d})
    return options


def merged_clean(grid, table, a, b, option):
    """Whether a, b and the items of an option, merged, keep their layer's
    spacing in the gap between a and b."""
    items = grid.items
    for layer in (METAL, POLY):
        ends = [[box for shape_layer, box in items[i].shapes if shape_layer == layer] for i in (a, b)]
        if not ends[0] or not ends[1]:
            continue
        region = db.Region()
        for i in (a, b, *option):
            for shape_layer, box in items[i].shapes:
                if shape_layer == layer:
                    region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        space = table["space"][layer]
        x0, y0, x1, y1 = between(ends[0][0], ends[1][0])
        near = db.Box(min(x0, x1) - space, min(y0, y1) - space, max(x0, x1) + space, max(y0, y1) + space)
        for pair in region.space_check(space, False, db.Metrics.Euclidian).each():
            if pair.bbox().overlaps(near) or near.contains(pair.bbox().center()):
                return False
    return True


def corner_options(grid, a, b, holes):
    """Sets of one or two items that join a and b round a corner of the gap
    between them, where the two stand apart on both axes."""
    items = grid.items
    if len(holes) != 1:
        return []
    layer = holes[0][0]
    first = [box for shape_layer, box in items[a].shapes if shape_layer == layer]
    second = [box for shape_layer, box in items[b].shapes if shape_layer == layer]
    if len(first) != 1 or len(second) != 1:
        return []
    options = []
    for strips in corner_strips(first[0], second[0]):
        covering = []
        for strip in strips:
            covering.append({c for c in grid.near(strip) if c not in (a, b)
                             and any(shape_layer == layer and covered(strip, [box]) >= area(strip)
                                     for shape_layer, box in items[c].shapes)})
        for c in sorted(covering[0] & covering[1]):
            options.append({c})
        for c in sorted(covering[0] - covering[1]):
            for d in sorted(covering[1] - covering[0]):
                options.append({c, d})
    return options


def corner_strips(first, second):
    """For each free corner of the gap between two boxes apart on both axes,
    the two strips one unit wide that shapes must cover to turn round it:
    one along the box whose side faces across the corner, one along the
    other box's side."""
    if first.distance(second) == 0:
        return []
    x0, y0, x1, y1 = between(first, second)
    if not (first.x1 <= x0 or second.x1 <= x0) or not (first.y1 <= y0 or second.y1 <= y0):
        return []
    found = []
    for side, end in ((first, second), (second, first)):
        left = side.x1 <= x0
        below = end.y1 <= y0
        across = (x0 - 1, x0) if left else (x1, x1 + 1)
        upright = (y0 - 1, y1) if below else (y0, y1 + 1)
        level = (y0 - 1, y0) if below else (y1, y1 + 1)
        along = (x0 - 1, x1) if left else (x0, x1 + 1)
        found.append(((across[0], upright[0], across[1], upright[1]),
                      (along[0], level[0], along[1], level[1])))
    return found


def clip(hole, boxes):
    """The part of a gap that a single box covers, or None for several boxes."""
    if len(boxes) != 1:
        return None
    x0, y0, x1, y1 = hole
    x1, y1 = max(x1, x0 + 1), max(y1, y0 + 1)
    box = boxes[0]
    return max(x0, box.x0), max(y0, box.y0), min(x1, box.x1), min(y1, box.y1)


def common(first, second):
    """Area that two clipped parts share; a part's area is what it shares
    with itself."""
    wide = min(first[2], second[2]) - max(first[0], second[0])
    tall = min(first[3], second[3]) - max(first[1], second[1])
    return wide * tall if wide > 0 and tall > 0 else 0


def pair_covers(holes, needed, share, clipped, boxes, c, d):
    """Whether items c and d together cover every gap: their shares less
    the part that both cover."""
    for k, (layer, hole) in enumerate(holes):
        if share[c][k] + share[d][k] < needed[k]:
            return False
    for k, (layer, hole) in enumerate(holes):
        first, second = clipped[c][k], clipped[d][k]
        if first is None or second is None:
            total = covered(hole, boxes[c][k] + boxes[d][k])
        else:
            total = share[c][k] + share[d][k] - common(first, second)
        if total < needed[k]:
            return False
    return True


def gaps(table, first, second):
    """Gaps between shapes of a pair that stand closer than their spacing.
    Shapes that touch leave no gap, since a neck or jog is filled by a shape
    that meets both cleanly."""
    found = []
    for layer_a, box_a in first.shapes:
        for layer_b, box_b in second.shapes:
            if layer_a != layer_b or layer_a in (ACTIV, CUT):
                continue
            distance = box_a.distance(box_b)
            if 0 < distance < table["space"][layer_a]:
                found.append((layer_a, between(box_a, box_b)))
    return found


def between(a, b):
    def side(low_a, high_a, low_b, high_b):
        if high_a < low_b:
            return high_a, low_b
        if high_b < low_a:
            return high_b, low_a
        return max(low_a, low_b), min(high_a, high_b)
    x0, x1 = side(a.x0, a.x1, b.x0, b.x1)
    y0, y1 = side(a.y0, a.y1, b.y0, b.y1)
    return x0, y0, x1, y1


def area(hole):
    x0, y0, x1, y1 = hole
    return max(1, (x1 - x0)) * max(1, (y1 - y0))


def covered(hole, boxes):
    """Area of a gap that one or two boxes cover. A gap of no width along one
    side counts as one unit across, so that a box touching it covers it."""
    parts = [clip(hole, [box]) for box in boxes]
    total = sum(common(part, part) for part in parts)
    if len(parts) == 2:
        total -= common(*parts)
    return total
