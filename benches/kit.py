"""Kit sign-off bench"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import playback
from padbench import (KIT_DIODES, OPTRAN_OFF, BenchError, bounded_transient, figure_text, find_model,
                      instance_line, kit_file, kit_subckt, load_ibis, read_columns, read_environment,
                      refuse_build_files, report_cpu, run_deck, split_pads, write_diode_copy)
from padkits import pad_kit

SOVITA_COMMAND = "tclsh bin/sovita"

# The kit's shipped Liberty view of each column
LIBERTY_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_io/lib"
LIBERTY_VIEWS = {
    "typ": "sg13g2_io_typ_1p2V_3p3V_25C.lib",
    "min": "sg13g2_io_slow_1p08V_3p0V_125C.lib",
    "max": "sg13g2_io_fast_1p32V_3p6V_m40C.lib",
}

# sky130_fd_io ships the wrapped gpiov2 pad's views at typ and min only. Its PAD pin holds one
# OUT arc for each drive mode, told apart by the arc's condition. The load index of its timing
# tables is the load of the power tables plus the PAD pin's own capacitance (0.01 pF and
# 1.117215 pF give 1.12721 pF at typ), so that capacitance is taken off each load placed.
SKY130_FOLDER = "sky130A/libs.ref/sky130_fd_io/lib"
SKY130_VIEWS = {
    "typ": "sky130_ef_io__gpiov2_pad_wrapped_tt_tt_025C_1v80_3v30.lib",
    "min": "sky130_ef_io__gpiov2_pad_wrapped_ss_ss_100C_1v60_3v00.lib",
}
SKY130_CELL = "sky130_ef_io__gpiov2_pad_wrapped"
STRONG = (("OE_N", False), ("DM[2]", True), ("DM[1]", True), ("DM[0]", False))

TIME_UNIT = "1ns"
LOAD_UNIT = (1.0, "pf")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
DERATE = "slew_derate_from_library"
TRANSITION_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

# Each judged table: the edge of c2p and of the pad (positive unate), and what is measured
TABLES = {
    "cell_rise": ("rise", "delay"),
    "cell_fall": ("fall", "delay"),
    "rise_transition": ("rise", "transition"),
    "fall_transition": ("fall", "transition"),
}
EDGES = {"rise": "rising", "fall": "falling"}
RUNS = {"model": "Sovita's model", "transistor": "transistor pad"}

# The stimulus is playback's: c2p from 0 to VDD in 100 ps from 1 ns, the model's delay
# parameter at its VDD/2 crossing
EDGE_START = playback.EDGE_START
EDGE_TIME = playback.EDGE_TIME
CROSSING = playback.CROSSING
TIME_STEP = playback.TIME_STEP
TIME_MAX = playback.TIME_MAX
CHUNK = playback.CHUNK
ROUNDS = playback.ROUNDS

# A run lasts this many times the kit's delay plus transition at its load after the edge,
# so a pad that takes twice the kit's time to its upper threshold is still measured
RUN_FACTOR = 2.0


class KitViews:
    """A kit's Liberty views, and the pin, arc and supplies of each model in them."""

    def __init__(self, kit, folder, files, absent=None, cells=None, modes=None, pin="pad",
                 related="c2p", supplies=("vdd", "iovdd"), stimulus="* stimulus", pin_in_load=False):
        self.kit = kit
        self.folder = folder
        self.files = files
        self.absent = absent or {}
        self.cells = cells
        self.modes = modes or {}
        self.pin = pin
        self.related = related
        self.supplies = supplies
        self.stimulus = stimulus
        self.pin_in_load = pin_in_load

    def cell(self, model):
        if self.cells is None:
            return model
        if model not in self.cells:
            raise BenchError(f"the {self.kit} views hold no cell of {model} that the kit bench knows")
        return self.cells[model]

    def arc(self, model):
        return {"pin": self.pin, "related": self.related, "mode": self.modes.get(model)}

    def pin_load(self, library, model):
        # The pad pin's own capacitance in pF where the view's load index holds it
        if not self.pin_in_load:
            return 0.0
        return pad_capacitance(library, self.cell(model), self.pin) * 1e12

    def path(self, column, liberty=None):
        # None when the kit ships no view of the column and none is named
        if liberty:
            return liberty
        if column in self.absent:
            return None
        return kit_file(os.path.join(self.folder, self.files[column]))


