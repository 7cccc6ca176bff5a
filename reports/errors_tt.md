# Timing errors by arc class (tt)

These errors come from the run signoff/nisense.toml with scope ci in build/signoff/nisense-ci, make check's unseen and playback reports, at commit d1deba3, and `scripts/histograms.py --reference build/signoff/nisense-ci/models/reference.tt.csv --signoff-report build/signoff/nisense-ci/report.json --liberty build/ci/lib/tt/nisense__tt_025C_1v80.lib --unseen build/reports/unseen_ci_tt.md --playback build/reports/playback_ci_tt.tsv --out build/reports/histograms_ci_tt --summary build/reports/errors_ci_tt.md --run 'signoff/nisense.toml with scope ci in build/signoff/nisense-ci, make check'"'"'s unseen and playback reports, at commit d1deba3' --corner tt` wrote this page.
The inputs are signoff's kit comparison `build/signoff/nisense-ci/models/reference.tt.csv`, signoff's report `build/signoff/nisense-ci/report.json`, our library `build/ci/lib/tt/nisense__tt_025C_1v80.lib`, our unseen-point report `build/reports/unseen_ci_tt.md` and our playback results `build/reports/playback_ci_tt.tsv`.
Every error is signed and in percent of its reference, so a positive error means our figure is the larger.
The median is of the signed errors and the mean is of their sizes.
A value on a bin edge is counted in the bin nearer zero, and zero itself in 0..2.
The histograms are `build/reports/histograms_ci_tt/kit_tt.png`, `build/reports/histograms_ci_tt/ngspice_tt.png`, `build/reports/histograms_ci_tt/unseen_tt.png`, `build/reports/histograms_ci_tt/playback_sampled_tt.png`, `build/reports/histograms_ci_tt/playback_chain_tt.png`.

## Kit tables

Our tables against the kit's, 16708 entries of delay and transition tables from signoff's kit comparison.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 3260 | -21.69 | 21.92 | -67.40 | `sky130_fd_sc_hd__o2bb2ai_4 A1_N-Y@A2_N&!B1&B2 rise_transition 1,0` | 1797 | 683 | 196 | 115 | 90 | 140 | 149 | 90 | 0 | 0 |
| combinational positive_unate fall | 3260 | -25.70 | 26.97 | -67.29 | `sky130_fd_sc_hd__o2bb2ai_4 A2_N-Y@A1_N&B1&B2 fall_transition 2,0` | 2303 | 735 | 191 | 13 | 4 | 2 | 4 | 8 | 0 | 0 |
| combinational negative_unate rise | 4996 | -14.21 | 18.13 | -65.38 | `sky130_fd_sc_hd__a2111oi_1 D1-Y@!A1&!A2&!B1&!C1 cell_rise 0,0` | 1805 | 1366 | 544 | 227 | 89 | 184 | 206 | 235 | 244 | 96 |
| combinational negative_unate fall | 4996 | -16.94 | 19.76 | -466.25 | `sky130_fd_sc_hd__o2bb2ai_4 B2-Y@!A1_N&!A2_N&!B1 cell_fall 8,1` | 2211 | 1204 | 773 | 368 | 123 | 118 | 136 | 49 | 14 | 0 |
| three_state_enable | 196 | -33.33 | 33.73 | -63.45 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@A rise_transition 1,0` | 168 | 22 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Signoff's ngspice

The table figure signoff looked up against its own ngspice run, 512 delay and slew items of corner tt, 16 of them with a pending note.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 104 | -0.24 | 1.44 | -38.02 | `sky130_fd_sc_hd__ebufn_8/tt/slew/A-Z@!TE_B/rise` | 3 | 1 | 0 | 3 | 82 | 15 | 0 | 0 | 0 | 0 |
| combinational positive_unate fall | 104 | -0.37 | 1.04 | -25.79 | `sky130_fd_sc_hd__ebufn_8/tt/slew/A-Z@!TE_B/fall/between` | 1 | 1 | 2 | 3 | 80 | 16 | 1 | 0 | 0 | 0 |
| combinational negative_unate rise | 148 | -0.09 | 0.47 | 3.46 | `sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@A&!B/rise/between` | 0 | 0 | 0 | 1 | 116 | 27 | 4 | 0 | 0 | 0 |
| combinational negative_unate fall | 148 | -0.23 | 0.72 | -8.15 | `sky130_fd_sc_hd__a2111oi_1/tt/delay/D1-Y@!A1&!A2&!B1&!C1/fall/between` | 0 | 0 | 1 | 6 | 96 | 44 | 1 | 0 | 0 | 0 |
| three_state_enable | 8 | -26.84 | 28.52 | -51.00 | `sky130_fd_sc_hd__ebufn_8/tt/slew/TE_B-Z@A/rise` | 5 | 2 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Unseen points

Our tables looked up between grid points against ngspice there, 6534 points with a delay and a transition error each.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 1456 | -0.23 | 0.58 | -4.55 | `sky130_fd_sc_hd__xnor3_1 C-X@A&!B rise input, load_third of cell 5,0, delay` | 0 | 0 | 0 | 104 | 1080 | 272 | 0 | 0 | 0 | 0 |
| combinational positive_unate fall | 1456 | -0.37 | 0.65 | -3.42 | `sky130_fd_sc_hd__xnor3_1 B-X@A&!C fall input, load_third of cell 5,0, transition` | 0 | 0 | 0 | 51 | 1009 | 395 | 1 | 0 | 0 | 0 |
| combinational negative_unate rise | 4870 | -0.01 | 0.34 | 3.28 | `sky130_fd_sc_hd__inv_1 A-Y fall input, load_quarter of cell 1,1, transition` | 0 | 0 | 0 | 0 | 2732 | 2060 | 78 | 0 | 0 | 0 |
| combinational negative_unate fall | 4870 | -0.65 | 1.45 | -532.01 | `sky130_fd_sc_hd__nand2_1 A-Y@B rise input, slew_three_quarters of cell 7,0, delay` | 14 | 14 | 33 | 612 | 3249 | 764 | 184 | 0 | 0 | 0 |
| three_state_enable | 416 | -0.07 | 0.82 | -3.57 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@A~three_state_enable fall input, load_quarter of cell 5,0, delay` | 0 | 0 | 0 | 20 | 249 | 134 | 13 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Playback, sampled

