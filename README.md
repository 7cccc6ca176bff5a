# nisense

nisense derives the timing view of a standard cell from its transistor netlist.
It reads a cell of sky130_fd_sc_hd from the kit's SPICE netlist, finds its function and every input-to-output arc by switch-level evaluation, simulates each arc in ngspice over the kit's slew-by-load grid, and writes Liberty (NLDM tables with an ECSM waveform at every grid point) that OpenSTA and Yosys read.
The arcs are combinational or, on a three-state output, three_state_enable and three_state_disable, and every output gets its `max_capacitance` from a bisection in ngspice.
Every number in the written Liberty comes from one of our own ngspice runs, and each table can be traced back to its deck under `build/runs/`.
The kit's Liberty is read for its header and its index points only, never for a value.

## Commands

| command | what it does |
|---|---|
| `make` | characterises every cell of the library into `build/full/lib/tt/nisense__tt_025C_1v80.lib` |
| `make check` | runs the unit tests (`tclsh tests/all.tcl`), which end with `N passed, N failed` and fail on a case name that repeats, then `make check-committed`, `make check-steps`, `make check-unseen`, `make check-z`, `make check-ecsm`, `make check-paths` and `make check-map` |
| `make check-committed` | holds each committed cell file under `liberty/committed/` against the decks, grid and Liberty-writing code of the tree and against its own recorded body, and fails naming `make committed` when one differs |
| `make check-z` | builds the CI library and sets OpenSTA's `report_dcalc` against ngspice on every table of ebufn_8's three-state output Z, into `build/reports/zgate_ci_tt.md` |
| `make check-steps` | the accuracy check of the step control against a reference at a 400th of the faster edge, into `build/reports/steps_tt.md` |
| `make check-unseen` | builds the CI library (`make ci`, from the cache where its decks have run) and compares its tables with ngspice at 29 points of each grid cell of the CI set, into `build/reports/unseen_ci_tt.md` |
| `make check-unseen-full` | the same for the full library (`make`) at 29 points of every grid cell, into `build/reports/unseen_full_tt.md` |
| `make check-ecsm` | builds the CI library and plays every ECSM waveform of the CI sample into inv_1, against the full-resolution waveform of the same run and against the cell driving inv_1, into `build/reports/playback_ci_tt.md` and `.tsv`, which list the committed cells as NLDM only |
| `make check-ecsm-full` | the same for the full library, into `build/reports/playback_full_tt.md` |
| `make check-paths` | builds the CI library, times three chains of cells in OpenSTA with a SPEF we write against ngspice on the decks of OpenSTA's `write_path_spice`, and reads each chain's SDF back, into `build/reports/paths_ci_tt.md` |
| `make paths-report` | the same, into the committed `reports/paths_tt.md` |
| `make check-map` | builds the CI library, maps a small design onto it in Yosys with every cell placed, and proves the netlist equal to the design with the library's functions, into `build/reports/map_ci_tt.md` |
| `make histograms SCOPE=ci` | error histograms by arc class of a library that signoff and `make check` have judged (`SCOPE=full` for `make signoff`'s), into `build/reports/histograms_SCOPE_tt/` and `build/reports/errors_SCOPE_tt.md` |
| `make refine` | a design step that neither `make` nor CI runs: refines each cell output's grid where the points between grid points miss, writes `config/grids.tcl` and `reports/refine_tt.md` (each round's missed centres and added points), and prints CI's time estimate for those grids; grids whose estimate passes 50 minutes are not written |
| `make ci` | characterises the CI sample (a2111oi_1, xnor3_1, ebufn_8, inv_1 and nand2_1) and adds the committed files of the other three cells, into `build/ci/lib/tt/` |
| `make committed` | builds the full library (`make`) and writes the cell files of mux2i_1, fa_2 and o2bb2ai_4 to `liberty/committed/tt/`, NLDM only, each with the command, the commit and the keys and digests that `make check-committed` holds it against |
| `make signoff` | runs `signoff run signoff/nisense.toml` on the full library; it ends `SIGNOFF OPEN` while signoff places Z's index outside the pin (see Three-state outputs) |
| `make arcs` | lists the functions and arcs of every cell of the library in `build/arcs/`, writes `reports/findings_tt.md` and proves the functions in Yosys, with no simulation |
| `make fits` | fits KP, VTO and LAMBDA of the kit's two devices to ngspice DC sweeps, into `reports/device_fits_tt.md` |
| `make ranking` | ranks the side states of every arc by the square-law strength of the driving network and checks the order in ngspice, into `reports/ranking_tt.md` |
| `make bench` | times one deck three ways (not a test): our sweep, one ngspice process a point, and the reference of `make check-steps` at every point, with CPU time and the worst error against the reference for each |
| `make fault-shift` | characterises a2111oi_1 in two copies of the committed tree, one with the length fault planted, and writes `reports/faults_tt.md` from both and from signoff's clean and fault runs |
| `make sample` | writes inv_1, nand2_1 and ebufn_8 of the CI library under its header to `liberty/sample_tt.lib`, naming the commit (the whole library with its waveforms runs to megabytes) |
| `make rebuild` | builds again every library under `build/` (the planted faults use it), and fails when there is none |
| `bin/nisense characterise --scope S --corner C --workers N CELL...` | the characterisation step alone |
| `bin/nisense findings --corner C` | the findings report alone |
| `bin/side-by-side OLD [NEW]` | `make` and `make ci` of two commits from empty build trees in git worktrees under `build/side-by-side/`, both at once on two workers each, with wall and CPU time of each |

`make WORKERS=N` sets the number of ngspice processes that run at once (two by default).
Each ngspice run has one thread and its own run folder. `OMP_NUM_THREADS=1` alone is not enough for ngspice 45, which starts a second thread unless `.spiceinit` sets `num_threads=1`, so the pool writes that line into every run folder.

## Tools

nisense needs Tcl 8.6 (`tclsh`), ngspice 45, the sky130A PDK under `$PDK_ROOT`, OpenSTA 3.1 (`sta`) and Yosys for the three-state, path and mapping checks, and `signoff`, and Python 3 with numpy, matplotlib and liberty-parser for the histograms.
`signoff` is the project's sign-off tool.
`signoff run signoff/nisense.toml` simulates the written Liberty again and compares it with ngspice and with the kit's tables, and only a run whose last line is `SIGNOFF PASS` is signed off.
`.ci/run` installs the Debian packages and the Python packages it uses, prints `signoff/pending`, characterises the CI sample afresh (`make ci`, which also adds the committed cells), runs `make check`, then `signoff run signoff/nisense.toml -D scope=ci`, and last `make histograms SCOPE=ci`, with four ngspice runs at once.
signoff judges the eight cells that the locked specification names, inv_1 and nand2_1 among them, and fails a library that holds any other cell.
The tests read the CI sample's decks from the cache, which is why the characterisation comes first.
`make signoff` ends `SIGNOFF OPEN` (not `SIGNOFF PASS`) for as long as the `tool:` row for Z stands.
The locked files of the specification are committed under `signoff/`, and signoff's own `lock` check compares them with the lock.

