# =============================================================================
# tech/measure_template.py    row template measured from SG13G2 cells
# =============================================================================

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nuthatch import TECH, SynthesisError
from nuthatch.rules import load_rules
from nuthatch.template import check_bands, load_template
from make_rules import format_um, kit_root

OUTPUT = TECH / "sg13g2_9t.toml"
GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"

FAMILIES = re.compile(r"sg13g2_(inv_|nand|nor|einvn_|ebufn_|mux)")
NWELL_BOTTOM = 1750
SIGNAL_TRACKS = (2, 7)

# template name, layer name in the layer properties file
LAYERS = {
    "Activ":       "Activ.drawing",
    "GatPoly":     "GatPoly.drawing",
    "Cont":        "Cont.drawing",
    "Metal1":      "Metal1.drawing",
    "Metal1.pin":  "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "pSD":         "pSD.drawing",
    "NWell":       "NWell.drawing",
    "prBoundary":  "prBoundary.boundary",
    "Via1":        "Via1.drawing",
    "Metal2":      "Metal2.drawing",
}


# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------

def read_text(kit, path):
    try:
        return (kit / path).read_text()
    except OSError as error:
        raise SynthesisError(f"{path}: {error}") from error


def read_layers(kit):
    # The stream map holds only the metal and via layers, so the layer
    # numbers come from the layer properties file, which lists every layer.
    try:
        root = ElementTree.fromstring(read_text(kit, LAYER_FILE))
    except ElementTree.ParseError as error:
        raise SynthesisError(f"{LAYER_FILE}: {error}") from error
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            found[name.strip()] = source.strip()
    layers = {}
    for key, name in LAYERS.items():
        match = re.fullmatch(r"(\d+)/(\d+)", found.get(name, ""))
        if not match:
            raise SynthesisError(f"{LAYER_FILE}: no GDS layer for {name}")
        layers[key] = (int(match.group(1)), int(match.group(2)))
    return layers


def read_site(kit):
    text = read_text(kit, CELL_LEF)
    match = re.search(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", text, re.M | re.S)
    if not match:
        raise SynthesisError(f"{CELL_LEF}: no SITE definition")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(2))
    if not size:
        raise SynthesisError(f"{CELL_LEF}: SITE {match.group(1)} has no SIZE")
    return match.group(1), to_dbu(size.group(1)), to_dbu(size.group(2))


def read_track_pitch(kit):
    text = read_text(kit, TECH_LEF)
    match = re.search(r"^\s*LAYER\s+Metal1\s*$(.*?)^\s*END\s+Metal1\b", text, re.M | re.S)
    if not match:
        raise SynthesisError(f"{TECH_LEF}: no LAYER Metal1")
    pitch = re.search(r"^\s*PITCH\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not pitch:
        raise SynthesisError(f"{TECH_LEF}: Metal1 has no PITCH")
    return to_dbu(pitch.group(1))


def to_dbu(text):
    return round(float(text) * 1000)


def read_library(kit):
    path = kit / GDS
    if not path.is_file():
        raise SynthesisError(f"{GDS}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SynthesisError(f"{GDS}: {error}") from error
    if abs(layout.dbu - 0.001) > 1e-12:
        raise SynthesisError(f"{GDS}: database unit {layout.dbu} um, not 1 nm")
    return layout


# -----------------------------------------------------------------------------
# One cell
# -----------------------------------------------------------------------------

def region(layout, cell, pair):
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*pair)))
    shapes.merge()
    return shapes


def single_polygon(shapes):
    polygons = list(shapes.each())
    if len(polygons) != 1:
        raise SynthesisError(f"{len(polygons)} polygons where one is expected")
    return polygons[0]


