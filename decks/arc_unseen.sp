* nisense unseen points: @CELL@ @ARC@, input @EDGE@
* Points off the grid (the centres of grid cells), each run as a grid point
* is run: the same guess, step doubling and printed line. A point's ceiling
* and stop time come from the measured delay and transition of the grid
* point that nisense names as its guess (for a centre, the heavier-load
* corner of its own cell), never from another point of this deck.
@CIRCUIT@

.control
* every vector the loop keeps is made here, before the first transient,
* because a vector made after one lives in that run's plot and is lost at
* the next
@INIT@
* ngspice's time so far, the model load that make refine fits a deck's cost
* no lower than (this keyword prints the elapsed time)
rusage totalcputime
compose slews values @SLEWS@
compose loads values @LOADS@
compose guessdelays values @DELAYS@
compose guesstrans values @TRANSITIONS@
let row = 0
let column = 0
while column < length(slews)
    let slewnow = @SLEW_PICK@
    let loadnow = @LOAD_PICK@
    alterparam slew = $&slewnow
    alterparam load = $&loadnow
    let edge2080 = slewnow * @DERATE@
    let tramp = @TSTART@ + slewnow * @RAMP@

    * the guess is the named grid point's delay and transition
    let neighbourgood = 1
    let neighbourdelay = @DELAY_PICK@
    let neighbourtrans = @TRANSITION_PICK@
@GUESS@

@POINT@
    let column = column + 1
end
echo nisense end
quit
.endc
.end
