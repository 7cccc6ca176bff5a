# Sign-off of the full library at tt

This report records one run of `make signoff` (`signoff run signoff/nisense.toml`, scope `full`, signoff 1.6c) in the main tree at commit 36c1977, whose work tree differed from the commit only in README.md.
The library in `build/full/lib/tt/` was the one that `make committed` had just written (through `make`) from the grids of `config/grids.tcl`, every deck from the cache that `make refine WORKERS=4` at commit d3c6464 had filled from empty.
It holds the eight cells of the locked specification, characterised from the kit's plain netlists at tt_025C_1v80, with ebufn_8's three-state arcs, an ECSM waveform at every grid point and every output's `max_capacitance`.
The last line of the run was `SIGNOFF OPEN nisense-full (not signed off): 5 passed; open: arcs; not applicable: spec, rebuilt, goals`, and the run took 490 s.

## Checks

| check | verdict | items | what it found |
|---|---|---|---|
| lock | pass | 2 of 2 | the committed copies of the locked files, `nisense.limits.toml` with inv_1 and nand2_1 among them, agree with the lock |
| liberty | pass | 28 of 28 | OpenSTA and Yosys read the library with no complaint, every cell of the library is in `library.cells` (`tt/listed`), and pins, conditions and senses agree |
| reference | pass | 1 of 1 | median error against the kit's tables 20.4% over 15,436 entries (bound 25%); ebufn_8 is furthest, at 33.2% |
| logic | pass | 9 of 9 | every output of the eight cells does in ngspice what its function says |
| arcs | open | 519 of 535 | every delay and slew table of the seven cells without a three-state output, and the capacitances, within their bounds; the 16 items of ebufn_8's Z stand open under the `tool:` row below |
| faults | pass | 4 of 4 | each planted fault was caught (below), in 484 s |

The spec, rebuilt and goals checks had nothing to judge.
With inv_1 and nand2_1 in the locked list, the `tool:` row that had kept them out of signoff's judgement was removed before this run, and nothing of theirs failed.

## Kit median by cell

The medians below were computed from signoff's `models/reference.tt.csv` of this run, as the absolute difference over the kit's value, and their whole median is the 20.4% that signoff reported.

| cell | entries | median error against the kit |
|---|---|---|
| a2111oi_1 | 2772 | 19.6% |
| mux2i_1 | 1344 | 8.8% |
| fa_2 | 3528 | 20.6% |
| xnor3_1 | 2352 | 25.0% |
| o2bb2ai_4 | 3888 | 23.8% |
| ebufn_8 | 392 | 33.2% |
| inv_1 | 440 | 11.4% |
| nand2_1 | 720 | 6.7% |

## The open row

signoff's arcs check places a table's `index_2` itself as the capacitor outside Z, while OpenSTA adds Z's own capacitance to the capacitor outside the pin and looks the table up at that total, which is how our Z tables and the kit's are indexed.
All 16 Z items failed, and no other item of the run: both edges of `A-Z@!TE_B` and of the two enable arcs, delay and slew, at a grid point and between points, each slower in signoff's ngspice than in the table.
For instance `delay/A-Z@!TE_B/rise` gave 96.99 ps in the table at an index of 26.5 fF (13.8 fF outside the pin plus Z's 12.70 fF), and 124.3 ps in signoff's ngspice with 26.5 fF outside the pin.
They stand under one `tool:` row of `signoff/pending` (`nisense:arcs:sky130_fd_sc_hd__ebufn_8/tt/*-Z@*`), which signoff printed as open, so the run ends `SIGNOFF OPEN`.
Our own gate stands in, `make check-z`: OpenSTA's `report_dcalc` with the external load set on Z against our ngspice at that load, at a grid point and a point between grid points of every Z table, within 5% or 2 ps, in CI.

signoff does not simulate the three_state_disable arcs (its note says so); `tests/disable_second.test` holds them against a hand-written fixture deck.

## Planted faults

| fault | caught by | item |
|---|---|---|
| doubled length of the D1 pfet in a2111oi_1's PMOS stack (`tests/faults/length_doubled.patch`) | arcs | `delay/A1-Y@A2&!B1&!C1&!D1/rise`, 371.3 ps in the table against 279.2 ps from ngspice |
| load unit written 1000 times too large (`tests/faults/load_unit.patch`) | arcs | `capacitance/A1` of a2111oi_1, 2034 fF in the library against 1.421 to 1.825 fF from ngspice |
| inverted parity of xnor3_1's first side literal in `when` (`tests/faults/xnor3_parity.patch`) | liberty | `sky130_fd_sc_hd__xnor3_1/tt/senses`, 24 arcs against the function |
| reversed point order of one falling ECSM waveform (`tests/faults/ecsm_reversed.patch`) | `make check-ecsm` | the command exited with status 2 and printed `times do not increase` |

## What the library leaves out

No arc is left out for a miss, and no cell.