def single_box(shapes, what):
    polygons = list(shapes.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise SynthesisError(f"{what} is not a single rectangle")
    return polygons[0].bbox()


def nwell_box(layout, cell, layers):
    polygons = list(region(layout, cell, layers["NWell"]).each())
    if len(polygons) != 1 or not polygons[0].is_box():
        return None
    box = polygons[0].bbox()
    return box if box.bottom == NWELL_BOTTOM else None


def edge_band(shapes, width, low, high, edge):
    # Rails and ties run the full cell width at a cell edge, and straps
    # leave them toward the middle of the row, so the band edge facing the
    # cell is the nearest gap edge.
    touching = shapes.interacting(db.Region(db.Box(0, edge - 1, width, edge + 1)))
    gaps = db.Region(db.Box(0, low, width, high)) - shapes
    if touching.is_empty() or gaps.is_empty():
        return None
    if edge == 0:
        span = (touching.bbox().bottom, min(gap.bbox().bottom for gap in gaps.each()))
    else:
        span = (max(gap.bbox().top for gap in gaps.each()), touching.bbox().top)
    if span[0] >= span[1] or not (db.Region(db.Box(0, span[0], width, span[1])) - shapes).is_empty():
        return None
    return span


def contacts(cont, activ, what):
    boxes = sorted((polygon.bbox() for polygon in cont.inside(activ).each()),
                   key=lambda box: box.left)
    if len(boxes) < 2:
        raise SynthesisError(f"{what} has fewer than two contacts")
    sizes = {(box.width(), box.height()) for box in boxes}
    if len(sizes) != 1 or boxes[0].width() != boxes[0].height():
        raise SynthesisError(f"{what} contacts are not one square size")
    pitches = {right.left - left.left for left, right in zip(boxes, boxes[1:])}
    if len(pitches) != 1:
        raise SynthesisError(f"{what} contacts are not on one pitch")
    return boxes[0].width(), pitches.pop(), boxes[0].left


def measure_cell(layout, cell, layers):
    name = cell.name
    boundary = layout.layer(*layers["prBoundary"])
    if cell.bbox_per_layer(boundary).empty():
        raise SynthesisError(f"{name}: no prBoundary")
    frame = cell.bbox_per_layer(boundary)
    if frame.left != 0 or frame.bottom != 0:
        raise SynthesisError(f"{name}: prBoundary does not start at the origin")
    width, height = frame.width(), frame.height()

    nwell = nwell_box(layout, cell, layers)
    if nwell is None:
        return "NWell is not one rectangle starting at 1.75 um"
    activ = region(layout, cell, layers["Activ"])
    psd = region(layout, cell, layers["pSD"])
    metal = region(layout, cell, layers["Metal1"])
    cont = region(layout, cell, layers["Cont"])
    poly = region(layout, cell, layers["GatPoly"])
    nwell_shape = db.Region(nwell)

    # power rails
    bottom_rail = edge_band(metal, width, 0, height // 2, 0)
    top_rail = edge_band(metal, width, height // 2, height, height)
    if bottom_rail is None or top_rail is None:
        raise SynthesisError(f"{name}: Metal1 rail does not span the cell")

    # ties
    substrate_span = edge_band(activ, width, 0, height // 2, 0)
    well_span = edge_band(activ, width, height // 2, height, height)
    if substrate_span is None or well_span is None:
        raise SynthesisError(f"{name}: tie Activ does not span the cell")
    substrate_tie = activ.interacting(db.Region(db.Box(0, -1, width, 1)))
    well_tie = activ.interacting(db.Region(db.Box(0, height - 1, width, height + 1)))
    if not single_polygon(substrate_tie).is_box():
        return "substrate tie Activ is joined to NMOS Activ"
    if not single_polygon(well_tie).is_box():
        return "well tie Activ is joined to PMOS Activ"
    substrate_box = substrate_tie.bbox()
    well_box = well_tie.bbox()
    tie_psd = single_box(psd.interacting(substrate_tie), f"{name}: substrate tie pSD")
    substrate_contacts = contacts(cont, substrate_tie, f"{name}: substrate tie")
    well_contacts = contacts(cont, well_tie, f"{name}: well tie")
    if substrate_contacts != well_contacts:
        raise SynthesisError(f"{name}: substrate and well tie contacts differ")

    # PMOS pSD
    device_psd = single_box(psd.not_interacting(substrate_tie), f"{name}: PMOS pSD")

    # transistor Activ
    device = activ - substrate_tie - well_tie
    nmos = device.outside(nwell_shape)
    pmos = device.inside(nwell_shape)
    if nmos.is_empty() or pmos.is_empty():
        raise SynthesisError(f"{name}: no NMOS or no PMOS Activ")
    if nmos.count() + pmos.count() != device.count():
        raise SynthesisError(f"{name}: Activ crosses the NWell edge")

    # poly contacts between the bands
    # Some cells also contact poly beside an Activ inside a band, so only
    # contacts lying wholly between this cell's own N and P Activ count.
    n_band = (nmos.bbox().bottom, nmos.bbox().top)
    p_band = (pmos.bbox().bottom, pmos.bbox().top)
    poly_contacts = [polygon.bbox() for polygon in cont.inside(poly).outside(activ).each()]
    centres = [box.center().y for box in poly_contacts
               if box.bottom >= n_band[1] and box.top <= p_band[0]]
    if not centres:
        raise SynthesisError(f"{name}: no poly contact between the bands")

    return {
        "name":                  name,
        "height":                height,
        "rail_bottom":           bottom_rail,
        "rail_top":              top_rail,
        "nwell":                 (nwell.bottom, nwell.top),
        "nwell_overhang":        min(-nwell.left, nwell.right - width),
        "psd":                   (device_psd.bottom, device_psd.top),
        "psd_overhang":          min(-device_psd.left, device_psd.right - width),
        "substrate_tie_activ":   (substrate_box.bottom, substrate_box.top),
        "substrate_tie_psd":     (tie_psd.bottom, tie_psd.top),
        "substrate_tie_overhang": min(-tie_psd.left, tie_psd.right - width),
        "well_tie_activ":        (well_box.bottom, well_box.top),
        "tie_contacts":          substrate_contacts,
        "n_band":                n_band,
        "p_band":                p_band,
        "contact_row":           (min(centres), max(centres)),
    }


# -----------------------------------------------------------------------------
# All cells
# -----------------------------------------------------------------------------

AGREE = ("height", "rail_bottom", "rail_top", "nwell", "psd", "substrate_tie_activ",
         "substrate_tie_psd", "well_tie_activ", "tie_contacts")
LEAST = ("nwell_overhang", "psd_overhang", "substrate_tie_overhang")
SPAN = ("n_band", "p_band", "contact_row")


def combine(measures):
    if not measures:
        raise SynthesisError("no cell to measure")
    combined = {}
    for key in AGREE:
        values = {measure[key] for measure in measures}
        if len(values) != 1:
            cells = ", ".join(f"{measure['name']} {measure[key]}" for measure in measures)
            raise SynthesisError(f"{key} differs between cells: {cells}")
        combined[key] = values.pop()
    for key in LEAST:
        combined[key] = min(measure[key] for measure in measures)
    for key in SPAN:
        combined[key] = (min(measure[key][0] for measure in measures),
                         max(measure[key][1] for measure in measures))
    return combined


def measure(kit=None):
    kit = kit_root() if kit is None else Path(kit)
    layers = read_layers(kit)
    site_name, site, height = read_site(kit)
    track_pitch = read_track_pitch(kit)
    layout = read_library(kit)

    measures, discarded = [], []
    for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
        if not FAMILIES.match(cell.name):
            continue
        result = measure_cell(layout, cell, layers)
        if isinstance(result, str):
            discarded.append((cell.name, result))
        else:
            measures.append(result)
    combined = combine(measures)

    if combined["height"] != height:
        raise SynthesisError(f"cell height {combined['height']} nm is not the site height {height} nm")
    if height % track_pitch:
        raise SynthesisError(f"row height {height} nm is not a whole number of tracks")
    for (low, high), centre in ((combined["rail_bottom"], 0), (combined["rail_top"], height)):
        if low + high != 2 * centre:
            raise SynthesisError(f"Metal1 rail {low}..{high} nm is not centred on {centre} nm")
    if combined["rail_bottom"][1] - combined["rail_bottom"][0] != \
            combined["rail_top"][1] - combined["rail_top"][0]:
        raise SynthesisError("the two Metal1 rails differ in width")

    tie_size, tie_pitch, tie_first = combined["tie_contacts"]
    tie_psd = combined["substrate_tie_psd"]
    sections = {
        "row": {
            "height":        height,
            "site":          site,
            "site_name":     site_name,
            "track_pitch":   track_pitch,
            "tracks":        height // track_pitch,
            "signal_tracks": list(SIGNAL_TRACKS),
        },
        "rails": {"width": combined["rail_bottom"][1] - combined["rail_bottom"][0]},
        "nwell": {
            "bottom":   combined["nwell"][0],
            "top":      combined["nwell"][1],
            "overhang": combined["nwell_overhang"],
        },
        "psd": {
            "bottom":   combined["psd"][0],
            "top":      combined["psd"][1],
            "overhang": combined["psd_overhang"],
        },
        "substrate_tie": {
            "activ":        list(combined["substrate_tie_activ"]),
            "psd":          list(tie_psd),
            "psd_overhang": combined["substrate_tie_overhang"],
        },
        "well_tie": {"activ": list(combined["well_tie_activ"])},
        "tie_contacts": {"size": tie_size, "pitch": tie_pitch, "first": tie_first},
        "bands": {
            "n_bottom": combined["n_band"][0],
            "n_top":    combined["n_band"][1],
            "p_bottom": combined["p_band"][0],
            "p_top":    combined["p_band"][1],
        },
        "contact_row": {"low": combined["contact_row"][0], "high": combined["contact_row"][1]},
        "layers": {key: list(pair) for key, pair in layers.items()},
    }
    return {
        "sections":  sections,
        "measured":  [measure["name"] for measure in measures],
        "discarded": discarded,
    }


# -----------------------------------------------------------------------------
# Template writer
# -----------------------------------------------------------------------------

UNITLESS = {("row", "site_name"), ("row", "tracks"), ("row", "signal_tracks")}


def toml_value(section, key, value):
    if section == "layers" or (section, key) in UNITLESS:
        if isinstance(value, str):
            return f'"{value}"'
        if isinstance(value, list):
            return "[" + ", ".join(str(item) for item in value) + "]"
        return str(value)
    if isinstance(value, list):
        return "[" + ", ".join(format_um(item / 1000) for item in value) + "]"
    return format_um(value / 1000)


def wrap(names, prefix):
    lines, line = [], prefix
    for name in names:
        if len(line) + len(name) + 1 > 79 and line != prefix:
            lines.append(line.rstrip())
            line = prefix
        line += name + " "
    lines.append(line.rstrip())
    return lines


def render(result):
    lines = [
        "# Generated by `python3 tech/measure_template.py` from the PDK cells. Do not edit.",
        "# " + "=" * 77,
        "# tech/sg13g2_9t.toml    nine-track row template",
        "# " + "=" * 77,
        f"# Measured from {GDS} in these cells:",
    ]
    lines += wrap(result["measured"], "#   ")
    if result["discarded"]:
        lines.append("# Discarded:")
        lines += [f"#   {name} ({reason})" for name, reason in result["discarded"]]
    lines.append("# Lengths are in um.")
    for section, entries in result["sections"].items():
        lines += ["", f"[{section}]"]
        keys = [f'"{key}"' if "." in key else key for key in entries]
        column = max(len(key) for key in keys)
        for key, quoted in zip(entries, keys):
            lines.append(f"{quoted:<{column}} = {toml_value(section, key, entries[key])}")
        if section == "layers":
            lines.append(f'{"source":<{column}} = "{LAYER_FILE}"')
    return "\n".join(lines) + "\n"


def main():
    try:
        result = measure()
        text = render(result)
        staging = OUTPUT.with_suffix(".toml.new")
        staging.write_text(text)
        try:
            check_bands(load_template(staging), load_rules())
        except SynthesisError:
            staging.unlink()
            raise
    except SynthesisError as error:
        sys.exit(f"measure_template: {error}")
    staging.replace(OUTPUT)
    print(f"measure_template: measured {len(result['measured'])} cells, wrote {OUTPUT}")


if __name__ == "__main__":
    main()
