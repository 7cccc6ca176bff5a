* nisense timed path: @TITLE@
* The circuit is the deck of OpenSTA's write_path_spice, with its model and
* subcircuit files set in place (the kit's own .subckt text) and its print
* line dropped. The control block measures every node of the path.
@CIRCUIT@

.control
* OpenSTA's stop time ends barely past the arrival it timed, so a path
* that ngspice finds slower would lose its last crossing; the run goes on
* for twice as long, at OpenSTA's step.
tran @STEP@ @STOP@
@MEASURES@
echo nisense end
quit
.endc
.end
