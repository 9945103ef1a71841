# Design notes

These notes describe how the characteriser is built today, as a guide to the code. The parts of the plan that are not built yet are listed in `signoff/pending`.

## Runs

`characterise.run` plans every cell, flavour and corner of a configuration, writes the netlists, and hands the decks to `spice.run_jobs` in batches: the DC logic decks first, because the arcs come out of the logic, then the arc decks of each refinement round, then the capacitance decks and the receiver decks. Each batch runs on a pool of worker threads that drive one ngspice process each (`set num_threads=1`).

A job is one deck. Its points are written into one `.control` block, where each point sets its parameters with `alterparam`, calls `reset`, runs its analysis and writes one plot to the binary raw file. The circuit part of each deck comes from a template in `baselinedrift/decks/`.

| job | template | points |
|---|---|---|
| logic | `logic.sp` | one transient per input vector, from zero initial conditions (`uic`), read when settled |
| arc-grid | `arc.sp` | one sensitising state at every slew and load of the cell's grid, one point with a rising and one with a falling input |
| arc-check | `arc.sp` | one state at the geometric centre of every grid cell, one point per input edge |
| capacitance | `arc.sp` | one state at a 1 ps input slew and the smallest load of the grid, one point per input edge |
| receiver | `arc.sp` | one state at every slew of the cell's shipped grid and the smallest load of the grid, one point per input edge (`receiver.py`) |
| fanout | `pincap.sp` | INVx1 driving INVx1, which drives a third, at one input slew per edge, one point per input edge (`pincap.py`) |
| pincap | `pincap.sp` | one pin, state and edge: the INVx1 driver on the pin beside nine driver-and-capacitor copies, one point (`pincap.py`) |
| chain | `chain.sp` | 2 + 7 + 2 stages of INVx1, NAND2xp5 through B or NOR3x1 through A, side inputs tied, driven by one rising and one falling edge (`chain.py`) |
| playback | `playback.sp` | one timing group and output edge at its off-grid points: the real driver, the played waveform, the driver into the receiver model and the driver into the NLDM pin capacitance side by side (`playback.py`) |

The arc decks hold one state each, so that the work spreads over the workers and an interrupted run loses only the states that were running. A point that an earlier deck has already simulated is not run again.

Two things here differ from a textbook flow because ngspice 45 with BSIM-CMG needs them. The logic decks do not use a DC operating point, because the one of MAJx2_ASAP7_75t_R fails to converge after a `reset` (gmin and source stepping fail, and the transient fallback runs for minutes). A transient from zero that must be flat over its last fifth gives the same truth table in about a second. The arc decks keep their operating point, which is the right starting state for a delay, but carry `.option rshunt=1e12`, so that the floating nodes of a stack that is off have a DC path. The shunt draws 0.7 pA at the supply. Every deck also sets `.option klu`, because after a `reset` ngspice 45 otherwise falls back to its SPARSE solver, which in a probe deck of five MAJx2 points was four to five times slower for delays equal to 0.1 fs.

A point whose operating point fails (`Transient op failed`) is run once more with a wider window and `option rshunt=1e10` after its own `reset`, so that the option holds for that point alone and every other point keeps the decks' shunt of 1e12 ohm. The playback decks of OAI31xp33_ASAP7_75t_R at ff_a10y, which hold two copies of the cell, failed dynamic and true gmin stepping and source stepping (`singular matrix` at the gate node `n_m6_g` of the cell's netlist), with the default gmin and with gmin at 1e-15 S. With the shunt at 1e10 ohm every one of them converges. In a deck of the same cell that converges either way (pin A3 rising, at its three points), the cell's output crossed 0.05 to 0.07 ps later with the smaller shunt, and the played receiver's output moved by under 0.01 ps, so a retried playback point is biased by about 0.07 ps against a bound of at least 2 ps. A point that fails again with the option fails its deck.

Each arc point returns the results of its output edge under the Liberty table names (`cell_rise` and `rise_transition`, or `cell_fall` and `fall_transition`), with the crossing times of the swing fractions as `ecsm_waveform_rise` or `ecsm_waveform_fall`, and `characterise` joins the two points of a slew and load. A capacitance point returns the figures of its input edge: `rise_capacitance` or `fall_capacitance`, and the whole-edge charge as `rise_capacitance_whole_edge` or `fall_capacitance_whole_edge`, which is only reported. The runner is `spice.py`. The binary raw reader is `rawfile.py` and the run cache `cache.py`.

The results are cached by a key of the deck text, the included files, the ngspice version and the measurement definition, so a rerun that changes none of them reads the cache. The measurement definition holds the thresholds, the settle tolerance, the window steps, the fractions and the source of `measure.py`, `arcs.py` and `logic.py`; that of the capacitance decks also holds the source of `capacitance.py`, and that of the receiver decks the source of `capacitance.py` and `receiver.py`, so a change to a charge window reruns only the decks that read it. The run's timing file, `build/run-<corners>.json`, gives the CPU time of the arc and capacitance decks and that of the receiver decks apart.

