# Surrogate at the unseen corners

The figures below were made on this machine (8 cores) with `lib/surrogate.tcl` of commit 04d2776: `sovita surrogate` of the three CI sample pads, then `signoff run signoff/sg13g2_io.toml --only spec`, whose unseen bench called `sovita predict` for every pad at the five unseen corners. All three pads were trained for this run. In CI only the pads named by `PREDICTED` in the Makefile are.

## Predicted tables against direct sweeps (S9)

Worst state-sum error of the predicted tables as a ratio to max(5%, 0.5 mA), over LOW, HIGH and Z and the range that the tables hold.

| pad | unseen_tt_hot | unseen_ss_cold | unseen_ff_warm | unseen_sf | unseen_fs |
|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 0.200 | 0.157 | 0.156 | 0.144 | 0.211 |
| sg13g2_IOPadTriOut16mA | 0.687 | 0.316 | 0.549 | 0.559 | 0.281 |
| sg13g2_IOPadInOut30mA | 1.270 | 0.429 | 1.009 | 1.026 | 0.440 |

The three misses of sg13g2_IOPadInOut30mA lie in the Z state at the power clamp's knee (3.78 V to 4.15 V, about 0.7 V above VDDIO) at the three hot unseen corners, where the prediction is 16% to 25% high (3.19 mA against 2.56 mA at unseen_tt_hot). The knee's current rises about exponentially with temperature, and a quadratic through the lattice's -40 C, 25 C and 125 C lies above such a curve between 25 C and 125 C. The held-out residual of the sparse corners does not see this, because they lie at those three temperatures. sg13g2_IOPadInOut30mA is therefore left out of the surrogate in CI, and the presence row stands on `signoff/pending` with these figures.

## Training

| pad | anchors added | worst held-out current ratio after promotion | worst held-out waveform residual of the trends |
|---|---|---|---|
| sg13g2_IOPadOut4mA | 0 | 0.358 | 101.6% |
| sg13g2_IOPadTriOut16mA | 2 (ss_3p60_1p08_m40, ff_3p00_1p32_125) | 0.324 | 66.8% |
| sg13g2_IOPadInOut30mA | 2 (ss_3p60_1p08_m40, ff_3p00_1p32_125) | 0.324 | 40.4% |

The fit was first made on V / VDDIO, as the architecture has it. Its held-out ratios went up to 4.35 (sg13g2_IOPadInOut30mA, ff_3p30_1p32_m40, HIGH at -3.96 V), because the 3.3 V and 3.6 V corners reached the PMOS drain's breakdown near 7.9 V, outside every table. On each table's own voltage they stayed below 0.65 with 16 sparse points.

Sixteen sparse points then left the power clamp's knee between too few of them. A set of 30 interior corners (six a process at 3.15 V, 1.26 V, 60 C; 3.45 V, 1.14 V, -10 C; 3.2 V, 1.12 V, 100 C; 3.5 V, 1.28 V, 40 C; 3.1 V, 1.18 V, 10 C and 3.55 V, 1.22 V, 110 C, none an unseen corner), each a sparse deck at 39 table voltages, gave these worst ratios:

| pad | 16 points | 32 points |
|---|---|---|
| sg13g2_IOPadOut4mA | 0.321 | 0.177 |
| sg13g2_IOPadTriOut16mA | 1.228 | 0.621 |
| sg13g2_IOPadInOut30mA | 0.956 | 0.948 |

A fit on the logarithm of the current wherever every corner carries at least 1 uA of one sign was tried on the same set and did worse (0.803 and 1.241 for the last two pads), so it was not kept.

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

The benchmark of `make bench`, run as `tclsh tests/benchmark.tcl -pads "sg13g2_IOPadOut4mA sg13g2_IOPadTriOut16mA"` (the two pads that CI predicts) at commit 04d2776, gives the surrogate's training from an empty build folder beside the full sweeps that the same pads need at the five unseen corners:

| call | runs | CPU s | wall s, 2 workers |
|---|---|---|---|
| sovita surrogate | 338 (334 started) | 355.6 | 192.7 |
| full sweeps at the unseen corners | 60 | 35.3 | 17.9 |

At the five unseen corners the full sweeps cost a tenth of the training. Because each prediction also runs its own four transients and AC run, it saves only the DC run of a full sweep, about 1 CPU second a pad and corner, so the training is not repaid over any likely number of corners. The surrogate's use today is the I-V tables at a corner without a DC sweep, not speed.
