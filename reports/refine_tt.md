# Grid refinement (tt)

Written by `bin/nisense refine --corner tt --workers 7` (make refine) at commit 713d4e9, in 182 min, with config/grids.tcl.
Each round characterised every cell on its grid of the round and looked up the tables of every output that changed in the round before (every output in round 1) at the 29 points of each grid cell: its centre, and the points a quarter, a third, half, two thirds and three quarters of the way along each of its four sides and along each axis through the centre.
A point misses when its delay or transition lies outside 5% or 2 ps of ngspice's, whichever is larger, and share is the larger ratio of error to allowed error.
The points on the sides of a cell with a missed point choose the axis: the axis whose sides miss more gains the cell's arithmetic midpoint (slews in ns, loads in pF), and the other axis as well when its sides miss.

| round | output | cells missed (grid cell: worst point, slew sides, load sides) | points added |
|---|---|---|---|
| 1 | sky130_fd_sc_hd__a2111oi_1/Y | 4,0: 1.17, 1.06, 0.26; 4,1: 1.14, 1.06, 0.23; 4,2: 1.04, 0.87, 0.30; 5,0: 2.00, 2.00, 0.19; 5,1: 2.32, 1.98, 0.45; 5,2: 2.04, 1.98, 0.85; 5,3: 1.42, 1.15, 0.58; 5,4: 1.14, 0.82, 0.47 | index_1 1.075371, index_1 0.466527 |
| 1 | sky130_fd_sc_hd__mux2i_1/Y | 4,0: 1.03, 0.96, 0.18; 4,1: 1.00, 0.81, 0.31; 5,0: 1.84, 1.72, 0.29; 5,1: 1.86, 1.72, 0.77; 5,2: 1.40, 1.05, 0.67; 5,3: 1.19, 0.76, 0.60; 5,4: 1.06, 0.61, 0.54 | index_1 1.075371, index_1 0.466527 |
| 1 | sky130_fd_sc_hd__fa_2/COUT | 4,0: 1.12, 1.12, 0.10; 4,1: 1.12, 1.12, 0.22 | index_1 0.466527 |
| 1 | sky130_fd_sc_hd__fa_2/SUM | 4,0: 1.03, 1.03, 0.09 | index_1 0.466527 |
| 1 | sky130_fd_sc_hd__o2bb2ai_4/Y | 4,0: 1.16, 1.10, 0.05; 4,1: 1.11, 1.05, 0.21; 4,2: 1.13, 0.86, 0.46; 4,3: 1.15, 0.67, 0.64; 5,0: 1.58, 1.56, 0.08; 5,1: 2.07, 1.85, 0.44; 5,2: 2.15, 1.85, 1.38; 5,3: 1.66, 1.03, 1.05; 5,4: 1.38, 0.70, 0.89; 5,5: 1.03, 0.53, 0.74 | index_1 1.075371, index_1 0.466527, index_2 0.1669628, index_2 0.05941205, index_2 0.0211412, index_2 0.00752288 |
| 1 | sky130_fd_sc_hd__inv_1/Y | 3,1: 1.18, 0.61, 0.62; 3,2: 1.14, 0.58, 0.67; 4,0: 1.24, 0.94, 0.50; 4,1: 1.71, 0.94, 1.04; 4,2: 1.42, 0.75, 0.87; 4,3: 1.23, 0.59, 0.76; 5,0: 1.80, 1.38, 0.70; 5,1: 3.29, 1.38, 1.83; 5,2: 2.06, 1.27, 1.44; 5,3: 1.51, 0.76, 0.97; 5,4: 1.25, 0.58, 0.78 | index_1 1.075371, index_1 0.466527, index_2 0.04665575, index_2 0.01747191, index_2 0.006542975, index_2 0.00245025 |
| 1 | sky130_fd_sc_hd__nand2_1/Y | 4,0: 1.26, 1.00, 0.40; 4,1: 1.24, 0.82, 0.60; 4,2: 1.20, 0.65, 0.67; 4,3: 1.11, 0.54, 0.66; 5,0: 1.99, 1.58, 0.58; 5,1: 2.19, 1.58, 1.50; 5,2: 1.57, 0.93, 0.96; 5,3: 1.33, 0.67, 0.81; 5,4: 1.15, 0.54, 0.71 | index_1 1.075371, index_1 0.466527, index_2 0.04365985, index_2 0.01658118, index_2 0.00629723, index_2 0.00239157 |
| 2 | every output checked | none | none |

