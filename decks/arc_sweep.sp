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
    reset
    let tstop = @TSTART@ + slewnow*@RAMP@ + @SETTLE@ + loadnow*@SETTLE_PER_LOAD@
    tran @TMAX@ $&tstop 0 @TMAX@

    * crossings relative to the input threshold, or fail
    let tin = -1
    meas tran tin when v(@INPUT@)=@VIN@ cross=1
@CROSSINGS@
    let qin = 0
    meas tran qin integ i(vin) from=0 to=$&tstop
    let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
    echo "nisense point $&row $&column $&slewnow $&loadnow in=$&tin @FIELDS@ qin=$&qin final=$&final tmax=@TMAX@"
    let column = column + 1
  end
  let row = row + 1
end
echo nisense end
quit
.endc
.end
