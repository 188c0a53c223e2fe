# =============================================================================
# tests/test_netlist.py    netlist reader cases
# =============================================================================

import math

import pytest

from nuthatch import ROOT
from nuthatch.netlist import NetlistError, read_netlist
from nuthatch.rules import Rule, Rules

CASES = ROOT / "tests" / "cases" / "netlist"


class Bands:
    def __init__(self, n, p):
        self.widths = {"n": n, "p": p}

    def band_width(self, kind):
        return self.widths[kind]


# Stand-in tables with Gat.a of the kit and bands wide enough for the kit's
# widest single fingers (880 nm NMOS, 1155 nm PMOS).
STAND_IN_RULES = Rules([Rule("Gat.a", 0.13, "stand-in")], "stand-in rules")
NARROW_N       = Bands(n=1000, p=1200)
NARROW_P       = Bands(n=1200, p=1000)


@pytest.fixture
def kit():
    return STAND_IN_RULES, NARROW_N


def inverter(tmp_path, pmos="w=1.12u l=130n", nmos="w=740n l=130n", extra="",
             pininfo="*.PININFO A:I Y:O VDD:B VSS:B"):
    path = tmp_path / "cell.spice"
    path.write_text(
        "* cell: inverter\n"
        ".subckt cell Y A VDD VSS\n"
        f"XP0 Y A VDD VDD sg13_lv_pmos {pmos}\n"
        f"XN0 Y A VSS VSS sg13_lv_nmos {nmos}\n"
        f"{extra}"
        f"{pininfo}\n"
        ".ends\n")
    return path


def read(path, template=NARROW_N):
    return read_netlist(path, STAND_IN_RULES, template)


def listing(folder):
    if not folder.exists():
        return None
    return sorted((str(item.relative_to(folder)), item.stat().st_mtime_ns, item.stat().st_size)
                  for item in folder.rglob("*"))


# -----------------------------------------------------------------------------
# Error cases
# -----------------------------------------------------------------------------

ERRORS = [
    ("bad_model.spice",     5, "unknown device model sg13_hv_nmos"),
    ("resistor.spice",      6, "R0 is not a transistor instance"),
    ("missing_port.spice",  2, "rail VSS is not a port"),
    ("unused_port.spice",   2, "port B of .subckt unused_port is on no device"),
    ("no_subckt.spice",     2, "XP0 comes before any .subckt"),
    ("repeated_port.spice", 2, "port A is repeated"),
    ("floating_gate.spice", 6, "gate net xx of XP1 is floating"),
    ("rail_clash.spice",    7, "net gnd of XN1 clashes with the rails"),
    ("m_factor.spice",      5, "XN0 has m=1"),
    ("off_grid.spice",      6, "w=742n (742 nm) is off the 5 nm grid"),
    ("short_length.spice",  4, "l=120 nm, below Gat.a (130 nm)"),
    ("long_gate.spice",     10, "XP1 has l=700 nm; placement and drawing handle only Gat.a"),
    ("bulk.spice",          4, "bulk on VSS; it must be tied to VDD"),
    ("garbled.spice",       7, "cannot parse XN1"),
    ("no_ends.spice",       5, "no .ends"),
    ("two_subckt.spice",    7, "second .subckt"),
    ("no_pininfo.spice",    2, ".subckt no_pininfo has no *.PININFO line"),
    ("marked_twice.spice",  3, "port A is marked twice in *.PININFO (first on line 3)"),
    ("pass_gate_mux.spice", 10, "input pin A0 reaches the source or drain of XP1"),
]


@pytest.mark.parametrize("name, line, reason", ERRORS)
def test_error_case(name, line, reason, kit, tmp_path, monkeypatch):
    path = CASES / name
    watched = [ROOT / "build", CASES]
    before = [listing(folder) for folder in watched]
    monkeypatch.chdir(tmp_path)

    with pytest.raises(NetlistError) as caught:
        read_netlist(path, *kit)

    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert reason in message
    assert list(tmp_path.iterdir()) == []
    assert [listing(folder) for folder in watched] == before


