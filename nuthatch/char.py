# =============================================================================
# nuthatch/char.py    ngspice characterisation of extracted cells
# =============================================================================

import json
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nuthatch import ROOT, SynthesisError
from nuthatch.bench import BenchError, read_subckt, spice_environment
from nuthatch.logic import arcs, output_state, parse, evaluate, states, timing_sense
from nuthatch.measure import (MeasureError, Waveform, crossing, delay, greatest, integral, read_operating_point,
                              read_wrdata, transition)
from nuthatch.rules import kit_root

LIMITS = ROOT / "signoff" / "nq.limits.toml"

# Table grid for drive 1; loads scale with drive. The third point of each
# (0.1 ns, 10 fF) gives the input capacitance and the Verilog delays.
SLEWS_NS = (0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0)
LOADS_PF = (0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2)
POINT    = (2, 2)

# Kit thresholds, as fractions of the swing
DELAY_AT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Stimulus timing
START_S   = 100e-12
OPEN_S    = 50e-12          # energy is counted from here, once the initial conditions have let go
SETTLE_S  = 500e-12
DRIVE_OHM = 10e3            # pessimistic output resistance of a drive-1 stage, for run lengths
OPEN_OHM  = 1e15
SETTLED   = 0.02            # the output must end this close to its rail, as a share of VDD

# Disable arcs are timed with the output held at half VDD, as another
# driver on a bus would hold it, until the cell's current into it has fallen
# to this share of its driven value.
DISABLE_AT = 0.1
HELD_STEP_S = 1e-12         # longest time step of a held run

MODELS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
ERRORS = re.compile(r"error|timestep too small|aborted|singular matrix|could not find", re.IGNORECASE)


