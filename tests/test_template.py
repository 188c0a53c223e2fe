# =============================================================================
# tests/test_template.py    row template against the kit cells
# =============================================================================

import importlib.util
import shutil
from dataclasses import replace

import pytest

from nuthatch import TECH, SynthesisError
from nuthatch.rules import Rule, Rules, kit_root, load_rules
from nuthatch.template import check_bands, load_template

COMMITTED = TECH / "sg13g2_9t.toml"
TEMPLATE  = load_template()
KIT_RULES = load_rules()

# Cnt.e raised to 0.23 um puts the gap limit at the committed 620 nm, and
# NW.c lowered to 0.3 um keeps the P band clear of it when the band moves.
GAP_RULES = Rules([
    Rule("NW.c",  0.3,  "stand-in"),
    Rule("NW.d",  0.31, "stand-in"),
    Rule("Cnt.a", 0.16, "stand-in"),
    Rule("Cnt.e", 0.23, "stand-in"),
], "stand-in rules")


@pytest.fixture(scope="module")
def measure_template():
    # The script imports make_rules as a sibling, so tech/ goes on the path.
    with pytest.MonkeyPatch.context() as patch:
        patch.syspath_prepend(str(TECH))
        spec = importlib.util.spec_from_file_location("measure_template", TECH / "measure_template.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    return module


def edited_template(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert old in text
    path = tmp_path / "sg13g2_9t.toml"
    path.write_text(text.replace(old, new))
    return path


# -----------------------------------------------------------------------------
# Committed template
# -----------------------------------------------------------------------------

def test_measured_template_equals_committed(measure_template):
    text = measure_template.render(measure_template.measure())
    assert text == COMMITTED.read_text()


def test_committed_bands_hold_rules():
    check_bands(TEMPLATE, KIT_RULES)


def test_measure_without_gds_refused(tmp_path, measure_template):
    for name in (measure_template.LAYER_FILE, measure_template.CELL_LEF, measure_template.TECH_LEF):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_root() / name, tmp_path / name)
    with pytest.raises(SynthesisError, match=r"sg13g2_stdcell\.gds: no such file"):
        measure_template.measure(kit=tmp_path)


# -----------------------------------------------------------------------------
# Band limits
# -----------------------------------------------------------------------------

def n_top_past_nw_d(rules, step):
    top = TEMPLATE.nwell[0] - rules.nm("NW.d") + step
    return replace(TEMPLATE, n_band=(TEMPLATE.n_band[0], top))


def p_bottom_past_nw_c(rules, step):
    bottom = TEMPLATE.nwell[0] + rules.nm("NW.c") - step
    return replace(TEMPLATE, p_band=(bottom, TEMPLATE.p_band[1]))


def p_bottom_past_gap(rules, step):
    bottom = TEMPLATE.n_band[1] + rules.nm("Cnt.a") + 2 * rules.nm("Cnt.e") - step
    return replace(TEMPLATE, p_band=(bottom, TEMPLATE.p_band[1]))


@pytest.mark.parametrize("rules, move, message", [
    (KIT_RULES, n_top_past_nw_d,    r"N band top 1445 nm is within NW\.d"),
    (KIT_RULES, p_bottom_past_nw_c, r"P band bottom 2055 nm is within NW\.c"),
    (GAP_RULES, p_bottom_past_gap,  r"band gap 615 nm is short of Cnt\.a \+ 2 Cnt\.e"),
])
def test_band_limit(rules, move, message):
    check_bands(move(rules, 0), rules)
    with pytest.raises(SynthesisError, match=rf"^{message}[^;]*$"):
        check_bands(move(rules, 5), rules)


# -----------------------------------------------------------------------------
# Garbled templates
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("n_top    = 1.44\n",           "",                        r"\[bands\] has no n_top"),
    ("n_top    = 1.44",             'n_top    = "abc"',        r"bands\.n_top: 'abc' is not a number"),
    ("n_top    = 1.44",             "n_top    = [1.44]",       r"bands\.n_top: \[1\.44\] is not a number"),
    ("n_top    = 1.44",             "n_top    = 1.442",        r"bands\.n_top: 1\.442 um is off the 5 nm grid"),
    ("activ = [3.63, 3.93]",        "activ = [3.63]",          r"well_tie\.activ: \[3\.63\] is not a pair"),
    ('site_name     = "CoreSite"',  "site_name     = 5",       r"row\.site_name: 5 is not a name"),
    ("signal_tracks = [2, 7]",      "signal_tracks = [2]",     r"row\.signal_tracks: \[2\] is not the first and last track"),
    ("NWell         = [31, 0]",     'NWell         = "31/0"',  r"layers\.NWell: '31/0' is not a layer"),
])
def test_garbled_template_refused(tmp_path, old, new, message):
    path = edited_template(tmp_path, old, new)
    with pytest.raises(SynthesisError, match=rf"sg13g2_9t\.toml: {message}"):
        load_template(path)
