# =============================================================================
# nuthatch/draw.py    GDS writer on the kit's layers
# =============================================================================

import klayout.db as db

from nuthatch import SynthesisError

DBU       = 0.001
LABEL_NM  = 200
LIBRARY   = "nq"
RAILS     = ("VDD", "VSS")
ROUTED    = ("GatPoly", "Cont", "Metal1")


def box(x0, y0, x1, y1):
    return db.Box(int(x0), int(y0), int(x1), int(y1))


def polygons(region):
    """Merged polygons of a region in a fixed order, so that builds compare byte for byte."""
    merged = region.merged()
    return sorted(merged.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom,
                                                      polygon.bbox().right, polygon.bbox().top,
                                                      str(polygon)))


def rectangles(region):
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise SynthesisError(f"writer: Metal1 piece {polygon} is not rectilinear")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


# -----------------------------------------------------------------------------
# Cell shapes
# -----------------------------------------------------------------------------

class CellShapes:
    """Every drawn layer of one cell, with Metal1 and poly kept by net."""

    def __init__(self, routing):
        placement = routing.placement
        template = placement.template
        self.circuit = placement.circuit
        self.name = self.circuit.name
        self.template = template
        self.width = placement.width
        self.height = template.height
        self.sites = placement.sites
        self.layers = {name: db.Region() for name in template.layers}
        self.metal = {}
        self.poly = {}
        self.rails = {net: box(rail.x0, rail.y0, rail.x1, rail.y1)
                      for net, rail in routing.fixed.rails.items()}
        for net in RAILS:
            if net not in self.rails:
                raise SynthesisError(f"{self.name}: writer has no {net} rail")

        # routed shapes
        for layer, shape, net in routing.shapes():
            if layer == "Activ":
                continue
            if layer not in ROUTED:
                raise SynthesisError(f"{self.name}: writer cannot draw {layer} of net {net}")
            drawn = box(shape.x0, shape.y0, shape.x1, shape.y1)
            self.layers[layer].insert(drawn)
            if layer == "Metal1":
                self.metal.setdefault(net, db.Region()).insert(drawn)
            elif layer == "GatPoly":
                self.poly.setdefault(net, db.Region()).insert(drawn)
        for net, rail in self.rails.items():
            self.layers["Metal1"].insert(rail)
            self.metal.setdefault(net, db.Region()).insert(rail)
        for shapes in (self.metal, self.poly):
            for net in shapes:
                shapes[net].merge()
        self.check_shorts("Metal1", self.metal)
        self.check_shorts("GatPoly", self.poly)

        # devices
        for kind, shape in routing.fixed.activ:
            self.layers["Activ"].insert(box(shape.x0, shape.y0, shape.x1, shape.y1))

        self.draw_ties()
        self.draw_wells()
        self.pins = self.pin_patches(routing)

    def check_shorts(self, layer, by_net):
        nets = sorted(by_net)
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                if not by_net[first].interacting(by_net[second]).is_empty():
                    raise SynthesisError(f"{self.name}: nets {first} and {second} touch on {layer}")

    def draw_ties(self):
        template, width = self.template, self.width
        size, pitch, first = template.tie_contact_size, template.tie_contact_pitch, template.tie_contact_first
        overhang = template.psd_overhang

        # substrate and well tie strips
        self.layers["Activ"].insert(box(0, template.substrate_tie_activ[0], width, template.substrate_tie_activ[1]))
        self.layers["Activ"].insert(box(0, template.well_tie_activ[0], width, template.well_tie_activ[1]))
        self.layers["pSD"].insert(box(-overhang, template.substrate_tie_psd[0],
                                      width + overhang, template.substrate_tie_psd[1]))

        # One contact a site, each as far from the cell sides as the first, so
        # that abutted cells keep the tie pitch across the boundary.
        count = (width - 2 * first - size) // pitch + 1
        for low, high in (template.substrate_tie_activ, template.well_tie_activ):
            centre = (low + high) // 2
            for index in range(count):
                x = first + index * pitch
                self.layers["Cont"].insert(box(x, centre - size // 2, x + size, centre + size // 2))

    def draw_wells(self):
        template, width, height = self.template, self.width, self.height
        self.layers["pSD"].insert(box(-template.psd_overhang, template.psd[0],
                                      width + template.psd_overhang, template.psd[1]))
        self.layers["NWell"].insert(box(-template.nwell_overhang, template.nwell[0],
                                        width + template.nwell_overhang, template.nwell[1]))
        self.layers["prBoundary"].insert(box(0, 0, width, height))

    def pin_patches(self, routing):
        """Label point of each port: a pin patch centre, or the middle of a rail."""
        points = {}
        self.landings = {}
        for port in self.circuit.signal_ports:
            if port not in self.metal:
                raise SynthesisError(f"{self.name}: port {port} has no Metal1")
            patches = []
            for element in routing.pins.get(port, []):
                patches += [shape for layer, shape in element.shapes if layer == "Metal1"]
            if not patches:
                raise SynthesisError(f"{self.name}: port {port} has no pin")
            patch = min(patches, key=lambda b: (b.x0, b.y0, b.x1, b.y1))
            points[port] = ((patch.x0 + patch.x1) // 2, (patch.y0 + patch.y1) // 2)
            self.landings[port] = db.Region([box(b.x0, b.y0, b.x1, b.y1) for b in patches])
        for net, rail in self.rails.items():
            points[net] = (rail.center().x, rail.center().y)
        return points

    def pin_metal(self, port):
        """Metal1 pieces of a signal port that hold its pin. A port whose
        pads are joined in poly has other pieces, which Metal2 cannot reach."""
        return self.metal[port].merged().interacting(self.landings[port])

    def obstruction(self):
        """Metal1 that belongs to no pin: inner nets, the rail straps and the
        pieces of a port that hold no pin."""
        region = db.Region()
        for net, metal in sorted(self.metal.items()):
            if net in self.circuit.signal_ports:
                region += metal.merged() - self.pin_metal(net)
                continue
            if net in self.rails:
                metal = metal - db.Region(self.rails[net])
            region += metal
        return region.merged()


# -----------------------------------------------------------------------------
# GDS
# -----------------------------------------------------------------------------

def build_layout(routing):
    shapes = CellShapes(routing)
    layers = shapes.template.layers
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(shapes.name)

    def index(name):
        number, datatype = layers[name]
        return layout.layer(number, datatype)

    for name in sorted(layers):
        region = shapes.layers[name]
        if region.is_empty():
            continue
        target = cell.shapes(index(name))
        for polygon in polygons(region):
            target.insert(polygon)

    # pins and labels
    pin_layer, text_layer = cell.shapes(index("Metal1.pin")), cell.shapes(index("Metal1.text"))
    for port in shapes.circuit.ports:
        if port in shapes.rails:
            pin_layer.insert(shapes.rails[port])
        else:
            for polygon in polygons(shapes.pin_metal(port)):
                pin_layer.insert(polygon)
        x, y = shapes.pins[port]
        text = db.Text(port, db.Trans(db.Point(x, y)))
        text.size = LABEL_NM
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        text_layer.insert(text)
    return layout, shapes


def write_gds(routing, path):
    layout, _ = build_layout(routing)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = LIBRARY
    options.gds2_write_timestamps = False
    options.gds2_write_cell_properties = False
    options.gds2_write_file_properties = False
    layout.write(str(path), options)
