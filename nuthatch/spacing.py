# =============================================================================
# nuthatch/spacing.py    spacing table of routing grid items
# =============================================================================
#
# The table is built in bulk: every item's box on each layer is a row of an
# array, candidate pairs come from one join of boxes over a bucket grid, and
# the flags, gaps, shares and covering pairs of all pairs are computed as
# arrays. Only the choices that depend on a pair's own lines and corners are
# made one pair at a time.

import gc
from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from nuthatch.geometry import Box
from nuthatch.graph import ACTIV, CUT, METAL, POLY, line_index

LAYERS = (METAL, POLY, CUT, ACTIV)
PLAIN  = ("metal", "poly", "wire", "pwire", "reach")
FLAGS  = ("bar", "touch", "bad", "close", "clash")

# Side of a bucket of the join, and the most rows that one step of a bulk
# comparison holds.
BUCKET = 200
CHUNK  = 1 << 21

GAP_LAYERS = (METAL, POLY)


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
    adjacent: dict = field(default_factory=dict)

    def neighbours(self, index):
        return self.adjacent.get(index, set())


def limits(rules):
    return {"space": {METAL: rules.nm("M1.b"), POLY: rules.nm("Gat.b"), CUT: rules.nm("Cnt.b")},
            "width": {METAL: rules.nm("M1.a"), POLY: rules.nm("Gat.a")},
            "rail": rules.nm("M1.e"), "gate_d": rules.nm("Gat.d"), "cut_e": rules.nm("Cnt.e")}


def farthest(table):
    """Farthest apart that two shapes meet a rule of the table."""
    return max(*table["space"].values(), table["rail"], table["gate_d"], table["cut_e"])


# -----------------------------------------------------------------------------
# Boxes as arrays
# -----------------------------------------------------------------------------

class Shapes:
    """Each item's box on each layer as a row x0, y0, x1, y1; an item has at
    most one box a layer."""

    def __init__(self, items):
        count = len(items)
        self.box = {layer: np.zeros((count, 4), np.int64) for layer in LAYERS}
        self.has = {layer: np.zeros(count, bool) for layer in LAYERS}
        for index, item in enumerate(items):
            for layer, box in item.shapes:
                if self.has[layer][index]:
                    raise ValueError(f"item {item.name} has two shapes on {layer}")
                self.box[layer][index] = box.x0, box.y0, box.x1, box.y1
                self.has[layer][index] = True
        kinds = [item.kind for item in items]
        self.fixed = np.array([item.fixed for item in items], bool)
        self.activ = np.array([kind == "activ" for kind in kinds], bool)
        self.rail = np.array([kind == "rail" for kind in kinds], bool)
        self.cut = np.array([kind == "cut" for kind in kinds], bool)
        self.bbox = np.array([[box.x0, box.y0, box.x1, box.y1] for box in (item.bbox() for item in items)],
                             np.int64).reshape(count, 4)


def bucket_rows(boxes, bucket):
    """Each box once for every bucket that it meets: rows into boxes, and
    each bucket's column and row."""
    low, high = boxes[:, :2] // bucket, boxes[:, 2:] // bucket
    wide, tall = high[:, 0] - low[:, 0] + 1, high[:, 1] - low[:, 1] + 1
    count = wide * tall
    rows = np.repeat(np.arange(len(boxes)), count)
    step = np.arange(count.sum()) - np.repeat(np.cumsum(count) - count, count)
    return rows, low[rows, 0] + step % wide[rows], low[rows, 1] + step // wide[rows]


