"""Verilog models from the typical Liberty"""

import pathlib

from . import liberty, logic
from .library import read_text

POWER_ORDER = ("VPWR", "VGND", "VPB", "VNB")


class VerilogError(ValueError):
    pass


def specify_delay(timing, table, what):
    """Return the middle entry of one delay table, in ns, as the model's delay."""
    groups = timing.find(table)
    if len(groups) != 1:
        raise VerilogError(f"{what} has {len(groups)} {table} tables, not one")
    _, _, values = liberty.table(groups[0], f"{what} {table}")
    middle = values[len(values) // 2]
    delay = middle[len(middle) // 2]
    if delay < 0:
        raise VerilogError(f"{what} {table} is {delay} ns at the middle of its table, and a specify delay cannot be negative")
    return delay


def module(cell, source):
    """Return the Verilog text of one Liberty cell group."""
    name = cell.names[0]
    pins = cell.find("pin")
    power = [pin.names[0] for pin in cell.find("pg_pin")]
    inputs, outputs = [], []
    for pin in pins:
        direction = pin.attribute("direction")
        if direction == "input":
            inputs.append(pin)
        elif direction == "output":
            outputs.append(pin)
        else:
            raise VerilogError(f"{name} pin {pin.names[0]} has direction {direction}, which the writer cannot model")
    ports = [pin.names[0] for pin in outputs] + [pin.names[0] for pin in inputs]
    power = [port for port in POWER_ORDER if port in power]

    lines = [f"// {name}: written by the relatchgen characteriser (python3 -m char verilog) from",
             f"// {source}. Remake it with make lib; do not edit it.",
             "`timescale 1ns / 1ps", "", "`celldefine", f"module {name} ("]
    lines += [f"    {port}{',' if number < len(ports) - 1 else ''}" for number, port in enumerate(ports)]
    if power:
        lines += ["`ifdef USE_POWER_PINS", f"    {', ' if ports else ''}{', '.join(power)}", "`endif"]
    lines.append(");")
    lines += [f"    output {pin.names[0]};" for pin in outputs]
    lines += [f"    input {pin.names[0]};" for pin in inputs]
    if power:
        lines += ["`ifdef USE_POWER_PINS"] + [f"    inout {port};" for port in power] + ["`endif"]

    paths = []
    for pin in outputs:
        output = pin.names[0]
        tree = logic.parse(pin.attribute("function"))
        for read in logic.pins(tree):
            if read not in [port.names[0] for port in inputs]:
                raise VerilogError(f"{name} output {output} reads {read}, which is not an input")
        lines += ["", f"    assign {output} = {logic.verilog(tree)};"]
        for timing in pin.find("timing"):
            related = timing.attribute("related_pin")
            what = f"{name} {related} to {output}"
            rise = specify_delay(timing, "cell_rise", what)
            fall = specify_delay(timing, "cell_fall", what)
            paths.append(f"        ({related} => {output}) = ({liberty.number(rise)}, {liberty.number(fall)});")
    if paths:
        lines += ["", "    specify"] + paths + ["    endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_all(liberty_path, folder):
    """Write folder/CELL.v for every cell of a Liberty file."""
    liberty_path = pathlib.Path(liberty_path)
    library = liberty.parse(read_text(liberty_path, "Liberty", VerilogError))
    cells = library.find("cell")
    if not cells:
        raise VerilogError(f"Liberty {liberty_path} holds no cell")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        path = folder / f"{cell.names[0]}.v"
        path.write_text(module(cell, liberty_path.name))
        print(f"char: wrote {path}", flush=True)
        written.append(path)
    return written
