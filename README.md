# nisense

nisense derives the timing view of a standard cell from its transistor netlist.
It reads a cell of sky130_fd_sc_hd from the kit's SPICE netlist, finds its function and every input-to-output arc by switch-level evaluation, simulates each arc in ngspice over the kit's slew-by-load grid, and writes Liberty (NLDM) that OpenSTA and Yosys read.
Every number in the written Liberty comes from one of our own ngspice runs, and each table can be traced back to its deck under `build/runs/`.
The kit's Liberty is read for its header and its index points only, never for a value.

## Commands

| command | what it does |
|---|---|
| `make` | characterises every cell of the library into `build/full/lib/tt/nisense__tt_025C_1v80.lib` |
| `make check` | runs the unit tests (`tclsh tests/all.tcl`), which end with `N passed, N failed` and fail on a case name that repeats |
| `make ci` | characterises the CI sample into `build/ci/lib/tt/` |
| `make signoff` | runs `signoff run signoff/nisense.toml` on the full library |
| `make arcs` | lists the functions and arcs of every cell of the library in `build/arcs/`, writes `reports/findings_tt.md` and proves the functions in Yosys, with no simulation |
| `make fits` | fits KP, VTO and LAMBDA of the kit's two devices to ngspice DC sweeps, into `reports/device_fits_tt.md` |
| `make ranking` | ranks the side states of every arc by the square-law strength of the driving network and checks the order in ngspice, into `reports/ranking_tt.md` |
| `make bench` | times one deck three ways (not a test): our sweep, one ngspice process a point, and ngspice's own transient time |
| `make fault-shift` | characterises a2111oi_1 in two copies of the committed tree, one with the length fault planted, and writes `reports/faults_tt.md` from both and from signoff's clean and fault runs |
| `make sample` | copies the CI library to `liberty/sample_tt.lib`, naming the commit |
| `make rebuild` | builds again every library under `build/` (the planted faults use it), and fails when there is none |
| `bin/nisense characterise --scope S --corner C --workers N CELL...` | the characterisation step alone |
| `bin/nisense findings --corner C` | the findings report alone |

`make WORKERS=N` sets the number of ngspice processes that run at once (two by default).
Each ngspice run has one thread and its own run folder. `OMP_NUM_THREADS=1` alone is not enough for ngspice 45, which starts a second thread unless `.spiceinit` sets `num_threads=1`, so the pool writes that line into every run folder.

## Tools

nisense needs Tcl 8.6 (`tclsh`), ngspice 45, the sky130A PDK under `$PDK_ROOT`, and `signoff`.
`signoff` is the project's sign-off tool.
`signoff run signoff/nisense.toml` simulates the written Liberty again and compares it with ngspice and with the kit's tables, and only a run whose last line is `SIGNOFF PASS` is signed off.
`.ci/run` installs the Debian packages it uses, prints `signoff/pending`, characterises the CI sample afresh (`make ci`), runs `make check` and then `signoff run signoff/nisense.toml -D scope=ci`.
The tests read the CI sample's decks from the cache, which is why the characterisation comes first.
The locked files of the specification are committed under `signoff/`, and signoff's own `lock` check compares them with the lock.

## How a cell is characterised

1. `netlist.tcl` reads the cell's subcircuit and classifies each signal port: an input reaches only gates, an output reaches a drain or a source.
2. `stages.tcl` and `switch.tcl` evaluate the cell for every input vector with a ternary switch-level model, and `logic.tcl` writes each output's function as a minimum sum of products.
3. `arcs.tcl` finds every arc by Boolean difference. Each side state under which an input changes an output becomes its own timing group with a `when`. Where an input floats the output, its driving edge gives a three_state_enable arc and the other edge a three_state_disable arc.
4. `header.tcl` reads the corner's header (units, thresholds, slew derate, operating conditions, `voltage_map`, `default_max_transition`) and the kit's index points for the cell.
5. `deck.tcl` writes one deck an arc, side state and input edge from `decks/arc_sweep.sp`. The deck sweeps the whole grid in one ngspice session with `alterparam` and `reset`, and prints one line a point.
6. `pool.tcl` runs the decks, at most two at once, and keeps each passed result in `build/cache/`. A job passes only with exit status 0, the end marker, a line for every grid point and no line with `Error`.
7. `measure.tcl` turns each line into a delay and a transition. A failed measure, a second crossing of a threshold, an output that ends more than 1% of the supply from its rail, or a point that did not converge fails the arc. A failed arc also leaves its input without a charge under that side state, so the whole cell fails and is not written (see the input capacitance below).
8. `liberty.tcl` writes one file a cell, and `nisense liberty` joins them under the corner's header.

The input ramp is linear, and its 20% to 80% time is the index slew times `slew_derate_from_library`.

## Step control and convergence

