"""Stand-in for sovita predict"""

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SAMPLE = os.path.join(HERE, "..", "..", "..", "models", "sg13g2_io_triout16ma.ibs")

parser = argparse.ArgumentParser()
parser.add_argument("--fail", action="store_true", help="refuse every pad as sovita does without a surrogate")
parser.add_argument("--source", default=SAMPLE, help="IBIS file whose [Model] of the pad is copied")
parser.add_argument("--column", choices=["typ", "min", "max"], default="typ",
                    help="column of the source that becomes the typ column")
parser.add_argument("--verbatim", action="store_true", help="copy the source unchanged")
parser.add_argument("--silent", action="store_true", help="exit 0 and write nothing")
parser.add_argument("command", choices=["predict"])
parser.add_argument("-pad", required=True)
parser.add_argument("-process", required=True, choices=["tt", "ss", "ff", "sf", "fs"])
parser.add_argument("-vddio", required=True, type=float)
parser.add_argument("-vdd", required=True, type=float)
parser.add_argument("-temp", required=True, type=float)
parser.add_argument("-out", required=True)
parser.add_argument("-build")
arguments = parser.parse_args()

# Fail as sovita does, with its own message prefix
if arguments.fail:
    print("sovita: no trained surrogate under build/surrogate", file=sys.stderr)
    sys.exit(1)
if arguments.silent:
    sys.exit(0)

with open(arguments.source) as handle:
    text = handle.read()
if arguments.verbatim:
    with open(arguments.out, "w") as handle:
        handle.write(text)
    sys.exit(0)

# Cut the pad's [Model] out of the source
lines = text.splitlines()
starts = [index for index, line in enumerate(lines)
          if line.split()[:1] == ["[Model]"] and line.split()[1:2] == [arguments.pad]]
if not starts:
    print(f"sovita: {arguments.pad} is left out of the predictions (stand-in has no model of it)",
          file=sys.stderr)
    sys.exit(1)
block = []
for line in lines[starts[0]:]:
    if block and (line.startswith("[Model]") or line.startswith("[End]")):
        break
    block.append(line)

# Keep one column as typ, with NA in min and max
index = {"typ": 0, "min": 1, "max": 2}[arguments.column]
vddio = f"{arguments.vddio:g}"
out = []
for line in block:
    words = line.split()
    if not words or line.startswith("|"):
        out.append(line)
    elif words[0] in ("C_comp", "dV/dt_r", "dV/dt_f"):
        out.append(f"{words[0]}  {words[1 + index]}  NA  NA")
    elif line.startswith("[Temperature Range]"):
        out.append(f"[Temperature Range]  {arguments.temp:g}  NA  NA")
    elif line.startswith("[Voltage Range]"):
        out.append(f"[Voltage Range]  {vddio}  NA  NA")
    elif words[0] in ("V_fixture_min", "V_fixture_max"):
        continue
    elif words[0] == "V_fixture":
        out.append(f"V_fixture = {'0' if float(words[2]) == 0.0 else vddio}")
    elif len(words) == 4 and re.match(r"^[-+.\d]", words[0]):
        out.append(f"{words[0]}  {words[1 + index]}  NA  NA")
    else:
        out.append(line)

name = os.path.basename(arguments.out)
with open(arguments.out, "w") as handle:
    handle.write("\n".join([
        "[IBIS Ver]      5.1",
        f"[File Name]     {name}",
        "[File Rev]      0.1",
        f"[Source]        stand-in prediction of {arguments.pad} at {arguments.process}, "
        f"VDDIO {vddio} V, VDD {arguments.vdd:g} V, {arguments.temp:g} C",
        "[Component]     standin",
        "[Manufacturer]  none",
        "[Package]",
        "R_pkg  0  NA  NA",
        "L_pkg  0  NA  NA",
        "C_pkg  0  NA  NA",
        "[Pin]  signal_name  model_name",
        f"1      pad          {arguments.pad}",
        "",
    ] + out + ["", "[End]", ""]))
print(f"stand-in prediction of {arguments.pad} written to {arguments.out}")
