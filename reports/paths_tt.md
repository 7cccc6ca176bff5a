# Timed paths

Written by `bin/nisense paths --scope ci --corner tt --workers 4` at commit fe0c1a7, from the library build/ci/lib/tt/nisense__tt_025C_1v80.lib.

OpenSTA timed each chain of `config/paths.tcl` on this library with a SPEF that gives every net a lumped wire capacitance, and its `write_path_spice` wrote the same path as an ngspice deck on the kit's SPICE, with the same capacitances, input slew and output load.
The whole-path delay must agree within 10% of ngspice's. Stage rows are given for reading and are not judged.
Times are in ps, an arrival counts from the input's threshold crossing, and error is OpenSTA's delay over ngspice's less one.

## path_xnor3, input rise

Path delay: OpenSTA 466.12, ngspice 478.99, error -2.69%.

| stage | cell | output | OpenSTA delay | ngspice delay | OpenSTA slew | ngspice slew |
|---|---|---|---|---|---|---|
| u1 | inv_1 | u1/Y fall | 52.82 | 52.03 | 37.90 | 37.86 |
| u2 | nand2_1 | u2/Y rise | 75.14 | 74.51 | 72.12 | 72.20 |
| u3 | xnor3_1 | u3/X rise | 160.12 | 165.41 | 61.14 | 56.83 |
| u4 | a2111oi_1 | u4/Y fall | 91.90 | 93.70 | 85.87 | 87.67 |
| u5 | inv_1 | u5/Y rise | 86.13 | 93.34 | 62.30 | 70.62 |

## path_xnor3, input fall

Path delay: OpenSTA 875.45, ngspice 878.94, error -0.40%.

| stage | cell | output | OpenSTA delay | ngspice delay | OpenSTA slew | ngspice slew |
|---|---|---|---|---|---|---|
| u1 | inv_1 | u1/Y rise | 93.01 | 91.88 | 64.35 | 59.98 |
| u2 | nand2_1 | u2/Y fall | 65.02 | 64.87 | 52.59 | 54.98 |
| u3 | xnor3_1 | u3/X fall | 220.49 | 227.59 | 52.02 | 50.57 |
| u4 | a2111oi_1 | u4/Y rise | 410.86 | 406.96 | 419.26 | 428.33 |
| u5 | inv_1 | u5/Y fall | 86.08 | 87.65 | 89.45 | 89.39 |

## path_ebufn, input rise

Path delay: OpenSTA 717.64, ngspice 733.28, error -2.13%.

| stage | cell | output | OpenSTA delay | ngspice delay | OpenSTA slew | ngspice slew |
|---|---|---|---|---|---|---|
| u1 | nand2_1 | u1/Y fall | 109.35 | 102.85 | 88.97 | 87.71 |
| u2 | ebufn_8 | u2/Z fall | 175.79 | 177.91 | 54.12 | 54.27 |
| u3 | mux2i_1 | u3/Y rise | 128.12 | 131.39 | 158.50 | 158.08 |
| u4 | inv_1 | u4/Y fall | 113.36 | 118.73 | 85.80 | 102.16 |
| u5 | o2bb2ai_4 | u5/Y rise | 118.01 | 124.99 | 77.27 | 78.35 |
| u6 | inv_1 | u6/Y fall | 73.02 | 77.41 | 57.73 | 64.16 |

## path_ebufn, input fall

Path delay: OpenSTA 789.94, ngspice 798.90, error -1.12%.

| stage | cell | output | OpenSTA delay | ngspice delay | OpenSTA slew | ngspice slew |
|---|---|---|---|---|---|---|
| u1 | nand2_1 | u1/Y rise | 166.30 | 165.24 | 102.20 | 100.58 |
| u2 | ebufn_8 | u2/Z rise | 183.37 | 182.08 | 132.55 | 132.17 |
| u3 | mux2i_1 | u3/Y fall | 91.58 | 93.58 | 67.05 | 67.93 |
| u4 | inv_1 | u4/Y rise | 159.35 | 162.91 | 173.43 | 182.24 |
| u5 | o2bb2ai_4 | u5/Y fall | 71.47 | 74.56 | 40.12 | 41.55 |
| u6 | inv_1 | u6/Y rise | 117.86 | 120.52 | 131.95 | 133.14 |

## path_adder, input rise

Path delay: OpenSTA 1046.83, ngspice 1036.25, error +1.02%.

| stage | cell | output | OpenSTA delay | ngspice delay | OpenSTA slew | ngspice slew |
|---|---|---|---|---|---|---|
| u1 | inv_1 | u1/Y fall | 44.60 | 42.71 | 31.53 | 31.25 |
| u2 | fa_2 | u2/COUT fall | 251.55 | 252.56 | 50.13 | 49.52 |
| u3 | a2111oi_1 | u3/Y rise | 360.13 | 365.26 | 479.52 | 396.76 |
| u4 | fa_2 | u4/SUM rise | 236.62 | 220.71 | 53.79 | 48.15 |
| u5 | xnor3_1 | u5/X rise | 111.20 | 110.98 | 66.06 | 64.85 |
| u6 | nand2_1 | u6/Y fall | 42.74 | 44.02 | 25.12 | 26.26 |

## path_adder, input fall

Path delay: OpenSTA 837.36, ngspice 840.40, error -0.36%.

| stage | cell | output | OpenSTA delay | ngspice delay | OpenSTA slew | ngspice slew |
|---|---|---|---|---|---|---|
| u1 | inv_1 | u1/Y rise | 79.59 | 79.92 | 72.12 | 72.66 |
| u2 | fa_2 | u2/COUT rise | 148.65 | 152.71 | 44.56 | 44.03 |
| u3 | a2111oi_1 | u3/Y fall | 59.56 | 61.37 | 54.18 | 53.22 |
| u4 | fa_2 | u4/SUM fall | 340.66 | 339.73 | 60.07 | 59.93 |
| u5 | xnor3_1 | u5/X fall | 149.99 | 148.06 | 52.90 | 49.65 |
| u6 | nand2_1 | u6/Y rise | 58.91 | 58.61 | 36.92 | 38.95 |

## SDF read back

OpenSTA wrote each chain's SDF and read it back without the SPEF, and the path's arrival must stay within rounding.

| chain | input | reported (ns) | from the SDF (ns) | allowed difference (ns) |
|---|---|---|---|---|
| path_xnor3 | rise | 0.466121 | 0.466119 | 4.5e-06 |
| path_xnor3 | fall | 0.875448 | 0.875447 | 4.5e-06 |
| path_ebufn | rise | 0.717642 | 0.717640 | 5.0e-06 |
| path_ebufn | fall | 0.789937 | 0.789936 | 5.0e-06 |
| path_adder | rise | 1.046834 | 1.046832 | 5.0e-06 |
| path_adder | fall | 0.837356 | 0.837354 | 5.0e-06 |

- worst path: path_xnor3 from an input rise, error -2.69%, 0.269 of the bound
- ngspice decks: 106.1 CPU s of ngspice, 41.8 s wall, 6 decks (0 from the cache), 46 points
- 6 paths compared, 0 outside the bound, 0 problems, in 43.0 s
- verdict: pass
