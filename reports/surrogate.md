# Surrogate at the unseen corners

The figures below were made with `lib/surrogate.tcl` of commit a789f45 on this machine (8 cores): `sovita surrogate` of the three CI sample pads, then `signoff run signoff/sg13g2_io.toml --only spec`, whose unseen bench called `sovita predict` for every pad at the five unseen corners. Each sample pad was trained for this run; in CI only sg13g2_IOPadOut4mA is (`PREDICTED` in the Makefile).

## Predicted tables against direct sweeps (S9)

Worst state-sum error of the predicted tables as a ratio to max(5%, 0.5 mA), over LOW, HIGH and Z and the whole range of the tables.

| pad | unseen_tt_hot | unseen_ss_cold | unseen_ff_warm | unseen_sf | unseen_fs |
|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | 0.289 | 0.170 | 0.265 | 0.178 | 0.222 |
| sg13g2_IOPadTriOut16mA | 1.016 | 0.332 | 0.365 | 0.667 | 0.319 |
| sg13g2_IOPadInOut30mA | 1.288 | 0.561 | 1.027 | 1.047 | 0.639 |

The four misses lie at the power clamp's knee or just above VDDIO (3.78 V to 4.15 V pad voltage, HIGH or Z state), at the three hot unseen corners. The held-out residual of the sparse corners stayed at or below 0.333 after promotion, because the sparse corners sit at the lattice's own temperatures (-40 C, 25 C, 125 C) and the knee's current is far from quadratic in temperature between them. sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA are therefore left out of the surrogate in CI, and the presence row stands on `signoff/pending` with these figures.

## Training

| pad | anchors added | worst held-out current ratio after promotion | worst held-out waveform residual of the trends |
|---|---|---|---|
| sg13g2_IOPadOut4mA | 0 | 0.333 | 102% |
| sg13g2_IOPadTriOut16mA | 2 (ss_3p60_1p08_m40, ff_3p00_1p32_125) | 0.311 | 66% |
| sg13g2_IOPadInOut30mA | 2 (ss_3p60_1p08_m40, ff_3p00_1p32_125) | 0.311 | 40% |

A first version of the fit on V / VDDIO ended with held-out ratios up to 4.35 (sg13g2_IOPadInOut30mA, ff_3p30_1p32_m40, HIGH at -3.96 V), because the 3.3 V and 3.6 V corners reached the PMOS drain's breakdown near 7.9 V between drain and source, outside every table. The fit on each table's own voltage removed that.

## Waveforms (S10)

The delay and edge-time trends of each process are linear in the offsets of VDDIO, VDD and temperature, fitted on the anchor and the four corners of its half fraction. They miss the other half fraction by far, because the delay is not close to any low-order polynomial over the range. sf, sg13g2_IOPadOut4mA, rising into 50 ohm to ground, at -40 C:

| VDDIO (V) | VDD (V) | 50% delay after c2p (ps) |
|---|---|---|
| 3.0 | 1.32 | 733 |
| 3.6 | 1.32 | 669 |
| 3.0 | 1.08 | 1022 |
| 3.6 | 1.08 | 1649 |

VDDIO speeds the edge at 1.32 V and slows it by 60% at 1.08 V, an interaction that the half fraction aliases with temperature. A trial run of 360 transients at the six axis points and six interior points of each process (none of them an unseen corner) showed that a full quadratic in the logarithm of the delay, fitted on the half fraction and the axis points, still missed interior points by up to 125 ps (sf and ss at low VDD), where 5% of the swing of sg13g2_IOPadOut4mA is about 12 ps. `sovita predict` therefore takes the V-t tables and C_comp of a corner from four transients and the AC run of its own, and the unseen bench's waveform figure (0.002% to 0.003% for sg13g2_IOPadOut4mA) judges those runs, not the trends.

## Cost

The CI sample's unseen bench, with five runs of `sovita predict` for each pad and corner, took 14 to 16 CPU seconds a corner in the run above, with the predictions' runs already in the cache.
