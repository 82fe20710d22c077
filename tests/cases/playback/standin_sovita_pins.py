"""Stand-in for sovita spice -pin"""

import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

parser = argparse.ArgumentParser()
parser.add_argument("--switch", action="store_true", help="die model is the 100 ohm switch")
parser.add_argument("--scale", type=float, default=1.0, help="factor on L_pin and C_pin")
parser.add_argument("command", choices=["spice"])
parser.add_argument("-ibis", required=True)
parser.add_argument("-pad")
parser.add_argument("-pin")
parser.add_argument("-column", required=True)
parser.add_argument("-out", required=True)
arguments = parser.parse_args()


def number(text):
    suffix = text[-1] if text[-1] in SCALE else ""
    return float(text[:len(text) - len(suffix)]) * SCALE[suffix]


def pin_row(path, name):
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split("|")[0].split()
            if not words:
                continue
            if words[0].startswith("["):
                inside = words[0].lower() == "[pin]"
                continue
            if inside and words[0] == name and len(words) == 6:
                return words[2], {"R": number(words[3]), "L": number(words[4]), "C": number(words[5])}
    print(f"sovita: stand-in finds no pin {name} with R_pin, L_pin and C_pin in {path}", file=sys.stderr)
    sys.exit(1)


def die_model(pad):
    name = f"{pad}_{arguments.column}"
    if arguments.switch:
        with open(os.path.join(HERE, "switch_model.sp")) as handle:
            return handle.read().replace("NAME", name)

    # Take the real die model from sovita spice -pad
    result = subprocess.run(["tclsh", "bin/sovita", "spice", "-ibis", arguments.ibis, "-pad", pad,
                             "-column", arguments.column], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        sys.exit(result.returncode)
    return result.stdout


# Write the die model alone
if arguments.pad:
    text = die_model(arguments.pad)
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(f"stand-in model of {arguments.pad} {arguments.column}")
    sys.exit(0)

# Write the die model behind the pin's package
pad, values = pin_row(arguments.ibis, arguments.pin)
values["L"] *= arguments.scale
values["C"] *= arguments.scale
lines = [
    die_model(pad).rstrip("\n"),
    "",
    f"* Stand-in pin {arguments.pin}: {pad} behind R_pin and L_pin, C_pin at the pin",
    f".subckt pin_{arguments.pin}_{arguments.column} pin iovdd iovss params: rise=1 delay=0",
    f"Xdie die iovdd iovss {pad}_{arguments.column} rise={{rise}} delay={{delay}}",
    f"Lpin die mid {values['L']:.9g}",
    f"Rpin mid pin {values['R']:.9g}",
    f"Cpin pin 0 {values['C']:.9g}",
    f".ends pin_{arguments.pin}_{arguments.column}",
]
with open(arguments.out, "w") as handle:
    handle.write("\n".join(lines) + "\n")
print(f"stand-in model of pin {arguments.pin} {arguments.column}")
