# =============================================================================
# nuthatch/bench.py    noise bench against the nearest kit cell
# =============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from nuthatch import ROOT, SynthesisError
from nuthatch.logic import output_state
from nuthatch.measure import MeasureError, Waveform, crossing, integral, read_wrdata
from nuthatch.rules import kit_root


def spice_environment(kit):
    """Environment of an ngspice run on the kit under kit/..: the kit's
    variables and one OpenMP thread that sleeps while it waits. libgomp's
    threads spin by default, and two ngspice runs that share two cores then
    took about 110 s for a deck that takes 1 s alone."""
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1",
                OMP_WAIT_POLICY="PASSIVE")

KIT_EXTRACTED = ROOT / "build" / "extracted"
MODELS        = {"sg13_lv_pmos": "p", "sg13_lv_nmos": "n"}

# Sequence timing: every edge is a 100 ps ramp, and edges are 2 ns apart
FIRST_S = 1e-9
STEP_S  = 2e-9
RAMP_S  = 100e-12

# A ratio's denominator is never taken below these
RESOLUTION_FC = 0.01
RESOLUTION_UA = 1.0


class BenchError(SynthesisError):
    """The bench cannot give a figure."""


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


def read_subckt(path, name):
    """Ports and MOS devices of one subcircuit of an extracted or schematic netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from error

    # join continuation lines
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:]
        else:
            lines.append([number, raw])

    ports, devices, inside = None, [], False
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = fields[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            model = next((field for field in fields[1:] if field in MODELS), None)
            if model is None or fields.index(model) != 5:
                raise BenchError(f"{path}:{number}: not a MOS instance of sg13_lv_nmos or sg13_lv_pmos")
            devices.append(Transistor(fields[0], MODELS[model], fields[1], fields[2], fields[3]))
        elif inside and not keyword[0] in "cr.":
            raise BenchError(f"{path}:{number}: cannot read {fields[0]}")
    if ports is None:
        raise BenchError(f"{path}: no .subckt {name}")
    if inside:
        raise BenchError(f"{path}: .subckt {name} has no .ends")
    if not devices:
        raise BenchError(f"{path}: .subckt {name} holds no transistor")
    return ports, devices


def check_input_pins(path, devices, inputs):
    """Every input pin must reach transistor gates only."""
    for device in devices:
        for terminal in (device.drain, device.source):
            if terminal in inputs:
                raise BenchError(f"{path}: input pin {terminal} reaches the source or drain of {device.name}")


def output_stage(path, devices, output):
    """(device, terminal away from the output) for each transistor on the output net."""
    stage = {"p": [], "n": []}
    for device in devices:
        ends = (device.drain, device.source)
        if output in ends:
            other = ends[1] if ends[0] == output else ends[0]
            if other == output:
                raise BenchError(f"{path}: {device.name} has both ends on {output}")
            stage[device.kind].append((device, other))
    if not stage["p"] or not stage["n"]:
        raise BenchError(f"{path}: no PMOS and NMOS with an end on {output}")
    return stage


# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

def sequence(inputs):
    """Edges (pin, level), one at a time from all inputs low.

    Each input toggles away and back in every state of the others, so that
    driven, floating and switching states all occur.
    """
    levels = {pin: False for pin in inputs}
    edges = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for count in range(2 ** len(others)):
            gray = count ^ (count >> 1)
            for place, other in enumerate(others):
                wanted = bool(gray >> place & 1)
                if levels[other] != wanted:
                    levels[other] = wanted
                    edges.append((other, wanted))
            for _ in range(2):
                levels[pin] = not levels[pin]
                edges.append((pin, levels[pin]))
    return edges


def pwl(edges, pin, vdd, inverted=False):
    level = inverted
    points = [(0.0, level)]
    for index, (name, value) in enumerate(edges):
        if name != pin:
            continue
        start = FIRST_S + index * STEP_S
        points += [(start, level), (start + RAMP_S, value != inverted)]
        level = value != inverted
    return " ".join(f"{time:.4g} {vdd if high else 0}" for time, high in points)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def channel_current(stage, currents, voltages, output, kind):
    """Summed channel current of one side, counted only from VDD toward VSS.

    The PSP model's ids is the channel current's size, so its direction is
    taken from the voltage across the channel: towards the output through a
    PMOS, away from it through an NMOS.
    """
    out = voltages[output]
    total = [0.0] * len(out.times)
    for device, other in stage:
        current, far = currents[device.name], voltages[other]
        for index, value in enumerate(current.values):
            across = far.values[index] - out.values[index]
            if (across > 0) if kind == "p" else (across < 0):
                total[index] += abs(value)
    return Waveform(out.times, total, f"{kind} side of {output}")


def lesser(first, second):
    if first.times != second.times:
        raise MeasureError("the two currents are not sampled together")
    return Waveform(first.times, [min(a, b) for a, b in zip(first.values, second.values)], "lesser")


def ratio(value, kit, resolution):
    return value / max(kit, resolution)


def delays(edges, function, response, vdd, inverted=False):
    """Propagation delay of every edge that switches a driven output to the other level.

    The sources are ideal ramps, so each edge passes half VDD exactly half a
    ramp after it starts. An inverted response is a cell whose output has the
    opposite sense, such as the kit's non-inverting multiplexer beside an
    inverting one: it is timed at the same input edges, switching the other way.
    """
    found = []
    levels = {pin: False for pin, _ in edges}
    for index, (pin, value) in enumerate(edges):
        before = output_state(function, levels)
        levels[pin] = value
        after = output_state(function, levels)
        if "Z" in (before, after) or before == after:
            continue
        start = FIRST_S + index * STEP_S
        effect = crossing(response, vdd / 2, (after == "1") != inverted, after=start)
        if effect > start + STEP_S:
            raise MeasureError(f"{response.name} switched only {effect - start:.3g} s after the edge of {pin}")
        found.append(effect - start - RAMP_S / 2)
    if not found:
        raise BenchError("the sequence switches no driven output")
    return found


def figures(supply, output, stage, currents, voltages, edges, function, vdd, inverted=False):
    """Shoot-through, peak current, mean delay and energy of one cell over the
    sequence; an inverted cell's output is timed in the opposite sense."""
    drawn = Waveform(supply.times, [-value for value in supply.values], supply.name)
    p_side = channel_current(stage["p"], currents, voltages, output, "p")
    n_side = channel_current(stage["n"], currents, voltages, output, "n")
    start, stop = supply.times[0], supply.times[-1]
    tpd = delays(edges, function, voltages[output], vdd, inverted)
    return {"qst_fc": integral(lesser(p_side, n_side), start, stop) * 1e15,
            "peak_ua": max(drawn.values) * 1e6,
            "tpd_ps": sum(tpd) / len(tpd) * 1e12,
            "energy_fj": vdd * integral(drawn, start, stop) * 1e15}


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

