# Side-state ranking at tt

This report was written by `make ranking` at commit e3625cc.
It ranks the side states of every arc of 6 cells by the strength of the network that drives the output edge, and checks the order of each pair in ngspice.

Under the final vector of a state (input at its final value, side inputs at their levels), the on devices of the output's channel-connected stage are conductances k = KP W/L, and nodal analysis between the output and the rail of the edge (VGND for a falling output, VPWR for a rising one) gives the effective k.
The predicted delay is the discharge time of the Shichman-Hodges model with that k, the fitted threshold magnitude of the n-channel (falling) or p-channel (rising) device, the supply and the middle load of the kit's grid.
Within one arc, input edge and output edge, two states whose effective k lie within 5% of the larger are counted as equal.
Each state of a combinational arc ran in ngspice at the middle point of the kit's grid for its output (slew index 3 and load index 3, given for each cell below) through `deck::arc` with a one-point grid, two pool workers and `measure::arc`.
A pair agrees when the state predicted slower has the larger ngspice delay.
Only the order within an arc is used. The ngspice delays run from 2.1 to 22.8 times the predicted ones, because the formula sees the output stage alone, driven by a step, with the load as its only capacitance.

| cell | output | slew (ps) | load (fF) |
|---|---|---|---|
| a2111oi_1 | Y | 122.5 | 3.95 |
| mux2i_1 | Y | 122.5 | 5.86 |
| fa_2 | COUT | 122.5 | 12.10 |
| fa_2 | SUM | 122.5 | 12.01 |
| xnor3_1 | X | 122.5 | 8.80 |
| o2bb2ai_4 | Y | 122.5 | 11.10 |
| ebufn_8 | Z | 122.5 | 23.55 |

## Fits

The KP used is the fit's KP with LAMBDA = 0 (the same saturation current at VDD), because the discharge time assumes no channel-length modulation.

| fit | kp (µA/V²) | vt0 (V) | lambda (1/V) |
|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 75.61 | 0.4057 | 0.172 |
| sky130_fd_pr__pfet_01v8_hvt | 33.25 | -0.6704 | 0.3003 |
| nmos | 75.61 | 0.4057 | 0.172 |
| pmos | 33.25 | -0.6704 | 0.3003 |

## Agreement

Of 10 pairs of states more than 5% apart in predicted strength, ngspice confirms the order of 10, an agreement rate of 100.0%.

| cell | states | pairs apart | confirmed | pairs equal | equal also in ngspice |
|---|---|---|---|---|---|
| a2111oi_1 | 22 | 6 | 6 | 12 | 9 |
| mux2i_1 | 12 | 0 | 0 | 4 | 0 |
| fa_2 | 36 | 0 | 0 | 18 | 9 |
| xnor3_1 | 24 | 0 | 0 | 12 | 7 |
| o2bb2ai_4 | 24 | 4 | 4 | 20 | 18 |
| ebufn_8 | 2 | 0 | 0 | 0 | 0 |

## Disagreements

None.

## Pairs predicted equal

The formula calls 66 pairs equal. ngspice puts 43 of them within 5% of each other, and the widest split is 27.6% of the larger delay.
Every such pair is listed below with its ngspice delays.

