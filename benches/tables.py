"""Tables sign-off bench"""

import argparse
import bisect
import math
import os
import re
import shutil
import subprocess
import sys

import ecdtools.ibis

STATES = ("LOW", "HIGH", "Z")
COLUMNS = {"typ": ("typical", 1), "min": ("minimum", 2), "max": ("maximum", 3)}
TABLES = ("[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]")
TABLE_ATTRIBUTES = {
    "[Pulldown]": "pulldown",
    "[Pullup]": "pullup",
    "[GND Clamp]": "gnd_clamp",
    "[POWER Clamp]": "power_clamp",
}
ENVIRONMENT = (
    "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
    "SIGNOFF_VDDIO", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
)

SWEEP_START_MV = -4200
SWEEP_STOP_MV = 7200
SWEEP_STEP_MV = 10
SWEEP_POINTS = (SWEEP_STOP_MV - SWEEP_START_MV) // SWEEP_STEP_MV + 1

RELATIVE_TOLERANCE = 0.05
ABSOLUTE_TOLERANCE = 0.5e-3

PREDRIVER = "sg13g2_GateLevelUpInv"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([TGMkmunpf]?)[A-Za-z]*$")
SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "": 1.0,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation interrupted|aborted|no simulations run",
    re.IGNORECASE)


class BenchError(Exception):
    pass


# Read the IBIS file

def ibis_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def load_ibis(path):
    if not os.path.isfile(path):
        raise BenchError(f"IBIS file {path} does not exist")

    # Load with transform off and parse the numbers here. With transform=True
    # ecdtools turns each entry into a Decimal and rejects forms such as ".5".
    try:
        ibis = ecdtools.ibis.load_file(path, transform=False)
    except Exception as error:
        detail = " ".join(str(error).split()) or type(error).__name__
        raise BenchError(f"ecdtools cannot read {path}: {detail}") from None

    if not ibis.models:
        raise BenchError(f"{path} holds no [Model]")
    return ibis


def find_model(ibis, name):
    for model in ibis.models:
        if model.name == name:
            return model
    return None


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


# Read the kit netlist

def included_files(path, depth=0):
    if depth > 8:
        raise BenchError(f"includes nest too deep at {path}")
    found = [path]
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
                target = words[1].strip("\"'")
                if not os.path.isabs(target):
                    target = os.path.join(folder, target)
                found.extend(included_files(target, depth + 1))
    return found


def spice_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def kit_subckt(netlist, pad):
    for path in included_files(netlist):
        inside = None
        for line in spice_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == pad.lower():
                inside = {"ports": [word.lower() for word in words[2:] if "=" not in word],
                          "instances": [], "path": path}
            elif inside is not None and keyword == ".ends":
                return inside
            elif inside is not None:
                inside["instances"].append(words)
    raise BenchError(f"no .subckt {pad} in the netlist that {netlist} includes")


def refuse_build_files(netlist, project_root):
    # The netlist file itself lies in signoff's folder under build, so only what it includes is judged
    build = os.path.join(os.path.abspath(project_root), "build") + os.sep
    for path in included_files(netlist)[1:]:
        if os.path.abspath(path).startswith(build):
            raise BenchError(f"the reference netlist includes {path}, a file the flow writes")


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

def instance_line(name, subckt_name, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{subckt_name} has ports the bench does not know: {' '.join(missing)}")
    return f"X{name} {' '.join(nets[port] for port in ports)} {subckt_name}"


def sweep_deck(pad, subckt, environment, data_file):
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
        f"tables bench DC sweeps of {pad} at {environment['SIGNOFF_CORNER']}",
        f".include \"{environment['SIGNOFF_HEADER']}\"",
        f".include \"{environment['SIGNOFF_NETLIST']}\"",
        "",
    ]

    # Build a driver-off copy for pads without an enable
    z_cell = pad
    if not enabled:
        z_cell = f"tables_off_{pad}"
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
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vsweep {SWEEP_START_MV / 1000:.2f} {SWEEP_STOP_MV / 1000:.2f} {SWEEP_STEP_MV / 1000:.2f}",
        f"wrdata {data_file} i(Vlow) i(Vhigh) i(Vz)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spice_errors(log):
    return [line.strip() for line in log.splitlines() if SPICE_ERROR.search(line)]


