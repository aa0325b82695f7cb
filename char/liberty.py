"""Liberty writer and reader"""

import re

from .library import PREFIX


class LibertyError(ValueError):
    pass


def number(value):
    """Format a figure with six significant digits."""
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def write_table(name, template, slews, loads, values, indent):
    pad = " " * indent
    rows = (", \\\n" + pad + "    ").join(_row(row) for row in values)
    return [f"{pad}{name} (\"{template}\") {{",
            f"{pad}  index_1 ({_row(slews)});",
            f"{pad}  index_2 ({_row(loads)});",
            f"{pad}  values ({rows});",
            f"{pad}}}"]


def header(library_name, corner, slews, unit_loads, origin=None, constraint_slews=None, criterion=None):
    """Return the opening lines of a library at a corner."""
    name = library_name
    vdd = number(corner["vdd"])
    temp = number(corner["temp"])
    origin = origin or [f"{name}: written by the relatchgen characteriser (python3 -m char) from ngspice runs",
                        "on the netlists of signoff extract. Remake it with make lib; do not edit it."]
    if criterion:
        origin = [*origin, *wrap(criterion)]
    lines = [
        f"/* {origin[0]}", *(f"   {line}" for line in origin[1:-1]), f"   {origin[-1]} */",
        f"library (\"{name}\") {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        "  default_max_transition : 1.5;",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_voltage : {vdd};",
        f"  nom_temperature : {temp};",
        f"  operating_conditions (\"{name.removeprefix(PREFIX)}\") {{",
        "    process : 1;",
        f"    voltage : {vdd};",
        f"    temperature : {temp};",
        "  }",
        f"  default_operating_conditions : \"{name.removeprefix(PREFIX)}\";",
        f"  voltage_map (VPWR, {vdd});",
        "  voltage_map (VGND, 0);",
        f"  voltage_map (VPB, {vdd});",
        "  voltage_map (VNB, 0);",
        "  lu_table_template (\"delay_7x7\") {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(slews)});",
        f"    index_2 ({_row(unit_loads)});",
        "  }",
        "  power_lut_template (\"energy_7x7\") {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_row(slews)});",
        f"    index_2 ({_row(unit_loads)});",
        "  }",
        "  power_lut_template (\"energy_7\") {",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({_row(slews)});",
        "  }",
    ]
    if constraint_slews:
        lines += [
            "  lu_table_template (\"constraint_3x3\") {",
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            f"    index_1 ({_row(constraint_slews)});",
            f"    index_2 ({_row(constraint_slews)});",
            "  }",
            "  lu_table_template (\"width_3\") {",
            "    variable_1 : related_pin_transition;",
            f"    index_1 ({_row(constraint_slews)});",
            "  }",
        ]
    return lines


def wrap(text, width=96):
    """Split a sentence into lines of at most width characters for a comment."""
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] if line else lines


PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
           ("VPWR", "primary_power", "VPB"))


def _pg_pins(names):
    lines = []
    for name, kind, bias in PG_PINS:
        if name not in names:
            continue
        lines.append(f"    pg_pin (\"{name}\") {{")
        lines.append(f"      pg_type : {kind};")
        lines.append(f"      voltage_name : \"{name}\";")
        if kind in ("pwell", "nwell"):
            lines.append("      physical_connection : device_layer;")
        if bias and bias in names:
            lines.append(f"      related_bias_pin : \"{bias}\";")
        lines.append("    }")
    return lines


def _leakage(leakage):
    mean = sum(value for _, value in leakage) / len(leakage)
    lines = [f"    cell_leakage_power : {number(mean)};"]
    for when, value in leakage:
        lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {number(value)};", "    }"]
    return lines


def _input_pin(pin, rise, fall, clock=False):
    """The opening lines of an input pin, left open for its power and timing groups."""
    return [f"    pin (\"{pin}\") {{", "      direction : input;", *(["      clock : true;"] if clock else []),
            f"      capacitance : {number(max(rise, fall))};",
            f"      rise_capacitance : {number(rise)};",
            f"      fall_capacitance : {number(fall)};",
            "      max_transition : 1.5;",
            "      related_power_pin : \"VPWR\";",
            "      related_ground_pin : \"VGND\";"]