## One transient point

Every input pin has a PWL source with two parameters, `base` and `toggle`. The source sits at `base` and makes one edge at `t1` in the sense of `toggle`: the pin under test starts at the rail its edge leaves (base 0 and toggle 1 for a rising input, base 1 and toggle -1 for a falling one), and the side pins sit at their sensitising levels with toggle 0. The edge is the shipped `normalized_driver_waveform`, which on this kit is one shape scaled by the slew. `arcs.shape` checks that and refuses a table whose rows are not scaled copies of each other, because only then can an off-grid slew be driven exactly.

Each input edge is its own transient, started from the DC operating point of its state (no `uic`), so every slew and load of a state costs two points. We first ran both edges in one transient, the falling input about one window after the rising one. The internal nodes of a series stack then still carry the charge of the first edge, because they settle only by leakage over about 100 ns, and the second edge came out fast. For NOR3x1_ASAP7_75t_R pin C, output rising, at ss_a10y (7.07 ps, 1.018 fF) the shared transient gave 22.64 ps and the operating point 24.65 ps, and the delay grew with the gap (22.15 ps at 60 ps, 23.49 at 500 ps, 24.43 at 10 ns). A Liberty table stands for a cell whose inputs have been still for long, so every edge starts from rest, as the capacitance decks already did. Only the edge that used to come second moved, which is the rising output of an inverting cell and the falling output of MAJx2 and BUFx8. Over the whole fresh library the largest change was NOR3x1_ASAP7_75t_R pin C, output rising, with +2.60 ps at tt (160 ps, 0.72 fF) and +10.1% at ff (80 ps, 0.72 fF), and the falling outputs of the inverting cells did not move (`reports/arcs.md`, from `make library` at ce3cc78 against the same library at 5799728).

The window of one edge is the input ramp (1.33125 times the slew) plus twice the delay and transition expected from the shipped reference arc. The edge starts at a tenth of the window and the run stops one window later, with a largest step of the window over 500. An output that is not at its starting rail when the edge starts fails the point. One that is not within 1% of its other rail at the end raises `Unsettled`, and the runner reruns that edge with its window doubled, at most three times.

A point whose transient aborts with "Timestep too small" is also run again with its window doubled, within the same three retries, because where the step collapses depends on the step grid. Any other error line in the log fails the point. In the whole fresh library this happened once, to an AOI222xp33_R check point at ss (slew 14.1 ps, load 4.07 fF), and a probe run of that point alone at two and at four times its window gave delays 0.014 ps apart.

Delay runs from the input's 50% crossing to the output's 50% crossing, searched from the time the input leaves its rail so that negative delays are found. Transition is the 10% to 90% time divided by the slew derate. All of these come from the shipped header of the same flavour and corner. Between the start of an edge and the time its output has settled, the output must cross each level that delay and transition are measured at (50%, 10% and 90% here) exactly once. A glitch ahead of the edge or a bounce after it fails the point as non-monotonic, because the first crossing of each level would otherwise give a delay and a transition that belong to no real edge.

## Tables

Each state gives four tables (`cell_rise`, `rise_transition`, `cell_fall`, `fall_transition`) on the cell's own shipped grid. A pin with one sensitising state gets only a default arc. A pin with several gets one arc with `when` per state and a default arc whose every table is the pointwise maximum over the states. That is `non_unate` where the states disagree in sense (XOR2xp5).

Every table is then interpolated as OpenSTA does (bilinear, extrapolating from the end intervals) at its 36 check points and compared with the direct simulation there. A default arc is compared with the largest simulated value over its states. The bound is 5% or 2 ps, whichever is larger. It is kept with the bounds of our other checks in `baselinedrift/limits.py`, and a configuration may tighten it with `measure.check_percent` and `measure.check_floor_ps` but is refused, naming the key, where it would loosen it. A cell with any table outside it is not written, and `baselinedrift.cli check-points` fails unless it stands on `signoff/pending` under sign-off's key `baselinedrift:liberty:CELL/CORNER/present`. The merged library of a flavour and corner holds the configured cells that passed, and nothing else from the build folder, so a cell dropped from the configuration drops out of the library too.

Where a check point misses, the grid is refined. The check point's slew and load, which are the geometric midpoints of its intervals, join the grid as a new row and a new column, so the point becomes a grid node. Every grid cell with a new interval gets a check point at its geometric centre, as in the first round, the new rows and columns are simulated for every state, and all tables are rebuilt on the new grid. Every earlier check point that is not a grid node is judged again with the new ones, so a miss can never be swapped for a point that passes. This repeats at most twice. All tables of a cell share its grid.