KIT_VIEWS = {
    "sg13g2_io": KitViews("sg13g2_io", LIBERTY_FOLDER, LIBERTY_VIEWS,
                          stimulus="* stimulus, with c2p_en at VDD and p2c on its own net"),
    "sky130_fd_io": KitViews(
        "sky130_fd_io", SKY130_FOLDER, SKY130_VIEWS,
        absent={"max": "sky130_fd_io ships no Liberty view of the gpiov2 pad at the max corner "
                       "(ff, VCCD 1.95 V, VDDIO 3.6 V, -40 C), only ff views at VDDIO 5.5 V, "
                       "so the kit bench judges nothing at max"},
        cells={"sky130_fd_io__top_gpiov2_strong": SKY130_CELL,
               "sky130_fd_io__top_gpiov2_strong_slow": SKY130_CELL},
        modes={"sky130_fd_io__top_gpiov2_strong": STRONG + (("SLOW", False),),
               "sky130_fd_io__top_gpiov2_strong_slow": STRONG + (("SLOW", True),)},
        pin="PAD", related="OUT", supplies=("vccd", "vddio"), pin_in_load=True,
        stimulus="* stimulus on OUT, with OE_N at VSS, DM at 110 and IN on its own net"),
}


def kit_views(kit):
    if kit.name not in KIT_VIEWS:
        raise BenchError(f"the kit bench knows no Liberty views of {kit.name}")
    return KIT_VIEWS[kit.name]


# Read a Liberty file

LIBERTY_TOKEN = re.compile(
    r'(?P<space>(?:[ \t\r\n]|\\[ \t]*\r?\n)+)'
    r'|(?P<comment>/\*.*?\*/)'
    r'|(?P<string>"(?:[^"\\]|\\.)*")'
    r'|(?P<punct>[(){}:;,])'
    r'|(?P<word>[^\s(){}:;,"]+)',
    re.DOTALL)


class Group:
    """A Liberty group: its kind, its names, and the statements inside it."""

    def __init__(self, kind, args, line, path):
        self.kind = kind
        self.args = args
        self.line = line
        self.path = path
        self.simple = []
        self.complex = []
        self.groups = []

    @property
    def name(self):
        return os.path.basename(self.path)

    def attribute(self, name):
        values = [value for key, value, _ in self.simple if key == name]
        return values[-1] if values else None

    def complex_values(self, name):
        return [args for key, args, _ in self.complex if key == name]

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or name in group.args)]


def liberty_tokens(text, path):
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        kind = match.lastgroup if match else None
        if kind == "word" and match.group().startswith("/*"):
            raise BenchError(f"{path} line {line}: a comment does not end")
        if kind is None:
            if text[position] == '"':
                raise BenchError(f"{path} line {line}: a string does not end")
            raise BenchError(f"{path} line {line}: cannot read from '{text[position:position + 20]}'")
        value = match.group()
        if kind == "string":
            tokens.append(("string", re.sub(r"\\[ \t]*\r?\n", "", value[1:-1]), line))
        elif kind in ("punct", "word"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def parse_liberty(text, path):
    tokens = liberty_tokens(text, path)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None, tokens[-1][2] if tokens else 1)

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def fail(line, text):
        raise BenchError(f"{path} line {line}: {text}")

    def statements(group, closing):
        while True:
            kind, value, line = take()
            if kind is None:
                if closing:
                    fail(line, f"the group {group.kind} opened at line {group.line} is not closed")
                return
            if value == "}" and kind == "punct":
                if not closing:
                    fail(line, "a '}' closes no group")
                return
            if kind != "word":
                fail(line, f"'{value}' where a statement should start")
            name, start = value, line
            kind, value, line = take()
            if value == ":" and kind == "punct":
                words = []
                while True:
                    kind, value, line = take()
                    if kind is None or (kind == "punct" and value != ","):
                        break
                    words.append(value)
                if value != ";" or not words:
                    fail(line, f"the attribute {name} does not end in a value and ';'")
                group.simple.append((name, " ".join(words), start))
            elif value == "(" and kind == "punct":
                args, current = [], []
                while True:
                    kind, value, line = take()
                    if kind is None:
                        fail(line, f"the '(' of {name} is not closed")
                    if kind == "punct" and value in ",)":
                        if current:
                            args.append(" ".join(current))
                        current = []
                        if value == ")":
                            break
                    elif kind == "punct":
                        fail(line, f"'{value}' inside the parentheses of {name}")
                    else:
                        current.append(value)
                kind, value, line = peek()
                if kind == "punct" and value == "{":
                    take()
                    child = Group(name, args, start, path)
                    statements(child, True)
                    group.groups.append(child)
                else:
                    if kind == "punct" and value == ";":
                        take()
                    group.complex.append((name, args, start))
            else:
                fail(line, f"'{name}' is followed by '{value}', not ':' or '('")

    top = Group("", [], 1, path)
    statements(top, False)
    libraries = top.children("library")
    if len(libraries) != 1 or top.simple or top.complex or len(top.groups) != 1:
        raise BenchError(f"{path} does not hold one library group alone")
    return libraries[0]


