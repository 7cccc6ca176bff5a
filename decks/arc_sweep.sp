* nisense arc sweep: @CELL@ @ARC@, input @EDGE@
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.param slew=@SLEW0@ load=@LOAD0@

@NETLIST@
xdut @PINS@ @CELL@
@SUPPLIES@
@SIDES@
vin @INPUT@ 0 pwl(0 @VFROM@ @TSTART@ @VFROM@ '@TSTART@+slew*@RAMP@' @VTO@)
cload @OUTPUT@ 0 'load'

.control
* every vector the loop keeps is made here, before the first transient,
* because a vector made after one lives in that run's plot and is lost at
* the next
@INIT@
compose slews values @SLEWS@
compose loads values @LOADS@
let row = 0
while row < length(slews)
  let column = 0
  while column < length(loads)
    let slewnow = @SLEW_PICK@
    let loadnow = @LOAD_PICK@
    alterparam slew = $&slewnow
    alterparam load = $&loadnow
    let edge2080 = slewnow * @DERATE@
    let tramp = @TSTART@ + slewnow * @RAMP@

    * ceiling and stop time from the neighbour on this row, or a probe
    if column > 0
      let faster = edge2080
      if neighbourtrans < faster
        let faster = neighbourtrans
      end
      let ceiling = faster / @CEILING_DIVISOR@
      let lead = neighbourdelay
      if lead < 0
        let lead = 0
      end
      let tstop = tramp + @DELAY_SPAN@ * lead + @EDGE_SPAN@ * neighbourtrans
    else
      let ceiling = edge2080 / @CEILING_DIVISOR@
      let tstop = tramp + @PROBE_SETTLE@ + loadnow * @PROBE_SETTLE_PER_LOAD@
    end

    * main run, then halved ceilings with a tight reltol until two agree
    let transients = 0
    let phase = 0
    let halvings = 0
    let extensions = 0
    let converged = 0
    let spread = -1
    let finished = 0
    while finished = 0
      reset
      if phase > 0
        option reltol=@FINE_RELTOL@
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
@KEEP@
            let phase = 1
            let ceiling = ceiling / 2
          end
        end
      else
        if good = 0
          let finished = 1
        else
@COMPARE@
          if worst <= 1
            let converged = 1
            let finished = 1
          else
            if halvings >= @MOST_HALVINGS@
              let finished = 1
            else
@KEEP@
              let halvings = halvings + 1
              let ceiling = ceiling / 2
            end
          end
        end
      end
    end

    let neighbourdelay = tout - tin
    let neighbourtrans = abs(thi - tlo)
@TEXTS@
    echo "nisense point $&row $&column $&slewnow $&loadnow in=$&tin @FIELDS@ qin=$&qin final=$&final tmax=$&ceiling tstop=$&tstop transients=$&transients converged=$&converged spread=$&spread"
    let column = column + 1
  end
  let row = row + 1
end
echo nisense end
quit
.endc
.end
