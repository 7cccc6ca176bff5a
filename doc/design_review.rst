Design review findings in this project
======================================

The plan of nisense went through two reviews before and while it was built.
The first found nine failures of the plan, and each was fixed in the plan.
The second, a reading of the plan and its specification, found two more cases, and the first landing's review one more (row 12).
A third review, of the changed step control, grid refinement and CI library, found five more (rows 13 to 17).
A fourth, of the three-state trial and the plan for the next release, found six more. Rows 18, 19, 20 and 22 hold those of this release, and the other two (the lock of the extracted configuration, and the counter that the mapping step would need before flip-flops exist) belong to parts not built yet.
A fifth, of the fourth landing and the extracted configuration, found four more. Rows 24 and 27 hold the two that the built parts need, and the other two (the extracted lock's corner and the budget of the extracted CI work) belong to the extraction, which is not built yet (``brief:extraction``).
Rows S1 and S2 are not review findings. S1 is a study of the step control made here after the first build, which changed the plan's step-control section, and S2 a probe of the tables between grid points.
This table names each one with the case that shows it, its severity, the fix, and the test or run of this project that covers it.
Where the covering part is not built yet, the table says so and names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - finding and failing case
     - severity
     - fix
     - test or run here
   * - 1
     - A disable bench that pulls the output through a resistor measures the pull, not the cell. On ebufn_8 with A=1 the output starts past the 10% level, so only the feed-through kick crosses it, and at large loads or slow inputs nothing crosses.
     - high
     - Hold the output at half the supply with an ideal source and time the fall of its current to 10% of the value before the edge. The table is one-dimensional in input slew. The second method at one point was first the enable device's gate crossing its fitted threshold, and row 18 replaced it.
     - ``decks/arc_disable.sp`` holds Z at half the supply with ``vhold`` and takes the last fall of its current through a tenth of the value before the edge. ``tests/threestate.test`` runs it on ebufn_8 at 10 ps and 1.5 ns (``threestate-disable-1``: 0-to-Z +43.6 and +156.2 ps, 1-to-Z +32.4 and -108.3 ps), fails a current that never falls through 10% with that reason (``threestate-disable-2``) and takes the last fall of a current that dips and recovers (``threestate-disable-3``). The second method is row 18.
   * - 2
     - OpenSTA adds an output's own pin capacitance to its load, so a three-state output whose tables are indexed by the external capacitor is looked up about 10 fF too heavy.
     - high
     - Index such an output by total capacitance. One ``signoff run --only arcs`` on ebufn_8 shows which convention signoff uses. Row 19 turned the deck's side of this round: the deck places the external load and the index adds the pin capacitance.
     - ebufn_8's Z is written with its capacitance (12.70 fF) and its tables at each external load plus it (``threestate-loads-1``). signoff places the index itself outside the pin (row 20), so its Z items stand under a ``tool:`` row, and ``make check-z`` stands in. The timed path through ebufn_8 (``path_ebufn`` of ``make check-paths``) agreed with ngspice within 2.40% from an input rise and 1.48% from an input fall, with ebufn_8's own stage at 175.26 and 183.17 ps in OpenSTA against 177.91 and 182.08 ps in ngspice (``make check-paths`` in the CI run of commit a8a0815, ``reports/paths_tt.md``).
   * - 3
     - The time budget of CI did not close: a rerun rule that always fired, one stop time for a whole deck, and playback and fault rebuilds left out.
     - high
     - Set the step ceiling and stop time of each point from its neighbour, rerun only when that guess was wrong, and budget every part. Time real decks before fixing the sample.
     - ``decks/arc_sweep.sp`` sets each point's ceiling and stop time from its neighbour on the row and reruns only when the output edge was faster than the ceiling allows. ``tests/characterise.test`` holds the average at 2.2 transients a point or less on a2111oi_1 (a listed miss since step doubling also compares the 13 ECSM crossings: the case printed 2.225 in the CI run of commit a8a0815), ``tests/convergence.test`` runs the deck's own convergence rule, and the README's table of measured times comes from the clean-clone CI run of commit a8a0815 (2.13 to 2.34 transients a point on the five cells of the CI sample, with the step control of row S1, which replaced the convergence run at half the ceiling; 1106 s in all on four workers, with the three-state checks, the playback, the timed paths, the mapping and four planted faults).
   * - 4
     - ECSM waveforms at loads below the receiver's input capacitance cannot be played into a transistor chain with the same load, so the fastest edges would go unchecked.
     - medium
     - Play every waveform into inv_1 against the full-resolution waveform of the same run, use the chain where the load allows, and list the other points by name.
     - ``make check-ecsm`` (``src/playback.tcl``) plays every waveform of the CI sample into inv_1 both ways, and ``make check-ecsm-full`` those of the full library. The committed cells enter the CI library as NLDM only (row 24), and CI's playback report lists them so. ``make check-ecsm-full WORKERS=4`` on commit 0752015 (``reports/playback_full_tt.md``) compared 7718 points the sampled way and 5492 through the chain, all within 5% or 2 ps (worst 0.482 and 0.637 of the allowed error), and names by table and load the 2226 points below inv_1's 2.056 fF that the chain cannot reach. ``make check-ecsm`` runs in CI on the five cells of the sample.
   * - 5
     - A cache key built from the first line of ``ngspice --version`` never changes, and the ``.spiceinit`` text was left out of it.
     - medium
     - Hash the whole version output, the ``.spiceinit`` text, the deck and the model digest.
     - ``nisense::pool::cache_key`` hashes all four. ``tests/pool.test`` changes each part in turn, and puts a stub ``ngspice`` on PATH whose banner line is the same but whose version differs.
   * - 6
     - ``ngspice -b`` with analyses only inside ``.control`` and no ``quit`` exits with status 1, which a pool would read as a failed job.
     - low
     - End every control block with ``quit`` after the end marker, and pass a job only with status 0, the marker and every point line.
     - ``decks/arc_sweep.sp`` ends with ``echo nisense end`` and ``quit``. ``nisense::pool::judge`` applies the rule, and ``tests/pool.test`` runs decks that stop early, omit a point line or exit non-zero.
   * - 7
     - ABC maps only single-output cells without high impedance, so a mapping check that requires every cell cannot place fa_2 or ebufn_8.
     - medium
     - Map single-output cells with ABC (with inv_1 and nand2_1 in the library), place fa_2 by ``extract_fa`` and a techmap, and ebufn_8 by ``tribuf`` and a techmap of ``$_TBUF_``.
     - ``make check-map`` (``bin/nisense map``, ``synth/map.tcl``) maps ``tests/cases/map/map_top.v`` onto the library. ``extract_fa`` with ``synth/map_fa.v`` places fa_2, ``tribuf`` with ``synth/map_tbuf.v`` places ebufn_8 with TE_B active low, and ABC places the six single-output cells. ABC runs its classic ``map``, because the default ``&nf`` mapper of ``abc -liberty`` crashes on a library without a buffer cell. The netlist is then proved equal to the design with ``read_liberty`` without ``-lib``, floating nets read as 0 and as 1. ``make check-map`` in the clean-clone CI run of commit a8a0815 placed every cell of the CI library (fa_2 twice, each other cell once) and both proofs ended in SUCCESS, and ``bin/nisense map --scope full`` at commit 758b810 gave the same on the full library. ``tests/map.test`` fails the census on copies of the mapped netlist with o2bb2ai_4 or both fa_2 replaced (``map-census-2``, ``map-census-3``).
   * - 8
     - A header fixed to tt would give an ss library the wrong voltage and temperature, and a slew axis that stops at 1.5 ns.
     - medium
     - Read the header of each corner, and let every deck voltage and the slew axis follow it.
     - ``tests/header.test`` builds decks from a second header (``tests/cases/hot_1v40.lib``, 1.40 V, 100 C, ``default_max_transition`` 10) and checks every rail, side input, ramp level, threshold and ``.temp`` against it.
   * - 9
     - A configuration that lists all six locked cells cannot be met by a CI sample of fewer cells.
     - medium
     - Name the configuration ``nisense-$scope``, run CI with ``-D scope=ci``, and list the cells outside the sample as ``nisense-ci:liberty:CELL/tt/present``.
     - ``signoff/nisense.toml`` and the CI run (``.ci/run``). Since row 11 was built, the CI library holds all six cells and no ``present`` row is open.
   * - 10
     - The disable measurement of finding 1 ignores anything before the input threshold, yet the delay it must report is negative at slow inputs. A probe run of the bench (``tests/cases/probe_disable_ebufn_8.sp``, plain ebufn_8 at tt, A=1) found the pull-up current at 10% 32 ps before the input's 50% crossing at a 651 ps slew and 108 ps before it at 1.5 ns, with no later crossing, so the rule would fail those points or catch something else.
     - high
     - Search from the start of the input ramp, take the last fall of the current through 10%, and keep the sign. Place the second-method point at a slew where the delay is negative.
     - ``decks/arc_disable.sp`` searches from the start of the ramp (``meas ... fall=last from=`` the ramp's start) and ``measure::disable`` keeps the sign. ``tests/threestate.test`` checks the sign at the fastest and slowest slews (``threestate-disable-1``) and the last fall after a dip (``threestate-disable-3``), and ``tests/disable_second.test`` sets the written tables against the fixture of row 18 at 1.5 ns, where the 1-to-Z delay is negative, and at 10 ps for 0-to-Z (``disable-second-19`` and ``disable-second-20``). ``tests/disable_probe.test`` still runs the probe.
   * - 11
     - A CI sample of three of the six cells leaves three ``nisense-ci`` rows open for good, which blocks every release, and the mapping check in CI cannot place fa_2 from a library without it. Characterising the other three cells in CI would break the 60 minute budget.
     - medium
     - Commit the generated NLDM files of the cells outside the sample, with their generator, and merge them into the CI library, so signoff and the mapping see all six cells.
     - CI characterises a2111oi_1, xnor3_1 and ebufn_8 and installs mux2i_1, fa_2 and o2bb2ai_4 from ``liberty/committed/tt/`` (``make committed`` writes them), so CI's signoff judges six cells with no ``present`` row. ``tests/committed.test`` holds the files' key check (row 16).
   * - 12
     - signoff's reference check was thought to match table entries by position, so the grid had to stay the kit's. A run that scaled every load of ``index_2`` by 1.5 moved its median from 15.6% to 30.9%, so it interpolates the kit's table at our index points. Meanwhile the kit's 7 by 7 grid missed the bound between points, and two arcs of a2111oi_1 were left out for it.
     - medium
     - Refine the grids by ``make refine`` where the unseen-point check misses, commit them in ``config/grids.tcl``, and let ``make`` and CI read them.
     - ``make refine`` at commit 29f21b0 added two slews to a2111oi_1 and mux2i_1 and two slews and two loads to o2bb2ai_4 (``reports/refine_tt.md``), the same points as its run at commit 2fc908a; ``make check-unseen-full`` at commit 1687655 found every one of 5400 centres of the full library within 5% or 2 ps (worst 0.999 of the allowed error), and ``make signoff`` on that library passed with both arcs back. ``make check-unseen`` runs in CI. ``tests/unseen.test`` holds the lookup, the bound, the refinement step and the grid file.
   * - 13
     - The CI unseen set puts two centres of one slew row far apart in load (ebufn_8 at 10.8 and 263 fF). If the second took its stop time from the first, its output would not have crossed 80% by then, and the arc would be lost only in CI.
     - high
     - Each centre takes its ceiling and stop time from the grid point at the heavier-load, slower-slew corner of its own cell, never from another centre, and a point that has not settled runs again with its stop time doubled, twice at most.
     - ``tests/unseen.test``: ``unseen-guess-1`` checks that two centres of one slew row guess from their own cells, ``unseen-deck-1`` that the deck carries each point's own guess, and ``unseen-ngspice-1`` runs the centres of the first and last load interval of a2111oi_1's fastest slew row (0.75 and 23.4 fF) in one deck and measures both. The unseen decks of the CI sample run this way in every CI run.
   * - 14
     - With no output edge on the disable bench (Z held), a ceiling taken from the output transition is missing, so both disable arcs fail or a zero ceiling lets ngspice take its own default step.
     - medium
     - A bench whose output is held takes a fortieth of the input's 20% to 80% time as its ceiling and compares the delay alone in its doubling pair; a zero or missing ceiling is an error.
     - ``decks/arc_disable.sp`` takes a fortieth of the input's 20% to 80% time and compares the delay alone in its pair. ``tests/threestate.test``: ``threestate-deck-1`` reads the ceiling in the deck, ``threestate-deck-2`` refuses a zero divisor, ``threestate-read-2`` fails a point without a ceiling as such, and ``threestate-read-7`` a pair that disagrees.
   * - 15
     - Leaving out one table of a timing group makes OpenSTA warn (``missing cell_rise``) and time that edge at zero, and signoff's liberty check then fails the whole run.
     - medium
     - When a table of a group misses, the whole group (the arc under that side state) is left out and listed by name with its measured error.
     - ``tests/unseen.test``: ``unseen-library-1`` writes a library with one arc's whole group left out, which OpenSTA reads with no warning, and ``unseen-library-2`` shows the warning when only one table of the group is left out. A listed arc leaves its whole group out of the written cell, and ``make refine`` lists a group, with the table that missed, when it still misses at 11 points an axis (``unseen-refine-8``). The unseen-point check fails on a group that the library lacks unless ``signoff/pending`` lists its arc, and on a listed arc whose group is present (``unseen-plan-1`` to ``unseen-plan-4``).
   * - 16
     - The committed NLDM files of the cells outside the CI sample can go stale (a refined grid, a changed writer) while CI still passes.
     - high
     - Each committed file records the cache keys of its decks and digests of the grid and of the Liberty writer, and CI fails when they differ, naming ``make committed``. Row 22 narrowed the grid digest to the cell's own grid.
     - ``make check-committed`` in CI. ``tests/committed.test``: a changed grid point of that cell (``committed-3``), a changed line of the writer (``committed-4``) and a changed deck template (``committed-5``) each fail the check with ``make committed`` named, and a changed deck key, a missing file or a garbled record fail too (``committed-8`` to ``committed-11``).
   * - 17
     - The CI budget counted 49 points and eight centres a deck, but refined grids grow, and "six diagonal cells" has no meaning on a 9 by 8 grid.
     - medium
     - The CI set is, for each slew interval i of n, the load interval round(i (m - 1) / (n - 1)) of m, plus the two off-diagonal corner cells, and ``make refine`` prints CI's time estimate from the committed grid sizes and each CI cell's measured cost of a deck and a point.
     - ``tests/unseen.test`` (``unseen-cells-1`` to ``unseen-cells-4``: eight cells on 7 by 7, ten on 9 by 8, and other shapes) and ``unseen-refine-10``. A refinement whose estimate passes 50 minutes stops and writes no grid file (``unseen-refine-13``, one second either side of the limit). ``make refine`` at commit 29f21b0 estimated CI at 22 min, and the clean-clone CI run of commit a149cd1 that followed took 24 min. With the CI sample of a2111oi_1, xnor3_1 and ebufn_8, ``make refine`` at commit 90a0774 estimated 31 min, because the rest of CI still came from the two-cell run of commit 3f4ca48, and the CI run of commit 68d5ab1 took 42 min. The estimate counts the three-state, charge and max_capacitance decks (``unseen-refine-15`` and ``unseen-refine-17``), and each cell's fixed cost of a deck is held no lower than its measured model load (``unseen-refine-18`` to ``unseen-refine-23``). ``make refine WORKERS=4`` at commit d3c6464, from an empty cache, estimated 32 min with the rest of CI of the run of commit 0df586a (1644 s), and the CI run of commit f2c57c9 took 1042 s (17 min), of which the rest was 734 s, now the setting; with it the same costs give 1010 s.
   * - 18
     - The second method of row 1, the time at which the cut-off device's gate crosses its fitted threshold, marks zero current while the bench takes 10% of it, so it measures another quantity and would fail a right table at slow inputs.
     - high
     - A fixture deck written by hand, with a fixed ceiling of a 400th of the input's 20% to 80% time, ``reltol=1e-5`` and ngspice's own ``meas ... fall=last`` on the held current, at the slowest slew for 1-to-Z and the fastest for 0-to-Z, within 10% or 5 ps of the written table.
     - ``tests/cases/disable_second_ebufn_8.sp`` and ``tests/disable_second.test``. The fixture gave -108.43 ps (A=1, 1.5 ns) and +43.63 ps (A=0, 10 ps), against -108.27 and +43.63 ps in the table of the CI library. The bound's edges are ``disable-second-1`` to ``disable-second-5``, and ``disable-second-12`` shows that the swapped table misses.
   * - 19
     - Z's index taken as the kit's total less our own Z capacitance is negative on the first load columns, because ours (12.70 fF) is larger than the kit's (9.75 fF), and ngspice stops or hangs on a negative capacitor.
     - high
     - The deck places the kit's external loads (the ``index_2`` of its power tables), and the written index is each plus our measured capacitance. A deck refuses a capacitor that is not positive. Z keeps the kit's external points, not its timing index.
     - ``header::external_grid`` reads the kit's external loads, ``threestate-deck-5`` checks that Z's grid starts at 0.5 fF, and ``threestate-deck-4`` refuses a deck with a load of -2.45 fF before ngspice runs.
   * - 20
     - signoff places Z's index itself as the external capacitor, so its Z items miss by the pin's capacitance and their ``tool:`` row can never go, and ``make signoff`` ends OPEN.
     - medium
     - None in the design, because the library must be right in OpenSTA. The ``tool:`` row says what was seen, and our own gate stands in.
     - ``make check-z`` in CI: OpenSTA's ``report_dcalc`` against ngspice at the load outside the pin, at a grid point and a point between grid points of every Z table (and every slew interval's midpoint of a disable table), within 5% or 2 ps; ``tests/zgate.test`` holds the bound and the reading of the report. ``make signoff`` at commit 36c1977, on the full library of eight cells, ended ``SIGNOFF OPEN`` with only that row open (``reports/signoff_full_tt.md``): liberty 28 of 28, logic 9 of 9, arcs 519 of 535 with the 16 Z items open, and a kit median of 20.4% over 15,436 entries.
   * - 22
     - A key check that hashes the whole grid file fails every committed file on any ``make refine``, whose cost figures and commit line change every time.
     - medium
     - The digest covers the cell's own grid at that corner.
     - ``tests/committed.test``: a new point in another cell's grid (``committed-6``) and changed header, cost, ``added`` and ``unseen`` entries (``committed-7``) leave the check passing.
   * - 24
     - The committed cell files carried ECSM waveforms (4,380 groups in 1.47 MB for mux2i_1, fa_2 and o2bb2ai_4), which are bulk results, and CI neither read nor played them while the CI playback report said that every waveform of the CI library was played. A committed file whose body was edited still passed ``make check-committed``.
     - high
     - Committed files are NLDM only, CI's playback report lists the committed cells as NLDM only, and each record holds a digest of its file's body, which the key check recomputes.
     - ``make committed`` writes NLDM only, and ``nisense committed --install`` refuses a file that holds a waveform or whose body differs from its digest. ``tests/committed.test``: the file written from a group with waveforms holds none and keeps its NLDM tables byte for byte (``committed-17``), every committed file of the tree holds none (``committed-23``), an edited value or an added space in the body fails ``make check-committed`` naming the cell and ``make committed`` (``committed-19``), a missing or garbled body digest fails (``committed-20``), install refuses both faults (``committed-21``), and the CI playback report names the three committed cells as NLDM only (``committed-22``).
   * - 27
     - The length fault doubled the device named X4. In Magic's extraction of a2111oi_1, X4 is the A1 PMOS and the D1 PMOS is X8, so wherever an extracted netlist is emitted the patch would plant another bug than its first lines say.
     - low
     - The patch picks the PMOS whose gate is D1, whatever its name.
     - ``tests/faults/length_doubled.patch`` matches the pfet of a2111oi_1 whose gate is D1. ``tests/faults.test`` applies it to a copy of ``src/`` and emits the cell: from the kit's netlist exactly one device changes, the D1 pfet X4, from l=0.15 to 0.3 (``faults-length-1``), and from a copy whose devices are renamed as Magic names them (X4 the A1 pfet, X8 the D1 pfet) exactly X8 changes (``faults-length-2``), which the old patch failed. The emit from the kit's netlist is the same as the old patch gave, so signoff's faults check still plants the same bug.
   * - S1
     - The first build's step control spent most of its time where accuracy did not need it. A throw-away study of three decks (a2111oi_1, mux2i_1 and fa_2, 49 points each) against a reference at a 400th of the faster edge with ``reltol=1e-5`` found the convergence run at half the ceiling with ``reltol=1e-4`` taking 67% of the transient CPU, the first slew row 40% to 50% of a deck because a ceiling set by a 10 ps input was held over a slow output, and a second ngspice thread costing 39% more CPU.
     - medium
     - Take each ceiling from the neighbour's output transition alone, check by one run at twice the ceiling and keep the finer run (step doubling), set ``num_threads=1`` in ``.spiceinit``, and sweep both input edges of an arc in one deck so the models load once.
     - ``decks/arc_sweep.sp`` holds the scheme, and ``tests/stepdoubling.test`` runs its control block on stubbed crossings (a pair that agrees at once, a ceiling that halves twice, one that never converges, a check run that loses a crossing, the neighbour's ceiling, a zero ceiling, an output edge just under and just over 20 ceilings, and an output that settles after the second doubling of its stop time against one that needs a third). ``make check-steps`` in CI compares 64 points of one a2111oi_1 and one xnor3_1 deck with the reference, each within 0.5% or 0.2 ps. Run on its own at commit 3f4ca48 with every deck simulated (``reports/steps_tt.md``), the worst of the 64 points used 0.130 of its allowed error. Built side by side from empty build trees on two workers (``bin/side-by-side``), the full library of commit 88c544d took 4119 CPU s against 18,730 s for commit e8bbbe0 (22%), and the CI sample 411 against 2028 CPU s. One deck an arc instead of one an edge was kept after a throw-away run of the CI sample on two workers with the code of commit 54718fb: 508 CPU s and 270 s wall against 539 CPU s and 276 s, though with 17 decks instead of 34 the workers ran decks 94% of the time against 98%, because the last deck ran alone.
   * - S2
     - Bilinear error can peak off a cell's centre and side midpoints, so those alone passed tables that missed between them.
     - high
     - Judge 29 points a cell, five a side, and refine on any miss.
     - ``unseen-between-1`` and ``unseen-offgrid-1`` to ``-5``.