def read_liberty(path):
    if not os.path.isfile(path):
        raise BenchError(f"Liberty view {path} does not exist")
    with open(path, errors="replace") as handle:
        return parse_liberty(handle.read(), path)


def liberty_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{where} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where} is '{text}', not a number")
    return value


# The view's header

def view_header(library, supplies=("vdd", "iovdd")):
    where = library.name
    unit = (library.attribute("time_unit") or "").replace(" ", "")
    if unit != TIME_UNIT:
        raise BenchError(f"{where} gives the time_unit {unit or 'nowhere'}, and only {TIME_UNIT} is read")
    loads = library.complex_values("capacitive_load_unit")
    if len(loads) != 1 or len(loads[0]) != 2 or loads[0][1].lower() != LOAD_UNIT[1] \
            or liberty_number(loads[0][0], f"{where} capacitive_load_unit") != LOAD_UNIT[0]:
        given = ", ".join(loads[0]) if len(loads) == 1 else f"{len(loads)} times"
        raise BenchError(f"{where} gives the capacitive_load_unit ({given}), and only (1, pf) is read")

    header = {}
    for name in THRESHOLDS + (DERATE,):
        text = library.attribute(name)
        if text is None:
            raise BenchError(f"{where} gives no {name}")
        header[name] = liberty_number(text, f"{where} {name}")
    for name in THRESHOLDS:
        if not 0.0 < header[name] < 100.0:
            raise BenchError(f"{where} gives {name} = {header[name]:g}, not a percentage inside 0 to 100")
    for edge in EDGES:
        if header[f"slew_lower_threshold_pct_{edge}"] >= header[f"slew_upper_threshold_pct_{edge}"]:
            raise BenchError(f"{where} gives a slew_lower_threshold_pct_{edge} at or above its upper one")
    if not 0.0 < header[DERATE] <= 1.0:
        raise BenchError(f"{where} gives {DERATE} = {header[DERATE]:g}, not inside (0, 1]")

    # Voltages and temperature of the view, to be held against the corner
    voltages = {}
    for args in library.complex_values("voltage_map"):
        if len(args) == 2:
            voltages[args[0].lower()] = liberty_number(args[1], f"{where} voltage_map of {args[0]}")
    for supply in supplies:
        if supply not in voltages:
            raise BenchError(f"{where} gives no voltage_map of {supply}")
    temperature = library.attribute("nom_temperature")
    if temperature is None:
        raise BenchError(f"{where} gives no nom_temperature")
    header["vdd"] = voltages[supplies[0]]
    header["vddio"] = voltages[supplies[1]]
    header["temp"] = liberty_number(temperature, f"{where} nom_temperature")
    return header


def check_corner(header, environment, where):
    for key, name, unit in (("vdd", "SIGNOFF_VDD", "V"), ("vddio", "SIGNOFF_VDDIO", "V"),
                            ("temp", "SIGNOFF_TEMP", "C")):
        given = float(environment[name])
        if abs(header[key] - given) > 1e-6:
            raise BenchError(f"{where} is characterized at {key.upper() if key != 'temp' else 'temperature'} "
                             f"{header[key]:g} {unit}, and the {environment['SIGNOFF_CORNER']} corner "
                             f"runs at {given:g} {unit}")


# The pad pin and its c2p arc

def find_cell(library, cell):
    found = library.children("cell", cell)
    if not found:
        raise BenchError(f"{library.name} has no cell {cell}")
    if len(found) > 1:
        raise BenchError(f"{library.name} has {len(found)} cells {cell}")
    return found[0]


def pad_pin(library, cell, pin="pad"):
    found = find_cell(library, cell).children("pin", pin)
    if not found:
        raise BenchError(f"{library.name} has no pin {pin} in cell {cell}")
    if len(found) > 1:
        raise BenchError(f"{library.name} has {len(found)} pins {pin} in cell {cell}")
    return found[0]


def pad_capacitance(library, cell, pin="pad"):
    # The same figure as ::sovita::flow::libertyCapacitance, in farads
    text = pad_pin(library, cell, pin).attribute("capacitance")
    if text is None:
        raise BenchError(f"{library.name} gives no capacitance of pin {pin} of {cell}")
    return liberty_number(text, f"{library.name} capacitance of pin {pin} of {cell}") * 1e-12


CONDITION_TERM = re.compile(r"^(!?)\s*([A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)\s*(')?$")


def condition_text(literals):
    return " & ".join(("" if asserted else "!") + name for name, asserted in literals)


