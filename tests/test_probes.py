# =============================================================================
# tests/test_probes.py    invariants of the built probe cells
# =============================================================================

import tomllib

import pytest

from nuthatch import ROOT

from test_layout import (TEMPLATE, check_gates, check_metal_area, check_pins, check_poly_area, check_spacing,
                         check_width, lef_width)

CONFIG = ROOT / "signoff" / "probes.toml"
BUILT  = ROOT / "build" / "probes"


def probe_cells():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


# `make probes` builds these views before pytest runs; a probe that did not
# route has none, and its checks fail on the missing file.
@pytest.mark.parametrize("cell", probe_cells())
def test_probe_invariants(cell):
    gds, lef = BUILT / "gds" / f"{cell}.gds", BUILT / "lef" / f"{cell}.lef"
    faults = (check_gates(gds) + check_pins(gds) + check_width(gds, lef)
              + check_metal_area(gds) + check_poly_area(gds) + check_spacing(gds))
    assert faults == []


def test_aoi21_probe_at_kit_width():
    # sg13g2_a21oi_1 is 5 sites wide
    assert lef_width(BUILT / "lef" / "nq_aoi21_probe.lef") == 5 * TEMPLATE.site
