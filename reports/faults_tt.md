# Planted fault: doubled length in the PMOS stack of a2111oi_1

This report was written by `make fault-shift` at commit e3625cc.
It compares every table of sky130_fd_sc_hd__a2111oi_1 in `build/fault-clean/build/fault/lib/tt/nisense__tt_025C_1v80.lib` with the same table in `build/fault-length/build/fault/lib/tt/nisense__tt_025C_1v80.lib`, which was characterised with the fault planted, point by point over the grid.
A point is caught when its shift is larger than 5% of the clean value or 0.002 ns, whichever is larger, which is the bound of signoff's arcs check.

| table | smallest shift | at slew, load (index) | margin over the bound |
|---|---|---|---|
| C1-Y@!A1&!A2&!B1&!D1 rise_transition | +0.2% (+0.51 ps) | 6, 0 | 0.04 |
| C1-Y@!A1&A2&!B1&!D1 rise_transition | +0.4% (+0.91 ps) | 6, 0 | 0.07 |
| B1-Y@A1&!A2&!C1&!D1 rise_transition | +0.4% (+1.22 ps) | 6, 1 | 0.09 |
| B1-Y@!A1&A2&!C1&!D1 rise_transition | +0.9% (+2.51 ps) | 6, 2 | 0.17 |
| A1-Y@A2&!B1&!C1&!D1 rise_transition | +1.0% (+2.09 ps) | 6, 1 | 0.20 |
| C1-Y@A1&!A2&!B1&!D1 rise_transition | +2.1% (+5.68 ps) | 6, 0 | 0.42 |
| A2-Y@A1&!B1&!C1&!D1 rise_transition | +3.4% (+7.15 ps) | 6, 0 | 0.68 |
| C1-Y@!A1&A2&!B1&!D1 cell_rise | +7.2% (+38.92 ps) | 6, 2 | 1.44 |
| C1-Y@A1&!A2&!B1&!D1 cell_rise | +7.2% (+40.22 ps) | 6, 1 | 1.44 |
| C1-Y@!A1&!A2&!B1&!D1 cell_rise | +7.4% (+38.26 ps) | 6, 2 | 1.48 |
| D1-Y@!A1&!A2&!B1&!C1 rise_transition | +8.2% (+8.88 ps) | 4, 0 | 1.64 |
| D1-Y@A1&!A2&!B1&!C1 rise_transition | +8.7% (+21.68 ps) | 5, 2 | 1.74 |
| B1-Y@!A1&A2&!C1&!D1 cell_rise | +10.1% (+54.76 ps) | 6, 2 | 2.01 |
| B1-Y@A1&!A2&!C1&!D1 cell_rise | +10.1% (+56.33 ps) | 6, 1 | 2.02 |
| A1-Y@A2&!B1&!C1&!D1 cell_rise | +11.5% (+54.72 ps) | 6, 0 | 2.31 |
| A2-Y@A1&!B1&!C1&!D1 cell_rise | +12.0% (+64.55 ps) | 6, 0 | 2.40 |
| D1-Y@A1&!A2&!B1&!C1 cell_rise | +33.1% (+381.84 ps) | 6, 5 | 6.63 |
| D1-Y@!A1&!A2&!B1&!C1 cell_rise | +34.4% (+361.68 ps) | 6, 5 | 6.88 |

Of 18 tables of the rising output, 11 move past the bound at every point of the grid.

## Items signoff caught

Signoff's arcs check failed 40 items with the fault planted (`build/signoff/nisense-ci/faults/length_doubled/run/report.json`).
The 40 listed below passed in the clean run (`build/signoff/nisense-ci/report.json`).

