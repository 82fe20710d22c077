"""Tables sign-off bench"""

import argparse
import bisect
import os
import sys

from padbench import (COLUMNS, OPTRAN_OFF, BenchError, figure_text, find_model, ibis_number,
                      instance_line, kit_subckt, load_ibis, read_columns, read_environment,
                      refuse_build_files, run_deck, split_pads)
from padkits import KITS, Sg13g2, pad_kit

STATES = ("LOW", "HIGH", "Z")
TABLES = ("[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]")
TABLE_ATTRIBUTES = {
    "[Pulldown]": "pulldown",
    "[Pullup]": "pullup",
    "[GND Clamp]": "gnd_clamp",
    "[POWER Clamp]": "power_clamp",
}
SWEEP_START_MV = -4200
SWEEP_STOP_MV = 7200
SWEEP_STEP_MV = 10
SWEEP_POINTS = (SWEEP_STOP_MV - SWEEP_START_MV) // SWEEP_STEP_MV + 1

RELATIVE_TOLERANCE = 0.05
ABSOLUTE_TOLERANCE = 0.5e-3

PREDRIVER = "sg13g2_GateLevelUpInv"
DEFAULT_KIT = "sg13g2_io"

EDGE_STATES = {
    "[Rising Waveform]": ("rising_waveforms", "LOW", "HIGH"),
    "[Falling Waveform]": ("falling_waveforms", "HIGH", "LOW"),
}
FIXTURE_VOLTAGES = {"typ": "V_fixture", "min": "V_fixture_min", "max": "V_fixture_max"}
REACTIVE_FIXTURES = {"C_fixture": "c_fixture", "L_fixture": "l_fixture"}
SMALLEST_SWING = 1e-3


# Read the tables

def column_table(model, keyword, column):
    rows = getattr(model, TABLE_ATTRIBUTES[keyword])
    if not rows:
        raise BenchError(f"[Model] {model.name} has no {keyword} table")

    index = COLUMNS[column][1]
    where = f"[Model] {model.name} {keyword} {column}"
    table = []
    for row in rows:
        if row[index].strip().upper() == "NA":
            raise BenchError(f"{where} holds NA at {row[0]} V")
        table.append((ibis_number(row[0], where), ibis_number(row[index], where)))

    table.sort()
    for (left, _), (right, _) in zip(table, table[1:]):
        if left == right:
            raise BenchError(f"{where} repeats the voltage {left} V")
    return table


def model_tables(model, column):
    attribute = COLUMNS[column][0]
    text = getattr(model.voltage_range, attribute)
    if text is None:
        raise BenchError(f"[Model] {model.name} has no [Voltage Range]")
    if text.strip().upper() == "NA":
        raise BenchError(f"[Model] {model.name} [Voltage Range] {column} is NA")

    tables = {keyword: column_table(model, keyword, column) for keyword in TABLES}
    tables["vddio"] = ibis_number(text, f"[Model] {model.name} [Voltage Range]")
    return tables


# Read the V-t tables

def fixture_value(text, where):
    if text is None:
        raise BenchError(f"{where} is not given")
    if text.strip().upper() == "NA":
        raise BenchError(f"{where} is NA")
    return ibis_number(text, where)


def waveform_fixture(waveform, where, column):
    resistance = fixture_value(waveform.r_fixture, f"{where} R_fixture")
    if resistance <= 0.0:
        raise BenchError(f"{where} has R_fixture = {waveform.r_fixture}, not a positive resistance")

    # Read V_fixture_min and V_fixture_max where given, else V_fixture
    voltage = fixture_value(waveform.v_fixture.typical, f"{where} V_fixture")
    text = getattr(waveform.v_fixture, COLUMNS[column][0])
    if column != "typ" and text is not None:
        voltage = fixture_value(text, f"{where} {FIXTURE_VOLTAGES[column]}")

    # Refuse a reactive fixture
    for name, attribute in REACTIVE_FIXTURES.items():
        text = getattr(waveform, attribute)
        if text is not None and fixture_value(text, f"{where} {name}") != 0.0:
            raise BenchError(f"{where} has {name} = {text}, and only a fixture of "
                             f"R_fixture alone is judged")
    return resistance, voltage


