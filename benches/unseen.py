"""Unseen-corner sign-off bench"""

import argparse
import bisect
import math
import os
import re
import shlex
import subprocess
import sys
import time

import playback
import tables
from padbench import (KIT_DIODES, BenchError, figure_text, find_model, ibis_number, kit_file,
                      kit_subckt, limit_corners, load_ibis, read_environment, read_waveform,
                      cpu_seconds, refuse_build_files, report_cpu, run_deck, split_pads,
                      write_diode_copy)

SOVITA_COMMAND = "tclsh bin/sovita"
LIMITS = "signoff/sg13g2_io.limits.toml"
UNSEEN_PREFIX = "unseen_"
COLUMN = "typ"

FIXTURES = {"gnd50": "50 ohm to ground", "vddio50": "50 ohm to VDDIO"}
WAVEFORMS = {"rise": ("[Rising Waveform]", "rising_waveforms"),
             "fall": ("[Falling Waveform]", "falling_waveforms")}
R_FIXTURE = 50.0
FILE_STEM = re.compile(r"^[a-z0-9_]{1,40}$")

CROSSING = playback.CROSSING

# Run as long as the flow does, 10 ns after the edge, so every table time is covered
RUN_END = playback.EDGE_START + playback.EDGE_TIME + 10e-9

CURRENT_LIMIT = 1.0
WAVE_LIMIT = 5.0
BINS = 10
BAR_WIDTH = 50


# Check the corner

def unseen_corners(path):
    corners = {name: row for name, row in limit_corners(path).items()
               if name.startswith(UNSEEN_PREFIX)}
    if not corners:
        raise BenchError(f"{path} names no corner that begins with {UNSEEN_PREFIX}")
    return corners


def check_corner(environment, row, path):
    corner = environment["SIGNOFF_CORNER"]
    params = row.get("params") if isinstance(row.get("params"), dict) else {}
    expected = (("SIGNOFF_PROCESS", "process", row.get("process")),
                ("SIGNOFF_VDD", "vdd", row.get("vdd")),
                ("SIGNOFF_TEMP", "temp", row.get("temp")),
                ("SIGNOFF_VDDIO", "vddio", params.get("vddio")))
    for name, key, value in expected:
        if value is None:
            raise BenchError(f"corner {corner} of {path} gives no {key}")
        if key == "process":
            same = environment[name] == value
        elif isinstance(value, (int, float)):
            same = abs(float(environment[name]) - value) <= 1e-9
        else:
            raise BenchError(f"corner {corner} of {path} gives {key} {value}, not a number")
        if not same:
            raise BenchError(f"{name} is {environment[name]}, but corner {corner} of {path} "
                             f"has {key} {value}")


# Ask sovita for the prediction

def prediction_path(pad, environment):
    stem = f"{pad}_{environment['SIGNOFF_CORNER']}".lower()
    if not FILE_STEM.match(stem):
        raise BenchError(f"{stem}.ibs is not an IBIS file name of at most 40 lower-case letters, "
                         f"digits and underscores before .ibs")
    return os.path.join(environment["SIGNOFF_DIR"], stem + ".ibs")


