* nisense pin charge: @CELL@ output @OUTPUT@ with its driver off
* The output is driven by vpin through a rail-to-rail ramp under each input
* state that floats it, and the charge drawn from vpin over the edge is
* the pin's capacitance times the swing. One point a state and edge, in the
* order the states are listed, rising edge first.
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.param slew=@SLEW@ vfrom=@LOW@ vto=@HIGH@ @STATE_PARAMS@

@NETLIST@
xdut @PINS@ @CELL@
@SUPPLIES@
@SIDES@
vpin @OUTPUT@ 0 pwl(0 'vfrom' @TSTART@ 'vfrom' '@TSTART@+slew*@RAMP@' 'vto')

.control
let point = 0
let q = 0
let final = 0
let tstop = @TSTOP@
@RUNS@
echo nisense end
quit
.endc
.end
* @RUN@ one state and edge; the text is repeated for each, and is not part
* of the deck as it stands
@ALTER@
alterparam vfrom = @FROM@
alterparam vto = @TO@
reset
tran @CEILING@ $&tstop 0 @CEILING@
let q = 0
let final = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
meas tran q integ i(vpin) from=0 to=$&tstop
echo "nisense point $&point 0 @SLEW@ 0 q=$&q final=$&final"
let point = point + 1