The NLDM pin capacitance is the capacitor that gives the same arrival at the receiving cell's output as the pin does at fan-out one (`pincap.py`). A receiver's Miller charge flows after its input has passed 50%, once its own output moves, and it slows the upper half of its driver's edge, so the next stage sees a longer transition than any table gives at the charge drawn on a fast edge. We therefore match what a timed path sees. An INVx1 of the same flavour and corner drives the pin from the shipped driver waveform, at the transition INVx1 produces at fan-out one. That transition is found first, per corner and flavour, with INVx1 driving INVx1 (which drives a third), each edge's output transition fed back as the same edge's next input until both agree within 0.1 ps (`fanout` jobs, four to five rounds from 20 ps). The cell sits in one sensitising state and drives one copy of the same pin in the same state. In the same transient, nine more INVx1 copies drive plain capacitors, and a unit-gain VCVS copies each capacitor's node onto a copy of the cell with its own load copy, so that each cell copy switches on the capacitor's waveform while its input charge is the capacitor's. The arrival runs from the INVx1 input's 50% crossing to the cell output's 50% crossing, and the capacitor whose arrival equals the pin's own is interpolated linearly between the two that bracket it.

The nine capacitors run from half to twice the pin's charge between the slew thresholds at a 1 ps input (`capacitance.between_thresholds`, the value written before), evenly in ratio. A pin whose arrival lies outside that range fails with its name. The interpolation's own error is taken as the largest difference from a parabola through the bracket and either neighbour, and where it exceeds 0.1% a second sweep runs across the bracket, at most three sweeps in all. On the CI sample (the run at 5c243d7) the largest such error was 0.069% and no pin needed a second sweep. The time step is the arc decks' (a five-hundredth of the window): at ss R the matches of INVx1 A, NAND2xp5 B and NOR3x1 A at 500, 2,000 and 8,000 steps per window agreed within 0.06%. Each pin is written with the largest matched capacitor over its states, rise and fall apart, and `capacitance` is the larger.

At ss R the matched values are INVx1 pin A 0.451 and 0.442 fF (rise and fall, against 0.403 and 0.401 fF at 1 ps), NAND2xp5 pin B 0.341 and 0.362 (0.287 and 0.310) and NOR3x1 pin A 0.966 and 0.775 (0.745 and 0.649), the figures of design review R41 to the third digit. The driver's fan-out-one transitions were 13.34 ps rising and 9.27 ps falling there. Over the CI sample the matched value lies 3.9% (NAND2xp5 pin A rising at ff) to 29.7% (NOR3x1 pin A rising at ss) above the 1 ps charge. The 1 ps charge is still measured, because it centres the sweep, and it is reported beside the matched value (`capacitance_1ps` in the check results). The whole-edge charge, which sign-off's rough comparison takes, is measured in the same decks and only reported.

The 1 ps decks are arc decks read for the source current, so each input edge has its own point from the operating point of its state. In a run with both edges the internal nodes of a stack were still drifting when the second edge came: NOR3x1_ASAP7_75t_R pin C at tt with a 5 ps input falls at 0.987 fF 61 ps after its rise, 0.999 fF after 243 ps and 1.028 fF from the operating point. The charge between the thresholds grows with the slew (INVx1_ASAP7_75t_R at tt: 0.44 fF at 1 ps, 0.46 at 5, 0.50 at 10, 0.57 at 20, 0.65 at 40), and no fixed slew served every corner: at 5 ps OpenSTA timed the INVx1_ASAP7_75t_SL chain at ff 11% slow, and at 1 ps the chains through the pins next to the output ran up to 9.8% fast.

On the whole library (`make library CORNER=<corner>` at af1cfcf, `reports/capacitance.md`) no sweep missed its range, 2 of the 4,374 sweeps needed a second sweep, and the largest interpolation error of a match was 0.0997%. The matched value lies below the 1 ps charge on a few pins far from the output (OAI31xp33_ASAP7_75t_SL pin A3 falling at ff, 0.952 of it), where the cell's own output has not started to move when its input has crossed, and above it by up to 30% on the pins next to the output. The 81 chains ran from -1.90% to +6.39%, where on the library of 23a110f with the 1 ps charge they ran from -9.83% (NOR3x1_ASAP7_75t_R through A at ss) to +4.42%. The slowest is the INVx1_ASAP7_75t_SL chain at ff, whose stages take about 3.3 ps, so the tables' own error, which the 2 ps floor allows, shows in it (design review R41). The decks cost 3.9 CPU h for the full library against 2.4 CPU h in the design's budget (`reports/performance.md`).

`chain.py` checks what the pin capacitance does to a path. OpenSTA times seven stages of one cell through one pin on the written library (`decks/chain.tcl`, whose fields are written `@{name}` because Tcl uses `$`), with the input transition set to the output's, edge by edge, until they agree within 0.1 ps in at most five rounds. ngspice simulates the same seven stages from the cell netlist, behind two stages that shape the input edge and ahead of two that load the last one. The side inputs are Verilog constants in OpenSTA and rail connections in ngspice, and the tied state must make the pin negative unate in the written function. CI times INVx1 through A, NAND2xp5 through B with A high, and NOR3x1 through A with B and C low. The INVx1 chain sits on the condition that defines INVx1's own value, so the other two are the independent checks (design review R42). Each launching edge's chain delay must agree within 10%.