| cell | arc | edges in/out | states | predicted (ps) | ngspice (ps) | split |
|---|---|---|---|---|---|---|
| a2111oi_1 | B1-Y | rise/fall | `!A1&!A2&!C1&!D1`, `!A1&A2&!C1&!D1` | 11.4 / 11.4 | 68.2 / 68.5 | 0.5% |
| a2111oi_1 | B1-Y | rise/fall | `!A1&!A2&!C1&!D1`, `A1&!A2&!C1&!D1` | 11.4 / 11.4 | 68.2 / 68.9 | 1.0% |
| a2111oi_1 | B1-Y | rise/fall | `!A1&A2&!C1&!D1`, `A1&!A2&!C1&!D1` | 11.4 / 11.4 | 68.5 / 68.9 | 0.5% |
| a2111oi_1 | B1-Y | fall/rise | `!A1&A2&!C1&!D1`, `A1&!A2&!C1&!D1` | 100.8 / 100.8 | 284.9 / 324.5 | 12.2% |
| a2111oi_1 | C1-Y | rise/fall | `!A1&!A2&!B1&!D1`, `!A1&A2&!B1&!D1` | 11.4 / 11.4 | 65.4 / 65.6 | 0.3% |
| a2111oi_1 | C1-Y | rise/fall | `!A1&!A2&!B1&!D1`, `A1&!A2&!B1&!D1` | 11.4 / 11.4 | 65.4 / 66.0 | 0.8% |
| a2111oi_1 | C1-Y | rise/fall | `!A1&A2&!B1&!D1`, `A1&!A2&!B1&!D1` | 11.4 / 11.4 | 65.6 / 66.0 | 0.5% |
| a2111oi_1 | C1-Y | fall/rise | `!A1&A2&!B1&!D1`, `A1&!A2&!B1&!D1` | 100.8 / 100.8 | 256.6 / 296.1 | 13.4% |
| a2111oi_1 | D1-Y | rise/fall | `!A1&!A2&!B1&!C1`, `!A1&A2&!B1&!C1` | 11.4 / 11.4 | 58.3 / 58.4 | 0.2% |
| a2111oi_1 | D1-Y | rise/fall | `!A1&!A2&!B1&!C1`, `A1&!A2&!B1&!C1` | 11.4 / 11.4 | 58.3 / 58.8 | 0.8% |
| a2111oi_1 | D1-Y | rise/fall | `!A1&A2&!B1&!C1`, `A1&!A2&!B1&!C1` | 11.4 / 11.4 | 58.4 / 58.8 | 0.6% |
| a2111oi_1 | D1-Y | fall/rise | `!A1&A2&!B1&!C1`, `A1&!A2&!B1&!C1` | 100.8 / 100.8 | 208.9 / 248.6 | 16.0% |
| mux2i_1 | A0-Y | rise/fall | `!A1&!S`, `A1&!S` | 33.9 / 33.9 | 94.9 / 86.0 | 9.4% |
| mux2i_1 | A0-Y | fall/rise | `!A1&!S`, `A1&!S` | 74.8 / 74.8 | 167.6 / 185.9 | 9.8% |
| mux2i_1 | A1-Y | rise/fall | `!A0&S`, `A0&S` | 33.9 / 33.9 | 94.9 / 86.0 | 9.4% |
| mux2i_1 | A1-Y | fall/rise | `!A0&S`, `A0&S` | 74.8 / 74.8 | 167.6 / 185.9 | 9.8% |
| fa_2 | A-COUT | rise/rise | `!B&CIN`, `B&!CIN` | 38.6 / 38.6 | 195.1 / 194.9 | 0.1% |
| fa_2 | A-COUT | fall/fall | `!B&CIN`, `B&!CIN` | 17.5 / 17.5 | 317.4 / 316.2 | 0.4% |
| fa_2 | B-COUT | rise/rise | `!A&CIN`, `A&!CIN` | 38.6 / 38.6 | 192.2 / 203.6 | 5.6% |
| fa_2 | B-COUT | fall/fall | `!A&CIN`, `A&!CIN` | 17.5 / 17.5 | 315.8 / 297.9 | 5.7% |
| fa_2 | CIN-COUT | rise/rise | `!A&B`, `A&!B` | 38.6 / 38.6 | 194.7 / 197.9 | 1.6% |
| fa_2 | CIN-COUT | fall/fall | `!A&B`, `A&!B` | 17.5 / 17.5 | 302.7 / 287.4 | 5.0% |
| fa_2 | A-SUM | rise/rise | `!B&!CIN`, `B&CIN` | 38.3 / 38.3 | 188.5 / 216.8 | 13.0% |
| fa_2 | A-SUM | fall/fall | `!B&!CIN`, `B&CIN` | 17.4 / 17.4 | 395.8 / 299.4 | 24.3% |
| fa_2 | A-SUM | rise/fall | `!B&CIN`, `B&!CIN` | 17.4 / 17.4 | 356.6 / 342.1 | 4.1% |
| fa_2 | A-SUM | fall/rise | `!B&CIN`, `B&!CIN` | 38.3 / 38.3 | 463.2 / 466.8 | 0.8% |
| fa_2 | B-SUM | rise/rise | `!A&!CIN`, `A&CIN` | 38.3 / 38.3 | 182.2 / 219.9 | 17.2% |
| fa_2 | B-SUM | fall/fall | `!A&!CIN`, `A&CIN` | 17.4 / 17.4 | 390.5 / 283.1 | 27.5% |
| fa_2 | B-SUM | rise/fall | `!A&CIN`, `A&!CIN` | 17.4 / 17.4 | 366.6 / 350.0 | 4.5% |
| fa_2 | B-SUM | fall/rise | `!A&CIN`, `A&!CIN` | 38.3 / 38.3 | 459.9 / 460.3 | 0.1% |
| fa_2 | CIN-SUM | rise/rise | `!A&!B`, `A&B` | 38.3 / 38.3 | 179.7 / 224.5 | 19.9% |
| fa_2 | CIN-SUM | fall/fall | `!A&!B`, `A&B` | 17.4 / 17.4 | 367.5 / 266.1 | 27.6% |
| fa_2 | CIN-SUM | rise/fall | `!A&B`, `A&!B` | 17.4 / 17.4 | 368.6 / 355.0 | 3.7% |
| fa_2 | CIN-SUM | fall/rise | `!A&B`, `A&!B` | 38.3 / 38.3 | 451.2 / 450.9 | 0.1% |
| xnor3_1 | A-X | rise/fall | `!B&!C`, `B&C` | 25.5 / 25.5 | 276.8 / 279.5 | 1.0% |
| xnor3_1 | A-X | fall/rise | `!B&!C`, `B&C` | 56.2 / 56.2 | 290.8 / 277.8 | 4.4% |
| xnor3_1 | A-X | rise/rise | `!B&C`, `B&!C` | 56.2 / 56.2 | 210.5 / 209.6 | 0.4% |
| xnor3_1 | A-X | fall/fall | `!B&C`, `B&!C` | 25.5 / 25.5 | 277.9 / 274.9 | 1.1% |
| xnor3_1 | B-X | rise/fall | `!A&!C`, `A&C` | 25.5 / 25.5 | 213.3 / 228.2 | 6.5% |
| xnor3_1 | B-X | fall/rise | `!A&!C`, `A&C` | 56.2 / 56.2 | 242.3 / 228.4 | 5.7% |
| xnor3_1 | B-X | rise/rise | `!A&C`, `A&!C` | 56.2 / 56.2 | 185.4 / 182.3 | 1.7% |
| xnor3_1 | B-X | fall/fall | `!A&C`, `A&!C` | 25.5 / 25.5 | 238.6 / 256.6 | 7.0% |
| xnor3_1 | C-X | rise/fall | `!A&!B`, `A&B` | 25.5 / 25.5 | 186.3 / 199.4 | 6.6% |
| xnor3_1 | C-X | fall/rise | `!A&!B`, `A&B` | 56.2 / 56.2 | 221.7 / 214.0 | 3.5% |
| xnor3_1 | C-X | rise/rise | `!A&B`, `A&!B` | 56.2 / 56.2 | 157.6 / 159.0 | 0.9% |
| xnor3_1 | C-X | fall/fall | `!A&B`, `A&!B` | 25.5 / 25.5 | 185.9 / 196.5 | 5.4% |
| o2bb2ai_4 | A1_N-Y | rise/rise | `A2_N&!B1&B2`, `A2_N&B1&!B2` | 17.7 / 17.7 | 101.0 / 101.5 | 0.4% |
| o2bb2ai_4 | A1_N-Y | rise/rise | `A2_N&!B1&B2`, `A2_N&B1&B2` | 17.7 / 17.7 | 101.0 / 100.6 | 0.4% |
| o2bb2ai_4 | A1_N-Y | rise/rise | `A2_N&B1&!B2`, `A2_N&B1&B2` | 17.7 / 17.7 | 101.5 / 100.6 | 0.8% |
| o2bb2ai_4 | A1_N-Y | fall/fall | `A2_N&!B1&B2`, `A2_N&B1&!B2` | 16.1 / 16.1 | 127.4 / 135.6 | 6.1% |
| o2bb2ai_4 | A2_N-Y | rise/rise | `A1_N&!B1&B2`, `A1_N&B1&!B2` | 17.7 / 17.7 | 99.4 / 99.8 | 0.5% |
| o2bb2ai_4 | A2_N-Y | rise/rise | `A1_N&!B1&B2`, `A1_N&B1&B2` | 17.7 / 17.7 | 99.4 / 99.0 | 0.3% |
| o2bb2ai_4 | A2_N-Y | rise/rise | `A1_N&B1&!B2`, `A1_N&B1&B2` | 17.7 / 17.7 | 99.8 / 99.0 | 0.8% |
| o2bb2ai_4 | A2_N-Y | fall/fall | `A1_N&!B1&B2`, `A1_N&B1&!B2` | 16.1 / 16.1 | 116.6 / 124.8 | 6.6% |
| o2bb2ai_4 | B1-Y | rise/fall | `!A1_N&!A2_N&!B2`, `!A1_N&A2_N&!B2` | 16.1 / 16.1 | 71.8 / 72.1 | 0.4% |
| o2bb2ai_4 | B1-Y | rise/fall | `!A1_N&!A2_N&!B2`, `A1_N&!A2_N&!B2` | 16.1 / 16.1 | 71.8 / 72.1 | 0.4% |
| o2bb2ai_4 | B1-Y | rise/fall | `!A1_N&A2_N&!B2`, `A1_N&!A2_N&!B2` | 16.1 / 16.1 | 72.1 / 72.1 | 0.0% |
| o2bb2ai_4 | B1-Y | fall/rise | `!A1_N&!A2_N&!B2`, `!A1_N&A2_N&!B2` | 35.4 / 35.4 | 148.1 / 147.9 | 0.1% |
| o2bb2ai_4 | B1-Y | fall/rise | `!A1_N&!A2_N&!B2`, `A1_N&!A2_N&!B2` | 35.4 / 35.4 | 148.1 / 147.9 | 0.1% |
| o2bb2ai_4 | B1-Y | fall/rise | `!A1_N&A2_N&!B2`, `A1_N&!A2_N&!B2` | 35.4 / 35.4 | 147.9 / 147.9 | 0.0% |
| o2bb2ai_4 | B2-Y | rise/fall | `!A1_N&!A2_N&!B1`, `!A1_N&A2_N&!B1` | 16.1 / 16.1 | 62.8 / 63.1 | 0.4% |
| o2bb2ai_4 | B2-Y | rise/fall | `!A1_N&!A2_N&!B1`, `A1_N&!A2_N&!B1` | 16.1 / 16.1 | 62.8 / 63.1 | 0.4% |
| o2bb2ai_4 | B2-Y | rise/fall | `!A1_N&A2_N&!B1`, `A1_N&!A2_N&!B1` | 16.1 / 16.1 | 63.1 / 63.1 | 0.0% |
| o2bb2ai_4 | B2-Y | fall/rise | `!A1_N&!A2_N&!B1`, `!A1_N&A2_N&!B1` | 35.4 / 35.4 | 136.1 / 135.9 | 0.1% |
| o2bb2ai_4 | B2-Y | fall/rise | `!A1_N&!A2_N&!B1`, `A1_N&!A2_N&!B1` | 35.4 / 35.4 | 136.1 / 135.9 | 0.1% |
| o2bb2ai_4 | B2-Y | fall/rise | `!A1_N&A2_N&!B1`, `A1_N&!A2_N&!B1` | 35.4 / 35.4 | 135.9 / 135.9 | 0.0% |

