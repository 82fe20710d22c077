# First cells: sg13g2_IOPadOut16mA and sg13g2_IOPadTriOut16mA

Every figure below comes from one run of `.ci/run` on a clean clone of main at commit 984e615, on this project's machine (8 cores, two pool workers). The run ended SIGNOFF PASS, and `make test` took 187 s of the 190 s that `.ci/run` took.

## Tables bench

The worst state-current error of the written tables, read through ecdtools, against direct sweeps of the kit's netlist, as a ratio to max(5%, 0.5 mA). The limit is 1.

| pad | typ | min | max | worst point |
|---|---|---|---|---|
| sg13g2_IOPadOut16mA | 0.312 | 0.292 | 0.293 | Z state at the power clamp's turn-on (4.15 V, 3.65 V, 4.55 V) |
| sg13g2_IOPadTriOut16mA | 0.312 | 0.292 | 0.293 | the same points |

The two pads share their output stage, clamps and diodes, so their DC tables are equal. The error is that of linear interpolation between grid points where the clamp diode turns on.

## Flow

`make ibis` started 36 runs and none failed. The CPU seconds of each stage, from `build/reports/sovita.txt`:

| stage | CPU s |
|---|---|
| netlist | 0.0 |
| pool (36 ngspice runs) | 43.1 |
| extract | 0.1 |
| writer | 0.0 |

C_comp of the netlist against the pad capacitance of the kit's Liberty views (pF). The Liberty views of the output pads give no capacitance on their pad pin.

| pad | typ | min | max | Liberty typ, min, max |
|---|---|---|---|---|
| sg13g2_IOPadOut16mA | 0.1547 | 0.1626 | 0.1474 | none |
| sg13g2_IOPadTriOut16mA | 0.1547 | 0.1626 | 0.1474 | 0.2411, 0.2488, 0.2347 |

## Kit tests

| test | figure |
|---|---|
| transit-typ, transit-max | the diode copy against the kit's diodes with the gate antenna diodes removed: 0.697 mV at typ, 0.959 mV at max (limit 1 mV) |
| cpu-one-thread | 3.90 s CPU in 3.90 s wall for one DC deck (limit 1.2 times) |
| ccomp-ramp | 0.1547 pF by AC against 0.1548 pF by a slow ramp (limit 2%) |
| review-case1-vdd-delay | 50% delay at fs and 25 C: 1300 ps at VDD 1.2 V, 1373 ps at 1.1 V |
| review-case4-clamp-end | Z current at typ: 85.49 mA at 6.66 V, 105.66 mA at 7.2 V |

## Not run

The other seven pads, the release variant of all nine pads, the planted faults, the playback and unseen benches and the surrogate are not built, and stand in `signoff/pending`.