## How a cell is characterised

1. `netlist.tcl` reads the cell's subcircuit and classifies each signal port: an input reaches only gates, an output reaches a drain or a source.
2. `stages.tcl` and `switch.tcl` evaluate the cell for every input vector with a ternary switch-level model, and `logic.tcl` writes each output's function as a minimum sum of products.
3. `arcs.tcl` finds every arc by Boolean difference. Each side state under which an input changes an output becomes its own timing group with a `when`. Where an input floats the output, its driving edge gives a three_state_enable arc and the other edge a three_state_disable arc.
4. `header.tcl` reads the corner's header (units, thresholds, slew derate, operating conditions, `voltage_map`, `default_max_transition`) and the kit's index points for the cell, and `grids.tcl` reads each output's grid from `config/grids.tcl`, which must hold every one of the kit's index points (see below).
5. `deck.tcl` writes one deck an arc and side state from `decks/arc_sweep.sp`. The deck sweeps the whole grid for the rising input and then for the falling input in one ngspice session with `alterparam` and `reset`, and prints one line a point. A three_state_enable deck sweeps its one input edge, and a three_state_disable deck (`decks/arc_disable.sp`) the slews alone (see below).
6. `pool.tcl` runs the decks, as many at once as `WORKERS` gives (two by default, four in CI), and keeps each passed result in `build/cache/`. A job passes only with exit status 0, the end marker, a line for every grid point and no line with `Error`.
7. `measure.tcl` turns each line into a delay and a transition. A failed measure, a second crossing of a threshold, an output that ends more than 1% of the supply from its rail, or a point that did not converge fails the arc. A failed arc also leaves its input without a charge under that side state, so the whole cell fails and is not written (see the input capacitance below).
8. Once every grid deck has run, each output's slowest arc is bisected for `max_capacitance` (`maxcap.tcl`, `decks/maxcap.sp`).
9. `liberty.tcl` writes one file a cell, and `nisense liberty` joins them under the corner's header.

The input ramp is linear, and its 20% to 80% time is the index slew times `slew_derate_from_library`.

## Step control and convergence

The grid is swept row by row in order of load, and each point takes its time-step ceiling and stop time from the point before it on the same row.
The ceiling is a fortieth of the neighbour's output transition (its 20% to 80% time), and the stop time covers the ramp, five times the neighbour's delay and ten times its transition.
The input ramp gets no ceiling of its own, because ngspice places a time point on every corner of a PWL source.
The first point of a row, and a point whose neighbour failed, starts from a probe with a ceiling of a fortieth of the input's 20% to 80% time and a stop time that grows with the load.
A point runs again only when its own output edge turns out faster than twenty ceilings, and its stop time doubles (twice at most) when the output has not settled by then.
A ceiling that is not positive is never run, because ngspice would fall back to its own default step, and the point fails.

Convergence is checked by step doubling.
Once the main run has every crossing, a check run at twice its ceiling must agree with it within 0.5% or 0.1 ps on delay, transition and every crossing the deck measures, and the finer run is kept.
Otherwise the ceiling is halved and the new run is compared with the one before it, three halvings at most, always keeping the finer run.
A point that still differs fails its arc with the spread of its last pair, and a check run that loses a crossing or its rail fails the point too, even though the kept run had them all.
Every run uses ngspice's default `reltol`.
The step study of the first build (design review row S1) found that with the default `chgtol` of 1e-14, which is larger than the charges in these cells, ngspice's own truncation-error control does not act, so the ceiling sets the step count.
All of this happens inside the deck's control block, so a whole grid stays in one ngspice session, and the deck reports the transients each point took.

Each deck holds both input edges of one arc and side state, one sweep after the other, so the models load once for the two.
`.spiceinit` sets `num_threads=1` for every run, because ngspice 45 starts a second thread otherwise, even with `OMP_NUM_THREADS=1`.

`make check-steps` holds the accuracy of this scheme.
It runs one deck of a2111oi_1 and one of xnor3_1 as characterisation runs them, and runs fixed points of each again as a reference with a ceiling of a 400th of the faster of the input and output edges and `reltol=1e-5`.
The points are the four corners, the centre, the inner points of the first slew row and those of the last load column (15 on a 7 by 7 grid).
Delay and transition must lie within a tenth of the unseen-point bound of the reference (0.5% or 0.2 ps, whichever is larger) at every point, and a miss fails `make check`.

## Three-state outputs

ebufn_8's Z floats while TE_B is high, so TE_B has two arcs to Z under each level of A.
Their timing groups carry `when` on A, as every other group does on its side inputs.

| arc | TE_B | A | tables |
|---|---|---|---|
| three_state_enable | falls | 1 | `cell_rise`, `rise_transition` |
| three_state_enable | falls | 0 | `cell_fall`, `fall_transition` |
| three_state_disable | rises | 0 | `cell_rise` (0 to Z), one-dimensional in input slew |
| three_state_disable | rises | 1 | `cell_fall` (1 to Z), one-dimensional in input slew |

An enable deck is an arc deck for the falling edge alone, with Z started at the other rail by `.ic`, which is how signoff simulates it too.
A disable deck holds Z at half the supply with an ideal source, `vhold`, so there is no output edge and no load.
Its delay runs from the input's threshold crossing to the last fall of the current through `vhold` through a tenth of its value before the edge.
The search starts at the beginning of the ramp and the sign is kept, because at slow inputs the pull-up is cut off before TE_B reaches its threshold: at a 1.5 ns slew the 1-to-Z delay is -108.3 ps and the 0-to-Z delay +156.2 ps (`threestate-disable-1` in `tests/threestate.test`).
A current still above a tenth at the end of the run fails the point with that reason after two doublings of the stop time.
The disable deck's ceiling is a fortieth of the input's 20% to 80% time, and its doubling pair compares the delay alone.
Its groups carry a scalar zero transition, as the kit's do, because OpenSTA warns of a timing group without one.

signoff does not simulate the disable arc, so `tests/disable_second.test` sets the written tables against a second simulation, a deck written by hand (`tests/cases/disable_second_ebufn_8.sp`) with a fixed ceiling of a 400th of the input's 20% to 80% time, `reltol=1e-5` and ngspice's own `meas ... fall=last`.
At the slowest slew with A=1 the fixture gave -108.43 ps against -108.27 ps in the CI library's `cell_fall`, and at the fastest with A=0 +43.63 ps against +43.63 ps in `cell_rise` (bound 10% or 5 ps), in the CI run whose times are given below.

Z's own capacitance is the charge drawn from a ramp on the pin over the swing, with the driver off under each state that floats it (`decks/pin_charge.sp`): 12.70 fF, the larger of both edges, against 12.35 fF from a small-signal sweep of the same state (`threestate-charge-3`).
The pin carries that one `capacitance` and no rise and fall figures, because OpenSTA adds the rise figure to a rising load and the fall figure to a falling one, and Z's index adds one figure to every table.
OpenSTA adds an output's own capacitance to the load it sees, as the kit's Z tables expect (their first index is 0.5 plus 9.75 fF).
So Z's grid holds the kit's external loads (the `index_2` of its power tables, from 0.5 fF), the decks place those, and the written `index_2` is each load plus our 12.70 fF.
The kit's timing index itself is never placed: less our capacitance, its first columns would be negative, and a deck refuses any capacitor that is not positive before ngspice runs (`threestate-deck-4`).
Z's grid keeps the kit's external points, not its timing index.

