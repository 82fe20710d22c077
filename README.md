# Sovita pad models

Sovita writes IBIS models of the output, 3-state and I/O pads of the ihp-sg13g2 kit's sg13g2_io library. The typ, min and max columns of every model come from the project's own ngspice runs of the kit's transistor netlist, and the tool is written in Tcl 8.6 with tcllib.

## Commands

| command | what it does |
|---|---|
| `make ibis` | writes `build/ibis/sg13g2_io.ibs` for all nine pads with the machine's kit (set `PADS` for fewer, and `PINS` to a pin list to write the chip's package pins, as in `tests/cases/pins/release.pins`) |
| `make surrogate` | trains the surrogate that predicts a pad's IBIS model at any corner of the range, for `PADS` (all nine by default); `sovita predict` needs it first |
| `make test` | runs the tcltest suite and the bench tests, then writes the file of the CI sample (sg13g2_IOPadOut4mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadInOut30mA) afresh in `build/ci`, trains the surrogate for the sample pads there, and runs `signoff run signoff/sg13g2_io.toml` |
| `make sky130` | writes the gpiov2 models of sky130_fd_io in `build/sky130` and runs `signoff run signoff/sky130_fd_io.toml` on them |
| `make release` | writes and trains all nine pads in `build` and signs them off as a variant of the same configuration, then writes and signs off the sky130_fd_io models there |

`make test` works in `build/ci` and checks at its end that every other file under `build` (outside `build/venv`, the benches' Python, and `build/signoff`, the sign-off's own reports) is as it was, so your written file and trained surrogate survive it. `tclsh bin/sovita help` lists every option of every subcommand.

`signoff` is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off.

## Behavioural model for your own deck

`tclsh bin/sovita spice` writes one pad and column of the IBIS file that `make ibis` wrote as an ngspice subcircuit with the ports `pad iovdd iovss`, into the file that `-out` names, or to standard output without it. The parameter `rise` chooses the edge (1 rising, 0 falling), and `delay` is time zero of the V-t tables, the instant at which their 100 ps `c2p` ramp would cross VDD/2. A slower `c2p` edge delays the transistor pad's edge, the Output pads' most, and the model does not follow it, because no IBIS table carries the `c2p` edge.

```
tclsh bin/sovita spice -pad sg13g2_IOPadOut16mA -column typ -out out16_typ.sp
```

```
* Out16mA at typ into 10 pF, rising at 2 ns
.include out16_typ.sp
Viovdd iovdd 0 3.3
Xpad pad iovdd 0 sg13g2_IOPadOut16mA_typ rise=1 delay=2n
Cload pad 0 10p
.control
tran 5p 12n
.endc
.end
```

The playback bench holds the model within 5% of the transistor pad's swing into 50 ohm to ground, 50 ohm to VDDIO and 10 pF. Into lighter capacitors it fails that limit: at 2 pF the falling edges of the 30 mA models, and of the 16 mA models at typ and min, lead the pad's by more than 5% of the swing, and at 5 pF those of the 30 mA models at typ and min still do.

With a file written from a pin list, `-pin NAME` in place of `-pad` writes the model of that package pin, R_pin and L_pin in series from the die pad to the pin and C_pin from the pin to ground, with the ports `pin iovdd iovss`:

```
tclsh bin/sovita spice -pin 2 -column typ -ibis build/ci/ibis/sg13g2_io.ibs -out pin2_typ.sp
```

## A model at another corner

`tclsh bin/sovita predict` writes the IBIS model of one pad at a corner that `make surrogate` was not run at. Its I-V tables come from the surrogate's fit, on a grid placed on the predicted state sums. Its V-t tables come from the trends only where their held-out residual is within half the waveform limit, and today from one paired transient of the pad at that corner (both edges into both fixtures in one run), with C_comp from the AC run there, because the surrogate's delay trends miss the held-out transients (`reports/surrogate.md`). The call prints which path each edge took and the residual that decided it.

