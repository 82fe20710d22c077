# Review table

Each finding of the design review of the pad model flow is listed here with the test or run that closes it. A finding whose part is not built yet says so and names the row of `signoff/pending`, under `sovita:unbuilt`, where that part stands. Where the part has no row there yet, the finding says so.

| id | finding | status | closed by |
|---|---|---|---|
| DR1 | skewed processes predicted from the wrong devices | closed | every process, sf and fs included, has its own reference anchor, and the fit's process terms use an NMOS and a PMOS coordinate read from the kit's `cornerMOSlv.lib` and `cornerMOShv.lib` (the median place of each skew's parameters between ss, tt and ff). `surrogate.test` coordinates-kit reads sf at NMOS -0.5 and PMOS +0.5 and fs the reverse, coordinates-case does the same on made-up libraries, and coordinates-missing-skew and coordinates-inconsistent fail on a library without a skew and on one whose parameters disagree. The unseen bench's current figure at unseen_sf and unseen_fs is that of the other corners (`reports/surrogate.md`) |
| DR2 | a pad that drops out of the file fails nothing | closed | the tables, playback and unseen benches take the expected pads from `signoff/sg13g2_io.toml`, print `present` for each, and fail on a file with no model (`test_tables_failures.py`, `test_playback_command.py` test_missing_pad_and_sample, `test_unseen_command.py`). The unseen bench takes its presence figure from `sovita predict`, so a pad that the surrogate leaves out fails there (`test_unseen_command.py` test_no_surrogate) |
| DR3 | the gating bench reads the file with the writer's own reader | closed for the tables and playback benches | `benches/tables.py` reads the file through ecdtools and applies the IBIS conventions in its own code (tests in `tests/bench/`). The playback bench plays pybis2spice's model of the same file at all three columns, with its own row `playback_pybis` beside Sovita's `playback_sovita` (`reports/playback.md`). The sixth planted fault, `pullup_against_pad` in `signoff/sg13g2_io.toml`, writes [Pullup] against the pad voltage in the writer and reads it back the same way in `lib/ibis.tcl`, and the tables row fails on it |
| DR4 | the DC sweep does not reach the supply-referenced rows | closed | every corner is swept from -4.2 V to 7.2 V; `kit.test` dr4-pullup-top-row shows that the min column's [Pullup] row at 7.2 V is the swept point at -4.2 V |
| DR5 | an unseen corner sits on training values | closed | `surrogate.test` training-disjoint reads the unseen corners through the include of `signoff/sg13g2_io.toml` and finds no value of VDDIO, VDD or temperature that the training set holds; training-clash shows that a corner on a training value is named. Promotion only adds lattice corners, so it cannot break this, and `build/surrogate/training.txt` lists the corners of every run |
| DR6 | the playback cannot catch currents written in mA | closed | every `[[fault]]` of `signoff/sg13g2_io.toml` names the tables row `tables_current`, which compares the written currents with direct sweeps. The fault `milliamps` writes every I-V current in mA, and the row fails on it (see Planted faults below) |
| DR7 | a killed or failed run poisons the cache | closed | every run goes through the deck-hash cache. A run is checked in its worker folder and moved into `build/cache/<hash>/` with one rename, a failure is never filed, and an entry that fails the checks when it is read is removed and run again. The key holds the deck text, the digests of its includes and of the kit's OSDI files, the `.spiceinit` text, `PDK`, `PDK_ROOT` and the ngspice version, and a cut raw file is refused (`spice.test` raw-truncated). Tests in `pool.test`: cache-truncated, cache-stale-include, cache-other-pdk-key, cache-other-pdk-entry, cache-unreadable-entry, cache-failure-not-filed, cache-killed-run, cache-filed-meanwhile, cache-hit, cache-retry-hit. Tests in `command.test`: command-damaged-cache, command-repeat, command-bad-input-cache. A run killed by a signal is run once more with the same deck and never takes the next retry entry, whose method would change the result (`pool.test` pool-interrupted, pool-killed-status, pool-error-repeat; `command.test` command-interrupted-run, where the file after a SIGINT to one transient equals the clean call's) |
| DR8 | a stalled run hangs the flow | closed | every limit is a count. The transient deck holds the stall rule and a budget of 6 x 500 accepted points (`kit.test` stall-rule-past, stall-rule-inside and stall-kit-diodes). Every deck switches off ngspice's transient operating point, which has no count limit, and each DC sweep and AC run checks its own point count and stops with a `sovita:` message when it falls short (`kit.test` dc-floating-bound and ac-floating-bound, on sg13g2_IOPadInOut16mA at min with `sub!` left floating). The pool fails a run whose raw file lacks a point (`pool.test` pool-short-output), and its wakes are bounded by the runs it starts (`pool.test` pool-events-bounded) |
| DR9 | every ngspice run takes two threads | closed | every deck sets `set num_threads=1`; `kit.test` cpu-one-thread holds a DC deck's CPU time to 1.2 times its wall time |
| DR10 | the budget was counted from two-thread times | closed for the flow and the surrogate | `build/reports/sovita.txt` gives the CPU seconds of each stage of every call, and `make bench` reports the runs started, the runs found in the cache and the CPU seconds of a cold call, a repeated call and a cold call with one worker (`reports/pool-and-cache.md`). `make bench` also trains the surrogate from an empty build folder and runs the full sweeps that the same pads need at the five unseen corners, with the runs and CPU seconds of each (`reports/surrogate.md`) |
| DR11 | the netlist fault retrains the whole surrogate | closed | each fault's build is `sovita ibis` of the sample pads' typ, min and max columns, with no surrogate, and each fault names the tables row alone. The cache key leaves out the path of the build folder (`pool.test` cache-moved-build), so in the copy that `signoff run` makes for a fault only `nmos_length_doubled`, which changes the netlist copy, starts runs |
| DR12 | a sparse corner with transients costs as much as a full one | closed | a sparse corner is one DC deck (`decks/sparse.sp`) of operating points at 32 table voltages, with no transient (`surrogate.test` sparse-deck). The transients of the training set are the anchors' and two a corner of the half fractions. `make bench` compares the surrogate's runs and CPU seconds with direct sweeps at the unseen corners (`reports/surrogate.md`) |
| DR13 | behavioural runs spend the step budget | closed | a playback deck (`decks/playback.sp`) allows the model's number of PWL vertices plus the transistor runs' six rounds of 500 points, and keeps the 1 ps stall rule. `behave.test` playback-count-limit plays back a model whose edges each have two waveforms of 1000 rows on time grids that differ, within that limit and within 1% of the swing, and playback-transistor-budget shows that the transistor budget alone is spent before the run ends. K_u and K_d are solved at the rows of the longer waveform of an edge and at the other's rows past its end, not at the union of both grids, because two vertices a fraction of a picosecond apart made ngspice cut its step after each of them. A run of the playback-count-limit case on the union grid, made while the model was written, spent its 22 rounds of 500 points at 10.3 ns of 11 ns. The edge is chosen with `.if`, so the run stops only at the vertices of the edge it plays |
| DR14 | the monotonic rule hid the unsubtracted clamps | closed | `lib/checks.tcl` forms the state sums from the extracted tables, as a reader interpolates them, so the extraction's subtraction reaches the file. `checks.test` monotonic-unchanged writes tables whose sums already rise unchanged, the pulldown I_low minus I_z at every row. The fault `clamps_unsubtracted` drops the subtraction in the extraction, and the tables row fails on it |
| DR15 | the line-delay check of the paths bench | closed | the gated path of `benches/paths.py` uses a 0.25 ns line. `test_paths_runs.py` lengthens the line of sg13g2_IOPadOut30mA at typ, which trips on the first arrival, from 1 ns to 2 ns on the transistor driver and requires the path delay to grow by 1 ns within 5% (a run of `test_paths_runs.py` on this machine gave 2.6885 ns and 3.6885 ns), and checks a 0.05 ns line against its lumped pi section within 5% |
| DR16 | a symmetric hand case cannot see a swapped edge | closed | `test_kit_hand.py` plays a stand-in driver of 50 ohm up and 100 ohm down (`tests/cases/kit/rc_driver.sp`) against a Liberty case written here with its RC delays and transitions (`tests/cases/liberty/rc_driver.lib`, 139 ps and 439 ps rising and 277 ps and 879 ps falling into 4 pF). The kit bench's measurement stays within 2% of it, the same case with its rise and fall tables exchanged gives a median of 75%, and a stand-in whose pad falls when c2p rises is refused |
| DR17 | the review table moved away from its named place | closed | the project keeps one folder of documents, `doc/`, with `doc/design_review.rst` where it was and this table at `doc/review.md` |
| DR23 | the grid rule added points where no table could take them | closed | `lib/grid.tcl` places each pad's grid on its swept state sums and adds each point on the axis of the table that carries the miss. `grid.test` grid-supply-axis shows a miss carried by [POWER Clamp] adding its point at VDDIO - V, and `kit.test` dr23-grid-bound places the grid of sg13g2_IOPadTriOut30mA at max within 100 points and under 0.2 of the tolerance |
| DR24 | the paired transient's window had a thin margin | closed | the falling edge of `decks/vt_pair.sp` starts 10 ns after the rising one and the run ends 10.1 ns after the falling crossing. `pair.test` pair-second-simulation runs sg13g2_IOPadInOut30mA at sf, 3.6 V, 1.08 V and 125 C, whose rising edge into 50 ohm to ground settled 6.88 ns after its crossing, inside its window, and pair-settle-window fails an edge that is 0.11% of its swing off in the last 2 ns of its window, naming the edge, and passes one at 0.09% |
| DR19 | pybis2spice plays every pin with the column's [Package] | closed | the playback bench's package set sets pybis2spice's package to each pin's own R_pin, L_pin and C_pin as a listed repair, printed on every run. `test_playback_package_runs.py` plays pin 3 of `tests/cases/playback/package_pins.ibs` (the greatest package) into 50 ohm to VDDIO, rising: 2.950% of swing with the repair and 8.590% without it |
| DR20 | the ringing check had no ringing to measure | closed | `behave.test` runs the pin model's DC drop across R_pin against the pin current times R_pin (within 0.1 mV) and an AC run with the driver off against C_pin plus C_comp at 1 MHz and the series resonance of L_pin with C_comp (each within 5%), and C_pin doubled, L_pin doubled or C_pin on the die side each move one of them outside its 5% |
| DR18 | the second kit's CI step could not fit its budget | open | each run kind of sky130_fd_io__top_gpiov2 was measured at tt (`reports/sky130-gpiov2.md`, section Run costs). The flow's DC run (three sweeps of 1141 points and the input sweep in one session, with the kit's HSPICE compatibility cleared after loading) took 324 CPU s, its AC run 69 s, a single-edge transient of 251 ns 303 s on average over the flow's 30 runs of commit b297911, a 501 ns transient of the slow model 623 s on average over 12, and a paired transient (two pads, both edges, 502 ns) 1437 s. A bench's transistor transient of 251 ns took 407 to 446 s, the tables bench's three-instance sweep deck about 820 s for one model and column, and the kit bench 1254 s (typ) and 1412 s (min) for one model. One model's columns take about 5500 CPU s before any bench, and with the tables, playback and kit benches about 17000 s, against the step's 3000. A largest step of 100 ps instead of 20 ps cut a transient to 122 s but moved the edge by 1.5% of its swing, so it was not taken. The CI step of this kit is not built, `make sky130` runs the configuration outside CI, and `signoff/pending` holds the row `sovita:budget/sky130-ci` |
| DR21 | an open-drain model has no swing into 50 ohm to ground | open, not built | the open-drain model of the gpiov2 is not described in `kits/sky130_fd_io.tcl`, and stands on `signoff/pending` as unbuilt |
| DR22 | the kit has no timing view of two sky130 pads | open, not built | `kits/sky130_fd_io.tcl` describes the gpiov2 alone, whose typ and min columns name the kit's wrapped-pad views and whose max column names none (`kits.test` kit-sky130-views). `signoff/sky130_fd_io.toml` holds its kit rows at typ and min only, with that reason, and the kit bench prints the reason at max instead of a figure (`test_kit_kits.py`). The gpio_ovtv2 and sio models stand on `signoff/pending` as unbuilt |

## Stall rule and step budget

The stall rule of DR8 stops a transient whose last 500 accepted points moved the time by less than 1 ps. It is checked in the control block of `decks/vt.sp`, which pauses the run every 500 points, so it counts points and never seconds. The crawl that DR8 describes advances about 16 ps every 500 points with the kit's diodes at 125 C (the figure of "Sovita pad models", section "V-t tables, ramp and C_comp"), so the 1 ps rule alone does not stop it. The step budget does, and `kit.test` stall-kit-diodes runs that case (sg13g2_IOPadTriOut16mA, min column, rising edge into 50 ohm to ground, the kit's diodes). `kit.test` holds the rule itself at its limit: 500 steps of 1.9 fs (0.95 ps in all) stop the run as stalled, and 500 steps of 2.1 fs (1.05 ps) do not. The budget is 6 x 500 points (the first 500 and five more rounds), against about 570 points for a healthy transient of this flow (the same section).

