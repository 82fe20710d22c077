"""Pad bench helpers"""

import math
import os
import re
import resource
import shutil
import subprocess
import time
import tomllib

import ecdtools.ibis

COLUMNS = {"typ": ("typical", 1), "min": ("minimum", 2), "max": ("maximum", 3)}
ENVIRONMENT = (
    "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
    "SIGNOFF_VDDIO", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
)

KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
KIT_DIODES = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
ANTENNA_DIODES = ("dantenna", "dpantenna")

# Switch off the transient operating point that ngspice 45 falls back to when gmin
# and source stepping fail, because that transient has no count limit
OPTRAN_OFF = ["optran 1 1 1 0 10u 0"]

# An exponent or a scale letter, and a unit only as a whole word, because an exponent
# cut to "e" would otherwise pass as a unit and scale the entry by 1000
NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([TGMkmunpf]?)(?:V|A|Ohm|ohm|F|H|s)?$")
SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "": 1.0,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# A paused transient prints "tran simulation interrupted", which is not an error
SPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|interrupted due to error|aborted"
    r"|no simulations run|timestep too small|unknown subckt|unable to open|could not find"
    r"|too (few|many) parameters for subcircuit|undefined parameter|cannot compute substitute"
    r"|^\s*bench:",
    re.IGNORECASE)


class BenchError(Exception):
    pass


# Read the IBIS file

def ibis_number(text, where):
    match = NUMBER.match(text.strip())
    if not match or (match.group(2) and re.search("[eE]", match.group(1))):
        raise BenchError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


class FixtureFile(ecdtools.ibis.IbsFile):
    # Keep C_fixture and L_fixture of each V-t table, which ecdtools 0.7.0 parses and
    # drops, so a bench can refuse a reactive fixture. This hooks a private method of
    # that version.
    def _load_waveform(self, tokens):
        waveform = super()._load_waveform(tokens)
        waveform.c_fixture = None
        waveform.l_fixture = None
        for tag, data in tokens[0]:
            if tag != "NumericalSubParameter":
                continue
            name, value = self._load_numerical_sub_parameter(data)
            if name == "C_fixture":
                waveform.c_fixture = value
            elif name == "L_fixture":
                waveform.l_fixture = value
        return waveform


def load_ibis(path):
    if not os.path.isfile(path):
        raise BenchError(f"IBIS file {path} does not exist")

    # Load with transform off and parse the numbers here. With transform=True
    # ecdtools turns each entry into a Decimal and rejects forms such as ".5".
    try:
        with open(path) as handle:
            ibis = FixtureFile(handle.read(), False)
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


def instance_line(name, subckt_name, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{subckt_name} has ports the bench does not know: {' '.join(missing)}")
    return f"X{name} {' '.join(nets[port] for port in ports)} {subckt_name}"


# Copy the kit diodes without transit time

def antenna_models(lines):
    models = set()
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower() in ANTENNA_DIODES
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("d") and len(words) >= 4:
            models.add(words[3].lower())
    return models


def write_diode_copy(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()

    models = antenna_models(lines)
    if not models:
        raise BenchError(f"{source} holds no diode under {' or '.join(ANTENNA_DIODES)}")

    transit = re.compile(r"\btt\s*=\s*[-+0-9.eE]+", re.IGNORECASE)
    changed = []
    for index, line in enumerate(lines):
        match = re.match(r"\s*\.model\s+(\S+)\s", line, re.IGNORECASE)
        if match and match.group(1).lower() in models and transit.search(line):
            lines[index] = transit.sub("tt=0", line)
            changed.append(match.group(1).lower())
    if not changed:
        raise BenchError(f"{source} sets no transit time on {', '.join(sorted(models))}")

    with open(target, "w") as handle:
        handle.write(f"* kit diodes.lib with tt=0 on {', '.join(sorted(changed))}\n")
        handle.write("\n".join(lines) + "\n")
    return sorted(changed)


def kit_file(name):
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), name)


# Run ngspice

def spice_errors(log):
    return [line.strip() for line in log.splitlines() if SPICE_ERROR.search(line)]


def prepare_folder(folder, spiceinit=KIT_SPICEINIT):
    os.makedirs(folder, exist_ok=True)

    # Copy the kit's start-up file when signoff gives none, because ngspice loads the OSDI
    # models or the compatibility mode from it
    if not os.environ.get("SPICE_USERINIT_DIR"):
        target = os.path.join(folder, ".spiceinit")
        if not os.path.exists(target):
            shutil.copyfile(kit_file(spiceinit), target)


def run_deck(folder, stem, text, outputs, spiceinit=KIT_SPICEINIT):
    prepare_folder(folder, spiceinit)
    deck = os.path.join(folder, stem + ".cir")

    # Remove stale data so a failed run cannot be read as a good one
    for name in outputs:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)

    with open(deck, "w") as handle:
        handle.write(text)

    result = subprocess.run(["ngspice", "-b", stem + ".cir"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, stem + ".log"), "w") as handle:
        handle.write(log)

    errors = spice_errors(log)
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {first}")
    return log


# Bound a transient by counts

def transistor_preamble(title, environment, diodes):
    # Title, the diode copy ahead of the kit's header and netlist, the sub! tie and the
    # supplies of a deck that plays the kit's transistor pads
    vdd = float(environment["SIGNOFF_VDD"])
    return [
        title,
        f".include \"{diodes}\"",
        f".include \"{environment['SIGNOFF_HEADER']}\"",
        f".include \"{environment['SIGNOFF_NETLIST']}\"",
        "",
        "* tie the substrate net to ground, because the kit's pad netlists leave sub! of",
        "* the rppd resistors in the I/O pads' input protection floating",
        ".global sub!",
        "Vsub sub! 0 0",
        "",
        "* supplies",
        "Vvss vss 0 0",
        f"Vvdd vdd 0 {vdd:g}",
        "Viovss iovss 0 0",
        f"Viovdd iovdd 0 {float(environment['SIGNOFF_VDDIO']):g}",
        "",
    ]