The pad must be trained first, with `make surrogate PADS=<pad>` (or `tclsh bin/sovita surrogate -pads <pad>`), which writes `build/surrogate/<pad>.sur`. Training sg13g2_IOPadOut4mA alone from an empty build folder started 178 runs and took 412.0 CPU seconds, 229 s wall on 2 workers, with the tcltest suite running beside it on this machine (8 cores), measured on commit 0b4a282 with the uncommitted changes that became commit e768d33. All nine pads took 1723.9 CPU seconds with 976 runs started in `make release JOBS=6` at commit 792bd55, where 662 more runs were found in the cache of an earlier call (`reports/surrogate.md`).

```
tclsh bin/sovita predict -pad sg13g2_IOPadOut4mA -process tt -vddio 3.15 -vdd 1.14 -temp 85 -out out4ma_hot.ibs
```

## Second kit

`tclsh bin/sovita ibis -kit sky130_fd_io` runs the same flow on the sky130A kit's sky130_fd_io__top_gpiov2 in strong push-pull mode, with SLOW low and high as two models of one file, `build/ibis/sky130_fd_io.ibs`. Everything that belongs to a kit is read from its description in `kits/`, and the guide's section Kits describes both. `make sky130` writes both models in `build/sky130` and judges them with `signoff run signoff/sky130_fd_io.toml` (tables, playback and kit benches). It is not part of `make test`, because its runs take more CPU than the CI step's budget, and `signoff/pending` says so with the kit's other pads. `tests/sky130.test`, which `make test` runs, holds one operating point and three short transients of the gpiov2 against the description and the sample model `models/sky130_fd_io_gpiov2_strong.ibs`.

## Prerequisites

- ngspice 45
- Tcl 8.6 with tcllib
- the ihp-sg13g2 kit under `$PDK_ROOT`, and the sky130A kit there for `-kit sky130_fd_io` and for the tests of that kit
- python3-venv and `/usr/bin/python3` (3.13) for the benches' environment in `build/venv`, and network access to the Python package registry to fill it
- the `signoff` command
- the project's shared folder `../shared` beside your clone, for the lock check of `signoff run`

## Run times

| run | figure |
|---|---|
| `tclsh bin/sovita ibis -pads sg13g2_IOPadOut4mA -jobs 4`, this machine (8 cores), commit d5a12d4 | 18 runs, 7.6 s wall |
| the same call repeated | no run started, 1.0 s wall |
| `make ibis` of all nine pads from an empty build folder, 2 workers, commit f848982 (`reports/pool-and-cache.md`) | 162 runs, 333.7 CPU seconds, 170 s wall |
| the same call repeated | no run started, 4.4 s wall |
| `make test` in `.ci/run` on a clean clone of main, commit f931bea, this machine (8 cores) | 318 s wall, of which 54 ngspice runs of the CI sample took 90 CPU seconds and the playback bench 85 |
| `make test` in `.ci/run` on a clean clone of main, commit eb64445, this machine (8 cores) | 582 s wall, of which the surrogate of the CI sample took 739.4 CPU seconds (488 runs started) and the unseen bench 104.9 |
| `sovita surrogate` of the CI sample from an empty build folder, 2 workers, commit ad6e483 (`reports/surrogate.md`) | 546 runs, 759.8 CPU seconds, 398 s wall |
| `.ci/run` on a clean clone of main, commit 192b5a1, this machine (8 cores) | 28 min 34 s wall, `make test` 1706 s, surrogate of the CI sample 2136.5 CPU seconds (488 runs started), unseen bench 313.3 CPU seconds, playback bench 105.7 CPU seconds; the one-thread deck of `kit.test` cpu-one-thread took 6.93 s against 3.90 s in `reports/first-cells.md`, so ngspice ran slower on the machine that day |
| `sovita surrogate -pads sg13g2_IOPadOut4mA -jobs 2` from an empty build folder, this machine loaded by the tcltest suite, commit 0b4a282 with the changes of e768d33 | 178 runs, 412.0 CPU seconds, 229 s wall |

A call on several pads and `make test` take minutes, so run them in the background.

How to use the tool is described in the user's guide, [doc/guide.md](doc/guide.md), and the status of the design review's findings is kept in [doc/review.md](doc/review.md).