## ECSM files

The ECSM file of a cell holds the NLDM cell and, in each `rise_transition` and `fall_transition` group, an `ecsm_waveform_set (ecsm_template_13)` whose `index_1` lists the 13 fractions and whose values hold one row of crossing times per grid point, slew outer and load inner, in ps from the input's 50% crossing. The Liberty writer writes it from the same model as the NLDM file, and the header gains a one-variable `lu_table_template (ecsm_template_13)` of `normalized_voltage`. A default arc takes at each grid point the waveform of the state with the largest delay of that output edge there, which is the state its pointwise-maximum table took (`ecsm.arc_waveforms`). The times must rise with the fraction. The writer checks that on the numbers as they are written, with seven digits, and the reader checks it again together with the count of fractions that the template name gives, their order, and one row for each point of the table.

Each time is taken on the output's final transition, the one that crosses half the swing first after the input leaves its rail. A fraction below one half takes its last crossing in the edge's direction before that 50% crossing, a fraction above one half its first crossing after it (`measure.fraction_times`). At the smallest slews the XOR2xp5 output first moves a few percent with its input, is then kicked past its other rail and only then switches, so the first crossing of the 2% level came up to 14 ps ahead of the 5% time and timed the kick, not the transition. The times of a waveform still rise with the fraction, because after the last crossing of a low level the output stays above it until it reaches half the swing. The 10%, 50% and 90% levels must still be crossed exactly once, as for the delay and transition.

Each input pin of the ECSM file also carries ECSM's receiver model, which a reader uses in place of the pin capacitance: two `ecsm_capacitance (rise)` and two `ecsm_capacitance (fall)` groups at pin level, each with its `threshold_pct`, the input transitions in `index_1` and one capacitance per transition in `values`. The first part (`threshold_pct : 50`) is the charge the input source delivers from the start of the edge, where the input leaves its rail, to its 50% crossing, over that voltage change. The second (`threshold_pct : 90`) is the charge from the 50% crossing to the crossing that completes 90% of the swing (90% of vdd on a rising input, 10% on a falling one), over that voltage change (`receiver.parts`). The receiver decks are arc decks read for the source current, one per sensitising state, at every slew of the cell's shipped grid with the output at the smallest load of its grid, each edge from the operating point of its state, and each value is the largest over the pin's states at each slew (`characterise.receiver_models`). The tables' refinement does not reach them. The model has a slew index of its own, one per cell, which starts on the shipped slews and is checked at the geometric centre of every interval (`characterise.run_receiver`, `characterise.receiver_checks`). Where linear interpolation of any pin, edge or part misses the direct simulation there by more than 0.5%, that slew joins the index and the centres of the new intervals are checked in the next round, at most four rounds, and every earlier check slew that is not a node is judged again. The bound of the model is 1% (`limits.RECEIVER_PERCENT`), and the index is refined to half of it because a second simulation, which integrates on its own time steps, differed from ours by up to 0.4% at the grid slews of the CI sample. `check-points` fails a cell whose model misses 1% at a check slew. On the shipped slews alone the second part read linearly at the centre of 20 to 40 ps missed by up to 8.5% (XOR2xp5_ASAP7_75t_R pin B rising at ff), because it bends where the receiver's own output starts to move inside the input edge, and more where the largest state changes inside an interval. In the CI sample built at 017bfa3 the indices hold 12 to 21 slews after two to four rounds, and the worst check slew is 0.59% off. The split at 50% is there because a receiver's output moves only after its input has passed its own threshold, so on a slow edge its Miller charge falls into the second part: INVx1_ASAP7_75t_R at tt, rising, draws 0.430 and 0.492 fF at 5 ps and 0.468 and 0.833 fF at 80 ps, where its NLDM pin capacitance is 0.437 fF (the CI sample built at 017bfa3). A header with receiver models declares the groups as ECSM libraries do (`define_group (ecsm_capacitance, pin)` and `define` lines for `threshold_pct`, `index_1` and `values`). OpenSTA 3.1.0 and Yosys read such a library without a warning and ignore the groups, so the NLDM library, which flows use, keeps its own pin capacitance and does not change.

`make` merges the ECSM files of the cells that passed into one library per flavour and corner after playback, leaving out the waveform sets of each group and edge that missed or that a `baselinedrift-own:left-out:playback:` row of `signoff/pending` names (`ecsm.leave_out`). The group keeps its NLDM tables.

## Playback