def _output_pin(pin, function, max_capacitance, max_transition, arcs):
    """An output pin with a timing and an internal_power group for each arc.

    An arc is (related pin, sense, timing type, slews, loads, tables)."""
    lines = [f"    pin (\"{pin}\") {{",
             "      direction : output;",
             f"      function : \"{function}\";",
             f"      max_capacitance : {number(max_capacitance)};",
             f"      max_transition : {number(max_transition)};",
             "      related_power_pin : \"VPWR\";",
             "      related_ground_pin : \"VGND\";"]
    for related, sense, kind, slews, loads, tables in arcs:
        lines += ["      timing () {",
                  f"        related_pin : \"{related}\";",
                  f"        timing_sense : {sense};",
                  f"        timing_type : {kind};"]
        for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += write_table(table, "delay_7x7", slews, loads, tables[table], 8)
        lines.append("      }")
    for related, _, _, slews, loads, tables in arcs:
        lines += ["      internal_power () {", f"        related_pin : \"{related}\";"]
        for table in ("rise_power", "fall_power"):
            lines += write_table(table, "energy_7x7", slews, loads, tables[table], 8)
        lines.append("      }")
    return lines + ["    }"]


def cell(name, area, power_pins, inputs=(), outputs=(), leakage=(), footprint=None):
    """Return the lines of one combinational cell.

    inputs: [(pin, rise_capacitance, fall_capacitance)]
    outputs: [(pin, function, max_capacitance, max_transition, [arc])], where an arc is
    (related pin, sense, slews, loads, tables)
    leakage: [(when, nW)]
    """
    lines = [f"  cell (\"{name}\") {{", f"    area : {number(area)};"]
    if footprint:
        lines.append(f"    cell_footprint : \"{footprint}\";")
    if leakage:
        lines += _leakage(leakage)
    lines += _pg_pins(power_pins)
    for pin, rise, fall in inputs:
        lines += _input_pin(pin, rise, fall) + ["    }"]
    for pin, function, max_capacitance, max_transition, arcs in outputs:
        lines += _output_pin(pin, function, max_capacitance, max_transition,
                             [(related, sense, "combinational", *rest) for related, sense, *rest in arcs])
    lines.append("  }")
    return lines


def write_vector(name, template, slews, values, indent):
    pad = " " * indent
    return [f"{pad}{name} (\"{template}\") {{", f"{pad}  index_1 ({_row(slews)});",
            f"{pad}  values ({_row(values)});", f"{pad}}}"]


def latch_cell(name, area, footprint, data):
    """Return the lines of a latch transparent while its enable is high.

    data holds "leakage" [(when, nW)], "latch" (enable, data pin), "inputs" [pin], "output" and the tables,
    as latch.liberty_data writes them."""
    enable, data_pin = data["latch"]
    lines = [f"  cell (\"{name}\") {{", f"    area : {number(area)};", f"    cell_footprint : \"{footprint}\";"]
    lines += _leakage(data["leakage"])
    lines += ["    latch (\"IQ\", \"IQN\") {", f"      enable : \"{enable}\";", f"      data_in : \"{data_pin}\";", "    }"]
    lines += _pg_pins(set(data["power_pins"]))
    slews, constraint_slews = data["slews"], data["constraint_slews"]
    for pin in data["inputs"]:
        lines += _input_pin(pin["name"], pin["rise"], pin["fall"], clock=pin["name"] == enable)
        lines.append("      internal_power () {")
        if pin.get("when"):
            lines.append(f"        when : \"{pin['when']}\";")
        lines += write_vector("rise_power", "energy_7", slews, pin["rise_power"], 8)
        lines += write_vector("fall_power", "energy_7", slews, pin["fall_power"], 8)
        lines.append("      }")
        for kind, rise, fall in pin.get("constraints", []):
            lines += ["      timing () {", f"        related_pin : \"{enable}\";", f"        timing_type : {kind};"]
            lines += write_table("rise_constraint", "constraint_3x3", constraint_slews, constraint_slews, rise, 8)
            lines += write_table("fall_constraint", "constraint_3x3", constraint_slews, constraint_slews, fall, 8)
            lines.append("      }")
        if pin.get("min_pulse_width_high"):
            lines += ["      timing () {", f"        related_pin : \"{enable}\";", "        timing_type : min_pulse_width;"]
            lines += write_vector("rise_constraint", "width_3", constraint_slews, pin["min_pulse_width_high"], 8)
            lines.append("      }")
        lines.append("    }")
    output = data["output"]
    lines += _output_pin(output["name"], "IQ", output["max_capacitance"], output["max_transition"],
                         [(related, sense, kind, slews, output["loads"], tables)
                          for related, sense, kind, tables in output["arcs"]])
    lines.append("  }")
    return lines


