# sky130_fd_io__top_gpiov2 through the flow

The figures below come from runs on this project's machine (8 cores, ngspice 45, the sky130A kit under `/opt/pdk`, `sky130_fd_io.spice` sha256 8fa914959027cf69) on 2026-12-21. The flow's first run used the code of commit b297911, the slow model's runs of 500 ns that of eeaeb50, and the judged file that of ae9d34c, each section naming its own. The hand decks of the first cost table are not committed.

## Model library

signoff's sky130 header and the kit's `libs.tech/combined/sky130.lib.spice` can't run the gpiov2. The combined library's `sky130_fd_pr__esd_nfet_g5v0d10v5` is a subcircuit with one model bin, W from 17.495 um to 105 um and L from 0.545 um to 1.05 um (`continuous/models_fet.spice`). The gpiov2 holds that device at W = 5.4 um, L = 0.6 um in its input path, so ngspice finds no bin and stops with "could not find a valid modelname". The same device alone in a deck fails the same way (`kits.test` sky130-combined-esd-bin).

The kit's per-process ESD files (`libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_g5v0d10v5__tt.corner.spice` and the PMOS file) have a bin of exactly that size, but they can't be added to the combined library. Included after it, ngspice ignores them as redefinitions of subcircuits that it already holds, and then reports the pad's empty subcircuit `sky130_fd_io__condiode` as unknown, whichever subcircuit is redefined (a one-resistor stand-in does the same). Included ahead of it, they fail on parameters that only the older library defines. The older library `libs.tech/ngspice/sky130.lib.spice` includes those files itself and runs the pad, so the flow loads it. Its 5 V NMOS, PMOS and ESD NMOS lie within 2.86% of the combined library's at 3.3 V (`kits.test` sky130-library-gap).

## Run costs

The hand decks of the first table were runs of the pad at tt, 3.3 V, 1.8 V and 25 C with the controls of `kits/sky130_fd_io.tcl`, made while three other processes kept three cores busy. The second table was measured later with the flow's own decks of the same corner (code of commit eeaeb50), while eight to ten other ngspice runs shared the eight cores, which raises a run's CPU seconds by up to about half against the first table (a 251 ns edge took 446 s there against the 303 s average of the flow's run below).

| run (hand decks, tt) | CPU s |
|---|---|
| loading the models and the pad, then quit | 39 to 46 |
| one operating point | 40 to 42 |
| LOW, Z or HIGH sweep of 1081 points in the kit's HSPICE compatibility mode | 647 to 806 each |
| the three sweeps in one session, in that mode | 2207 |
| the LOW sweep with the mode cleared after loading | 80 to 86 |
| the three sweeps in one session with the mode cleared | 150 to 160 |
| rising edge into 50 ohm to ground, SLOW low, 125 ns | 154 to 166 |
| rising edge into 50 ohm to ground, SLOW high, 175 ns | 205 to 236 |

| run kind (flow's and benches' decks, tt, loaded machine) | CPU s |
|---|---|
| DC run: LOW, HIGH and Z sweeps of 1141 points and the input sweep, one session | 324 |
| AC run for C_comp | 69 |
| single-edge transient, 251 ns after the edge at a largest step of 20 ps | 446 |
| the same with a largest step of 100 ps, 200 ps or 500 ps | 122, 99 or 70, moving the edge by up to 1.50%, 1.75% or 2.74% of its swing against the 20 ps run |
| paired transient, two pads and both edges, 502 ns | 1437 |
| playback bench, transistor pad into one load, 251 ns | 407 to 446 |
| tables bench, the sweep deck of three instances, one model and column | about 820 |

A larger largest step was not taken, because 1.5% of the swing is a third of the playback limit. The tables bench's deck of three instances solves about 23 iterations a point against 5 for one instance, and its three states swept one at a time took 85 to 98 s each; the bench keeps its one deck of three instances.

## Edges

Into 50 ohm to ground at typ, with SLOW low, the pad reaches 80% of its swing within 5 ns of the stimulus and then creeps towards its DC level (1.58 V) with a time constant of about 20 ns, because the gate of the strong pull-up is still being pulled slowly 30 ns after the edge. Its 20% to 80% time is 1.86 ns, its 10% to 90% time 17.45 ns, and it settles within 0.1% of its swing after 114 ns. With SLOW high it steps to 0.27 V, stays there until about 12 ns and rises over the next 150 ns (20% to 80% in 39.04 ns, settled after 164 ns). The window after each edge of this kit is therefore 250 ns, against 10 ns for sg13g2_io.

## The flow's run

`tclsh bin/sovita ibis -kit sky130_fd_io -jobs 6` wrote both models' columns in 28 min wall. Of 36 runs, 30 were started (the strong model's 12 transients and all 18 runs of the slow model), 6 were found in the cache of an earlier call, and none failed. The pool took 9096.9 CPU s.

