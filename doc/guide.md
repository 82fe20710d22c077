# Sovita user's guide

Sovita turns the kit's transistor netlist of the sg13g2_io pads into one IBIS file. For every pad that you name, it runs ngspice 45 at the typ, min and max corners, takes the I-V tables, the V-t tables, [Ramp] and C_comp from those runs, and writes them as the three columns of the pad's [Model]. Every number in the file comes from the project's own ngspice runs of the ihp-sg13g2 kit under `$PDK_ROOT`.

## The IBIS file

The file follows IBIS version 5.1. Without a pin list it holds one [Component] (sg13g2_io) whose [Pin] list has one pin for each pad with [Package] zero, for the bare die, and one [Model] for each pad, named after the pad. With a pin list (see Package) it holds the component of a chip. Its header comment gives the versions that made it: the kit with a digest of its `sg13g2_io.spi`, ngspice, and the sovita commit. The [Notes] state how the tables were taken and the change to the kit's diodes described below.

| pads | Model_type | ports |
|---|---|---|
| sg13g2_IOPadOut4mA, Out16mA, Out30mA | Output | vss vdd iovss iovdd c2p pad |
| sg13g2_IOPadTriOut4mA, TriOut16mA, TriOut30mA | 3-state | vss vdd iovss iovdd c2p c2p_en pad |
| sg13g2_IOPadInOut4mA, InOut16mA, InOut30mA | I/O | vss vdd iovss iovdd p2c c2p c2p_en pad |

Each [Model] contains C_comp, [Temperature Range], [Voltage Range] (VDDIO), [Pulldown], [Pullup], [GND Clamp], [POWER Clamp], [Ramp] and four V-t tables, all with typ, min and max columns. The 3-state and I/O models are enabled high (`c2p_en`), and an I/O model also gives Vinl and Vinh.

## Package

`sovita ibis -pins FILE` writes the model of a chip: its package pins, which pad drives each, and the package between die and board. The pin list has one row a package pin, and `#` starts a comment. `tests/cases/pins/ci_sample.pins` is the list that `make test` writes the CI sample with, and `tests/cases/pins/release.pins` the list of all nine pads that `make release` uses.

| column | contents |
|---|---|
| pin | the package pin's name (at most five letters, digits or underscores) |
| signal | the net at the pin |
| model | a pad of the call, or POWER, GND or NC |
| bus | for a POWER or GND pin, the supply it feeds (iovdd, iovss, vdd or vss), else `-` |
| R_pin, L_pin, C_pin | the package of that pin, with IBIS scale letters (47m, 2.2n, 0.44p) |

Every row is checked before the first run. A pad that the call does not model, a pin named twice, a negative, missing or garbled value, a signal pin with no model, a supply pin with no bus or on the wrong kind of bus, and a list without a POWER pin on iovdd and a GND pin on iovss are refused with the file, line and field. A unit may follow a value's scale letter only where it belongs to the column (Ohm, ohm or O for R_pin, H for L_pin, F for C_pin), so `2.5nF` in L_pin is refused. A value outside 1 mohm to 10 ohm (R_pin), 0.01 nH to 100 nH (L_pin) or 0.01 pF to 100 pF (C_pin) is refused too, because a bare `0.6` in C_pin reads as 0.6 F. Every pad of `-pads` must have a pin in the list, and a call whose pad has none is refused, so you must add a pin for it or leave it out of `-pads`.

The [Component] is then named after the list's file, and [Pin] gives each package pin its own R_pin, L_pin and C_pin. [Package] holds the median, least and greatest of the signal pins' values as its typ, min and max, a default for a reader that takes no per-pin values. [Pin Mapping] ties every driver pin's pulldown and ground clamp to iovss and its pullup and power clamp to iovdd, and every GND pin to its bus under pulldown_ref and every POWER pin under pullup_ref, in the column order of the IBIS specification. The report lists the pins and the [Package].

`sovita spice -pin NAME -column COL` writes the behavioural model of one pin behind its package, a subcircuit `pin_<NAME>_<column>` with the ports `pin iovdd iovss` and the die model's parameters. R_pin and L_pin lie in series from the die pad to the pin and C_pin from the pin to ground, as the IBIS specification's [Package] and [Pin] sections place them. Both the die model and the pin model take a parameter `drive` (default 1), and `drive=0` holds K_u and K_d at zero, as a 3-state pad with its enable low. `behave.test` holds the network to a hand calculation on the typ column of sg13g2_IOPadOut4mA with R_pin 1 ohm, L_pin 2.5 nH and C_pin 0.6 pF: the DC value at the pin into 50 ohm to ground lay 3.9748 mV below the die pad's, which is the pin current times R_pin, and an AC run with `drive=0` gave 0.7060 pF at 1 MHz (C_pin plus C_comp) and a series resonance at 9.7767 GHz against 9.7761 GHz for L_pin with C_comp. With C_pin doubled, L_pin doubled or C_pin on the die side, the capacitance or the resonance moves by 29% to 85%.

## Corners

The columns are the kit's own corners, read from `signoff/sg13g2_io.limits.toml`. That file is locked (see Sign-off), and it also holds the five unseen corners at which the unseen bench, `benches/unseen.py`, judges the surrogate (see Surrogate and Sign-off).

| column | process | VDDIO (V) | VDD (V) | temperature (C) |
|---|---|---|---|---|
| typ | tt | 3.3 | 1.2 | 25 |
| min | ss | 3.0 | 1.08 | 125 |
| max | ff | 3.6 | 1.32 | -40 |

Every deck loads `cornerMOSlv.lib` and `cornerMOShv.lib` at `mos_<process>`, `cornerDIO.lib` at `dio_ss`, `dio_ff` or `dio_tt`, and `cornerRES.lib` at `res_typ`. Every deck also sets `set num_threads=1`, because ngspice 45 takes two threads a run otherwise and `OMP_NUM_THREADS` does not change that.

## I-V tables

Each pad and column has one DC run that sweeps the pad voltage three times, from -4.2 V to 7.2 V in 10 mV steps (1141 points each).

| sweep | driver | gives |
|---|---|---|
| LOW | enabled, `c2p` low | I_low(V) |
| HIGH | enabled, `c2p` high | I_high(V) |
| Z | off | I_z(V) |

The 3-state and I/O pads are turned off with `c2p_en` low. An output pad has no enable, so the flow's copy of the kit netlist (`build/netlist/sg13g2_io.spi`) gains a variant `<pad>_off` of each output pad. In it the predriver instance (`sg13g2_GateLevelUpInv`) is replaced by two 0 V sources that hold `ngate` at `iovss` and `pgate` at `iovdd`, and the output transistors, clamps and diodes are left as they are. The Z sweep of an output pad runs on that variant.

The tables are formed from the three sweeps as follows, with current into the pad counted positive. The clamps are thus measured with the driver off and subtracted from the driver tables. I_z is split between the two clamp tables at VDDIO/2, where it is only leakage, so the two clamps add up to I_z at every pad voltage and nothing is counted twice.