def meeting(queries, boxes, bucket=BUCKET):
    """Pairs of a query box and a box that meet, edges and corners included,
    as rows into each, once a pair, in no particular order. A pair is taken
    only in the first bucket that both boxes meet."""
    empty = np.zeros(0, np.int64)
    if not len(queries) or not len(boxes):
        return empty, empty
    box_rows, box_x, box_y = bucket_rows(boxes, bucket)
    box_keys = (box_x << 32) + box_y
    order = np.argsort(box_keys, kind="stable")
    box_rows, box_keys = box_rows[order], box_keys[order]
    query_rows, query_x, query_y = bucket_rows(queries, bucket)
    query_keys = (query_x << 32) + query_y
    first = np.searchsorted(box_keys, query_keys, "left")
    count = np.searchsorted(box_keys, query_keys, "right") - first
    low_queries, low_boxes = queries[:, :2] // bucket, boxes[:, :2] // bucket
    found_queries, found_boxes = [], []
    bounds = np.concatenate(([0], np.cumsum(count)))
    start = 0
    while start < len(query_rows):
        stop = min(len(query_rows), max(start + 1, int(np.searchsorted(bounds, bounds[start] + CHUNK, "right")) - 1))
        part = count[start:stop]
        at = np.repeat(np.arange(start, stop), part)
        step = np.arange(part.sum()) - np.repeat(np.cumsum(part) - part, part)
        query, box = query_rows[at], box_rows[np.repeat(first[start:stop], part) + step]
        q, b = queries[query], boxes[box]
        keep = (b[:, 0] <= q[:, 2]) & (q[:, 0] <= b[:, 2]) & (b[:, 1] <= q[:, 3]) & (q[:, 1] <= b[:, 3])
        keep &= query_x[at] == np.maximum(low_queries[query, 0], low_boxes[box, 0])
        keep &= query_y[at] == np.maximum(low_queries[query, 1], low_boxes[box, 1])
        found_queries.append(query[keep])
        found_boxes.append(box[keep])
        start = stop
    return np.concatenate(found_queries), np.concatenate(found_boxes)


def distance2(a, b):
    """Squared distance between rows of boxes, 0 where they meet."""
    dx = np.maximum(np.maximum(b[:, 0] - a[:, 2], a[:, 0] - b[:, 2]), 0)
    dy = np.maximum(np.maximum(b[:, 1] - a[:, 3], a[:, 1] - b[:, 3]), 0)
    return dx * dx + dy * dy


def overlap(a, b):
    """Area that rows of boxes share; boxes given inside out share none."""
    wide = np.minimum(a[:, 2], b[:, 2]) - np.maximum(a[:, 0], b[:, 0])
    tall = np.minimum(a[:, 3], b[:, 3]) - np.maximum(a[:, 1], b[:, 1])
    return np.maximum(wide, 0) * np.maximum(tall, 0)


def intersection(a, b):
    """Rows of the boxes' common parts, inside out where they share none."""
    return np.concatenate((np.maximum(a[:, :2], b[:, :2]), np.minimum(a[:, 2:], b[:, 2:])), axis=1)


# -----------------------------------------------------------------------------
# Flags
# -----------------------------------------------------------------------------

def nested(low_a, high_a, low_b, high_b):
    return ((low_b <= low_a) & (high_a <= high_b)) | ((low_a <= low_b) & (high_b <= high_a))


def bad_touch(a, b, width):
    """A neck where two shapes meet along less than the least width, or a jog
    whose inner corners come closer than it, for rows of touching boxes."""
    wide = np.minimum(a[:, 2], b[:, 2]) - np.maximum(a[:, 0], b[:, 0])
    tall = np.minimum(a[:, 3], b[:, 3]) - np.maximum(a[:, 1], b[:, 1])
    apart = (wide <= 0) | (tall <= 0)
    along = np.maximum(wide, tall) < width
    inside = nested(a[:, 0], a[:, 2], b[:, 0], b[:, 2]) | nested(a[:, 1], a[:, 3], b[:, 1], b[:, 3])
    jog = ~inside & (wide * wide + tall * tall < width * width)
    return np.where(apart, along, jog)


def pair_flags(table, shapes, first, second):
    """Flags of pairs of items given as two arrays of indices: bar, touch,
    bad, close and clash, each an array of booleans. A pair of fixed items
    carries none."""
    flags = {flag: np.zeros(len(first), bool) for flag in FLAGS}
    loose = ~(shapes.fixed[first] & shapes.fixed[second])
    box, has = shapes.box, shapes.has
    for layer in (METAL, POLY):
        on = loose & has[layer][first] & has[layer][second]
        a, b = box[layer][first], box[layer][second]
        apart = distance2(a, b)
        space = np.full(len(first), table["space"][layer], np.int64)
        if layer == METAL:
            space[shapes.rail[first] | shapes.rail[second]] = table["rail"]
        touch = on & (apart == 0)
        flags["touch"] |= touch
        flags["bad"] |= touch & bad_touch(a, b, table["width"][layer])
        flags["close"] |= on & (apart > 0) & (apart < space * space)
    on = loose & has[CUT][first] & has[CUT][second]
    flags["clash"] |= on & (distance2(box[CUT][first], box[CUT][second]) < table["space"][CUT] ** 2)
    for one, other in ((first, second), (second, first)):
        on = loose & has[POLY][one] & has[ACTIV][other]
        flags["bar"] |= on & (distance2(box[POLY][one], box[ACTIV][other]) < table["gate_d"] ** 2)
        on = loose & has[CUT][one] & has[ACTIV][other] & ~shapes.cut[one] & ~shapes.cut[other]
        flags["bar"] |= on & (distance2(box[CUT][one], box[ACTIV][other]) < table["cut_e"] ** 2)
    return flags


