# Timing errors by arc class (tt)

These errors come from the run signoff/nisense.toml with scope ci in build/signoff/nisense-ci, make check's unseen and playback reports, at commit fe0c1a7, and `scripts/histograms.py --reference build/signoff/nisense-ci/models/reference.tt.csv --signoff-report build/signoff/nisense-ci/report.json --liberty build/ci/lib/tt/nisense__tt_025C_1v80.lib --unseen build/reports/unseen_ci_tt.md --playback build/reports/playback_ci_tt.tsv --out build/reports/histograms_ci_tt --summary build/reports/errors_ci_tt.md --run 'signoff/nisense.toml with scope ci in build/signoff/nisense-ci, make check'"'"'s unseen and playback reports, at commit fe0c1a7' --corner tt` wrote this page.
The inputs are signoff's kit comparison `build/signoff/nisense-ci/models/reference.tt.csv`, signoff's report `build/signoff/nisense-ci/report.json`, our library `build/ci/lib/tt/nisense__tt_025C_1v80.lib`, our unseen-point report `build/reports/unseen_ci_tt.md` and our playback results `build/reports/playback_ci_tt.tsv`.
Every error is signed and in percent of its reference, so a positive error means our figure is the larger.
The median is of the signed errors and the mean is of their sizes.
A value on a bin edge is counted in the bin nearer zero, and zero itself in 0..2.
The histograms are `build/reports/histograms_ci_tt/kit_tt.png`, `build/reports/histograms_ci_tt/ngspice_tt.png`, `build/reports/histograms_ci_tt/unseen_tt.png`, `build/reports/histograms_ci_tt/playback_sampled_tt.png`, `build/reports/histograms_ci_tt/playback_chain_tt.png`.

## Kit tables

Our tables against the kit's, 17000 entries of delay and transition tables from signoff's kit comparison.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 3344 | -21.35 | 21.71 | -67.40 | `sky130_fd_sc_hd__o2bb2ai_4 A1_N-Y@A2_N&!B1&B2 rise_transition 1,0` | 1819 | 709 | 206 | 124 | 94 | 153 | 149 | 90 | 0 | 0 |
| combinational positive_unate fall | 3344 | -25.70 | 26.95 | -67.29 | `sky130_fd_sc_hd__o2bb2ai_4 A2_N-Y@A1_N&B1&B2 fall_transition 2,0` | 2356 | 760 | 197 | 13 | 4 | 2 | 4 | 8 | 0 | 0 |
| combinational negative_unate rise | 5058 | -14.29 | 18.11 | -65.38 | `sky130_fd_sc_hd__a2111oi_1 D1-Y@!A1&!A2&!B1&!C1 cell_rise 0,0` | 1835 | 1395 | 549 | 233 | 88 | 195 | 205 | 233 | 236 | 89 |
| combinational negative_unate fall | 5058 | -17.19 | 19.81 | -466.25 | `sky130_fd_sc_hd__o2bb2ai_4 B2-Y@!A1_N&!A2_N&!B1 cell_fall 8,1` | 2260 | 1219 | 773 | 366 | 123 | 118 | 136 | 49 | 14 | 0 |
| three_state_enable | 196 | -33.33 | 33.73 | -63.45 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@A rise_transition 1,0` | 168 | 22 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Signoff's ngspice

The table figure signoff looked up against its own ngspice run, 512 delay and slew items of corner tt, 16 of them with a pending note.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 104 | -0.24 | 1.43 | -38.02 | `sky130_fd_sc_hd__ebufn_8/tt/slew/A-Z@!TE_B/rise` | 3 | 1 | 0 | 2 | 83 | 15 | 0 | 0 | 0 | 0 |
| combinational positive_unate fall | 104 | -0.37 | 1.07 | -25.79 | `sky130_fd_sc_hd__ebufn_8/tt/slew/A-Z@!TE_B/fall/between` | 1 | 1 | 2 | 3 | 81 | 15 | 1 | 0 | 0 | 0 |
| combinational negative_unate rise | 148 | -0.09 | 0.48 | 3.46 | `sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@A&!B/rise/between` | 0 | 0 | 0 | 1 | 116 | 26 | 5 | 0 | 0 | 0 |
| combinational negative_unate fall | 148 | -0.22 | 0.73 | -8.15 | `sky130_fd_sc_hd__a2111oi_1/tt/delay/D1-Y@!A1&!A2&!B1&!C1/fall/between` | 0 | 0 | 1 | 8 | 94 | 44 | 1 | 0 | 0 | 0 |
| three_state_enable | 8 | -26.84 | 28.52 | -51.00 | `sky130_fd_sc_hd__ebufn_8/tt/slew/TE_B-Z@A/rise` | 5 | 2 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Unseen points

Our tables looked up between grid points against ngspice there, 14396 points with a delay and a transition error each.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 3248 | -0.09 | 0.44 | -4.55 | `sky130_fd_sc_hd__xnor3_1 C-X@A&!B rise input, load_third of cell 5,0, delay` | 0 | 0 | 0 | 160 | 2435 | 653 | 0 | 0 | 0 | 0 |
| combinational positive_unate fall | 3248 | -0.23 | 0.50 | -3.42 | `sky130_fd_sc_hd__xnor3_1 B-X@A&!C fall input, load_third of cell 5,0, transition` | 0 | 0 | 0 | 66 | 2184 | 994 | 4 | 0 | 0 | 0 |
| combinational negative_unate rise | 10684 | -0.01 | 0.26 | 3.42 | `sky130_fd_sc_hd__nand2_1 A-Y@B fall input, slew_low_third of cell 1,1, transition` | 0 | 0 | 0 | 0 | 6049 | 4524 | 111 | 0 | 0 | 0 |
| combinational negative_unate fall | 10684 | -0.41 | 1.17 | -1398.59 | `sky130_fd_sc_hd__nand2_1 A-Y@B rise input, load_high_two_thirds of cell 7,0, delay` | 23 | 22 | 52 | 827 | 7700 | 1771 | 289 | 0 | 0 | 0 |
| three_state_enable | 928 | -0.04 | 0.61 | -3.57 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@A~three_state_enable fall input, load_quarter of cell 5,0, delay` | 0 | 0 | 0 | 30 | 564 | 320 | 14 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Playback, sampled