For each timing group and output edge, `playback.py` takes three off-grid points, each the geometric centre of its grid cell in both axes: the first slew and the first load interval, the grid cell below the middle node, and the last grid cell. The first load interval is always played, because it holds one receiver pin, as on the adder's outputs. Where its centre lies at or below the receiver's first ECSM value there (0.509 fF for the cells whose loads start at 0.36 fF), the point moves to the geometric centre of the part of the interval above that value, found again from the first value at the moved load until it moves by less than 0.1% (`playback.playable_load`). It interpolates the 13 times with `tables.interpolate`, one fraction at a time. The waveform runs on at the slope of its first and last segment to the rails and stays flat beyond them. It drives an INVx1 receiver as a PWL source whose time zero is the driver input's 50% crossing. Beside it, in the same deck, the real driver is driven by the shipped driver waveform at the point's slew in the state that sets the arc's delay there (for a default arc, the state whose own table is largest at the point), and drives the same receiver with a capacitor that makes up the load. The receiver's output carries the smallest load of its grid, the load its receiver model was measured at. The plan has two ngspice runs per point. We simulate the circuits in one transient instead, because they share nothing but the ideal supply, which gives them the same time steps. The run fails when the driver input does not cross its threshold at time zero within 0.01 ps.

The waveform played is the one an ECSM reader builds for that receiver (`playback.reader_loads` and `playback.join`). The make-up capacitor is the point's load less the receiver's first value, so the fractions up to the receiver's delay threshold (50%) are interpolated at the point's load itself. The fractions above it are interpolated at the make-up capacitor plus the receiver's second value, and shifted in time to meet the lower part at 50%, as OpenSTA's CCS delay calculator joins its regions. Each value is read from the receiver model at the transition that the driver's own transition table gives at that load, so the upper load is found again from its own transition until it moves by less than 0.1%, in at most 20 rounds. The receiver model is read from our own INVx1 ECSM file, and a missing or garbled `ecsm_capacitance` fails playback with the pin's name.

