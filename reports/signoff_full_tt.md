# Sign-off of the full library at tt

This report records one run of `make signoff` (`signoff run signoff/nisense.toml`, scope `full`) in the main tree at commit 1687655, on the library that `make` wrote into `build/full/lib/tt/` from the committed grids of `config/grids.tcl` (the run of `make check-unseen-full` at the same commit built it, every deck from the cache that `make refine` had filled).
The library holds the six cells of the specification, characterised from the kit's plain netlists at tt_025C_1v80.
The last line of the run was `SIGNOFF PASS nisense-full: 6 passed; not applicable: spec, rebuilt, goals`, as in the run of commit 88c544d that this report replaces.

## Checks

| check | verdict | items | what it found |
|---|---|---|---|
| lock | pass | 2 of 2 | the committed copies of the locked files agree with the lock |
| liberty | pass | 22 of 22 | OpenSTA and Yosys read the library with no complaint; pins, conditions and senses agree |
| reference | pass | 1 of 1 | median error against the kit's tables 20.8% over 14,248 entries (bound 25%); xnor3_1 is furthest, at 25% |
| logic | pass | 7 of 7 | every output of the six cells does in ngspice what its function says |
| arcs | pass | 499 of 499 | every delay and slew table within 5% or 2 ps of ngspice at one grid point and one between points; capacitance within a factor of 1.35 |
| faults | pass | 1 of 1 | the doubled length in the a2111oi_1 PMOS stack was caught by the arcs check (`delay/A1-Y@A2&!B1&!C1&!D1/rise`, 371.3 ps in the table against 279.2 ps from ngspice) |

The spec, rebuilt and goals checks had nothing to judge.
The faults check took 200 s of the run.

## What changed since the run of commit 88c544d

The two arcs of a2111oi_1 that were left out for missing between grid points are back, because `make refine` added the slews 466.527 ps and 1075.371 ps to the cell's grid.
The arcs check now judges 499 items instead of 483, eight for each of the two arcs, and all pass: between grid points `D1-Y@!A1&A2&!B1&!C1` gave 60.99 ps against ngspice 60.97 ps (falling output) and 444.4 ps against 444.4 ps (rising), and `B1-Y@!A1&!A2&!C1&!D1` 242.8 ps against 247.1 ps (falling, slew 1288 ps, load 11.75 fF) and 305.7 ps against 307.8 ps (rising).
The reference check compares more entries (14,248 against 11,368) because the refined grids of a2111oi_1, mux2i_1 and o2bb2ai_4 have more points, and it interpolates the kit's tables at them.

## What the library leaves out

The liberty check noted that ebufn_8 has no three_state_enable or three_state_disable arcs, and TE_B has no capacitance, because the three-state benches are not part of the library yet (`brief:three-state` in `signoff/pending`).
No arc is left out for a miss.
