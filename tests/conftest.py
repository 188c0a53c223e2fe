# =============================================================================
# tests/conftest.py    known misses from signoff/pending
# =============================================================================

import pytest

from nuthatch import ROOT

PENDING = ROOT / "signoff" / "pending"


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


def pytest_collection_modifyitems(config, items):
    # A listed miss must still fail, so the row goes once the case passes.
    misses = known_misses()
    found = set()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=True))
            found.add(item.nodeid)
    # A row whose file was collected must name a case of it.
    files = {item.nodeid.split("::")[0] for item in items}
    stale = sorted(key for key in set(misses) - found if key.split("::")[0] in files)
    if stale:
        raise pytest.UsageError(f"{PENDING}: tests rows name no case: {', '.join(stale)}")
