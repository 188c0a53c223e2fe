# =============================================================================
# tech/make_rules.py    rule table generator for SG13G2
# =============================================================================

import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nuthatch import TECH, SynthesisError
from nuthatch.rules import to_nm

OUTPUT = TECH / "sg13g2_rules.toml"
VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
OFFGRID = "libs.tech/klayout/tech/drc/rule_decks/geometry/3_1_offgrid.drc"

# -----------------------------------------------------------------------------
# Rules used by the synthesiser
# -----------------------------------------------------------------------------

# name in the table, source relative to the kit
RULES = [
    ("Act.a",      f"{VALUES}:drc_rules.Act_a"),
    ("Act.b",      f"{VALUES}:drc_rules.Act_b"),
    ("Gat.a",      f"{VALUES}:drc_rules.Gat_a"),
    ("Gat.b",      f"{VALUES}:drc_rules.Gat_b"),
    ("Gat.c",      f"{VALUES}:drc_rules.Gat_c"),
    ("Gat.d",      f"{VALUES}:drc_rules.Gat_d"),
    ("Cnt.a",      f"{VALUES}:drc_rules.Cnt_a"),
    ("Cnt.b",      f"{VALUES}:drc_rules.Cnt_b"),
    ("Cnt.c",      f"{VALUES}:drc_rules.Cnt_c"),
    ("Cnt.d",      f"{VALUES}:drc_rules.Cnt_d"),
    ("Cnt.e",      f"{VALUES}:drc_rules.Cnt_e"),
    ("Cnt.f",      f"{VALUES}:drc_rules.Cnt_f"),
    ("Cnt.g1",     f"{VALUES}:drc_rules.Cnt_g1"),
    ("Cnt.g2",     f"{VALUES}:drc_rules.Cnt_g2"),
    ("M1.a",       f"{VALUES}:drc_rules.M1_a"),
    ("M1.b",       f"{VALUES}:drc_rules.M1_b"),
    ("M1.c",       f"{VALUES}:drc_rules.M1_c"),
    ("M1.c1",      f"{VALUES}:drc_rules.M1_c1"),
    ("M1.d",       f"{VALUES}:drc_rules.M1_d"),
    ("M1.e",       f"{VALUES}:drc_rules.M1_e"),
    ("M1.e.width", f"{VALUES}:drc_rules.M1_e_w"),
    ("M1.e.run",   f"{VALUES}:drc_rules.M1_e_cr"),
    ("V1.a",       f"{VALUES}:drc_rules.V1_a"),
    ("V1.c",       f"{VALUES}:drc_rules.V1_c"),
    ("V1.c1",      f"{VALUES}:drc_rules.V1_c1"),
    ("NW.c",       f"{VALUES}:drc_rules.NW_c"),
    ("NW.d",       f"{VALUES}:drc_rules.NW_d"),
    ("NW.e",       f"{VALUES}:drc_rules.NW_e"),
    ("pSD.c",      f"{VALUES}:drc_rules.pSD_c"),
    ("pSD.d",      f"{VALUES}:drc_rules.pSD_d"),
    ("grid",       f"{OFFGRID}:GRID"),
]

# M1.d is an area, so its value is in um2 rather than um.
NOTES = {"M1.d": "area in um2"}

UNITS = {"nm": 0.001, "um": 1.0}


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# -----------------------------------------------------------------------------
# Source lookup
# -----------------------------------------------------------------------------

def read_source(source, kit=None):
    kit = kit_root() if kit is None else Path(kit)
    path, separator, key = source.rpartition(":")
    if not separator or not path or not key:
        raise SynthesisError(f"source '{source}' is not of the form path:key")
    try:
        text = (kit / path).read_text()
    except OSError as error:
        raise SynthesisError(f"source '{source}': {error}") from error
    if path.endswith(".json"):
        return json_value(text, key, source)
    return deck_value(text, key, source)


def json_value(text, key, source):
    try:
        node = json.loads(text)
    except json.JSONDecodeError as error:
        raise SynthesisError(f"source '{source}': {error}") from error
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SynthesisError(f"source '{source}': no key {part}")
        node = node[part]
    if isinstance(node, bool) or not isinstance(node, (int, float, str)):
        raise SynthesisError(f"source '{source}': {node!r} is not a number")
    try:
        return float(node)
    except ValueError:
        raise SynthesisError(f"source '{source}': {node!r} is not a number") from None


def deck_value(text, key, source):
    # The deck is Ruby, so a constant reads like "GRID = 5.nm".
    pattern = re.compile(rf"^\s*{re.escape(key)}\s*=\s*([0-9]*\.?[0-9]+)\.(nm|um)\s*(#.*)?$")
    values = [pattern.match(line) for line in text.splitlines()]
    values = [match for match in values if match]
    if len(values) != 1:
        raise SynthesisError(f"source '{source}': {len(values)} assignments of {key}")
    number, unit = values[0].group(1), values[0].group(2)
    return round(float(number) * UNITS[unit], 6)


# -----------------------------------------------------------------------------
# Table checks
# -----------------------------------------------------------------------------

def check_sources(rules, kit=None):
    problems = []
    for rule in rules.rules.values():
        try:
            value = read_source(rule.source, kit)
        except SynthesisError as error:
            problems.append(f"rule {rule.name}: {error}")
            continue
        if abs(value - rule.value) > 1e-9:
            problems.append(f"rule {rule.name}: table has {rule.value}, kit has {value}")
    if problems:
        raise SynthesisError(f"{rules.path}: " + "; ".join(problems))


# -----------------------------------------------------------------------------
# Table writer
# -----------------------------------------------------------------------------

def format_um(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def build_table(kit=None):
    entries = []
    for name, source in RULES:
        value = read_source(source, kit)
        to_nm(value, f"rule {name} from {source}")
        entries.append((name, value, source))
    return entries


def render(entries):
    lines = [
        "# Generated by `python3 tech/make_rules.py` from the PDK. Do not edit.",
        "# " + "=" * 77,
        "# tech/sg13g2_rules.toml    design rules used by the synthesiser",
        "# " + "=" * 77,
        "# Values are in um, and every source is relative to $PDK_ROOT/ihp-sg13g2.",
    ]
    for name, value, source in entries:
        lines += ["", "[[rule]]"]
        lines.append(f'name   = "{name}"')
        value_line = f"value  = {format_um(value)}"
        if name in NOTES:
            value_line = f"{value_line:<24}# {NOTES[name]}"
        lines.append(value_line)
        lines.append(f'source = "{source}"')
    return "\n".join(lines) + "\n"


def main():
    try:
        text = render(build_table())
    except SynthesisError as error:
        sys.exit(f"make_rules: {error}")
    OUTPUT.write_text(text)
    print(f"make_rules: wrote {len(RULES)} rules to {OUTPUT}")


if __name__ == "__main__":
    main()
