"""Verilog models from the typical Liberty"""

import pathlib

from . import liberty, logic
from .library import read_text

POWER_ORDER = ("VPWR", "VGND", "VPB", "VNB")


class VerilogError(ValueError):
    pass


def specify_delay(timing, table, what):
    """Return the middle entry of one delay table, in ns, as the model's delay."""
    delay = middle(timing, table, what)
    if delay < 0:
        raise VerilogError(f"{what} {table} is {delay} ns at the middle of its table, and a specify delay cannot be negative")
    return delay


def path_line(name, timing, output, path):
    """One specify path with the middle rise and fall delays of a timing group."""
    what = f"{name} {timing.attribute('related_pin')} to {output}"
    rise = specify_delay(timing, "cell_rise", what)
    fall = specify_delay(timing, "cell_fall", what)
    return f"        {path} = ({liberty.number(rise)}, {liberty.number(fall)});"


def middle(group, table, what):
    """The middle entry of a constraint table, in ns; it may be negative."""
    found = group.find(table)
    if len(found) != 1:
        raise VerilogError(f"{what} has {len(found)} {table} tables, not one")
    _, rows = liberty.vector(found[0], f"{what} {table}")
    row = rows[len(rows) // 2]
    return row[len(row) // 2]


def latch_body(name, latches, inputs, outputs):
    """The state and output of a latch that is transparent while its enable is high."""
    if len(latches) != 1:
        raise VerilogError(f"{name} has {len(latches)} latch groups, not one")
    group = latches[0]
    state = group.names[0]
    enable, data = group.attribute("enable"), group.attribute("data_in")
    names = [pin.names[0] for pin in inputs]
    for pin in (enable, data):
        if pin not in names:
            raise VerilogError(f"{name} latch reads {pin}, which is not an input")
    lines = ["", f"    reg {state};", "", f"    always @({data} or {enable})", f"        if ({enable})",
             f"            {state} = {data};"]
    for pin in outputs:
        function = pin.attribute("function")
        if function.strip("() ") != state:
            raise VerilogError(f"{name} output {pin.names[0]} has function {function}, not the latch state {state}")
        lines.append(f"    assign {pin.names[0]} = {state};")
    return lines


def latch_paths(name, group, inputs, outputs):
    """Specify paths, setup, hold and pulse width of a latch from its tables."""
    enable, data = group.attribute("enable"), group.attribute("data_in")
    paths = []
    for pin in outputs:
        output = pin.names[0]
        for timing in pin.find("timing"):
            related = timing.attribute("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if kind == "combinational" and related == data:
                paths.append(path_line(name, timing, output, f"({data} => {output})"))
            elif kind == "rising_edge" and related == enable:
                paths.append(path_line(name, timing, output, f"(posedge {enable} => ({output} +: {data}))"))
            else:
                raise VerilogError(f"{name} {related} to {output} is a {kind} arc, which the latch model cannot hold")
    checks = {}
    for pin in inputs:
        for timing in pin.find("timing"):
            kind = timing.attribute("timing_type")
            what = f"{name} {kind} of {pin.names[0]}"
            if kind in ("setup_falling", "hold_falling") and pin.names[0] == data:
                checks[kind] = {edge: middle(timing, f"{edge}_constraint", what) for edge in ("rise", "fall")}
            elif kind == "min_pulse_width" and pin.names[0] == enable:
                checks[kind] = middle(timing, "rise_constraint", what)
            else:
                raise VerilogError(f"{what} is a check that the latch model cannot hold")
    for kind in ("setup_falling", "hold_falling", "min_pulse_width"):
        if kind not in checks:
            raise VerilogError(f"{name} has no {kind} table")
    for edge, word in (("rise", "posedge"), ("fall", "negedge")):
        setup = liberty.number(checks["setup_falling"][edge])
        hold = liberty.number(checks["hold_falling"][edge])
        paths.append(f"        $setuphold(negedge {enable}, {word} {data}, {setup}, {hold});")
    paths.append(f"        $width(posedge {enable}, {liberty.number(checks['min_pulse_width'])});")
    return paths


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
    latches = cell.find("latch")
    if latches:
        lines += latch_body(name, latches, inputs, outputs)
        paths = latch_paths(name, latches[0], inputs, outputs)
    else:
        for pin in outputs:
            output = pin.names[0]
            tree = logic.parse(pin.attribute("function"))
            for read in logic.pins(tree):
                if read not in [port.names[0] for port in inputs]:
                    raise VerilogError(f"{name} output {output} reads {read}, which is not an input")
            lines += ["", f"    assign {output} = {logic.verilog(tree)};"]
            for timing in pin.find("timing"):
                paths.append(path_line(name, timing, output, f"({timing.attribute('related_pin')} => {output})"))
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