def waveform_ends(waveform, where, column):
    index = COLUMNS[column][1]
    times, voltages = [], []
    for row in waveform.table.samples:
        if row[index].strip().upper() == "NA":
            raise BenchError(f"{where} holds NA at {row[0]} s")
        time_point = ibis_number(row[0], where)
        if times and time_point <= times[-1]:
            raise BenchError(f"{where} does not advance in time at {row[0]} s")
        times.append(time_point)
        voltages.append(ibis_number(row[index], where))
    if len(voltages) < 2:
        raise BenchError(f"{where} needs two rows for its ends and holds {len(voltages)}")
    return voltages[0], voltages[-1]


def model_waveforms(model, column):
    found = []
    for keyword, (attribute, _, _) in EDGE_STATES.items():
        waveforms = getattr(model, attribute)
        if not waveforms:
            raise BenchError(f"[Model] {model.name} has no {keyword} table")
        for waveform in waveforms:
            where = f"[Model] {model.name} {keyword} {column}"
            resistance, voltage = waveform_fixture(waveform, where, column)
            where = f"[Model] {model.name} {keyword} into {resistance:g} ohm to {voltage:g} V, {column}"
            first, last = waveform_ends(waveform, where, column)
            found.append({"keyword": keyword, "r_fixture": resistance, "v_fixture": voltage,
                          "first": first, "last": last})
    return found


# Form the state sums

def interpolate(table, voltage):
    voltages = [point[0] for point in table]
    if voltage <= voltages[0]:
        return table[0][1]
    if voltage >= voltages[-1]:
        return table[-1][1]

    right = bisect.bisect_right(voltages, voltage)
    (v0, i0), (v1, i1) = table[right - 1], table[right]
    return i0 + (i1 - i0) * (voltage - v0) / (v1 - v0)


def state_sums(tables, voltage):
    vddio = tables["vddio"]
    z = (interpolate(tables["[GND Clamp]"], voltage)
         + interpolate(tables["[POWER Clamp]"], vddio - voltage))
    return {
        "LOW": z + interpolate(tables["[Pulldown]"], voltage),
        "HIGH": z + interpolate(tables["[Pullup]"], vddio - voltage),
        "Z": z,
    }


def uncovered_tables(tables, low, high):
    vddio = tables["vddio"]
    needed = {
        "[Pulldown]": (low, high),
        "[GND Clamp]": (low, high),
        "[Pullup]": (vddio - high, vddio - low),
        "[POWER Clamp]": (vddio - high, vddio - low),
    }
    short = []
    for keyword, (first, last) in needed.items():
        table = tables[keyword]
        if table[0][0] > first + 1e-9 or table[-1][0] < last - 1e-9:
            short.append(keyword)
    return short


# Find the end points

def searched_range(tables, where):
    vddio = tables["vddio"]
    low = max(tables["[Pulldown]"][0][0], tables["[GND Clamp]"][0][0],
              vddio - tables["[Pullup]"][-1][0], vddio - tables["[POWER Clamp]"][-1][0])
    high = min(tables["[Pulldown]"][-1][0], tables["[GND Clamp]"][-1][0],
               vddio - tables["[Pullup]"][0][0], vddio - tables["[POWER Clamp]"][0][0])
    if low >= high:
        raise BenchError(f"{where}: the four I-V tables share no pad voltage")
    return low, high


def breakpoints(tables, low, high):
    vddio = tables["vddio"]
    voltages = {low, high}
    for keyword in ("[Pulldown]", "[GND Clamp]"):
        voltages.update(voltage for voltage, _ in tables[keyword])
    for keyword in ("[Pullup]", "[POWER Clamp]"):
        voltages.update(vddio - voltage for voltage, _ in tables[keyword])
    return sorted(voltage for voltage in voltages if low <= voltage <= high)


