# Sign-off of the full library at tt

This report records one run of `make signoff` (`signoff run signoff/nisense.toml`, scope `full`) in the main tree at commit 2068fa6, on the library that `make committed` had just written into `build/full/lib/tt/` (through `make`) from the committed grids of `config/grids.tcl`.
The library holds the six cells of the specification, characterised from the kit's plain netlists at tt_025C_1v80, with ebufn_8's three-state arcs and every output's `max_capacitance`.
The last line of the run was `SIGNOFF OPEN nisense-full (not signed off): 5 passed; open: arcs; not applicable: spec, rebuilt, goals`.
The commits after 2068fa6 touch the unseen-point check, `make refine`, the three-state gate and, at bd839c9, the code that measures the logs, without changing what it writes (`make` at bd839c9 wrote cell files equal byte for byte to those that `make` had written just before it), and the grids that `make refine` wrote again hold the same points.

## Checks

| check | verdict | items | what it found |
|---|---|---|---|
| lock | pass | 2 of 2 | the committed copies of the locked files agree with the lock |
| liberty | pass | 22 of 22 | OpenSTA and Yosys read the library with no complaint; pins, conditions and senses agree, the three-state groups included |
| reference | pass | 1 of 1 | median error against the kit's tables 21.2% over 14,444 entries (bound 25%); ebufn_8 is furthest, at 33.2% |
| logic | pass | 7 of 7 | every output of the six cells does in ngspice what its function says |
| arcs | open | 492 of 508 | every delay and slew table of the five cells without a three-state output, and the capacitances, within their bounds; the 16 items of ebufn_8's Z stand open under the `tool:` row below |
| faults | pass | 3 of 3 | each planted fault was caught (below) |

The spec, rebuilt and goals checks had nothing to judge.
The faults check took 359 s of the run.

## The open row

signoff's arcs check places a table's `index_2` itself as the capacitor outside Z, while OpenSTA adds Z's own capacitance to the capacitor outside the pin and looks the table up at that total, which is how our Z tables and the kit's are indexed.
All 16 Z items failed, and no other item of the run: both edges of `A-Z@!TE_B` and of the two enable arcs, delay and slew, at a grid point and between points, each slower in signoff's ngspice than in the table.
For instance `delay/A-Z@!TE_B/rise` gave 96.99 ps in the table at an index of 26.5 fF (13.8 fF outside the pin plus Z's 12.70 fF), and 124.3 ps in signoff's ngspice with 26.5 fF outside the pin.
They stand under one `tool:` row of `signoff/pending` (`nisense:arcs:sky130_fd_sc_hd__ebufn_8/tt/*-Z@*`), which signoff printed as open, so the run ends `SIGNOFF OPEN`.
Our own gate stands in, `make check-z`: OpenSTA's `report_dcalc` with the external load set on Z against our ngspice at that load, at a grid point and a point between grid points of every Z table, within 5% or 2 ps.
On the CI library of the same decks it compared 20 values with the worst at 0.459 of the allowed error, and the grid points agreed to 0.003 ps.

signoff does not simulate the three_state_disable arcs (its note says so); `tests/disable_second.test` holds them against a hand-written fixture deck.

## Planted faults

| fault | caught by | item |
|---|---|---|
| doubled length of X4 in a2111oi_1's PMOS stack (`tests/faults/length_doubled.patch`) | arcs | `delay/A1-Y@A2&!B1&!C1&!D1/rise`, 371.3 ps in the table against 279.2 ps from ngspice |
| load unit written 1000 times too large (`tests/faults/load_unit.patch`) | arcs | `capacitance/A1` of a2111oi_1, 2034 fF in the library against 1.421 to 1.825 fF from ngspice; the run failed all 508 arcs items |
| inverted parity of xnor3_1's first side literal in `when` (`tests/faults/xnor3_parity.patch`) | liberty | `sky130_fd_sc_hd__xnor3_1/tt/senses`, 24 arcs against the function |

## What the library leaves out

No arc is left out for a miss, and no cell.