def relate(table, first, second):
    """Flags of one pair of items: bar, touch, bad, close, clash."""
    flags = pair_flags(table, Shapes([first, second]), np.array([0]), np.array([1]))
    return {flag for flag in FLAGS if flags[flag][0]}


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def spacing_table(grid):
    return table_of(grid.items, limits(grid.rules))


def table_of(items, table):
    """Spacing table of a grid's items under the limits of the table. The
    table holds millions of small sets, so the collector of reference cycles,
    which has none to find here, is held off while they are made."""
    collecting = gc.isenabled()
    gc.disable()
    try:
        return build_table(items, table)
    finally:
        if collecting:
            gc.enable()


def build_table(items, table):
    shapes = Shapes(items)
    spacing = Spacing()

    # Pairs of items other than Activ whose boxes come within the reach of a rule
    loose = np.flatnonzero(~shapes.activ)
    near = shapes.bbox[loose] + np.array([-1, -1, 1, 1]) * farthest(table)
    query, found = meeting(near, shapes.bbox[loose])
    first, second = loose[query], loose[found]
    keep = first < second
    first, second = first[keep], second[keep]
    flags = pair_flags(table, shapes, first, second)
    for flag in ("touch", "close", "bad", "clash"):
        chosen = flags[flag]
        setattr(spacing, flag, set(zip(first[chosen].tolist(), second[chosen].tolist())))

    # Activ, which is fixed, bars a free item only.
    free, activ = np.flatnonzero(~shapes.fixed), np.flatnonzero(shapes.activ)
    one, other = np.repeat(free, len(activ)), np.tile(activ, len(free))
    spacing.barred = set(one[pair_flags(table, shapes, one, other)["bar"]].tolist())

    for a, b in spacing.touch:
        spacing.adjacent.setdefault(a, set()).add(b)
        spacing.adjacent.setdefault(b, set()).add(a)
    spacing.fills = Fills(items, shapes, table, spacing).options()
    return spacing


# -----------------------------------------------------------------------------
# Fills
# -----------------------------------------------------------------------------