def load_line_crossings(tables, state, r_fixture, v_fixture, where):
    low, high = searched_range(tables, where)
    voltages = breakpoints(tables, low, high)
    gaps = [state_sums(tables, voltage)[state] - (v_fixture - voltage) / r_fixture
            for voltage in voltages]

    # Walk the segments, on which the sum and the load line are both straight
    crossings = []
    for index in range(len(voltages) - 1):
        left, right = voltages[index], voltages[index + 1]
        if gaps[index] == 0.0:
            crossings.append(left)
        elif gaps[index] * gaps[index + 1] < 0.0:
            crossings.append(left + (right - left) * gaps[index] / (gaps[index] - gaps[index + 1]))
    if gaps[-1] == 0.0:
        crossings.append(voltages[-1])

    if not crossings:
        raise BenchError(f"{where}: the {state} sum does not meet the load line between "
                         f"{low:g} V and {high:g} V")
    return crossings


def end_points(tables, waveforms, where):
    points = []
    for waveform in waveforms:
        _, start_state, end_state = EDGE_STATES[waveform["keyword"]]
        table = (f"{waveform['keyword']} into {waveform['r_fixture']:g} ohm "
                 f"to {waveform['v_fixture']:g} V")
        swing = abs(waveform["last"] - waveform["first"])
        if swing < SMALLEST_SWING:
            raise BenchError(f"{where}: {table} swings {swing * 1e3:.3f} mV, too little to judge "
                             f"its ends against")

        for end, voltage, state in (("start", waveform["first"], start_state),
                                    ("end", waveform["last"], end_state)):
            crossings = load_line_crossings(tables, state, waveform["r_fixture"],
                                            waveform["v_fixture"], f"{where}: {table}, {state} state")

            # A sum that falls can meet the load line more than once, and then has no
            # single operating point, so the crossing farthest from the end is judged
            crossing = max(crossings, key=lambda value: abs(voltage - value))
            points.append({"table": table, "end": end, "state": state, "voltage": voltage,
                           "crossing": crossing, "crossings": len(crossings),
                           "pct": 100.0 * abs(voltage - crossing) / swing})
    return points


def worst_end(tables, waveforms, where):
    return max(end_points(tables, waveforms, where), key=lambda point: point["pct"])


# Compare with the sweeps

def point_ratio(model_current, direct_current):
    limit = max(RELATIVE_TOLERANCE * abs(direct_current), ABSOLUTE_TOLERANCE)
    return abs(model_current - direct_current) / limit


def compare(tables, sweep, low, high):
    worst = None
    by_state = {state: 0.0 for state in STATES}
    for index, millivolts in enumerate(sweep["millivolts"]):
        if millivolts < low or millivolts > high:
            continue
        voltage = millivolts / 1000.0
        sums = state_sums(tables, voltage)
        for state in STATES:
            direct = sweep[state][index]
            ratio = point_ratio(sums[state], direct)
            by_state[state] = max(by_state[state], ratio)
            if worst is None or ratio > worst["ratio"]:
                worst = {"ratio": ratio, "state": state, "voltage": voltage,
                         "model": sums[state], "direct": direct}
    if worst is None:
        raise BenchError("no sweep point lies in the compared range")
    return worst, by_state


# Build the driver-off pad

def driver_off_subckt(subckt, name):
    ties = {"ngate": "iovss", "pgate": "iovdd"}
    lines = [f".subckt {name} {' '.join(subckt['ports'])}"]
    dropped = False
    for words in subckt["instances"]:
        cell_index = max(index for index, word in enumerate(words) if "=" not in word)
        if words[cell_index].lower() == PREDRIVER.lower():
            dropped = True
            continue
        nodes = [ties.get(node.lower(), node) for node in words[1:cell_index]]
        lines.append(" ".join([words[0]] + nodes + words[cell_index:]))
    if not dropped:
        raise BenchError(f"{name}: no {PREDRIVER} instance to leave out")
    lines.append(".ends")
    return lines


# Write and run the sweep deck

def supply_levels(kit, environment):
    # sg13g2's header sets the params vdd and vddio, and the other kits load no header
    if isinstance(kit, Sg13g2):
        return "{vdd}", "{vddio}"
    return f"{float(environment['SIGNOFF_VDD']):g}", f"{float(environment['SIGNOFF_VDDIO']):g}"


