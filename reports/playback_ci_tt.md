# ECSM playback (tt, ci library)

Written by `bin/nisense playback --scope ci --corner tt --workers 4` at commit fe0c1a7, from the library nisense__tt_025C_1v80.lib.

Every waveform of every grid point of the cells that CI characterises (sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__xnor3_1, sky130_fd_sc_hd__ebufn_8, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1) is played into sky130_fd_sc_hd__inv_1, which drives 8.226 fF (4 times its input capacitance of 2.056 fF in this library).
The committed cells sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__fa_2, sky130_fd_sc_hd__o2bb2ai_4 are NLDM only in the CI library. Their waveforms are written and played in the full library by `make check-ecsm-full`.
The sampled way plays the 13 ECSM points, extended along their end segments to the rails, against every sample of the same characterisation run. The chain way plays them against the cell itself driving the receiver and the rest of the grid load, from the same input ramp.
The receiver's delay and transition must agree within 5% or 2 ps, whichever is larger. Share is the larger ratio of error to allowed error in the table.

| cell | arc | table | points | sampled worst | chain points | chain worst | loads the chain cannot reach (pF) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2111oi_1 | A1-Y@A2&!B1&!C1&!D1 | fall_transition | 63 | 0.233 (transition at 6,0) | 36 | 0.300 (transition at 3,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | A1-Y@A2&!B1&!C1&!D1 | rise_transition | 63 | 0.293 (transition at 0,0) | 36 | 0.275 (transition at 8,4) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | A2-Y@A1&!B1&!C1&!D1 | fall_transition | 63 | 0.213 (delay at 0,0) | 36 | 0.293 (transition at 3,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | A2-Y@A1&!B1&!C1&!D1 | rise_transition | 63 | 0.263 (transition at 0,0) | 36 | 0.251 (transition at 3,6) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | B1-Y@!A1&!A2&!C1&!D1 | fall_transition | 63 | 0.292 (transition at 4,0) | 36 | 0.315 (transition at 0,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | B1-Y@!A1&!A2&!C1&!D1 | rise_transition | 63 | 0.276 (transition at 0,0) | 36 | 0.241 (transition at 8,4) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | B1-Y@!A1&A2&!C1&!D1 | fall_transition | 63 | 0.293 (transition at 4,0) | 36 | 0.315 (transition at 0,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | B1-Y@!A1&A2&!C1&!D1 | rise_transition | 63 | 0.282 (transition at 0,0) | 36 | 0.288 (transition at 8,4) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | B1-Y@A1&!A2&!C1&!D1 | fall_transition | 63 | 0.240 (transition at 4,0) | 36 | 0.287 (transition at 0,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | B1-Y@A1&!A2&!C1&!D1 | rise_transition | 63 | 0.263 (transition at 0,0) | 36 | 0.259 (transition at 8,4) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | C1-Y@!A1&!A2&!B1&!D1 | fall_transition | 63 | 0.176 (transition at 5,0) | 36 | 0.264 (transition at 4,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | C1-Y@!A1&!A2&!B1&!D1 | rise_transition | 63 | 0.270 (transition at 0,0) | 36 | 0.291 (transition at 8,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | C1-Y@!A1&A2&!B1&!D1 | fall_transition | 63 | 0.176 (transition at 5,0) | 36 | 0.264 (transition at 4,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | C1-Y@!A1&A2&!B1&!D1 | rise_transition | 63 | 0.276 (transition at 0,0) | 36 | 0.344 (transition at 8,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | C1-Y@A1&!A2&!B1&!D1 | fall_transition | 63 | 0.178 (transition at 4,0) | 36 | 0.238 (transition at 4,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | C1-Y@A1&!A2&!B1&!D1 | rise_transition | 63 | 0.261 (transition at 0,0) | 36 | 0.260 (transition at 8,4) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | D1-Y@!A1&!A2&!B1&!C1 | fall_transition | 63 | 0.152 (transition at 6,6) | 36 | 0.245 (transition at 4,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | D1-Y@!A1&!A2&!B1&!C1 | rise_transition | 63 | 0.440 (transition at 5,0) | 36 | 0.397 (transition at 8,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | D1-Y@!A1&A2&!B1&!C1 | fall_transition | 63 | 0.152 (transition at 6,6) | 36 | 0.245 (transition at 4,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | D1-Y@!A1&A2&!B1&!C1 | rise_transition | 63 | 0.482 (transition at 5,0) | 36 | 0.437 (transition at 8,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | D1-Y@A1&!A2&!B1&!C1 | fall_transition | 63 | 0.152 (transition at 6,6) | 36 | 0.255 (delay at 8,3) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__a2111oi_1 | D1-Y@A1&!A2&!B1&!C1 | rise_transition | 63 | 0.437 (transition at 6,0) | 36 | 0.311 (transition at 8,4) | 0.0005, 0.000995459, 0.00198188 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | A-X@!B&!C | fall_transition | 49 | 0.175 (transition at 6,5) | 35 | 0.235 (transition at 6,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | A-X@!B&!C | rise_transition | 49 | 0.202 (delay at 6,6) | 35 | 0.444 (delay at 1,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | A-X@!B&C | rise_transition | 49 | 0.203 (delay at 0,6) | 35 | 0.449 (delay at 3,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | A-X@!B&C | fall_transition | 49 | 0.201 (transition at 6,0) | 35 | 0.260 (transition at 6,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | A-X@B&!C | rise_transition | 49 | 0.202 (delay at 0,6) | 35 | 0.448 (delay at 3,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | A-X@B&!C | fall_transition | 49 | 0.208 (transition at 6,0) | 35 | 0.260 (transition at 6,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | A-X@B&C | fall_transition | 49 | 0.175 (transition at 3,5) | 35 | 0.233 (transition at 6,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | A-X@B&C | rise_transition | 49 | 0.202 (delay at 6,6) | 35 | 0.451 (delay at 4,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | B-X@!A&!C | fall_transition | 49 | 0.177 (transition at 5,5) | 35 | 0.224 (transition at 2,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | B-X@!A&!C | rise_transition | 49 | 0.202 (delay at 3,6) | 35 | 0.445 (delay at 1,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | B-X@!A&C | rise_transition | 49 | 0.203 (delay at 0,6) | 35 | 0.451 (delay at 3,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | B-X@!A&C | fall_transition | 49 | 0.197 (transition at 6,0) | 35 | 0.266 (transition at 6,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | B-X@A&!C | rise_transition | 49 | 0.202 (delay at 4,6) | 35 | 0.448 (delay at 3,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | B-X@A&!C | fall_transition | 49 | 0.214 (transition at 6,0) | 35 | 0.270 (transition at 6,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | B-X@A&C | fall_transition | 49 | 0.175 (transition at 5,5) | 35 | 0.233 (transition at 1,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | B-X@A&C | rise_transition | 49 | 0.203 (delay at 6,6) | 35 | 0.451 (delay at 4,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | C-X@!A&!B | fall_transition | 49 | 0.175 (transition at 0,5) | 35 | 0.219 (transition at 0,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | C-X@!A&!B | rise_transition | 49 | 0.202 (delay at 2,6) | 35 | 0.449 (delay at 6,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | C-X@!A&B | rise_transition | 49 | 0.203 (delay at 0,6) | 35 | 0.451 (delay at 4,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | C-X@!A&B | fall_transition | 49 | 0.199 (transition at 6,0) | 35 | 0.281 (transition at 6,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | C-X@A&!B | rise_transition | 49 | 0.202 (delay at 1,6) | 35 | 0.451 (delay at 4,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | C-X@A&!B | fall_transition | 49 | 0.206 (transition at 6,0) | 35 | 0.280 (transition at 6,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | C-X@A&B | fall_transition | 49 | 0.176 (transition at 2,5) | 35 | 0.231 (transition at 0,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__xnor3_1 | C-X@A&B | rise_transition | 49 | 0.202 (delay at 2,6) | 35 | 0.456 (delay at 6,2) | 0.0005, 0.00130039 (every slew) |
| sky130_fd_sc_hd__ebufn_8 | A-Z@!TE_B | rise_transition | 49 | 0.256 (transition at 6,1) | 35 | 0.263 (delay at 6,2) | 0.0131986, 0.0142096 (every slew) |
| sky130_fd_sc_hd__ebufn_8 | A-Z@!TE_B | fall_transition | 49 | 0.430 (transition at 5,0) | 35 | 0.419 (transition at 6,2) | 0.0131986, 0.0142096 (every slew) |
| sky130_fd_sc_hd__ebufn_8 | TE_B-Z@!A~three_state_enable | fall_transition | 49 | 0.273 (transition at 5,1) | 35 | 0.291 (transition at 5,2) | 0.0131986, 0.0142096 (every slew) |
| sky130_fd_sc_hd__ebufn_8 | TE_B-Z@A~three_state_enable | rise_transition | 49 | 0.202 (transition at 4,4) | 35 | 0.276 (delay at 0,2) | 0.0131986, 0.0142096 (every slew) |
| sky130_fd_sc_hd__inv_1 | A-Y | fall_transition | 99 | 0.224 (transition at 8,0) | 81 | 0.366 (transition at 8,2) | 0.0005, 0.00133517 (every slew) |
| sky130_fd_sc_hd__inv_1 | A-Y | rise_transition | 99 | 0.226 (delay at 7,10) | 81 | 0.581 (delay at 2,2) | 0.0005, 0.00133517 (every slew) |
| sky130_fd_sc_hd__nand2_1 | A-Y@B | fall_transition | 99 | 0.286 (transition at 4,0) | 81 | 0.420 (transition at 4,2) | 0.0005, 0.00131655 (every slew) |
| sky130_fd_sc_hd__nand2_1 | A-Y@B | rise_transition | 99 | 0.213 (delay at 3,10) | 81 | 0.541 (delay at 2,2) | 0.0005, 0.00131655 (every slew) |
| sky130_fd_sc_hd__nand2_1 | B-Y@A | fall_transition | 99 | 0.249 (transition at 7,9) | 81 | 0.347 (transition at 8,2) | 0.0005, 0.00131655 (every slew) |
| sky130_fd_sc_hd__nand2_1 | B-Y@A | rise_transition | 99 | 0.207 (delay at 3,10) | 81 | 0.537 (delay at 2,2) | 0.0005, 0.00131655 (every slew) |

- worst of sky130_fd_sc_hd__a2111oi_1, chain way: sky130_fd_sc_hd__a2111oi_1 D1-Y@!A1&A2&!B1&!C1 rise_transition point 59 (8,3; slew 1.5 ns, load 0.003946 pF), chain way, receiver transition 102.450 ps against 104.740 ps, 0.437 of the allowed error
- worst of sky130_fd_sc_hd__a2111oi_1, sampled way: sky130_fd_sc_hd__a2111oi_1 D1-Y@!A1&A2&!B1&!C1 rise_transition point 35 (5,0; slew 0.4665 ns, load 0.0005 pF), sampled way, receiver transition 60.739 ps against 59.311 ps, 0.482 of the allowed error
- worst of sky130_fd_sc_hd__ebufn_8, chain way: sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B fall_transition point 44 (6,2; slew 1.5 ns, load 0.01726 pF), chain way, receiver transition 92.610 ps against 94.590 ps, 0.419 of the allowed error
- worst of sky130_fd_sc_hd__ebufn_8, sampled way: sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B fall_transition point 35 (5,0; slew 0.6507 ns, load 0.0132 pF), sampled way, receiver transition 92.395 ps against 94.425 ps, 0.430 of the allowed error
- worst of sky130_fd_sc_hd__inv_1, chain way: sky130_fd_sc_hd__inv_1 A-Y rise_transition point 24 (2,2; slew 0.05313 ns, load 0.00245 pF), chain way, receiver delay 48.907 ps against 47.526 ps, 0.581 of the allowed error
- worst of sky130_fd_sc_hd__inv_1, sampled way: sky130_fd_sc_hd__inv_1 A-Y rise_transition point 87 (7,10; slew 1.075 ns, load 0.1813 pF), sampled way, receiver delay 148.790 ps against 147.130 ps, 0.226 of the allowed error
- worst of sky130_fd_sc_hd__nand2_1, chain way: sky130_fd_sc_hd__nand2_1 A-Y@B rise_transition point 24 (2,2; slew 0.05313 ns, load 0.002392 pF), chain way, receiver delay 49.885 ps against 48.572 ps, 0.541 of the allowed error
- worst of sky130_fd_sc_hd__nand2_1, sampled way: sky130_fd_sc_hd__nand2_1 A-Y@B fall_transition point 44 (4,0; slew 0.2823 ns, load 0.0005 pF), sampled way, receiver transition 92.362 ps against 93.703 ps, 0.286 of the allowed error
- worst of sky130_fd_sc_hd__xnor3_1, chain way: sky130_fd_sc_hd__xnor3_1 C-X@A&B rise_transition point 44 (6,2; slew 1.5 ns, load 0.003382 pF), chain way, receiver delay 54.750 ps against 53.530 ps, 0.456 of the allowed error
- worst of sky130_fd_sc_hd__xnor3_1, sampled way: sky130_fd_sc_hd__xnor3_1 B-X@A&!C fall_transition point 42 (6,0; slew 1.5 ns, load 0.0005 pF), sampled way, receiver transition 92.370 ps against 93.370 ps, 0.214 of the allowed error
- playback decks: 878.5 CPU s of ngspice, 237.1 s wall, 34 decks (0 from the cache), 5610 points
- 3352 comparisons of the sampled way and 2258 of the chain within 5% or 2 ps, 0 outside the bound; 1094 points below the receiver's input capacitance of 0.002056 pF, which the chain cannot reach; 0 problems; 0 arcs left out as listed
- PLAYBACK PASS