def bounded_transient(stop, step, largest, limit, data_file, vector, chunk=500, setup=()):
    # Pause every chunk accepted points and end the run when those points advanced the
    # time by less than 1 ps, or when the limit is spent, because a run that crawls
    # through the kit's diodes can go on for minutes before ngspice gives up. The loop
    # counts its rounds too, because a run that fails at its operating point leaves no
    # time vector, and every test on the vectors is then skipped.
    rounds = -(-limit // chunk) + 1
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        *setup,
        f"stop after {min(chunk, limit)}",
        f"tran {step:g} {stop:g} 0 {largest:g}",
        "let last = 0",
        "let seen = 0",
        f"let limit = {limit}",
        "let rounds = 0",
        f"while rounds < {rounds}",
        "  let rounds = rounds + 1",
        "  let points = length(time)",
        "  let reached = time[points - 1]",
        f"  if reached >= {stop:g} * 0.999999",
        "    break",
        "  end",
        "  if points >= limit",
        f"    echo \"bench: count limit of {limit} points spent at $&reached s\"",
        "    quit 4",
        "  end",
        "  if points = seen",
        "    echo \"bench: transient aborted at $&reached s\"",
        "    quit 5",
        "  end",
        "  if reached - last < 1e-12",
        f"    echo \"bench: stalled at $&reached s, less than 1 ps in the last {chunk} points\"",
        "    quit 3",
        "  end",
        "  let last = reached",
        "  let seen = points",
        f"  let next = points + {chunk}",
        "  if next > limit",
        "    let next = limit",
        "  end",
        "  stop after $&next",
        "  resume",
        "end",
        "let points = length(time)",
        "let reached = time[points - 1]",
        f"if reached < {stop:g} * 0.999999",
        f"  echo \"bench: the run ended at $&reached s after {rounds} rounds\"",
        "  quit 4",
        "end",
        f"wrdata {data_file} {vector}",
        "quit 0",
        ".endc",
    ])


def read_columns(path, names, scale=None):
    # Rows of a wrdata file, with the scale first and then the named vectors
    if not os.path.isfile(path):
        raise BenchError(f"ngspice wrote no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    header = [word.lower() for word in lines[0]] if lines else []
    if header[1:] != [name.lower() for name in names] or (scale and header[:1] != [scale]):
        raise BenchError(f"{path} does not start with the vector names {' '.join(([scale] if scale else []) + names)}")

    rows = []
    for words in lines[1:]:
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} holds a line that is not numbers: {' '.join(words)}") from None
        if len(numbers) != len(names) + 1 or not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"{path} holds a bad line: {' '.join(words)}")
        rows.append(numbers)
    return rows


def read_waveform(path, vector, stop):
    times, values = [], []
    for time, value in read_columns(path, [vector], "time"):
        if times and time < times[-1]:
            raise BenchError(f"{path} goes back in time at {time:g} s")
        times.append(time)
        values.append(value)

    if len(times) < 2:
        raise BenchError(f"{path} holds {len(times)} points")
    if times[0] != 0.0:
        raise BenchError(f"{path} starts at {times[0]:g} s, not at 0")
    if times[-1] < stop * 0.999999:
        raise BenchError(f"{path} ends at {times[-1]:g} s, before {stop:g} s")
    return times, values


# Read the environment

def name_list(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} or {names[-1]}"


def read_environment(corners=tuple(COLUMNS)):
    # Accept any corner name when corners is None
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if len(missing) == 1:
        raise BenchError(f"environment variable {missing[0]} is not set")
    if missing:
        raise BenchError(f"environment variables {' '.join(missing)} are not set")
    environment = {name: os.environ[name] for name in ENVIRONMENT}

    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDIO", "SIGNOFF_TEMP"):
        try:
            float(environment[name])
        except ValueError:
            raise BenchError(f"{name} is {environment[name]}, not a number") from None

    corner = environment["SIGNOFF_CORNER"]
    if corners is not None and corner not in corners:
        raise BenchError(f"SIGNOFF_CORNER is {corner}, not {name_list(corners)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environment[name]):
            raise BenchError(f"{name} names {environment[name]}, which does not exist")
    environment["SIGNOFF_DIR"] = os.path.abspath(environment["SIGNOFF_DIR"])
    environment["SIGNOFF_HEADER"] = os.path.abspath(environment["SIGNOFF_HEADER"])
    environment["SIGNOFF_NETLIST"] = os.path.abspath(environment["SIGNOFF_NETLIST"])
    return environment


def limit_corners(path):
    if not os.path.isfile(path):
        raise BenchError(f"limits file {path} does not exist")
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} is not valid TOML: {error}") from None

    corners = {}
    for row in limits.get("corner", []):
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise BenchError(f"{path} holds a [[corner]] without a name")
        corners[row["name"]] = row
    return corners


# Print figures

def figure_text(value):
    # Round up, so a figure just past its limit never prints as the limit
    return f"{math.ceil(value * 1e6) / 1e6:.6f}"


def split_pads(text):
    return [name for name in re.split(r"[\s,]+", text) if name]


# CPU seconds of a bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def report_cpu(bench, corner, started):
    own, children = cpu_seconds()
    print(f"{bench} {corner}: {own + children:.1f} CPU seconds "
          f"({children:.1f} in ngspice and sovita), {time.monotonic() - started:.1f} s wall")