| table | voltage column v | current |
|---|---|---|
| [Pulldown] | pad voltage V = v | I_low(v) - I_z(v) |
| [Pullup] | VDDIO - V = v | I_high(VDDIO - v) - I_z(VDDIO - v) |
| [GND Clamp] | V = v | I_z(v) below VDDIO/2, else 0 |
| [POWER Clamp] | VDDIO - V = v | I_z(VDDIO - v) at or above VDDIO/2, else 0 |

All four tables of all three columns of a pad share one voltage grid from -3.6 V to 7.2 V on the 10 mV lattice of the sweep, with at most 100 points. The grid is placed on the pad's swept state sums. It starts from both ends, 0 V and each column's VDDIO. Then, as long as the worst miss is 0.2 of the tables row's tolerance (max(5%, 0.5 mA)) or more and the grid holds fewer than 100 points, a point is added where the state sums of the tables, as a reader interpolates them, miss the swept sums (LOW, HIGH and Z of every column, from -VDDIO to 2 VDDIO) by most. The point goes on the axis of the table that carries the miss (v = V for [Pulldown] and [GND Clamp], v = VDDIO - V of that column for [Pullup] and [POWER Clamp]), because a point at the pad voltage can't move a table that is read at VDDIO - V. Every grid point and every mirrored point VDDIO - v lies on the lattice, so each table value is a swept point and no I-V value is interpolated. The report gives each pad's point count and its worst own miss. The sweep starts 7.2 V below the lowest VDDIO (min, 3.0 V), so the [Pullup] and [POWER Clamp] rows at 7.2 V are swept in every column. ngspice writes the sweeps as binary raw files of doubles, and values are rounded only when they are written, to six significant digits.

The secondary protection of the I/O pads (`sg13g2_SecondaryProtection`) leaves the body net `sub!` of its rppd resistor connected to nothing. Every deck of the flow and of the sign-off's tables bench declares `.global sub!` and ties it to ground with a 0 V source, because with the net floating the DC matrix is singular. The kit test dc-floating-bound runs sg13g2_IOPadInOut16mA at min with the net floating, and every retry stops after 0 of 1141 points of its first sweep (the tcltest run of commit 6b72608). The output and 3-state pads do not use the net, and their raw files are the same with and without the tie.

A DC run ends as failed when one of its sweeps falls short of its points, and it prints how far it got. Every deck switches off ngspice's transient operating point, the last fallback that ngspice 45 tries when gmin and source stepping fail, because that fallback has no count limit. With it switched off, the floating sweep of dc-floating-bound fails within its bound.

## V-t tables and ramp

Each pad and column has four transient runs: the rising and the falling edge, each into 50 ohm to ground and into 50 ohm to VDDIO. The stimulus on `c2p` switches at 1 ns with a 100 ps edge, and the run ends 10 ns after the edge. Time zero of every table is the instant at which the stimulus crosses VDD/2. A table is written on a 10 ps step from there until the slowest of its three columns has settled within 0.1% of its swing, and a longer edge gets a wider step so that the table keeps within 1000 rows. A waveform that has not settled 2 ns before the end of its run can't be used, and its pad is left out.

[Ramp] takes dV/dt_r from the 20% and 80% points of the rising edge into 50 ohm to ground, and dV/dt_f from the falling edge into 50 ohm to VDDIO, with R_load = 50.

The transient deck limits its run by counts of points, never by seconds. It pauses every 500 accepted points. The run is ended as stalled when those 500 points moved the time by less than 1 ps, and as failed when it has not reached its end time after six rounds of 500 points.

## Checks of the tables

The writer checks the tables of every pad and column before it writes them, and the report of the call gives what each check found.

