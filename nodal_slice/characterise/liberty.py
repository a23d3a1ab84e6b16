# Liberty writer

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import corners, tables

GENERATOR = "nodal_slice.characterise"
DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")


class LibertyError(ValueError):
    """A library that cannot be written or read."""


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    tables: dict

    def value(self, name, slew, load):
        return self.tables[name][(slew, load)]


@dataclass
class Cell:
    name: str
    area: float
    inputs: dict
    outputs: dict
    arcs: list
    leakage: dict
    supplies: dict = field(default_factory=lambda: {"IOVDD": "primary_power", "IOVSS": "primary_ground"})


@dataclass
class Library:
    name: str
    process: str
    vdd: float
    temp: float
    cells: list
    source: str = ""


def file_name(corner):
    """Library name of a corner (nodal_slice_tt_3p3V_25C)."""
    return corners.library_name(corner)


# Format values
def number(value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"value {value!r} is not a finite number")
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def grid(name, points, where):
    """Table rows over the slew index (rows) and the load index (columns)."""
    rows = []
    for slew in tables.SLEWS:
        row = []
        for load in tables.LOADS:
            if (slew, load) not in points:
                raise LibertyError(f"{where}: {name} has no value at {slew} ns and {load} pF")
            try:
                row.append(number(points[(slew, load)]))
            except LibertyError as error:
                raise LibertyError(f"{where}: {name} at {slew} ns and {load} pF: {error}") from error
        rows.append('"' + ", ".join(row) + '"')
    return rows


def table_lines(name, template, points, where, indent):
    pad = " " * indent
    rows = grid(name, points, where)
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({index(tables.SLEWS)});",
             f"{pad}  index_2 ({index(tables.LOADS)});",
             f"{pad}  values ( \\"]
    lines += [f"{pad}    {row}{',' if count < len(rows) - 1 else ''} \\" for count, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


# Write a library
def header(library):
    vdd, temp = number(library.vdd), number(library.temp)
    lines = [f"/* {library.name}: written by {GENERATOR}"]
    if library.source:
        lines.append(f"   from {library.source}")
    lines += ["   Delays from input 50 % to output 50 %, slews 10 % to 90 % of the supply.",
              "   Energies in pJ: from the supplies, less leakage and, on the edge that charges",
              "   the load, less the load's C VDD^2. Do not edit. */",
              f"library ({library.name}) {{",
              "  delay_model : table_lookup;",
              "  time_unit : \"1ns\";",
              "  voltage_unit : \"1V\";",
              "  current_unit : \"1mA\";",
              "  pulling_resistance_unit : \"1kohm\";",
              "  leakage_power_unit : \"1pW\";",
              "  capacitive_load_unit (1, pf);",
              "  nom_process : 1;",
              f"  nom_voltage : {vdd};",
              f"  nom_temperature : {temp};",
              f"  operating_conditions ({library.name}) {{",
              "    process : 1;",
              f"    voltage : {vdd};",
              f"    temperature : {temp};",
              "  }",
              f"  default_operating_conditions : {library.name};",
              f"  voltage_map (IOVDD, {vdd});",
              "  voltage_map (IOVSS, 0);"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {tables.DELAY_PCT};",
                  f"  output_threshold_pct_{edge} : {tables.DELAY_PCT};",
                  f"  slew_lower_threshold_pct_{edge} : {tables.SLEW_LOWER_PCT};",
                  f"  slew_upper_threshold_pct_{edge} : {tables.SLEW_UPPER_PCT};"]
    lines += ["  slew_derate_from_library : 1;",
              "  default_max_transition : " + number(max(tables.SLEWS)) + ";",
              "  default_max_capacitance : " + number(max(tables.LOADS)) + ";"]
    for name, variable in ((DELAY_TEMPLATE, "lu_table_template"), (ENERGY_TEMPLATE, "power_lut_template")):
        first = "input_net_transition" if name == DELAY_TEMPLATE else "input_transition_time"
        lines += [f"  {variable} ({name}) {{",
                  f"    variable_1 : {first};",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({index(tables.SLEWS)});",
                  f"    index_2 ({index(tables.LOADS)});",
                  "  }"]
    return lines


def cell_lines(cell):
    where = cell.name
    power = next(name for name, kind in cell.supplies.items() if kind == "primary_power")
    ground = next(name for name, kind in cell.supplies.items() if kind == "primary_ground")
    if not cell.leakage:
        raise LibertyError(f"{where}: no leakage state")
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(cell.area)};",
             f"    cell_leakage_power : {number(sum(cell.leakage.values()) / len(cell.leakage))};"]
    for name, kind in cell.supplies.items():
        lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};", f"      pg_type : {kind};", "    }"]
    for state, value in cell.leakage.items():
        lines += ["    leakage_power () {", f"      when : \"{state}\";", f"      value : {number(value)};",
                  f"      related_pg_pin : {power};", "    }"]
    for pin, caps in cell.inputs.items():
        rise, fall = caps["rise"], caps["fall"]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      related_power_pin : {power};", f"      related_ground_pin : {ground};",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(max(tables.SLEWS))};", "    }"]
    for pin, function in cell.outputs.items():
        lines += [f"    pin ({pin}) {{", "      direction : output;", f"      function : \"{function}\";",
                  f"      related_power_pin : {power};", f"      related_ground_pin : {ground};",
                  f"      max_capacitance : {number(max(tables.LOADS))};"]
        arcs = [arc for arc in cell.arcs if arc.output == pin]
        if not arcs:
            raise LibertyError(f"{where}: output {pin} has no arc")
        for arc in arcs:
            lines += ["      timing () {", f"        related_pin : \"{arc.pin}\";",
                      f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            for name in TIMING_TABLES:
                if name not in arc.tables:
                    raise LibertyError(f"{where}: arc {arc.pin} to {pin} has no {name}")
                lines += table_lines(name, DELAY_TEMPLATE, arc.tables[name], f"{where} {arc.pin} to {pin}", 8)
            lines.append("      }")
        for arc in arcs:
            lines += ["      internal_power () {", f"        related_pin : \"{arc.pin}\";",
                      f"        related_pg_pin : {power};"]
            for name in ENERGY_TABLES:
                if name not in arc.tables:
                    raise LibertyError(f"{where}: arc {arc.pin} to {pin} has no {name}")
                lines += table_lines(name, ENERGY_TEMPLATE, arc.tables[name], f"{where} {arc.pin} to {pin}", 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def text(library):
    lines = header(library)
    for cell in library.cells:
        lines += cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path, library):
    """Write the whole library, or nothing if any table or figure is missing."""
    body = text(library)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)
    return path
