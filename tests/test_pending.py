# =============================================================================
# tests/test_pending.py    reading known misses from the pending list
# =============================================================================

import pytest

from conftest import known_misses


def test_row_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nnq:lvs:*   cell not built yet\ntests:tests/test_a.py::test_b   rule not met\n")
    assert known_misses(path) == {"tests/test_a.py::test_b": "rule not met"}


def test_row_without_reason_refused(tmp_path):
    path = tmp_path / "pending"
    path.write_text("tests:tests/test_a.py::test_b\n")
    with pytest.raises(pytest.UsageError, match="gives no reason"):
        known_misses(path)


def test_missing_list_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        known_misses(tmp_path / "pending")
