# Timing errors by arc class (tt)

These errors come from the run signoff/nisense.toml with scope ci in build/signoff/nisense-ci, make check's unseen and playback reports, at commit a8a0815, and `scripts/histograms.py --reference build/signoff/nisense-ci/models/reference.tt.csv --signoff-report build/signoff/nisense-ci/report.json --liberty build/ci/lib/tt/nisense__tt_025C_1v80.lib --unseen build/reports/unseen_ci_tt.md --playback build/reports/playback_ci_tt.tsv --out build/reports/histograms_ci_tt --summary build/reports/errors_ci_tt.md --run 'signoff/nisense.toml with scope ci in build/signoff/nisense-ci, make check'"'"'s unseen and playback reports, at commit a8a0815' --corner tt` wrote this page.
The inputs are signoff's kit comparison `build/signoff/nisense-ci/models/reference.tt.csv`, signoff's report `build/signoff/nisense-ci/report.json`, our library `build/ci/lib/tt/nisense__tt_025C_1v80.lib`, our unseen-point report `build/reports/unseen_ci_tt.md` and our playback results `build/reports/playback_ci_tt.tsv`.
Every error is signed and in percent of its reference, so a positive error means our figure is the larger.
The median is of the signed errors and the mean is of their sizes.
A value on a bin edge is counted in the bin nearer zero, and zero itself in 0..2.
The histograms are `build/reports/histograms_ci_tt/kit_tt.png`, `build/reports/histograms_ci_tt/ngspice_tt.png`, `build/reports/histograms_ci_tt/unseen_tt.png`, `build/reports/histograms_ci_tt/playback_sampled_tt.png`, `build/reports/histograms_ci_tt/playback_chain_tt.png`.

## Kit tables

Our tables against the kit's, 15436 entries of delay and transition tables from signoff's kit comparison.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 2946 | -22.19 | 22.07 | -67.40 | `sky130_fd_sc_hd__o2bb2ai_4 A1_N-Y@A2_N&!B1&B2 rise_transition 1,0` | 1660 | 545 | 186 | 111 | 80 | 138 | 136 | 90 | 0 | 0 |
| combinational positive_unate fall | 2946 | -25.81 | 27.09 | -67.29 | `sky130_fd_sc_hd__o2bb2ai_4 A2_N-Y@A1_N&B1&B2 fall_transition 2,0` | 2078 | 663 | 181 | 6 | 4 | 2 | 4 | 8 | 0 | 0 |
| combinational negative_unate rise | 4674 | -14.83 | 18.62 | -65.38 | `sky130_fd_sc_hd__a2111oi_1 D1-Y@!A1&!A2&!B1&!C1 cell_rise 0,0` | 1769 | 1226 | 478 | 218 | 83 | 171 | 190 | 211 | 232 | 96 |
| combinational negative_unate fall | 4674 | -17.35 | 20.13 | -466.25 | `sky130_fd_sc_hd__o2bb2ai_4 B2-Y@!A1_N&!A2_N&!B1 cell_fall 8,1` | 2109 | 1118 | 699 | 341 | 104 | 112 | 133 | 47 | 11 | 0 |
| three_state_enable | 196 | -33.33 | 33.73 | -63.45 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@A rise_transition 1,0` | 168 | 22 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Signoff's ngspice

The table figure signoff looked up against its own ngspice run, 512 delay and slew items of corner tt, 16 of them with a pending note.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 104 | -0.21 | 1.44 | -38.02 | `sky130_fd_sc_hd__ebufn_8/tt/slew/A-Z@!TE_B/rise` | 3 | 1 | 0 | 3 | 79 | 18 | 0 | 0 | 0 | 0 |
| combinational positive_unate fall | 104 | -0.37 | 1.03 | -25.79 | `sky130_fd_sc_hd__ebufn_8/tt/slew/A-Z@!TE_B/fall/between` | 1 | 1 | 2 | 2 | 80 | 17 | 1 | 0 | 0 | 0 |
| combinational negative_unate rise | 148 | -0.10 | 0.53 | 3.46 | `sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@A&!B/rise/between` | 0 | 0 | 0 | 3 | 113 | 28 | 4 | 0 | 0 | 0 |
| combinational negative_unate fall | 148 | -0.22 | 0.75 | -8.15 | `sky130_fd_sc_hd__a2111oi_1/tt/delay/D1-Y@!A1&!A2&!B1&!C1/fall/between` | 0 | 0 | 1 | 8 | 89 | 47 | 3 | 0 | 0 | 0 |
| three_state_enable | 8 | -26.84 | 28.52 | -51.00 | `sky130_fd_sc_hd__ebufn_8/tt/slew/TE_B-Z@A/rise` | 5 | 2 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Unseen points

Our tables looked up between grid points against ngspice there, 506 points with a delay and a transition error each.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 112 | -0.34 | 0.72 | -4.53 | `sky130_fd_sc_hd__xnor3_1 C-X@A&!B rise input, centre of cell 5,0, delay` | 0 | 0 | 0 | 11 | 79 | 22 | 0 | 0 | 0 | 0 |
| combinational positive_unate fall | 112 | -0.47 | 0.80 | -3.30 | `sky130_fd_sc_hd__xnor3_1 B-X@A&!C fall input, centre of cell 5,0, transition` | 0 | 0 | 0 | 6 | 83 | 23 | 0 | 0 | 0 | 0 |
| combinational negative_unate rise | 378 | -0.01 | 0.43 | 3.06 | `sky130_fd_sc_hd__inv_1 A-Y fall input, centre of cell 1,1, transition` | 0 | 0 | 0 | 2 | 207 | 160 | 9 | 0 | 0 | 0 |
| combinational negative_unate fall | 378 | -0.99 | 1.49 | -23.54 | `sky130_fd_sc_hd__nand2_1 A-Y@B rise input, centre of cell 7,0, delay` | 1 | 1 | 4 | 79 | 220 | 57 | 16 | 0 | 0 | 0 |
| three_state_enable | 32 | -0.18 | 1.03 | -3.54 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@A~three_state_enable fall input, centre of cell 5,0, delay` | 0 | 0 | 0 | 2 | 19 | 9 | 2 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Playback, sampled