def predict(command, pad, environment, project_root, build=None):
    corner = environment["SIGNOFF_CORNER"]
    target = prediction_path(pad, environment)

    # Remove an old prediction so a failed call cannot be read as a good one
    if os.path.exists(target):
        os.remove(target)

    arguments = shlex.split(command) + [
        "predict", "-pad", pad, "-process", environment["SIGNOFF_PROCESS"],
        "-vddio", environment["SIGNOFF_VDDIO"], "-vdd", environment["SIGNOFF_VDD"],
        "-temp", environment["SIGNOFF_TEMP"], "-out", target]
    if build is not None:
        arguments += ["-build", build]
    print(f"{pad} {corner}: predicting with {' '.join(arguments)}", flush=True)
    try:
        result = subprocess.run(arguments, cwd=project_root, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start the prediction command {arguments[0]}: {error}") from None

    if result.returncode != 0:
        lines = (result.stderr + result.stdout).strip().splitlines()
        said = [line for line in lines if line.startswith("sovita:")]
        detail = said[0] if said else (lines[-1] if lines else "no message")
        return None, f"sovita predict exited with status {result.returncode}: {detail}"
    if not os.path.isfile(target):
        return None, f"sovita predict exited with status 0 but wrote no {target}"
    try:
        ibis = load_ibis(target)
    except BenchError as error:
        return None, str(error)
    model = find_model(ibis, pad)
    if model is None:
        return None, f"{target} holds no [Model] {pad}"
    return model, None


# Read the predicted model

def typ_number(text, where):
    if text is None:
        raise BenchError(f"{where} is missing")
    if text.strip().upper() == "NA":
        raise BenchError(f"{where} is NA")
    return ibis_number(text, where)


def waveform_table(waveform, where):
    times, values = [], []
    for row in waveform.table.samples:
        if row[1].strip().upper() == "NA":
            raise BenchError(f"{where} holds NA at {row[0]} s")
        time_point = ibis_number(row[0], where)
        if times and time_point <= times[-1]:
            raise BenchError(f"{where} does not advance in time at {row[0]} s")
        times.append(time_point)
        values.append(ibis_number(row[1], where))
    if len(times) < 2:
        raise BenchError(f"{where} holds {len(times)} rows")
    return times, values


def model_waveforms(model, vddio):
    found = {}
    for edge, (keyword, attribute) in WAVEFORMS.items():
        for waveform in getattr(model, attribute):
            where = f"[Model] {model.name} {keyword}"
            resistance = typ_number(waveform.r_fixture, f"{where} R_fixture")
            if abs(resistance - R_FIXTURE) > 1e-9:
                raise BenchError(f"{where} has R_fixture = {resistance:g}, not 50 ohm")
            voltage = typ_number(waveform.v_fixture.typical, f"{where} V_fixture")
            if abs(voltage) <= 1e-6:
                fixture = "gnd50"
            elif abs(voltage - vddio) <= 1e-6:
                fixture = "vddio50"
            else:
                raise BenchError(f"{where} has V_fixture = {voltage:g}, neither 0 nor the "
                                 f"corner's VDDIO of {vddio:g} V")
            where += f" into {FIXTURES[fixture]}"
            if (edge, fixture) in found:
                raise BenchError(f"{where} is given twice")
            found[(edge, fixture)] = waveform_table(waveform, where)

    ordered = {}
    for edge, (keyword, _) in WAVEFORMS.items():
        for fixture, words in FIXTURES.items():
            if (edge, fixture) not in found:
                raise BenchError(f"[Model] {model.name} has no {keyword} into {words}")
            ordered[(edge, fixture)] = found[(edge, fixture)]
    return ordered


def read_prediction(model, environment):
    where = f"[Model] {model.name}"
    predicted = tables.model_tables(model, COLUMN)
    vddio = float(environment["SIGNOFF_VDDIO"])
    if abs(predicted["vddio"] - vddio) > 1e-6:
        raise BenchError(f"{where} [Voltage Range] typ is {predicted['vddio']:g} V, but the "
                         f"corner runs at {vddio:g} V")
    temperature = typ_number(model.temperature_range.typical, f"{where} [Temperature Range] typ")
    if abs(temperature - float(environment["SIGNOFF_TEMP"])) > 1e-6:
        raise BenchError(f"{where} [Temperature Range] typ is {temperature:g} C, but the corner "
                         f"runs at {environment['SIGNOFF_TEMP']} C")
    return {"tables": predicted, "waveforms": model_waveforms(model, vddio)}


# Compare the currents

def table_range(predicted):
    # Pad voltages at which every table of every state holds a row, in mV on the sweep's grid
    vddio = predicted["vddio"]
    starts, ends = [], []
    for keyword in ("[Pulldown]", "[GND Clamp]"):
        starts.append(predicted[keyword][0][0])
        ends.append(predicted[keyword][-1][0])
    for keyword in ("[Pullup]", "[POWER Clamp]"):
        starts.append(vddio - predicted[keyword][-1][0])
        ends.append(vddio - predicted[keyword][0][0])
    step = tables.SWEEP_STEP_MV
    low = math.ceil(round(max(starts) * 1000, 6) / step) * step
    high = math.floor(round(min(ends) * 1000, 6) / step) * step
    if low >= high:
        raise BenchError(f"the predicted tables share no pad voltage ({max(starts):g} V to {min(ends):g} V)")
    return low, high


def compare_currents(predicted, sweep):
    low, high = table_range(predicted)
    if low < sweep["millivolts"][0] or high > sweep["millivolts"][-1]:
        raise BenchError(f"the sweep from {sweep['millivolts'][0] / 1000:g} V to "
                         f"{sweep['millivolts'][-1] / 1000:g} V does not cover the range of the "
                         f"predicted tables ({low / 1000:g} V to {high / 1000:g} V)")
    worst, by_state = tables.compare(predicted, sweep, low, high)

    errors = []
    for index, point in enumerate(sweep["millivolts"]):
        if low <= point <= high:
            sums = tables.state_sums(predicted, point / 1000.0)
            errors += [tables.point_ratio(sums[state], sweep[state][index]) for state in tables.STATES]
    return worst, by_state, errors


# Compare the waveforms

def value_at(times, values, time_point):
    # Allow 1 fs past the last point, where a table time plus the crossing rounds over the run end
    if time_point < times[0] or time_point > times[-1] + 1e-15:
        raise BenchError(f"{time_point * 1e9:.4f} ns lies outside the run from "
                         f"{times[0] * 1e9:g} ns to {times[-1] * 1e9:g} ns")
    right = bisect.bisect_right(times, time_point)
    if right == len(times):
        return values[-1]

    # Take the later value at a repeated time, as bisect_right lands after it
    t0, t1 = times[right - 1], times[right]
    return values[right - 1] + (values[right] - values[right - 1]) * (time_point - t0) / (t1 - t0)


def compare_waveform(table, direct):
    times, values = table
    direct_times, direct_values = direct
    swing = abs(direct_values[-1] - direct_values[0])
    if not swing >= playback.SMALLEST_SWING:
        raise BenchError(f"the kit pad swings {swing:.3g} V, too little to judge against")

    # Table time 0 is the instant at which c2p crosses VDD/2
    errors = [100.0 * abs(value - value_at(direct_times, direct_values, time_point + CROSSING)) / swing
              for time_point, value in zip(times, values)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return {"pct": errors[worst], "time": times[worst], "swing": swing, "errors": errors}


# Run the kit pad

def run_direct(pad, subckt, environment, diodes, fixture, edge):
    stem = f"unseen_{environment['SIGNOFF_CORNER']}_{pad}_{fixture}_{edge}"
    deck = playback.transistor_deck(pad, subckt, environment, diodes, fixture, edge, stem + ".txt",
                                    RUN_END, "unseen")
    run_deck(environment["SIGNOFF_DIR"], stem, deck, [stem + ".txt"])
    return read_waveform(os.path.join(environment["SIGNOFF_DIR"], stem + ".txt"), "v(pad)", RUN_END)


# Bin the errors

def histogram(errors, limit):
    # Bins are tenths of the limit, each closed below, and the limit itself passes
    edges = [limit * index / BINS for index in range(1, BINS)]
    counts = [0] * (BINS + 1)
    for error in errors:
        counts[BINS if error > limit else bisect.bisect_right(edges, error)] += 1
    return counts


def histogram_lines(counts, limit, unit):
    labels = [f"{limit * index / BINS:.1f} to {limit * (index + 1) / BINS:.1f}{unit}"
              for index in range(BINS)] + [f"above {limit:.1f}{unit}"]
    width = max(len(label) for label in labels)
    largest = max(counts)
    lines = []
    for label, count in zip(labels, counts):
        bar = "#" * math.ceil(BAR_WIDTH * count / largest) if count else ""
        lines.append(f"  {label:<{width}}  {count:>7}  {bar}".rstrip())
    return lines


def print_histograms(corner, pads, current_errors, wave_errors):
    if not pads:
        print(f"unseen {corner}: no pad has a prediction, so no error is binned")
        return
    judged = f"{pads} pad" if pads == 1 else f"{pads} pads"
    print(f"unseen {corner}: current errors of {len(current_errors)} points on {judged}, "
          f"as a ratio to max(5%, 0.5 mA)")
    print("\n".join(histogram_lines(histogram(current_errors, CURRENT_LIMIT), CURRENT_LIMIT, "")))
    print(f"unseen {corner}: waveform errors of {len(wave_errors)} time points on {judged}, "
          f"in % of the kit pad's swing")
    print("\n".join(histogram_lines(histogram(wave_errors, WAVE_LIMIT), WAVE_LIMIT, "%")), flush=True)


# Judge one pad

def judge_pad(pad, predicted, environment, diodes):
    corner = environment["SIGNOFF_CORNER"]
    subckt = kit_subckt(environment["SIGNOFF_NETLIST"], pad)
    print(f"{pad} {corner}: sweeping the kit pad at {environment['SIGNOFF_PROCESS']}, "
          f"{environment['SIGNOFF_TEMP']} C, VDD {environment['SIGNOFF_VDD']} V, "
          f"VDDIO {environment['SIGNOFF_VDDIO']} V", flush=True)
    sweep = tables.run_sweep(pad, subckt, environment, "unseen")

    # Compare the state sums
    iv_tables = predicted["tables"]
    worst, by_state, current_errors = compare_currents(iv_tables, sweep)
    print(f"{pad} {corner}: worst ratio {worst['ratio']:.3f} in state {worst['state']} at pad "
          f"{worst['voltage']:.2f} V (predicted {worst['model'] * 1e3:.4f} mA, "
          f"direct {worst['direct'] * 1e3:.4f} mA)")
    print(f"current_ratio = {figure_text(worst['ratio'])}")
    print(f"ratio_{pad} = {figure_text(worst['ratio'])}")
    for state in tables.STATES:
        print(f"ratio_{pad}_{state.lower()} = {figure_text(by_state[state])}")
    sys.stdout.flush()

    # Compare the waveforms
    figures = {}
    wave_errors = []
    for edge in WAVEFORMS:
        for fixture in FIXTURES:
            direct = run_direct(pad, subckt, environment, diodes, fixture, edge)
            table = predicted["waveforms"][(edge, fixture)]
            figure = compare_waveform(table, direct)
            figures[(edge, fixture)] = figure
            wave_errors += figure["errors"]
            print(f"{pad} {corner}: {playback.EDGES[edge]} edge into {FIXTURES[fixture]}, "
                  f"{len(table[0])} table points against {len(direct[0])} run points, largest "
                  f"difference {figure['pct']:.3f}% of the {figure['swing']:.4f} V swing at "
                  f"{figure['time'] * 1e9:.3f} ns after the crossing")
            print(f"wave_{pad}_{edge}_{fixture} = {figure_text(figure['pct'])}", flush=True)

    edge, fixture = playback.worst_item(figures)
    print(f"{pad} {corner}: worst waveform is the {playback.EDGES[edge]} edge into "
          f"{FIXTURES[fixture]}, {figures[(edge, fixture)]['pct']:.3f}% of the swing")
    print(f"wave_pct = {figure_text(figures[(edge, fixture)]['pct'])}")
    print(f"wave_{pad} = {figure_text(figures[(edge, fixture)]['pct'])}", flush=True)
    return current_errors, wave_errors


# Run the bench

def run(pads, environment, project_root, command, build=None):
    corner = environment["SIGNOFF_CORNER"]
    refuse_build_files(environment["SIGNOFF_NETLIST"], project_root)
    os.makedirs(environment["SIGNOFF_DIR"], exist_ok=True)

    # Read every prediction before the first run, so a garbled one stops the bench early
    predictions = {}
    for pad in pads:
        model, reason = predict(command, pad, environment, project_root, build)
        if model is None:
            print(f"{pad} {corner}: no prediction, {reason}")
            print("present = 0", flush=True)
            continue
        print(f"{pad} {corner}: [Model] {pad} read from {prediction_path(pad, environment)}")
        print("present = 1", flush=True)
        predictions[pad] = read_prediction(model, environment)

    current_errors, wave_errors = [], []
    diodes = None
    if predictions:
        diodes = os.path.join(environment["SIGNOFF_DIR"], "unseen_diodes.lib")
        changed = write_diode_copy(kit_file(KIT_DIODES), diodes)
        print(f"unseen {corner}: kit diodes copied to {diodes} with tt=0 on {', '.join(changed)}")
    for pad, predicted in predictions.items():
        before = sum(cpu_seconds())
        currents, waves = judge_pad(pad, predicted, environment, diodes)
        current_errors += currents
        wave_errors += waves
        print(f"{pad} {corner}: {sum(cpu_seconds()) - before:.1f} CPU seconds", flush=True)

    print_histograms(corner, len(predictions), current_errors, wave_errors)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the surrogate's predicted tables with direct runs of the kit pads "
                    "at an unseen corner.")
    parser.add_argument("--pads", required=True, help="expected pads, separated by spaces or commas")
    parser.add_argument("--sovita", default=SOVITA_COMMAND, help="command that runs sovita")
    parser.add_argument("--build", help="build folder of the trained surrogate (sovita's own default if not given)")
    parser.add_argument("--limits", default=LIMITS,
                        help="limits file whose unseen_ corners the bench accepts")
    parser.add_argument("--any-corner", action="store_true",
                        help="accept any SIGNOFF_CORNER, unchecked against the limits file")
    arguments = parser.parse_args(argv)

    pads = split_pads(arguments.pads)
    started = time.monotonic()
    try:
        if not pads:
            raise BenchError("--pads names no pad")
        if arguments.any_corner:
            environment = read_environment(None)
        else:
            corners = unseen_corners(arguments.limits)
            environment = read_environment(corners)
            check_corner(environment, corners[environment["SIGNOFF_CORNER"]], arguments.limits)
        run(pads, environment, os.getcwd(), arguments.sovita, arguments.build)
    except (BenchError, OSError) as error:
        sys.stdout.flush()
        print(f"unseen: {error}", file=sys.stderr)
        return 1

    report_cpu("unseen", environment["SIGNOFF_CORNER"], started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