| figure | sky130_fd_io__top_gpiov2_strong |
|---|---|
| grid | 92 points, worst own miss 0.198 of the tolerance (HIGH at min, 0.65 V) |
| monotonic corrections | Z sums only, all under 0.1 mA (at most 3.1 nA) |
| worst load-line end point | 0.214% of swing (typ, falling into 50 ohm to ground), limit 2% |
| [Pulldown] at 0.4 V | 33.803 mA typ, 21.544 mA min, 50.106 mA max (the kit names no rated drive) |
| C_comp of the netlist | 0.608 pF typ, 0.663 pF min, 0.555 pF max, against 1.117 pF and 1.163 pF for the PAD pin of the kit's wrapped-pad views at typ and min |
| input thresholds (10% and 90% of IN) | 1.952 V and 1.953 V typ, 1.799 V and 1.800 V min, 2.082 V and 2.083 V max |

In that call sky130_fd_io__top_gpiov2_strong_slow was left out of the file, because its min column's falling edge into 50 ohm to VDDIO was still moving 249.8 ns after the edge (36 mV in its last 20 ns), too close to the end of its 250 ns window to call it settled.

The 30 runs of this call took 303 CPU s each on average, 24 of them 250 ns transients. At that average the 18 runs of one model's columns (twelve transients, three DC runs and three AC runs) take about 5500 CPU s, more than the 3000 CPU s that the architecture gives the whole CI step of this kit before any bench.

The slow model's description then gave it a transient of its own, a window of 500 ns and 120 rounds (commit eeaeb50). `tclsh bin/sovita ibis -kit sky130_fd_io -jobs 4` started its 12 transients again, found the other 24 runs in the cache, and wrote both models (124.6 CPU minutes, 39 min 33 s wall, beside other runs on the machine). The slow model's grid has 92 points (worst own miss 0.197 of the tolerance, Z at typ, 4.19 V), its worst load-line end point is 0.240% of the swing (min, rising into 50 ohm to VDDIO), and its [Pulldown] at 0.4 V, C_comp and input thresholds equal the strong model's to the digits of the report.

The first playback of the strong model showed Sovita's model 14.4% of the swing off the transistor pad on its own fixture (typ, falling into 50 ohm to ground, at 2.07 ns), where pybis2spice's model of the same file was 0.5% off. The behavioural model solved K_u and K_d of an edge on the rows of its waveform with more rows, and the falling edge into 50 ohm to VDDIO, which settles last, had 1000 rows spread over 114 ns, so its 0.16 ns rows stepped over the 0.3 ns fall into 50 ohm to ground. The solve now takes the finer waveform's rows first (`behave.test` solve-grid-finer and solve-grid-alike). The rising edge into 50 ohm to ground showed the same 3.6% in both models, because its own table spread 1000 rows evenly over 114 ns. The writer now keeps 10 ps rows for the first 500 rows of a waveform that 1000 rows of 10 ps can't hold and spreads the other 500 evenly to the end (`ibis.test` time-grid-two-part and time-grid-limit). Both changes leave the sg13g2_io tables, whose waveforms all fit in 1000 rows of 10 ps, as they were (commit ae9d34c, the sample model written again byte for byte but its version line).

