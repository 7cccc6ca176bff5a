* nisense max capacitance: @CELL@ @ARC@, input @EDGE@
* The top of the load bracket runs first and its bottom second, then each
* run takes the geometric mean of the bracket and keeps the half whose ends
* lie either side of the transition limit. Once a run fails, or an end of
* the bracket lies on the wrong side, the runs left print their lines with
* ran=0 and simulate nothing, so every deck prints the same number of lines.
@CIRCUIT@

.control
* every vector the loop keeps is made here, before the first transient,
* because a vector made after one lives in that run's plot and is lost at
* the next
let run = 0
let low = @LOW@
let high = @HIGH@
let loadnow = 0
let stopped = 0
let tstop = 0
let transients = 0
let extensions = 0
let finished = 0
let final = 0
let settled = 0
let once = 0
let transition = 0
let above = 0
let tlo = -1
let tlolast = -1
let thi = -1
let thilast = -1
alterparam slew = @SLEW@
while run < @RUNS@
  if run = 0
    let loadnow = high
  else
    if run = 1
      let loadnow = low
    else
      let loadnow = sqrt(low * high)
    end
  end
  let tstop = @TRAMP@ + @PROBE_SETTLE@ + loadnow * @PROBE_SETTLE_PER_LOAD@
  let transients = 0
  let extensions = 0
  let settled = 0
  let once = 0
  let final = 0
  let above = 0
  set transitiontext = fail

  if stopped = 0
    * stop time doubled until the output settles
    alterparam load = $&loadnow
    let finished = 0
    while finished = 0
      if transients = 0
        reset
      end
      tran @CEILING@ $&tstop 0 @CEILING@
      let transients = transients + 1
      let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
      let settled = 0
      if abs(final - @RAIL@) <= @RAIL_TOLERANCE@
        let settled = 1
      end
      if settled = 0 & extensions < @MOST_EXTENSIONS@
        let tstop = tstop * 2
        let extensions = extensions + 1
      else
        let finished = 1
      end
    end

    * An output that has not settled is not measured, so that no measure
    * fails and prints an error the pool would count.
    if settled = 1
      meas tran tlo when v(@OUTPUT@)=@VLO@ cross=1
      meas tran tlolast when v(@OUTPUT@)=@VLO@ cross=last
      meas tran thi when v(@OUTPUT@)=@VHI@ cross=1
      meas tran thilast when v(@OUTPUT@)=@VHI@ cross=last
      let once = 1
      if abs(tlolast - tlo) > @SAME@
        let once = 0
      end
      if abs(thilast - thi) > @SAME@
        let once = 0
      end
    end

    * The side of the limit is printed with the transition, because the
    * printed value has six digits and may round onto the other side.
    if once = 1
      let transition = abs(thi - tlo) / @DERATE@
      set transitiontext = "$&transition"
      if transition >= @LIMIT@
        let above = 1
      end
      if run = 0
        if above = 0
          let stopped = 1
        end
      else
        if run = 1
          if above = 1
            let stopped = 1
          end
        else
          if above = 1
            let high = loadnow
          else
            let low = loadnow
          end
        end
      end
    else
      let stopped = 1
    end
    echo "nisense point $&run 0 @SLEW@ $&loadnow transition=$transitiontext settled=$&settled above=$&above once=$&once final=$&final tstop=$&tstop transients=$&transients ran=1"
  else
    echo "nisense point $&run 0 @SLEW@ $&loadnow transition=fail settled=0 above=0 once=0 final=0 tstop=0 transients=0 ran=0"
  end
  let run = run + 1
end
echo nisense end
quit
.endc
.end
