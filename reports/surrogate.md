# Surrogate at the unseen corners

The figures below were made on this machine (8 cores) with commit 792bd55: `sovita surrogate` of the three CI sample pads, then `signoff run signoff/sg13g2_io.toml --only spec`, whose unseen bench called `sovita predict` for every pad at the five unseen corners. The same run with the unseen bench of the next commit, which compares every pad voltage where the predicted tables all hold a row (-3.6 V to VDDIO + 3.6 V) instead of -VDDIO to 2 VDDIO, gave the same figures.

## Predicted tables against direct sweeps (S9)

Worst state-sum error of the predicted tables as a ratio to max(5%, 0.5 mA), over LOW, HIGH and Z and the range that the tables hold.

| pad | unseen_tt_hot | unseen_ss_cold | unseen_ff_warm | unseen_sf | unseen_fs |
|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 0.149 | 0.132 | 0.140 | 0.109 | 0.240 |
| sg13g2_IOPadTriOut16mA | 0.463 | 0.308 | 0.367 | 0.399 | 0.235 |
| sg13g2_IOPadInOut30mA | 0.635 | 0.473 | 0.590 | 0.565 | 0.326 |

The worst points lie in the Z or HIGH state just above VDDIO (3.7 V to 4.4 V), where the power clamp turns on.

`make release JOBS=6` at commit 792bd55 trained all nine pads (976 runs started, 662 found in the cache, 1723.9 CPU seconds) and ended SIGNOFF PASS, with every pad present at every unseen corner. The pads of one drive strength share their output stage and give nearly the same figures:

| pads | unseen_tt_hot | unseen_ss_cold | unseen_ff_warm | unseen_sf | unseen_fs |
|---|---|---|---|---|---|
| Out4mA, TriOut4mA, InOut4mA | 0.149 | 0.132 | 0.140 to 0.142 | 0.109 to 0.110 | 0.239 to 0.240 |
| Out16mA, TriOut16mA, InOut16mA | 0.462 to 0.463 | 0.308 | 0.367 | 0.399 | 0.235 |
| Out30mA, TriOut30mA, InOut30mA | 0.635 | 0.473 | 0.590 | 0.564 to 0.565 | 0.326 |

The largest waveform figure of that run was 0.0035% of swing, and the unseen bench took 48.5 to 52.3 CPU seconds a corner for the nine pads.

## Training

| pad | anchors added | worst held-out current ratio after promotion | worst held-out waveform residual of the trends |
|---|---|---|---|
| sg13g2_IOPadOut4mA | 0 | 0.347 | 101.5% |
| sg13g2_IOPadTriOut16mA | 1 (ss_3p60_1p08_m40) | 0.450 | 66.8% |
| sg13g2_IOPadInOut30mA | 1 (ss_3p60_1p08_m40) | 0.478 | 40.4% |

Three changes to the fit of the architecture were measured before they were kept.

The fit was first made on V / VDDIO. Its held-out ratios went up to 4.35 (sg13g2_IOPadInOut30mA, ff_3p30_1p32_m40, HIGH at -3.96 V), because the 3.3 V and 3.6 V corners reached the PMOS drain's breakdown near 7.9 V, outside every table. On each table's own voltage they stayed below 0.65.

The other two were judged on a set of 30 interior corners of no other use: six a process at 3.15 V, 1.26 V, 60 C; 3.45 V, 1.14 V, -10 C; 3.2 V, 1.12 V, 100 C; 3.5 V, 1.28 V, 40 C; 3.1 V, 1.18 V, 10 C and 3.55 V, 1.22 V, 110 C, none an unseen corner, each a sparse deck at 39 table voltages. Worst ratio over the set:

| fit | sg13g2_IOPadOut4mA | sg13g2_IOPadTriOut16mA | sg13g2_IOPadInOut30mA |
|---|---|---|---|
| 16 sparse points, three temperatures | 0.321 | 1.228 | 0.956 |
| 32 sparse points, three temperatures | 0.177 | 0.621 | 0.948 |
| 32 sparse points, 75 C added, cubic temperature term | 0.213 | 0.380 | 0.349 |
| 32 points, logarithm of the current where every corner carries 1 uA or more of one sign | 0.209 | 0.803 | 1.241 |

Sixteen points left the power clamp's knee between too few of them. With three temperatures, a quadratic through -40 C, 25 C and 125 C lies above the knee's current, which grows about exponentially with temperature, by up to 25% between 25 C and 125 C. The fit on the logarithm did worse and was not kept. Before the 75 C corners were added, the unseen bench gave sg13g2_IOPadInOut30mA 1.270 at unseen_tt_hot, 1.026 at unseen_sf and 1.009 at unseen_ff_warm, all in the Z state at the knee.

## Waveforms (S10)

The delay and edge-time trends of each process are linear in the offsets of VDDIO, VDD and temperature, fitted on the anchor and the four corners of its half fraction. They miss the other half fraction by far, because the delay is not close to any low-order polynomial over the range. sf, sg13g2_IOPadOut4mA, rising into 50 ohm to ground, at -40 C:

| VDDIO (V) | VDD (V) | 50% delay after c2p (ps) |
|---|---|---|
| 3.0 | 1.32 | 733 |
| 3.6 | 1.32 | 669 |
| 3.0 | 1.08 | 1022 |
| 3.6 | 1.08 | 1649 |

