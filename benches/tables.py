"""Tables sign-off bench"""

import argparse
import bisect
import os
import sys

from padbench import (COLUMNS, OPTRAN_OFF, BenchError, figure_text, find_model, ibis_number,
                      instance_line, kit_subckt, load_ibis, read_columns, read_environment,
                      refuse_build_files, run_deck, split_pads)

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

def sweep_deck(pad, subckt, environment, data_file, bench="tables"):
    ports = subckt["ports"]
    enabled = "c2p_en" in ports
    nets = {
        "LOW": {"c2p": "zero", "c2p_en": "one", "p2c": "p2c_low", "pad": "pad_low"},
        "HIGH": {"c2p": "one", "c2p_en": "one", "p2c": "p2c_high", "pad": "pad_high"},
        "Z": {"c2p": "zero", "c2p_en": "zero", "p2c": "p2c_z", "pad": "pad_z"},
    }
    for state in STATES:
        nets[state].update({"vss": "vss", "vdd": "vdd", "iovss": "iovss", "iovdd": "iovdd"})

    lines = [
        f"{bench} bench DC sweeps of {pad} at {environment['SIGNOFF_CORNER']}",
        f".include \"{environment['SIGNOFF_HEADER']}\"",
        f".include \"{environment['SIGNOFF_NETLIST']}\"",
        "",
    ]

    # Build a driver-off copy for pads without an enable
    z_cell = pad
    if not enabled:
        z_cell = f"{bench}_off_{pad}"
        lines.append("* pad with its predriver left out, ngate held at iovss, pgate at iovdd")
        lines += driver_off_subckt(subckt, z_cell)
        lines.append("")

    lines += [
        "* tie the substrate net to ground, because the kit's pad netlists leave sub!",
        "* local to each rppd resistor, where it floats and the sweep fails to converge",
        ".global sub!",
        "Vsub sub! 0 0",
        "",
        "* supplies and levels",
        "Vvss vss 0 0",
        "Vvdd vdd 0 {vdd}",
        "Viovss iovss 0 0",
        "Viovdd iovdd 0 {vddio}",
        "Vone one 0 {vdd}",
        "Vzero zero 0 0",
        "",
        "* pad voltage and current meters, current into each pad",
        "Vsweep sweep 0 0",
        "Vlow sweep pad_low 0",
        "Vhigh sweep pad_high 0",
        "Vz sweep pad_z 0",
        "",
        "* pads",
        instance_line("low", pad, ports, nets["LOW"]),
        instance_line("high", pad, ports, nets["HIGH"]),
        instance_line("z", z_cell, ports, nets["Z"]),
        "",
        ".control",
        "set num_threads=1",
        *OPTRAN_OFF,
        "set wr_singlescale",
        "set wr_vecnames",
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


def run_sweep(pad, subckt, environment, bench="tables"):
    stem = f"{bench}_{environment['SIGNOFF_CORNER']}_{pad}"
    deck = sweep_deck(pad, subckt, environment, stem + ".txt", bench)
    run_deck(environment["SIGNOFF_DIR"], stem, deck, [stem + ".txt"])
    return read_sweep(os.path.join(environment["SIGNOFF_DIR"], stem + ".txt"))


# Run the bench

def report_pad(pad, column, worst, by_state):
    print(f"{pad} {column}: worst ratio {worst['ratio']:.3f} in state {worst['state']} "
          f"at pad {worst['voltage']:.2f} V (model {worst['model'] * 1e3:.4f} mA, "
          f"direct {worst['direct'] * 1e3:.4f} mA)")
    print(f"current_ratio = {figure_text(worst['ratio'])}")
    print(f"ratio_{pad} = {figure_text(worst['ratio'])}")
    for state in STATES:
        print(f"ratio_{pad}_{state.lower()} = {figure_text(by_state[state])}")


def run(ibis_path, pads, environment, project_root):
    column = environment["SIGNOFF_CORNER"]
    ibis = load_ibis(ibis_path)
    refuse_build_files(environment["SIGNOFF_NETLIST"], project_root)

    # Check every table before the first sweep
    present = {}
    for pad in pads:
        model = find_model(ibis, pad)
        if model is not None:
            present[pad] = model_tables(model, column)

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
        subckt = kit_subckt(environment["SIGNOFF_NETLIST"], pad)
        sweep = run_sweep(pad, subckt, environment)
        worst, by_state = compare(tables, sweep, low, high)
        report_pad(pad, column, worst, by_state)
        sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the written I-V tables with direct sweeps of the kit pads.")
    parser.add_argument("--ibis", required=True, help="IBIS file to judge")
    parser.add_argument("--pads", required=True, help="expected pads, separated by spaces or commas")
    arguments = parser.parse_args(argv)

    pads = split_pads(arguments.pads)
    try:
        if not pads:
            raise BenchError("--pads names no pad")
        environment = read_environment()
        run(arguments.ibis, pads, environment, os.getcwd())
    except (BenchError, OSError) as error:
        sys.stdout.flush()
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
