# Findings against the shipped Liberty

This report was written by `make arcs` at commit 93e6dda.
It sets the functions and arcs that nisense finds in the transistor netlists against those of the kit's shipped Liberty `sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` below `$PDK_ROOT`, for six cells.
From the shipped file we read only pins, directions, `function`, `three_state` and the `related_pin`, `timing_type`, `timing_sense` and `when` of each timing group, and nothing read there reaches a Liberty we write.

Functions are compared by truth table over every input vector, and a three-state output by where it floats and by its function where both sides drive it.
Arcs are compared by input, output and timing type over the side states each timing group covers.
A group with `when` covers the side states where its `when` holds.
A group without `when` covers those where its input moves the output in the group's sense, or enables or disables it by that edge for the three-state types.
We write one group a side state, so each kit group without `when` over several side states counts as a grouping difference.

| cell | functions | arcs ours/kit | differences | of them grouping |
|---|---|---|---|---|
| a2111oi_1 | equal | 11/5 | 3 | 3 |
| mux2i_1 | equal | 6/4 | 2 | 2 |
| fa_2 | equal | 18/9 | 9 | 9 |
| xnor3_1 | equal | 12/6 | 6 | 6 |
| o2bb2ai_4 | equal | 12/4 | 4 | 4 |
| ebufn_8 | equal | 5/3 | 2 | 2 |

## sky130_fd_sc_hd__a2111oi_1

- The kit's group `B1-Y` (combinational, negative_unate, line 3188) has no when and covers three side states, where we have three groups of one side state each.
- The kit's group `C1-Y` (combinational, negative_unate, line 3237) has no when and covers three side states, where we have three groups of one side state each.
- The kit's group `D1-Y` (combinational, negative_unate, line 3286) has no when and covers three side states, where we have three groups of one side state each.

## sky130_fd_sc_hd__mux2i_1

- The kit's group `A0-Y` (combinational, negative_unate, line 85954) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `A1-Y` (combinational, negative_unate, line 86003) has no when and covers two side states, where we have two groups of one side state each.

## sky130_fd_sc_hd__fa_2

- The kit's group `A-COUT` (combinational, positive_unate, line 72175) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `B-COUT` (combinational, positive_unate, line 72224) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `CIN-COUT` (combinational, positive_unate, line 72273) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `A-SUM` (combinational, positive_unate, line 72406) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `A-SUM` (combinational, negative_unate, line 72455) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `B-SUM` (combinational, positive_unate, line 72504) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `B-SUM` (combinational, negative_unate, line 72553) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `CIN-SUM` (combinational, positive_unate, line 72602) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `CIN-SUM` (combinational, negative_unate, line 72651) has no when and covers two side states, where we have two groups of one side state each.

## sky130_fd_sc_hd__xnor3_1

- The kit's group `A-X` (combinational, negative_unate, line 169563) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `A-X` (combinational, positive_unate, line 169612) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `B-X` (combinational, negative_unate, line 169661) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `B-X` (combinational, positive_unate, line 169710) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `C-X` (combinational, negative_unate, line 169759) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `C-X` (combinational, positive_unate, line 169808) has no when and covers two side states, where we have two groups of one side state each.

## sky130_fd_sc_hd__o2bb2ai_4

- The kit's group `A1_N-Y` (combinational, positive_unate, line 126560) has no when and covers three side states, where we have three groups of one side state each.
- The kit's group `A2_N-Y` (combinational, positive_unate, line 126609) has no when and covers three side states, where we have three groups of one side state each.
- The kit's group `B1-Y` (combinational, negative_unate, line 126658) has no when and covers three side states, where we have three groups of one side state each.
- The kit's group `B2-Y` (combinational, negative_unate, line 126707) has no when and covers three side states, where we have three groups of one side state each.

## sky130_fd_sc_hd__ebufn_8

- The kit's group `TE_B-Z` (three_state_enable, negative_unate, line 67832) has no when and covers two side states, where we have two groups of one side state each.
- The kit's group `TE_B-Z` (three_state_disable, positive_unate, line 67881) has no when and covers two side states, where we have two groups of one side state each.