Both the receiver delay (its input's 50% to its output's 50%) and the receiver output arrival (time zero to the receiver output's 50%) must agree within 5% or 2 ps, whichever is larger, the bound of `limits.py`.

The same transient holds two more circuits, each a further instance of the driver whose output an ideal voltage-controlled source (`ECOPY`, `ENLDM`) copies onto a further receiver with the same output load. The copy lets each run drive a receiver without loading the driver with it. The capacitor run drives the make-up capacitor and the receiver model itself: two capacitors of the first and the second value, each from the driver's node to a copy of that node clamped at the receiver's delay threshold (`max` or `min` of the node and the threshold in a B source), so that each draws current only on its own side of the threshold. Each error then splits into two parts that add up to it exactly (`playback.split`): the waveform's part is playback against the capacitor run, and the receiver's part is the capacitor run against the reference, that is, the real receiver against its ECSM receiver model. The model was first one capacitor given by its charge (`C ... Q='...'`), and then a B source of the charge's time derivative. On the CI sample the first crossed the threshold 0.12 ps early against a plain capacitor of the first value (XOR2xp5_ASAP7_75t_R pin B default falling at ss_a10y, 226.3 ps and 2.036 fF: 240.038 ps against 240.161 ps), where the two clamped capacitors give 240.179 ps, and under `.option klu` it once left the copied receiver's output at -4e15 V after gmin stepping. The second made the driver's output ring about the threshold, so that ten points of the sample failed, six as non-monotonic edges and four with "Timestep too small". The NLDM run drives the make-up capacitor plus INVx1's NLDM pin capacitance of the edge. Its figures against the reference are the NLDM part, the receiver part that the NLDM capacitance alone would give a reader. The NLDM part gates nothing, because the NLDM capacitance is gated on whole timed paths (design review R36), but where it lies outside its bound at a corner it is an unmet figure of the NLDM format, and `playback.nldm_verdict` fails unless the corner stands on `signoff/pending` as `baselinedrift-own:unmet:nldm-receiver:<corner>`.

Before the receiver model was fixed at two values, the nine groups that the whole library's playback had charged to INVx1's pin capacitance were played again at the points where they had missed, with INVx1's receiver model of one value (the charge up to 50% in both parts) and of two (`scripts/receiver_trial.py`, on the library characterised at 017bfa3). The table gives each receiver part (receiver delay, then arrival, in ps), the NLDM part at the same point, and the whole error with two values. Every bound is 2 ps except the arrivals of OAI31xp33_ASAP7_75t_R (3.78 ps at ss, 3.24 to 3.37 ps at the aged ss corners).

| group | point | one value | two values | NLDM part | whole error, two values |
|---|---|---|---|---|---|
| tt, L, AOI222xp33 A2 default falling | 226.3 ps, 0.5091 fF | -0.70, -0.80 | +0.51, +0.44 | -0.76, -1.37 | -0.42, -0.95 |
| ss, R, OAI31xp33 B default rising | 246.8 ps, 0.4669 fF | -1.91, -2.02 | +1.78, +1.71 | -1.98, -2.97 | -0.93, -2.03 |
| ss, SL, OAI31xp33 B default rising | 113.1 ps, 0.5091 fF | -0.53, -0.87 | +0.37, +0.05 | -0.57, -1.50 | -0.26, -0.96 |
| ss_a10y, R, OAI31xp33 B default rising | 113.1 ps, 0.5091 fF | -1.37, -1.41 | +1.49, +1.50 | -1.42, -1.98 | -0.44, -1.42 |
| ss_a1y, R, OAI31xp33 B default rising | 113.1 ps, 0.5091 fF | -1.34, -1.38 | +1.49, +1.49 | -1.39, -1.94 | -0.42, -1.36 |
| ss_a1y, L, OAI31xp33 B default rising | 113.1 ps, 0.6054 fF | -0.85, -1.03 | +0.57, +0.42 | -0.89, -1.60 | -0.33, -1.05 |
| ss_a1y, SL, OAI31xp33 B default rising | 113.1 ps, 0.5091 fF | -0.44, -0.84 | +0.36, -0.02 | -0.47, -1.55 | -0.17, -1.01 |
| ff_a10y, L, AOI222xp33 A1 default falling | 226.3 ps, 1.018 fF | -0.74, -0.81 | +0.39, +0.33 | -0.79, -1.25 | -0.57, -1.21 |
| ff_a1y, L, AOI222xp33 A1 default falling | 226.3 ps, 0.6145 fF | -0.81, -0.92 | +0.40, +0.31 | -0.86, -1.42 | -0.66, -1.06 |

One value leaves the receiver parts of the same sign and nearly the size of the NLDM part, because the first value lies close to the 1 ps pin capacitance (0.426 against 0.403 fF for INVx1_ASAP7_75t_R rising at ss), and the worst, OAI31xp33_ASAP7_75t_R at ss, uses 95% of its bound. Two values change the sign of every receiver part and leave them all inside their bounds, the largest +1.78 ps at that same point (89% of 2 ps), and every whole figure passes. The model now loads the driver more than the real receiver does. At that point the real INVx1, driven by the real OAI31xp33 in the reference run, drew 0.431 fF up to its input's 50% crossing and 0.784 fF from there to 90%, both within 1% of the model's 0.426 and 0.789 fF, but not evenly: 0.549 fF from 50% to 60%, 0.680 from 60% to 70%, 1.106 from 70% to 80% and 0.800 from 80% to 90%, because the receiver's own output swings while its input passes from about 60% to 85% (reference run of the trial deck with a 0 V source in series with the receiver's input). The model draws 0.789 fF from 50% on, so it slows the driver's output in the part of the edge before the receiver switches, and the receiver's output crosses later than on the real receiver. A model with its second threshold nearer the receiver's switching point would place the charge better, but ECSM's two parts end at the library's delay and upper slew thresholds. In the CI sample built at 017bfa3 the receiver parts lie between -0.21 and +1.38 ps, where they lay between -0.01 and -1.58 ps with INVx1's pin capacitance, and the bias adds to the blend of two states in XOR2xp5's default arcs rising, five more of whose groups now miss at a state-change cell (`signoff/pending`).

The plan charges to the receiver every miss whose waveform part lies inside the bound. On the CI sample built with INVx1's pin capacitance as the receiver, that charged 12 of the 14 groups that missed in the trial of the plan's refinement (below), while no receiver part used more than 66% of its bound: those points missed because two parts inside their bounds, of the same sign, added up to more than the bound. XOR2xp5 pin A's default, falling at tt (113.1 ps, 2.641 fF), was one: the waveform part -1.92 ps used 96% of its bound and the receiver part -0.38 ps 19%. So a point is charged to the receiver when its receiver part lies outside its own bound (design review R26, "a miss in the receiver's part"), whatever the whole error, and also when a figure misses with a receiver part that uses at least as much of its bound as the waveform part. Any other miss is charged to the waveform, and the group's ECSM set is left out. A receiver charge fails the check, written or not, because INVx1's receiver model can be neither left out nor mended by leaving out a waveform.

