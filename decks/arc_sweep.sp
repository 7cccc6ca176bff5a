* nisense arc sweep: @CELL@ @ARC@, input @EDGES@
* One sweep of the grid an input edge, all in this one ngspice session, so
* the models load once. Each sweep sets the ramp's end levels first.
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.param slew=@SLEW0@ load=@LOAD0@ vfrom=@VFROM0@ vto=@VTO0@ ramp=@RAMP0@

@NETLIST@
xdut @PINS@ @CELL@
@SUPPLIES@
@SIDES@
vin @INPUT@ 0 pwl(0 'vfrom' @TSTART@ 'vfrom' '@TSTART@+slew*ramp' 'vto')
cload @OUTPUT@ 0 'load'
* only what the control block reads is kept, which makes each meas several
* times faster than over every node and device vector of the cell
.save v(@INPUT@) v(@OUTPUT@) i(vin)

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
@SWEEPS@
echo nisense end
quit
.endc
.end
* @SWEEP@ one sweep of the grid; the text from here to the end is repeated
* for each input edge, with its levels, and is not part of the deck as it stands
echo nisense sweep @SWEEP_INDEX@
alterparam vfrom = @VFROM@
alterparam vto = @VTO@
alterparam ramp = @RAMP@
let row = 0
while row < length(slews)
  let column = 0
  let neighbourgood = 0
  while column < length(loads)
    let slewnow = @SLEW_PICK@
    let loadnow = @LOAD_PICK@
    alterparam slew = $&slewnow
    alterparam load = $&loadnow
    let edge2080 = slewnow * @DERATE@
    let tramp = @TSTART@ + slewnow * @RAMP@

    * The ceiling is a fortieth of the output transition of the point before
    * on this row, and the stop time covers the ramp and five delays and ten
    * transitions of that point. The first point of a row, or one whose
    * neighbour failed, starts from a probe set by the input edge. ngspice
    * lands a step on every corner of the ramp, so the input needs no
    * ceiling of its own.
@GUESS@

@POINT@
    let column = column + 1
  end
  let row = row + 1
end
* @GUESS@ the ceiling and stop time of a point from its neighbour's
* delay and transition, or from a probe when it has none; placed by
* the sweep above and by the unseen-point deck
    if neighbourgood = 1
      let ceiling = neighbourtrans / @CEILING_DIVISOR@
      let lead = neighbourdelay
      if lead < 0
        let lead = 0
      end
      let tstop = tramp + @DELAY_SPAN@ * lead + @EDGE_SPAN@ * neighbourtrans
    else
      let ceiling = edge2080 / @CEILING_DIVISOR@
      let tstop = tramp + @PROBE_SETTLE@ + loadnow * @PROBE_SETTLE_PER_LOAD@
    end
* @POINT@ the runs of one point until it converges or fails, and its
* printed line; placed by the sweep above and by the unseen-point deck
    * The main run, then step doubling: a check run at twice the kept
    * ceiling, and while the pair differs, a run at half the kept ceiling,
    * which is kept and compared with the run before it. A zero ceiling is
    * not run, because ngspice would take its default step instead.
    let transients = 0
    let phase = 0
    let halvings = 0
    let extensions = 0
    let converged = 0
    let spread = -1
    let kept = 0
    let keptceiling = 0
    let finished = 0
    if ceiling <= 0
      let finished = 1
    end
    while finished = 0
      * the parameters change only between points, and a reset costs about
      * as much as the setup of the transient itself
      if transients = 0
        reset
      end
      tran $&ceiling $&tstop 0 $&ceiling
      let transients = transients + 1

@MEASURES@

      if phase = 0
        if good = 0
          if settled = 0 & extensions < @MOST_EXTENSIONS@
            let tstop = tstop * 2
            let extensions = extensions + 1
          else
@SAVE@
            let finished = 1
          end
        else
          let rerun = 0
          if abs(thi - tlo) < @RERUN_CEILINGS@ * ceiling
            if ceiling > @SMALLEST_CEILING@
              let rerun = 1
            end
          end
          if rerun = 1
            let ceiling = abs(thi - tlo) / @CEILING_DIVISOR@
          else
@SAVE@
            let kept = 1
            let keptceiling = ceiling
            let phase = 1
            let ceiling = 2 * keptceiling
          end
        end
      else
        if good = 0
          * a check run without every crossing fails the point
          let spread = -1
          let finished = 1
        else
@COMPARE@
          if phase = 2
@SAVE@
            let keptceiling = ceiling
          end
          if worst <= 1
            let converged = 1
            let finished = 1
          else
            if halvings >= @MOST_HALVINGS@
              let finished = 1
            else
              let halvings = halvings + 1
              let phase = 2
              let ceiling = keptceiling / 2
            end
          end
        end
      end
    end

    let tmaxnow = ceiling
    let neighbourgood = 0
    if kept = 1
      let tmaxnow = keptceiling
      let neighbourgood = 1
      let neighbourdelay = bestout - bestin
      let neighbourtrans = abs(besthi - bestlo)
    end
@TEXTS@
    echo "nisense point $&row $&column $&slewnow $&loadnow in=$&bestin @FIELDS@ qin=$&bestqin final=$&bestfinal tmax=$&tmaxnow tstop=$&tstop transients=$&transients converged=$&converged spread=$&spread"
