# =============================================================================
# tests/test_crosscheck.py    second simulation of figures signoff leaves out
# =============================================================================

# signoff re-simulates delays, slews, input capacitance, leakage and the
# energy of data arcs. The disable arcs, the output's capacitance with the
# driver off and the enable pin's energy are checked here instead, each at
# one point, by decks that this file spells out in full and measures with
# ngspice's own meas and ac rather than the characteriser's code.

import re
import shutil
import subprocess

import pytest

from nuthatch import ROOT
from nuthatch.bench import spice_environment
from nuthatch.libread import read_library
from nuthatch.rules import kit_root

LIBERTY   = ROOT / "build" / "lib" / "nq_typ_1p20V_25C.lib"
RESULT    = re.compile(r"^result (\S+) = (\S+)$")



def preamble(cell, title="second simulation"):
    """Typical models, the extracted cell and its supplies."""
    return f"""* {cell} {title}
.lib cornerMOSlv.lib mos_tt
.include {ROOT / "build" / "extracted" / f"{cell}.spice"}
.temp 25
.option reltol=1e-4
vdd VDD 0 1.2
vss VSS 0 0
"""


# grid point (2, 2): 0.1 ns slew, a 166.7 ps straight ramp, into 10 fF
HEADER = preamble("nq_tinv_1") + "xdut Z A EN VDD VSS nq_tinv_1\n"
EN_FALLS = "ve EN 0 pwl(0 1.2 100p 1.2 266.667p 0)\n"
EN_RISES = "ve EN 0 pwl(0 0 100p 0 266.667p 1.2)\n"