signoff's arcs check places a table's index itself as the capacitor outside the pin, so every Z item of it misses by the pin's capacitance.
They stand under one `tool:` row of `signoff/pending`, and `make signoff` ends `SIGNOFF OPEN` until signoff changes.
`make check-z` stands in and fails CI when it misses: for every table of Z, at grid point 1,1 and at the centre of grid cell 3,3, OpenSTA's `report_dcalc` with the external load set on Z (`sta/dcalc.tcl`) must agree with our ngspice run at that load within 5% or 2 ps.
A disable table is judged at slew point 1 and at the midpoint of every slew interval, because the unseen-point check takes no one-dimensional table.

## max_capacitance

An output's `max_capacitance` is the load at which its slowest arc's transition reaches the header's `default_max_transition` (1.5 ns at tt).
The slowest arc is the arc and input edge with the largest transition at the grid's largest slew and load.
One deck runs it at that slew with the load at the grid's first point and at 16 times its last, fails when the top does not reach the limit, and then bisects geometrically in 12 steps, and the load is interpolated between the ends of the last bracket.
A three-state output's figure is a total, like its index.
The a2111oi_1 test of `tests/maxcap.test` runs one more transient at the found load with a 400th of the limit as its ceiling and `reltol=1e-5`, which must give the limit within 1%.
For o2bb2ai_4 and ebufn_8 the figure lies beyond the grid's last load, where OpenSTA extrapolates the tables.

## ECSM waveforms

Every `rise_transition` and `fall_transition` table holds one `ecsm_waveform (K)` group a grid point, K being the point's row-major place in `values`:

```
rise_transition (nisense_delay_7x7) {
  index_1 ("0.01, 0.0230506, ...");
  index_2 ("0.0005, 0.00133517, ...");
  values ("0.0211, ...", ...);
  ecsm_waveform (0) {
    index_1 ("0.036, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.764");
    values ("-0.00106, 0.00063, ...");
  }
  ...
}
```

The `index_1` of a waveform holds the voltages at 2%, 5%, 10% to 90% in steps of 10%, 95% and 98% of the corner's supply, in the order the output crosses them (falling in a `fall_transition`), and `values` holds the crossing times in ns from the input's threshold crossing.
An output can start to move before the input reaches its threshold, so the first times may be negative.
The crossings come from the same run as the delay and transition, and step doubling holds every one of them to 0.5% or 0.1 ps as it holds the delay.
They are taken on the output's own edge, the one through its delay threshold: a level that the output reaches before that threshold at its last crossing, a later level at its first.
Several cells (xnor3_1, fa_2, o2bb2ai_4 and ebufn_8) glitch by more than 2% of the supply as a 10 ps input starts to move at 0.5 fF, before the output's edge, and the first crossing of 98% would then lie on the glitch.
A glitch that reaches back across the delay threshold still fails the point, because that threshold must be crossed once.

Two things in the deck changed with ECSM.
A point may now halve its ceiling three times instead of two, because the 2% crossing of a2111oi_1's slow rising output (`A2-Y@A1&!B1&!C1&!D1` at a 10 ps input and 15.64 fF) was still 0.60 ps apart at a 2.75 ps ceiling, where 0.57 ps is allowed, and agreed within 0.10 ps at 1.37 ps.
And an arc deck keeps only the vectors that its control block reads (`.save`), because each `meas` over every node and device vector of a cell took about 4 ms.
The 26 new measures made one deck of a2111oi_1 take 74 s, against 46 s before ECSM; with `.save` it takes 43 s, with the same figures at every point.

The kept run of every point also writes its output vector (`wrdata`) into its run folder.
The pool keeps these full-resolution waveforms, gzipped, next to the deck's result in the cache (`build/cache/KEY.waves`) and deletes them from the run folder, and a cached result whose waveforms are missing runs again.
`tests/ecsm_raw.test` characterises inv_1 on a 2 by 2 grid and reads the written waveforms at one point against the crossings of that run's raw vector.
It asserts that the rising and the falling waveform each lie within 0.01 ps of their own run, and that the falling waveform set against the rising run and the rising one with its times doubled each miss by more than 1 ps, and it prints the largest gap of each.
In the CI run of commit fe0c1a7 it printed 0.00066 ps (rising) and 0.00082 ps (falling), and 294.44 ps and 309.30 ps for the two wrong pairings.

`ecsm.tcl` reads the waveforms back.
It refuses a waveform whose times do not increase, whose point count differs from its `index_1`, whose K lies outside the table or comes twice, or whose voltages run against the output's edge, and a grid point that has no waveform, each time naming the cell, the arc, the table and the point.

## ECSM playback

`make check-ecsm` (`bin/nisense playback`) plays every waveform of the CI sample into sky130_fd_sc_hd__inv_1, which drives four times its own input capacitance, and `make check-ecsm-full` does the same for the full library.
The committed cells enter the CI library as NLDM only (see Committed cell files), so CI has no waveform of theirs to play, and its report lists them by name.
Their waveforms are written and played in the full library.
The waveforms are read first, and a waveform that the reader refuses fails the check before anything runs.
Each waveform is played in two ways.

| way | deck | what drives inv_1 | against |
|---|---|---|---|
| sampled | `decks/playback_sampled.sp`, one a cell | the 13 points as a PWL, extended along their first and last segments to the rails | every sample of the same characterisation run, into a second inv_1 in the same transient |
| chain | `decks/playback_chain.sp`, one an arc | the same PWL | the cell itself, from the same input ramp, driving inv_1 and the rest of the grid load |

inv_1's delay (from its input's threshold crossing to its output's) and its transition must agree within 5% or 2 ps, whichever is larger, both ways.
A miss fails CI, and such an arc would be left out of the library and listed in `signoff/pending` with its error.
The chain can only be built where the grid load is larger than inv_1's input capacitance, so the lightest one or two load columns of every table are played the sampled way alone, and the report (`build/reports/playback_SCOPE_tt.md`) names them by table and load.
Every row also goes to `build/reports/playback_SCOPE_tt.tsv` for the histograms.

ngspice 45 silently keeps a PWL's old points when `alter` gives it more than a few hundred (450 took, 500 did not), so a full-resolution waveform is split over a series of sources of at most 200 points each, every one flat outside its own span.
The check also compares the threshold crossing of each driven inv_1 input with the waveform's own, within 0.05 ps, which would show a source that kept its old points.
The time-step ceiling of a playback run is a fortieth of inv_1's output edge as our own inv_1 tables give it, and of the cell's output edge as well in a chain, because ngspice lands a step on every corner of a PWL and so follows the played waveform by itself.
The stop time runs ten such edges past the end of the sampled waveform and doubles, twice at most, while an inv_1 output has not settled.