def condition_literals(text, where):
    """The pins of a when condition that ANDs single pins, each asserted or negated."""
    body = text.strip()
    while body.startswith("(") and body.endswith(")") and "(" not in body[1:-1] and ")" not in body[1:-1]:
        body = body[1:-1].strip()
    literals = {}
    for term in re.split(r"[&*]", body):
        match = CONDITION_TERM.match(term.strip())
        if not match:
            raise BenchError(f"{where} gives the condition '{text}', which is not an AND of pins")
        name, asserted = match.group(2), not (bool(match.group(1)) ^ bool(match.group(3)))
        if literals.get(name, asserted) != asserted:
            raise BenchError(f"{where} gives the condition '{text}', which asserts and negates {name}")
        literals[name] = asserted
    return frozenset(literals.items())


def c2p_arc(library, cell, pin="pad", related="c2p", mode=None):
    """The combinational arc from the related pin, and of the mode's condition when one is given."""
    where = f"{library.name} cell {cell} pin {pin}"
    wanted = f" when {condition_text(mode)}" if mode else ""
    arcs = []
    for timing in pad_pin(library, cell, pin).children("timing"):
        pins = (timing.attribute("related_pin") or "").split()
        # Liberty takes a timing group without timing_type as combinational
        if pins != [related] or (timing.attribute("timing_type") or "combinational") != "combinational":
            continue
        condition = timing.attribute("when")
        # An arc without a condition holds in every mode
        if mode and condition is not None and \
                condition_literals(condition, f"{library.name} line {timing.line}") != frozenset(mode):
            continue
        arcs.append(timing)
    if not arcs:
        raise BenchError(f"{where} has no combinational timing arc of related_pin {related}{wanted}")
    if len(arcs) > 1:
        raise BenchError(f"{where} has {len(arcs)} combinational timing arcs of related_pin {related}"
                         f"{wanted}, at lines {', '.join(str(arc.line) for arc in arcs)}")
    sense = arcs[0].attribute("timing_sense")
    if sense != "positive_unate":
        raise BenchError(f"{where}: the {related} arc at line {arcs[0].line} gives timing_sense "
                         f"{sense or 'nowhere'}, not positive_unate ({related} rising gives {pin} rising)")
    return arcs[0]


def number_list(text, where):
    words = [word.strip() for word in text.split(",")]
    return [liberty_number(word, f"{where}, entry {index + 1}") for index, word in enumerate(words)]


def table_axis(group, template, name, where):
    given = group.complex_values(name) or (template.complex_values(name) if template else [])
    if len(given) != 1 or len(given[0]) != 1:
        raise BenchError(f"{where} gives no single {name}")
    axis = number_list(given[0][0], f"{where} {name}")
    if any(right <= left for left, right in zip(axis, axis[1:])):
        raise BenchError(f"{where} gives an {name} that does not increase: {given[0][0]}")
    return axis


def read_table(library, arc, kind, cell):
    where = f"{library.name} cell {cell} {kind} of the c2p arc"
    groups = arc.children(kind)
    if len(groups) != 1:
        raise BenchError(f"{where}: the arc holds {len(groups)} {kind} tables, not one")
    group = groups[0]
    where = f"{library.name} line {group.line}, cell {cell} {kind}"
    name = group.args[0] if group.args else ""
    templates = library.children("lu_table_template", name)
    if len(templates) != 1:
        raise BenchError(f"{where} names the template '{name}', which the view does not define once")
    template = templates[0]
    variables = (template.attribute("variable_1"), template.attribute("variable_2"))
    if variables != (TRANSITION_VARIABLE, LOAD_VARIABLE):
        raise BenchError(f"{where}: template {name} has the variables {variables[0]} and "
                         f"{variables[1]}, not {TRANSITION_VARIABLE} and {LOAD_VARIABLE}")

    transitions = table_axis(group, template, "index_1", where)
    loads = table_axis(group, template, "index_2", where)
    given = group.complex_values("values")
    if len(given) != 1:
        raise BenchError(f"{where} gives {len(given)} values statements, not one")
    rows = given[0]
    if len(rows) != len(transitions):
        raise BenchError(f"{where} gives {len(rows)} rows of values for {len(transitions)} "
                         f"input transitions")
    values = []
    for index, row in enumerate(rows):
        numbers = number_list(row, f"{where} values row {index + 1}")
        if len(numbers) != len(loads):
            raise BenchError(f"{where} values row {index + 1} holds {len(numbers)} entries for "
                             f"{len(loads)} loads")
        values.append(numbers)
    return {"transitions": transitions, "loads": loads, "values": values, "where": where}


def arc_tables(library, cell, pin="pad", related="c2p", mode=None):
    arc = c2p_arc(library, cell, pin, related, mode)
    return {kind: read_table(library, arc, kind, cell) for kind in TABLES}


def axis_place(axis, value, where, name):
    if len(axis) == 1 and value == axis[0]:
        return 0, 0, 0.0
    if not axis[0] <= value <= axis[-1]:
        raise BenchError(f"{where}: {name} {value:g} lies outside its index, {axis[0]:g} to {axis[-1]:g}")
    right = 1
    while right < len(axis) - 1 and axis[right] < value:
        right += 1
    return right - 1, right, (value - axis[right - 1]) / (axis[right] - axis[right - 1])