def simulate(folder, body, header=HEADER):
    shutil.copyfile(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(header + body + ".end\n")
    environment = spice_environment(kit_root())
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    results = {}
    for line in done.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            results[match.group(1)] = float(match.group(2))
    return results


@pytest.fixture(scope="module")
def cell():
    return read_library(LIBERTY).one("cell", "nq_tinv_1")


def table(cell, pin, related, kind, name):
    for timing in cell.one("pin", pin).all("timing"):
        if timing.attributes["related_pin"] == related and timing.attributes["timing_type"] == kind:
            return timing.one(name).floats("values")[2][2]
    raise AssertionError(f"no {kind} {name} from {related}")


def power(cell, related, when, name):
    for group in cell.one("pin", "Z").all("internal_power"):
        if group.attributes["related_pin"] == related and group.attributes.get("when") == when:
            return group.one(name).floats("values")[2][2]
    raise AssertionError(f"no internal_power from {related} when {when}")


# -----------------------------------------------------------------------------
# Disable arcs: the cell's current into Z, held at 0.6 V, falls to 10 %, and
# its fall from 90 to 10 % is the transition
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("edge, a_level", [("fall", 0), ("rise", 1.2)])
def test_disable_delay(tmp_path, cell, edge, a_level):
    results = simulate(tmp_path, f"va A 0 {a_level}\n" + EN_FALLS + """rz Z zd 1
vz zd 0 0.6
.control
tran 0.5p 1.5n
meas tran driven find i(vz) at=99p
let held = abs(i(vz))
let upper = 0.9 * abs(driven)
let limit = 0.1 * abs(driven)
meas tran off trig v(en) val=0.6 fall=1 targ held val=$&limit fall=1
meas tran begin when held=$&upper fall=1
meas tran finish when held=$&limit fall=1
let fading = finish - begin
echo result off = $&off
echo result fading = $&fading
.endc
""")
    listed = table(cell, "Z", "EN", "three_state_disable", f"cell_{edge}") * 1e-9
    assert results["off"] == pytest.approx(listed, rel=0.03, abs=1e-12)
    listed = table(cell, "Z", "EN", "three_state_disable", f"{edge}_transition") * 1e-9
    assert results["fading"] == pytest.approx(listed, rel=0.03, abs=1e-12)


# -----------------------------------------------------------------------------
# Output capacitance with the driver off, from small-signal C over the swing
# -----------------------------------------------------------------------------

def test_output_capacitance_with_driver_off(tmp_path, cell):
    levels = " ".join(f"{0.1 * step:.1f}" for step in range(13))
    results = simulate(tmp_path, f"""va A 0 0
ve EN 0 0
vz Z 0 dc 0 ac 1
.control
foreach level {levels}
  alter vz dc = $level
  ac lin 1 1e6 1e6
  let c = -imag(i(vz)) / (2 * pi * 1e6)
  echo result c$level = $&c
end
.endc
""")
    values = [results[f"c{0.1 * step:.1f}"] for step in range(13)]
    assert len(values) == 13
    charge_over_swing = (sum(values) - (values[0] + values[-1]) / 2) / 12
    listed = float(cell.one("pin", "Z").attributes["capacitance"]) * 1e-12
    assert charge_over_swing == pytest.approx(listed, rel=0.10)


# -----------------------------------------------------------------------------
# Energy of the enable pin, from VDD less the load's CV2 where it is charged
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("ramp, start, name, load_energy", [
    (EN_RISES, 0.0, "rise_power", 10e-15 * 1.2 ** 2),
    (EN_FALLS, 1.2, "fall_power", 0.0),
])
def test_enable_energy(tmp_path, cell, ramp, start, name, load_energy):
    results = simulate(tmp_path, "va A 0 0\n" + ramp + f"""cl Z 0 10f
.ic v(Z)={start}
.control
tran 0.5p 1.5n
meas tran charge integ i(vdd) from=50p to=1.5n
echo result charge = $&charge
.endc
""")
    energy = -1.2 * results["charge"] - load_energy
    assert energy == pytest.approx(power(cell, "EN", "!A", name) * 1e-12, rel=0.05)


# -----------------------------------------------------------------------------
# Noise bench: the same sequence on a schematic, with the output devices'
# probes written by name and the lesser current taken by ngspice. A is first
# raised while EN is low, so the driven edges are A's second and third rises
# and its second fall.
# -----------------------------------------------------------------------------

NOISE = """* {cell} noise sequence on the schematic
.lib cornerMOSlv.lib mos_tt
.include {schematic}
.temp 25
vdd VDD 0 1.2
va A 0 pwl(0 0 1n 0 1.1n 1.2 3n 1.2 3.1n 0 7n 0 7.1n 1.2 9n 1.2 9.1n 0 15n 0 15.1n 1.2)
ve EN 0 pwl(0 0 5n 0 5.1n 1.2 11n 1.2 11.1n 0 13n 0 13.1n 1.2 17n 1.2 17.1n 0 19n 0 19.1n 1.2)
xdut Z A EN VDD 0 {cell}
cl Z 0 {load}
.control
save all @n.xdut.{p}.nsg13_lv_pmos[ids] @n.xdut.{n}.nsg13_lv_nmos[ids]
tran 1p 21n 0 5p
let up = @n.xdut.{p}.nsg13_lv_pmos[ids] * ({up})
let down = @n.xdut.{n}.nsg13_lv_nmos[ids] * ({down})
let low = (up + down - abs(up - down)) / 2
let drawn = -i(vdd)
meas tran qst integ low from=0 to=21n
meas tran charge integ drawn from=0 to=21n
meas tran peak max drawn
{delays}
let energy = 1.2 * charge
let tpd = (d1 + d2 + d3) / 3
echo result qst = $&qst
echo result energy = $&energy
echo result peak = $&peak
echo result tpd = $&tpd
.endc
.end
"""

FIGURES = [("qst_fc", "qst", 1e-15), ("energy_fj", "energy", 1e-15), ("peak_ua", "peak", 1e-6),
           ("tpd_ps", "tpd", 1e-12)]


def second_simulation(folder, deck):
    folder.mkdir()
    shutil.copyfile(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck)
    environment = spice_environment(kit_root())
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return {match.group(1): float(match.group(2)) for match in map(RESULT.match, done.stdout.splitlines()) if match}


def both_figures(folder, name, schematic, kit, deck):
    from nuthatch.bench import run_noise
    from nuthatch.logic import load_cells
    bench = run_noise(load_cells()[name], schematic, kit, folder / "bench", 1.2,
                      [".lib cornerMOSlv.lib mos_tt", ".temp 25"])
    return bench, second_simulation(folder / "second", deck)


# nq_tinv_1: its output devices are the stack's inner pair
@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    schematic = ROOT / "spice" / "nq_tinv_1.spice"
    deck = NOISE.format(cell="nq_tinv_1", schematic=schematic, load="10f", p="xp2", n="xn2",
                        up="v(xdut.p1) gt v(z)", down="v(z) gt v(xdut.n1)", delays="""\
meas tran d1 trig v(a) val=0.6 rise=2 targ v(z) val=0.6 fall=1
meas tran d2 trig v(a) val=0.6 fall=2 targ v(z) val=0.6 rise=1
meas tran d3 trig v(a) val=0.6 rise=3 targ v(z) val=0.6 fall=2""")
    return both_figures(tmp_path_factory.mktemp("noise"), "nq_tinv_1", schematic,
                        ROOT / "build" / "extracted" / "sg13g2_einvn_2.spice", deck)


@pytest.mark.parametrize("figure, name, scale", FIGURES)
def test_noise_figure_against_named_probes(noise, figure, name, scale):
    bench, second = noise
    assert bench[figure] * scale == pytest.approx(second[name], rel=0.05)


# The tied-gate copy of nq_tbufq_2, as its fault patch makes it. The buffer
# follows A, and its output does not float while EN is low, so each delay is
# timed from its own edge on. Each output device is one instance of two
# fingers, whose ids is the sum of both.
@pytest.fixture(scope="module")
def tied(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tied")
    (folder / "spice").mkdir()
    shutil.copyfile(ROOT / "spice" / "nq_tbufq_2.spice", folder / "spice" / "nq_tbufq_2.spice")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "tbufq_tied.patch")], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    schematic = folder / "spice" / "nq_tbufq_2.spice"
    deck = NOISE.format(cell="nq_tbufq_2", schematic=schematic, load="20f", p="xp5", n="xn5",
                        up="1.2 gt v(z)", down="v(z) gt 0", delays="""\
meas tran d1 trig v(a) val=0.6 rise=2 targ v(z) val=0.6 td=7n rise=1
meas tran d2 trig v(a) val=0.6 fall=2 targ v(z) val=0.6 td=9n fall=1
meas tran d3 trig v(a) val=0.6 rise=3 targ v(z) val=0.6 td=15n rise=1""")
    return both_figures(folder, "nq_tbufq_2", schematic, ROOT / "build" / "extracted" / "sg13g2_ebufn_2.spice", deck)


@pytest.mark.parametrize("figure, name, scale", FIGURES)
def test_tied_figure_against_named_probes(tied, figure, name, scale):
    bench, second = tied
    assert bench[figure] * scale == pytest.approx(second[name], rel=0.05)
