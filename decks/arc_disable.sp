* nisense disable sweep: @CELL@ @ARC@, input @EDGE@
* The output is held at half the supply by vhold, so there is no output
* edge and no load. The delay runs from the input's threshold crossing to
* the last fall of the current through vhold through a tenth of its value
* before the edge, searched from the start of the ramp and kept with its
* sign, because at slow inputs the driver is cut off before the input
* reaches its threshold. One row of points, one an input slew.
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.param slew=@SLEW0@ vfrom=@VFROM@ vto=@VTO@ ramp=@RAMP@

@NETLIST@
xdut @PINS@ @CELL@
@SUPPLIES@
@SIDES@
vin @INPUT@ 0 pwl(0 'vfrom' @TSTART@ 'vfrom' '@TSTART@+slew*ramp' 'vto')
vhold @OUTPUT@ 0 @VHOLD@

.control
* every vector the loop keeps is made here, before the first transient,
* because a vector made after one lives in that run's plot and is lost at
* the next
let row = 0
let slewnow = 0
let edge2080 = 0
let tramp = 0
let ceiling = 0
let tstop = 0
let transients = 0
let phase = 0
let halvings = 0
let extensions = 0
let converged = 0
let spread = 0
let finished = 0
let kept = 0
let keptceiling = 0
let tmaxnow = 0
let worst = 0
let gap = 0
let allowed = 0
let now = 0
let good = 0
let settled = 0
let tin = 0
let tcut = 0
let qin = 0
let ibefore = 0
let iafter = 0
let threshold = 0
let keepdelay = 0
let bestin = 0
let bestcut = 0
let bestqin = 0
let delay = 0
compose slews values @SLEWS@
echo nisense sweep 0
while row < length(slews)
  let slewnow = @SLEW_PICK@
  alterparam slew = $&slewnow
  let edge2080 = slewnow * @DERATE@
  let tramp = @TSTART@ + slewnow * @RAMP@

  * With the output held, the ceiling is a fortieth of the input's 20% to
  * 80% time, and the doubling pair compares the delay alone. A zero
  * ceiling is not run, because ngspice would take its default step.
  let ceiling = edge2080 / @CEILING_DIVISOR@
  let tstop = tramp + @PROBE_SETTLE@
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
    if transients = 0
      reset
    end
    tran $&ceiling $&tstop 0 $&ceiling
    let transients = transients + 1

    * the held current before the edge and at the end, and its last fall
    * through a tenth of the first; a current still above it at the end
    * has not been cut off, and is not measured
    let iheld = abs(i(vhold))
    let ibefore = iheld[0]
    let iafter = iheld[length(iheld) - 1]
    let threshold = ibefore / 10
    let settled = 0
    if iafter < threshold
      let settled = 1
    end
    let good = settled
    let tin = -1
    let tcut = -1
    let qin = 0
    if settled = 1
      meas tran tin when v(@INPUT@)=@VIN@ cross=1
      meas tran tcut when iheld=$&threshold fall=last from=@TSTART@
      meas tran qin integ i(vin) from=0 to=$&tstop
    end
    if tin <= 0
      let good = 0
    end
    if tcut <= 0
      let good = 0
    end

    if phase = 0
      if good = 0
        if settled = 0 & extensions < @MOST_EXTENSIONS@
          let tstop = tstop * 2
          let extensions = extensions + 1
        else
          let finished = 1
        end
      else
        let bestin = tin
        let bestcut = tcut
        let bestqin = qin
        let keepdelay = tcut - tin
        let kept = 1
        let keptceiling = ceiling
        let phase = 1
        let ceiling = 2 * keptceiling
      end
    else
      if good = 0
        * a check run that loses the fall fails the point
        let spread = -1
        let finished = 1
      else
        let now = tcut - tin
        let gap = abs(now - keepdelay)
        let allowed = @CONVERGE_SHARE@ * abs(keepdelay)
        if allowed < @CONVERGE_FLOOR@
          let allowed = @CONVERGE_FLOOR@
        end
        let worst = gap / allowed
        let spread = gap
        if phase = 2
          let bestin = tin
          let bestcut = tcut
          let bestqin = qin
          let keepdelay = now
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
  if kept = 1
    let tmaxnow = keptceiling
  end
  set cuttext = fail
  set intext = fail
  if kept = 1
    set intext = "$&bestin"
    let delay = bestcut - bestin
    set cuttext = "$&delay"
  end
  echo "nisense point $&row 0 $&slewnow 0 in=$intext delay=$cuttext before=$&ibefore after=$&iafter qin=$&bestqin tmax=$&tmaxnow tstop=$&tstop transients=$&transients converged=$&converged spread=$&spread"
  let row = row + 1
end
echo nisense end
quit
.endc
.end