A default arc of a pin with more than one state takes at each grid node the waveform of the state that is slowest there, so it is also played back at the centre of every grid cell whose four nodes do not all take their waveform from the same state (`playback.change_cells`; a state-change cell that is also a gated point is played once). A state-change cell in the first load interval whose centre lies below the receiver's own capacitance, as for AOI222xp33_ASAP7_75t_L at ff (0.509 fF against 0.530 fF), is played at the geometric centre of the part of that interval above the receiver, inside the same grid cell. The plan refines the grid where such a point misses, as for a table check point. A trial of that rule on the CI sample, built from scratch with this issue's code before the test below was added, rescued no group and cost more than the whole characterisation. Played on the grids as written, the XOR2xp5 A and B defaults falling missed at every sample corner, 10 groups, each only at state-change cells. With the refinement the plan names, their slews and loads became grid lines in two rounds, the grid of XOR2xp5 at ss grew to 28 by 17, and 22,472 more arc points took 5,016 s of ngspice CPU (1,353 s and 3,663 s in the two rounds), against 2,170 s for the whole characterisation. All 10 groups still missed afterwards, and the A and B defaults rising at tt_a10y and ss_a10y missed too, in new state-change cells of the finer grid. Playback with refinement took 16 minutes on 8 cores where the characterisation took 6. The reason is in the blend itself. Where the slowest state changes, the two states have equal delays but waveforms of different shape, so the interpolated waveform is halfway between them however small the grid cell, and the error does not shrink. So at each state-change cell where a default arc misses, `playback.own_states` plays the timing group of the state that sets the delay there at the same point. Where that group misses too, the grid is too coarse for the state itself, and the point's slew and load become grid lines as the plan says (at most twice, counted with the refinement by check points, after which every point is played again from the cache). Where it passes, the miss is the blend, and the group is left out as it stands. In the CI sample every one of the 44 state-change misses was of the second kind, so no grid was refined.

A group that misses is left out under the left-out rule (below). The fixed case of design review R21 (XOR2xp5 pin B, default, falling at ss_a10y, 15.91 ps and 4.003 fF) is a listed miss in `sample_tests/`: with INVx1's pin capacitance as the receiver it gave the receiver delay 30.00 ps against 25.78 ps, with a waveform part of +4.55 ps, and with the receiver model it gives 31.93 ps against 25.72 ps, with a waveform part of +5.60 ps and a receiver part of +0.60 ps (the CI sample built at 017bfa3). The group's row names it.

With INVx1's pin capacitance as the receiver, the whole fresh library played at a35e6d8 left out 19 of its 1,674 timing groups and edges and the six aged corners played at 6a9dc18 43 of their 3,348. Nine of them were charged to INVx1's capacitance (AOI222xp33_ASAP7_75t_L pin A2 at tt and pin A1 at ff_a10y and ff_a1y, OAI31xp33 pin B at ss, ss_a10y and ss_a1y), which failed the whole library's playback check at six corners. With the receiver model, the whole library (every corner characterised with the code of 017bfa3, played at 23a110f, `reports/ecsm.md`) plays 5,022 timing groups and edges at 1,918 state-change cells besides their three points each, and leaves out 62: 52 XOR2xp5 defaults falling and 10 rising, in all three flavours and at all nine corners, each missing only at state-change cells where the group of the state that sets the delay passes, so each is the blend of two states' waveforms. No group is charged to the receiver, no cell was refined by playback, and the playback check passes at all nine corners. The largest receiver part is +1.99 ps against 2.00 ps, OAI31xp33_ASAP7_75t_R pin B default rising at ss_a1y (226.3 ps, 0.5091 fF), and the next ones are OAI31xp33_ASAP7_75t_R at ss_a10y, so the model's bias (above) brings a slow, weak driver into a single receiver pin close to the bound. Where a first point's load interval centres below INVx1's first value, the point moved into the part above it: 1,252 first points and 76 state-change cells (99 and 6 of them in R), because INVx1's first value grows with the transition that reaches it, from 0.39 fF (R at ss, 5 ps) to 0.77 fF (SL at ff_a10y, 320 ps) over the library. With the 1 ps pin capacitance the NLDM part lay inside its bound at every point, between -2.86 and +0.71 ps. With the matched pin capacitance (every playback deck run again at af1cfcf, `reports/ecsm.md`) it lies between -1.70 ps (OAI31xp33_ASAP7_75t_R pin B default rising at ss) and +0.67 ps, over 33,968 figures, the same 62 groups are left out, and no corner stands on `signoff/pending` as an unmet figure of the NLDM format.

Playback reads the waveforms from the written ECSM files, so it proves what was written. The fourth planted fault, `ecsm_fractions_mislabelled`, writes each time under the label of the next fraction with the labels still rising, so that the files still load. Its build rewrites the tt ECSM files from the cache and playback at tt must report a figure outside its bound. Only the recording run of a build (`playback --record`) refines a grid; the verdict run judges what was built.

## The left-out rule

A model that misses an accuracy check is left out of what is written and stands on `signoff/pending` under `baselinedrift-own:left-out:<check>:<corner>/<flavour>/<cell>[/<group>/<edge>]` with its measured error (`baselinedrift/leftout.py`). For the check points the model is the whole cell at one flavour and corner, which is then not merged, and it also needs sign-off's own key `NAME:liberty:<cell>/<corner>/present` for every sign-off configuration that `run.signoff` names and that lists the cell and the corner. For playback the model is one timing group and output edge, whose ECSM set is left out of the merged ECSM library. What is written is read back from the merged libraries. A check fails when a written model misses, when a left-out model lacks a row, when a row names a model that is written, or when a row names a model of the build that the check did not judge. The merges also leave out what a row names, so a probe's or a spot-check's miss in a written model goes through the same rule, with the case named in the row's reason. `library.support_cells` names the cells that other checks need (INVx1 and NAND2xp5 in `config/sample.toml`): a left-out support cell or group fails, because playback, the chain and the adder mapping could not run without them.