def interpolate(table, transition, load):
    # Bilinear in input transition and load, inside the table's index only
    low, high, along = axis_place(table["transitions"], transition, table["where"], "input transition")
    left, right, across = axis_place(table["loads"], load, table["where"], "load")
    values = table["values"]
    near = values[low][left] + (values[low][right] - values[low][left]) * across
    far = values[high][left] + (values[high][right] - values[high][left]) * across
    return near + (far - near) * along


def stimulus_transition(header, edge):
    # The stimulus's time between the view's slew thresholds, in ns of the view's tables
    band = header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]
    return band / 100.0 * EDGE_TIME * 1e9 / header[DERATE]


def kit_points(tables, header):
    # Each table at the stimulus's input transition and at every load of its index_2
    points = {}
    for kind, (edge, _) in TABLES.items():
        table = tables[kind]
        transition = stimulus_transition(header, edge)
        points[kind] = {}
        for load in table["loads"]:
            value = interpolate(table, transition, load)
            if not value > 0.0:
                raise BenchError(f"{table['where']} gives {value:g} ns at {transition * 1e3:.1f} ps "
                                 f"and {load:g} pF, not a positive time")
            points[kind][load] = value
    return points


def run_stops(points):
    # Stop of each edge and load: the edge's end plus twice the kit's delay and transition
    stops = {}
    for edge in EDGES:
        delay, transition = points[f"cell_{edge}"], points[f"{edge}_transition"]
        for load in sorted(set(delay) | set(transition)):
            expected = delay.get(load, max(delay.values())) + transition.get(load, max(transition.values()))
            stop = EDGE_START + EDGE_TIME + RUN_FACTOR * expected * 1e-9
            stops[(edge, load)] = math.ceil(stop * 1e10) / 1e10
    return stops


# Measure a pad's edge

def read_waveforms(path, vectors, stop):
    rows = read_columns(path, vectors, "time")
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} points")
    times = [row[0] for row in rows]
    if any(right < left for left, right in zip(times, times[1:])):
        raise BenchError(f"{path} goes back in time")
    if times[0] != 0.0:
        raise BenchError(f"{path} starts at {times[0]:g} s, not at 0")
    if times[-1] < stop * 0.999999:
        raise BenchError(f"{path} ends at {times[-1]:g} s, before {stop:g} s")
    return {vector: (times, [row[index + 1] for row in rows]) for index, vector in enumerate(vectors)}


def value_at(times, values, instant):
    for index in range(1, len(times)):
        if times[index] >= instant:
            span = times[index] - times[index - 1]
            if span <= 0.0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (instant - times[index - 1]) / span
    return values[-1]