class Fills:
    """Sets of items, any one of which, used whole, fills the gap between the
    two items of a close or badly touching pair. An empty set means that a
    fixed shape fills it already.

    A pair's options come in this order: straight runs on a shared line and
    L's through a corner node; then, where the pair's shapes touch, each
    shape that meets both cleanly; where they leave gaps, shapes round a
    concave corner of a diagonal gap, each shape that covers every gap,
    and pairs of shapes that cover every gap together."""

    def __init__(self, items, shapes, table, spacing):
        self.items, self.shapes, self.table, self.spacing = items, shapes, table, spacing
        self.pairs = sorted(spacing.close | spacing.bad)
        self.lines, self.nodes = line_index(items)
        self.fixed = shapes.fixed.tolist()
        self.boxes = layer_boxes(items)

        # the plain items of each line by span, and the longest span
        self.on_line = {}
        for line, members in self.lines.items():
            spans = sorted((*self.span(index, line), index) for index in members if items[index].kind in PLAIN)
            longest = max((end - start for start, end, _ in spans), default=0)
            self.on_line[line] = ([start for start, _, _ in spans], spans, longest)

        # items that touch an item badly
        self.bad = {}
        for a, b in spacing.bad:
            self.bad.setdefault(a, set()).add(b)
            self.bad.setdefault(b, set()).add(a)

    def options(self):
        if not self.pairs:
            return {}
        self.gaps()
        near, singles = self.covering_singles()
        corners = self.corner_covers()
        fixed = self.fixed
        found = [self.lines_and_corners(a, b) for a, b in self.pairs]
        self.measure_merged(found)
        fills, rest = {}, {}
        for number, (a, b) in enumerate(self.pairs):
            options, merged = found[number]
            if merged:
                options = [option for option, key in zip(options, merged) if self.clean[key]]
            if not self.count[number]:
                fills[a, b] = self.touching(a, b, options)
                continue
            options += corners.get(number, [])
            whole = singles.get(number, [])
            if any(fixed[c] for c in whole):
                fills[a, b] = [set()]
                continue
            options += [{c} for c in whole]
            alone = {c for option in options if len(option) == 1 for c in option}
            rest[number] = [c for c in near.get(number, []) if c not in alone]
            fills[a, b] = options
        for number, pairs in self.covering_pairs(rest).items():
            a, b = self.pairs[number]
            if any(fixed[c] and fixed[d] for c, d in pairs):
                fills[a, b] = [set()]
            else:
                fills[a, b] += [{c, d} for c, d in pairs]
        return fills

    # -------------------------------------------------------------------------
    # Runs and L's
    # -------------------------------------------------------------------------

    def run(self, a, b, line):
        """Items on a line that close the gap between a and b, an empty list
        where the two overlap along it, or None."""
        span_a, span_b = self.span(a, line), self.span(b, line)
        low, high = min(span_a[1], span_b[1]), max(span_a[0], span_b[0])
        if high <= low:
            return []
        starts, spans, longest = self.on_line.get(line, ((), (), 0))
        chain = [entry for entry in spans[bisect_right(starts, low - longest):bisect_left(starts, high)]
                 if entry[1] > low and entry[2] != a and entry[2] != b]
        reach = low
        for start, end, _ in chain:
            if start > reach:
                break
            reach = max(reach, end)
        return [index for _, _, index in chain] if reach >= high else None

    def span(self, index, line):
        orientation, layer, _ = line
        x0, y0, x1, y1 = self.boxes[layer][index]
        return (x0, x1) if orientation == "h" else (y0, y1)

    def lines_and_corners(self, a, b):
        """Straight runs on each line that the pair shares, then L's through
        a corner node on Metal1 and on poly. A run or an L fits the lattice's
        own widths; beside a wider pad or pin it may leave a notch, so there
        the merged shapes are measured: the options, and the key of each
        one's measurement, or None where none is needed."""
        items = self.items
        first, second = items[a], items[b]
        options = []
        for line in first.lines:
            if line in second.lines:
                chain = self.run(a, b, line)
                if chain:
                    options.append(set(chain))
        if first.point and second.point and first.point[0] != second.point[0] \
                and first.point[1] != second.point[1]:
            for layer in (METAL, POLY):
                kind = "metal" if layer == METAL else "poly"
                for corner in ((first.point[0], second.point[1]), (second.point[0], first.point[1])):
                    node = self.nodes.get((kind, corner))
                    if node is None:
                        continue
                    legs = []
                    for end in (a, b):
                        line = ("h", layer, corner[1]) if items[end].point[1] == corner[1] \
                            else ("v", layer, corner[0])
                        if line not in items[end].lines:
                            legs = None
                            break
                        legs.append(self.run(end, node, line))
                    if legs and all(leg is not None for leg in legs):
                        options.append({node, *legs[0], *legs[1]})
        if not options or (first.kind in PLAIN and second.kind in PLAIN):
            return options, None
        return options, [merged_key(self.boxes, a, b, option) for option in options]

    def measure_merged(self, found):
        """Whether each option that needs it, merged with its pair, keeps
        the spacing in the pair's gap; a measurement that moves with its
        shapes is made once."""
        cases = {}
        for options, merged in found:
            for key in merged or ():
                cases.setdefault(key, None)
        self.clean = merged_clean_all(self.table, list(cases))

    def touching(self, a, b, options):
        """A pair whose shapes touch: a shape touching both fills its neck or
        jog when it meets each cleanly."""
        common = self.spacing.neighbours(a) & self.spacing.neighbours(b)
        common -= self.bad.get(a, set())
        common -= self.bad.get(b, set())
        if any(self.fixed[c] for c in common):
            return [set()]
        return options + [{c} for c in sorted(common)]

    # -------------------------------------------------------------------------
    # Gaps and the shapes that cover them
    # -------------------------------------------------------------------------

    def gaps(self):
        """Each pair's gaps, at most two: where its shapes on Metal1 or on
        poly stand closer than their spacing without touching, the box
        between them, one unit across where it has no width, and the area
        that fills must cover."""
        box, has = self.shapes.box, self.shapes.has
        pairs = np.array(self.pairs, np.int64)
        count = len(pairs)
        self.first, self.second = pairs[:, 0], pairs[:, 1]
        self.hole = np.zeros((2, count, 4), np.int64)
        self.needed = np.zeros((2, count), np.int64)
        self.layer = np.full((2, count), -1, np.int64)
        self.count = np.zeros(count, np.int64)
        for code, layer in enumerate(GAP_LAYERS):
            a, b = box[layer][self.first], box[layer][self.second]
            apart = distance2(a, b)
            space = self.table["space"][layer]
            chosen = np.flatnonzero(has[layer][self.first] & has[layer][self.second]
                                    & (apart > 0) & (apart < space * space))
            hole = between(a[chosen], b[chosen])
            hole[:, 2] = np.maximum(hole[:, 2], hole[:, 0] + 1)
            hole[:, 3] = np.maximum(hole[:, 3], hole[:, 1] + 1)
            slot = self.count[chosen]
            self.hole[slot, chosen] = hole
            self.needed[slot, chosen] = (hole[:, 2] - hole[:, 0]) * (hole[:, 3] - hole[:, 1])
            self.layer[slot, chosen] = code
            self.count[chosen] += 1
        self.count = self.count.tolist()

    def covering_singles(self):
        """For each pair with gaps, the other items whose box on a gap's
        layer covers part of it (the near items), and those that cover every
        gap whole, both sorted."""
        box, has = self.shapes.box, self.shapes.has
        stride = len(self.items)
        found_near, found_whole = [], []
        for code, layer in enumerate(GAP_LAYERS):
            slot, number = np.nonzero(self.layer == code)
            members = np.flatnonzero(has[layer])
            query, found = meeting(self.hole[slot, number], box[layer][members])
            slot, number, c = slot[query], number[query], members[found]
            share = overlap(self.hole[slot, number], box[layer][c])
            keep = (share > 0) & (c != self.first[number]) & (c != self.second[number])
            found_near.append(number[keep] * stride + c[keep])
            whole = keep & (share >= self.needed[slot, number])
            found_whole.append(number[whole] * stride + c[whole])
        near = grouped(distinct(np.concatenate(found_near)), stride)
        keys = np.sort(np.concatenate(found_whole))
        times = np.ones(len(keys), np.int64)
        times[1:] += keys[1:] == keys[:-1]
        keys = keys[times == np.array(self.count, np.int64)[keys // stride]]
        return near, grouped(keys, stride)

    def corner_covers(self):
        """Options round the concave corners of a pair's one diagonal gap: for
        each corner, each item that covers both of its strips, then each pair
        of items that cover one strip each, the first on the strip across
        the corner."""
        box, has = self.shapes.box, self.shapes.has
        single = np.flatnonzero(np.array(self.count) == 1)
        covers = {}
        for code, layer in enumerate(GAP_LAYERS):
            number = single[self.layer[0, single] == code]
            strips, corner, number = corner_strip_rows(box[layer][self.first[number]],
                                                       box[layer][self.second[number]], number)
            members = np.flatnonzero(has[layer])
            query, found = meeting(strips.reshape(-1, 4), box[layer][members])
            c = members[found]
            strip = strips.reshape(-1, 4)[query]
            whole = overlap(strip, box[layer][c]) >= (strip[:, 2] - strip[:, 0]) * (strip[:, 3] - strip[:, 1])
            row, side = query // 2, query % 2
            whole &= (c != self.first[number[row]]) & (c != self.second[number[row]])
            for key, item in zip(zip(number[row[whole]].tolist(), corner[row[whole]].tolist(),
                                     side[whole].tolist()), c[whole].tolist()):
                covers.setdefault(key, set()).add(item)
        options = {}
        for number, corner, side in sorted(covers):
            if side or (number, corner, 1) not in covers:
                continue
            one, two = covers[number, corner, 0], covers[number, corner, 1]
            found = options.setdefault(number, [])
            found += [{c} for c in sorted(one & two)]
            found += [{c, d} for c in sorted(one - two) for d in sorted(two - one)]
        return {number: found for number, found in options.items() if found}

    def covering_pairs(self, rest):
        """For each pair, the pairs of its other near items, in order, that
        cover every gap whole together: the area that each covers less the
        area that both cover is the gap's."""
        numbers = [number for number in sorted(rest) if len(rest[number]) >= 2]
        if not numbers:
            return {}
        box, has = self.shapes.box, self.shapes.has
        sizes = np.array([len(rest[number]) for number in numbers], np.int64)
        starts = np.cumsum(sizes) - sizes
        owner = np.repeat(np.array(numbers, np.int64), sizes)
        member = np.array([c for number in numbers for c in rest[number]], np.int64)

        # each near item's part of each of its pair's gaps; none where it has
        # no shape on the gap's layer
        clip = np.zeros((2, len(member), 4), np.int64)
        for slot in (0, 1):
            for code, layer in enumerate(GAP_LAYERS):
                rows = np.flatnonzero((self.layer[slot, owner] == code) & has[layer][member])
                clip[slot, rows] = intersection(box[layer][member[rows]], self.hole[slot, owner[rows]])
        share = np.stack([overlap(clip[slot], clip[slot]) for slot in (0, 1)])
        needed = self.needed[:, owner]

        firsts, seconds = [], []
        for size in np.unique(sizes).tolist():
            groups = np.flatnonzero(sizes == size)
            first, second = np.triu_indices(size, 1)
            step = max(1, CHUNK // len(first))
            for begin in range(0, len(groups), step):
                base = starts[groups[begin:begin + step]][:, None]
                c, d = (base + first).ravel(), (base + second).ravel()
                for slot in (0, 1):
                    keep = share[slot, c] + share[slot, d] >= needed[slot, c]
                    c, d = c[keep], d[keep]
                covers = np.ones(len(c), bool)
                for slot in (0, 1):
                    union = share[slot, c] + share[slot, d] - overlap(clip[slot, c], clip[slot, d])
                    covers &= union >= needed[slot, c]
                firsts.append(c[covers])
                seconds.append(d[covers])
        c, d = np.concatenate(firsts), np.concatenate(seconds)
        order = np.argsort(owner[c], kind="stable")
        c, d = c[order], d[order]
        keys = owner[c]
        bounds = np.flatnonzero(np.diff(keys)) + 1
        firsts, seconds = member[c].tolist(), member[d].tolist()
        found = {}
        for begin, end in zip([0, *bounds.tolist()], [*bounds.tolist(), len(keys)]):
            if begin < end:
                found[int(keys[begin])] = list(zip(firsts[begin:end], seconds[begin:end]))
        return found


def distinct(keys):
    """Keys sorted, each once."""
    keys = np.sort(keys)
    return keys[np.concatenate(([True], keys[1:] != keys[:-1]))] if len(keys) else keys


def grouped(keys, stride):
    """Sorted keys number * stride + item as each number's list of items."""
    numbers, items = keys // stride, (keys % stride).tolist()
    bounds = np.flatnonzero(np.diff(numbers)) + 1
    starts, ends = [0, *bounds.tolist()], [*bounds.tolist(), len(items)]
    return {int(numbers[start]): items[start:end] for start, end in zip(starts, ends) if start < end}


def between(a, b):
    """Rows of the boxes between rows of boxes: the gap on an axis where they
    stand apart, their common span where they overlap."""
    found = np.zeros((len(a), 4), np.int64)
    for low, high in ((0, 2), (1, 3)):
        before, after = a[:, high] < b[:, low], b[:, high] < a[:, low]
        found[:, low] = np.where(before, a[:, high], np.where(after, b[:, high], np.maximum(a[:, low], b[:, low])))
        found[:, high] = np.where(before, b[:, low], np.where(after, a[:, low], np.minimum(a[:, high], b[:, high])))
    return found


def corner_strip_rows(first, second, numbers):
    """The strips of corner_strips for rows of pairs of boxes: an array of
    two corners of two strips of x0, y0, x1, y1 for each pair that has
    them, with its corner numbers and its entry of numbers, both repeated
    for the two corners."""
    hole = between(first, second)
    x0, y0, x1, y1 = hole.T
    apart = distance2(first, second) > 0
    apart &= ((first[:, 2] <= x0) | (second[:, 2] <= x0)) & ((first[:, 3] <= y0) | (second[:, 3] <= y0))
    rows = np.flatnonzero(apart)
    first, second, x0, y0, x1, y1 = first[rows], second[rows], x0[rows], y0[rows], x1[rows], y1[rows]
    strips = np.zeros((len(rows), 2, 2, 4), np.int64)
    for corner, (side, end) in enumerate(((first, second), (second, first))):
        left, below = side[:, 2] <= x0, end[:, 3] <= y0
        strips[:, corner, 0] = np.stack((np.where(left, x0 - 1, x1), np.where(below, y0 - 1, y0),
                                         np.where(left, x0, x1 + 1), np.where(below, y1, y1 + 1)), axis=1)
        strips[:, corner, 1] = np.stack((np.where(left, x0 - 1, x0), np.where(below, y0 - 1, y1),
                                         np.where(left, x1, x1 + 1), np.where(below, y0, y1 + 1)), axis=1)
    return strips.reshape(-1, 2, 4), np.tile([0, 1], len(rows)), np.repeat(numbers[rows], 2)


def corner_strips(first, second):
    """For each free corner of the gap between two boxes apart on both axes,
    the two strips one unit wide that shapes must cover to turn round it:
    one along the box whose side faces across the corner, one along the
    other box's side."""
    strips, _, _ = corner_strip_rows(np.array([corners(first)], np.int64), np.array([corners(second)], np.int64),
                                     np.zeros(1, np.int64))
    return [tuple(tuple(strip) for strip in pair) for pair in strips.tolist()]


def corners(box):
    return box.x0, box.y0, box.x1, box.y1


# -----------------------------------------------------------------------------
# Merged shapes
# -----------------------------------------------------------------------------

def merged_key(boxes, a, b, option):
    """What the measurement of an option merged with its pair depends on:
    for each layer that both of the pair have, the boxes of a, of b and of
    the option, moved so that a's box starts at the origin. Boxes holds
    each layer's box of each item as x0, y0, x1, y1, or None."""
    key = []
    for layer in GAP_LAYERS:
        on = boxes[layer]
        first, second = on[a], on[b]
        if first is None or second is None:
            continue
        x, y = first[0], first[1]
        others = sorted(on[i] for i in option if on[i] is not None)
        key.append((layer, tuple((x0 - x, y0 - y, x1 - x, y1 - y) for x0, y0, x1, y1 in (first, second, *others))))
    return tuple(key)


def layer_boxes(items):
    """Each layer's box of each item as x0, y0, x1, y1, or None."""
    found = {layer: [None] * len(items) for layer in GAP_LAYERS}
    for index, item in enumerate(items):
        for layer, box in item.shapes:
            if layer in found:
                found[layer][index] = corners(box)
    return found


def merged_clean(items, table, a, b, option):
    """Whether a, b and the items of an option, merged, keep their layer's
    spacing in the gap between a and b."""
    key = merged_key(layer_boxes(items), a, b, option)
    return merged_clean_all(table, [key])[key]


def merged_clean_all(table, keys):
    """merged_clean of many cases, each given by its merged_key: the boxes
    of each layer merged and checked for their spacing near the gap between
    the first two. A layer's boxes recur in many cases and are checked once.
    A check of all cases in one region takes no less time than one a case."""
    checked = {}
    clean = {}
    for key in keys:
        for case in key:
            if case not in checked:
                checked[case] = layer_clean(table["space"][case[0]], case[1])
        clean[key] = all(checked[case] for case in key)
    return clean


def layer_clean(space, boxes):
    """Whether boxes, merged, keep the space near the gap between the first
    two."""
    region = db.Region()
    for x0, y0, x1, y1 in boxes:
        region.insert(db.Box(x0, y0, x1, y1))
    x0, y0, x1, y1 = between_boxes(Box(*boxes[0]), Box(*boxes[1]))
    near = db.Box(min(x0, x1) - space, min(y0, y1) - space, max(x0, x1) + space, max(y0, y1) + space)
    for pair in region.space_check(space, False, db.Metrics.Euclidian).each():
        if pair.bbox().overlaps(near) or near.contains(pair.bbox().center()):
            return False
    return True


def between_boxes(a, b):
    """The box between two boxes, as between does for rows."""
    def side(low_a, high_a, low_b, high_b):
        if high_a < low_b:
            return high_a, low_b
        if high_b < low_a:
            return high_b, low_a
        return max(low_a, low_b), min(high_a, high_b)
    x0, x1 = side(a.x0, a.x1, b.x0, b.x1)
    y0, y1 = side(a.y0, a.y1, b.y0, b.y1)
    return x0, y0, x1, y1