A DC sweep with the I/O pads' `sub!` left floating showed why the DC and AC runs need a bound of their own. On sg13g2_IOPadInOut16mA at min its first point makes the matrix singular, dynamic gmin stepping, gmin stepping and source stepping all fail, and ngspice 45 then falls back to its transient operating point, which has no count limit. With the transient operating point switched off, every retry of the same sweep stops after 0 of 1141 points (`kit.test` dc-floating-bound, in the tcltest run of commit 6b72608). Every deck now ties `sub!` to ground, so this case is run only by the test.

## Planted faults

Each fault of `signoff/sg13g2_io.toml` was caught in the CI run of commit d43cc56 by a value outside its tolerance. The tables row gives nine values (three pads at three columns), and all nine of each fault lay outside the limit of 1.

| fault | patch in | caught by | worst value | least value |
|---|---|---|---|---|
| `pullup_pulldown_swapped` | `lib/ibis.tcl` (writer) | `tables_current` | 44.94 at max | 14.49 |
| `clamps_unsubtracted` | `lib/extract.tcl` | `tables_current` | 17.04 at min | 13.76 |
| `per_curve_monotonic` | `lib/checks.tcl` | `tests/clamp_region.tcl` | HIGH sum moved by 4.464 of max(5%, 0.5 mA) at 3.90 V | |
| `milliamps` | `lib/ibis.tcl` (writer) | `tables_current` | 20339.9 at min | 19999 |
| `nmos_length_doubled` | `lib/netlist.tcl` (netlist copy) | `tables_current` | 9.948 at min | 6.696 |
| `pullup_against_pad` | `lib/ibis.tcl` (writer and reader) | `tables_current` | 113.59 at max | 12.73 |

Only `nmos_length_doubled` started runs in its copy (54, the three columns of the three sample pads), and the six faults took 100 s of wall time in that run.