`reports/playback_full_tt.md` is the report of `make check-ecsm-full WORKERS=4`, which ran the code of commit 0752015 in 1317 s on four workers (5121 CPU s of ngspice for 73 decks and 13,210 points).
The changes to the work tree that its first line records were made while it ran: CI's worker count, and the assembly of the sampled decks, which now writes each sample's value as read instead of rounding it again to nine digits.
Every point of every table passed both ways, and no point failed to run.

## Timed paths and SDF

`make check-paths` (`bin/nisense paths`) times whole chains of cells through the CI library in OpenSTA and runs the same chains at transistor level in ngspice.
The three chains in `tests/cases/paths/` have five or six stages each and reach every cell of the library: `path_xnor3` runs through xnor3_1 and a2111oi_1, `path_ebufn` through ebufn_8 with TE_B tied low, mux2i_1 and o2bb2ai_4, and `path_adder` through both outputs of fa_2.
Side inputs are tied to constants that sensitise the path, so OpenSTA takes the timing group whose `when` holds.
`config/paths.tcl` gives each chain its input slew and a lumped wire capacitance for every driven net, the output net's being the chain's load.

The check runs three OpenSTA steps a chain with `sta/paths.tcl`.
The first lists the nets, from which we write a SPEF that places each net's capacitance at its driver and joins every load to the driver by a 0.1 Ohm resistor.
OpenSTA drops the capacitance of a pin that no resistor joins to the driver, so a SPEF of bare capacitors would lose the pin loads.
The second step reads the Liberty, the Verilog and the SPEF, reports the path from each input edge with `report_checks`, writes each path as an ngspice deck with `write_path_spice -simulator ngspice`, and writes the chain's SDF.
The third reads the Liberty, the Verilog and the SDF alone and reports the paths again.
A warning or an error in any step fails the check.

`write_path_spice` copies each cell's subcircuit from the file given as `-lib_subckt_file`.
OpenSTA 3.1 takes the last word of every `X` line in a copied subcircuit as a further subcircuit to copy, which on the kit's devices is `l=150000u`, so it stops with error 1605 on the kit's own SPICE.
We therefore give it the kit's `.subckt` lines with empty bodies, check that the pins it copied are the kit's, and put the kit's bodies back verbatim into each deck, with the model file's `.lib` and `.temp` lines.
The deck's print line is dropped and a control block is added that measures every node of the path at the delay threshold and both slew thresholds.
Everything else (the input ramp, the stages, the side-input sources, the wire capacitors and resistors) is OpenSTA's.
OpenSTA's stop time ends just past the arrival it timed, so the transient runs for twice as long at OpenSTA's step.

The whole-path delay, from the input's threshold crossing to the output's, must agree with ngspice within 10%, and a miss fails `make check` and CI.
The report gives every stage's delay and slew from both tools as well, which are not judged.
The SDF must give back each path's arrival within rounding: half a unit of the sixth decimal (ns) for every pin that the report lists (the path's input, each driver and its output) and for each of the two printed arrivals.
Our Liberty writes an `sdf_cond` beside every `when`, because without it OpenSTA writes the conditional arcs of one pin pair as bare IOPATHs, and reading them back gives every arc the delay of the last (in a run of `bin/nisense paths --scope ci` on the work tree before commit 53a62cc, which added the `sdf_cond` lines, path_xnor3 came back 64.2 ps slow from an input rise).
`make paths-report` writes the report `reports/paths_tt.md`, and the committed one is that of `make check-paths` in the CI run of commit fe0c1a7.

## Yosys mapping

`make check-map` (`bin/nisense map`) maps the small design `tests/cases/map/map_top.v` onto the CI library with `synth/map.tcl` and requires an instance of every library cell in the netlist, and of no other cell.
The design holds one module a function (the and-or-invert of a2111oi_1, an inverting multiplexer, three-input parity, the or-nand of o2bb2ai_4, a NAND, an inverter, a two-bit adder and a bus driver with an active-low enable), written as plain assignments.
`extract_fa` with the techmap `synth/map_fa.v` places fa_2, and `tribuf` with the techmap of `$_TBUF_` in `synth/map_tbuf.v` places ebufn_8, whose TE_B is asserted low.
ABC maps the rest, because it takes only single-output cells without high impedance.

The default script of `abc -liberty` maps with `&nf`, which crashes on a library without a buffer cell such as ours (Yosys reports ABC status B), so the script runs ABC's classic `map`.
That mapper gives each module one required time, the arrival at its slowest output, and trades speed for area on every faster path.
In one flat module the or-nand became three nand2_1 and two inv_1, which are smaller and still met the time of the parity path, so each function has a module of its own and is mapped for its own speed before the netlist is flattened.

The netlist is then proved equal to the design in Yosys, with the library read by `read_liberty` without `-lib` so that each cell takes its Liberty function.
ebufn_8's three-state model becomes a multiplexer to z, and floating nets are read as 0 in one proof and as 1 in a second, as in the function proof of `make arcs`.
An unfinished proof, a cell missing from the netlist or a cell from outside the library fails `make check`.
On the CI and the full library at commit 758b810 the netlist held fa_2 twice and every other cell once, and both proofs ended in SUCCESS.
The combinational designs of the next cells (an adder, a comparator and a decoder) wait for those cells (`brief:more-cells`).

## Error histograms

