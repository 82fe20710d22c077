"""Paths sign-off bench"""

import argparse
import math
import os
import sys
import time

from padbench import (OPTRAN_OFF, BenchError, bounded_transient, cpu_seconds, figure_text,
                      find_model, instance_line, kit_file, KIT_DIODES, kit_subckt, load_ibis,
                      read_columns, read_environment, refuse_build_files, report_cpu, run_deck,
                      split_pads, transistor_preamble, write_diode_copy)
from playback import (CHUNK, CROSSING, EDGES, ROUNDS, SOVITA_COMMAND, TIME_MAX, TIME_STEP,
                      pwl_vertices, stimulus_line, write_sovita_model)

RECEIVER = "sg13g2_IOPadIn"
LINE_IMPEDANCE = 50.0
LINE_DELAY = 0.25e-9

# Raise the line's breakpoint threshold from its default of 1 V/s to 10 mV/ns, because
# at 1 V/s the solver noise of a settled pad sets a breakpoint at every point, one line
# delay later, and the points then double every line delay (5796 points against 574 for
# sg13g2_IOPadTriOut16mA at typ, with the same delay within 0.1 ps)
LINE_BREAKPOINT_SLOPE = 1e7

# Run 20 ns past the edge, because the falling path of sg13g2_IOPadOut4mA at min takes
# 9.8 ns on the 0.25 ns line. The weak pad steps the line down one round trip at a time
# and the receiver trips near 0.24 V.
STOP = 21e-9
VECTORS = ["v(c2p)", "v(p2c)"]
DRIVERS = {"transistor": "transistor pad", "sovita": "Sovita's model"}


# Write the deck

def line_element(line_delay):
    number = isinstance(line_delay, (int, float)) and not isinstance(line_delay, bool)
    if not (number and math.isfinite(line_delay) and line_delay > 0):
        raise BenchError(f"a line of {line_delay!r} s cannot be built, because a line "
                         f"delay must be a finite time above 0")
    return (f"Tline pad 0 far 0 Z0={LINE_IMPEDANCE:g} TD={line_delay:g} "
            f"abs={LINE_BREAKPOINT_SLOPE:g}")


def driver_lines(pad, driver, edge):
    if driver["kind"] == "transistor":
        nets = {"vss": "vss", "vdd": "vdd", "iovss": "iovss", "iovdd": "iovdd",
                "c2p": "c2p", "c2p_en": "vdd", "p2c": "p2c_driver", "pad": "pad"}
        return [instance_line("pad", pad, driver["subckt"]["ports"], nets)]
    rise = 1 if edge == "rise" else 0
    return [f".include \"{driver['file']}\"",
            f"Xmodel pad iovdd iovss {driver['name']} rise={rise} delay={CROSSING:g}"]


def path_deck(pad, driver, receiver, environment, diodes, edge, data_file,
              line_delay=LINE_DELAY, stop=STOP):
    line = line_element(line_delay)
    vdd = float(environment["SIGNOFF_VDD"])
    receiver_nets = {"vss": "vss", "vdd": "vdd", "iovss": "iovss", "iovdd": "iovdd",
                     "p2c": "p2c", "pad": "far"}
    lines = [
        *transistor_preamble(f"paths bench: {pad} {environment['SIGNOFF_CORNER']}, {DRIVERS[driver['kind']]}, "
                             f"{EDGES[edge]} edge through a {line_delay * 1e9:g} ns {LINE_IMPEDANCE:g} ohm "
                             f"line into {RECEIVER}", environment, diodes),
        "* stimulus",
        stimulus_line(edge, vdd),
        "",
        "* driver",
        *driver_lines(pad, driver, edge),
        "",
        "* unterminated line and receiver",
        line,
        instance_line("receiver", RECEIVER, receiver["ports"], receiver_nets),
        "",
    ]

    # Count the PWL vertices of the deck and the model, because ngspice stops at each one
    vertices = pwl_vertices("\n".join(lines))
    if driver["kind"] != "transistor":
        with open(driver["file"]) as handle:
            vertices += pwl_vertices(handle.read())
    limit = vertices + ROUNDS * CHUNK

    lines += [
        "* the transient operating point of ngspice 45 has no count limit, so it is switched off",
        bounded_transient(stop, TIME_STEP, TIME_MAX, limit, data_file, " ".join(VECTORS), CHUNK,
                          OPTRAN_OFF),
        ".end",
    ]
    return "\n".join(lines) + "\n", limit