VDDIO speeds the edge at 1.32 V and slows it by 60% at 1.08 V, an interaction that the half fraction aliases with temperature. A trial of 360 transients at the six axis points and the six interior corners above for each process and sample pad showed that a full quadratic in the logarithm of the delay, fitted on the half fraction and the axis points, still missed interior corners by up to 125 ps (sf and ss at low VDD), where 5% of the swing of sg13g2_IOPadOut4mA is about 12 ps. `sovita predict` therefore takes the V-t tables and C_comp of a corner from four transients and the AC run of its own, and the unseen bench's waveform figure (at most 0.003% of swing in the run above) judges those runs, not the trends.

## Cost

The benchmark of `make bench`, run as `tclsh tests/benchmark.tcl -pads "sg13g2_IOPadOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut30mA"` (the CI sample) at commit ad6e483, gives the surrogate's training from an empty build folder beside the full sweeps that the same pads need at the five unseen corners:

| call | runs | CPU s | wall s, 2 workers |
|---|---|---|---|
| sovita surrogate | 546 (542 started) | 759.8 | 398.0 |
| full sweeps at the unseen corners | 90 | 68.5 | 34.9 |

The training is within the CI budget of 840 CPU seconds. At the five unseen corners the full sweeps cost a ninth of it. Because each prediction also runs its own four transients and AC run, it saves only the DC run of a full sweep, so the training is not repaid over any likely number of corners. The surrogate's use today is the I-V tables at a corner without a DC sweep, not speed.

## Paired transient, placed grid and cost

The figures of this section come from one `make bench` run of the CI sample (`tclsh tests/benchmark.tcl -pads "sg13g2_IOPadOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut30mA"`) on this machine (8 cores), made on the branch of the paired transient before it was rebased onto main (its files name sovita cd623da with uncommitted changes, those of the placed grid and of this bench). Each pad was trained alone from an empty build folder with 2 workers, and predicted and swept in full at the five unseen corners.

| pad | runs started | training (CPU s) | one prediction (CPU s) | full sweeps of a corner (CPU s) | training repaid after |
|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 140 | 278.0 | 2.93 | 5.40 | 113 corners |
| sg13g2_IOPadTriOut16mA | 146 | 528.5 | 3.68 | 7.14 | 153 corners |
| sg13g2_IOPadInOut30mA | 146 | 873.4 | 8.04 | 18.11 | 87 corners |

The repaid count is the training over the saving of one prediction, rounded up: 278.0 / (5.40 - 2.93) = 112.6 gives 113, 528.5 / (7.14 - 3.68) = 152.7 gives 153, and 873.4 / (18.11 - 8.04) = 86.7 gives 87. A prediction runs one paired transient and the AC run at its corner. The rest of it was Tcl: a prediction of sg13g2_IOPadOut4mA with its runs in the cache took 1.5 CPU s, of which 0.4 s went to reading the corner table again for every label of the training set. A later commit reads it once, and the same call then took 1.0 CPU s.

The other pads of each sample pad's output stage ran one sparse deck at one sparse corner of each process of the trained set, and the trained fit predicted them within these worst ratios to max(5%, 0.5 mA), every one within half the S9 limit:

| trained pad | other pads of its stage |
|---|---|
| sg13g2_IOPadOut4mA | sg13g2_IOPadTriOut4mA 0.198, sg13g2_IOPadInOut4mA 0.246 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadOut16mA 0.329, sg13g2_IOPadInOut16mA 0.329 |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadOut30mA 0.329, sg13g2_IOPadTriOut30mA 0.329 |

So `sovita surrogate` trains one pad of each stage that a call names and gives the others its fit where their own runs stay within half the limit. The CI sample holds one pad of each stage, so CI trains all three.

The pool-and-cache part of the same run: `sovita ibis` of the three pads from an empty folder started 54 runs, 91.5 CPU s and 48.7 s wall on 2 workers, and 90.4 CPU s on 1 worker; the repeated call started none (5.4 CPU s).

## Tables and unseen figures with the placed grid and the paired transient

`signoff run signoff/sg13g2_io.toml` on the CI build of a clean clone at commit a7bb808 (its `.ci/run` trained the sample and then stopped in `tests/trained.tcl` on a comment that the next commit updates; the sign-off was run in that clone afterwards and ended SIGNOFF PASS). The CI run of commit d43cc56, with the grid spread by hand, gives the figures before. Worst ratio to max(5%, 0.5 mA) of each pad over its corners:

| pad | grid points | worst own miss of the grid | tables, before | tables, after | unseen current, before | unseen current, after |
|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 28 | 0.197 | 0.212 | 0.197 | 0.240 | 0.244 |
| sg13g2_IOPadTriOut16mA | 37 | 0.187 | 0.312 | 0.187 | 0.463 | 0.519 |
| sg13g2_IOPadInOut30mA | 41 | 0.168 | 0.582 | 0.168 | 0.635 | 0.411 |

The grid had 69 points before, for every pad. The tables figure now follows the grid's own miss, which stays under 0.2 of the tolerance. The unseen figure of sg13g2_IOPadTriOut16mA grew at unseen_tt_hot (0.463 to 0.519), where the predicted grid follows the fit's own sums and the fit's error itself is most of the figure. The unseen waveform figure now compares the paired transient of `sovita predict` with the bench's four separate transients, a second simulation, and its worst was 0.462% of swing (sg13g2_IOPadTriOut16mA at unseen_fs), against 0.003% before, when both sides were separate transients.

