# Three-state gate (sky130_fd_sc_hd__ebufn_8 Z)

Written by `bin/nisense zgate --scope ci --corner tt --workers 4` at commit fe0c1a7, from the library build/ci/lib/tt/nisense__tt_025C_1v80.lib.
Its Z has a capacitance of 12.6986 fF (rise 12.6986, fall 12.6986).
OpenSTA's report_dcalc is given the load outside the pin and adds the pin's capacitance itself, and its delay and slew are set against ngspice at that load.
A value passes within 5% or 2 ps of ngspice's, whichever is larger.
Times are in ps and loads in fF; total is the load OpenSTA looked up, and share is the error over the allowed error.

| table | point | slew | load | total | OpenSTA | ngspice | share |
|---|---|---|---|---|---|---|---|
| A-Z@!TE_B cell_rise | grid 1,1 | 23.05 | 1.5110 | 14.2100 | 68.361 | 68.361 | 0.000 |
| A-Z@!TE_B rise_transition | grid 1,1 | 23.05 | 1.5110 | 14.2100 | 23.231 | 23.234 | 0.002 |
| A-Z@!TE_B cell_rise | centre 3,3 | 202.39 | 27.7517 | 40.4500 | 178.019 | 180.665 | 0.293 |
| A-Z@!TE_B rise_transition | centre 3,3 | 202.39 | 27.7517 | 40.4500 | 94.601 | 94.402 | 0.042 |
| A-Z@!TE_B cell_fall | grid 1,1 | 23.05 | 1.5110 | 14.2100 | 101.350 | 101.350 | 0.000 |
| A-Z@!TE_B fall_transition | grid 1,1 | 23.05 | 1.5110 | 14.2100 | 19.084 | 19.084 | 0.000 |
| A-Z@!TE_B cell_fall | centre 3,3 | 202.39 | 27.7517 | 40.4500 | 214.043 | 215.861 | 0.168 |
| A-Z@!TE_B fall_transition | centre 3,3 | 202.39 | 27.7517 | 40.4500 | 43.251 | 42.677 | 0.269 |
| TE_B-Z@!A~three_state_enable cell_fall | grid 1,1 | 23.05 | 1.5110 | 14.2100 | 90.137 | 90.136 | 0.000 |
| TE_B-Z@!A~three_state_enable fall_transition | grid 1,1 | 23.05 | 1.5110 | 14.2100 | 16.158 | 16.156 | 0.001 |
| TE_B-Z@!A~three_state_enable cell_fall | centre 3,3 | 202.39 | 27.7517 | 40.4500 | 200.832 | 203.443 | 0.257 |
| TE_B-Z@!A~three_state_enable fall_transition | centre 3,3 | 202.39 | 27.7517 | 40.4500 | 43.557 | 43.233 | 0.150 |
| TE_B-Z@!A~three_state_disable cell_rise | grid 1 | 23.05 | - | - | 48.533 | 48.533 | 0.000 |
| TE_B-Z@!A~three_state_disable cell_rise | centre 0 | 16.53 | - | - | 46.080 | 46.088 | 0.004 |
| TE_B-Z@!A~three_state_disable cell_rise | centre 1 | 38.09 | - | - | 54.180 | 54.149 | 0.011 |
| TE_B-Z@!A~three_state_disable cell_rise | centre 2 | 87.80 | - | - | 70.721 | 72.242 | 0.421 |
| TE_B-Z@!A~three_state_disable cell_rise | centre 3 | 202.39 | - | - | 96.494 | 98.759 | 0.459 |
| TE_B-Z@!A~three_state_disable cell_rise | centre 4 | 466.53 | - | - | 126.773 | 130.429 | 0.561 |
| TE_B-Z@!A~three_state_disable cell_rise | centre 5 | 1075.37 | - | - | 149.171 | 154.615 | 0.704 |
| TE_B-Z@A~three_state_enable cell_rise | grid 1,1 | 23.05 | 1.5110 | 14.2100 | 41.271 | 41.270 | 0.000 |
| TE_B-Z@A~three_state_enable rise_transition | grid 1,1 | 23.05 | 1.5110 | 14.2100 | 23.401 | 23.402 | 0.000 |
| TE_B-Z@A~three_state_enable cell_rise | centre 3,3 | 202.39 | 27.7517 | 40.4500 | 160.716 | 163.555 | 0.347 |
| TE_B-Z@A~three_state_enable rise_transition | centre 3,3 | 202.39 | 27.7517 | 40.4500 | 104.038 | 102.383 | 0.323 |
| TE_B-Z@A~three_state_disable cell_fall | grid 1 | 23.05 | - | - | 32.068 | 32.068 | 0.000 |
| TE_B-Z@A~three_state_disable cell_fall | centre 0 | 16.53 | - | - | 32.255 | 32.018 | 0.119 |
| TE_B-Z@A~three_state_disable cell_fall | centre 1 | 38.09 | - | - | 30.597 | 32.494 | 0.948 |
| TE_B-Z@A~three_state_disable cell_fall | centre 2 | 87.80 | - | - | 23.850 | 23.580 | 0.135 |
| TE_B-Z@A~three_state_disable cell_fall | centre 3 | 202.39 | - | - | 10.295 | 9.685 | 0.305 |
| TE_B-Z@A~three_state_disable cell_fall | centre 4 | 466.53 | - | - | -14.787 | -14.937 | 0.075 |
| TE_B-Z@A~three_state_disable cell_fall | centre 5 | 1075.37 | - | - | -69.929 | -70.023 | 0.027 |

- worst: TE_B-Z@A~three_state_disable cell_fall at centre 1, OpenSTA 30.597 ps against ngspice 32.494 ps, 0.948 of the allowed error
- ngspice decks: 37.1 CPU s of ngspice, 11.8 s wall, 6 decks (0 from the cache), 22 points
- 30 values compared, 0 outside the bound, 0 problems, in 12.9 s
- ZGATE PASS