# Measure the path

def read_path(path, stop):
    rows = read_columns(path, VECTORS, "time")
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} points")
    times = [row[0] for row in rows]
    if times[0] != 0.0:
        raise BenchError(f"{path} starts at {times[0]:g} s, not at 0")
    for earlier, later in zip(times, times[1:]):
        if later < earlier:
            raise BenchError(f"{path} goes back in time at {later:g} s")
    if times[-1] < stop * 0.999999:
        raise BenchError(f"{path} ends at {times[-1]:g} s, before {stop:g} s")
    return times, [row[1] for row in rows], [row[2] for row in rows]


def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def path_delay(times, c2p, p2c, vdd, edge):
    level = vdd / 2
    rising = edge == "rise"
    direction = "rising" if rising else "falling"

    starts = crossings(times, c2p, level, rising)
    if len(starts) != 1:
        raise BenchError(f"c2p crosses VDD/2 ({level:g} V) {direction} {len(starts)} times, not once")
    start = starts[0]

    # Take the last crossing after the stimulus, so a glitch of p2c counts against the path
    arrivals = [moment for moment in crossings(times, p2c, level, rising) if moment > start]
    if not arrivals:
        raise BenchError(f"p2c never crosses VDD/2 ({level:g} V) {direction} within the run "
                         f"to {times[-1] * 1e9:g} ns, it ends at {p2c[-1]:.4f} V")
    settled = p2c[-1] >= level if rising else p2c[-1] <= level
    if not settled:
        raise BenchError(f"p2c crosses VDD/2 ({level:g} V) {direction} at "
                         f"{arrivals[-1] * 1e9:.4f} ns and ends at {p2c[-1]:.4f} V, back on "
                         f"the other side")
    return {"delay": arrivals[-1] - start, "crossings": len(arrivals)}


def delay_error_pct(behavioural, transistor):
    return 100.0 * (behavioural - transistor) / transistor


def worst_edge(errors):
    worst = None
    for edge, error in errors.items():
        if worst is None or abs(error) > abs(errors[worst]):
            worst = edge
    if worst is None:
        raise BenchError("no edge to pick a worst from")
    return worst


# Run one path

def run_path(folder, stem, deck, vdd, edge, stop=STOP):
    run_deck(folder, stem, deck, [stem + ".txt"])
    times, c2p, p2c = read_path(os.path.join(folder, stem + ".txt"), stop)
    try:
        return path_delay(times, c2p, p2c, vdd, edge)
    except BenchError as error:
        raise BenchError(f"{stem}: {error}") from None


def measure_path(pad, driver, receiver, environment, diodes, edge, line_delay=LINE_DELAY,
                 stop=STOP):
    stem = f"paths_{environment['SIGNOFF_CORNER']}_{pad}_{driver['kind']}_{edge}"
    deck, limit = path_deck(pad, driver, receiver, environment, diodes, edge, stem + ".txt",
                            line_delay, stop)
    path = run_path(environment["SIGNOFF_DIR"], stem, deck, float(environment["SIGNOFF_VDD"]),
                    edge, stop)
    path["limit"] = limit
    return path


# Judge one pad

