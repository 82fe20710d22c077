# Sovita pad models

Sovita writes IBIS models of the output and three-state pads of sg13g2_io, with typ, min and max columns taken from its own ngspice runs of the kit's transistor netlist. Each pad and column is swept in DC in its LOW, HIGH and Z states, switched into the two 50 ohm fixtures on both edges, and measured in AC for C_comp. The tables are written into one IBIS 5.1 file, which the sign-off then reads with an independent parser and compares with fresh sweeps of the kit's netlist.

The tool is written in Tcl 8.6 with tcllib and runs ngspice 45 against the ihp-sg13g2 kit under `$PDK_ROOT`. The design is described in the architecture document of the project, and the findings of its design review are tracked in `doc/review.md`.

## Commands

| command | what it does |
|---|---|
| `make ibis` | writes `build/ibis/sg13g2_io.ibs` with the machine's kit |
| `make test` | runs the tcltest suite and the bench tests, writes the models afresh, then `signoff run signoff/sg13g2_io.toml` |

`make ibis` takes the pads in `PADS` and runs two ngspice runs at once (`JOBS=2`). Today the file holds sg13g2_IOPadOut16mA and sg13g2_IOPadTriOut16mA. You can also call the command directly:

```
tclsh bin/sovita ibis -pads "sg13g2_IOPadOut16mA sg13g2_IOPadTriOut16mA" -jobs 2
```

It prints a line for every run that finishes, and writes a short report to `build/reports/sovita.txt` with the CPU seconds of each stage, the C_comp of each pad, and every run that needed a retry. A pad whose runs fail on every retry is left out of the file and named in the report with the ngspice message. With `-launch` you can put a command prefix in front of every ngspice run, for example a cluster scheduler's `srun -n1 -c1`.

## Sign-off

The project needs the `signoff` command of the machine. It runs the project's own `tables` bench at the typ, min and max corners and holds its figures to the rows of `signoff/sg13g2_io.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows that stand in `signoff/pending`, the list of open items, which also names every part of the architecture that is not built yet.

The limits and corners are in `signoff/sg13g2_io.limits.toml`, which is a locked copy that `signoff run` compares with its master.

## Running by hand

Every deck is a template in `decks/` with `{name}` fields. The filled deck of each run is kept beside its results in `build/out/<pad>.<column>.<run>/deck.sp`, next to the kit's `.spiceinit`, so you can run it again with `PDK=ihp-sg13g2 ngspice -b deck.sp` in that folder. Note that this machine sets `PDK=sky130A` by default, and a run that inherits it loads the wrong OSDI files and fails.

The transient decks load a copy of the kit's `diodes.lib` in which the transit time of the antenna diodes is zero, because with the kit's value ngspice 45 stops the pad transients with a time step too small. The IBIS file states this in its `[Notes]`.