`make histograms SCOPE=ci` (or `full`) draws the errors of a library that signoff and `make check` have judged, by arc class, into `build/reports/histograms_SCOPE_tt/`, and writes a summary of their bins to `build/reports/errors_SCOPE_tt.md`.
The classes are the combinational arcs by sense and output edge, three_state_enable and three_state_disable, and the sources are our tables against the kit's (signoff's `models/reference.tt.csv`), against signoff's own ngspice runs (`table_ps` and `ngspice_ps` of its arcs items), our unseen-point check and both ways of the playback.
`scripts/histograms.py` is the only Python in the project besides its tests. It needs numpy, matplotlib and liberty-parser (which reads our Liberty for each arc's sense), pinned in `scripts/requirements.txt` and installed by `make build/python/installed` into `build/python`.
A missing input, a missing section or a line that does not parse fails it.

`reports/errors_tt.md` is the summary of `make histograms SCOPE=ci` in the clean-clone CI run of commit fe0c1a7 (see Measured times), whose signoff run and `make check` gave its inputs.
Against the kit's tables every class lies below the kit's (medians from -14% to -33%), as the plain netlists lead one to expect, while against signoff's own ngspice the combinational medians lie within 0.4% and the tails are the 16 Z items under their `tool:` row.
Both ways of the playback lie within 3% in every class, and the unseen points within 5% except on short delays, where the 2 ps floor of the bound allows more (the worst, -532%, is a nand2_1 delay of -1.201 ps against ngspice 0.278 ps, three quarters of the way along the last slew interval on the lightest load).
The disable class is empty in every source: signoff does not simulate disable arcs, they have no waveform, and `make check-z` rather than the unseen-point check judges their tables.

## Committed cell files

CI characterises a2111oi_1, xnor3_1, ebufn_8, inv_1 and nand2_1 afresh, and takes mux2i_1, fa_2 and o2bb2ai_4 from `liberty/committed/tt/`, which `make committed` writes from the full library.
A committed file holds the cell's NLDM group with every `ecsm_waveform` group taken out, because the waveforms are bulk results (the three cells carry 4,380 groups in 1.47 MB), and nothing else of the group changes.
Each file opens with a comment that names the command and commit that wrote it and records the cache key of every deck of the cell, a digest of the cell's own grids at the corner (never of the whole grid file, whose header and cost lines change on every `make refine`), a digest of the code that turns logs into Liberty and of the max_capacitance template, whose deck is built after the others, and a digest of the file's own body.
`make check-committed` writes the decks again as text, runs no ngspice, recomputes every digest and fails on any difference, naming the cell and `make committed`, so an edited value fails too.
`nisense committed --install` refuses a file whose body differs from its digest or that holds a waveform.

## Grids and the points between them

Each cell output has one grid, shared by all its arcs, and `config/grids.tcl` holds it.
`make refine` writes that file, with its generator and run named at the top, and `make` and CI only read it, so a build is repeatable and its cost known.
A grid starts from the kit's index points for the cell and only gains points; a grid file that lacks one of them, does not parse, or has an axis that does not increase or holds more than 11 points fails the build.

The unseen-point check (`nisense unseen`, `src/unseen.tcl`) looks every delay and transition table of the written library (combinational and three_state_enable, the disable tables being one-dimensional) up between its grid points, bilinearly and linear in the index values as OpenSTA does (`src/lookup.tcl`), and sets the value against ngspice at the same point.
Each grid cell judged gives 29 points, placed linearly in the index values: its centre, and the points a quarter, a third, half, two thirds and three quarters of the way along each of its four sides and along each axis through the centre.
The centre alone is not enough, because the bilinear error peaks away from it wherever a surface bends inside an interval or its two axes bend in opposite directions.
A side's midpoint alone is not enough either: on a side the lookup is linear along one axis, and its error peaks where the table bends most along it.
A side that two judged cells share runs once and counts for both.
The worst error must lie within 5% or 2 ps of ngspice, whichever is larger; a miss, a failed deck or point, a table missing from the library or a line that does not parse fails the check.
A timing group that the library lacks fails it too, unless `signoff/pending` lists its arc as left out (a `brief:arc` row); the summary counts such arcs apart, and a listed arc whose group the library holds fails the check until its row is removed.
`make check-unseen` checks the CI library at the CI set of each table: for each slew interval i of n, the load interval round(i (m - 1) / (n - 1)) of m, and the two corner cells off that diagonal (the last slew interval with the first load interval, and the reverse), which is eight cells and 232 places on a 7 by 7 grid.
`make check-unseen-full` checks every grid cell of the full library (744 places on a 7 by 7 grid).
The points of one arc, side state and input edge run in one deck of their own (`decks/arc_unseen.sp`) through the pool and its cache, with the same guess, step doubling and point line as a grid deck, which `decks/arc_sweep.sp` holds in sections that both decks place.
Its step doubling compares only the crossings of the delay and the transition, because an unseen point reads nothing else, and on slow output edges the early ECSM crossings can keep halving the ceiling past the last halving allowed.
Each point takes its ceiling and stop time from the grid point at the heavier-load, slower-slew corner of its own cell on its own side, never from another point, because two CI cells of one slew row can lie more than 30 times apart in load (design review finding 13), and a point that has not settled runs again with its stop time doubled, twice at most.

`make refine` starts every output from the kit's index points, characterises it, writes its Liberty with no arc left out, and checks the 29 points of every grid cell.
Where any point of a cell misses, the axis whose sides' points miss by more (the slew axis on a tie) gains the arithmetic midpoint of the cell's interval, and the other axis gains its midpoint as well when its own sides miss.
The outputs whose grids changed are characterised and checked again at every point, up to 11 points an axis.
A timing group (an arc under one side state) whose table still misses then is left out whole and listed with its measured error, because OpenSTA warns on a group with a table missing and times that edge at zero (design review finding 15).
`make refine` works out CI's time for the new grids from each CI cell's fitted cost of a deck and a point in its own run, CI's worker count, and the rest of CI as the last measured clean-clone CI run gave it (`config/unseen.tcl`, which names that run).
A deck's cost is fitted as a fixed term plus a term a point, over the decks of the cell that ran, and the fixed term is held no lower than the cell's model load, the median time that ngspice took before its first transient (each arc deck prints it with `rusage totalcputime`, whose output is the elapsed time).
A free fit can put the fixed term below zero when the larger decks of a cell cost more a point, and its estimate then falls short of CI's time. In the committed grid file every cell's fixed term is held at its model load but xnor3_1's, whose free fit gives 8.62 s against a model load of 3.49 s, and `tests/unseen.test` holds a fit whose free term would be -6.67 s (`unseen-refine-18`).
When that estimate passes 50 minutes, `make refine` stops with the estimate and writes no grid file, so the CI sample must shrink first, with the reason here.
Otherwise it writes the grid file and `reports/refine_tt.md`, which holds each round's missed cells with the worst share of each cell's points and of the points on its sides along each axis, and the points added.

The committed grids come from `make refine WORKERS=7` at commit 713d4e9 (`reports/refine_tt.md`), which judged the 29 points of every grid cell.
It started from an empty build tree, so every deck ran and every cell's cost in the grid file comes from that run; it took 182 minutes.
On the kit's grids the first round missed in 8 cells of a2111oi_1, 7 of mux2i_1, 2 of fa_2's COUT, 1 of fa_2's SUM, 10 of o2bb2ai_4, 11 of inv_1 and 9 of nand2_1, most in the last two slew intervals (282 ps to 1.5 ns), the worst at 3.29 of the allowed error (inv_1, cell 5,1).
fa_2's COUT missed only on the slew sides of its two lightest load columns (1.12), where the surface is flat up to about 466 ps and rises steeply to 651 ps.
fa_2's SUM missed only in cell 4,0 (282 to 651 ps at the lightest loads), on its side at the first grid load (1.03), whose midpoint passed at 0.944.
The points on the sides put the new point on the slew axis, and where the load sides missed as well the load axis gained one too.
In the second round every point passed.
`make check-unseen-full WORKERS=6` at commit fe0c1a7 then compared the full library at all 133,588 places of the 29 points of every grid cell, every deck from the refinement's cache, and found none outside the bound, with the worst of each output as below.

| cell | output | grid (slews by loads) | points added to the kit's | worst share of the allowed error | where |
|---|---|---|---|---|---|
| a2111oi_1 | Y | 9 by 7 | slews 466.527 and 1075.371 ps | 0.969 | `D1-Y@!A1&A2&!B1&!C1`, input rising, centre of cell 6,1 (slew 863.06 ps, load 1.4887 fF): cell_fall 37.568 ps against ngspice 39.506 ps |
| mux2i_1 | Y | 9 by 7 | slews 466.527 and 1075.371 ps | 0.925 | `A1-Y@A0&S`, input rising, load_quarter of cell 7,1 (slew 1287.69 ps, load 1.4967 fF): cell_fall 40.462 ps against ngspice 42.424 ps |
| fa_2 | COUT | 8 by 7 | slew 466.527 ps | 0.674 | `CIN-COUT@!A&B`, input rising, load_third of cell 6,2 (slew 1075.37 ps, load 6.8238 fF): cell_rise 316.720 ps against ngspice 327.761 ps |
| fa_2 | SUM | 8 by 7 | slew 466.527 ps | 0.673 | `CIN-SUM@!A&!B`, input rising, load_third of cell 6,1 (slew 1075.37 ps, load 2.3491 fF): cell_rise 234.873 ps against ngspice 243.054 ps |
| xnor3_1 | X | 7 by 7 | none | 0.936 | `C-X@A&B`, input rising, slew_low_third of cell 3,0 (slew 175.75 ps, load 0.5000 fF): fall_transition 25.013 ps against ngspice 23.141 ps |
| o2bb2ai_4 | Y | 9 by 11 | slews 466.527 and 1075.371 ps, loads 7.52288, 21.1412, 59.41205 and 166.9628 fF | 0.911 | `B2-Y@!A1_N&A2_N&!B1`, input rising, centre of cell 6,1 (slew 863.06 ps, load 2.6769 fF): cell_fall 37.325 ps against ngspice 39.147 ps |
| ebufn_8 | Z | 7 by 7 (external loads) | none | 0.913 | `TE_B-Z@A~three_state_enable`, input falling, load_third of cell 5,3 (slew 1075.37 ps, load 23.1011 fF outside the pin): cell_rise 334.800 ps against ngspice 350.819 ps |
| inv_1 | Y | 9 by 11 | slews 466.527 and 1075.371 ps, loads 2.45025, 6.542975, 17.47191 and 46.65575 fF | 0.996 | `A-Y`, input rising, centre of cell 6,1 (slew 863.06 ps, load 1.8927 fF): cell_fall 30.087 ps against ngspice 32.079 ps |
| nand2_1 | Y | 9 by 11 | slews 466.527 and 1075.371 ps, loads 2.39157, 6.29723, 16.58118 and 43.65985 fF | 0.927 | `A-Y@B`, input rising, centre of cell 6,0 (slew 863.06 ps, load 0.9083 fF): cell_fall 27.753 ps against ngspice 29.607 ps |

## Cache

The cache key is the SHA-256 of the deck text, the `.spiceinit` text, the digest of every file under the kit's `libs.tech/combined`, and the whole output of `ngspice --version`.
A passed job's result lines go to `build/cache/KEY.meas` through a temporary file and a rename, and an arc deck's full-resolution waveforms go beside them to `build/cache/KEY.waves` (see ECSM waveforms).
An entry that does not parse is deleted and its job runs again, so a second `make` with nothing changed runs no ngspice.
A progress line on the terminal counts jobs, points, cache hits and failures.
Input capacitance is the charge drawn from the input source over the swing, at the middle point of the kit's grid (index 3 of its seven slews and seven loads, wherever a refined grid places that point), for both edges under every side state, and the largest of each edge is written.
Every side state and both edges must give a charge. When an arc fails, its input gets no capacitance and the cell is not written at all. Its `.failed` file and the characterisation's output name each arc (input, output and side state) and edge that gave no charge, and `nisense characterise` fails unless `signoff/pending` lists the cell.
Area is the SIZE of the cell in the kit's LEF.

## Findings and the function proof

`make arcs` runs no ngspice and takes a few seconds.
It writes a listing a cell to `build/arcs/` and compares our functions and arcs with the kit's shipped Liberty in `reports/findings_tt.md`, by truth table for functions and by the side states each timing group covers for arcs.
It also writes our functions as a Liberty function-model library and our truth tables as Verilog, and `synth/prove_functions.tcl` proves each cell equal to its table in Yosys, floating condition included.

## Square-law model and side-state ranking

`squarelaw.tcl` holds the Shichman-Hodges (level 1) model as the reference "Shichman-Hodges model" gives it, and `make check` recomputes the reference's worked values and runs a level 1 inverter in ngspice (`decks/level1_inverter.sp`), whose tpHL and V_M must lie within 2% of the formulas.
`devicefit.tcl` fits KP, VTO and LAMBDA of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` to ngspice sweeps of one device.
`rank.tcl` reduces the network that drives each arc's output edge under each side state to one effective transconductance by nodal analysis, predicts the delay with the discharge-time formula, and ranks the states of each arc.
Every ranking is then checked against ngspice delays at the middle grid point.
The agreement rate is reported and gates nothing.

## Benchmark

`make bench` runs one arc and input edge (a2111oi_1, arc `D1-Y@!A1&A2&!B1&!C1`, input falling, over the cell's committed grid) three ways in one run, with no cache; the grid had 49 points when the figures below were taken.
The ways are our sweep of the grid in one ngspice session, one ngspice process a grid point with the same step control, and the reference of `make check-steps` at every grid point in one session.
It is a timing, not a test.
The figures below come from one run in the clone of commit 368012f after its CI run, while the side-by-side run described below shared the machine with six ngspice threads.

| way | wall time | CPU time | ngspice transient analysis time | transients a point | worst delay error against the reference | worst transition error against the reference |
|---|---|---|---|---|---|---|
| our sweep, one ngspice session for the grid | 15.5 s | 15.2 s | 8.1 s | 2.12 | 0.387 of the allowed (1.053 ps at point 0,5) | 0.065 of the allowed (0.031 ps at point 3,0) |
| one ngspice process a grid point | 359.1 s | 357.4 s | 18.9 s | 2.22 | 0.014 of the allowed (0.080 ps at point 6,5) | 0.118 of the allowed (0.258 ps at point 5,4) |
| reference, one ngspice session | 143.8 s | 142.9 s | 133.3 s | 1.00 | (the reference) | (the reference) |

The allowed error is a tenth of the unseen-point bound, 0.5% or 0.2 ps, whichever is larger.
One process a point takes 23 times the CPU of our sweep, because every process loads the models again, and both ways lie well inside the allowed error.
Our sweep takes 1.91 times the sum of its own transient analysis times, and the rest is the model load, the setup of each transient and the control block.

## Open items

`signoff/pending` lists every part of the plan that is not built yet, every cell not characterised yet and every arc left out of the library with its measured error.
CI prints it on every run, and nothing is released while it holds a row.

## Results

| figure | value | run that made it |
|---|---|---|
| median error of our tables against the kit's (plain netlists, bound 25%) | 20.4% over the eight cells of the full library (15,436 entries), ebufn_8 furthest at 33.2%, nand2_1 nearest at 6.7% | `make signoff` at commit 36c1977 (`reports/signoff_full_tt.md`), which passed liberty 28 of 28, logic 9 of 9 and arcs 519 of 535 with only the 16 Z items open; 20.1% over 17,000 entries in the CI run of commit fe0c1a7 below, whose committed cells have the refined grids of 29 points a cell |
| three-state tables of Z in OpenSTA against ngspice (bound 5% or 2 ps) | worst 0.948 of the allowed error over 30 values | `make check-z` in the CI run of commit fe0c1a7 |
| disable arc against the hand-written second method (bound 10% or 5 ps) | 1-to-Z at 1.5 ns -108.43 ps against -108.27 ps, 0-to-Z at 10 ps +43.63 ps against +43.63 ps | `tests/disable_second.test` in the CI run of commit d1deba3 |
| ECSM playback, CI sample (5% or 2 ps on inv_1's delay and transition) | 3352 points the sampled way and 2258 through the chain, worst 0.482 and 0.581 of the allowed error, 1094 points below inv_1's input capacitance; the three committed cells are NLDM only in the CI library | `make check-ecsm` in the CI run of commit fe0c1a7 (`reports/playback_ci_tt.md`) |
| max_capacitance (pF, a total for Z) | a2111oi_1 Y 0.03284, mux2i_1 Y 0.06875, fa_2 COUT 0.2837 and SUM 0.2833, xnor3_1 X 0.1420, o2bb2ai_4 Y 0.2779, ebufn_8 Z 0.5585, inv_1 Y 0.1412, nand2_1 Y 0.1402 | `make committed` at commit c4ed319, which built the full library (the same figures as at commit 0752015) |
| worst unseen-point error, full library | 0.996 of 5% or 2 ps (inv_1 `A-Y`, input rising, centre of cell 6,1: cell_fall 30.087 ps against ngspice 32.079 ps), every other output at most 0.969 (a2111oi_1), over 133,588 places judged: the centre of every grid cell, and the points a quarter, a third, half, two thirds and three quarters of the way along each of its four sides and along each axis through the centre | `make check-unseen-full WORKERS=6` at commit fe0c1a7 (the last check of every output in `make refine WORKERS=7` at commit 713d4e9, `reports/refine_tt.md`) |
| written ECSM waveforms against the raw output vector of the same run (inv_1, 2 by 2 grid, point 1,1) | largest gap over the 13 points 0.00066 ps rising and 0.00082 ps falling (0.01 ps asserted); the falling waveform set against the rising run misses by 294.44 ps, the rising one with doubled times by 309.30 ps (more than 1 ps asserted) | `tests/ecsm_raw.test` in `make check` in the CI run of commit fe0c1a7 |
| ECSM playback, full library (5% or 2 ps on inv_1's delay and transition) | 7718 points the sampled way, worst 0.482 of the allowed error (a2111oi_1 `D1-Y@!A1&A2&!B1&!C1`, rise_transition point 5,0: inv_1's transition 60.739 ps against 59.311 ps from the full waveform); 5492 points through the chain, worst 0.637 (mux2i_1 `A1-Y@!A0&S`, rise_transition point 7,2: 97.22 ps against 100.42 ps); 2226 points below inv_1's 2.056 fF, which the chain cannot reach | `make check-ecsm-full WORKERS=4` on commit 0752015 (`reports/playback_full_tt.md`) |
| whole timed paths in OpenSTA against ngspice (bound 10%) | six paths (three chains, both input edges), worst -2.69% (path_xnor3 from an input rise, 466.12 ps against 478.99 ps) | `make check-paths` in the CI run of commit fe0c1a7 (`reports/paths_tt.md`) |
| SDF written by OpenSTA and read back | every path's arrival back within 2 fs (allowed 4.5 to 5 fs) | `make check-paths` in the CI run of commit fe0c1a7 |
| Yosys mapping onto the library | all eight cells placed (fa_2 twice), proof SUCCESS with floating nets read as 0 and as 1, on the CI and the full library | `make check-map` in the CI run of commit fe0c1a7, and `bin/nisense map --scope full` at commit 758b810 |
| level 1 inverter in ngspice against the formulas | tpHL 322.15 ps against 322.11 ps, V_M 2.5 V against 2.5 V | `tests/level1.test` in `make check` |
| side-state ranking confirmed by ngspice | 10 of 10 pairs (100%), 66 pairs predicted equal counted apart | `make ranking` at commit e3625cc, `reports/ranking_tt.md` |
| device fits (KP, VTO, LAMBDA) | nfet_01v8 57.7 µA/V², 0.406 V, 0.172/V; pfet_01v8_hvt 21.6 µA/V², -0.670 V, 0.300/V | `make fits` at commit aa6b1bf, `reports/device_fits_tt.md` |

## Measured times

The figures below come from one run of `.ci/run` on a clean clone of commit fe0c1a7 with an empty HOME, on this machine (eight cores, four workers, one thread an ngspice run), with nothing else running.
A deck is one arc and side state with both input edges (one edge for an enable arc, the slews alone for a disable arc) over the cell's committed grid, swept in one ngspice session with the step control described above.
The CI sample is a2111oi_1 (9 slews by 7 loads), xnor3_1 and ebufn_8 (7 by 7 each), inv_1 (9 by 11) and nand2_1 (9 by 11), and the three other cells come from their committed files.
The sample's characterisation also runs ebufn_8's charge deck and one max_capacitance deck an output, which the deck counts below leave out.
The CI run of commit f2c57c9, before the path and mapping checks, took 1042 s in all and 230 s for the sample, and the one of commit 0df586a about twice as long (2301 s in all, 513 s for the sample). The four reference decks of `make check-steps`, the same 64 points in each run, took 523.0 CPU s of ngspice at 0df586a, 236.3 CPU s at f2c57c9, 246.6 CPU s at a8a0815, 173.8 CPU s at d1deba3 and 283.2 CPU s here.

| item | figure |
|---|---|
| one deck of sky130_fd_sc_hd__a2111oi_1 (11 decks) | median 21.7 s, slowest 28.0 s, 2.23 transients a point |
| one deck of sky130_fd_sc_hd__xnor3_1 (12 decks) | median 35.0 s, slowest 39.7 s, 2.13 transients a point |
| one deck of sky130_fd_sc_hd__ebufn_8 (5 decks and the charge of Z) | median 21.1 s, slowest 61.3 s, 2.14 transients a point |
| the deck of sky130_fd_sc_hd__inv_1 | 21.5 s, 2.32 transients a point |
| one deck of sky130_fd_sc_hd__nand2_1 (2 decks) | 26.8 s, 2.33 transients a point |
| characterising the sample on four workers | 245 s wall, 894 CPU s of ngspice, decks running 88% of the workers' time |
| `make check-steps` in CI (both decks from the cache, four reference decks) | 283.2 CPU s and 103.6 s wall for the reference |
| `make check-unseen` in CI (56 decks, 14,396 places) | 3421.5 CPU s and 870.1 s wall |
| `make check-z` in CI (6 decks, 30 values) | 37.1 CPU s and 11.8 s wall, 12.9 s in all |
| `make check-ecsm` in CI (5 sampled decks and 29 chain decks, 5610 points) | 878.5 CPU s and 237.1 s wall |
| `make check-paths` in CI (three chains, six path decks, 46 nodes) | 106.1 CPU s and 41.8 s wall, 43.0 s in all |
| `make check-map` in CI | 0.7 s |
| `make check` (1118 tests and one listed miss, the committed files' key check, the step, unseen-point, three-state, playback, path and mapping checks), after the characterisation and the Python installs | ended 1871 s after the start of CI |
| signoff's faults check (the length, load-unit, parity and reversed-waveform faults, each rebuilt and judged again) | 151 s |
| whole CI run (pending list, characterisation, installs, tests and checks, signoff, histograms) | 2035 s (34 min) |

`make refine WORKERS=4` at commit d3c6464 estimated CI at 32 minutes (1920 s) for these grids: 276 s for the sample's grid and unseen decks, from the costs it fitted, and 1644 s for the rest of CI as the run of commit 0df586a had measured it.
The CI run of commit f2c57c9 measured 1042 s in all, of which the sample's grid and unseen decks took 308 s (230 s and 78 s) and the rest 734 s, so the estimate was 878 s too long: the sample's part was 32 s short and the rest 910 s too long.
`config/unseen.tcl` now gives `make refine` that run's rest of 734 s, with which the same costs give 1010 s against the 1042 s measured.
The run of commit a8a0815 took 1106 s, of which the sample's grid and unseen decks took 372 s (278 s and 94 s) and the rest 734 s again, the path and mapping checks taking 28 s of it.
`make refine WORKERS=7` at commit ab0bd35 estimated CI at 21 minutes (1280 s) for the grids of 13 points a cell: 546 s for the sample's grid and unseen decks and 734 s for the rest. The run of commit d1deba3 took 1002 s, of which the sample's grid and unseen decks took 413 s (160 s and 253 s) and the rest 589 s, on a machine whose decks ran faster than in the runs before.
`make refine WORKERS=7` at commit 713d4e9 estimated CI at 29 minutes (1727 s) for the grids of 29 points a cell: 993 s for the sample's grid and unseen decks and 734 s for the rest. The run of commit fe0c1a7 took 2035 s, of which the sample's grid and unseen decks took 1115 s (245 s and 870 s) and the rest 920 s; its decks ran about half again as long as in the run of commit d1deba3 (a2111oi_1 median 21.7 s against 14.0 s).
In the run of commit fe0c1a7 `make check-steps` compared 64 points with the worst at 0.130 of the allowed error (a2111oi_1 `A1-Y@A2&!B1&!C1&!D1`, input falling, point 1,6, delay 0.730 ps from the reference where 5.626 ps is allowed), and `reports/steps_tt.md` is its report.
`make check-unseen` compared 14,396 places of the CI set with the worst at 0.910 of the allowed error (xnor3_1 `C-X@A&!B`, input rising, a third of the way along the load interval of cell 5,0 at slew 1075.37 ps and load 0.7668 fF, cell_rise 117.540 ps against ngspice 123.142 ps). Its report, one row a place, runs to 2.4 MB, so it stays in `build/reports/unseen_ci_tt.md` and is not committed.
`make check-z` compared 30 values with the worst at 0.948 of the allowed error (the 1-to-Z disable table in the middle of its second slew interval, 38.09 ps: OpenSTA 30.597 ps against ngspice 32.494 ps); `reports/zgate_ci_tt.md` is its report.
`make check-ecsm` compared 3352 points the sampled way and 2258 through the chain, none outside the bound, lists 1094 points that the chain cannot reach, and lists mux2i_1, fa_2 and o2bb2ai_4 as NLDM only; `reports/playback_ci_tt.md` is its report.
Signoff gave `SIGNOFF OPEN`: the liberty (28 of 28), logic (9 of 9), reference and faults checks passed, the arcs check passed 519 of 535 items with the 16 Z items of ebufn_8 open under their `tool:` row, and the median error against the kit's tables was 20.1% over 17,000 entries (plain netlists, bound 25%). The lock check had nothing to judge in the clone, which has no lock beside it.
`make check-paths` compared six paths with the worst at -2.69% (path_xnor3 from an input rise, 466.12 ps against 478.99 ps) and read every chain's SDF back within rounding; `reports/paths_tt.md` is its report. `make check-map` placed all eight cells and both proofs ended in SUCCESS.
The faults check passed its four items; in the run of commit d1deba3 it caught the length fault in the arcs check (`delay/A1-Y@A2&!B1&!C1&!D1/rise` of a2111oi_1, 371.3 ps against 279.2 ps), the load-unit fault in the arcs check (`capacitance/A1` of a2111oi_1, 2034 fF against 1.4 to 1.8 fF), the parity fault in the liberty check (24 arcs of xnor3_1 against the function), and the reversed-waveform fault in `make check-ecsm`, which exited with status 2 and printed `times do not increase`.
`reports/errors_tt.md` is the summary of that run's `make histograms SCOPE=ci`. `liberty/sample_tt.lib` holds inv_1, nand2_1 and ebufn_8 of the CI library that `make ci` built in the main tree from the decks of commit 57f85af, joined by `make sample` at that commit.

At one point the ngspice figure of the unseen-point check was compared with signoff's own simulation: at a2111oi_1's centre of cell 7,4 (slew 1287.69 ps, load 11.7478 fF), `B1-Y@!A1&!A2&!C1&!D1` with the input rising, `make check-unseen-full` at commit 1687655 measured the falling output's delay at 247.71 ps and its transition at 258.757 ps, and signoff's arcs check of the full library ran the same point to 247.1 ps and 259.9 ps.

`make check` on a fresh clone takes longer, because the tests run ngspice through the pool (all 11 decks of a2111oi_1, the device sweeps, the ranking and capacitance decks and a few small ones) and the step check runs its decks, and on a fresh clone nothing is cached.
CI therefore characterises the sample before it runs the tests, so that they read the a2111oi_1 decks from the cache.

## Before and after the step study

`bin/side-by-side e8bbbe0 88c544d` built the full library (`make`) and then the CI sample (`make ci`) of both commits at once on this machine, each in its own git worktree from an empty build tree with two workers.
Commit e8bbbe0 is the first build, whose step control took the ceiling from the faster of both edges, checked it at half the ceiling with `reltol=1e-4` and let ngspice start two threads.
Commit 88c544d has the step control and step doubling above, one thread an ngspice run and one deck an arc.
The `make ci` pair was run again by itself with `TARGETS=ci`, because in the first run it took its decks from the cache that `make` had just filled.

| target | commit | wall time | CPU time (user and system) |
|---|---|---|---|
| `make` (six cells) | e8bbbe0 | 5160 s | 18,730 s |
| `make` (six cells) | 88c544d | 2105 s | 4119 s |
| `make ci` (a2111oi_1 and mux2i_1) | e8bbbe0 | 607 s | 2028 s |
| `make ci` (a2111oi_1 and mux2i_1) | 88c544d | 216 s | 411 s |

The full library now takes 22% of the first build's CPU and 41% of its wall time, and the CI sample 20% of its CPU and 36% of its wall time.
The old commit's wall time gains from its second thread, which its CPU time pays for.
Both full builds ended with status 0, and `make signoff` on the new one ended `SIGNOFF PASS nisense-full` (`reports/signoff_full_tt.md`).
