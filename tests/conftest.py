# =============================================================================
# tests/conftest.py    known misses from signoff/pending, shared syntheses
# =============================================================================

import pytest

from nuthatch import ROOT
from nuthatch.netlist import read_netlist
from nuthatch.rules import load_rules
from nuthatch.synth import synthesise
from nuthatch.template import load_template

PENDING = ROOT / "signoff" / "pending"

# Files whose tests share the session's syntheses, and so run in one worker
# when pytest runs on several (pytest-xdist, --dist loadgroup). Every other
# file is a group of its own, and a long test that shares nothing may name a
# group of its own, so that the two workers end close together.
SHARED = ("test_layout.py", "test_synth.py")


def known_misses(path=PENDING):
    """Rows 'tests:NODEID reason' of the pending list, by node id."""
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line.startswith("tests:"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise pytest.UsageError(f"{path}:{number}: row {key} gives no reason")
        misses[key[len("tests:"):]] = reason.strip()
    return misses


# First, so that the groups stand before pytest-xdist reads them and the node
# ids are still those that the pending list names.
@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    # A listed miss must still fail, so the row goes once the case passes.
    misses = known_misses()
    found = set()
    for item in items:
        name = item.nodeid.split("::")[0].rsplit("/", 1)[-1]
        if not any(True for _ in item.iter_markers("xdist_group")):
            item.add_marker(pytest.mark.xdist_group("synthesis" if name in SHARED else name))
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=True))
            found.add(item.nodeid)
    # A row whose file was collected must name a case of it.
    files = {item.nodeid.split("::")[0] for item in items}
    stale = sorted(key for key in set(misses) - found if key.split("::")[0] in files)
    if stale:
        raise pytest.UsageError(f"{PENDING}: tests rows name no case: {', '.join(stale)}")


@pytest.fixture(scope="session")
def synthesis():
    """Synthesis of a netlist, once a session: its routing and its log lines."""
    rules, template = load_rules(), load_template()
    done = {}

    def synthesised(path):
        if path not in done:
            lines = []
            circuit = read_netlist(path, rules, template)
            done[path] = synthesise(circuit, rules, template, log=lines.append), lines
        return done[path]
    return synthesised
