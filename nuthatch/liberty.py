# =============================================================================
# nuthatch/liberty.py    Liberty writer from characterisation results
# =============================================================================

import json
import re
from pathlib import Path

from nuthatch import SynthesisError
from nuthatch.char import DELAY_AT, SLEW_HIGH, SLEW_LOW

LIBRARY = "nq"
SIZE    = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.MULTILINE)


class LibertyError(SynthesisError):
    """Results or views that a Liberty file cannot be written from."""


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def lef_size(path):
    """Width and height of a LEF macro, in um."""
    try:
        match = SIZE.search(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror or error}") from error
    if not match:
        raise LibertyError(f"{path}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


def lef_area(path):
    width, height = lef_size(path)
    return width * height


def index_line(name, values):
    return f'{name} ("{", ".join(number(value) for value in values)}");'


def table(kind, template, slews, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  {index_line('index_1', slews)}",
             f"{pad}  {index_line('index_2', loads)}",
             f"{pad}  values ( \\"]
    for number_of_row, row in enumerate(rows):
        end = ", \\" if number_of_row < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(number(value) for value in row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def scalar(kind, value, indent):
    pad = " " * indent
    return [f"{pad}{kind} (scalar) {{", f'{pad}  values ("{number(value)}");', f"{pad}}}"]


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

def cell_lines(cell, result, area):
    slews, loads = result["slews_ns"], result["loads_pf"]
    leakage = result["leakage_pw"]
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(area)};",
             f"    cell_leakage_power : {number(sum(entry['value'] for entry in leakage) / len(leakage))};"]
    for entry in leakage:
        lines += ["    leakage_power () {", f'      when : "{entry["when"]}";',
                  f"      value : {number(entry['value'])};", "    }"]

    for pin in cell.inputs:
        capacitance = result["capacitance_pf"][pin]
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};",
                  f"      rise_capacitance : {number(capacitance['rise'])};",
                  f"      fall_capacitance : {number(capacitance['fall'])};",
                  f"      max_transition : {number(slews[-1])};"]
        for entry in result["passive_pj"]:
            if entry["pin"] != pin:
                continue
            lines += ["      internal_power () {"]
            if entry["when"]:
                lines.append(f'        when : "{entry["when"]}";')
            for edge in ("rise", "fall"):
                if edge in entry:
                    lines += scalar(f"{edge}_power", entry[edge], 8)
            lines.append("      }")
        lines.append("    }")

    for output in cell.outputs:
        pin = output.pin
        lines += [f"    pin ({pin}) {{",
                  "      direction : output;",
                  f'      function : "{output.function}";']
        if output.three_state:
            off = result["output_capacitance_pf"][pin]
            lines += [f'      three_state : "{output.three_state}";',
                      f"      capacitance : {number((off['rise'] + off['fall']) / 2)};",
                      f"      rise_capacitance : {number(off['rise'])};",
                      f"      fall_capacitance : {number(off['fall'])};"]
        lines.append(f"      max_capacitance : {number(loads[-1])};")

        arcs = [arc for arc in result["arcs"] if arc["output"] == pin]
        groups = {}
        for arc in arcs:
            groups.setdefault((arc["related"], arc["kind"]), []).append(arc)
        for (related, kind), members in groups.items():
            senses = {arc["sense"] for arc in members}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            lines += ["      timing () {",
                      f'        related_pin : "{related}";',
                      f"        timing_sense : {sense};",
                      f"        timing_type : {kind};"]
            for arc in sorted(members, key=lambda arc: arc["edge"], reverse=True):
                edge = arc["edge"]
                lines += table(f"cell_{edge}", "delay_7x7", slews, loads, arc["delay_ns"], 8)
                lines += table(f"{edge}_transition", "delay_7x7", slews, loads, arc["transition_ns"], 8)
            lines.append("      }")

        # energy by related pin and side state, each output edge under Liberty's name
        powers = {}
        for arc in arcs:
            for state in arc["states"]:
                edges = powers.setdefault((arc["related"], state["when"]), {})
                if arc["edge"] in edges:
                    raise LibertyError(f"{cell.name}: two {arc['edge']} energies from {arc['related']}"
                                       f" when {state['when']}")
                edges[arc["edge"]] = state["energy_pj"]
        for (related, condition), edges in powers.items():
            lines += ["      internal_power () {", f'        related_pin : "{related}";']
            if condition:
                lines.append(f'        when : "{condition}";')
            for edge in sorted(edges, reverse=True):
                lines += table(f"{edge}_power", "energy_7x7", slews, loads, edges[edge], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------

def liberty_text(cells, results_path, lef_folder, command):
    try:
        document = json.loads(Path(results_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"{results_path}: {error}") from error
    try:
        corner = document["corner"]
        results = {result["cell"]: result for result in document["cells"]}
    except (KeyError, TypeError) as error:
        raise LibertyError(f"{results_path}: not a results file ({error})") from error
    missing = [cell.name for cell in cells if cell.name not in results]
    if missing or not cells:
        raise LibertyError(f"{results_path}: no results for {', '.join(missing) or 'any cell'}")
    name = f"{LIBRARY}_{corner['name']}"
    slews, loads = results[cells[0].name]["slews_ns"], results[cells[0].name]["loads_pf"]

    lines = [f"/* Generated by `{command}` from ngspice runs on the extracted netlists. */",
             "",
             f"library ({name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             "  capacitive_load_unit (1, pf);",
             f"  input_threshold_pct_rise : {number(DELAY_AT * 100)};",
             f"  input_threshold_pct_fall : {number(DELAY_AT * 100)};",
             f"  output_threshold_pct_rise : {number(DELAY_AT * 100)};",
             f"  output_threshold_pct_fall : {number(DELAY_AT * 100)};",
             f"  slew_lower_threshold_pct_rise : {number(SLEW_LOW * 100)};",
             f"  slew_lower_threshold_pct_fall : {number(SLEW_LOW * 100)};",
             f"  slew_upper_threshold_pct_rise : {number(SLEW_HIGH * 100)};",
             f"  slew_upper_threshold_pct_fall : {number(SLEW_HIGH * 100)};",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;",
             f"  nom_temperature : {number(corner['temp'])};",
             f"  nom_voltage : {number(corner['vdd'])};",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {number(corner['temp'])};",
             f"    voltage : {number(corner['vdd'])};",
             "  }",
             f"  default_operating_conditions : {name};",
             "  lu_table_template (delay_7x7) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f"    {index_line('index_1', slews)}",
             f"    {index_line('index_2', loads)}",
             "  }",
             "  power_lut_template (energy_7x7) {",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f"    {index_line('index_1', slews)}",
             f"    {index_line('index_2', loads)}",
             "  }"]
    for cell in cells:
        area = lef_area(Path(lef_folder) / f"{cell.name}.lef")
        lines += cell_lines(cell, results[cell.name], area)
    lines.append("}")
    return "\n".join(lines) + "\n"
