# Unseen points (tt, test set)

Times are in ps and loads in fF.

| cell | output | grid |
|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | 2 slews by 2 loads |

- worst of sky130_fd_sc_hd__buf_1: A-X fall input