def judge_pad(pad, context):
    environment = context["environment"]
    column = environment["SIGNOFF_CORNER"]
    before = sum(cpu_seconds())

    model_file, model_name = write_sovita_model(context["sovita"], context["ibis_path"], pad,
                                                environment, context["root"])
    drivers = {"transistor": {"kind": "transistor",
                              "subckt": kit_subckt(environment["SIGNOFF_NETLIST"], pad)},
               "sovita": {"kind": "sovita", "file": model_file, "name": model_name}}

    errors = {}
    for edge in EDGES:
        measured = {}
        for kind, driver in drivers.items():
            path = measure_path(pad, driver, context["receiver"], environment,
                                context["diodes"], edge)
            glitches = ""
            if path["crossings"] > 1:
                glitches = f", p2c crosses {path['crossings']} times and the last is taken"
            print(f"{pad} {column}: {DRIVERS[kind]}, {EDGES[edge]} edge, path delay "
                  f"{path['delay'] * 1e9:.4f} ns (limit {path['limit']} points{glitches})",
                  flush=True)
            measured[kind] = path["delay"]

        errors[edge] = delay_error_pct(measured["sovita"], measured["transistor"])
        print(f"{pad} {column}: {EDGES[edge]} edge, transistor path "
              f"{measured['transistor'] * 1e9:.4f} ns, behavioural path "
              f"{measured['sovita'] * 1e9:.4f} ns, error {errors[edge]:+.3f}%")
        print(f"delay_{pad}_{edge} = {figure_text(abs(errors[edge]))}", flush=True)

    edge = worst_edge(errors)
    worst = abs(errors[edge])
    print(f"{pad} {column}: worst is the {EDGES[edge]} edge, {errors[edge]:+.3f}% of the "
          f"transistor path's delay")
    print(f"delay_pct = {figure_text(worst)}")
    print(f"delay_{pad} = {figure_text(worst)}")
    print(f"{pad} {column}: {sum(cpu_seconds()) - before:.1f} CPU seconds", flush=True)


# Run the bench

def run(ibis_path, pads, environment, project_root, sovita_command):
    column = environment["SIGNOFF_CORNER"]
    ibis = load_ibis(ibis_path)
    refuse_build_files(environment["SIGNOFF_NETLIST"], project_root)
    receiver = kit_subckt(environment["SIGNOFF_NETLIST"], RECEIVER)

    os.makedirs(environment["SIGNOFF_DIR"], exist_ok=True)
    diodes = os.path.join(environment["SIGNOFF_DIR"], "paths_diodes.lib")
    changed = write_diode_copy(kit_file(KIT_DIODES), diodes)
    print(f"paths {column}: kit diodes copied to {diodes} with tt=0 on {', '.join(changed)}")

    context = {"environment": environment, "ibis_path": ibis_path, "root": project_root,
               "sovita": sovita_command, "diodes": diodes, "receiver": receiver}
    for pad in pads:
        if find_model(ibis, pad) is None:
            print(f"{pad} {column}: no [Model] of that name in {ibis_path}")
            print("present = 0", flush=True)
            continue
        print(f"{pad} {column}: timing the path at {environment['SIGNOFF_PROCESS']}, "
              f"{environment['SIGNOFF_TEMP']} C, VDD {environment['SIGNOFF_VDD']} V, "
              f"VDDIO {environment['SIGNOFF_VDDIO']} V, through a {LINE_DELAY * 1e9:g} ns "
              f"{LINE_IMPEDANCE:g} ohm line into {RECEIVER}")
        print("present = 1", flush=True)
        judge_pad(pad, context)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Time c2p through the pad, a line and the kit's input pad to p2c, "
                    "with the behavioural model against the transistor pad as the driver.")
    parser.add_argument("--ibis", required=True, help="IBIS file to judge")
    parser.add_argument("--pads", required=True, help="expected pads, separated by spaces or commas")
    parser.add_argument("--sovita", default=SOVITA_COMMAND, help="command that runs sovita")
    arguments = parser.parse_args(argv)

    pads = split_pads(arguments.pads)
    started = time.monotonic()
    try:
        if not pads:
            raise BenchError("--pads names no pad")
        environment = read_environment()
        run(arguments.ibis, pads, environment, os.getcwd(), arguments.sovita)
    except (BenchError, OSError) as error:
        sys.stdout.flush()
        print(f"paths: {error}", file=sys.stderr)
        return 1

    report_cpu("paths", environment["SIGNOFF_CORNER"], started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
