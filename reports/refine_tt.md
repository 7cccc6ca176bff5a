# Grid refinement (tt)

Written by `bin/nisense refine --corner tt --workers 4` (make refine) at commit d3c6464, in 31 min, with config/grids.tcl.
Each round characterised every cell on its grid of the round and looked up the tables at the centres of the grid cells of every output that changed in the round before (every output in round 1).
A centre misses when its delay or transition lies outside 5% or 2 ps of ngspice's, whichever is larger, and share is the larger ratio of error to allowed error.
The side midpoints of a missed cell choose the axis: the axis whose sides miss more gains the cell's arithmetic midpoint (slews in ns, loads in pF).

| round | output | centres missed (grid cell: centre, slew sides, load sides) | points added |
|---|---|---|---|
| 1 | sky130_fd_sc_hd__a2111oi_1/Y | 4,0: 1.17, 1.06, 0.17; 4,1: 1.11, 1.06, 0.23; 4,2: 1.02, 0.87, 0.29; 5,0: 1.88, 2.00, 0.18; 5,1: 2.32, 1.98, 0.45; 5,2: 1.84, 1.98, 0.77; 5,3: 1.35, 1.15, 0.55; 5,4: 1.11, 0.82, 0.46 | index_1 1.075371, index_1 0.466527 |
| 1 | sky130_fd_sc_hd__mux2i_1/Y | 5,0: 1.81, 1.72, 0.29; 5,1: 1.69, 1.72, 0.73; 5,2: 1.33, 1.05, 0.62; 5,3: 1.15, 0.75, 0.56; 5,4: 1.03, 0.61, 0.52 | index_1 1.075371 |
| 1 | sky130_fd_sc_hd__o2bb2ai_4/Y | 4,0: 1.14, 1.10, 0.05; 4,1: 1.08, 1.05, 0.21; 4,2: 1.09, 0.86, 0.44; 4,3: 1.10, 0.67, 0.61; 5,0: 1.56, 1.56, 0.08; 5,1: 2.07, 1.85, 0.44; 5,2: 1.93, 1.85, 1.15; 5,3: 1.55, 1.03, 0.94; 5,4: 1.30, 0.70, 0.83 | index_1 1.075371, index_1 0.466527, index_2 0.05941205, index_2 0.00752288 |
| 1 | sky130_fd_sc_hd__inv_1/Y | 3,1: 1.13, 0.61, 0.59; 3,2: 1.10, 0.58, 0.63; 4,0: 1.24, 0.94, 0.50; 4,1: 1.59, 0.94, 0.93; 4,2: 1.34, 0.76, 0.80; 4,3: 1.18, 0.59, 0.71; 5,0: 1.81, 1.38, 0.70; 5,1: 3.29, 1.38, 1.83; 5,2: 1.86, 1.27, 1.24; 5,3: 1.42, 0.76, 0.89; 5,4: 1.20, 0.58, 0.73 | index_1 1.075371, index_1 0.466527, index_1 0.2023925, index_2 0.04665575, index_2 0.01747191, index_2 0.006542975, index_2 0.00245025 |
| 1 | sky130_fd_sc_hd__nand2_1/Y | 4,0: 1.22, 1.00, 0.40; 4,1: 1.19, 0.82, 0.57; 4,2: 1.15, 0.66, 0.64; 4,3: 1.07, 0.54, 0.63; 5,0: 1.99, 1.58, 0.58; 5,1: 1.92, 1.58, 1.21; 5,2: 1.47, 0.93, 0.87; 5,3: 1.26, 0.67, 0.75; 5,4: 1.10, 0.54, 0.66 | index_1 1.075371, index_1 0.466527, index_2 0.04365985, index_2 0.01658118, index_2 0.00239157 |
| 2 | every output checked | none | none |

| output | grid | worst centre of the last check |
|---|---|---|
| sky130_fd_sc_hd__a2111oi_1/Y | 9 slews by 7 loads | D1-Y@!A1&A2&!B1&!C1 rise input, centre of cell 6,1 (slew 863.06 ps, load 1.4887 fF): cell_fall, 0.969 of the allowed error, delay 37.568 ps against ngspice 39.506, transition 110.553 ps against 111.541 |
| sky130_fd_sc_hd__mux2i_1/Y | 8 slews by 7 loads | A0-Y@A1&!S rise input, centre of cell 4,0 (slew 466.53 ps, load 0.8179 fF): cell_fall, 0.994 of the allowed error, delay 47.596 ps against ngspice 50.085, transition 93.230 ps against 94.869 |
| sky130_fd_sc_hd__fa_2/COUT | 7 slews by 7 loads | B-COUT@!A&CIN fall input, centre of cell 4,0 (slew 466.53 ps, load 0.9732 fF): fall_transition, 0.999 of the allowed error, delay 399.637 ps against ngspice 403.595, transition 38.548 ps against 36.550 |
| sky130_fd_sc_hd__fa_2/SUM | 7 slews by 7 loads | CIN-SUM@!A&!B fall input, centre of cell 4,0 (slew 466.53 ps, load 0.9713 fF): fall_transition, 0.771 of the allowed error, delay 438.736 ps against ngspice 439.671, transition 45.657 ps against 43.962 |
| sky130_fd_sc_hd__xnor3_1/X | 7 slews by 7 loads | C-X@A&!B rise input, centre of cell 5,1 (slew 1075.37 ps, load 2.3412 fF): cell_rise, 0.908 of the allowed error, delay 139.373 ps against ngspice 146.005, transition 53.672 ps against 54.401 |
| sky130_fd_sc_hd__o2bb2ai_4/Y | 9 slews by 9 loads | B2-Y@!A1_N&!A2_N&!B1 rise input, centre of cell 7,4 (slew 1287.69 ps, load 21.1412 fF): cell_fall, 0.995 of the allowed error, delay 143.966 ps against ngspice 151.505, transition 184.097 ps against 187.106 |
| sky130_fd_sc_hd__ebufn_8/Z | 7 slews by 7 loads | TE_B-Z@A~three_state_enable fall input, centre of cell 5,3 (slew 1075.37 ps, load 27.7517 fF): cell_rise, 0.882 of the allowed error, delay 356.607 ps against ngspice 373.067, transition 209.612 ps against 213.630 |
| sky130_fd_sc_hd__inv_1/Y | 10 slews by 11 loads | A-Y rise input, centre of cell 7,1 (slew 863.06 ps, load 1.8927 fF): cell_fall, 0.996 of the allowed error, delay 30.087 ps against ngspice 32.079, transition 104.742 ps against 105.954 |
| sky130_fd_sc_hd__nand2_1/Y | 9 slews by 10 loads | A-Y@B rise input, centre of cell 3,3 (slew 202.39 ps, load 6.2972 fF): cell_fall, 0.968 of the allowed error, delay 99.248 ps against ngspice 104.298, transition 79.676 ps against 81.373 |

- wrote config/grids.tcl
- CI estimate: 32 min (1920 s), of which the CI sample's grid and unseen decks take 276 s (93 decks, 3932 points on 4 workers, at sky130_fd_sc_hd__a2111oi_1 4.62 s a deck and 0.0883 s a point; sky130_fd_sc_hd__xnor3_1 3.62 s a deck and 0.2988 s a point; sky130_fd_sc_hd__ebufn_8 3.79 s a deck and 0.5121 s a point; sky130_fd_sc_hd__inv_1 3.51 s a deck and 0.0492 s a point; sky130_fd_sc_hd__nand2_1 3.78 s a deck and 0.0703 s a point) and the rest of CI 1644 s
