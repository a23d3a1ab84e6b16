# Verilog model writer

import math
import re


class VerilogError(ValueError):
    """A cell function the writer cannot turn into Verilog."""


OPERATORS = {"!": "~", "&": "&", "|": "|", "^": "^"}


def expression(function):
    """Liberty-style function text (Y = !A) as a Verilog expression."""
    if not re.fullmatch(r"[A-Za-z0-9_ !&|^()]+", function):
        raise VerilogError(f"function {function!r} has characters the writer does not know")
    return "".join(OPERATORS.get(char, char) for char in function).strip()


def specify(delays, note):
    """A specify block with one rise and fall delay (ns) per path."""
    if not delays:
        raise VerilogError("no path delay for the specify block")
    lines = ["  specify", f"    // {note}"]
    for pin, output, rise, fall in delays:
        if not all(isinstance(value, float) and math.isfinite(value) for value in (rise, fall)):
            raise VerilogError(f"path {pin} to {output} has no finite rise and fall delay")
        lines.append(f"    ({pin} => {output}) = ({rise:g}, {fall:g});")
    lines.append("  endspecify")
    return lines


def write(path, cell_name, inputs, outputs, functions, generator, delays=None, note=""):
    """A combinational model with one continuous assignment per output, and path delays if given."""
    ports = list(inputs) + list(outputs)
    lines = [f"// {cell_name}: written by {generator}; do not edit", "`timescale 1ns/1ps", "",
             f"module {cell_name} ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    for name in outputs:
        if name not in functions:
            raise VerilogError(f"{cell_name}: output {name} has no function")
        lines.append(f"  assign {name} = {expression(functions[name])};")
    if delays is not None:
        lines += specify(delays, note)
    lines += ["endmodule", ""]
    path.write_text("\n".join(lines))
