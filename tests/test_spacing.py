# =============================================================================
# tests/test_spacing.py    the spacing table against committed tables
# =============================================================================

import json
import lzma
import random

import numpy as np
import pytest

from nuthatch import ROOT
from nuthatch.geometry import Box
from nuthatch.graph import Item
from nuthatch.rules import load_rules
from nuthatch.spacing import farthest, limits, meeting, table_of

CASES  = ROOT / "tests" / "cases" / "spacing"
HEADER = "Written by tests/cases/spacing/make_tables.py"
TABLE  = limits(load_rules())


def load_case(path):
    """Items and table of a file that tests/cases/spacing/make_tables.py wrote."""
    header, _, body = lzma.decompress(path.read_bytes()).decode().partition("\n")
    if not header.startswith(HEADER):
        raise ValueError(f"{path}: first line does not say how the table was made")
    record = json.loads(body)
    items = [Item(entry["name"], entry["kind"], [(layer, Box(*box)) for layer, *box in entry["shapes"]],
                  net=entry["net"], point=tuple(entry["point"]) if entry["point"] else None,
                  lines=tuple(tuple(line) for line in entry["lines"]))
             for entry in record["items"]]
    return items, record["table"]


def differences(spacing, expected):
    """Each way in which a table differs from a committed one, pair by pair."""
    found = []
    for flag in ("touch", "close", "bad", "clash"):
        got, want = {tuple(pair) for pair in getattr(spacing, flag)}, {tuple(pair) for pair in expected[flag]}
        found += [f"{flag} {pair} not expected" for pair in sorted(got - want)]
        found += [f"{flag} {pair} missing" for pair in sorted(want - got)]
    if sorted(spacing.barred) != expected["barred"]:
        found.append(f"barred {sorted(spacing.barred)} against {expected['barred']}")
    got = [(a, b) for a, b in spacing.fills]
    want = [(a, b) for a, b, _ in expected["fills"]]
    if got != want:
        found.append(f"fills of {len(got)} pairs in their order against {len(want)}")
    for a, b, options in expected["fills"]:
        mine = [sorted(option) for option in spacing.fills.get((a, b), [])]
        if mine != options:
            found.append(f"fills of {(a, b)}: {mine} against {options}")
    return found


@pytest.mark.parametrize("cell", ["nq_tinv_1", "nq_mux2i_1", "nq_tbufq_2", "nq_nand2_probe"])
def test_table_equals_committed(cell):
    items, expected = load_case(CASES / f"{cell}.json.xz")
    assert differences(table_of(items, TABLE), expected)[:10] == []


def test_changed_table_found(tmp_path):
    items, expected = load_case(CASES / "nq_nand2_probe.json.xz")
    spacing = table_of(items, TABLE)
    pair = next(pair for pair, options in spacing.fills.items() if len(options) > 1)
    spacing.fills[pair] = spacing.fills[pair][::-1]
    spacing.close.discard(min(spacing.close))
    found = differences(spacing, expected)
    assert any(line.startswith("close") for line in found)
    assert any(line.startswith(f"fills of {pair}") for line in found)


def test_case_without_its_header_refused(tmp_path):
    path = tmp_path / "garbled.json.xz"
    path.write_bytes(lzma.compress(b"some table\n{}"))
    with pytest.raises(ValueError, match="first line"):
        load_case(path)


def test_missing_case_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_case(tmp_path / "nokit.json.xz")


# -----------------------------------------------------------------------------
# The join of boxes
# -----------------------------------------------------------------------------

def brute(queries, boxes):
    return {(q, b) for q, (qx0, qy0, qx1, qy1) in enumerate(queries) for b, (x0, y0, x1, y1) in enumerate(boxes)
            if x0 <= qx1 and qx0 <= x1 and y0 <= qy1 and qy0 <= y1}


@pytest.mark.parametrize("seed", [1, 2])
def test_join_finds_every_meeting_pair_once(seed):
    generator = random.Random(seed)

    def boxes(count, longest):
        found = []
        for _ in range(count):
            x, y = generator.randrange(-1000, 3000), generator.randrange(-500, 2000)
            found.append((x, y, x + generator.randrange(0, longest), y + generator.randrange(0, longest)))
        return np.array(found, np.int64)
    queries, targets = boxes(300, 500), boxes(400, 2500)
    query, target = meeting(queries, targets)
    pairs = list(zip(query.tolist(), target.tolist()))
    assert len(pairs) == len(set(pairs))
    assert set(pairs) == brute(queries.tolist(), targets.tolist())


@pytest.mark.parametrize("gap, meets", [(0, True), (1, False)])
def test_join_at_an_edge_and_just_past(gap, meets):
    # boxes that share an edge at a bucket boundary meet; one unit apart they do not
    queries = np.array([[0, 0, 200, 200]], np.int64)
    boxes = np.array([[200 + gap, 0, 400, 200]], np.int64)
    query, _ = meeting(queries, boxes)
    assert (len(query) == 1) == meets


@pytest.mark.parametrize("rail, gate_d", [(400, 300), (300, 400)])
def test_join_reaches_the_farthest_rule(rail, gate_d):
    table = {**TABLE, "rail": rail, "gate_d": gate_d}
    assert farthest(table) == 400
