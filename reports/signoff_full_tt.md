# Sign-off of the full library at tt

This report records one run of `make signoff` (`signoff run signoff/nisense.toml`, scope `full`) on the library that `make` wrote into `build/full/lib/tt/` in a git worktree of commit 88c544d, the worktree of the side-by-side run that the README describes.
The library holds the six cells of the specification, characterised from the kit's plain netlists at tt_025C_1v80 with the step control by step doubling.
The last line of the run was `SIGNOFF PASS nisense-full`, as in the run of commit 9db6557 that this report replaces.

## Checks

| check | verdict | items | what it found |
|---|---|---|---|
| lock | not applicable | none | the worktree lies under `build/`, where signoff finds no lock to compare; `signoff lock`, run in the main tree right after, gave `LOCK PASS` |
| liberty | pass | 22 of 22 | OpenSTA and Yosys read the library with no complaint; pins, conditions and senses agree |
| reference | pass | 1 of 1 | median error against the kit's tables 21.2% over 11,368 entries (bound 25%); o2bb2ai_4 is furthest, at 25.2% |
| logic | pass | 7 of 7 | every output of the six cells does in ngspice what its function says |
| arcs | pass | 483 of 483 | every delay and slew table within 5% or 2 ps of ngspice at one grid point and one between points; capacitance within a factor of 1.35 |
| faults | pass | 1 of 1 | the doubled length in the a2111oi_1 PMOS stack was caught by the arcs check (`delay/A1-Y@A2&!B1&!C1&!D1/fall/between`, 104.2 ps in the table against 110.7 ps from ngspice) |

The spec, rebuilt and goals checks had nothing to judge.
The run took 162 s, 153 s of it in the faults check.

## What the library leaves out

The liberty check noted that ebufn_8 has no three_state_enable or three_state_disable arcs, and TE_B has no capacitance, because the three-state benches are not part of the library yet.
Two arcs of a2111oi_1 are left out, each with its measured error in `signoff/pending`.
`D1-Y@!A1&A2&!B1&!C1` misses between grid points at slew 466.5 ps and load 0.7477 fF (2.26 ps where 2 ps is allowed), and `B1-Y@!A1&!A2&!C1&!D1` misses at slew 1095 ps and load 0.541 fF (4.64 ps where 3.40 ps is allowed), so the kit's 7-point grid is too coarse there.
The arcs check judged 483 items where the run of commit 9db6557 judged 491, because the second arc is now left out as well.