## Rankings

Arcs with more than one side state for an input and output edge, with the slowest and fastest states by prediction and by ngspice.
A state within 5% of the weakest (or strongest) predicted k is named with it.

| cell | arc | edges in/out | states | k (µA/V²) | predicted slowest | predicted fastest | ngspice slowest | ngspice fastest |
|---|---|---|---|---|---|---|---|---|
| a2111oi_1 | B1-Y | rise/fall | 3 | 327.6, 327.6, 327.6 | all within 5% | all within 5% | `A1&!A2&!C1&!D1` | `!A1&!A2&!C1&!D1` |
| a2111oi_1 | B1-Y | fall/rise | 3 | 63.3, 55.4, 55.4 | `!A1&A2&!C1&!D1`, `A1&!A2&!C1&!D1` | `!A1&!A2&!C1&!D1` | `A1&!A2&!C1&!D1` | `!A1&!A2&!C1&!D1` |
| a2111oi_1 | C1-Y | rise/fall | 3 | 327.6, 327.6, 327.6 | all within 5% | all within 5% | `A1&!A2&!B1&!D1` | `!A1&!A2&!B1&!D1` |
| a2111oi_1 | C1-Y | fall/rise | 3 | 63.3, 55.4, 55.4 | `!A1&A2&!B1&!D1`, `A1&!A2&!B1&!D1` | `!A1&!A2&!B1&!D1` | `A1&!A2&!B1&!D1` | `!A1&!A2&!B1&!D1` |
| a2111oi_1 | D1-Y | rise/fall | 3 | 327.6, 327.6, 327.6 | all within 5% | all within 5% | `A1&!A2&!B1&!C1` | `!A1&!A2&!B1&!C1` |
| a2111oi_1 | D1-Y | fall/rise | 3 | 63.3, 55.4, 55.4 | `!A1&A2&!B1&!C1`, `A1&!A2&!B1&!C1` | `!A1&!A2&!B1&!C1` | `A1&!A2&!B1&!C1` | `!A1&!A2&!B1&!C1` |
| mux2i_1 | A0-Y | rise/fall | 2 | 163.8, 163.8 | all within 5% | all within 5% | `!A1&!S` | `A1&!S` |
| mux2i_1 | A0-Y | fall/rise | 2 | 110.8, 110.8 | all within 5% | all within 5% | `A1&!S` | `!A1&!S` |
| mux2i_1 | A1-Y | rise/fall | 2 | 163.8, 163.8 | all within 5% | all within 5% | `!A0&S` | `A0&S` |
| mux2i_1 | A1-Y | fall/rise | 2 | 110.8, 110.8 | all within 5% | all within 5% | `A0&S` | `!A0&S` |
| fa_2 | A-COUT | rise/rise | 2 | 443.4, 443.4 | all within 5% | all within 5% | `!B&CIN` | `B&!CIN` |
| fa_2 | A-COUT | fall/fall | 2 | 655.3, 655.3 | all within 5% | all within 5% | `!B&CIN` | `B&!CIN` |
| fa_2 | B-COUT | rise/rise | 2 | 443.4, 443.4 | all within 5% | all within 5% | `A&!CIN` | `!A&CIN` |
| fa_2 | B-COUT | fall/fall | 2 | 655.3, 655.3 | all within 5% | all within 5% | `!A&CIN` | `A&!CIN` |
| fa_2 | CIN-COUT | rise/rise | 2 | 443.4, 443.4 | all within 5% | all within 5% | `A&!B` | `!A&B` |
| fa_2 | CIN-COUT | fall/fall | 2 | 655.3, 655.3 | all within 5% | all within 5% | `!A&B` | `A&!B` |
| fa_2 | A-SUM | rise/rise | 2 | 443.4, 443.4 | all within 5% | all within 5% | `B&CIN` | `!B&!CIN` |
| fa_2 | A-SUM | fall/fall | 2 | 655.3, 655.3 | all within 5% | all within 5% | `!B&!CIN` | `B&CIN` |
| fa_2 | A-SUM | rise/fall | 2 | 655.3, 655.3 | all within 5% | all within 5% | `!B&CIN` | `B&!CIN` |
| fa_2 | A-SUM | fall/rise | 2 | 443.4, 443.4 | all within 5% | all within 5% | `B&!CIN` | `!B&CIN` |
| fa_2 | B-SUM | rise/rise | 2 | 443.4, 443.4 | all within 5% | all within 5% | `A&CIN` | `!A&!CIN` |
| fa_2 | B-SUM | fall/fall | 2 | 655.3, 655.3 | all within 5% | all within 5% | `!A&!CIN` | `A&CIN` |
| fa_2 | B-SUM | rise/fall | 2 | 655.3, 655.3 | all within 5% | all within 5% | `!A&CIN` | `A&!CIN` |
| fa_2 | B-SUM | fall/rise | 2 | 443.4, 443.4 | all within 5% | all within 5% | `A&!CIN` | `!A&CIN` |
| fa_2 | CIN-SUM | rise/rise | 2 | 443.4, 443.4 | all within 5% | all within 5% | `A&B` | `!A&!B` |
| fa_2 | CIN-SUM | fall/fall | 2 | 655.3, 655.3 | all within 5% | all within 5% | `!A&!B` | `A&B` |
| fa_2 | CIN-SUM | rise/fall | 2 | 655.3, 655.3 | all within 5% | all within 5% | `!A&B` | `A&!B` |
| fa_2 | CIN-SUM | fall/rise | 2 | 443.4, 443.4 | all within 5% | all within 5% | `!A&B` | `A&!B` |
| xnor3_1 | A-X | rise/fall | 2 | 327.6, 327.6 | all within 5% | all within 5% | `B&C` | `!B&!C` |
| xnor3_1 | A-X | fall/rise | 2 | 221.7, 221.7 | all within 5% | all within 5% | `!B&!C` | `B&C` |
| xnor3_1 | A-X | rise/rise | 2 | 221.7, 221.7 | all within 5% | all within 5% | `!B&C` | `B&!C` |
| xnor3_1 | A-X | fall/fall | 2 | 327.6, 327.6 | all within 5% | all within 5% | `!B&C` | `B&!C` |
| xnor3_1 | B-X | rise/fall | 2 | 327.6, 327.6 | all within 5% | all within 5% | `A&C` | `!A&!C` |
| xnor3_1 | B-X | fall/rise | 2 | 221.7, 221.7 | all within 5% | all within 5% | `!A&!C` | `A&C` |
| xnor3_1 | B-X | rise/rise | 2 | 221.7, 221.7 | all within 5% | all within 5% | `!A&C` | `A&!C` |
| xnor3_1 | B-X | fall/fall | 2 | 327.6, 327.6 | all within 5% | all within 5% | `A&!C` | `!A&C` |
| xnor3_1 | C-X | rise/fall | 2 | 327.6, 327.6 | all within 5% | all within 5% | `A&B` | `!A&!B` |
| xnor3_1 | C-X | fall/rise | 2 | 221.7, 221.7 | all within 5% | all within 5% | `!A&!B` | `A&B` |
| xnor3_1 | C-X | rise/rise | 2 | 221.7, 221.7 | all within 5% | all within 5% | `A&!B` | `!A&B` |
| xnor3_1 | C-X | fall/fall | 2 | 327.6, 327.6 | all within 5% | all within 5% | `A&!B` | `!A&B` |
| o2bb2ai_4 | A1_N-Y | rise/rise | 3 | 886.8, 886.8, 886.8 | all within 5% | all within 5% | `A2_N&B1&!B2` | `A2_N&B1&B2` |
| o2bb2ai_4 | A1_N-Y | fall/fall | 3 | 655.3, 655.3, 873.7 | `A2_N&!B1&B2`, `A2_N&B1&!B2` | `A2_N&B1&B2` | `A2_N&B1&!B2` | `A2_N&B1&B2` |
| o2bb2ai_4 | A2_N-Y | rise/rise | 3 | 886.8, 886.8, 886.8 | all within 5% | all within 5% | `A1_N&B1&!B2` | `A1_N&B1&B2` |
| o2bb2ai_4 | A2_N-Y | fall/fall | 3 | 655.3, 655.3, 873.7 | `A1_N&!B1&B2`, `A1_N&B1&!B2` | `A1_N&B1&B2` | `A1_N&B1&!B2` | `A1_N&B1&B2` |
| o2bb2ai_4 | B1-Y | rise/fall | 3 | 655.3, 655.3, 655.3 | all within 5% | all within 5% | `A1_N&!A2_N&!B2` | `!A1_N&!A2_N&!B2` |
| o2bb2ai_4 | B1-Y | fall/rise | 3 | 443.4, 443.4, 443.4 | all within 5% | all within 5% | `!A1_N&!A2_N&!B2` | `!A1_N&A2_N&!B2` |
| o2bb2ai_4 | B2-Y | rise/fall | 3 | 655.3, 655.3, 655.3 | all within 5% | all within 5% | `A1_N&!A2_N&!B1` | `!A1_N&!A2_N&!B1` |
| o2bb2ai_4 | B2-Y | fall/rise | 3 | 443.4, 443.4, 443.4 | all within 5% | all within 5% | `!A1_N&!A2_N&!B1` | `!A1_N&A2_N&!B1` |

## Three-state arcs

The three-state arcs are predicted but not confirmed.
The arc deck drives the output from one rail to the other and measures its crossings, so it has no stimulus or measure for an output that leaves or enters the floating state, and no deck for these arcs exists yet.
A disable arc ends with the output floating, so no network drives it and it has no prediction.

| cell | arc | type | input edge | output | predicted k (µA/V²) | predicted (ps) |
|---|---|---|---|---|---|---|
| ebufn_8 | TE_B-Z@!A~three_state_enable | three_state_enable | fall | fall | 1310.5 | 17.1 |
| ebufn_8 | TE_B-Z@!A~three_state_disable | three_state_disable | rise | floats | - | - |
| ebufn_8 | TE_B-Z@A~three_state_enable | three_state_enable | fall | rise | 859.4 | 38.8 |
| ebufn_8 | TE_B-Z@A~three_state_disable | three_state_disable | rise | floats | - | - |

## Failed decks

None.