@dataclass
class Instance:
    prefix: str
    cell: str
    netlist: Path
    ports: list
    devices: list
    pins: dict        # the nq cell's pin name to this cell's, with ! for an inverted one
    output: str
    stage: dict

    def net(self, name):
        if name == "VSS":
            return "0"
        return f"{self.prefix}_{name}".lower()

    def inner(self, name):
        return self.net(name) if name in self.ports else f"x{self.prefix}.{name}".lower()

    def probe(self, device):
        kind = "pmos" if device.kind == "p" else "nmos"
        return f"@n.x{self.prefix}.{device.name}.nsg13_lv_{kind}[ids]".lower()


def instance(prefix, cell, netlist, pins, inputs):
    ports, devices = read_subckt(netlist, cell)
    mapped = {pin: name.lstrip("!") for pin, name in pins.items()}
    missing = set(mapped.values()) - set(ports)
    if missing:
        raise BenchError(f"{netlist}: {cell} has no port {', '.join(sorted(missing))}")
    check_input_pins(netlist, devices, {mapped[pin] for pin in inputs})
    output = next(name for pin, name in mapped.items() if pin not in inputs)
    return Instance(prefix, cell, Path(netlist), ports, devices, pins, output,
                    output_stage(netlist, devices, output))


def deck_text(cell, instances, edges, vdd, models, load_ff, stop):
    lines = [f"* noise bench of {cell.name} beside {instances[1].cell}"] + models
    lines += [f".include {unit.netlist.resolve()}" for unit in instances]
    vectors = []
    for unit in instances:
        lines.append(f"vdd_{unit.prefix} {unit.net('VDD')} 0 {vdd}")
        for pin in cell.inputs:
            name = unit.pins[pin]
            port = name.lstrip("!")
            lines.append(f"v_{unit.prefix}_{port} {unit.net(port)} 0 pwl({pwl(edges, pin, vdd, name.startswith('!'))})")
        lines.append(f"x{unit.prefix} {' '.join(unit.net(port) for port in unit.ports)} {unit.cell}")
        lines.append(f"c_{unit.prefix} {unit.net(unit.output)} 0 {load_ff:g}f")
    lines += [".control", "set num_threads=1"]
    saved = []
    for unit in instances:
        vectors += [f"i(vdd_{unit.prefix})", f"v({unit.net(unit.output)})"]
        for side in "pn":
            for device, other in unit.stage[side]:
                saved.append(unit.probe(device))
                vectors.append(unit.probe(device))
                if other != "VSS" and f"v({unit.inner(other)})" not in vectors:
                    vectors.append(f"v({unit.inner(other)})")
    lines += [f"save all {' '.join(saved)}",
              f"tran 1p {stop:.4g} 0 5p",
              f"wrdata noise.txt {' '.join(vectors)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run_noise(cell, netlist, kit_netlist, folder, vdd, models):
    """Simulates both cells over the sequence; returns the figures by name."""
    if not cell.kit_cell or not cell.kit_pins:
        raise BenchError(f"cells.toml gives no kit cell and pin map for {cell.name}")
    if cell.noise_load_ff <= 0:
        raise BenchError(f"cells.toml gives no noise load for {cell.name}")
    if len(cell.outputs) != 1:
        raise BenchError(f"{cell.name}: the bench drives one output")
    function = cell.outputs[0]
    own = {pin: pin for pin in cell.inputs} | {function.pin: function.pin}
    instances = [instance("nq", cell.name, netlist, own, cell.inputs),
                 instance("kit", cell.kit_cell, kit_netlist, cell.kit_pins, cell.inputs)]
    edges = sequence(list(cell.inputs))
    stop = FIRST_S + len(edges) * STEP_S

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, vectors = deck_text(cell, instances, edges, vdd, models, cell.noise_load_ff, stop)
    (folder / "noise.cir").write_text(text)
    (folder / "noise.txt").unlink(missing_ok=True)
    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"no ngspice start-up file at {init}")
    shutil.copyfile(init, folder / ".spiceinit")
    environment = spice_environment(kit_root())
    try:
        done = subprocess.run(["ngspice", "-b", "noise.cir"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True,
                              text=True)
    except OSError as error:
        raise BenchError(f"cannot run ngspice: {error}") from error
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed; see {folder / 'ngspice.log'}")

    waves = read_wrdata(folder / "noise.txt", vectors)
    if waves[vectors[0]].times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the transient ended at {waves[vectors[0]].times[-1]:.4g} s of {stop:.4g} s")
    results = {}
    for unit in instances:
        stage = unit.stage
        currents = {device.name: waves[unit.probe(device)] for side in "pn" for device, _ in stage[side]}
        voltages = {unit.output: waves[f"v({unit.net(unit.output)})"]}
        for side in "pn":
            for _, other in stage[side]:
                voltages[other] = (Waveform(waves[vectors[0]].times, [0.0] * len(waves[vectors[0]].times), "VSS")
                                   if other == "VSS" else waves[f"v({unit.inner(other)})"])
        inverted = unit.pins[function.pin].startswith("!")
        results[unit.prefix] = figures(waves[f"i(vdd_{unit.prefix})"], unit.output, stage, currents, voltages,
                                       edges, function, vdd, inverted)
    return report(results["nq"], results["kit"])


def report(own, kit):
    for name, values in (("own", own), ("kit", kit)):
        for key in ("qst_fc", "peak_ua", "tpd_ps", "energy_fj"):
            if key not in values:
                raise BenchError(f"the {name} cell has no figure {key}")
    return {"qst_fc": own["qst_fc"], "kit_qst_fc": kit["qst_fc"],
            "qst_ratio": ratio(own["qst_fc"], kit["qst_fc"], RESOLUTION_FC),
            "peak_ua": own["peak_ua"], "kit_peak_ua": kit["peak_ua"],
            "peak_ratio": ratio(own["peak_ua"], kit["peak_ua"], RESOLUTION_UA),
            "tpd_ps": own["tpd_ps"], "kit_tpd_ps": kit["tpd_ps"], "tpd_ratio": own["tpd_ps"] / kit["tpd_ps"],
            "energy_fj": own["energy_fj"], "kit_energy_fj": kit["energy_fj"],
            "energy_ratio": own["energy_fj"] / kit["energy_fj"]}
