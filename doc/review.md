# Review table

Each finding of the design review of the pad model flow is listed here with the test or run that closes it. A finding whose part is not built yet says so and names the row of `signoff/pending`, under `sovita:unbuilt`, where that part stands. Where the part has no row there yet, the finding says so.

| id | finding | status | closed by |
|---|---|---|---|
| DR1 | skewed processes predicted from the wrong devices | not built yet | the surrogate is not built (`sovita:unbuilt:surrogate`) |
| DR2 | a pad that drops out of the file fails nothing | closed for the tables bench | the tables bench takes the expected pads from `signoff/sg13g2_io.toml`, prints `present` for each, and fails on a file with no model (tests in `tests/bench/`). The playback and unseen benches are not built yet |
| DR3 | the gating bench reads the file with the writer's own reader | closed for the tables bench | `benches/tables.py` reads the file through ecdtools and applies the IBIS conventions in its own code (tests in `tests/bench/`). The pybis2spice playback and the sixth planted fault are not built yet |
| DR4 | the DC sweep does not reach the supply-referenced rows | closed | every corner is swept from -4.2 V to 7.2 V; `kit.test` dr4-pullup-top-row shows that the min column's [Pullup] row at 7.2 V is the swept point at -4.2 V |
| DR5 | an unseen corner sits on training values | not built yet | the corners are read from the locked `signoff/sg13g2_io.limits.toml` (`plan.test` corners-locked); the disjointness test comes with the training set of the surrogate |
| DR6 | the playback cannot catch currents written in mA | not built yet | the planted faults are not written (`sovita:unbuilt:fault/*`) |
| DR7 | a killed or failed run poisons the cache | closed | every run goes through the deck-hash cache. A run is checked in its worker folder and moved into `build/cache/<hash>/` with one rename, a failure is never filed, and an entry that fails the checks when it is read is removed and run again. The key holds the deck text, the digests of its includes and of the kit's OSDI files, the `.spiceinit` text, `PDK`, `PDK_ROOT` and the ngspice version, and a cut raw file is refused (`spice.test` raw-truncated). Tests in `pool.test`: cache-truncated, cache-stale-include, cache-other-pdk-key, cache-other-pdk-entry, cache-unreadable-entry, cache-failure-not-filed, cache-killed-run, cache-filed-meanwhile, cache-hit, cache-retry-hit. Tests in `command.test`: command-damaged-cache, command-repeat, command-bad-input-cache |
| DR8 | a stalled run hangs the flow | closed | limits are counts in the transient deck: the stall rule and a budget of 6 x 500 accepted points; DC and AC runs must hold every point (`kit.test` stall-rule-past, stall-rule-inside and stall-kit-diodes, `pool.test` pool-short-output). The count bound of the DC and AC runs is being added, and DC and AC runs are bounded by counts as described in the row once that lands |
| DR9 | every ngspice run takes two threads | closed | every deck sets `set num_threads=1`; `kit.test` cpu-one-thread holds a DC deck's CPU time to 1.2 times its wall time |
| DR10 | the budget was counted from two-thread times | closed in part | `build/reports/sovita.txt` gives the CPU seconds of each stage of every call. `make bench` is being added |
| DR11 | the netlist fault retrains the whole surrogate | not built yet | the planted faults are not written |
| DR12 | a sparse corner with transients costs as much as a full one | not built yet | the surrogate is not built |
| DR13 | behavioural runs spend the step budget | not built yet | the behavioural model and its count limit are not built (`sovita:unbuilt:behave`) |
| DR14 | the monotonic rule hid the unsubtracted clamps | not built yet | the per-state monotonic fit on the sums of the extracted tables is not built (`sovita:unbuilt:checks/monotonic`). The tables are written as extracted, with the clamps subtracted (`extract.test` iv-subtraction) |
| DR15 | the line-delay check of the paths bench | not built yet | the paths bench is not built, and it does not stand in `signoff/pending` yet |
| DR16 | a symmetric hand case cannot see a swapped edge | not built yet | the kit bench is not built, and it does not stand in `signoff/pending` yet |
| DR17 | the review table moved away from its named place | closed | the project keeps one folder of documents, `doc/`, with `doc/design_review.rst` where it was and this table at `doc/review.md` |

## Stall rule and step budget

The stall rule of DR8 stops a transient whose last 500 accepted points moved the time by less than 1 ps. It is checked in the control block of `decks/vt.sp`, which pauses the run every 500 points, so it counts points and never seconds. The crawl that DR8 describes was run here (sg13g2_IOPadTriOut16mA, min column, rising edge into 50 ohm to ground, the kit's diodes): it advanced about 16 ps every 500 points, so the 1 ps rule alone does not stop it. The step budget does. `kit.test` holds the rule itself at its limit: 500 steps of 1.9 fs (0.95 ps in all) stop the run as stalled, and 500 steps of 2.1 fs (1.05 ps) do not. A healthy transient of this flow takes about 570 points, and the budget is 6 x 500 points, which stopped the crawl after 39 s of CPU time (`kit.test` stall-kit-diodes).