def state_files(data_file):
    stem = data_file[:-len(".txt")] if data_file.endswith(".txt") else data_file
    return {state: f"{stem}_{state.lower()}.txt" for state in STATES}


def state_deck(pad, subckt, environment, data_file, bench, kit):
    cell = kit.cell(pad)
    nets = kit.nets(pad, subckt["ports"], "pad", {"c2p": "data", "p2c": "p2c", "pad": "pad",
                                                  "high": "enable", "low": "enable"}, True)
    vdd, vddio = supply_levels(kit, environment)
    on, off = (vdd, "0") if kit.enable_active_high else ("0", vdd)
    files = state_files(data_file)
    sweep = f"dc Vsweep {SWEEP_START_MV / 1000:.2f} {SWEEP_STOP_MV / 1000:.2f} {SWEEP_STEP_MV / 1000:.2f}"
    lines = [
        f"{bench} bench DC sweeps of {pad} at {environment['SIGNOFF_CORNER']}, one state at a time",
        *kit.model_lines(environment),
        f".include \"{environment['SIGNOFF_NETLIST']}\"",
        "",
        "* supplies and levels",
        "Vvss vss 0 0",
        f"Vvdd vdd 0 {vdd}",
        "Viovss iovss 0 0",
        f"Viovdd iovdd 0 {vddio}",
        "Vdata data 0 0",
        f"Venable enable 0 {on}",
        "",
        "* pad voltage and current meter, current into the pad",
        "Vsweep sweep 0 0",
        "Vpad sweep pad 0",
        "",
        "* pad",
        instance_line("pad", cell, subckt["ports"], nets),
        "",
        ".control",
        "set num_threads=1",
        *OPTRAN_OFF,
        "set wr_singlescale",
        "set wr_vecnames",
        *kit.sweep_setup(),
        "* LOW: data low, driver on",
        sweep,
        f"wrdata {files['LOW']} i(Vpad)",
        "* HIGH: data high, driver on",
        f"alter Vdata dc={vdd}",
        sweep,
        f"wrdata {files['HIGH']} i(Vpad)",
        "* Z: driver off",
        "alter Vdata dc=0",
        f"alter Venable dc={off}",
        sweep,
        f"wrdata {files['Z']} i(Vpad)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_deck(pad, subckt, environment, data_file, bench="tables", kit=None):
    kit = kit or KITS[DEFAULT_KIT]
    cell = kit.cell(pad)
    ports = subckt["ports"]
    enabled = kit.enable is not None and kit.enable in ports
    sg13g2 = isinstance(kit, Sg13g2)
    if not enabled and not sg13g2:
        raise BenchError(f"{cell} has no enable port {kit.enable}, and only sg13g2 pads "
                         f"get a driver-off copy")
    if kit.states_apart:
        return state_deck(pad, subckt, environment, data_file, bench, kit)

    # Drive c2p per state, and assert the enable in LOW and HIGH only
    levels = {"high": "one", "low": "zero"}
    roles = {
        "LOW": {"c2p": "zero", "p2c": "p2c_low", "pad": "pad_low", **levels},
        "HIGH": {"c2p": "one", "p2c": "p2c_high", "pad": "pad_high", **levels},
        "Z": {"c2p": "zero", "p2c": "p2c_z", "pad": "pad_z", **levels},
    }
    nets = {state: kit.nets(pad, ports, state.lower(), roles[state], state != "Z")
            for state in STATES}

    lines = [
        f"{bench} bench DC sweeps of {pad} at {environment['SIGNOFF_CORNER']}",
        *kit.model_lines(environment),
        f".include \"{environment['SIGNOFF_NETLIST']}\"",
        "",
    ]

    # Build a driver-off copy for pads without an enable
    z_cell = cell
    if not enabled:
        z_cell = f"{bench}_off_{pad}"
        lines.append("* pad with its predriver left out, ngate held at iovss, pgate at iovdd")
        lines += driver_off_subckt(subckt, z_cell)
        lines.append("")

    if sg13g2:
        lines += [
            "* tie the substrate net to ground, because the kit's pad netlists leave sub!",
            "* local to each rppd resistor, where it floats and the sweep fails to converge",
            ".global sub!",
            "Vsub sub! 0 0",
            "",
        ]

    vdd, vddio = supply_levels(kit, environment)
    lines += [
        "* supplies and levels",
        "Vvss vss 0 0",
        f"Vvdd vdd 0 {vdd}",
        "Viovss iovss 0 0",
        f"Viovdd iovdd 0 {vddio}",
        f"Vone one 0 {vdd}",
        "Vzero zero 0 0",
        "",
        "* pad voltage and current meters, current into each pad",
        "Vsweep sweep 0 0",
        "Vlow sweep pad_low 0",
        "Vhigh sweep pad_high 0",
        "Vz sweep pad_z 0",
        "",
        "* pads",
        instance_line("low", cell, ports, nets["LOW"]),
        instance_line("high", cell, ports, nets["HIGH"]),
        instance_line("z", z_cell, ports, nets["Z"]),
        "",
        ".control",
        "set num_threads=1",
        *OPTRAN_OFF,
        "set wr_singlescale",
        "set wr_vecnames",
        *kit.sweep_setup(),
        f"dc Vsweep {SWEEP_START_MV / 1000:.2f} {SWEEP_STOP_MV / 1000:.2f} {SWEEP_STEP_MV / 1000:.2f}",
        f"wrdata {data_file} i(Vlow) i(Vhigh) i(Vz)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    sweep = {"millivolts": [], "LOW": [], "HIGH": [], "Z": []}
    for values in read_columns(path, ["i(vlow)", "i(vhigh)", "i(vz)"]):
        sweep["millivolts"].append(round(values[0] * 1000))
        for state, value in zip(STATES, values[1:]):
            sweep[state].append(value)

    if len(sweep["millivolts"]) != SWEEP_POINTS:
        raise BenchError(f"{path} holds {len(sweep['millivolts'])} points, {SWEEP_POINTS} were asked for")
    expected = list(range(SWEEP_START_MV, SWEEP_STOP_MV + 1, SWEEP_STEP_MV))
    if sweep["millivolts"] != expected:
        raise BenchError(f"{path} is not on the {SWEEP_STEP_MV} mV sweep grid")
    return sweep


def read_state_sweeps(paths):
    sweep = {"millivolts": None}
    for state in STATES:
        rows = read_columns(paths[state], ["i(vpad)"])
        millivolts = [round(values[0] * 1000) for values in rows]
        if sweep["millivolts"] is None:
            sweep["millivolts"] = millivolts
        elif millivolts != sweep["millivolts"]:
            raise BenchError(f"{paths[state]} is not on the voltages of {paths[STATES[0]]}")
        sweep[state] = [values[1] for values in rows]

    if len(sweep["millivolts"]) != SWEEP_POINTS:
        raise BenchError(f"{paths[STATES[0]]} holds {len(sweep['millivolts'])} points, "
                         f"{SWEEP_POINTS} were asked for")
    if sweep["millivolts"] != list(range(SWEEP_START_MV, SWEEP_STOP_MV + 1, SWEEP_STEP_MV)):
        raise BenchError(f"{paths[STATES[0]]} is not on the {SWEEP_STEP_MV} mV sweep grid")
    return sweep


def run_sweep(pad, subckt, environment, bench="tables", kit=None):
    kit = kit or KITS[DEFAULT_KIT]
    stem = f"{bench}_{environment['SIGNOFF_CORNER']}_{pad}"
    deck = sweep_deck(pad, subckt, environment, stem + ".txt", bench, kit)
    folder = environment["SIGNOFF_DIR"]
    if kit.states_apart:
        files = state_files(stem + ".txt")
        run_deck(folder, stem, deck, list(files.values()), spiceinit=kit.spiceinit)
        return read_state_sweeps({state: os.path.join(folder, name) for state, name in files.items()})
    run_deck(folder, stem, deck, [stem + ".txt"], spiceinit=kit.spiceinit)
    return read_sweep(os.path.join(folder, stem + ".txt"))


# Run the bench

def report_pad(pad, column, worst, by_state):
    print(f"{pad} {column}: worst ratio {worst['ratio']:.3f} in state {worst['state']} "
          f"at pad {worst['voltage']:.2f} V (model {worst['model'] * 1e3:.4f} mA, "
          f"direct {worst['direct'] * 1e3:.4f} mA)")
    print(f"current_ratio = {figure_text(worst['ratio'])}")
    print(f"ratio_{pad} = {figure_text(worst['ratio'])}")
    for state in STATES:
        print(f"ratio_{pad}_{state.lower()} = {figure_text(by_state[state])}")


def report_end(pad, column, worst):
    print(f"{pad} {column}: worst end point is the {worst['end']} of {worst['table']}, "
          f"table {worst['voltage']:.5f} V against the {worst['state']} load-line intersection "
          f"{worst['crossing']:.5f} V, {worst['pct']:.3f}% of the swing")
    if worst["crossings"] > 1:
        print(f"{pad} {column}: the {worst['state']} sum meets that load line {worst['crossings']} times, "
              f"and the crossing farthest from the end is judged")
    print(f"endpoint_pct = {figure_text(worst['pct'])}")
    print(f"endpoint_{pad} = {figure_text(worst['pct'])}", flush=True)


def run(ibis_path, pads, environment, project_root, kit=None):
    kit = kit or KITS[DEFAULT_KIT]
    column = environment["SIGNOFF_CORNER"]

    # Refuse a pad that the kit does not know before reading anything
    cells = {pad: kit.cell(pad) for pad in pads}

    ibis = load_ibis(ibis_path)
    refuse_build_files(environment["SIGNOFF_NETLIST"], project_root)

    # Check every table before the first sweep
    present, ends = {}, {}
    for pad in pads:
        model = find_model(ibis, pad)
        if model is not None:
            present[pad] = model_tables(model, column)
            ends[pad] = worst_end(present[pad], model_waveforms(model, column), f"{pad} {column}")

    for pad in pads:
        if pad not in present:
            print(f"{pad} {column}: no [Model] of that name in {ibis_path}")
            print("present = 0")
            continue
        tables = present[pad]
        vddio = tables["vddio"]
        low, high = -round(vddio * 1000), 2 * round(vddio * 1000)

        if abs(vddio - float(environment["SIGNOFF_VDDIO"])) > 1e-6:
            print(f"{pad} {column}: note, [Voltage Range] gives VDDIO {vddio} V "
                  f"but the corner runs at {environment['SIGNOFF_VDDIO']} V")
        for keyword in uncovered_tables(tables, low / 1000, high / 1000):
            print(f"{pad} {column}: note, {keyword} does not span the compared range, "
                  f"end values are held")

        print(f"{pad} {column}: sweeping the kit pad at {environment['SIGNOFF_PROCESS']}, "
              f"{environment['SIGNOFF_TEMP']} C, VDD {environment['SIGNOFF_VDD']} V", flush=True)
        print("present = 1")
        report_end(pad, column, ends[pad])
        subckt = kit_subckt(environment["SIGNOFF_NETLIST"], cells[pad])
        sweep = run_sweep(pad, subckt, environment, kit=kit)
        worst, by_state = compare(tables, sweep, low, high)
        report_pad(pad, column, worst, by_state)
        sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the written I-V tables with direct sweeps of the kit pads.")
    parser.add_argument("--ibis", required=True, help="IBIS file to judge")
    parser.add_argument("--pads", required=True, help="expected pads, separated by spaces or commas")
    parser.add_argument("--kit", default=DEFAULT_KIT, help=f"kit of the pads (default {DEFAULT_KIT})")
    arguments = parser.parse_args(argv)

    pads = split_pads(arguments.pads)
    try:
        kit = pad_kit(arguments.kit)
        if not pads:
            raise BenchError("--pads names no pad")
        environment = read_environment()
        run(arguments.ibis, pads, environment, os.getcwd(), kit)
    except (BenchError, OSError) as error:
        sys.stdout.flush()
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