The 13-point waveform against the full-resolution one, 6748 delays and transitions of the receiving inverter.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 686 | 0.48 | 0.53 | 1.28 | `sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B rise_transition 6,1 transition` | 0 | 0 | 0 | 0 | 74 | 612 | 0 | 0 | 0 | 0 |
| combinational positive_unate fall | 686 | -0.30 | 0.57 | -2.15 | `sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B fall_transition 5,0 transition` | 0 | 0 | 0 | 4 | 430 | 252 | 0 | 0 | 0 | 0 |
| combinational negative_unate rise | 2590 | 0.51 | 0.56 | 2.41 | `sky130_fd_sc_hd__a2111oi_1 D1-Y@!A1&A2&!B1&!C1 rise_transition 5,0 transition` | 0 | 0 | 0 | 0 | 189 | 2398 | 3 | 0 | 0 | 0 |
| combinational negative_unate fall | 2590 | -0.11 | 0.50 | -1.46 | `sky130_fd_sc_hd__a2111oi_1 B1-Y@!A1&A2&!C1&!D1 fall_transition 4,0 transition` | 0 | 0 | 0 | 0 | 1491 | 1099 | 0 | 0 | 0 | 0 |
| three_state_enable | 196 | 0.46 | 0.69 | -1.37 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@!A~three_state_enable fall_transition 5,1 transition` | 0 | 0 | 0 | 0 | 65 | 131 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Playback, chain

The 13-point waveform against the transistor chain, 4552 delays and transitions of the receiving inverter.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 490 | 0.54 | 0.70 | 2.26 | `sky130_fd_sc_hd__xnor3_1 C-X@!A&B rise_transition 4,2 delay` | 0 | 0 | 0 | 0 | 84 | 370 | 36 | 0 | 0 | 0 |
| combinational positive_unate fall | 490 | 0.08 | 0.63 | -2.09 | `sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B fall_transition 6,2 transition` | 0 | 0 | 0 | 2 | 242 | 246 | 0 | 0 | 0 | 0 |
| combinational negative_unate rise | 1716 | -0.02 | 0.63 | 2.91 | `sky130_fd_sc_hd__inv_1 A-Y rise_transition 2,2 delay` | 0 | 0 | 0 | 1 | 879 | 768 | 68 | 0 | 0 | 0 |
| combinational negative_unate fall | 1716 | 0.06 | 0.60 | -2.10 | `sky130_fd_sc_hd__nand2_1 A-Y@B fall_transition 4,2 transition` | 0 | 0 | 0 | 1 | 821 | 894 | 0 | 0 | 0 | 0 |
| three_state_enable | 140 | 0.44 | 0.68 | -1.45 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@!A~three_state_enable fall_transition 5,2 transition` | 0 | 0 | 0 | 0 | 38 | 102 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