The state sums Z (both clamps), HIGH (clamps and pullup) and LOW (clamps and pulldown) are formed from the extracted tables as a reader interpolates them, at every pad voltage where one of the four tables has a row. These are the points where a sum can bend. Where a sum falls as the pad voltage rises, it is replaced by its least-squares non-decreasing fit (pool-adjacent violators). Z is fitted first, and its change goes into the clamp table of the point's half (below VDDIO/2 [GND Clamp], else [POWER Clamp]). The pullup and pulldown are then set to the fitted HIGH and LOW sums less the corrected Z, so a correction of Z never makes HIGH or LOW fall. A single table is never made monotonic on its own, because a clamp's current belongs to all three states and such a fit would count it twice. A fall that the grid's interpolation or the six-digit rounding leaves between two rows is removed by raising the next row of the state's own table (the driver table, or for Z the clamp table of the point's half). A fall smaller than 1e-12 of the magnitudes of the summed currents is the rounding of double numbers and is not corrected. The report gives every corrected state with the largest move of its sum and its size class (over 1 mA, under 0.1 mA, or between).

In the CI sample written at commit 6a89bbe the only fall was the Z sum of the max column, by 5.7 pA between 1.5 V and 1.6 V. The ground clamp is cut at VDDIO/2 (1.8 V), which lies between grid points, so its last row (1.5 V) is interpolated down to zero at 1.8 V. The checks of the CI run of commit d43cc56 moved the Z sums of the max column by up to 1.8e-11 A.

Each V-t table starts in one state and ends in the other (LOW to HIGH rising, HIGH to LOW falling). Its first and last points are compared with the DC intersection of that state's sum with the fixture's load line, where the current into the pad from the fixture is (V_fixture - V) / 50 ohm. An end point more than 2% of the table's swing away is flagged. In the CI run of commit d43cc56 the worst end point lay 0.21% of its swing away (sg13g2_IOPadInOut30mA, max column, first point of the falling table into 50 ohm to ground), and the tables bench's own figure was the same.

The drive finding is the [Pulldown] current at 0.4 V of each column, written as a comment at the model beside the rated drive of the pad's name. It is a finding and never a gate. In the same run the typ column gave 1.675 mA for sg13g2_IOPadOut4mA, 6.700 mA for sg13g2_IOPadTriOut16mA and 12.561 mA for sg13g2_IOPadInOut30mA, against 4, 16 and 30 mA.

A warning that is not fixed (a flagged end point, or a sum that still falls) is written as a comment line at its model and into the report. A pad whose tables can't be checked, for example because a state sum meets a load line more than once, is left out of the file with that reason.

The kit's `dantenna` diode carries a transit time of 0.7 us. With it, ngspice 45 stops the pad transients with a time step too small. The transient decks therefore include, ahead of the kit's corner libraries, a copy of the kit's `diodes.lib` (`build/netlist/diodes.lib`) in which every transit time on the model cards of `dantenna` and `dpantenna` is zero. The pads stay within their rails in every fixture, so these diodes store no diffusion charge there. The DC and AC runs load the kit's diodes unchanged, and the file states the change in its [Notes]. The kit tests transit-typ and transit-max hold the rising edge into 50 ohm to ground with the copy within 1 mV of the kit's diodes with the gate antenna diodes removed. In the run of `reports/first-cells.md` the difference was 0.697 mV at typ and 0.959 mV at max.

## C_comp

C_comp comes from an AC run at 10 MHz with the driver off and the pad biased at VDDIO/2. It is the imaginary part of the pad admittance divided by 2 pi f. The driver is turned off as for the Z sweep, and for an I/O pad the value includes the input stage. The kit test ccomp-ramp measures C_comp of sg13g2_IOPadTriOut16mA at typ again from the current of a slow ramp and requires agreement within 2%. In the run of `reports/first-cells.md` it gave 0.1547 pF by AC against 0.1548 pF by the ramp.

## Input thresholds

For an I/O pad, the DC run sweeps the pad once more after the Z sweep, with the driver still off, from 0.4 V to 0.8 V in steps of 0.25 mV. The 10% and 90% points are the pad voltages at which `p2c` has moved 10% and 90% of its swing, rising. Vinl is the lower of the two 10% points of the min and max columns, and Vinh the higher of the two 90% points. The report gives the points of all three columns.

The fine steps are needed because `p2c` makes almost its whole swing within 10 mV. In the kit test input-thresholds-ramp the 10% and 90% points of sg13g2_IOPadInOut30mA at typ lay at 588.13 mV and 589.36 mV, 1.23 mV apart (the tcltest run of commit 6b72608). The test holds the fine sweep to a slow ramp within 1%, and input-no-hysteresis shows that the falling half of the ramp crosses at the same points.

## Behavioural model

After writing the file, the flow reads it back and turns every pad and column into an ngspice subcircuit named `<pad>_<column>`, in `build/behave/<pad>_<column>.sp` for the default file. For a file written elsewhere with `-out`, the subcircuits go beside it, into the folder `<name>_behave/`, so that such a call leaves `build/behave/` alone. Each call keeps the names of the subcircuits it wrote in `written.txt` in that folder. The next call removes only subcircuits on that list that still begin with sovita's header line, and never any other file, so your own decks and a subcircuit of another pad that you wrote with `sovita spice` stay. A call that would replace a file that sovita did not write (your own `<pad>_<column>.sp`, report, `written.txt` or `sovita.lock`), or whose `-out` names its own `-pins` or `-corners` file, stops before the first run with a message that names the file.

You can write one yourself from any file that holds the pad's tables. Without `-out`, `sovita spice` writes the subcircuit to standard output, and it never writes into the flow's folders unless you name a file there. An `-out` that names the `-ibis` file, also through a link or another spelling of its path, is refused.

```
tclsh bin/sovita spice -pad sg13g2_IOPadTriOut16mA -column min -ibis build/ibis/sg13g2_io.ibs -out tri16_min.sp
```

| port or parameter | meaning |
|---|---|
| `pad` | the pad node |
| `iovdd`, `iovss` | the I/O supply rails, at the column's VDDIO and 0 V |
| `rise` | 1 plays the rising edge, 0 the falling edge (default 1) |
| `delay` | time zero of the V-t tables, the instant at which their 100 ps `c2p` ramp crosses VDD/2 (default 0). A slower `c2p` edge delays the transistor pad's edge, the Output pads' most, and the model does not follow it |
| `drive` | 1 drives the pad, 0 holds K_u and K_d at zero, the driver off (default 1) |

The pad node carries four B-sources, each a `pwl()` of its table: K_u(t) times [Pullup] of `v(iovdd,pad)`, K_d(t) times [Pulldown] of `v(pad,iovss)`, [GND Clamp] and [POWER Clamp]. C_comp is a capacitor from the pad to `iovss`. Outside a table's voltage range ngspice extends its first or last segment. K_u and K_d are PWL sources that start at `delay`. Before it they hold the state before the edge. They are solved at each row of the edge's longer waveform, and at the rows of the other past its end, from the two equations that make each fixture's current equal the model's current, C_comp's current included. Rows of the two waveforms that fall between each other's are not added, because two PWL vertices a fraction of a picosecond apart make ngspice cut its step to a tenth of that gap after each of them. The edge is chosen with `.if`, so a run stops only at the vertices of the edge that it plays.

`sovita spice` reads the file up to its `[End]` line. It stops with a message and writes nothing when the file has no `[End]` (a copy cut short, whose last row may still read as numbers), when a table row holds fewer than its four entries, when the file can't be read, when an entry of a table is not a decimal number with an optional exponent or IBIS scale letter (the message names the file, line and entry, so that an exponent cut to `-4.66163e` is never read as -4.66163), when it has no [Model] of that name, when a model has no driver (Model_type Input), or when an edge lacks one of its two waveforms into a fixture at ground and at VDDIO. A pad whose model can't be made in the flow is left out of the file and named in the report.

ngspice stops at every PWL vertex and takes several accepted points between two of them, so a behavioural transient takes far more points than a transistor one. The playback decks of the flow (`decks/playback.sp`) therefore allow the model's number of PWL vertices plus the transistor runs' six rounds of 500 points, and keep the 1 ps stall rule. Played back into its own fixtures, the sample model `models/sg13g2_io_triout16ma.ibs` follows its V-t tables within 1% of the swing (`behave.test` playback-fixtures).

The model is held within 5% of the transistor pad's swing into 50 ohm to ground, 50 ohm to VDDIO and 10 pF, with the V-t tables' own 100 ps `c2p` ramp, which are the loads and the stimulus of the playback bench. Into lighter capacitors it fails that limit. At 2 pF the falling edges of the 30 mA models, and of the 16 mA models at typ and min, lead the transistor pad's by more than 5% of the swing, and at 5 pF those of the 30 mA models at typ and min still do, because the pad's output NMOS is only partly on while it crosses most of a light load's swing and the scaled [Pulldown] is not.

## Surrogate

The surrogate predicts a pad's I-V tables at any corner of the range: a process of tt, ss, ff, sf or fs, VDDIO from 3.0 V to 3.6 V, VDD from 1.08 V to 1.32 V and -40 C to 125 C. `make surrogate` trains it for `PADS` (all nine by default), and `make ibis` never uses it, because the written columns always come from full sweeps. A pad must be trained before `sovita predict` can write it.

```
tclsh bin/sovita surrogate -pads sg13g2_IOPadOut4mA -jobs 4
tclsh bin/sovita predict -pad sg13g2_IOPadOut4mA -process tt -vddio 3.15 -vdd 1.14 -temp 85 -out out4ma_hot.ibs
```

`sovita predict` writes an IBIS file whose one [Model] holds the predicted corner in the typ column and NA in min and max, with comment lines at the model that name the anchor it started from and the held-out residual near it. Without `-out` the file is `<build>/predict/<signal>_<process>_<vddio>_<vdd>_<temp>.ibs`, where `<signal>` is the pad's signal name of the [Pin] list (`out4ma` for sg13g2_IOPadOut4mA) and `.` is written as `p` and `-` as `m`. The build folder must exist and hold the pad's trained surrogate, and a call that names a folder that does not exist is refused before it makes anything. The call checks its options and that it can write the file before it reads the surrogate or starts a run. `-vddio`, `-vdd` and `-temp` take plain decimal numbers, and a value such as `0x10`, `NaN` or ` 25 ` is refused with the option's name. `-jobs` (default 1) sets how many of its runs go at once.

Each trained pad has its own file, `<build>/surrogate/<pad>.sur`. Its second line holds the SHA-256 digest of the rest, and the record holds the digest of the pad's training set. Every load checks both, checks that every fitted value is a number, and checks that the training set is the one that this sovita trains. A file that was changed after training, that lost a line, that belongs to another pad or to an older training set is refused with its name, and you must train again.

The training set is made of these corners, each process alike:

| corner | runs |
|---|---|
| anchor at 3.3 V, 1.2 V, 25 C (typ for tt), and the min and max columns for ss and ff | the flow's DC sweep, four transients and the AC run |
| nine sparse corners of the lattice {3.0, 3.3, 3.6} V x {1.08, 1.2, 1.32} V x {-40, 25, 125} C, a Latin square that leaves out the anchor, and three at 75 C, one at each VDDIO | one DC deck of operating points at 32 table voltages, LOW and Z at each, HIGH and Z at VDDIO less each |
| four corners of a half fraction over the extremes | one paired transient (see below) |
| the four corners of the other half fraction, held out | the same paired transient |

The processes take the two Latin squares that leave out the anchor in turn, so the pooled fit sees 18 of the 27 lattice corners. `build/surrogate/<pad>.training.txt` lists every corner of the pad's training with its roles and runs, and `build/surrogate/<pad>.report.txt` gives its residuals, the runs and CPU seconds of the call that trained it, and every run that needed a retry entry or a second run. `training.txt` and `report.txt` merge those files of every pad trained in the folder, so a call on one pad keeps the reports of the others.

The fit works on each table's own voltage: V for [Pulldown] and [GND Clamp], VDDIO - V for [Pullup] and [POWER Clamp]. At each of the 32 sparse table voltages, each quantity is the anchor's value plus a least-squares polynomial in the offsets of VDDIO, VDD and temperature (linear, square and cross terms, and the cube of the temperature offset) and in those offsets times the NMOS or PMOS coordinate of the process. The pulldown and the ground side of the Z state take the NMOS coordinate, the others the PMOS one. The coordinates are read from the kit's corner libraries, where sf lies at NMOS -0.5 and PMOS +0.5. Between sparse points the coefficients are taken linearly, so the anchor gives the shape and the lattice the trend. A prediction starts from the anchor of its process that lies nearest in the offsets.

The sparse table voltages are chosen at the bends of the typ anchor's tables and of every other anchor's difference from it, both ends included. The architecture names 16 points and three temperatures. With 16 points the knee of the power clamp lay between too few of them, and with three temperatures its current, which grows about exponentially with temperature, was fitted by a quadratic that lies above it between 25 C and 125 C. A set of 30 interior corners of no other use (six a process, none an unseen corner) measured both: the worst ratio of sg13g2_IOPadTriOut16mA went from 1.23 to 0.38 and that of sg13g2_IOPadInOut30mA from 0.96 to 0.35 (`reports/surrogate.md`). The fit was first made on V / VDDIO, as the architecture has it. The 3.6 V corners then reached the PMOS drain's breakdown near 7.9 V, outside every table, and the held-out ratio went to 4.35 (`reports/surrogate.md`). On the tables' own voltages every corner spans the same -3.6 V to 7.2 V, and the flow's sweep of -4.2 V to 7.2 V covers it at every anchor.

Each sparse corner is predicted by a fit made without it, and its worst state sum is compared with its own run as a ratio to max(5%, 0.5 mA). A corner past half that limit is swept in full and becomes an anchor, at most three a pad, and a pad still past the limit is left out with its residual, which `sovita predict` then reports.

The pads of one drive strength share their output stage (`sg13g2_Clamp_N*N*D` and `sg13g2_Clamp_P*N*D`), so one call trains one pad of each stage that it is given: the I/O pad where it is among them, because only its anchors carry input thresholds, else the 3-state pad, else the output pad. Each other pad of that stage then runs its own sparse deck at one sparse corner of each process of the trained set, and where the stage's fit predicts every one of those runs within half the S9 limit, the pad takes the stage's fit and says so in its report and in its predicted files. Otherwise it is trained on its own in the same call. `make bench` on the CI sample measured the other pads of each sample pad's stage against its fit: 0.198 (sg13g2_IOPadTriOut4mA) and 0.246 (sg13g2_IOPadInOut4mA) by sg13g2_IOPadOut4mA, 0.329 (sg13g2_IOPadOut16mA and sg13g2_IOPadInOut16mA) by sg13g2_IOPadTriOut16mA, and 0.329 (sg13g2_IOPadOut30mA and sg13g2_IOPadTriOut30mA) by sg13g2_IOPadInOut30mA (`reports/surrogate.md`). A call of `sovita surrogate` on sg13g2_IOPadOut4mA and sg13g2_IOPadTriOut4mA trained the 3-state pad and gave the output pad its fit at 0.198, with 145 runs and 354.1 CPU seconds for the two. A pad that takes a stage's fit also takes its trends' held-out residuals, which decide the path of its waveforms.

The V-t tables of a prediction are the part that the trends cannot carry. The delay and edge-time trends of each process are fitted on its transient corners, and the Tcl model (the predicted tables driven by the nearest anchor's K_u and K_d, shifted and stretched to the trend) follows ngspice's playback of the same model within 0.003% of the swing (`surrogate.test` play-second-simulation in the tcltest run of commit 6b72608). The specification holds predicted waveforms within 5% of the swing at every time point (S10). Each edge of each process takes the trend only where the trend's worst held-out residual of that process and edge is within half that limit (2.5% of swing), and otherwise the corner's own paired transient. The surrogate's report lists the residual and the path of every process and edge, and `sovita predict` prints them and writes them as comments at the model. The trends miss the held-out transients by 40.4% to 101.5% of swing (`reports/surrogate.md`), because the level shifter slows steeply at high VDDIO and low VDD, so today every edge of every corner takes the paired transient, and C_comp then comes from the AC run at the corner.

The paired transient is one run with two copies of the pad, one into 50 ohm to ground and one into 50 ohm to VDDIO, each with its own `p2c` net. One `c2p` pulse rises at 1 ns and falls 10 ns later, and the run ends 10.1 ns after the falling crossing, so each of the four tables covers the window of the flow's own transients from its own stimulus crossing. Every edge must settle within 0.1% of its swing 2 ns before the next edge or the end of the run, as a flow transient must before its end, or the run fails with a message that names the edge. The deck (`decks/vt_pair.sp`) carries the flow's stall rule and retry list, and a step budget of twice the flow's six rounds of 500 points, one for each edge. `pair.test` pair-second-simulation runs it against the four separate transients at one corner of each sample pad: the tables agreed within 0.003% (sg13g2_IOPadOut4mA, ff, 3.6 V, 1.32 V, -40 C), 0.190% (sg13g2_IOPadTriOut16mA, ss, 3.0 V, 1.08 V, 125 C) and 0.021% (sg13g2_IOPadInOut30mA, sf, 3.6 V, 1.08 V, 125 C) of swing, and the last, the slowest settling measured, settled 6.88 ns after its rising crossing (the tcltest run of `.ci/run` at commit a7bb808). The training's transient corners run the same paired deck, and the unseen bench compares the predicted waveforms with four separate transients of its own.

The I-V tables of a prediction lie on a grid of their own, placed on the predicted state sums by the rule of the flow's grid (see I-V tables), and `sovita predict` prints its points and its worst own miss.

### Cost

`make bench` reports, per pad, the CPU seconds of training from an empty build folder, of one prediction and of the full sweeps (DC, four transients and AC) at each of the five unseen corners, and the corners after which the training is repaid: the training's CPU seconds over what one prediction saves against the full sweeps of a corner, rounded up. It also measures the other pads of each pad's output stage against its fit. The figures are in `reports/surrogate.md`. On the CI sample a prediction costs 44% to 54% of the full sweeps of its corner, and a training that serves one pad is repaid after 87 to 153 corners. A training that serves a whole stage of three pads is repaid about three times sooner.

## Running the flow

You write the file with `make ibis`, which calls `tclsh bin/sovita ibis -pads "$(PADS)" -jobs $(JOBS)`. `PADS` is all nine pads unless you set it, and `JOBS` is 2. To write one pad, call the command directly:

```
tclsh bin/sovita ibis -pads sg13g2_IOPadOut4mA
```

The command prints a line for each run as it finishes or is found in the cache. Without `-pads` it takes all nine pads.

| option | default | meaning |
|---|---|---|
| `-kit` | `sg13g2_io` | kit, as described in `kits/<kit>.tcl` (see Kits) |
| `-pads` | all nine pads | pads to write, as a list |
| `-build` | `build` | build folder, which holds the netlist copy, run folders, cache, lock and the default file |
| `-jobs` | 2 | ngspice runs at once, a whole number from 1 to 999 |
| `-launch` | none | command prefix put in front of every ngspice run (for example `nice -n 10`) |
| `-out` | `<build>/ibis/<kit>.ibs` | IBIS file to write |
| `-corners` | `signoff/<kit>.limits.toml` | corner table of the columns, in the same TOML form |
| `-columns` | `typ min max` | columns, which must be exactly typ, min and max |

A prefix given with `-launch` must run ngspice in the current folder and pass its output through, because each run is started in its own worker folder.

The other subcommands take these options. `tclsh bin/sovita help` prints them all on standard output.

| subcommand | option | default | meaning |
|---|---|---|---|
| `spice` | `-pad` | none, must be given | pad whose [Model] is written |
| | `-column` | `typ` | column, typ, min or max |
| | `-ibis` | `build/ibis/sg13g2_io.ibs` | IBIS file to read |
| | `-out` | standard output | file of the subcircuit |
| `surrogate` | `-pads`, `-build`, `-jobs`, `-launch` | as for `ibis` | pads to train, and where and how to run |
| `predict` | `-pad` | none, must be given | pad to predict |
| | `-process`, `-vddio`, `-vdd`, `-temp` | none, must be given | corner, in V and C, as plain decimal numbers |
| | `-build` | `build` | build folder whose `surrogate/<pad>.sur` is read |
| | `-jobs` | 1 | ngspice runs at once |
| | `-out` | `<build>/predict/<signal>_<process>_<vddio>_<vdd>_<temp>.ibs` | IBIS file to write |

The call checks its input before the first run, and stops with a message and a non-zero exit status when it finds:

- an unknown subcommand (exit status 2), an unknown option, or an option without a value
- an unknown pad, or a pad named twice in `-pads`
- a `-columns` value other than typ, min and max
- a `-jobs` value that is not a plain whole number from 1 to 999
- a `-launch` command that is not on the PATH, or no ngspice on the PATH
- an unknown kit, or a kit description that can't be read or lacks a key (the message names the file and the key)
- a missing kit (`PDK_ROOT` unset, or no `ihp-sg13g2` or `sky130A` under it)
- a corner table that can't be read, a corner name given twice, a field missing or unknown, a value that is not a plain decimal number (`1.2.3`, `0x10`), a process other than tt, ss, ff, sf and fs, VDDIO off the 10 mV lattice, or a VDDIO, VDD or temperature outside the range of the specification's own corners (3.0 V to 3.6 V, 1.08 V to 1.32 V, -40 C to 125 C); the message names the file, the corner and the field
- an IBIS file name that is not lower case with a base name of at most 40 characters and the extension `.ibs`, as the IBIS specification requires in its General Syntax Rules and Guidelines
- a build folder, output folder, report folder or folder of the subcircuits that can't be made or written

One call of `sovita ibis` or `sovita surrogate` at a time may work in a build folder. The call holds `<build>/sovita.lock` while it runs, and a second call in the same folder is refused with a message that names the running call's process, start time and command. Calls of `sovita predict` may share a build folder with each other, as the unseen bench's do. Each holds `<build>/sovita.predict.<pid>.lock`, and a prediction is refused while `sovita ibis` or `sovita surrogate` runs in the folder, as those are while a prediction runs. A lock left by a call that has ended is taken over. To run other calls at once, give them different `-build` folders.

Each call replaces the file with only the pads that it was given. A pad whose runs fail every retry, or whose tables can't be taken, is left out of the file and named on standard error and in the report, and the call still exits 0. The sign-off's presence figure of that pad (see Sign-off) then fails if the configuration expects the pad. If no pad can be modelled, the call writes the report, removes the file of an earlier call so that no bench can judge it, and exits 1.

## Kits

Everything that belongs to a kit is read from its description, `kits/<kit>.tcl`, a Tcl dict that `lib/kit.tcl` reads and checks when a call starts. `-kit` chooses it, and sg13g2_io is the default.

| key | contents |
|---|---|
| `pdk`, `spiceinit`, `models`, `netlist`, `liberty` | the kit's folder under `$PDK_ROOT` (also the value of `PDK` in every run), and the start-up file copied beside every deck, the model folder, the pad netlist and the Liberty folder under it |
| `limits` | the locked limits file whose corner table gives the columns |
| `libraries` | the model library lines of each process, tt, ss, ff, sf and fs |
| `supplies` | the supply lines of every deck, with `{vdd}` and `{vddio}` filled at the corner |
| `enable` | the levels of the deck's enable net `c2p_en` with the driver on and off |
| `pads` | each model: its subcircuit, kind (output, 3-state or io), rated drive, the deck net on each port in the netlist's order, and a transient window and rounds of its own where the kit's are too short |
| `sweep`, `grid`, `input`, `transient` | the DC sweep, the grid's ends, the fine input sweep, the window after each edge and the stall rule's rounds |
| `view` | the name of the kit's shipped Liberty view at a corner |
| `predriver`, `diodes`, `sweeps` | the predriver that the driver-off variant of an output pad leaves out, the diodes whose transit time is set to zero (`none` for a kit whose decks load its models unchanged), and the control lines that every DC deck runs ahead of its sweeps |

A port on a net whose name begins with `~` gets a net of that instance alone, so that the two copies of a pad in the paired transient never share an output or an analog pin. The description is checked before the first run: a missing key (`view` and `diodes` included), a process without library lines, a value that is no number, a pad of unknown kind, or an I/O pad with no port on `p2c` stops the call with the file and the key. Each number must also lie in its range, and the message names the file, the key and the value:

| key | rule |
|---|---|
| `sweep` | step exactly 10 mV, the lattice of the tables' grid; start and stop on that lattice, start below stop |
| `grid` | low and high on the lattice, low below high, both within the sweep |
| `sweep` and the corner table | at every corner the sweep reaches VDDIO less the grid's high end and VDDIO less its low end, the pad voltages of the [Pullup] and [POWER Clamp] rows |
| `input` | step above zero and dividing the span from start to stop into whole steps |
| `transient` | window, gap and tail above zero, gap and tail at least the window, rounds a whole number of at least 1, and the same for a pad's own window and rounds |
| `rated` | above zero, or `none` |
 The decks of sg13g2_io read from its description are those of the flow before it (`kits.test` kit-decks-unchanged holds their digest).

### sky130_fd_io

`kits/sky130_fd_io.tcl` describes sky130_fd_io__top_gpiov2 in strong push-pull mode (DM = 110) as two models, `sky130_fd_io__top_gpiov2_strong` with SLOW low and `sky130_fd_io__top_gpiov2_strong_slow` with SLOW high, both of Model_type I/O. OUT is the data input, OE_N the enable (low to drive, at VCCD to disable), and IN the input path. The other controls are held as the wrapped pad's Liberty views hold them: ENABLE_H, HLD_H_N, ENABLE_VDDA_H, ENABLE_VSWITCH_H and ENABLE_VDDIO high, and ENABLE_INP_H, INP_DIS, HLD_OVR, VTRIP_SEL, IB_MODE_SEL and the analog controls low. VDDA, VDDIO_Q and VSWITCH sit on the VDDIO net and VCCHIB on the VCCD net. The columns are those of `signoff/sky130_fd_io.limits.toml`, and the corner's vdd is VCCD.

The decks load `libs.tech/ngspice/sky130.lib.spice` at the process's section. The combined library under `libs.tech/combined`, which signoff's own sky130 header loads, can't run this pad: its ESD NMOS (`sky130_fd_pr__esd_nfet_g5v0d10v5`) has a single bin from W = 17.5 um, and the pad holds one at W = 5.4 um, L = 0.6 um, so ngspice stops with "could not find a valid modelname". The kit's per-process ESD files don't mend it. Included after the combined library they are ignored as redefinitions, and ngspice then reports the pad's empty `sky130_fd_io__condiode` as unknown. Included ahead of it they fail on parameters that only the older library defines. `kits.test` sky130-combined-esd-bin holds that failure, and sky130-library-gap holds the two libraries' 5 V NMOS, PMOS and ESD NMOS within 5% of each other (2.86% worst, the PMOS at tt, 3.3 V).

The kit's start-up file sets HSPICE compatibility, which the netlist and models need when they are read. In that mode ngspice 45 starts every point of a DC sweep afresh, so the DC decks of this kit clear it once the circuit is loaded. A sweep of 1081 points then took 80 to 86 CPU seconds instead of 650 to 810 (`reports/sky130-gpiov2.md`).

The strong driver reaches about 80% of its swing within 5 ns of the edge and then creeps to its DC level with a time constant of about 20 ns, because the gate of its pull-up is still pulled slowly 30 ns after the edge. With SLOW high the edge takes over 100 ns. The window after each edge is therefore 250 ns for this kit, against 10 ns for sg13g2_io.

The slow model's falling edge at min into 50 ohm to VDDIO still moved 36 mV in the last 20 ns of a 250 ns window, so its description gives it a transient of its own, a window of 500 ns and 120 rounds of the stall rule. A pad's own transient replaces the kit's for its single-edge runs and its behavioural decks.

The description is checked against the netlist when the netlist is copied, before the first run. Its port list must give one net for each port of the subcircuit, every net must be one that the decks drive (`0`, `vss`, `vdd`, `iovss`, `iovdd`, `c2p`, `c2p_en`), one they watch (`p2c`, `pad`) or a `~` net, and every port that the netlist's `*.PININFO` marks as an input must sit on a driven net, so that no control pin is left without a level.

`signoff/sky130_fd_io.toml` judges the file with the tables, playback and kit benches, each given `--kit sky130_fd_io`. The benches wire the gpiov2 by its port names with the same levels, and they load `libs.tech/ngspice/sky130.lib.spice` at the corner's process themselves, because signoff's header loads the combined library (`signoff/pending`, `sovita:tool/sky130-header`). The tables bench sweeps one instance of the pad in the LOW, HIGH and Z states in turn, because its deck of three instances took about 23 Newton iterations a point against 5 and did not converge at max at -3.99 V, where the ESD diodes carry amperes. The playback bench runs the transistor pad for 251 ns after the edge, and for 501 ns with the slow model. The kit bench reads the OUT to PAD arc of the wrapped pad's view whose `when` condition names the model's mode (OE_N low, DM = 110, SLOW low or high), compared as a set of pins, each asserted or negated, and it fails when no arc or more than one matches. The load index of that view's timing tables holds the PAD pin's own capacitance (the power tables' 0.01 pF is 1.12721 pF there at typ), so each load is placed less that capacitance. The kit ships views at typ and min only, so the kit rows name those two columns. `--workers 3` lets the playback and kit benches run three transistor decks side by side.

`make sky130` writes the models that are not left out in `build/sky130` and runs this configuration. Both are left out now (`SKY130_LEFT_OUT` in the Makefile), because they miss S11 into 10 pF and S18, with the figures on `signoff/pending` and in `reports/sky130-gpiov2.md`, so the target stops with that message. `make sky130 SKY130_LEFT_OUT=` writes and judges both. It is not part of `make test`, because one model's columns take about 5500 CPU seconds before any bench, more than the 3000 CPU seconds that the architecture gives the whole CI step of this kit (`signoff/pending`, `sovita:budget/sky130-ci`). The surrogate, unseen and paths benches of this kit are not built, and stand on `signoff/pending` with the kit's other pads. `make test` runs `tests/sky130.test`: the strong model's [Pulldown] at 1.06 V at typ against one operating point of the transistor pad (LOW less Z current, within 0.1%), the same with DM[0] inverted, which must move it by more than the tables' tolerance, and the rising 50% delay into 50 ohm to ground with SLOW high against SLOW low at each column.

## Report

The report is `build/reports/sovita.txt` for the default file `build/ibis/sg13g2_io.ibs`. For any other `-out` file it is written beside the file, as `<name>.txt`, so that such a call leaves the flow's own report, file and subcircuits as they were. It contains:

- the versions of the kit, ngspice and sovita
- the number of runs, how many were started, found in the cache and failed for good
- every run that passed on a retry entry or on a second run of the same deck, with the reason each earlier attempt failed, and every cache entry that was removed and run again
- the pads left out, with their reasons
- the CPU seconds of each stage (netlist, pool, extract, checks, writer, behave)
- the writer's checks: every corrected state sum with its size, every warning, the worst load-line end point of each pad and the drive finding
- C_comp of the netlist beside the pad capacitance of the kit's Liberty view, as a finding
- the input thresholds of the I/O pads
- the cache folder of each run

The C_comp finding compares every column with the Liberty view of the same corner (`sg13g2_io_typ_1p2V_3p3V_25C.lib`, `sg13g2_io_slow_1p08V_3p0V_125C.lib`, `sg13g2_io_fast_1p32V_3p6V_m40C.lib`). The kit's pad netlists hold no wiring and no bond pad, so the netlist's C_comp lacks their capacitance and lies below the Liberty figure. In the run of `reports/first-cells.md`, sg13g2_IOPadTriOut16mA gave 0.1547 pF at typ against 0.2411 pF in the Liberty view. The Liberty views of the output pads give no capacitance on their pad pin, so the report says so in their rows. With a `-corners` table whose corner is not one of the kit's three (a skewed process, or other values), the kit has no Liberty view there, and the row says so instead of naming a file.

## Run cache

Every ngspice run goes through one job pool and a cache under `<build>/cache/`. The key of a run is the SHA-256 of its deck text together with the digests of every file that the deck includes (followed through their own includes), the digests of the OSDI files that the kit's `.spiceinit` loads, the `.spiceinit` text, `PDK`, `PDK_ROOT` and the ngspice version. The options line of a retry is part of the deck text, so each attempt has its own key. The path of the build folder is left out of the key, because the files that a deck includes from there (the netlist copy and the diode copy) are keyed by their digests, so a copy of the build folder at another path finds the same entries. An entry filed before this rule (commit 6a89bbe and earlier) holds a key of another form and is run again once.

A run writes into its worker folder `build/run/<pid>-<worker>/`, which holds the kit's `.spiceinit`, and is checked there. It must exit with status 0, print no ngspice error line, and leave every raw file whole, with every DC and AC point and with the transient at its end time. Only then is the folder moved into `build/cache/<hash>/` with one rename. A failure is never cached. When a call reads an entry, it checks the entry again against its key, deck and results, and an entry that fails is removed and run again. A repeated call with nothing changed finds every run in the cache and starts no run. Where another call filed the same key in the meantime, its entry is used and the new run is dropped. When a call starts its runs, it removes the run folders of calls that have ended. The cache is never pruned, and `make clean` removes the whole build folder.

The pool sets `PDK=ihp-sg13g2` for every run that it starts, whatever your shell sets.

## Retries

A run that does not converge is run again with the next entry of a fixed list of ngspice options. A run counts as not converged when its log holds a convergence message of ngspice (time step too small, singular matrix, gmin or source stepping failed, iteration limit) or one of the decks' own `sovita:` bound messages (a stalled transient, a spent step budget, a DC sweep or AC run short of its points).

| attempt | options |
|---|---|
| 1 | ngspice defaults |
| 2 | `method=gear` |
| 3 | `method=gear itl1=500 itl2=200 itl4=50 gminsteps=20 srcsteps=20` |

A run that passed on a retry shows in the report as `<run> passed on attempt 2 with .options method=gear`, followed by the reason that each earlier attempt failed. A run that fails all three leaves its pad out of the file, and no default value is put in its place.

A run that failed in any other way, because ngspice was killed by a signal (SIGINT, or a launcher's status of 128 plus the signal) or stopped without a convergence message, is run once more with the same deck and never with the next entry, because another method would change its result. If that second run fails too, the run fails for good and its pad is left out. The report shows such a run as `<run> passed on a second run of the same deck`.

## Running a kept deck by hand

The report names the cache folder of each run. The folder contains `deck.sp` and the kit's `.spiceinit`, next to `ngspice.log` and the raw files. To run a deck again, copy its folder and run ngspice in the copy:

```
cp -r build/cache/<hash> /tmp/rerun
cd /tmp/rerun
PDK=ihp-sg13g2 ngspice -b deck.sp
```

You must set `PDK`, because this machine sets `PDK=sky130A` by default, and with `PDK` unset the `.spiceinit` fails with `PDK: no such variable`. Don't run or edit a deck inside the cache folder itself. An edited deck no longer matches its key, so the next call removes the entry and runs it again, and a raw file that a run rewrites there is taken by the next call as the result.

## Sign-off

`signoff` is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. `make test` runs the tcltest suite (`tests/all.tcl`) and the bench tests, writes the file of the CI sample afresh in `build/ci`, and then runs `signoff run signoff/sg13g2_io.toml`. Everything that `make test` writes goes into `build/ci`, `build/venv` and the sign-off's own `build/signoff`, and `tests/untouched.tcl` fails the target when any other file under `build` has changed, so your own file and trained surrogate are left as they were. The benches run in a Python environment under `build/venv`, made with `/usr/bin/python3` (3.13) from `benches/requirements.txt`, so the first run needs python3-venv and network access to the Python package registry.

The tables and playback benches judge the file at the typ, min and max corners, and the unseen bench (`benches/unseen.py`) judges the surrogate at the five unseen corners of the limits file. Every bench prints a presence figure, `present`, for each expected pad at each corner: 1 when the file (or, for the unseen bench, `sovita predict`) gives the pad's model there and 0 when it does not, and its row requires 1, so a pad that drops out fails. The tables bench reads it through ecdtools and compares the state sums of its I-V tables with direct sweeps of the kit's pad. It also prints the worst load-line end point of each pad, in % of the table's swing, against the intersection of the state sums in its own code, and its row `tables_endpoint` holds it to 2%. Where a sum meets the load line more than once, the crossing farthest from the end point is judged. The playback bench plays Sovita's behavioural model and pybis2spice's model of each pad against the kit's transistor pad into 50 ohm to ground, 50 ohm to VDDIO and 10 pF, both edges, and its rows hold the largest difference to 5% of the transistor pad's swing. The repairs that pybis2spice's model needs to run in ngspice 45 are printed in the bench's log and listed in `reports/playback.md`. When the file's [Pin] rows carry R_pin, L_pin and C_pin, the playback bench runs a package set as well: the kit's transistor pad behind each pin's own network against Sovita's model of the pin and pybis2spice's model, measured at the pin into the same loads and edges, with the rows `playback_pin_sovita` and `playback_pin_pybis` (5% of swing) and `playback_pin_holds_pad`. pybis2spice 1.3.0rc13 plays every pin with the component's [Package] at the column's index, never with the pin's own values, so the bench sets its package to the pin's values, and for the die sets to zero, as listed repairs printed on every run. The model of a 4 mA pad behind the larger packages of the release pin list fails `playback_pin_sovita` and `playback_pin_pybis` into 50 ohm at typ and max (pin 7, sg13g2_IOPadInOut4mA behind 6.5 nH), because its die voltage then leaves the levels at which the two fixtures held it, so the sign-off of `make release` fails on those rows (`signoff/pending`, `sovita:release/package-pin7`). The CI pin list puts its 4 mA pad behind 2.2 nH only. The unseen bench calls `sovita predict` for every expected pad at each unseen corner, compares the predicted state sums with direct sweeps of the kit's pad at every pad voltage where all four predicted tables hold a row (-3.6 V to VDDIO + 3.6 V), and the V-t tables with direct transients, and prints a histogram of the errors of that corner. `make test` trains the surrogate for the sample pads in `build/ci` and runs `tests/trained.tcl` before `signoff run`. The benches judge the folder that the `build` entry of `[vars]` names, `build/ci` unless you give another with `-D build=...`.

Six planted faults, each a patch in `tests/faults/` whose first lines say that it is a deliberate test bug, must each turn a passing item into a failing one. `signoff run` applies each to a copy of the project, writes the typ, min and max columns of the sample pads there with `sovita ibis` (no surrogate), and runs the tables row alone. The faults are the pullup and pulldown exchanged in the writer, the clamps left unsubtracted in the extraction, currents written in mA, the output NMOS of `sg13g2_Clamp_N*N*D` at twice its length in the netlist copy, and [Pullup] written against the pad voltage in the writer and read back the same way by `lib/ibis.tcl`. The sixth makes each table monotonic on its own, and its own test, `tests/clamp_region.tcl`, fails on the HIGH sum of `tests/cases/pullup_in_clamp_region`, where the pullup falls inside the power clamp's region. The cache key leaves out the path of the build folder, so the copy finds the runs of the CI build and only the netlist fault runs ngspice again.

Two more benches time the behavioural model as a board integrator uses it, at typ, min and max. The kit bench (`benches/kit.py`) reads the kit's shipped Liberty view of the corner (`sg13g2_io_typ_1p2V_3p3V_25C.lib`, `sg13g2_io_slow_1p08V_3p0V_125C.lib`, `sg13g2_io_fast_1p32V_3p6V_m40C.lib`), takes the `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` tables of the arc from `c2p` to `pad`, and interpolates them at the 10% to 90% time of the bench's stimulus (80 ps). It plays the model into every load of the tables' load index and measures with the view's own thresholds. Its row `kit_median` holds the median error of each pad and column over the four tables and six loads to 25%, because the kit's pad netlists are plain schematics, and the architecture measured the kit's views slower than the transistor pad at every point of the nine pads at three columns (median 6.2%). The kit's transistor pad is run into the same loads and printed beside the model as a finding. The paths bench (`benches/paths.py`) drives a lossless, unterminated 50 ohm line of 0.25 ns from the pad into the kit's `sg13g2_IOPadIn` at transistor level and times the path from `c2p` to the receiver's `p2c`, both edges, once with the model and once with the transistor pad as the driver. Its row `paths_delay` holds the model's error to 10% of the transistor path's delay. The line carries `abs=1e7`, because at ngspice's default a settled pad's solver noise sets a breakpoint at every point one line delay later and the run's points double every line delay.

`signoff/pending` lists the open items, and a run that fails only on those ends SIGNOFF OPEN. `signoff run` compares `signoff/sg13g2_io.limits.toml` with its master in the project's shared folder, so your clone needs `../shared` beside it. Without it, `signoff run` prints `N/A lock`.

CI runs `.ci/run`, which installs the packages, prints the open items, fails when an accuracy row stands on the pending list, and calls `make test`. The CI sample is sg13g2_IOPadOut4mA, sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA, the `pads` entry of `[vars]` in `signoff/sg13g2_io.toml`. `make release` writes and trains all nine pads in `build` and judges them as a variant of the same configuration:

```
signoff run signoff/sg13g2_io.toml -D pads="sg13g2_IOPadOut4mA ... sg13g2_IOPadInOut30mA" -D build=build
```


## Run times

A call on several pads and `signoff run` take minutes, so run them in the background.

| run | figure |
|---|---|
| `tclsh bin/sovita ibis -pads sg13g2_IOPadOut4mA -jobs 4`, this machine (8 cores), commit d5a12d4 | 18 runs, 21.7 CPU seconds in the pool, 7.6 s wall |
| the same call repeated | no run started, 1.0 s wall |
| `make ibis` of sg13g2_IOPadOut16mA and sg13g2_IOPadTriOut16mA, 2 workers, commit 984e615 (`reports/first-cells.md`) | 36 runs, 43.1 CPU seconds in the pool |
| `make ibis` of all nine pads from an empty build folder, 2 workers, commit f848982 (`reports/pool-and-cache.md`) | 162 runs, 333.7 CPU seconds, 169.6 s wall |
| the same call repeated | no run started, 4.4 s wall |
| the same cold call with 1 worker | 328.8 CPU seconds, 329.5 s wall |
| `make test` in `.ci/run` on a clean clone of main, commit f931bea | 318 s wall |
| `.ci/run` on a clean clone of main, commit 984e615 (`reports/first-cells.md`) | 190 s wall, of which `make test` 187 s |
| `.ci/run` on a clean clone of main, commit f931bea | 323 s wall |
| the playback bench of the CI sample in that run, typ, min and max | 85 CPU seconds |
| `make test` in `.ci/run` on a clean clone of main, commit eb64445 | 582 s wall |
| `sovita surrogate` of the CI sample in that run, 2 workers | 488 runs started, 739.4 CPU seconds |
| the unseen bench of the CI sample in that run, five corners | 104.9 CPU seconds |
| `make release JOBS=6`, commit 792bd55, `sovita surrogate` of all nine pads | 976 runs started, 1723.9 CPU seconds |
| `.ci/run` on a clean clone of main, commit 192b5a1 (8 cores) | 28 min 34 s wall, `make test` 1706 s |
| `sovita surrogate` of the CI sample in that run, 2 workers | 488 runs started, 2136.5 CPU seconds, with ngspice slower on the machine that day (`signoff/pending`, `sovita:budget/ci-cpu`) |
| the unseen bench and the playback bench of the CI sample in that run | 313.3 and 105.7 CPU seconds |
| `sovita surrogate -pads sg13g2_IOPadOut4mA -jobs 2` from an empty build folder, this machine loaded by the tcltest suite, commit 0b4a282 with the changes of e768d33 | 178 runs started, 412.0 CPU seconds, 229 s wall |
| `tclsh bin/sovita ibis -kit sky130_fd_io -jobs 6`, commit b297911 (`reports/sky130-gpiov2.md`) | 30 runs started, 9096.9 CPU seconds, 28 min wall |
| `signoff run signoff/sky130_fd_io.toml` of both gpiov2 models, commit ae9d34c | 29296 CPU seconds, 66 min 44 s wall on 8 cores |

## Known limits

- The kit's pad netlists are plain schematics without wiring or bond pad, so C_comp and the edges are those of the schematic.
- Without a pin list, [Package] is written as zero, because the models are of the bare die.
- The drive finding shows every pad below its rated drive at 0.4 V (about 42% of it at typ in the CI sample). The name's drive is the kit's, and the tables are those of the kit's netlist.
- A behavioural model plays one edge a run, chosen by its `rise` parameter, and has no enable input.
- The surrogate's delay and edge-time trends miss S10, so a prediction's V-t tables come from runs at its corner.
- The two V-t tables an edge into 50 ohm do not describe the sky130_fd_io gpiov2's edge into 10 pF: its strong model misses by 5.1% to 6.1% of the swing falling at typ and max, and its slow model by 12% to 22%.
- The kit's Liberty views of the wrapped gpiov2 lie 32% (strong) and 39% to 41% (slow) by the median from the kit's own transistor netlist, more than the 25% of S18.
