# =============================================================================
# tests/test_rules.py    rule table against the kit
# =============================================================================

import importlib.util

import pytest

from nuthatch import TECH, SynthesisError
from nuthatch.rules import check_sources, load_rules, read_source

VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
CNT_A  = f'"{VALUES}:drc_rules.Cnt_a"'


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, TECH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_table(tmp_path, *entries):
    path = tmp_path / "rules.toml"
    path.write_text("".join(f"[[rule]]\n{entry}\n" for entry in entries))
    return path


def entry(name='"Cnt.a"', value="0.16", source=CNT_A):
    fields = {"name": name, "value": value, "source": source}
    return "".join(f"{key} = {text}\n" for key, text in fields.items() if text is not None)


# -----------------------------------------------------------------------------
# Committed table
# -----------------------------------------------------------------------------

def test_committed_table_matches_kit():
    check_sources(load_rules())


def test_regenerated_table_equals_committed():
    make_rules = load_script("make_rules")
    text = make_rules.render(make_rules.build_table())
    assert text == (TECH / "sg13g2_rules.toml").read_text()


def test_unknown_kit_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SynthesisError, match=r"rule Act\.a: .*No such file"):
        check_sources(load_rules())


# -----------------------------------------------------------------------------
# Entries against the kit
# -----------------------------------------------------------------------------

def test_value_one_grid_step_off_refused(tmp_path):
    rules = load_rules(write_table(tmp_path, entry(value="0.165")))
    with pytest.raises(SynthesisError, match=r"rule Cnt\.a: table has 0\.165, kit has 0\.16"):
        check_sources(rules)


@pytest.mark.parametrize("source, message", [
    ('"sg13g2_tech_default.json"',               "not of the form path:key"),
    ('"/opt/pdk/drc.json:drc_rules.Cnt_a"',      "not relative to the kit"),
    (f'"{VALUES}:drc_rules.Cnt_zz"',             "no key Cnt_zz"),
    ('"libs.tech/missing.json:drc_rules.Cnt_a"', "No such file"),
])
def test_bad_source_refused(tmp_path, source, message):
    rules = load_rules(write_table(tmp_path, entry(source=source)))
    with pytest.raises(SynthesisError, match=rf"rule Cnt\.a: .*{message}"):
        check_sources(rules)


# -----------------------------------------------------------------------------
# Garbled entries
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("fields, message", [
    ({"value": '"abc"'},  r"rule Cnt\.a value 'abc' is not a number"),
    ({"value": "[0.16]"}, r"rule Cnt\.a value \[0\.16\] is not a number"),
    ({"value": "true"},   r"rule Cnt\.a value True is not a number"),
    ({"value": "nan"},    r"rule Cnt\.a value nan is not a number"),
    ({"source": None},    r"rule Cnt\.a lacks source"),
    ({"source": '""'},    r"rule Cnt\.a has no source"),
    ({"source": "16"},    r"rule Cnt\.a source 16 is not a string"),
    ({"name": "16"},      r"rule entry 1 has no name string"),
])
def test_garbled_entry_refused(tmp_path, fields, message):
    path = write_table(tmp_path, entry(**fields))
    with pytest.raises(SynthesisError, match=rf"rules\.toml: {message}"):
        load_rules(path)


def test_repeated_rule_refused(tmp_path):
    path = write_table(tmp_path, entry(), entry(value="0.2"))
    with pytest.raises(SynthesisError, match=r"rules\.toml: rule Cnt\.a appears twice"):
        load_rules(path)


# -----------------------------------------------------------------------------
# Deck constants
# -----------------------------------------------------------------------------

def test_deck_constant_read(tmp_path):
    (tmp_path / "offgrid.drc").write_text("    GRID = 5.nm\n    offgrid_check(polys, name, GRID)\n")
    assert read_source("offgrid.drc:GRID", kit=tmp_path) == 0.005


@pytest.mark.parametrize("text, message", [
    ("    offgrid_check(polys, name, GRID)\n", "0 assignments of GRID"),
    ("    GRID = 5.nm\n    GRID = 10.nm\n",     "2 assignments of GRID"),
    ("    GRID = 5.nm\n    GRID = 2 * GRID\n",  "2 assignments of GRID"),
    ("    GRID = five\n",                       "cannot read 'GRID = five'"),
])
def test_deck_constant_refused(tmp_path, text, message):
    (tmp_path / "offgrid.drc").write_text(text)
    with pytest.raises(SynthesisError, match=rf"offgrid\.drc:GRID': {message}"):
        read_source("offgrid.drc:GRID", kit=tmp_path)
