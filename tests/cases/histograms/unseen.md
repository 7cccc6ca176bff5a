# Unseen points (tt, test set)

Times are in ps and loads in fF.

| cell | output | grid |
|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | 2 slews by 2 loads |

| cell | arc | edge | point | cell | slew | load | delay | ngspice | error | allowed | transition | ngspice | error | allowed | share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A-Y | rise | centre | 0,0 | 16.53 | 0.7477 | 105.000 | 100.000 | 5.000 | 5.000 | 48.000 | 50.000 | 2.000 | 2.500 | 1.000 |
| sky130_fd_sc_hd__buf_1 | A-X | fall | centre | 0,0 | 16.53 | 0.7477 | 100.000 | 100.000 | 0.000 | 5.000 | 30.000 | 25.000 | 5.000 | 2.000 | 2.500 |
| sky130_fd_sc_hd__ebufn_1 | TE_B-Z@A~three_state_enable | fall | centre | 0,0 | 16.53 | 1.0055 | 44.000 | 40.000 | 4.000 | 2.000 | 19.000 | 20.000 | 1.000 | 2.000 | 2.000 |

- worst of sky130_fd_sc_hd__buf_1: A-X fall input