The 13-point waveform against the full-resolution one, 6704 delays and transitions of the receiving inverter.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 686 | 0.48 | 0.53 | 1.28 | `sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B rise_transition 6,1 transition` | 0 | 0 | 0 | 0 | 74 | 612 | 0 | 0 | 0 | 0 |
| combinational positive_unate fall | 686 | -0.30 | 0.57 | -2.15 | `sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B fall_transition 5,0 transition` | 0 | 0 | 0 | 4 | 430 | 252 | 0 | 0 | 0 | 0 |
| combinational negative_unate rise | 2568 | 0.51 | 0.56 | 2.41 | `sky130_fd_sc_hd__a2111oi_1 D1-Y@!A1&A2&!B1&!C1 rise_transition 5,0 transition` | 0 | 0 | 0 | 0 | 189 | 2376 | 3 | 0 | 0 | 0 |
| combinational negative_unate fall | 2568 | -0.11 | 0.50 | -1.46 | `sky130_fd_sc_hd__a2111oi_1 B1-Y@!A1&A2&!C1&!D1 fall_transition 4,0 transition` | 0 | 0 | 0 | 0 | 1478 | 1090 | 0 | 0 | 0 | 0 |
| three_state_enable | 196 | 0.46 | 0.69 | -1.37 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@!A~three_state_enable fall_transition 5,1 transition` | 0 | 0 | 0 | 0 | 65 | 131 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Playback, chain

The 13-point waveform against the transistor chain, 4516 delays and transitions of the receiving inverter.

| class | count | median % | mean of size % | worst % | worst entry | <-20 | -20..-10 | -10..-5 | -5..-2 | -2..0 | 0..2 | 2..5 | 5..10 | 10..20 | >20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| combinational positive_unate rise | 490 | 0.54 | 0.70 | 2.26 | `sky130_fd_sc_hd__xnor3_1 C-X@!A&B rise_transition 4,2 delay` | 0 | 0 | 0 | 0 | 84 | 370 | 36 | 0 | 0 | 0 |
| combinational positive_unate fall | 490 | 0.08 | 0.63 | -2.09 | `sky130_fd_sc_hd__ebufn_8 A-Z@!TE_B fall_transition 6,2 transition` | 0 | 0 | 0 | 2 | 242 | 246 | 0 | 0 | 0 | 0 |
| combinational negative_unate rise | 1698 | -0.03 | 0.63 | 2.91 | `sky130_fd_sc_hd__inv_1 A-Y rise_transition 2,2 delay` | 0 | 0 | 0 | 1 | 876 | 754 | 67 | 0 | 0 | 0 |
| combinational negative_unate fall | 1698 | 0.06 | 0.60 | -2.10 | `sky130_fd_sc_hd__nand2_1 A-Y@B fall_transition 4,2 transition` | 0 | 0 | 0 | 1 | 811 | 886 | 0 | 0 | 0 | 0 |
| three_state_enable | 140 | 0.44 | 0.68 | -1.45 | `sky130_fd_sc_hd__ebufn_8 TE_B-Z@!A~three_state_enable fall_transition 5,2 transition` | 0 | 0 | 0 | 0 | 38 | 102 | 0 | 0 | 0 | 0 |
| three_state_disable | 0 |  |  |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
