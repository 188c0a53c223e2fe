# =============================================================================
# nuthatch/template.py    row template loader
# =============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

from nuthatch import TECH, SynthesisError
from nuthatch.rules import to_nm


@dataclass(frozen=True)
class Template:
    height: int
    site: int
    site_name: str
    track_pitch: int
    signal_tracks: tuple
    rail_width: int
    nwell: tuple
    nwell_overhang: int
    psd: tuple
    psd_overhang: int
    substrate_tie_activ: tuple
    substrate_tie_psd: tuple
    well_tie_activ: tuple
    tie_contact_size: int
    tie_contact_pitch: int
    tie_contact_first: int
    n_band: tuple
    p_band: tuple
    contact_row: tuple
    layers: dict

    def band(self, kind):
        return self.n_band if kind == "n" else self.p_band

    def band_width(self, kind):
        low, high = self.band(kind)
        return high - low


def load_template(path=TECH / "sg13g2_9t.toml"):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SynthesisError(f"{path}: {error}") from error

    def get(section, key):
        try:
            return table[section][key]
        except KeyError:
            raise SynthesisError(f"{path}: [{section}] has no {key}") from None

    def nm(section, key):
        value = get(section, key)
        if isinstance(value, list):
            return tuple(to_nm(item, f"{path}: {section}.{key}") for item in value)
        return to_nm(value, f"{path}: {section}.{key}")

    layers = {}
    for name, pair in table.get("layers", {}).items():
        if name == "source":
            continue
        layers[name] = tuple(pair)
    for needed in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text",
                   "pSD", "NWell", "prBoundary", "Via1"):
        if needed not in layers:
            raise SynthesisError(f"{path}: [layers] has no {needed}")

    return Template(
        height=nm("row", "height"),
        site=nm("row", "site"),
        site_name=get("row", "site_name"),
        track_pitch=nm("row", "track_pitch"),
        signal_tracks=tuple(get("row", "signal_tracks")),
        rail_width=nm("rails", "width"),
        nwell=(nm("nwell", "bottom"), nm("nwell", "top")),
        nwell_overhang=nm("nwell", "overhang"),
        psd=(nm("psd", "bottom"), nm("psd", "top")),
        psd_overhang=nm("psd", "overhang"),
        substrate_tie_activ=nm("substrate_tie", "activ"),
        substrate_tie_psd=nm("substrate_tie", "psd"),
        well_tie_activ=nm("well_tie", "activ"),
        tie_contact_size=nm("tie_contacts", "size"),
        tie_contact_pitch=nm("tie_contacts", "pitch"),
        tie_contact_first=nm("tie_contacts", "first"),
        n_band=(nm("bands", "n_bottom"), nm("bands", "n_top")),
        p_band=(nm("bands", "p_bottom"), nm("bands", "p_top")),
        contact_row=(nm("contact_row", "low"), nm("contact_row", "high")),
        layers=layers,
    )