| output | grid | worst point of the last check |
|---|---|---|
| sky130_fd_sc_hd__a2111oi_1/Y | 9 slews by 7 loads | D1-Y@!A1&A2&!B1&!C1 rise input, centre of cell 6,1 (slew 863.06 ps, load 1.4887 fF): cell_fall, 0.969 of the allowed error, delay 37.568 ps against ngspice 39.506, transition 110.553 ps against 111.541 |
| sky130_fd_sc_hd__mux2i_1/Y | 9 slews by 7 loads | A1-Y@A0&S rise input, load_quarter of cell 7,1 (slew 1287.69 ps, load 1.4967 fF): cell_fall, 0.925 of the allowed error, delay 40.462 ps against ngspice 42.424, transition 193.544 ps against 194.289 |
| sky130_fd_sc_hd__fa_2/COUT | 8 slews by 7 loads | CIN-COUT@!A&B rise input, load_third of cell 6,2 (slew 1075.37 ps, load 6.8238 fF): cell_rise, 0.674 of the allowed error, delay 316.720 ps against ngspice 327.761, transition 77.002 ps against 77.729 |
| sky130_fd_sc_hd__fa_2/SUM | 8 slews by 7 loads | CIN-SUM@!A&!B rise input, load_third of cell 6,1 (slew 1075.37 ps, load 2.3491 fF): cell_rise, 0.673 of the allowed error, delay 234.873 ps against ngspice 243.054, transition 46.385 ps against 47.093 |
| sky130_fd_sc_hd__xnor3_1/X | 7 slews by 7 loads | C-X@A&B rise input, slew_low_third of cell 3,0 (slew 175.75 ps, load 0.5000 fF): fall_transition, 0.936 of the allowed error, delay 147.639 ps against ngspice 152.113, transition 25.013 ps against 23.141 |
| sky130_fd_sc_hd__o2bb2ai_4/Y | 9 slews by 11 loads | B2-Y@!A1_N&A2_N&!B1 rise input, centre of cell 6,1 (slew 863.06 ps, load 2.6769 fF): cell_fall, 0.911 of the allowed error, delay 37.325 ps against ngspice 39.147, transition 89.197 ps against 89.716 |
| sky130_fd_sc_hd__ebufn_8/Z | 7 slews by 7 loads | TE_B-Z@A~three_state_enable fall input, load_third of cell 5,3 (slew 1075.37 ps, load 23.1011 fF): cell_rise, 0.913 of the allowed error, delay 334.800 ps against ngspice 350.819, transition 196.651 ps against 200.613 |
| sky130_fd_sc_hd__inv_1/Y | 9 slews by 11 loads | A-Y rise input, centre of cell 6,1 (slew 863.06 ps, load 1.8927 fF): cell_fall, 0.996 of the allowed error, delay 30.087 ps against ngspice 32.079, transition 104.742 ps against 105.954 |
| sky130_fd_sc_hd__nand2_1/Y | 9 slews by 11 loads | A-Y@B rise input, centre of cell 6,0 (slew 863.06 ps, load 0.9083 fF): cell_fall, 0.927 of the allowed error, delay 27.753 ps against ngspice 29.607, transition 101.076 ps against 102.318 |

- wrote config/grids.tcl
- CI estimate: 29 min (1727 s), of which the CI sample's grid and unseen decks take 993 s (93 decks, 17836 points on 4 workers, at sky130_fd_sc_hd__a2111oi_1 3.44 s a deck and 0.1174 s a point; sky130_fd_sc_hd__xnor3_1 8.62 s a deck and 0.2672 s a point; sky130_fd_sc_hd__ebufn_8 3.75 s a deck and 0.5019 s a point; sky130_fd_sc_hd__inv_1 3.52 s a deck and 0.0649 s a point; sky130_fd_sc_hd__nand2_1 3.79 s a deck and 0.0835 s a point) and the rest of CI 734 s
