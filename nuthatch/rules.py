# =============================================================================
# nuthatch/rules.py    rule table loader and kit lookup
# =============================================================================

import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nuthatch import TECH, SynthesisError

GRID_NM = 5
UNITS   = {"nm": 0.001, "um": 1.0}


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    source: str


class Rules:
    def __init__(self, rules, path):
        self.rules = {rule.name: rule for rule in rules}
        self.path = path

    def __contains__(self, name):
        return name in self.rules

    def value(self, name):
        if name not in self.rules:
            raise SynthesisError(f"{self.path}: rule {name} is not in the table")
        return self.rules[name].value

    def nm(self, name):
        return to_nm(self.value(name), f"{self.path}: rule {name}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def to_nm(value_um, what):
    if not is_number(value_um):
        raise SynthesisError(f"{what}: {value_um!r} is not a number")
    value_nm = round(value_um * 1000)
    if abs(value_nm - value_um * 1000) > 1e-6 or value_nm % GRID_NM:
        raise SynthesisError(f"{what}: {value_um} um is off the {GRID_NM} nm grid")
    return value_nm


# -----------------------------------------------------------------------------
# Table loader
# -----------------------------------------------------------------------------

def load_rules(path=TECH / "sg13g2_rules.toml"):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SynthesisError(f"{path}: {error}") from error

    entries = table.get("rule", [])
    if not isinstance(entries, list):
        raise SynthesisError(f"{path}: rule is not an array of tables")
    rules = {}
    for number, entry in enumerate(entries, start=1):
        rule = read_entry(entry, number, path)
        if rule.name in rules:
            raise SynthesisError(f"{path}: rule {rule.name} appears twice")
        rules[rule.name] = rule
    if not rules:
        raise SynthesisError(f"{path}: no rules")
    return Rules(rules.values(), path)


def read_entry(entry, number, path):
    if not isinstance(entry, dict):
        raise SynthesisError(f"{path}: rule entry {number} is not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name.strip():
        raise SynthesisError(f"{path}: rule entry {number} has no name string")

    missing = {"value", "source"} - entry.keys()
    if missing:
        raise SynthesisError(f"{path}: rule {name} lacks {', '.join(sorted(missing))}")
    value, source = entry["value"], entry["source"]
    if not is_number(value):
        raise SynthesisError(f"{path}: rule {name} value {value!r} is not a number")
    if not isinstance(source, str):
        raise SynthesisError(f"{path}: rule {name} source {source!r} is not a string")
    if not source.strip():
        raise SynthesisError(f"{path}: rule {name} has no source")
    return Rule(name, float(value), source)


# -----------------------------------------------------------------------------
# Kit lookup
# -----------------------------------------------------------------------------

def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def read_source(source, kit=None):
    kit = kit_root() if kit is None else Path(kit)
    path, separator, key = source.rpartition(":")
    if not separator or not path or not key:
        raise SynthesisError(f"source '{source}' is not of the form path:key")
    if Path(path).is_absolute():
        raise SynthesisError(f"source '{source}' is not relative to the kit")
    try:
        text = (kit / path).read_text()
    except OSError as error:
        raise SynthesisError(f"source '{source}': cannot read {kit / path}: {error.strerror}") from error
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
    value = None
    if isinstance(node, (int, float, str)) and not isinstance(node, bool):
        try:
            value = float(node)
        except ValueError:
            pass
    if value is None or not math.isfinite(value):
        raise SynthesisError(f"source '{source}': {node!r} is not a number")
    return value


def deck_value(text, key, source):
    # The deck is Ruby, so a constant reads like "GRID = 5.nm". Count every
    # assignment of the key, parsed or not, so that a later one in another
    # form is refused rather than ignored.
    assignment = re.compile(rf"^\s*{re.escape(key)}\s*=(?!=)")
    constant = re.compile(rf"^\s*{re.escape(key)}\s*=\s*([0-9]*\.?[0-9]+)\.(nm|um)\s*(#.*)?$")
    lines = [line for line in text.splitlines() if assignment.match(line)]
    if len(lines) != 1:
        raise SynthesisError(f"source '{source}': {len(lines)} assignments of {key}")
    match = constant.match(lines[0])
    if not match:
        raise SynthesisError(f"source '{source}': cannot read '{lines[0].strip()}'")
    return round(float(match.group(1)) * UNITS[match.group(2)], 6)


# -----------------------------------------------------------------------------
# Table check
# -----------------------------------------------------------------------------

def check_sources(rules, kit=None):
    if not rules.rules:
        raise SynthesisError(f"{rules.path}: no rules to check")
    problems = []
    for rule in rules.rules.values():
        try:
            value = read_source(rule.source, kit)
        except SynthesisError as error:
            problems.append(f"rule {rule.name}: {error}")
            continue
        if not abs(value - rule.value) <= 1e-9:
            problems.append(f"rule {rule.name}: table has {rule.value}, kit has {value}")
    if problems:
        raise SynthesisError(f"{rules.path}: " + "; ".join(problems))