- `sky130_fd_sc_hd__a2111oi_1/tt/delay/A1-Y@A2&!B1&!C1&!D1/fall/between`: the table gives 104.2 ps at slew 466.5 ps (a straight ramp), load 0.7477 fF; ngspice 110.7 ps (-5.9%, allowed 5.54 ps) from A1=0 A2=1 B1=0 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/A1-Y@A2&!B1&!C1&!D1/fall/between`: the table gives 83.42 ps at slew 466.5 ps (a straight ramp), load 0.7477 fF; ngspice 89.55 ps (-6.8%, allowed 4.48 ps) from A1=0 A2=1 B1=0 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/A1-Y@A2&!B1&!C1&!D1/rise`: the table gives 364.5 ps at slew 23.05 ps (a straight ramp), load 3.946 fF; ngspice 270.3 ps (+34.9%, allowed 13.5 ps) from A1=1 A2=1 B1=0 C1=0 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/A1-Y@A2&!B1&!C1&!D1/rise`: the table gives 314.4 ps at slew 23.05 ps (a straight ramp), load 3.946 fF; ngspice 247.9 ps (+26.8%, allowed 12.4 ps) from A1=1 A2=1 B1=0 C1=0 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/A1-Y@A2&!B1&!C1&!D1/rise/between`: the table gives 239 ps at slew 87.8 ps (a straight ramp), load 0.7477 fF; ngspice 186.6 ps (+28.1%, allowed 9.33 ps) from A1=1 A2=1 B1=0 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/A1-Y@A2&!B1&!C1&!D1/rise/between`: the table gives 138.1 ps at slew 87.8 ps (a straight ramp), load 0.7477 fF; ngspice 114.1 ps (+21.1%, allowed 5.7 ps) from A1=1 A2=1 B1=0 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/A2-Y@A1&!B1&!C1&!D1/fall/between`: the table gives 26.12 ps at slew 38.09 ps (a straight ramp), load 0.7477 fF; ngspice 28.68 ps (-8.9%, allowed 2 ps) from A1=1 A2=0 B1=0 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/A2-Y@A1&!B1&!C1&!D1/rise`: the table gives 315.5 ps at slew 122.5 ps (a straight ramp), load 0.9955 fF; ngspice 245.9 ps (+28.3%, allowed 12.3 ps) from A1=1 A2=1 B1=0 C1=0 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/A2-Y@A1&!B1&!C1&!D1/rise`: the table gives 190 ps at slew 122.5 ps (a straight ramp), load 0.9955 fF; ngspice 152.5 ps (+24.6%, allowed 7.63 ps) from A1=1 A2=1 B1=0 C1=0 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/A2-Y@A1&!B1&!C1&!D1/rise/between`: the table gives 770.2 ps at slew 87.8 ps (a straight ramp), load 11.75 fF; ngspice 574 ps (+34.2%, allowed 28.7 ps) from A1=1 A2=1 B1=0 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/A2-Y@A1&!B1&!C1&!D1/rise/between`: the table gives 783.6 ps at slew 87.8 ps (a straight ramp), load 11.75 fF; ngspice 603.9 ps (+29.7%, allowed 30.2 ps) from A1=1 A2=1 B1=0 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/B1-Y@!A1&A2&!C1&!D1/rise`: the table gives 1600 ps at slew 282.3 ps (a straight ramp), load 31.14 fF; ngspice 1193 ps (+34.2%, allowed 59.6 ps) from A1=0 A2=1 B1=1 C1=0 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/B1-Y@!A1&A2&!C1&!D1/rise`: the table gives 1807 ps at slew 282.3 ps (a straight ramp), load 31.14 fF; ngspice 1384 ps (+30.6%, allowed 69.2 ps) from A1=0 A2=1 B1=1 C1=0 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/B1-Y@!A1&A2&!C1&!D1/rise/between`: the table gives 688 ps at slew 38.09 ps (a straight ramp), load 11.75 fF; ngspice 503.3 ps (+36.7%, allowed 25.2 ps) from A1=0 A2=1 B1=1 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/B1-Y@!A1&A2&!C1&!D1/rise/between`: the table gives 743.3 ps at slew 38.09 ps (a straight ramp), load 11.75 fF; ngspice 574.2 ps (+29.4%, allowed 28.7 ps) from A1=0 A2=1 B1=1 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/B1-Y@A1&!A2&!C1&!D1/rise`: the table gives 600.7 ps at slew 122.5 ps (a straight ramp), load 7.856 fF; ngspice 448.4 ps (+34.0%, allowed 22.4 ps) from A1=1 A2=0 B1=1 C1=0 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/B1-Y@A1&!A2&!C1&!D1/rise`: the table gives 569.6 ps at slew 122.5 ps (a straight ramp), load 7.856 fF; ngspice 441.1 ps (+29.2%, allowed 22.1 ps) from A1=1 A2=0 B1=1 C1=0 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/B1-Y@A1&!A2&!C1&!D1/rise/between`: the table gives 758.1 ps at slew 87.8 ps (a straight ramp), load 11.75 fF; ngspice 559.6 ps (+35.5%, allowed 28 ps) from A1=1 A2=0 B1=1 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/B1-Y@A1&!A2&!C1&!D1/rise/between`: the table gives 783.6 ps at slew 87.8 ps (a straight ramp), load 11.75 fF; ngspice 604 ps (+29.7%, allowed 30.2 ps) from A1=1 A2=0 B1=1 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/C1-Y@!A1&!A2&!B1&!D1/rise`: the table gives 178.2 ps at slew 53.13 ps (a straight ramp), load 0.9955 fF; ngspice 125.1 ps (+42.5%, allowed 6.25 ps) from A1=0 A2=0 B1=0 C1=1 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/C1-Y@!A1&!A2&!B1&!D1/rise`: the table gives 132.8 ps at slew 53.13 ps (a straight ramp), load 0.9955 fF; ngspice 104.8 ps (+26.7%, allowed 5.24 ps) from A1=0 A2=0 B1=0 C1=1 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/C1-Y@!A1&!A2&!B1&!D1/rise/between`: the table gives 366.6 ps at slew 38.09 ps (a straight ramp), load 5.901 fF; ngspice 256.9 ps (+42.7%, allowed 12.8 ps) from A1=0 A2=0 B1=0 C1=1 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/C1-Y@!A1&!A2&!B1&!D1/rise/between`: the table gives 374.4 ps at slew 38.09 ps (a straight ramp), load 5.901 fF; ngspice 284.2 ps (+31.7%, allowed 14.2 ps) from A1=0 A2=0 B1=0 C1=1 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/C1-Y@!A1&A2&!B1&!D1/rise`: the table gives 318.9 ps at slew 23.05 ps (a straight ramp), load 3.946 fF; ngspice 223.9 ps (+42.4%, allowed 11.2 ps) from A1=0 A2=1 B1=0 C1=1 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/C1-Y@!A1&A2&!B1&!D1/rise`: the table gives 314.4 ps at slew 23.05 ps (a straight ramp), load 3.946 fF; ngspice 247.9 ps (+26.8%, allowed 12.4 ps) from A1=0 A2=1 B1=0 C1=1 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/C1-Y@!A1&A2&!B1&!D1/rise/between`: the table gives 330.1 ps at slew 202.4 ps (a straight ramp), load 2.964 fF; ngspice 253.9 ps (+30.0%, allowed 12.7 ps) from A1=0 A2=1 B1=0 C1=1 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/C1-Y@!A1&A2&!B1&!D1/rise/between`: the table gives 262.4 ps at slew 202.4 ps (a straight ramp), load 2.964 fF; ngspice 208.6 ps (+25.8%, allowed 10.4 ps) from A1=0 A2=1 B1=0 C1=1 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/C1-Y@A1&!A2&!B1&!D1/rise`: the table gives 273.5 ps at slew 122.5 ps (a straight ramp), load 0.9955 fF; ngspice 201.6 ps (+35.7%, allowed 10.1 ps) from A1=1 A2=0 B1=0 C1=1 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/C1-Y@A1&!A2&!B1&!D1/rise`: the table gives 190.1 ps at slew 122.5 ps (a straight ramp), load 0.9955 fF; ngspice 152.4 ps (+24.7%, allowed 7.62 ps) from A1=1 A2=0 B1=0 C1=1 D1=0
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/C1-Y@A1&!A2&!B1&!D1/rise/between`: the table gives 711.3 ps at slew 16.53 ps (a straight ramp), load 11.75 fF; ngspice 509 ps (+39.7%, allowed 25.5 ps) from A1=1 A2=0 B1=0 C1=1 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/C1-Y@A1&!A2&!B1&!D1/rise/between`: the table gives 783.6 ps at slew 16.53 ps (a straight ramp), load 11.75 fF; ngspice 604 ps (+29.7%, allowed 30.2 ps) from A1=1 A2=0 B1=0 C1=1 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/D1-Y@!A1&!A2&!B1&!C1/fall/between`: the table gives 33.5 ps at slew 202.4 ps (a straight ramp), load 0.7477 fF; ngspice 36.48 ps (-8.2%, allowed 2 ps) from A1=0 A2=0 B1=0 C1=0 D1=0; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/D1-Y@!A1&!A2&!B1&!C1/rise`: the table gives 171.1 ps at slew 10 ps (a straight ramp), load 1.982 fF; ngspice 103.8 ps (+64.8%, allowed 5.19 ps) from A1=0 A2=0 B1=0 C1=0 D1=1
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/D1-Y@!A1&!A2&!B1&!C1/rise`: the table gives 181.2 ps at slew 10 ps (a straight ramp), load 1.982 fF; ngspice 140 ps (+29.4%, allowed 7 ps) from A1=0 A2=0 B1=0 C1=0 D1=1
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/D1-Y@!A1&!A2&!B1&!C1/rise/between`: the table gives 524.9 ps at slew 1075 ps (a straight ramp), load 0.7477 fF; ngspice 338.7 ps (+54.9%, allowed 16.9 ps) from A1=0 A2=0 B1=0 C1=0 D1=1; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/D1-Y@!A1&!A2&!B1&!C1/rise/between`: the table gives 226.2 ps at slew 1075 ps (a straight ramp), load 0.7477 fF; ngspice 202.6 ps (+11.7%, allowed 10.1 ps) from A1=0 A2=0 B1=0 C1=0 D1=1; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/D1-Y@A1&!A2&!B1&!C1/rise`: the table gives 833.3 ps at slew 10 ps (a straight ramp), load 15.64 fF; ngspice 584.5 ps (+42.6%, allowed 29.2 ps) from A1=1 A2=0 B1=0 C1=0 D1=1
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/D1-Y@A1&!A2&!B1&!C1/rise`: the table gives 997.6 ps at slew 10 ps (a straight ramp), load 15.64 fF; ngspice 766.6 ps (+30.1%, allowed 38.3 ps) from A1=1 A2=0 B1=0 C1=0 D1=1
- `sky130_fd_sc_hd__a2111oi_1/tt/delay/D1-Y@A1&!A2&!B1&!C1/rise/between`: the table gives 413.2 ps at slew 16.53 ps (a straight ramp), load 5.901 fF; ngspice 279 ps (+48.1%, allowed 14 ps) from A1=1 A2=0 B1=0 C1=0 D1=1; if the entries around it are right, the index needs more points
- `sky130_fd_sc_hd__a2111oi_1/tt/slew/D1-Y@A1&!A2&!B1&!C1/rise/between`: the table gives 461.7 ps at slew 16.53 ps (a straight ramp), load 5.901 fF; ngspice 358.8 ps (+28.7%, allowed 17.9 ps) from A1=1 A2=0 B1=0 C1=0 D1=1; if the entries around it are right, the index needs more points