The 13-point waveform against the full-resolution one, 6676 delays and transitions of the receiving inverter.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 686 | 0.48 | 0.53 | 1.28 | `sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B rise_transition 6,1 transition` | 0 | 0 | 0 | 0 | 74 | 612 | 0 | 0 | 0 | 0 |
| combinational positive_unate fall | 686 | -0.30 | 0.57 | -2.15 | `sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B fall_transition 5,0 transition` | 0 | 0 | 0 | 4 | 430 | 252 | 0 | 0 | 0 | 0 |
| combinational negative_unate rise | 2554 | 0.51 | 0.56 | 2.41 | `sky130_fd_sc_hd__a2111oi_1 D1-Y@!A1&A2&!B1&!C1 rise_transition 5,0 transition` | 0 | 0 | 0 | 0 | 184 | 2367 | 3 | 0 | 0 | 0 |
| combinational negative_unate fall | 2554 | -0.12 | 0.50 | -1.46 | `sky130_fd_sc_hd__a2111oi_1 B1-Y@!A1&A2&!C1&!D1 fall_transition 4,0 transition` | 0 | 0 | 0 | 0 | 1477 | 1077 | 0 | 0 | 0 | 0 |
| three_state_enable | 196 | 0.46 | 0.69 | -1.37 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@!A~three_state_enable fall_transition 5,1 transition` | 0 | 0 | 0 | 0 | 65 | 131 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Playback, chain

The 13-point waveform against the transistor chain, 4480 delays and transitions of the receiving inverter.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 490 | 0.54 | 0.70 | 2.26 | `sky130_fd_sc_hd__xnor3_1 C-X@!A&B rise_transition 4,2 delay` | 0 | 0 | 0 | 0 | 84 | 370 | 36 | 0 | 0 | 0 |
| combinational positive_unate fall | 490 | 0.08 | 0.63 | -2.09 | `sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B fall_transition 6,2 transition` | 0 | 0 | 0 | 2 | 242 | 246 | 0 | 0 | 0 | 0 |
| combinational negative_unate rise | 1680 | -0.03 | 0.63 | 2.91 | `sky130_fd_sc_hd__inv_1 A-Y rise_transition 2,2 delay` | 0 | 0 | 0 | 1 | 873 | 738 | 68 | 0 | 0 | 0 |
| combinational negative_unate fall | 1680 | 0.06 | 0.60 | -2.10 | `sky130_fd_sc_hd__nand2_1 A-Y@B fall_transition 4,2 transition` | 0 | 0 | 0 | 1 | 798 | 881 | 0 | 0 | 0 | 0 |
| three_state_enable | 140 | 0.44 | 0.68 | -1.45 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@!A~three_state_enable fall_transition 5,2 transition` | 0 | 0 | 0 | 0 | 38 | 102 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
