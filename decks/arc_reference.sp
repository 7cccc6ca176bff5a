* nisense reference: @CELL@ @ARC@, input @EDGE@
* Each chosen grid point runs once, with a fixed ceiling far below the step
* control's and a tight reltol, up to the stop time of our own kept run there.
@CIRCUIT@

.control
* every vector is made before the first transient, so none is lost at a reset
@INIT@
let place = 0
compose slews values @SLEWS@
compose loads values @LOADS@
compose ceilings values @CEILINGS@
compose stops values @STOPS@
while place < length(slews)
  let slewnow = @SLEW_PICK@
  let loadnow = @LOAD_PICK@
  let ceiling = @CEILING_PICK@
  let tstop = @STOP_PICK@
  alterparam slew = $&slewnow
  alterparam load = $&loadnow
  reset

  * set after every reset, so that no run falls back to the default reltol
  option reltol=@RELTOL@
  tran $&ceiling $&tstop 0 $&ceiling
  let transients = 1

@MEASURES@

@SAVE@
@TEXTS@
  echo "nisense point 0 $&place $&slewnow $&loadnow in=$&bestin @FIELDS@ qin=$&bestqin final=$&bestfinal tmax=$&ceiling tstop=$&tstop transients=$&transients"
  let place = place + 1
end
echo nisense end
quit
.endc
.end
