# Verilog model writer

import re


class VerilogError(ValueError):
    """A cell function the writer cannot turn into Verilog."""


OPERATORS = {"!": "~", "&": "&", "|": "|", "^": "^"}


def expression(function):
    """Liberty-style function text (Y = !A) as a Verilog expression."""
    if not re.fullmatch(r"[A-Za-z0-9_ !&|^()]+", function):
        raise VerilogError(f"function {function!r} has characters the writer does not know")
    return "".join(OPERATORS.get(char, char) for char in function).strip()


def write(path, cell_name, inputs, outputs, functions, generator):
    """A combinational model with one continuous assignment per output."""
    ports = list(inputs) + list(outputs)
    lines = [f"// {cell_name}: written by {generator}; do not edit", "`timescale 1ns/1ps", "",
             f"module {cell_name} ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {name};" for name in outputs]
    for name in outputs:
        if name not in functions:
            raise VerilogError(f"{cell_name}: output {name} has no function")
        lines.append(f"  assign {name} = {expression(functions[name])};")
    lines += ["endmodule", ""]
    path.write_text("\n".join(lines))