## Sign-off

`signoff run signoff/sky130_fd_io.toml -D build=/tmp/skybuild` judged both models of the file written by the code of commit ae9d34c. It ran 66 min 44 s on the 8 cores and took 29296 CPU s: the playback bench 6544, 6569 and 6701 CPU s at typ, min and max, and the kit bench 3772 and 4584 at typ and min, for the two models together. Its tables bench, a deck of three instances at that commit, finished at min only. At typ it had not finished after 30 minutes, and at max the deck did not converge at -3.99 V. The bench then swept one instance in each state in turn (commit 7182a3f), and `signoff sim signoff/sky130_fd_io.toml tables -D build=/tmp/skybuild` ran it at the three columns in 9 min 51 s and 1254 CPU s. Its min figures are the same as those of the three instances. The run ended SIGNOFF FAIL on the playback and kit rows, so both models are left out of the file (`SKY130_LEFT_OUT` in the Makefile) and stand on `signoff/pending`.

| row (limit) | model | typ | min | max |
|---|---|---|---|---|
| tables_current (1) | strong | 0.197 | 0.198 | 0.196 |
| | slow | 0.197 | 0.193 | 0.196 |
| tables_endpoint (2%) | strong | 0.214 | 0.204 | 0.191 |
| | slow | 0.213 | 0.240 | 0.196 |
| playback_sovita (5%) | strong | 5.131 (10 pF falling) | 4.371 | 6.111 (10 pF falling) |
| | slow | 19.390 (10 pF falling) | 15.562 (10 pF falling) | 22.106 (10 pF falling) |
| playback_pybis (5%) | strong | 5.132 | 4.371 | 6.115 |
| | slow | 19.391 | 15.564 | 22.107 |
| kit_median (25%) | strong | 34.94 | 34.45 | no view |
| | slow | 43.65 | 43.75 | no view |
| transistor pad against the view (a finding) | strong | 31.87 | 31.89 | no view |
| | slow | 41.31 | 38.50 | no view |

Into 50 ohm to ground and to VDDIO both models follow the transistor pad within 0.44% of the swing (Sovita's) and 1.15% (pybis2spice's) at every column and edge. The misses are into 10 pF. The strong model's falling edge into 10 pF reaches 0 V ahead of the transistor pad (at typ 5.1% of the swing lower at 5.58 ns, near the foot of the edge), and the slow model misses by 12% to 22% on both edges, in both behavioural models alike, so the V-t tables into the two 50 ohm fixtures do not describe the pad's edge into a capacitive load. A larger C_comp narrowed the strong model's miss in a trial outside the flow, made with the model of the V-t grid before commit ae9d34c (5.29% with the netlist's 0.608 pF, 4.24% with 1.0 pF, at typ). The flow keeps the netlist's C_comp of 0.608 pF from its AC run, because a value chosen to meet the row is not a measurement. An AC run with the driver on at half VDDIO gave 15.2 pF, the driver fighting the source, which is no C_comp either.

The kit's Liberty views of the wrapped gpiov2 are slower than the kit's own transistor netlist throughout: at typ into the smallest load the view gives a rising delay of 3.11 ns at the bench's input transition and the transistor pad 1.74 ns, and into 551 pF 40.3 ns against 32.8 ns. The transistor pad lies 31.9% (strong) and 38.5% to 41.3% (slow) from the views by the median, which alone exceeds the 25% of S18, so no model that follows the netlist can meet that row against these views. The kit bench places each load of the view less the PAD pin's own 1.117 pF (1.163 pF at min), because the timing tables' load index holds it.

## Not run

Cost runs at ss, ff, sf or fs, the paired transient of this kit beyond the one cost run, a behavioural model with more than two V-t tables an edge, and the surrogate, unseen and paths benches of this kit. No signoff run judged the file with the tables bench of one instance in the same run as the other benches.
