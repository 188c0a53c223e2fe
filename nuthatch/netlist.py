# =============================================================================
# nuthatch/netlist.py    cell netlist reader and finger folding
# =============================================================================

import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import networkx

from nuthatch import SynthesisError
from nuthatch.rules import GRID_NM

MODELS         = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RAILS          = ("VDD", "VSS")
BULK           = {"n": "VSS", "p": "VDD"}
RAIL_SPELLINGS = {"VDD", "VSS", "GND", "0"}
DIRECTIONS     = ("I", "O", "B")

# Sizes are scaled in Decimal, because binary floats put values such as
# 1.12e-6 a hair off the grid.
SCALE_NM = {"": Decimal(10) ** 9, "u": Decimal(1000), "n": Decimal(1), "p": Decimal("0.001")}
PININFO  = re.compile(r"\*\.pininfo\b", re.IGNORECASE)
NUMBER   = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)


class NetlistError(SynthesisError):
    """The netlist cannot be turned into a circuit."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int
    ng: int
    line: int


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str
    drain: str
    gate: str
    source: str
    w: int
    l: int


class Circuit:
    rails = RAILS

    def __init__(self, name, path, ports, devices, directions):
        self.name = name
        self.path = path
        self.ports = list(ports)
        self.directions = dict(directions)
        self.devices = list(devices)
        self.fingers = [finger for device in self.devices for finger in split(device)]
        self.nets = sorted({net for device in self.devices
                            for net in (device.drain, device.gate, device.source, device.bulk)})
        self.signal_ports = [port for port in self.ports if port not in RAILS]
        self.gate_nets = sorted({device.gate for device in self.devices})

        self.graphs = {}
        for kind in ("n", "p"):
            graph = networkx.MultiGraph()
            for finger in self.fingers:
                if finger.kind == kind:
                    graph.add_edge(finger.drain, finger.source, key=(finger.device, finger.index),
                                   gate=finger.gate, w=finger.w)
            self.graphs[kind] = graph

        self.terminals = {net: [] for net in self.nets}
        for finger in self.fingers:
            self.terminals[finger.drain].append((finger, "drain"))
            self.terminals[finger.source].append((finger, "source"))

    def diffusion_terminals(self, net):
        return list(self.terminals.get(net, []))

    def __repr__(self):
        return f"Circuit({self.name!r}, {len(self.devices)} devices, {len(self.fingers)} fingers)"


# -----------------------------------------------------------------------------
# Folding
# -----------------------------------------------------------------------------

def split(device):
    # Odd fingers are listed source-gate-drain, so neighbouring fingers of one
    # device face each other with the same net and can share diffusion.
    width = device.w // device.ng
    fingers = []
    for index in range(device.ng):
        drain, source = (device.drain, device.source) if index % 2 == 0 else (device.source, device.drain)
        fingers.append(Finger(device.name, index, device.kind, drain, device.gate, source, width,
                              device.l))
    return fingers


def finger_count(w, ng, band, fail):
    if ng is not None:
        if w % (ng * GRID_NM):
            fail(f"w={w} nm in ng={ng} fingers gives {w / ng:g} nm a finger, off the {GRID_NM} nm grid")
        if w // ng > band:
            fail(f"finger width {w // ng} nm (w={w} nm, ng={ng}) exceeds the {band} nm device band")
        return ng

    count = -(-w // band)
    if w % (count * GRID_NM):
        fail(f"w={w} nm needs {count} fingers to fit the {band} nm device band, but {w / count:g} nm "
             f"is off the {GRID_NM} nm grid; give ng= or a width that is a multiple of "
             f"{count * GRID_NM} nm")
    return count


# -----------------------------------------------------------------------------
# Lines
# -----------------------------------------------------------------------------

def logical_lines(path, text):
    lines = []
    # A $ or ; anywhere starts a comment, so net names must not contain them.
    # A *.PININFO line is a comment to SPICE but is kept as a statement.
    for number, raw in enumerate(text.splitlines(), start=1):
        body = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if PININFO.match(body):
            lines.append([number, body])
            continue
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            statements = [line for line in lines if not PININFO.match(line[1])]
            if not statements:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + body[1:].strip()
            continue
        lines.append([number, body])
    return [(number, re.sub(r"\s*=\s*", "=", body)) for number, body in lines]


def to_nm(text, fail, what):
    match = NUMBER.fullmatch(text)
    unit = match.group(2).lower() if match else None
    if unit not in SCALE_NM:
        fail(f"cannot read {what}={text} (sizes are plain metres or carry n, u or p)")
    try:
        value = Decimal(match.group(1)) * SCALE_NM[unit]
    except InvalidOperation:
        fail(f"cannot read {what}={text}")
    if value <= 0:
        fail(f"{what}={text} is not a positive size")
    if value != value.to_integral_value() or int(value) % GRID_NM:
        fail(f"{what}={text} ({value.normalize():f} nm) is off the {GRID_NM} nm grid")
    return int(value)


def rail_like(net):
    return net.rstrip("!").upper() in RAIL_SPELLINGS and net not in RAILS


# -----------------------------------------------------------------------------
# Instances
# -----------------------------------------------------------------------------

def read_instance(number, body, rules, template, fail):
    fields = body.split()
    name = fields[0]
    if name[0].upper() not in "XM":
        fail(f"{name} is not a transistor instance; only sg13_lv_nmos and sg13_lv_pmos "
             f"are supported")

    positional = []
    for field in fields[1:]:
        if "=" in field:
            break
        positional.append(field)
    parameters = fields[1 + len(positional):]
    if len(positional) == 5:
        model = positional[4]
        if model.lower() not in MODELS:
            fail(f"{name} uses unknown device model {model}; only sg13_lv_nmos and "
                 f"sg13_lv_pmos are supported")
    else:
        fail(f"cannot parse {name}: expected 'NAME D G S B MODEL w= l= [ng=]', found "
             f"{len(positional)} fields before the parameters")
    kind = MODELS[model.lower()]
    drain, gate, source, bulk = positional[:4]

    values = {}
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        key = key.lower()
        if not key or not value or "=" in value:
            fail(f"cannot parse parameter '{parameter}' of {name}")
        if key == "m":
            fail(f"{name} has m={value}; m= is refused, give the total width as w= and "
                 f"the finger count as ng=")
        if key not in ("w", "l", "ng"):
            fail(f"{name} has unknown parameter {key}=; only w, l and ng are read")
        if key in values:
            fail(f"{name} gives {key}= twice")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            fail(f"{name} has no {key}=")

    w = to_nm(values["w"], fail, "w")
    l = to_nm(values["l"], fail, "l")
    ng = None
    if "ng" in values:
        if not values["ng"].isdigit() or int(values["ng"]) < 1:
            fail(f"{name} has ng={values['ng']}; ng must be a whole number of at least 1")
        ng = int(values["ng"])

    minimum = rules.nm("Gat.a")
    if l < minimum:
        fail(f"{name} has l={l} nm, below Gat.a ({minimum} nm)")
    if l != minimum:
        fail(f"{name} has l={l} nm; placement and drawing handle only Gat.a ({minimum} nm) "
             f"so far, and a shorter drawn gate would not match the netlist")
    if bulk != BULK[kind]:
        fail(f"{name} ({model}) has its bulk on {bulk}; it must be tied to {BULK[kind]}")

    ng = finger_count(w, ng, template.band_width(kind), fail)
    return Device(name, kind, drain, gate, source, bulk, w, l, ng, number)


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def read_netlist(path, rules, template):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error})") from error
    last_line = max(1, len(text.splitlines()))

    name = None
    ports = []
    subckt_line = None
    closed = False
    ended = False
    devices = []
    device_lines = {}
    spellings = {}
    pininfo = []

    for number, body in logical_lines(path, text):
        def fail(reason, number=number):
            raise NetlistError(f"{path}:{number}: {reason}")

        keyword = body.split()[0].lower()
        if ended:
            fail("text after .end")

        # pin directions
        if PININFO.match(body):
            if name is None or closed:
                fail("*.PININFO outside .subckt")
            pininfo.append((number, body.split()[1:]))
            continue

        # subckt header
        if keyword == ".subckt":
            if name is not None:
                fail(f"second .subckt; only one cell (.subckt {name} on line {subckt_line}) "
                     f"is read from a file")
            fields = body.split()[1:]
            if not fields:
                fail(".subckt has no name")
            if any("=" in field for field in fields):
                fail(".subckt parameters are not read")
            name, ports, subckt_line = fields[0], fields[1:], number
            seen = set()
            for port in ports:
                if port in seen:
                    fail(f"port {port} is repeated in .subckt {name}")
                seen.add(port)
                if rail_like(port):
                    fail(f"port {port} clashes with the rails; name them exactly VDD and VSS")
                if port.lower() in spellings and spellings[port.lower()] != port:
                    fail(f"port {port} differs from port {spellings[port.lower()]} only in case")
                spellings[port.lower()] = port
            for rail in RAILS:
                if rail not in ports:
                    fail(f"rail {rail} is not a port of .subckt {name}")
            continue

        # subckt end
        if keyword == ".ends":
            if name is None or closed:
                fail(".ends without .subckt")
            fields = body.split()[1:]
            if len(fields) > 1 or (fields and fields[0].lower() != name.lower()):
                fail(f".ends {' '.join(fields)} does not close .subckt {name}")
            closed = True
            continue

        if keyword == ".end":
            if name is not None and not closed:
                fail(f".end inside .subckt {name}")
            ended = True
            continue

        if keyword.startswith("."):
            fail(f"unsupported statement {body.split()[0]}")

        if name is None:
            fail(f"{body.split()[0]} comes before any .subckt")
        if closed:
            fail(f"{body.split()[0]} comes after .ends of {name}")

        device = read_instance(number, body, rules, template, fail)

        # names and nets
        if device.name.lower() in device_lines:
            fail(f"device {device.name} is repeated (first on line {device_lines[device.name.lower()]})")
        device_lines[device.name.lower()] = number
        for net in (device.drain, device.gate, device.source, device.bulk):
            if rail_like(net):
                fail(f"net {net} of {device.name} clashes with the rails; use VDD or VSS, "
                     f"or another name")
            if net.lower() in spellings and spellings[net.lower()] != net:
                fail(f"net {net} of {device.name} differs from {spellings[net.lower()]} "
                     f"only in case")
            spellings[net.lower()] = net
        devices.append(device)

    # structure
    if name is None:
        raise NetlistError(f"{path}:{last_line}: end of file with no .subckt")
    if not closed:
        raise NetlistError(f"{path}:{last_line}: end of file inside .subckt {name} (no .ends)")
    if not devices:
        raise NetlistError(f"{path}:{subckt_line}: .subckt {name} holds no devices")

    touched = {net for device in devices
               for net in (device.drain, device.gate, device.source, device.bulk)}
    for port in ports:
        if port not in touched:
            raise NetlistError(f"{path}:{subckt_line}: port {port} of .subckt {name} "
                               f"is on no device")

    driven = set(ports) | {net for device in devices for net in (device.drain, device.source)}
    for device in devices:
        if device.gate not in driven:
            raise NetlistError(f"{path}:{device.line}: gate net {device.gate} of {device.name} "
                               f"is floating (no drain or source drives it and it is not a port)")

    directions = read_pininfo(path, name, ports, subckt_line, pininfo)
    for device in devices:
        for net in (device.drain, device.source):
            if directions.get(net) == "I":
                raise NetlistError(f"{path}:{device.line}: input pin {net} reaches the source or "
                                   f"drain of {device.name}; an input pin must drive gates only")

    return Circuit(name, path, ports, devices, directions)


def read_pininfo(path, name, ports, subckt_line, lines):
    if not lines:
        raise NetlistError(f"{path}:{subckt_line}: .subckt {name} has no *.PININFO line; mark "
                           f"each port I, O or B")
    directions, marked = {}, {}
    for number, entries in lines:
        for entry in entries:
            port, separator, direction = entry.rpartition(":")
            if not separator or not port or direction.upper() not in DIRECTIONS:
                raise NetlistError(f"{path}:{number}: cannot read *.PININFO entry '{entry}'; "
                                   f"write PORT:I, PORT:O or PORT:B")
            if port not in ports:
                raise NetlistError(f"{path}:{number}: *.PININFO marks {port}, which is not a "
                                   f"port of .subckt {name}")
            if port in marked:
                raise NetlistError(f"{path}:{number}: port {port} is marked twice in *.PININFO "
                                   f"(first on line {marked[port]})")
            if port in RAILS and direction.upper() != "B":
                raise NetlistError(f"{path}:{number}: rail {port} is marked {direction}; "
                                   f"rails are B")
            directions[port], marked[port] = direction.upper(), number
    for port in ports:
        if port not in directions:
            raise NetlistError(f"{path}:{lines[0][0]}: port {port} of .subckt {name} is "
                               f"missing from *.PININFO")
    return directions