def read_sweep(path):
    if not os.path.isfile(path):
        raise BenchError(f"ngspice wrote no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or [word.lower() for word in lines[0][1:]] != ["i(vlow)", "i(vhigh)", "i(vz)"]:
        raise BenchError(f"{path} does not start with the expected vector names")

    sweep = {"millivolts": [], "LOW": [], "HIGH": [], "Z": []}
    for words in lines[1:]:
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} holds a line that is not numbers: {' '.join(words)}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} holds a bad line: {' '.join(words)}")
        sweep["millivolts"].append(round(values[0] * 1000))
        for state, value in zip(STATES, values[1:]):
            sweep[state].append(value)

    if len(sweep["millivolts"]) != SWEEP_POINTS:
        raise BenchError(f"{path} holds {len(sweep['millivolts'])} points, {SWEEP_POINTS} were asked for")
    expected = list(range(SWEEP_START_MV, SWEEP_STOP_MV + 1, SWEEP_STEP_MV))
    if sweep["millivolts"] != expected:
        raise BenchError(f"{path} is not on the {SWEEP_STEP_MV} mV sweep grid")
    return sweep


def run_sweep(pad, subckt, environment):
    folder = environment["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    stem = f"tables_{environment['SIGNOFF_CORNER']}_{pad}"
    deck = os.path.join(folder, stem + ".cir")
    data = os.path.join(folder, stem + ".txt")
    log_path = os.path.join(folder, stem + ".log")

    # Remove stale data so a failed run cannot be read as a good one
    if os.path.exists(data):
        os.remove(data)

    with open(deck, "w") as handle:
        handle.write(sweep_deck(pad, subckt, environment, stem + ".txt"))

    # Copy kit .spiceinit when signoff gives none, because ngspice loads the OSDI models from it
    if not os.environ.get("SPICE_USERINIT_DIR"):
        spiceinit = os.path.join(folder, ".spiceinit")
        if not os.path.exists(spiceinit):
            kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICEINIT)
            shutil.copyfile(kit, spiceinit)

    result = subprocess.run(["ngspice", "-b", stem + ".cir"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)

    errors = spice_errors(log)
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {first}")
    return read_sweep(data)


# Run the bench

def read_environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if len(missing) == 1:
        raise BenchError(f"environment variable {missing[0]} is not set")
    if missing:
        raise BenchError(f"environment variables {' '.join(missing)} are not set")
    environment = {name: os.environ[name] for name in ENVIRONMENT}

    try:
        float(environment["SIGNOFF_VDDIO"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDDIO is {environment['SIGNOFF_VDDIO']}, not a number") from None

    if environment["SIGNOFF_CORNER"] not in COLUMNS:
        raise BenchError(f"SIGNOFF_CORNER is {environment['SIGNOFF_CORNER']}, not typ, min or max")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environment[name]):
            raise BenchError(f"{name} names {environment[name]}, which does not exist")
    environment["SIGNOFF_DIR"] = os.path.abspath(environment["SIGNOFF_DIR"])
    environment["SIGNOFF_HEADER"] = os.path.abspath(environment["SIGNOFF_HEADER"])
    environment["SIGNOFF_NETLIST"] = os.path.abspath(environment["SIGNOFF_NETLIST"])
    return environment


def ratio_text(ratio):
    # Round up, so a ratio just past 1 never prints as 1
    return f"{math.ceil(ratio * 1e6) / 1e6:.6f}"


def report_pad(pad, column, worst, by_state):
    print(f"{pad} {column}: worst ratio {worst['ratio']:.3f} in state {worst['state']} "
          f"at pad {worst['voltage']:.2f} V (model {worst['model'] * 1e3:.4f} mA, "
          f"direct {worst['direct'] * 1e3:.4f} mA)")
    print(f"current_ratio = {ratio_text(worst['ratio'])}")
    print(f"ratio_{pad} = {ratio_text(worst['ratio'])}")
    for state in STATES:
        print(f"ratio_{pad}_{state.lower()} = {ratio_text(by_state[state])}")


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

    pads = [name for name in re.split(r"[\s,]+", arguments.pads) if name]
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