def first_crossing(times, values, level, rising, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
    return None


def measure_edge(waveform, edge, header, vddio, where):
    """Delay and transition of one edge of the pad, in ns of the view's tables."""
    times, values = waveform
    rising = edge == "rise"
    lower = header[f"slew_lower_threshold_pct_{edge}"] / 100.0 * vddio
    upper = header[f"slew_upper_threshold_pct_{edge}"] / 100.0 * vddio
    middle = header[f"output_threshold_pct_{edge}"] / 100.0 * vddio

    # The pad must wait on the side that the edge leaves, as a positive unate output does
    start = value_at(times, values, EDGE_START)
    if (rising and start >= lower) or (not rising and start <= upper):
        side, threshold = ("below", lower) if rising else ("above", upper)
        raise BenchError(f"{where}: the pad is at {start:.3f} V when c2p starts its {EDGES[edge]} edge, "
                         f"not {side} its {'lower' if rising else 'upper'} slew threshold of "
                         f"{threshold:.3f} V, so it does not follow c2p (timing_sense positive_unate)")

    crossed = {}
    for name, level in (("lower slew", lower), ("output", middle), ("upper slew", upper)):
        crossed[name] = first_crossing(times, values, level, rising, EDGE_START)
        if crossed[name] is None:
            raise BenchError(f"{where}: the pad has not crossed its {name} threshold of {level:.3f} V "
                             f"by the end of the run at {times[-1] * 1e9:.2f} ns (it ends at "
                             f"{values[-1]:.3f} V), so the {EDGES[edge]} edge cannot be measured")

    # The stimulus is a straight ramp, so its input threshold crossing is known exactly
    fraction = header[f"input_threshold_pct_{edge}"] / 100.0
    source = EDGE_START + (fraction if rising else 1.0 - fraction) * EDGE_TIME
    delay = crossed["output"] - source
    first, last = ((crossed["lower slew"], crossed["upper slew"]) if rising
                   else (crossed["upper slew"], crossed["lower slew"]))
    transition = (last - first) / header[DERATE]
    return {"delay": delay * 1e9, "transition": transition * 1e9}


def table_errors(points, measured):
    """Error of each table and load in % of the kit's value."""
    errors = {}
    for kind, (edge, quantity) in TABLES.items():
        errors[kind] = {}
        for load, kit in points[kind].items():
            errors[kind][load] = abs(measured[(edge, load)][quantity] - kit) / kit * 100.0
    return errors


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise BenchError("no error to take a median of")
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2.0


def all_errors(errors):
    return [value for kind in TABLES for value in errors[kind].values()]


# Write and run the decks

def model_deck(title, model_file, subckt, environment, loads, edge, stop, data_file, pin_load=0.0):
    rise = 1 if edge == "rise" else 0
    lines = [
        title,
        f".include \"{os.path.abspath(model_file)}\"",
        "",
        "* supplies",
        f"Viovdd iovdd 0 {float(environment['SIGNOFF_VDDIO']):g}",
        "Viovss iovss 0 0",
        "",
        "* one independent copy of the model into each load",
    ]
    for index, load in enumerate(loads):
        lines += [f"Xmodel{index} pad{index} iovdd iovss {subckt} rise={rise} delay={CROSSING:g}",
                  f"Cload{index} pad{index} 0 {external_load(load, pin_load):g}p"]
    lines.append("")
    with open(model_file) as handle:
        vertices = len(loads) * playback.pwl_vertices(handle.read()) + playback.pwl_vertices("\n".join(lines))

    # ngspice may stop at every PWL vertex of every copy, so each one adds a point to the budget,
    # and a run longer than playback's adds its points at the largest step
    limit = vertices + run_budget(stop)
    vectors = [f"v(pad{index})" for index in range(len(loads))]
    lines += ["* the transient operating point of ngspice 45 has no count limit, so it is switched off",
              bounded_transient(stop, TIME_STEP, TIME_MAX, limit, data_file, " ".join(vectors), CHUNK,
                                OPTRAN_OFF), ".end"]
    return "\n".join(lines) + "\n", vectors, limit


def run_budget(stop):
    # Points at the largest step to the stop, and playback's rounds for the edge itself
    return math.ceil(stop / TIME_MAX) + ROUNDS * CHUNK


def external_load(load, pin_load):
    if load - pin_load <= 0.0:
        raise BenchError(f"the load of {load:g} pF does not exceed the pad pin's own {pin_load:g} pF")
    return load - pin_load


def play_model(stem, model_file, subckt, environment, loads, edge, stop, title, kit=None, pin_load=0.0):
    kit = kit or pad_kit("sg13g2_io")
    deck, vectors, limit = model_deck(title, model_file, subckt, environment, loads, edge, stop,
                                      stem + ".txt", pin_load)
    run_deck(environment["SIGNOFF_DIR"], stem, deck, [stem + ".txt"], kit.spiceinit)
    waveforms = read_waveforms(os.path.join(environment["SIGNOFF_DIR"], stem + ".txt"), vectors, stop)
    return {load: waveforms[vector] for load, vector in zip(loads, vectors)}, limit


def transistor_deck(pad, subckt, environment, diodes, load, edge, stop, data_file, kit=None,
                    pin_load=0.0):
    kit = kit or pad_kit("sg13g2_io")
    vdd = float(environment["SIGNOFF_VDD"])
    roles = {"c2p": "c2p", "p2c": "p2c", "pad": "pad"}
    nets = kit.nets(pad, subckt["ports"], "pad", roles, enabled=True)
    lines = [
        *kit.preamble(f"kit bench: {pad} {environment['SIGNOFF_CORNER']}, transistor pad, "
                      f"{EDGES[edge]} edge into {load:g} pF", environment, diodes),
        kit_views(kit).stimulus,
        playback.stimulus_line(edge, vdd),
        "",
        "* pad and load",
        instance_line("pad", kit.cell(pad), subckt["ports"], nets),
        f"Cload pad 0 {external_load(load, pin_load):g}p",
        "",
        "* the transient operating point of ngspice 45 has no count limit, so it is switched off",
        bounded_transient(stop, TIME_STEP, TIME_MAX, run_budget(stop), data_file, "v(pad)",
                          CHUNK, OPTRAN_OFF),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def play_transistor(pad, subckt, environment, diodes, load, edge, stop, kit=None, pin_load=0.0):
    kit = kit or pad_kit("sg13g2_io")
    stem = f"kit_{environment['SIGNOFF_CORNER']}_{pad}_transistor_{load:g}pF_{edge}"
    deck = transistor_deck(pad, subckt, environment, diodes, load, edge, stop, stem + ".txt", kit, pin_load)
    run_deck(environment["SIGNOFF_DIR"], stem, deck, [stem + ".txt"], kit.spiceinit)
    return read_waveforms(os.path.join(environment["SIGNOFF_DIR"], stem + ".txt"), ["v(pad)"], stop)["v(pad)"]


def measure_model(name, model_file, subckt, environment, header, points, stops, kit=None, pin_load=0.0):
    """Delay and transition of the behavioural model into every load, both edges."""
    column = environment["SIGNOFF_CORNER"]
    vddio = float(environment["SIGNOFF_VDDIO"])
    measured = {}
    for edge in EDGES:
        loads = sorted(load for (which, load) in stops if which == edge)
        stop = max(stops[(edge, load)] for load in loads)
        stem = f"kit_{column}_{name}_model_{edge}"
        title = (f"kit bench: {name} {column}, {RUNS['model']}, {EDGES[edge]} edge into "
                 f"{', '.join(f'{load:g}' for load in loads)} pF")
        waveforms, limit = play_model(stem, model_file, subckt, environment, loads, edge, stop, title, kit,
                                      pin_load)
        print(f"{name} {column}: {RUNS['model']}, {EDGES[edge]} edge, {len(loads)} copies to "
              f"{stop * 1e9:.1f} ns, {len(waveforms[loads[0]][0])} points (limit {limit})", flush=True)
        for load in loads:
            where = f"{name} {column}, {RUNS['model']}, {EDGES[edge]} edge into {load:g} pF"
            measured[(edge, load)] = measure_edge(waveforms[load], edge, header, vddio, where)
    return measured


def measure_transistor(pad, subckt, environment, diodes, header, stops, kit=None, pin_load=0.0, workers=1):
    column = environment["SIGNOFF_CORNER"]
    vddio = float(environment["SIGNOFF_VDDIO"])
    measured = {}
    runs = sorted(stops.items())

    # Run the transistor pad into every load side by side, one ngspice thread a run
    with ThreadPoolExecutor(max(1, workers)) as pool:
        waveforms = list(pool.map(lambda item: play_transistor(pad, subckt, environment, diodes, item[0][1],
                                                               item[0][0], item[1], kit, pin_load), runs))
    for ((edge, load), stop), waveform in zip(runs, waveforms):
        where = f"{pad} {column}, {RUNS['transistor']}, {EDGES[edge]} edge into {load:g} pF"
        measured[(edge, load)] = measure_edge(waveform, edge, header, vddio, where)
        print(f"{where}: {len(waveform[0])} points to {stop * 1e9:.1f} ns", flush=True)
    return measured


def model_errors(view_path, cell, model_file, subckt, environment, kit=None):
    """Errors of a behavioural model against a Liberty view, as the bench judges it."""
    kit = kit or pad_kit("sg13g2_io")
    views = kit_views(kit)
    library = read_liberty(view_path)
    header = view_header(library, views.supplies)
    check_corner(header, environment, library.name)
    points = kit_points(arc_tables(library, views.cell(cell), **views.arc(cell)), header)
    measured = measure_model(cell, model_file, subckt, environment, header, points, run_stops(points), kit,
                             views.pin_load(library, cell))
    return table_errors(points, measured), measured, points


# Report one pad

def report_pad(pad, column, points, measured, errors, transition):
    print(f"{pad} {column}: the view's tables at an input transition of {transition['rise'] * 1e3:.1f} ps "
          f"(rising) and {transition['fall'] * 1e3:.1f} ps (falling), in ns, and the errors in %:")
    print(f"  {'table':<16} {'load pF':>8} {'kit':>9} {'model':>9} {'error':>7} {'transistor':>10} {'error':>7}")
    for kind, (edge, quantity) in TABLES.items():
        for load, kit in points[kind].items():
            print(f"  {kind:<16} {load:>8g} {kit:>9.4f} {measured['model'][(edge, load)][quantity]:>9.4f} "
                  f"{errors['model'][kind][load]:>7.2f} {measured['transistor'][(edge, load)][quantity]:>10.4f} "
                  f"{errors['transistor'][kind][load]:>7.2f}")

    for kind in TABLES:
        parts = []
        for run in RUNS:
            values = errors[run][kind]
            worst = max(values, key=values.get)
            parts.append(f"{RUNS[run]} median {median(values.values()):.2f}% worst {values[worst]:.2f}% "
                         f"at {worst:g} pF")
        print(f"{pad} {column}: {kind}, {parts[0]}; {parts[1]} (a finding)")

    model = median(all_errors(errors["model"]))
    transistor = median(all_errors(errors["transistor"]))
    print(f"{pad} {column}: over {len(all_errors(errors['model']))} points, {RUNS['model']} median "
          f"{model:.2f}% worst {max(all_errors(errors['model'])):.2f}%, {RUNS['transistor']} median "
          f"{transistor:.2f}% worst {max(all_errors(errors['transistor'])):.2f}%")
    print(f"median_pct = {figure_text(model)}")
    print(f"median_{pad} = {figure_text(model)}")
    print(f"transistor_median_{pad} = {figure_text(transistor)}", flush=True)


# Run the bench

def view_path(column, liberty=None):
    return KIT_VIEWS["sg13g2_io"].path(column, liberty)


def run(ibis_path, pads, environment, project_root, sovita_command, liberty=None, kit=None, workers=1):
    kit = kit or pad_kit("sg13g2_io")
    views = kit_views(kit)
    column = environment["SIGNOFF_CORNER"]
    ibis = load_ibis(ibis_path)
    refuse_build_files(environment["SIGNOFF_NETLIST"], project_root)

    # Refuse a pad that the kit does not know, at every corner
    for pad in pads:
        kit.cell(pad)
        views.cell(pad)

    path = views.path(column, liberty)
    if path is None:
        print(f"kit {column}: {views.absent[column]}", flush=True)
        return

    # Read the view and every present pad's tables before the first run
    library = read_liberty(path)
    header = view_header(library, views.supplies)
    check_corner(header, environment, library.name)
    present = {}
    for pad in pads:
        if find_model(ibis, pad) is not None:
            present[pad] = kit_points(arc_tables(library, views.cell(pad), **views.arc(pad)), header)
    print(f"kit {column}: {library.name}, thresholds "
          + ", ".join(f"{name} {header[name]:g}" for name in THRESHOLDS + (DERATE,)), flush=True)

    os.makedirs(environment["SIGNOFF_DIR"], exist_ok=True)
    diodes = None
    if kit.diodes:
        diodes = os.path.join(environment["SIGNOFF_DIR"], "kit_diodes.lib")
        changed = write_diode_copy(kit_file(KIT_DIODES), diodes)
        print(f"kit {column}: kit diodes copied to {diodes} with tt=0 on {', '.join(changed)}")

    transition = {edge: stimulus_transition(header, edge) for edge in EDGES}
    for pad in pads:
        if pad not in present:
            print(f"{pad} {column}: no [Model] of that name in {ibis_path}")
            print("present = 0", flush=True)
            continue
        print(f"{pad} {column}: judging against {library.name} at {environment['SIGNOFF_PROCESS']}, "
              f"{environment['SIGNOFF_TEMP']} C, VDD {environment['SIGNOFF_VDD']} V, "
              f"VDDIO {environment['SIGNOFF_VDDIO']} V")
        print("present = 1", flush=True)
        points = present[pad]
        stops = run_stops(points)
        subckt = kit_subckt(environment["SIGNOFF_NETLIST"], kit.cell(pad))
        model_file, name = playback.write_sovita_model(sovita_command, ibis_path, pad, environment,
                                                       project_root)
        pin_load = views.pin_load(library, pad)
        if pin_load:
            print(f"{pad} {column}: each load of the view less the {views.pin} pin's own {pin_load:g} pF "
                  f"is placed on the pad", flush=True)
        measured = {"model": measure_model(pad, model_file, name, environment, header, points, stops, kit,
                                           pin_load),
                    "transistor": measure_transistor(pad, subckt, environment, diodes, header, stops, kit,
                                                     pin_load, workers)}
        errors = {run: table_errors(points, measured[run]) for run in RUNS}
        report_pad(pad, column, points, measured, errors, transition)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the behavioural models' c2p to pad delay and "
                                                 "transition against the kit's Liberty tables.")
    parser.add_argument("--ibis", required=True, help="IBIS file to judge")
    parser.add_argument("--pads", required=True, help="expected pads, separated by spaces or commas")
    parser.add_argument("--sovita", default=SOVITA_COMMAND, help="command that runs sovita")
    parser.add_argument("--liberty", help="Liberty view to judge against instead of the kit's view of the corner")
    parser.add_argument("--kit", default="sg13g2_io", help="kit of the pads (default sg13g2_io)")
    parser.add_argument("--workers", type=int, default=1, help="transistor runs side by side (default 1)")
    arguments = parser.parse_args(argv)

    pads = split_pads(arguments.pads)
    started = time.monotonic()
    try:
        kit = pad_kit(arguments.kit)
        kit_views(kit)
        if not pads:
            raise BenchError("--pads names no pad")
        if arguments.workers < 1:
            raise BenchError(f"--workers is {arguments.workers}, not 1 or more")
        environment = read_environment()
        run(arguments.ibis, pads, environment, os.getcwd(), arguments.sovita, arguments.liberty, kit,
            arguments.workers)
    except (BenchError, OSError) as error:
        sys.stdout.flush()
        print(f"kit: {error}", file=sys.stderr)
        return 1

    report_cpu("kit", environment["SIGNOFF_CORNER"], started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
