# All nine pads through the pool and the cache

The figures below come from two runs on this project's machine (8 cores, ngspice 45, the ihp-sg13g2 kit under `/opt/pdk`, `sg13g2_io.spi` sha256 c2cfa122268050f7). Both ran the flow of commit f848982. The only commit made while they ran, 617ac7e, changed documents only.

## make bench

`make bench` wrote all nine pads three times, each call in its own build folder, and printed `build/reports/bench.txt`. The CPU seconds are those of the call and every ngspice run that it waited for.

| call | workers | runs | started | found in the cache | CPU s | wall s |
|---|---|---|---|---|---|---|
| cold cache | 2 | 162 | 162 | 0 | 333.7 | 169.6 |
| the same call repeated | 2 | 162 | 0 | 162 | 4.4 | 4.4 |
| cold cache | 1 | 162 | 162 | 0 | 328.8 | 329.5 |

No run failed and none needed a retry. Two workers took 0.51 of the wall time of one. The budget of the architecture for `make ibis` of nine pads is about 300 CPU seconds and under 3 minutes on two cores. The cold call took 11% more CPU time than that and 2 min 50 s. During the first call the tcltest file `kit.test` ran beside it on two more cores, and during the third call `make release` ran beside it on four more, so the machine was never short of cores.

## make release

`make release JOBS=4` wrote all nine pads into `build/ibis/sg13g2_io.ibs` from 162 runs, none failed, and ran `signoff run signoff/sg13g2_io.toml -D pads="..."` on all nine. The last line was SIGNOFF PASS, with the lock check passed against the project's shared folder. The CPU seconds of the stages, from `build/reports/sovita.txt`, were 0.1 for the netlist, 321.3 for the pool, 0.9 for the extraction and 0.5 for the writer.

The tables bench gave these worst state-current errors, as a ratio to max(5%, 0.5 mA), with a limit of 1.

| pads | typ | min | max | worst point |
|---|---|---|---|---|
| Out4mA, TriOut4mA | 0.124 | 0.075 | 0.212 | LOW state, 3.65 V to 6.16 V |
| InOut4mA | 0.123 | 0.075 | 0.211 | LOW state, 3.65 V to 6.16 V |
| Out16mA, TriOut16mA, InOut16mA | 0.312 | 0.292 | 0.293 | Z state at the power clamp's turn-on |
| Out30mA, TriOut30mA, InOut30mA | 0.582 | 0.545 | 0.548 | Z state at the power clamp's turn-on |

The pads of one drive strength share their output stage and clamps, so their tables agree to within the input stage of the I/O pads. The worst points lie between two grid points where a clamp turns on, so they are the error of linear interpolation in the reader.

## Input thresholds

The three I/O pads share their input path and gave the same points in every column. Vinl and Vinh are written as 0.5600 V and 0.6145 V.

| column | 10% point (V) | 90% point (V) |
|---|---|---|
| typ | 0.5881 | 0.5894 |
| min | 0.5600 | 0.5612 |
| max | 0.6129 | 0.6145 |

In the run of `kit.test` at commit f848982, the fine input sweep of sg13g2_IOPadInOut30mA at typ gave 588.13 mV and 589.36 mV against 588.22 mV and 589.45 mV from a slow ramp (1 V/ms), both 0.02% low. The falling half of the ramp crossed at 588.00 mV and 589.27 mV.