# Reader: groups, simple attributes and complex attributes

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text):
    position = 0
    tokens = []
    while True:
        match = _TOKEN.match(text, position)
        if match is None:
            rest = text[position:].strip()
            if rest:
                line = text.count("\n", 0, position) + 1
                raise LibertyError(f"unreadable text near line {line}: {rest[:30]!r}")
            return tokens
        position = match.end()
        comment, quoted, symbol, _, word = match.groups()
        if quoted is not None:
            tokens.append(("word", quoted[1:-1].replace("\\\n", "")))
        elif symbol:
            tokens.append(("symbol", symbol))
        elif word:
            tokens.append(("word", word))


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} {name}" if name else kind
            raise LibertyError(f"{self.kind} {' '.join(self.names)} has {len(found)} {label} groups, not one")
        return found[0]

    def attribute(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} {' '.join(self.names)} has no {key}")
        return self.attributes[key]


def parse(text):
    """Return the library group of a Liberty text, refusing a garbled one."""
    tokens = _tokens(text)
    at = 0

    def expect(kind, value=None):
        nonlocal at
        if at >= len(tokens):
            raise LibertyError("the file ends inside a group")
        token = tokens[at]
        if token[0] != kind or (value is not None and token[1] != value):
            raise LibertyError(f"expected {value or kind} but found {token[1]!r}")
        at += 1
        return token[1]

    def arguments():
        nonlocal at
        expect("symbol", "(")
        values = []
        while tokens[at] != ("symbol", ")"):
            if tokens[at] == ("symbol", ","):
                at += 1
                continue
            values.append(expect("word"))
            if at >= len(tokens):
                raise LibertyError("the file ends inside an argument list")
        at += 1
        return values

    def body(group):
        nonlocal at
        while True:
            if at >= len(tokens):
                raise LibertyError(f"{group.kind} {' '.join(group.names)} is not closed")
            if tokens[at] == ("symbol", "}"):
                at += 1
                return group
            key = expect("word")
            if at < len(tokens) and tokens[at] == ("symbol", ":"):
                at += 1
                group.attributes[key] = expect("word")
                if at < len(tokens) and tokens[at] == ("symbol", ";"):
                    at += 1
                continue
            values = arguments()
            if at < len(tokens) and tokens[at] == ("symbol", "{"):
                at += 1
                group.groups.append(body(Group(key, values)))
            else:
                group.complex.setdefault(key, []).append(values)
                if at < len(tokens) and tokens[at] == ("symbol", ";"):
                    at += 1

    kind = expect("word")
    if kind != "library":
        raise LibertyError(f"the file begins with {kind!r}, not library")
    names = arguments()
    expect("symbol", "{")
    library = body(Group(kind, names))
    if at != len(tokens):
        raise LibertyError(f"text follows the library group: {tokens[at][1]!r}")
    return library


def floats(text, what):
    """Return the numbers of one quoted row."""
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise LibertyError(f"{what} holds a row that is not numbers: {text[:40]!r}") from None


def vector(group, what):
    """Return (index_1, rows) of a table group of one or two indices, each row a list of numbers."""
    try:
        index_1 = floats(group.complex["index_1"][0][0], f"{what} index_1")
        rows = [floats(row, f"{what} values") for row in group.complex["values"][0]]
    except (KeyError, IndexError):
        raise LibertyError(f"{what} lacks index_1 or values") from None
    width = len(floats(group.complex["index_2"][0][0], f"{what} index_2")) if "index_2" in group.complex else len(index_1)
    count = len(index_1) if "index_2" in group.complex else 1
    if len(rows) != count or any(len(row) != width for row in rows):
        raise LibertyError(f"{what} has {len(rows)} rows that do not fit its indices")
    return index_1, rows


def table(group, what):
    """Return (index_1, index_2, values) of a table group."""
    if "index_2" not in group.complex:
        raise LibertyError(f"{what} lacks index_2")
    index_1, values = vector(group, what)
    return index_1, floats(group.complex["index_2"][0][0], f"{what} index_2"), values