def test_missing_file(kit, tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(NetlistError, match="absent.spice: cannot read"):
        read_netlist(path, *kit)


def test_undecodable_file(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"* binary\n\xff\xfe\x00\n")
    with pytest.raises(NetlistError, match="binary.spice: cannot read"):
        read(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(NetlistError, match=r"empty.spice:1: end of file with no .subckt"):
        read(path)


# -----------------------------------------------------------------------------
# Good cases
# -----------------------------------------------------------------------------

def test_good_nand2(kit):
    circuit = read_netlist(CASES / "good_nand2.spice", *kit)

    assert circuit.name == "good_nand2"
    assert circuit.ports == ["Y", "A", "B", "VDD", "VSS"]
    assert circuit.signal_ports == ["Y", "A", "B"]
    assert circuit.rails == ("VDD", "VSS")
    assert circuit.nets == ["A", "B", "VDD", "VSS", "Y", "net1"]
    assert circuit.gate_nets == ["A", "B"]

    summary = [(d.name, d.kind, d.drain, d.gate, d.source, d.bulk, d.w, d.l, d.ng, d.line)
               for d in circuit.devices]
    assert summary == [
        ("XP0", "p", "Y",    "A", "VDD",  "VDD", 1120, 130, 1, 4),
        ("MP1", "p", "Y",    "B", "VDD",  "VDD", 1120, 130, 1, 5),
        ("XN0", "n", "Y",    "A", "net1", "VSS", 740,  130, 1, 6),
        ("XN1", "n", "net1", "B", "VSS",  "VSS", 740,  130, 1, 8),
    ]
    assert len(circuit.fingers) == 4

    n_edges = sorted((sorted((a, b)), key, data["gate"], data["w"])
                     for a, b, key, data in circuit.graphs["n"].edges(keys=True, data=True))
    assert n_edges == [(["VSS", "net1"], ("XN1", 0), "B", 740),
                       (["Y", "net1"], ("XN0", 0), "A", 740)]
    assert sorted(circuit.graphs["p"].nodes) == ["VDD", "Y"]
    assert circuit.graphs["p"].number_of_edges("Y", "VDD") == 2

    terminals = [(finger.device, side) for finger, side in circuit.diffusion_terminals("net1")]
    assert terminals == [("XN0", "source"), ("XN1", "drain")]
    assert circuit.diffusion_terminals("A") == []


def test_folding_case(kit):
    rules, template = kit
    circuit = read_netlist(CASES / "fold_nmos.spice", rules, template)
    band = template.band_width("n")
    fingers = [f for f in circuit.fingers if f.device == "XN0"]

    assert len(fingers) == math.ceil(1600 / band) > 1
    assert {f.w for f in fingers} == {1600 // len(fingers)}
    assert all(f.w <= band and f.w % 5 == 0 for f in fingers)
    assert sum(f.w for f in fingers) == 1600
    assert circuit.devices[1].w == 1600 and circuit.devices[1].ng == len(fingers)
    assert [(f.index, f.drain, f.source) for f in fingers[:2]] == [(0, "Y", "VSS"), (1, "VSS", "Y")]
    assert circuit.graphs["n"].number_of_edges("Y", "VSS") == len(fingers)


def test_ng_honoured(kit):
    circuit = read_netlist(CASES / "good_ng.spice", *kit)
    widths = {}
    for finger in circuit.fingers:
        widths.setdefault(finger.device, []).append(finger.w)

    assert widths == {"XP0": [1120, 1120], "XN0": [400, 400, 400, 400]}
    assert [d.ng for d in circuit.devices] == [2, 4]
    assert [f.drain for f in circuit.fingers if f.device == "XN0"] == ["Y", "VSS", "Y", "VSS"]


# -----------------------------------------------------------------------------
# Folding limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("width, count", [("1000n", 1), ("1010n", 2), ("2000n", 2), ("2010n", 3)])
def test_least_fingers(tmp_path, width, count):
    circuit = read(inverter(tmp_path, nmos=f"w={width} l=130n"))
    assert circuit.devices[1].ng == count


def test_fold_off_grid(tmp_path):
    with pytest.raises(NetlistError, match=r"cell.spice:4: w=1005 nm needs 2 fingers"):
        read(inverter(tmp_path, nmos="w=1005n l=130n"))


def test_band_of_each_kind(tmp_path):
    path = inverter(tmp_path, pmos="w=1100n l=130n", nmos="w=1100n l=130n")
    assert [d.ng for d in read(path, NARROW_N).devices] == [1, 2]
    assert [d.ng for d in read(path, NARROW_P).devices] == [2, 1]


def test_ng_finger_past_band(tmp_path):
    assert read(inverter(tmp_path, nmos="w=2000n l=130n ng=2")).devices[1].ng == 2
    with pytest.raises(NetlistError, match=r"cell.spice:4: finger width 1005 nm"):
        read(inverter(tmp_path, nmos="w=2010n l=130n ng=2"))


def test_ng_more_than_needed(tmp_path):
    circuit = read(inverter(tmp_path, nmos="w=600n l=130n ng=3"))
    assert [f.w for f in circuit.fingers if f.kind == "n"] == [200, 200, 200]


def test_ng_finger_off_grid(tmp_path):
    with pytest.raises(NetlistError, match=r"cell.spice:4: w=1000 nm in ng=3 fingers"):
        read(inverter(tmp_path, nmos="w=1000n l=130n ng=3"))


@pytest.mark.parametrize("ng", ["0", "1.5", "two", "-1"])
def test_bad_ng(tmp_path, ng):
    with pytest.raises(NetlistError, match=r"cell.spice:4: .*ng must be a whole number"):
        read(inverter(tmp_path, nmos=f"w=740n l=130n ng={ng}"))


# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("width, nm", [("745n", 745), ("0.74u", 740), ("7.4e-7", 740),
                                       ("740000p", 740), ("740.00N", 740)])
def test_size_units(tmp_path, width, nm):
    assert read(inverter(tmp_path, nmos=f"w={width} l=130n")).devices[1].w == nm


@pytest.mark.parametrize("width", ["742n", "740.5n", "1.1225u", "7.42e-7"])
def test_size_off_grid(tmp_path, width):
    with pytest.raises(NetlistError, match=r"cell.spice:4: w=.* is off the 5 nm grid"):
        read(inverter(tmp_path, nmos=f"w={width} l=130n"))


@pytest.mark.parametrize("width", ["740um", "740x", "u", "0n", "-740n", "7.4e"])
def test_size_garbled(tmp_path, width):
    with pytest.raises(NetlistError, match=r"cell.spice:4: (cannot read w=|w=.* is not a positive)"):
        read(inverter(tmp_path, nmos=f"w={width} l=130n"))


def test_length_limit(tmp_path):
    assert read(inverter(tmp_path, pmos="w=1.12u l=130n")).devices[0].l == 130
    with pytest.raises(NetlistError, match=r"cell.spice:3: XP0 has l=125 nm, below Gat.a"):
        read(inverter(tmp_path, pmos="w=1.12u l=125n"))


# -----------------------------------------------------------------------------
# Parameters and names
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("nmos", ["w=740n l=130n m=2", "M=1 w=740n l=130n"])
def test_m_refused(tmp_path, nmos):
    with pytest.raises(NetlistError, match=r"cell.spice:4: XN0 has m="):
        read(inverter(tmp_path, nmos=nmos))


@pytest.mark.parametrize("nmos, reason", [
    ("w=740n l=130n as=1p", "unknown parameter as="),
    ("w=740n w=745n l=130n", "gives w= twice"),
    ("w=740n", "has no l="),
    ("w=740n l=130n ng=", "cannot parse parameter"),
    ("w=740n l=130n extra", "cannot parse parameter 'extra'"),
])
def test_bad_parameters(tmp_path, nmos, reason):
    with pytest.raises(NetlistError, match=rf"cell.spice:4: .*{reason}"):
        read(inverter(tmp_path, nmos=nmos))


@pytest.mark.parametrize("net", ["vdd", "Vss", "VDD!", "VSS!", "gnd", "GND", "0"])
def test_rail_spellings(tmp_path, net):
    path = inverter(tmp_path, extra=f"XN1 Y {net} VSS VSS sg13_lv_nmos w=740n l=130n\n")
    with pytest.raises(NetlistError, match=rf"cell.spice:5: net {net} of XN1 clashes with the rails"):
        read(path)


def test_rail_spelt_port(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell Y A vdd VSS\n.ends\n")
    with pytest.raises(NetlistError, match=r"cell.spice:1: port vdd clashes with the rails"):
        read(path)


def test_case_clash(tmp_path):
    path = inverter(tmp_path, nmos="w=740n l=130n\nXN1 y A VSS VSS sg13_lv_nmos w=740n l=130n")
    with pytest.raises(NetlistError, match=r"cell.spice:5: net y of XN1 differs from Y only in case"):
        read(path)


def test_repeated_device(tmp_path):
    path = inverter(tmp_path, extra="xn0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n")
    with pytest.raises(NetlistError, match=r"cell.spice:5: device xn0 is repeated \(first on line 4\)"):
        read(path)


def test_nmos_bulk(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell Y A VDD VSS\n"
                    "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n\n"
                    "XN0 Y A VSS VDD sg13_lv_nmos w=740n l=130n\n"
                    ".ends\n")
    with pytest.raises(NetlistError, match=r"cell.spice:3: .*bulk on VDD; it must be tied to VSS"):
        read(path)


# -----------------------------------------------------------------------------
# Statements
# -----------------------------------------------------------------------------

def test_end_after_ends(tmp_path):
    path = inverter(tmp_path)
    path.write_text(path.read_text() + ".end\n")
    assert read(path).name == "cell"
    path.write_text(path.read_text() + "XN9 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n")
    with pytest.raises(NetlistError, match=r"cell.spice:8: text after .end"):
        read(path)


@pytest.mark.parametrize("line, reason", [
    (".include models.lib", "unsupported statement .include"),
    (".param size=1", "unsupported statement .param"),
    ("+ w=740n", None),
])
def test_unparsed_statement(tmp_path, line, reason):
    path = tmp_path / "cell.spice"
    path.write_text(f"{line}\n" + inverter(tmp_path).read_text())
    expected = reason or "continuation line with nothing to continue"
    with pytest.raises(NetlistError, match=rf"cell.spice:1: {expected}"):
        read(path)


def test_ends_of_other_cell(tmp_path):
    path = inverter(tmp_path)
    path.write_text(path.read_text().replace(".ends", ".ends other"))
    with pytest.raises(NetlistError, match=r"cell.spice:6: .ends other does not close .subckt cell"):
        read(path)


def test_instance_after_ends(tmp_path):
    path = inverter(tmp_path)
    path.write_text(path.read_text() + "XN1 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n")
    with pytest.raises(NetlistError, match=r"cell.spice:7: XN1 comes after .ends of cell"):
        read(path)


def test_subckt_without_devices(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* empty cell\n.subckt cell VDD VSS\n.ends\n")
    with pytest.raises(NetlistError, match=r"cell.spice:2: .subckt cell holds no devices"):
        read(path)


def test_comments_and_continuation(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell: inverter\n"
                    ".subckt cell Y A\n"
                    "* ports continue below\n"
                    "*.PININFO A:I Y:O\n"
                    "+ VDD VSS\n"
                    "*.PININFO VDD:B VSS:B\n"
                    "XP0 Y A VDD VDD sg13_lv_pmos ; sizes follow\n"
                    "+ w=1.12u\n"
                    "+ l=130n $ minimum length\n"
                    "XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n"
                    ".ends cell\n")
    circuit = read(path)
    assert circuit.ports == ["Y", "A", "VDD", "VSS"]
    assert circuit.directions == {"Y": "O", "A": "I", "VDD": "B", "VSS": "B"}
    assert [(d.name, d.w, d.l, d.line) for d in circuit.devices] == [("XP0", 1120, 130, 7),
                                                                      ("XN0", 740, 130, 10)]


# -----------------------------------------------------------------------------
# Pin directions
# -----------------------------------------------------------------------------

def test_directions_read(tmp_path):
    circuit = read(inverter(tmp_path, pininfo="*.pininfo A:i Y:O VDD:B VSS:B"))
    assert circuit.directions == {"Y": "O", "A": "I", "VDD": "B", "VSS": "B"}


@pytest.mark.parametrize("pininfo, line, reason", [
    ("*.PININFO A:I Y:O VDD:B", 5, "port VSS of .subckt cell is missing from"),
    ("*.PININFO A:I Y:O VDD:B VSS:B B:I", 5, "\\*.PININFO marks B, which is not a port"),
    ("*.PININFO A:I Y:X VDD:B VSS:B", 5, "cannot read \\*.PININFO entry 'Y:X'"),
    ("*.PININFO A:I Y VDD:B VSS:B", 5, "cannot read \\*.PININFO entry 'Y'"),
    ("*.PININFO A:I Y:O VDD:I VSS:B", 5, "rail VDD is marked I"),
    ("*.PININFO A:I Y:O VDD:B VSS:B\n*.PININFO Y:B", 6, "port Y is marked twice .* line 5"),
])
def test_pininfo_refused(tmp_path, pininfo, line, reason):
    with pytest.raises(NetlistError, match=rf"cell.spice:{line}: {reason}"):
        read(inverter(tmp_path, pininfo=pininfo))


def test_pininfo_outside_subckt(tmp_path):
    path = inverter(tmp_path)
    path.write_text(path.read_text() + "*.PININFO A:I\n")
    with pytest.raises(NetlistError, match=r"cell.spice:7: \*.PININFO outside .subckt"):
        read(path)


def test_input_pin_on_drain(tmp_path):
    extra = "XN1 Y B A VSS sg13_lv_nmos w=740n l=130n\n"
    pininfo = "*.PININFO A:I B:I Y:O VDD:B VSS:B"
    path = inverter(tmp_path, extra=extra, pininfo=pininfo)
    path.write_text(path.read_text().replace("cell Y A VDD", "cell Y A B VDD"))
    with pytest.raises(NetlistError, match=r"cell.spice:5: input pin A reaches the source or "
                                           r"drain of XN1"):
        read(path)


def test_inout_pin_on_drain(tmp_path):
    circuit = read(inverter(tmp_path, pininfo="*.PININFO A:B Y:O VDD:B VSS:B"))
    assert circuit.directions["A"] == "B"