## Ageing

An aged library corner is named after its process corner and stress time (`tt_a10y`). Its netlists are the fresh ones with every pMOS instance moved onto a copy of its kit card, named with the same suffix (`pmos_rvt_a10y`), whose `phig` is lowered by the shift. The copies are written into the netlist file itself, so the characteriser and sign-off simulate the same circuit with nothing else to include. nMOS cards are never copied. Everything else about an aged corner is the fresh corner's: the header, the grids, the reference arcs that size the windows, and the thresholds. Its Liberty adds a `comment` with the shift and the stress time.

The shift proof (`proof.py`) runs on the built netlists, not on the card writer, so it sees what was simulated. It fails an nMOS on anything but a kit card, a pMOS of a fresh netlist on a shifted card, and a pMOS of an aged netlist on anything but a shifted card defined in the same file. Then every card that the netlists name is swept against the kit card of the same device and flavour, with a single fin, from 0 to the supply plus the largest shift of the configuration, at |Vds| equal to the supply and at 50 mV. The drain is held at ground and the source moved instead, because with the drain near the supply ngspice resolves the BSIM-CMG current only to about 1e-13 A, which is several percent of the off current. The offset at 13 currents must equal the shift within 0.2 mV or 1% for a pMOS card and be within 0.2 mV of zero for an nMOS card. Each corner's offsets go to `build/proof/<corner>.txt`.

The first three planted faults in `tests/faults/` listed in `signoff/baselinedrift.toml` rebuild only the netlists and must make the proof fail with a given message. The fourth is that of the ECSM files, above.

| fault | what the patch does | the proof says |
|---|---|---|
| `shift_on_nmos` | ages the nMOS cards instead of the pMOS ones | an nMOS must name a kit card |
| `shift_sign_flipped` | raises `phig` instead of lowering it | the pMOS offset is 72.27 mV from the requested 36.14 mV |
| `aged_netlist_keeps_kit_card` | writes the shifted cards but leaves the pMOS on the kit names | a pMOS of an aged netlist must name a shifted card |

## Findings

The findings (`findings.py`) set today's sign-off, the kit's tables with a flat late derate, against our aged delays. Everything is taken at the nodes of the shipped grid, which every table of ours holds, refined or not, so nothing is interpolated. For each arc of the logic report, `build/logic/<corner>/<flavour>/<cell>.txt`, the reference is the shipped arc named there, or for a derived default arc without a shipped default the slowest of its states' references at each node (design review R6). Our fresh tables are compared with the reference for the kit error, our aged tables with our fresh ones for the increase, and our delay at the longest stress time with the reference's delay times (1 + guard-band) for the cover.

For example, at ss in the CI sample NOR3x1_ASAP7_75t_R pin C with the output rising has a shipped delay of 365.64 ps at 320 ps and 46.08 fF. A guard-band of 10% allows 402.20 ps there, and our delay after ten years is 455.69 ps, so the arc is not covered and falls 53.49 ps short at that node. The covering guard-band is set by another node (320 ps and 0.72 fF), where our aged delay is 79% above the shipped one. The figures come from the CI sample built at 6a9dc18.

Over the whole library (`reports/findings.md`, built at a35e6d8 for the fresh corners and 6a9dc18 for the aged ones) a flat 10% leaves 97 to 150 of the 186 arcs and edges of each corner and flavour uncovered at ten years. The smallest flat guard-band that covers every arc is 79% to 217% in R and L and 303% to 561% in SL. Every one of the nine is set at the largest slew of the grid (320 ps) and a load of 0.36 to 2.88 fF, eight of them by NOR3x1 pin C with the output rising and one (ff, R) by XOR2xp5 pin A's default falling, so a percentage guard-band is ruled by the nodes with the smallest shipped delays. The largest shortfalls in ps are those of AOI222xp33 and OAI31xp33 at ss in R, up to 74 ps at 320 ps and 23.04 fF.

A guard-band is a factor, so it cannot cover a node whose shipped delay is near zero or negative. The LVT and SLVT FF files hold such delays at the largest slew and the smallest load. The smallest covering guard-band is therefore taken only over nodes whose shipped delay is 1 ps or more, and an uncovered node under that is listed apart with its shortfall in ps. Percentages of the kit error and of the increase are likewise taken only where the base value is 1 ps or more.

A cell that is left out at a corner by its check points has no per-cell Liberty there and is named in a note rather than compared. A process corner with no aged corner in the configuration (ff in the CI sample) is named in a note too. Any other missing or garbled file fails the run.