The grid is swept row by row in order of load, and each point takes its time-step ceiling and stop time from the point before it on the same row.
The ceiling is a fortieth of the faster of the input's 20% to 80% time and the neighbour's output transition, and the stop time covers the ramp, five times the neighbour's delay and ten times its transition.
The first point of a row is a probe with a ceiling from the input alone and a stop time that grows with the load.
A point runs again only when its own output edge turns out faster than twenty ceilings, and its stop time doubles (twice at most) when the output has not settled by then.
Every point then runs a second time with half the ceiling and `reltol=1e-4`, and it has converged when delay, transition and every crossing the deck measures agree within 0.5% or 0.1 ps.
Otherwise the ceiling is halved again, two more times at most, and a point that still has not converged fails its arc with its spread.
All of this happens inside the deck's control block, so a whole grid stays in one ngspice session, and the deck reports the transients each point took.

## Cache

The cache key is the SHA-256 of the deck text, the `.spiceinit` text, the digest of every file under the kit's `libs.tech/combined`, and the whole output of `ngspice --version`.
A passed job's result lines go to `build/cache/KEY.meas` through a temporary file and a rename.
An entry that does not parse is deleted and its job runs again, so a second `make` with nothing changed runs no ngspice.
A progress line on the terminal counts jobs, points, cache hits and failures.
Input capacitance is the charge drawn from the input source over the swing, at the middle point of the grid, for both edges under every side state, and the largest of each edge is written.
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

`make bench` runs one deck (a2111oi_1, arc `D1-Y@!A1&A2&!B1&!C1`, input falling, 49 points) three ways in one run, with no cache.
It is a timing, not a test.
The figures below come from one run on this machine, with the code that commit bc22bd8 holds and nothing else running.

| way | wall time | ngspice transient analysis time | transients a point |
|---|---|---|---|
| our sweep, one ngspice session for the grid | 20.2 s | 15.8 s | 2.06 |
| one ngspice process a grid point | 145.7 s | 11.3 s | 2.22 |

One process a point takes 7.2 times the wall time of our sweep, because every process loads the models again.
Our sweep takes 1.28 times the sum of its own transient analysis times, which is the floor for this deck.
In the CI run of commit e3625cc (see Measured times) the decks of a2111oi_1 averaged 2.08 transients a point and those of mux2i_1 2.09.
The benchmark fails when a log lacks a timing line for any of its transients, in the one-process-a-point runs too.

## Open items

`signoff/pending` lists every part of the plan that is not built yet, every cell not characterised yet and every arc left out of the library with its measured error.
CI prints it on every run, and nothing is released while it holds a row.

## Results

| figure | value | run that made it |
|---|---|---|
| median error of our tables against the kit's (plain netlists, bound 25%) | 15.0% (a2111oi_1 and mux2i_1) | signoff in the CI run of commit e3625cc below |
| level 1 inverter in ngspice against the formulas | tpHL 322.15 ps against 322.11 ps, V_M 2.5 V against 2.5 V | `tests/level1.test` in `make check` |
| side-state ranking confirmed by ngspice | 10 of 10 pairs (100%), 66 pairs predicted equal counted apart | `make ranking` at commit e3625cc, `reports/ranking_tt.md` |
| device fits (KP, VTO, LAMBDA) | nfet_01v8 57.7 µA/V², 0.406 V, 0.172/V; pfet_01v8_hvt 21.6 µA/V², -0.670 V, 0.300/V | `make fits` at commit aa6b1bf, `reports/device_fits_tt.md` |

## Measured times

The figures below come from one run of `.ci/run` on a clean clone of commit e3625cc with an empty HOME, on this machine (eight cores, two workers, one thread an ngspice run, while a third ngspice process of another run shared the machine).
A deck is one arc, side state and input edge over the 7 by 7 grid, swept in one ngspice session with the neighbour-guided step control and the convergence run described above.

| item | figure |
|---|---|
| one deck of sky130_fd_sc_hd__a2111oi_1 (22 decks) | median 35.5 s, slowest 49.6 s, 2.08 transients a point |
| one deck of sky130_fd_sc_hd__mux2i_1 (12 decks) | median 37.9 s, slowest 46.0 s, 2.09 transients a point |
| characterising both cells on two workers | 569 s |
| `make check` run again in the same clone after CI, with the cache the characterisation filled | 55 s, 626 cases |
| signoff's faults check (the length fault, rebuilt and judged again) | 450 s |
| whole CI run (pending list, characterisation, tests, signoff) | 1113 s |

In the same run signoff gave `SIGNOFF OPEN`: the logic, reference, arcs and faults checks passed (128 of 128 arc items), the median error against the kit's tables was 15.0% (plain netlists, bound 25%), and the liberty check held the four cells outside the CI sample open as listed.
The arcs check judged 128 items where the run of commit 400ed4c judged 136, because `B1-Y@!A1&!A2&!C1&!D1` of a2111oi_1 is now left out (its row in `signoff/pending` gives the point and the error).
`liberty/sample_tt.lib` is that run's CI library, copied by `make sample` in the same clone.

`make check` on a fresh clone takes far longer, because the tests run ngspice through the pool (all 22 decks of a2111oi_1, the device sweeps, the ranking and capacitance decks and a few small ones) and on a fresh clone nothing is cached.
On a fresh clone of commit e3625cc it took 476 s for the same 626 cases, while two other runs of two ngspice processes each shared the machine.
CI therefore characterises the sample before it runs the tests, so that they read the a2111oi_1 decks from the cache.
