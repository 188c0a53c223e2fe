# =============================================================================
# nuthatch/rules.py    rule table loader
# =============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

from nuthatch import TECH, SynthesisError

GRID_NM = 5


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


def to_nm(value_um, what):
    value_nm = round(value_um * 1000)
    if abs(value_nm - value_um * 1000) > 1e-6 or value_nm % GRID_NM:
        raise SynthesisError(f"{what}: {value_um} um is off the {GRID_NM} nm grid")
    return value_nm


def load_rules(path=TECH / "sg13g2_rules.toml"):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SynthesisError(f"{path}: {error}") from error
    rules = []
    for entry in table.get("rule", []):
        missing = {"name", "value", "source"} - entry.keys()
        if missing:
            raise SynthesisError(f"{path}: rule entry {entry} lacks {sorted(missing)}")
        if not entry["source"].strip():
            raise SynthesisError(f"{path}: rule {entry['name']} has no source")
        rules.append(Rule(entry["name"], float(entry["value"]), entry["source"]))
    if not rules:
        raise SynthesisError(f"{path}: no rules")
    return Rules(rules, path)
