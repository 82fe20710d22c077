"""Playback sign-off bench"""

import argparse
import contextlib
import io
import os
import random
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import ecdtools.ibis
import numpy
from pybis2spice import data_model, subcircuit

from padbench import (NUMBER, OPTRAN_OFF, BenchError, cpu_seconds, figure_text, find_model,
                      ibis_number, instance_line, kit_file, KIT_DIODES, kit_subckt, load_ibis,
                      read_environment, read_waveform, refuse_build_files, run_deck,
                      bounded_transient, report_cpu, split_pads, write_diode_copy)
from padkits import pad_kit

LOADS = {
    "gnd50": ("50 ohm to ground", "Rload pad 0 50"),
    "vddio50": ("50 ohm to VDDIO", "Rload pad iovdd 50"),
    "cap10p": ("10 pF to ground", "Cload pad 0 10p"),
}
EDGES = {"rise": "rising", "fall": "falling"}
MODELS = {"sovita": "Sovita's model", "pybis": "pybis2spice's model"}
PYBIS_CORNERS = {"typ": "Typical", "min": "WeakSlow", "max": "FastStrong"}
PYBIS_STIMULI = {"rise": ("RISE", 3), "fall": ("FALL", 4)}
PYBIS_SEED = 20240
PYBIS_REQUIRED = (
    "model_type", "v_range", "c_comp", "r_pkg", "l_pkg", "c_pkg",
    "iv_pullup", "iv_pulldown", "iv_pwr_clamp", "iv_gnd_clamp", "vt_rising", "vt_falling",
)
PYBIS_OPTIONAL = (
    "pullup_ref", "pulldown_ref", "pwr_clamp_ref", "gnd_clamp_ref",
    "c_comp_pullup", "c_comp_pulldown", "c_comp_power_clamp", "c_comp_gnd_clamp",
)
PYBIS_PACKAGE = (("c_pkg", "C_pkg", "F"), ("l_pkg", "L_pkg", "H"), ("r_pkg", "R_pkg", "ohm"))
PIN_VALUES = {"R_pkg": "R_pin", "L_pkg": "L_pin", "C_pkg": "C_pin"}
PIN_NAME = re.compile(r"^[A-Za-z0-9_]+$")

SOVITA_COMMAND = "tclsh bin/sovita"

EDGE_START = 1e-9
EDGE_TIME = 100e-12
CROSSING = EDGE_START + EDGE_TIME / 2
TIME_STEP = 5e-12
TIME_MAX = 20e-12
CHUNK = 500
SMALLEST_SWING = 1e-3

# Stop and budget of the default kit, which the kit bench takes over
DEFAULT_KIT = "sg13g2_io"
STOP = pad_kit(DEFAULT_KIT).stop
ROUNDS = pad_kit(DEFAULT_KIT).rounds


# Compare two waveforms

def unique_times(times, values):
    # Keep the last value at a repeated time, so the grid is strictly increasing
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    keep = numpy.append(times[1:] != times[:-1], True)
    return times[keep], values[keep]


def on_grid(times, values, grid):
    times, values = unique_times(times, values)
    return numpy.interp(grid, times, values)


def union_grid(first, second):
    return numpy.union1d(numpy.asarray(first, dtype=float), numpy.asarray(second, dtype=float))


def difference_pct(model, reference):
    model_times, model_values = model
    reference_times, reference_values = reference
    swing = abs(reference_values[-1] - reference_values[0])
    if not swing >= SMALLEST_SWING:
        raise BenchError(f"the transistor pad swings {swing:.3g} V, too little to judge against")

    grid = union_grid(model_times, reference_times)
    difference = numpy.abs(on_grid(model_times, model_values, grid)
                           - on_grid(reference_times, reference_values, grid))
    worst = int(numpy.argmax(difference))
    return {"pct": 100.0 * float(difference[worst]) / swing, "time": float(grid[worst]),
            "swing": swing}


def worst_item(figures):
    worst = None
    for key, figure in figures.items():
        if worst is None or figure["pct"] > figures[worst]["pct"]:
            worst = key
    if worst is None:
        raise BenchError("no figure to pick a worst from")
    return worst