class CharacterisationError(SynthesisError):
    """A simulation failed or gave no figure."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{path}: {error}") from error
    corners = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacterisationError(f"{path}: corner {entry.get('name', '?')}: {error}") from error
        if corner.process not in MODELS:
            raise CharacterisationError(f"{path}: corner {corner.name}: no models for process {corner.process}")
        corners.append(corner)
    if not corners:
        raise CharacterisationError(f"{path}: no corner")
    return corners


def grid(cell):
    return list(SLEWS_NS), [load * cell.drive for load in LOADS_PF]


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def subckt_ports(netlist, name):
    try:
        return read_subckt(netlist, name)[0]
    except BenchError as error:
        raise CharacterisationError(str(error)) from error


def bench_text(cell, corner, netlist):
    ports = subckt_ports(netlist, cell.name)
    expected = set(cell.inputs) | {output.pin for output in cell.outputs} | {"VDD", "VSS"}
    if set(ports) != expected:
        raise CharacterisationError(f"{netlist}: ports {' '.join(ports)} are not those of cells.toml "
                                    f"({' '.join(sorted(expected))})")

    params = [f"vdd={corner.vdd}", "tr=1e-10"]
    params += [f"v0_{pin}=0 v1_{pin}=0" for pin in cell.inputs]
    params += [f"cl_{o.pin}=1e-14 zi_{o.pin}=0 rz_{o.pin}={OPEN_OHM:g} z0_{o.pin}=0 z1_{o.pin}=0"
               for o in cell.outputs]
    start = f"{START_S:g}"

    lines = [f"* {cell.name} characterisation bench, {corner.name}",
             f".lib cornerMOSlv.lib {MODELS[corner.process]}",
             f".include {Path(netlist).resolve()}",
             f".param {' '.join(params)}",
             f".temp {corner.temp:g}",
             ".option reltol=1e-4",
             "",
             "vdd VDD 0 {vdd}",
             "vss VSS 0 0"]
    for pin in cell.inputs:
        lines.append(f"v_{pin} {pin} 0 pwl(0 {{v0_{pin}}} {start} {{v0_{pin}}} {{{start}+tr}} {{v1_{pin}}})")
    lines.append(f"xdut {' '.join(ports)} {cell.name}")
    for output in cell.outputs:
        pin = output.pin
        lines += [f"cl_{pin} {pin} 0 {{cl_{pin}}}",
                  f"rz_{pin} {pin} zd_{pin} {{rz_{pin}}}",
                  f"vz_{pin} zd_{pin} 0 pwl(0 {{z0_{pin}}} {start} {{z0_{pin}}} {{{start}+tr}} {{z1_{pin}}})",
                  f".ic v({pin})={{zi_{pin}}}"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass
class Run:
    name: str
    params: dict
    vectors: tuple
    stop: float = 0.0
    step: float = 0.0

    @property
    def file(self):
        return f"{self.name}.txt"


def defaults(cell):
    params = {"tr": 1e-10}
    for pin in cell.inputs:
        params[f"v0_{pin}"] = params[f"v1_{pin}"] = 0.0
    for output in cell.outputs:
        params.update({f"cl_{output.pin}": 1e-14, f"zi_{output.pin}": 0.0, f"rz_{output.pin}": OPEN_OHM,
                       f"z0_{output.pin}": 0.0, f"z1_{output.pin}": 0.0})
    return params


def ramp_s(slew_ns):
    # The table's slew is the 20 to 80 % time of a straight ramp
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def held_step(ramp):
    # The held current falls as fast as the cell's own stages let go of the
    # output, which a slow ramp does not slow, so the step is bounded in time
    # as well as by the ramp.
    return min(HELD_STEP_S, ramp / 50)


def edge_run(name, cell, corner, related, start, end, slew_ns, load_pf, output_start, hold=()):
    params = defaults(cell)
    params["tr"] = ramp_s(slew_ns)
    for pin in cell.inputs:
        params[f"v0_{pin}"] = corner.vdd if start[pin] else 0.0
        params[f"v1_{pin}"] = corner.vdd if end[pin] else 0.0
    for output in cell.outputs:
        params[f"cl_{output.pin}"] = load_pf * 1e-12
        params[f"zi_{output.pin}"] = output_start[output.pin]
    for pin in hold:
        params[f"rz_{pin}"] = 1.0
        params[f"z0_{pin}"] = params[f"z1_{pin}"] = params[f"zi_{pin}"] = corner.vdd / 2
    settle = SETTLE_S + 8 * DRIVE_OHM / cell.drive * load_pf * 1e-12
    stop = START_S + params["tr"] + settle
    step = max(0.5e-12, min(params["tr"], 5 * DRIVE_OHM / cell.drive * load_pf * 1e-12) / 20)
    if hold:
        # the held output does not move, so the load does not lengthen the run
        stop = START_S + params["tr"] + SETTLE_S
        step = held_step(params["tr"])
    vectors = tuple(f"v({pin})" for pin in cell.inputs) + tuple(f"v({o.pin})" for o in cell.outputs)
    vectors += ("i(vdd)", f"i(v_{related})") + tuple(f"i(vz_{pin})" for pin in hold)
    return Run(name, params, vectors, stop, step)


def leakage_run(name, cell, corner, values):
    params = defaults(cell)
    for pin in cell.inputs:
        params[f"v0_{pin}"] = params[f"v1_{pin}"] = corner.vdd if values[pin] else 0.0
    return Run(name, params, ("i(vdd)",) + tuple(f"i(v_{pin})" for pin in cell.inputs))


def output_run(name, cell, corner, output, values, rising, slew_ns):
    params = defaults(cell)
    params["tr"] = ramp_s(slew_ns)
    for pin in cell.inputs:
        params[f"v0_{pin}"] = params[f"v1_{pin}"] = corner.vdd if values[pin] else 0.0
    params[f"cl_{output.pin}"] = 0.0
    params[f"rz_{output.pin}"] = 1.0
    params[f"z0_{output.pin}"] = 0.0 if rising else corner.vdd
    params[f"z1_{output.pin}"] = corner.vdd if rising else 0.0
    params[f"zi_{output.pin}"] = params[f"z0_{output.pin}"]
    stop = START_S + params["tr"] + SETTLE_S
    return Run(name, params, (f"v({output.pin})", f"i(vz_{output.pin})"), stop, params["tr"] / 50)


# -----------------------------------------------------------------------------
# Session
# -----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, fed run by run."""

    def __init__(self, folder, log):
        self.folder = Path(folder)
        self.log = log
        self.count = 0
        self.runs = 0
        kit = kit_root()
        init = kit / "libs.tech" / "ngspice" / ".spiceinit"
        if not init.is_file():
            raise CharacterisationError(f"no ngspice start-up file at {init}")
        shutil.copyfile(init, self.folder / ".spiceinit")
        if shutil.which("ngspice") is None:
            raise CharacterisationError("ngspice is not on the PATH")
        environment = spice_environment(kit)
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.send(["set num_threads=1", "set rndseed=1"], "start")

    def send(self, commands, what):
        self.count += 1
        marker = f"@@end {self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise CharacterisationError(f"ngspice stopped before {what}") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CharacterisationError(f"ngspice stopped during {what}:\n" + "".join(lines[-20:]))
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.write(f"---- {what}\n" + "".join(lines))
        failed = [line for line in lines if ERRORS.search(line) and "echo" not in line]
        if failed:
            raise CharacterisationError(f"ngspice reported during {what}:\n" + "".join(failed[:10]))
        return lines

    def load(self, bench):
        self.send([f"source {bench}"], f"loading {bench}")

    def run(self, run):
        self.runs += 1
        (self.folder / run.file).unlink(missing_ok=True)
        commands = [f"alterparam {key.lower()}={value:.6g}" for key, value in run.params.items()]
        commands.append("reset")
        stop = float(f"{run.stop:.6g}")
        if run.stop:
            commands.append(f"tran {run.step:.4g} {stop:.6g} 0 {run.step:.4g}")
        else:
            commands.append("op")
        commands.append(f"wrdata {run.file} {' '.join(run.vectors)}")
        # Every run's plot is dropped once written, because ngspice slows each
        # run down as the plots of a session pile up (three times over 800 runs).
        commands.append("destroy all")
        self.send(commands, run.name)
        names = [vector for vector in run.vectors]
        path = self.folder / run.file
        if run.stop:
            waves = read_wrdata(path, names)
            end = waves[names[0]].times[-1]
            if end < stop * (1 - 1e-9):
                raise CharacterisationError(f"{run.name}: the transient ended at {end:.6g} s of {stop:.6g} s")
            return waves
        return read_operating_point(path, names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()


# -----------------------------------------------------------------------------
# Measurement of one cell
# -----------------------------------------------------------------------------

def state_key(values):
    return "".join(f"{pin}{int(value)}" for pin, value in sorted(values.items()))


def when(values, pins):
    return "&".join(pin if values[pin] else f"!{pin}" for pin in pins)


def output_start(cell, corner, start, end):
    levels = {}
    for output in cell.outputs:
        before, after = output_state(output, start), output_state(output, end)
        if before == "Z":
            # an enabled output starts at the other rail
            before = "0" if after == "1" else "1"
        levels[output.pin] = corner.vdd if before == "1" else 0.0
    return levels


def timing_figures(corner, case, kind, output, waves):
    vdd = corner.vdd
    related = waves[f"v({case.related})"]
    start = crossing(related, DELAY_AT * vdd, case.rising)
    if kind == "three_state_disable":
        held = waves[f"i(vz_{output})"]
        driven = held.at(START_S)
        if abs(driven) < 1e-9:
            raise MeasureError(f"{output} draws {driven:.3g} A while held before the disable edge")
        # The transition is the current's fall from 90 to 10 % of its driven
        # value, since the output voltage itself does not move.
        magnitude = Waveform(held.times, [abs(value) for value in held.values], held.name)
        begin = crossing(magnitude, (1 - DISABLE_AT) * abs(driven), rising=False, after=START_S)
        finish = crossing(magnitude, DISABLE_AT * abs(driven), rising=False, after=begin)
        return {"delay": finish - start, "transition": finish - begin}

    rising = case.output_edge == "rise"
    out = waves[f"v({output})"]
    final = vdd if rising else 0.0
    if abs(out.values[-1] - final) > SETTLED * vdd:
        raise MeasureError(f"{output} ends at {out.values[-1]:.4g} V, not settled at {final:g} V")
    return {"delay": delay(related, out, vdd, case.rising, rising, after=START_S, threshold=DELAY_AT),
            "transition": transition(out, vdd, rising, after=START_S, lower=SLEW_LOW, upper=SLEW_HIGH)}


def energy_figure(corner, case, kind, waves, load_pf, leakage):
    """Energy from VDD, less leakage and, for a driven rise, the load's CV2, in pJ."""
    vdd = corner.vdd
    start = crossing(waves[f"v({case.related})"], DELAY_AT * vdd, case.rising)
    supply = waves["i(vdd)"]
    stop = supply.times[-1]
    charge = -integral(supply, OPEN_S, stop)
    static = leakage[state_key(case.start)] * (start - OPEN_S) + leakage[state_key(case.end)] * (stop - start)
    energy = vdd * charge - static
    if case.output_edge == "rise" and kind != "three_state_disable":
        energy -= load_pf * 1e-12 * vdd * vdd
    return energy * 1e12


def characterise_cell(session, folder, cell, corner, netlist):
    bench = folder / f"bench_{cell.name}.cir"
    bench.write_text(bench_text(cell, corner, netlist))
    session.load(bench.name)
    slews, loads = grid(cell)
    point_slew, point_load = slews[POINT[0]], loads[POINT[1]]
    result = {"cell": cell.name, "corner": corner.name, "slews_ns": slews, "loads_pf": loads,
              "point": {"slew_ns": point_slew, "load_pf": point_load}}

    # Leakage in each input state, in watts while measuring. Liberty gets the
    # power from every source, since gate current through the inputs is a
    # good part of it at the fast corner; energies subtract the supply's own.
    leakage, total = {}, {}
    for values in states(list(cell.inputs)):
        key = state_key(values)
        point = session.run(leakage_run(f"{cell.name}_leak_{key}", cell, corner, values))
        leakage[key] = -point["i(vdd)"] * corner.vdd
        total[key] = leakage[key] - sum(point[f"i(v_{pin})"] * corner.vdd for pin in cell.inputs if values[pin])
    result["leakage_pw"] = [{"when": when(values, cell.inputs), "value": total[state_key(values)] * 1e12}
                            for values in states(list(cell.inputs))]

    # every input edge in every side state at the grid point, for the input
    # capacitance and the energy of edges that leave the output alone
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    passive = {}
    for related in cell.inputs:
        others = [pin for pin in cell.inputs if pin != related]
        for side in states(others):
            for rising in (True, False):
                start, end = dict(side, **{related: not rising}), dict(side, **{related: rising})
                name = f"{cell.name}_{related}_{'rise' if rising else 'fall'}_{state_key(side) or 'none'}"
                kinds = {o.pin: kind_of(o, start, end) for o in cell.outputs}
                levels = output_start(cell, corner, start, end)
                waves = session.run(edge_run(name, cell, corner, related, start, end, point_slew, point_load,
                                             levels))
                source = waves[f"i(v_{related})"]
                charge = integral(source, source.times[0], source.times[-1])
                capacitance[related]["rise" if rising else "fall"].append(abs(charge) / corner.vdd * 1e12)
                if all(kind is None for kind in kinds.values()):
                    supply = waves["i(vdd)"]
                    stop = supply.times[-1]
                    charge = -integral(supply, OPEN_S, stop)
                    energy = corner.vdd * charge - leakage[state_key(start)] * (stop - OPEN_S)
                    passive.setdefault((related, when(side, others)), {})["rise" if rising else "fall"] = \
                        energy * 1e12
    result["capacitance_pf"] = {pin: {edge: sum(values) / len(values) for edge, values in edges.items()}
                                | {"min": min(edges["rise"] + edges["fall"]), "max": max(edges["rise"] + edges["fall"])}
                                for pin, edges in capacitance.items()}
    result["passive_pj"] = [{"pin": pin, "when": condition, **energies}
                            for (pin, condition), energies in sorted(passive.items())]

    # three-state outputs with the driver off
    result["output_capacitance_pf"] = {}
    for output in cell.outputs:
        if output.enable is None:
            continue
        charges = {"rise": [], "fall": []}
        for values in states(list(cell.inputs)):
            if output_state(output, values) != "Z":
                continue
            for rising in (True, False):
                name = f"{cell.name}_{output.pin}_off_{'rise' if rising else 'fall'}_{state_key(values)}"
                waves = session.run(output_run(name, cell, corner, output, values, rising, slews[0]))
                source = waves[f"i(vz_{output.pin})"]
                charge = integral(source, source.times[0], source.times[-1])
                charges["rise" if rising else "fall"].append(abs(charge) / corner.vdd * 1e12)
        all_values = charges["rise"] + charges["fall"]
        result["output_capacitance_pf"][output.pin] = {
            "rise": sum(charges["rise"]) / len(charges["rise"]), "fall": sum(charges["fall"]) / len(charges["fall"]),
            "min": min(all_values), "max": max(all_values)}

    # each arc in every side state that switches the output; its delay and
    # transition tables take the slowest state at each point, since a slow
    # select edge can make another state the slowest
    result["arcs"] = []
    for arc in arcs(cell):
        found = []
        for case in arc.cases:
            key = state_key(dict(case.side)) or "none"
            levels = output_start(cell, corner, case.start, case.end)
            tables = {"delay": [], "transition": [], "energy": []}
            for row, slew in enumerate(slews):
                for name in tables:
                    tables[name].append([])
                for column, load in enumerate(loads):
                    run_name = (f"{cell.name}_{arc.output}_{arc.related}_{arc.kind}_{arc.output_edge}_{key}_"
                                f"{row}{column}")
                    waves = session.run(edge_run(run_name, cell, corner, case.related, case.start, case.end, slew,
                                                 load, levels))
                    timed = waves
                    if arc.kind == "three_state_disable":
                        timed = session.run(edge_run(f"{run_name}_held", cell, corner, case.related, case.start,
                                                     case.end, slew, load, levels, [arc.output]))
                    figures = timing_figures(corner, case, arc.kind, arc.output, timed)
                    figures["energy"] = energy_figure(corner, case, arc.kind, waves, load, leakage)
                    for name in tables:
                        tables[name][-1].append(figures[name])
            found.append({"side": key, "when": when(dict(case.side), [pin for pin, _ in case.side]) or None,
                          "delay_ns": [[value * 1e9 for value in row] for row in tables["delay"]],
                          "transition_ns": [[value * 1e9 for value in row] for row in tables["transition"]],
                          "energy_pj": tables["energy"]})
        result["arcs"].append({
            "output": arc.output, "related": arc.related, "kind": arc.kind, "edge": arc.output_edge,
            "sense": timing_sense(arc.kind, arc.cases),
            "delay_ns": greatest([state["delay_ns"] for state in found]),
            "transition_ns": greatest([state["transition_ns"] for state in found]),
            "states": found})
    return result


def kind_of(output, start, end):
    before, after = output_state(output, start), output_state(output, end)
    if before == after:
        return None
    if "Z" not in (before, after):
        return "combinational"
    return "three_state_enable" if before == "Z" else "three_state_disable"


# -----------------------------------------------------------------------------
# Corner
# -----------------------------------------------------------------------------

def characterise(cells, corner, extracted, out):
    """Every cell at one corner, in one ngspice session; writes out/CORNER/results.json."""
    folder = Path(out) / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    results = []
    runs = 0
    with open(folder / "ngspice.log", "w") as log:
        session = Session(folder, log)
        try:
            for cell in cells:
                netlist = Path(extracted) / f"{cell.name}.spice"
                if not netlist.is_file():
                    raise CharacterisationError(f"no extracted netlist {netlist}")
                try:
                    results.append(characterise_cell(session, folder, cell, corner, netlist))
                except MeasureError as error:
                    raise CharacterisationError(f"{cell.name} at {corner.name}: {error}") from error
        finally:
            runs = session.runs
            session.close()
    document = {"corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                           "temp": corner.temp}, "runs": runs, "cells": results}
    target = folder / "results.json"
    target.write_text(json.dumps(document, indent=1) + "\n")
    return target
