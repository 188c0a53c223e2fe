# =============================================================================
# nuthatch/template.py    row template loader and band check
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

    def tracks(self):
        """Heights of the signal tracks, from the first to the last."""
        if len(self.signal_tracks) != 2:
            raise SynthesisError(f"template: no signal track in row.signal_tracks {self.signal_tracks!r}")
        low, high = self.signal_tracks
        return [self.track_pitch * j for j in range(low, high + 1)]

    def band(self, kind):
        return self.n_band if kind == "n" else self.p_band

    def band_width(self, kind):
        low, high = self.band(kind)
        return high - low


# -----------------------------------------------------------------------------
# Template loader
# -----------------------------------------------------------------------------

LAYERS_NEEDED = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text",
                 "pSD", "NWell", "prBoundary", "Via1")


def load_template(path=TECH / "sg13g2_9t.toml"):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SynthesisError(f"{path}: {error}") from error

    def section_of(section):
        entries = table.get(section)
        if not isinstance(entries, dict):
            raise SynthesisError(f"{path}: no [{section}] table")
        return entries

    def get(section, key):
        entries = section_of(section)
        if key not in entries:
            raise SynthesisError(f"{path}: [{section}] has no {key}")
        return entries[key]

    def nm(section, key):
        return to_nm(get(section, key), f"{path}: {section}.{key}")

    def span(section, key):
        value = get(section, key)
        if not isinstance(value, list) or len(value) != 2:
            raise SynthesisError(f"{path}: {section}.{key}: {value!r} is not a pair of lengths")
        return tuple(to_nm(item, f"{path}: {section}.{key}") for item in value)

    def whole(value):
        return isinstance(value, int) and not isinstance(value, bool) and value >= 0

    # names and counts
    site_name = get("row", "site_name")
    if not isinstance(site_name, str) or not site_name:
        raise SynthesisError(f"{path}: row.site_name: {site_name!r} is not a name")
    signal_tracks = get("row", "signal_tracks")
    if not isinstance(signal_tracks, list) or len(signal_tracks) != 2 or not all(whole(track) for track in signal_tracks):
        raise SynthesisError(f"{path}: row.signal_tracks: {signal_tracks!r} is not the first and last track")

    # layers
    layers = {}
    for name, pair in section_of("layers").items():
        if name == "source":
            continue
        if not isinstance(pair, list) or len(pair) != 2 or not all(whole(number) for number in pair):
            raise SynthesisError(f"{path}: layers.{name}: {pair!r} is not a layer and datatype")
        layers[name] = tuple(pair)
    for needed in LAYERS_NEEDED:
        if needed not in layers:
            raise SynthesisError(f"{path}: [layers] has no {needed}")

    return Template(
        height=nm("row", "height"),
        site=nm("row", "site"),
        site_name=site_name,
        track_pitch=nm("row", "track_pitch"),
        signal_tracks=tuple(signal_tracks),
        rail_width=nm("rails", "width"),
        nwell=(nm("nwell", "bottom"), nm("nwell", "top")),
        nwell_overhang=nm("nwell", "overhang"),
        psd=(nm("psd", "bottom"), nm("psd", "top")),
        psd_overhang=nm("psd", "overhang"),
        substrate_tie_activ=span("substrate_tie", "activ"),
        substrate_tie_psd=span("substrate_tie", "psd"),
        well_tie_activ=span("well_tie", "activ"),
        tie_contact_size=nm("tie_contacts", "size"),
        tie_contact_pitch=nm("tie_contacts", "pitch"),
        tie_contact_first=nm("tie_contacts", "first"),
        n_band=(nm("bands", "n_bottom"), nm("bands", "n_top")),
        p_band=(nm("bands", "p_bottom"), nm("bands", "p_top")),
        contact_row=(nm("contact_row", "low"), nm("contact_row", "high")),
        layers=layers,
    )


# -----------------------------------------------------------------------------
# Band check
# -----------------------------------------------------------------------------

def check_bands(template, rules):
    nwell_bottom = template.nwell[0]
    n_top, p_bottom = template.n_band[1], template.p_band[0]
    n_limit = nwell_bottom - rules.nm("NW.d")
    p_limit = nwell_bottom + rules.nm("NW.c")
    gap = rules.nm("Cnt.a") + 2 * rules.nm("Cnt.e")

    problems = []
    if n_top > n_limit:
        problems.append(f"N band top {n_top} nm is within NW.d of the NWell bottom at "
                        f"{nwell_bottom} nm, limit {n_limit} nm")
    if p_bottom < p_limit:
        problems.append(f"P band bottom {p_bottom} nm is within NW.c of the NWell bottom at "
                        f"{nwell_bottom} nm, limit {p_limit} nm")
    if p_bottom - n_top < gap:
        problems.append(f"band gap {p_bottom - n_top} nm is short of Cnt.a + 2 Cnt.e, "
                        f"limit {gap} nm")
    if problems:
        raise SynthesisError("; ".join(problems))


# -----------------------------------------------------------------------------
# Finger positions
# -----------------------------------------------------------------------------

def outer_rows(rules, template):
    """Poly rows under the N diffusion and over the P diffusion, Gat.d clear of the ties."""
    gate = rules.nm("Gat.a")
    under_low = template.substrate_tie_activ[1] + rules.nm("Gat.d")
    over_high = template.well_tie_activ[0] - rules.nm("Gat.d")
    return {"under": (under_low, under_low + gate), "over": (over_high - gate, over_high)}


def finger_span(rules, template, kind, width):
    """Activ of a finger, toward the rail side of its band.

    A finger stops Gat.b plus Gat.c short of the outer poly row, so that the
    row passes its gate end. One too wide for that sits at the rail side of
    the band and blocks the row where it stands."""
    rows = outer_rows(rules, template)
    clear = rules.nm("Gat.b") + rules.nm("Gat.c")
    if kind == "n":
        low = rows["under"][1] + clear
        if low + width > template.n_band[1]:
            low = template.n_band[0]
        return low, low + width
    high = rows["over"][0] - clear
    if high - width < template.p_band[0]:
        high = template.p_band[1]
    return high - width, high