# Count PWL vertices

def top_level_split(text, separators):
    pieces, depth, current = [], 0, ""
    for character in text:
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        if depth == 0 and character in separators:
            pieces.append(current)
            current = ""
        else:
            current += character
    pieces.append(current)
    return [piece.strip() for piece in pieces if piece.strip()]


def closing_paren(text, start):
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    raise BenchError("a pwl( has no closing parenthesis")


def is_value(token):
    return bool(NUMBER.match(token)) or (token.startswith("{") and token.endswith("}"))


def pwl_vertices(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.lstrip().startswith("*"):
            lines.append(line)

    # Count the time sources only, because a table of a B-source sets no breakpoint
    joined = "\n".join(line for line in lines if line.lstrip()[:1].lower() in ("v", "i"))

    count = 0
    for match in re.finditer(r"\bpwl\s*\(", joined, re.IGNORECASE):
        inside = joined[match.end():closing_paren(joined, match.end())]
        pieces = top_level_split(inside, ",")
        values = [value for piece in pieces for value in top_level_split(piece, " \t\n")]

        # Drop the controlling expression of a B-source table
        if values and not is_value(values[0]):
            values = [value for piece in pieces[1:] for value in top_level_split(piece, " \t\n")]
        if len(values) % 2 or not all(is_value(value) for value in values):
            raise BenchError(f"a pwl( of {len(values)} entries is not a list of pairs: "
                             f"{inside[:60]}...")
        count += len(values) // 2
    return count


# Write the decks

def stimulus_line(edge, vdd):
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return (f"Vc2p c2p 0 pwl(0 {low:g} {EDGE_START:g} {low:g} "
            f"{EDGE_START + EDGE_TIME:g} {high:g})")


def load_line(load, node):
    words = LOADS[load][1].split()
    return " ".join([words[0], node] + words[2:])


def package_lines(pin, die, node):
    # Short a zero R_pin or L_pin with a 0 V source, because ngspice raises a resistor
    # of 0 to 1e-12 ohm
    lines = []
    for kind, first, second in (("L", die, "mid"), ("R", "mid", node)):
        value = pin[f"{kind}_pin"]
        if value == 0.0:
            lines.append(f"V{kind}pin {first} {second} 0")
        else:
            lines.append(f"{kind}pin {first} {second} {value:.9g}")
    lines.append(f"Cpin {node} 0 {pin['C_pin']:.9g}")
    return lines


def transistor_deck(pad, subckt, environment, diodes, load, edge, data_file, stop=None,
                    bench="playback", pin=None, kit=None):
    kit = kit or pad_kit(DEFAULT_KIT)
    stop = kit.stop if stop is None else stop
    cell = kit.cell(pad)
    vdd = float(environment["SIGNOFF_VDD"])
    node = "pad" if pin is None else "pin"
    roles = {"c2p": "c2p", "p2c": "p2c", "pad": "pad" if pin is None else "die"}
    nets = kit.nets(pad, subckt["ports"], "pad", roles, enabled=True)
    where = "transistor pad" if pin is None else f"transistor pad behind pin {pin['name']}"
    package = [] if pin is None else [
        f"* package of pin {pin['name']} ({pin['signal']})", *package_lines(pin, "die", node), ""]
    lines = [
        *kit.preamble(f"{bench} bench: {pad} {environment['SIGNOFF_CORNER']}, {where}, "
                      f"{EDGES[edge]} edge into {LOADS[load][0]}", environment, diodes),
        "* stimulus",
        stimulus_line(edge, vdd),
        "",
        "* pad and load",
        instance_line("pad", cell, subckt["ports"], nets),
        load_line(load, node),
        "",
        *package,
        "* ngspice 45 falls back to a transient operating point (optran) when gmin and",
        "* source stepping fail. That transient has no count limit, so it is switched off.",
        bounded_transient(stop, TIME_STEP, TIME_MAX, kit.rounds * CHUNK, data_file, f"v({node})",
                          CHUNK, OPTRAN_OFF),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def behaviour_deck(title, model_file, instance, environment, load, data_file, node="pad", kit=None):
    kit = kit or pad_kit(DEFAULT_KIT)
    lines = [
        title,
        f".include \"{model_file}\"",
        "",
        "* supplies",
        f"Viovdd iovdd 0 {float(environment['SIGNOFF_VDDIO']):g}",
        "Viovss iovss 0 0",
        "",
        "* model and load",
        instance,
        load_line(load, node),
        "",
    ]
    with open(model_file) as handle:
        vertices = pwl_vertices(handle.read()) + pwl_vertices("\n".join(lines))

    # ngspice stops at every PWL vertex, so each vertex adds a point to the budget
    limit = vertices + kit.rounds * CHUNK
    lines += ["* the transient operating point of ngspice 45 has no count limit, so it is switched off",
              bounded_transient(kit.stop, TIME_STEP, TIME_MAX, limit, data_file, f"v({node})", CHUNK,
                                OPTRAN_OFF), ".end"]
    return "\n".join(lines) + "\n", vertices, limit


# Run the decks

def run_waveform(folder, stem, deck, node="pad", kit=None):
    kit = kit or pad_kit(DEFAULT_KIT)
    run_deck(folder, stem, deck, [stem + ".txt"], kit.spiceinit)
    return read_waveform(os.path.join(folder, stem + ".txt"), f"v({node})", kit.stop)


def run_transistor(pad, subckt, environment, diodes, load, edge, pin=None, kit=None):
    where = pad if pin is None else f"pin{pin['name']}"
    stem = f"playback_{environment['SIGNOFF_CORNER']}_{where}_transistor_{load}_{edge}"
    deck = transistor_deck(pad, subckt, environment, diodes, load, edge, stem + ".txt", pin=pin, kit=kit)
    return run_waveform(environment["SIGNOFF_DIR"], stem, deck, "pad" if pin is None else "pin", kit)


def run_behaviour(kind, pad, model_file, instance, environment, load, edge, pin=None, kit=None):
    column = environment["SIGNOFF_CORNER"]
    where, node, label = (pad, "pad", pad) if pin is None else \
        (f"pin{pin['name']}", "pin", f"pin {pin['name']} ({pad})")
    stem = f"playback_{column}_{where}_{kind}_{load}_{edge}"
    title = f"playback bench: {label} {column}, {MODELS[kind]}, {EDGES[edge]} edge into {LOADS[load][0]}"
    deck, vertices, limit = behaviour_deck(title, model_file, instance, environment, load, stem + ".txt",
                                           node, kit)
    waveform = run_waveform(environment["SIGNOFF_DIR"], stem, deck, node, kit)
    return waveform, vertices, limit


# Write Sovita's model

def sovita_subckt(path, name, ports=("pad", "iovdd", "iovss")):
    with open(path) as handle:
        text = handle.read()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            given = [word.lower() for word in words[2:]
                     if "=" not in word and word.lower() != "params:"]
            parameters = {word.split("=")[0].lower() for word in words[2:] if "=" in word}
            if given != list(ports) or not {"rise", "delay"} <= parameters:
                raise BenchError(f"{path} gives {' '.join(words)}, not ports {' '.join(ports)} "
                                 f"with the parameters rise and delay")
            return name
    raise BenchError(f"{path} holds no .subckt {name}")


def run_sovita(command, ibis_path, option, name, environment, project_root, target):
    column = environment["SIGNOFF_CORNER"]
    if os.path.exists(target):
        os.remove(target)

    arguments = shlex.split(command) + ["spice", "-ibis", os.path.abspath(ibis_path),
                                        option, name, "-column", column, "-out", target]
    label = name if option == "-pad" else f"pin {name}"
    print(f"{label} {column}: writing Sovita's model with {' '.join(arguments)}", flush=True)
    result = subprocess.run(arguments, cwd=project_root, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stderr + result.stdout).strip().splitlines()
        said = [line for line in lines if line.startswith("sovita:")]
        detail = said[0] if said else (lines[-1] if lines else "no message")
        raise BenchError(f"sovita spice exited with status {result.returncode} on {label} "
                         f"{column}: {detail}")
    if not os.path.isfile(target):
        raise BenchError(f"sovita spice wrote no {target}")
    return target


def write_sovita_model(command, ibis_path, pad, environment, project_root):
    column = environment["SIGNOFF_CORNER"]
    target = os.path.join(environment["SIGNOFF_DIR"], f"sovita_{pad}_{column}.sp")
    run_sovita(command, ibis_path, "-pad", pad, environment, project_root, target)
    return target, sovita_subckt(target, f"{pad}_{column}")


def write_sovita_pin_model(command, ibis_path, pin, environment, project_root):
    column = environment["SIGNOFF_CORNER"]
    target = os.path.join(environment["SIGNOFF_DIR"], f"sovita_pin{pin['name']}_{column}.sp")
    run_sovita(command, ibis_path, "-pin", pin["name"], environment, project_root, target)
    return target, sovita_subckt(target, f"pin_{pin['name']}_{column}", ("pin", "iovdd", "iovss"))


# Write pybis2spice's model

def load_pybis_ibis(path):
    try:
        return ecdtools.ibis.load_file(path, transform=True)
    except Exception as error:
        detail = " ".join(str(error).split()) or type(error).__name__
        raise BenchError(f"ecdtools cannot read {path} for pybis2spice: {detail}") from None


def pybis_data(ibis, pad):
    component = None
    for candidate in ibis.components:
        if any(pin.model_name == pad for pin in candidate.pins):
            component = candidate.name
            break
    if component is None:
        raise BenchError(f"no [Component] has a pin of [Model] {pad}, which pybis2spice needs")

    # DataModel catches its own errors and prints them, leaving attributes unset
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        data = data_model.DataModel(ibis, pad, component)
    said = " ".join(printed.getvalue().split())
    missing = [name for name in PYBIS_REQUIRED if getattr(data, name, None) is None]
    missing += [name for name in PYBIS_OPTIONAL if not hasattr(data, name)]
    if missing:
        raise BenchError(f"pybis2spice has no {', '.join(missing)} for {pad}"
                         + (f" ({said})" if said else ""))
    for name in ("vt_rising", "vt_falling"):
        if len(getattr(data, name)) != 2:
            raise BenchError(f"pybis2spice reads {len(getattr(data, name))} {name} waveforms "
                             f"of {pad}, and its solve needs two")
    return data


def pybis_export(data, column, edge):
    stimulus = PYBIS_STIMULI[edge][0]

    # Seed the bit stream that the export draws even for a single edge
    random.seed(PYBIS_SEED)
    try:
        with contextlib.redirect_stdout(io.StringIO()):
            return subcircuit.create_ngspice_output_model(data, PYBIS_CORNERS[column], 0, stimulus)
    except Exception as error:
        detail = " ".join(str(error).split()) or type(error).__name__
        raise BenchError(f"pybis2spice export {stimulus} failed: {detail}") from None


def repair_subckt_line(text, edge):
    match = re.search(r"^\.SUBCKT[ \t]+(\S+)[ \t]+OUT(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the pybis2spice export has no .SUBCKT line with the pin OUT")
    name, rest = match.group(1), match.group(2)
    repairs = []

    # Break a line that runs into the next one
    tail = ""
    words = rest.split()
    glued = re.match(r"^(\.\w.*)$", rest)
    if glued:
        tail, words = glued.group(1), []
        repairs.append(f".SUBCKT line broken before '{tail.split()[0]}', which it ran into")
    elif not all("=" in word for word in words):
        raise BenchError(f"the pybis2spice .SUBCKT line ends in '{rest.strip()}'")

    # Declare the parameters that the body reads
    body = text[match.end():]
    given = {word.split("=")[0].lower() for word in words}
    added = []
    if "delay" not in given and re.search(r"\{delay\}", body, re.IGNORECASE):
        added.append("delay=0")
    if "stimulus" not in given and re.search(r"\bstimulus\s*==", body, re.IGNORECASE):
        added.append(f"stimulus={PYBIS_STIMULI[edge][1]}")
    if added:
        words += added
        repairs.append(f"{' '.join(added)} added to the .SUBCKT line, because its body reads them")

    line = " ".join([".SUBCKT", name, "OUT"] + words)
    if tail:
        line += "\n" + tail
    return text[:match.start()] + line + text[match.end():], name, repairs


def repair_package(text, data, column, pin=None):
    # pybis2spice takes R, L and C from the component's [Package] at the column and never
    # from the pin, so both sets write their own values: zero for the bare die, the pin's
    # R_pin, L_pin and C_pin for the package set
    index = list(PYBIS_CORNERS).index(column)
    repairs = []
    for attribute, parameter, unit in PYBIS_PACKAGE:
        written = getattr(data, attribute)[index]
        pattern = re.compile(rf"^\.param {parameter} = (\S+)$", re.MULTILINE)
        match = pattern.search(text)
        if not match:
            raise BenchError(f"the pybis2spice export sets no {parameter}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise BenchError(f"the pybis2spice export sets {parameter} to {match.group(1)}") from None

        # Set the value
        target = 0.0 if pin is None else pin[PIN_VALUES[parameter]]
        text = text[:match.start()] + f".param {parameter} = {target:.9g}" + text[match.end():]
        if pin is not None:
            repairs.append(f"{parameter} {match.group(1)} {unit} of the component's [Package] "
                           f"set to pin {pin['name']}'s {PIN_VALUES[parameter]} {target:.9g} {unit}")
        elif written is not None and float(written) != 0.0:
            repairs.append(f"{parameter} {match.group(1)} {unit} of the file's [Package] set to 0 "
                           f"for the bare die")
        elif value != 0.0:
            repairs.append(f"{parameter} {match.group(1)} {unit} set back to the file's 0 "
                           f"for the bare die")

        # Short a series element of zero value with a 0 V source, because ngspice raises a
        # resistor of 0 to 1e-12 ohm, and that conductance beside the model's own ones
        # moved the pad 31 mV before the edge (sg13g2_IOPadOut4mA, min, into 10 pF)
        if parameter in ("R_pkg", "L_pkg") and target == 0.0:
            element = re.compile(rf"^([RL])(\w*)[ \t]+(\S+)[ \t]+(\S+)[ \t]+\{{{parameter}\}}[ \t]*$",
                                 re.MULTILINE | re.IGNORECASE)
            found = element.search(text)
            if not found:
                raise BenchError(f"the pybis2spice export has no element of value {{{parameter}}}")
            kind, name, first, second = found.groups()
            short = f"V{kind}{name} {first} {second} 0"
            text = text[:found.start()] + short + text[found.end():]
            repairs.append(f"{kind}{name} of {{{parameter}}} replaced by the short {short}")
    return text, repairs


def repair_switches(text, edge):
    # Close the edge's switches from the start, because they open the operating point
    # with K_u and K_d floating, and without ngspice's transient operating point the
    # operating point then fails on a singular matrix
    stimulus = PYBIS_STIMULI[edge][0]
    pattern = re.compile(rf"^(S\w+[ \t]+K[ud][ \t]+K_[UD]_{stimulus}[ \t]+{stimulus}[ \t]+0[ \t]+SW)[ \t]*$",
                         re.MULTILINE | re.IGNORECASE)
    names = [match.group(1).split()[0] for match in pattern.finditer(text)]
    if len(names) != 2:
        raise BenchError(f"the pybis2spice export has {len(names)} switches of K_u and K_d "
                         f"under {stimulus}, not two")
    text = pattern.sub(lambda match: match.group(1) + " ON", text)
    return text, [f"switches {' and '.join(names)} start closed (ON), because their control is "
                  f"held at 1 V"]


def refuse_duplicates(text):
    # Each branch of an .if block may name the same element once
    scopes = [{"before": set(), "branch": set(), "branches": set()}]
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*+":
            continue
        keyword = re.split(r"[ (]", words[0].lower())[0]
        scope = scopes[-1]
        if keyword == ".subckt":
            scopes = [{"before": set(), "branch": set(), "branches": set()}]
        elif keyword == ".if":
            scopes.append({"before": scope["before"] | scope["branch"], "branch": set(),
                           "branches": set()})
        elif keyword in (".else", ".elseif") and len(scopes) > 1:
            scope["branches"] |= scope["branch"]
            scope["branch"] = set()
        elif keyword == ".endif" and len(scopes) > 1:
            scopes.pop()
            scopes[-1]["branch"] |= scope["branches"] | scope["branch"]
        elif not keyword.startswith("."):
            if keyword in scope["before"] or keyword in scope["branch"]:
                raise BenchError(f"the pybis2spice export defines {words[0]} twice")
            scope["branch"].add(keyword)


def repair_pybis(text, data, column, edge, pin=None):
    text, name, line_repairs = repair_subckt_line(text, edge)
    text, package_repairs = repair_package(text, data, column, pin)
    text, switch_repairs = repair_switches(text, edge)
    refuse_duplicates(text)
    return text, name, line_repairs + package_repairs + switch_repairs


def pybis_exports(pad, context):
    # Export each pad once, because the die and package sets differ only in their repairs
    if pad not in context["exports"]:
        environment = context["environment"]
        column = environment["SIGNOFF_CORNER"]
        if context["pybis_ibis"] is None:
            context["pybis_ibis"] = load_pybis_ibis(context["ibis_path"])
        data = pybis_data(context["pybis_ibis"], pad)
        vddio = float(data.v_range[list(PYBIS_CORNERS).index(column)])
        if abs(vddio - float(environment["SIGNOFF_VDDIO"])) > 1e-6:
            print(f"{pad} {column}: note, pybis2spice's model runs at the [Voltage Range] of {vddio} V, "
                  f"the corner at {environment['SIGNOFF_VDDIO']} V")
        context["exports"][pad] = (data, {edge: pybis_export(data, column, edge) for edge in EDGES})
    return context["exports"][pad]


def write_pybis_models(pad, context, pin=None):
    column = context["environment"]["SIGNOFF_CORNER"]
    data, exports = pybis_exports(pad, context)
    label, stem = (pad, pad) if pin is None else (f"pin {pin['name']}", f"pin{pin['name']}")
    models = {}
    for edge in EDGES:
        text, name, repairs = repair_pybis(exports[edge], data, column, edge, pin)
        for repair in repairs:
            print(f"{label} {column}: pybis2spice repair, {PYBIS_STIMULI[edge][0]} export: {repair}")
        path = os.path.join(context["environment"]["SIGNOFF_DIR"], f"pybis_{stem}_{column}_{edge}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        models[edge] = (path, name)
    return models


# Judge one pad or pin

def instances(sovita, pybis, node="pad"):
    lines = {}
    for edge in EDGES:
        rise = 1 if edge == "rise" else 0
        lines[("sovita", edge)] = (sovita[0], f"Xmodel {node} iovdd iovss {sovita[1]} "
                                              f"rise={rise} delay={CROSSING:g}")
        lines[("pybis", edge)] = (pybis[edge][0], f"Xmodel {node} {pybis[edge][1]} delay={CROSSING:g}")
    return lines


def play(pad, models, context, pin=None):
    environment = context["environment"]
    column = environment["SIGNOFF_CORNER"]

    kit = (context.get("kit") or pad_kit(DEFAULT_KIT)).for_pad(pad)
    subckt = kit_subckt(environment["SIGNOFF_NETLIST"], kit.cell(pad))
    label, prefix, key = (pad, "", pad) if pin is None else (f"pin {pin['name']}", "pin_", pin["name"])
    reference_name = "transistor pad" if pin is None else "transistor pad behind the pin's package"

    # Reuse the die's own run for a pin of zero R_pin, L_pin and C_pin, the same circuit
    bare = pin is None or not any(pin[name] for name in ("R_pin", "L_pin", "C_pin"))

    # Run the transistor pad into every load side by side, one ngspice thread a run
    wanted = [(edge, load) for edge in EDGES for load in LOADS
              if not (bare and (pad, load, edge) in context["references"])]
    with ThreadPoolExecutor(max(1, context.get("workers", 1))) as pool:
        runs = dict(zip(wanted, pool.map(
            lambda item: run_transistor(pad, subckt, environment, context["diodes"], item[1], item[0], pin,
                                        kit=kit), wanted)))

    figures = {kind: {} for kind in MODELS}
    for edge in EDGES:
        for load in LOADS:
            if (edge, load) in runs:
                reference = runs[(edge, load)]
            else:
                reference = context["references"][(pad, load, edge)]
            if pin is None:
                context["references"][(pad, load, edge)] = reference
            print(f"{label} {column}: {reference_name}, {EDGES[edge]} edge into {LOADS[load][0]}, "
                  f"{len(reference[0])} points, {reference[1][0]:.4f} V to {reference[1][-1]:.4f} V",
                  flush=True)
            for kind in MODELS:
                model_file, instance = models[(kind, edge)]
                waveform, vertices, limit = run_behaviour(kind, pad, model_file, instance,
                                                          environment, load, edge, pin, kit=kit)
                figure = difference_pct(waveform, reference)
                figures[kind][(load, edge)] = figure
                print(f"{label} {column}: {MODELS[kind]}, {EDGES[edge]} edge into {LOADS[load][0]}, "
                      f"largest difference {figure['pct']:.3f}% of the {figure['swing']:.4f} V swing "
                      f"at {figure['time'] * 1e9:.3f} ns ({len(waveform[0])} points, limit {limit})")
                print(f"{prefix}{kind}_pct_{key}_{load}_{edge} = {figure_text(figure['pct'])}", flush=True)

    for kind in MODELS:
        load, edge = worst_item(figures[kind])
        worst = figures[kind][(load, edge)]["pct"]
        print(f"{label} {column}: {MODELS[kind]} is worst on the {EDGES[edge]} edge into "
              f"{LOADS[load][0]}, {worst:.3f}% of the swing")
        print(f"{prefix}{kind}_pct = {figure_text(worst)}")
        print(f"{prefix}{kind}_pct_{key} = {figure_text(worst)}", flush=True)
    return figures


def judge_pad(pad, context):
    # Write both behavioural models first, so a failing one stops the bench early
    sovita = write_sovita_model(context["sovita"], context["ibis_path"], pad, context["environment"],
                                context["root"])
    pybis = write_pybis_models(pad, context)
    return play(pad, instances(sovita, pybis), context)


def judge_pin(pin, context):
    sovita = write_sovita_pin_model(context["sovita"], context["ibis_path"], pin, context["environment"],
                                    context["root"])
    pybis = write_pybis_models(pin["model"], context, pin)
    return play(pin["model"], instances(sovita, pybis, "pin"), context, pin)


# Read the pins

def pin_value(pin, name, where):
    text = getattr(pin, name.lower())
    if text is None or str(text).upper() == "NA":
        raise BenchError(f"{where} gives no {name}, and the package set needs the pin's own value")
    value = ibis_number(str(text), f"{where} {name}")
    if value < 0.0:
        raise BenchError(f"{where} gives {name} {text}, a negative value")
    return value


def package_pins(ibis, pads, column):
    # None when no [Pin] row carries its own R_pin, L_pin and C_pin
    rows = [(component, pin) for component in ibis.components for pin in component.pins]
    if not any(value is not None for _, pin in rows for value in (pin.r_pin, pin.l_pin, pin.c_pin)):
        return None

    pins, seen = [], set()
    for component, pin in rows:
        where = f"[Pin] {pin.name} of [Component] {component.name}"
        if pin.name in seen:
            raise BenchError(f"{where}: pin {pin.name} is given twice")
        seen.add(pin.name)
        values = {name: pin_value(pin, name, where) for name in ("R_pin", "L_pin", "C_pin")}
        if pin.model_name not in pads:
            print(f"pin {pin.name} {column}: {pin.model_name} is not an expected pad, not judged")
            continue
        if find_model(ibis, pin.model_name) is None:
            print(f"pin {pin.name} {column}: no [Model] {pin.model_name} in the file, not judged")
            continue
        if not PIN_NAME.match(pin.name):
            raise BenchError(f"{where}: the pin name {pin.name} cannot name a subcircuit")
        pins.append({"name": pin.name, "signal": pin.signal_name, "model": pin.model_name, **values})
    return pins


# Run the bench

def bench_context(ibis_path, environment, project_root, sovita_command, kit=None):
    kit = kit or pad_kit(DEFAULT_KIT)
    column = environment["SIGNOFF_CORNER"]
    os.makedirs(environment["SIGNOFF_DIR"], exist_ok=True)

    # Copy the diodes of a kit that needs it
    diodes = None
    if kit.diodes:
        diodes = os.path.join(environment["SIGNOFF_DIR"], "playback_diodes.lib")
        changed = write_diode_copy(kit_file(KIT_DIODES), diodes)
        print(f"playback {column}: kit diodes copied to {diodes} with tt=0 on {', '.join(changed)}")
    return {"environment": environment, "ibis_path": ibis_path, "root": project_root,
            "sovita": sovita_command, "kit": kit, "diodes": diodes, "pybis_ibis": None, "exports": {},
            "references": {}}


def run(ibis_path, pads, environment, project_root, sovita_command, kit=None, workers=1):
    kit = kit or pad_kit(DEFAULT_KIT)
    column = environment["SIGNOFF_CORNER"]

    # Refuse a pad that the kit does not know before reading anything
    for pad in pads:
        kit.cell(pad)
    ibis = load_ibis(ibis_path)
    refuse_build_files(environment["SIGNOFF_NETLIST"], project_root)

    # Read the pins before the first run, so a garbled value stops the bench early
    pins = package_pins(ibis, pads, column)

    context = bench_context(ibis_path, environment, project_root, sovita_command, kit)
    context["workers"] = workers
    for pad in pads:
        if find_model(ibis, pad) is None:
            print(f"{pad} {column}: no [Model] of that name in {ibis_path}")
            print("present = 0", flush=True)
            continue
        print(f"{pad} {column}: playing back at {environment['SIGNOFF_PROCESS']}, "
              f"{environment['SIGNOFF_TEMP']} C, VDD {environment['SIGNOFF_VDD']} V, "
              f"VDDIO {environment['SIGNOFF_VDDIO']} V")
        print("present = 1", flush=True)
        judge_pad(pad, context)

    # Play every pin behind its own package
    if pins is None:
        print(f"playback {column}: no [Pin] row gives R_pin, L_pin and C_pin, so no pin is played")
        return
    die_seconds = sum(cpu_seconds())
    for pad in pads:
        carried = [pin for pin in pins if pin["model"] == pad]
        if not carried:
            print(f"{pad} {column}: no pin with its own R_pin, L_pin and C_pin carries the pad")
        print(f"pin_present = {1 if carried else 0}", flush=True)
        for pin in carried:
            print(f"pin {pin['name']} {column}: {pin['signal']}, {pad} behind R_pin {pin['R_pin']:.6g} ohm, "
                  f"L_pin {pin['L_pin']:.6g} H, C_pin {pin['C_pin']:.6g} F", flush=True)
            judge_pin(pin, context)
    print(f"playback {column}: the pins took {sum(cpu_seconds()) - die_seconds:.1f} CPU seconds", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Play the behavioural models back against the kit pads.")
    parser.add_argument("--ibis", required=True, help="IBIS file to judge")
    parser.add_argument("--pads", required=True, help="expected pads, separated by spaces or commas")
    parser.add_argument("--sovita", default=SOVITA_COMMAND, help="command that runs sovita")
    parser.add_argument("--kit", default=DEFAULT_KIT, help="pad kit of the netlist (default sg13g2_io)")
    parser.add_argument("--workers", type=int, default=1, help="transistor runs side by side (default 1)")
    arguments = parser.parse_args(argv)

    pads = split_pads(arguments.pads)
    started = time.monotonic()
    try:
        kit = pad_kit(arguments.kit)
        if not pads:
            raise BenchError("--pads names no pad")
        if arguments.workers < 1:
            raise BenchError(f"--workers is {arguments.workers}, not 1 or more")
        environment = read_environment()
        run(arguments.ibis, pads, environment, os.getcwd(), arguments.sovita, kit, arguments.workers)
    except (BenchError, OSError) as error:
        sys.stdout.flush()
        print(f"playback: {error}", file=sys.stderr)
        return 1

    report_cpu("playback", environment["SIGNOFF_CORNER"], started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
