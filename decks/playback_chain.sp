* nisense playback, sampled against the chain: @CELL@ @ARC@ into @RECEIVER@
* The cell drives the receiver and the rest of the grid load from the same
* ramp as its characterisation run (xchain), while the 13 ECSM points of that
* run, extended along their end segments to the rails, drive a second
* receiver (vsampled). Each sweep sets the ramp's end levels first.
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.param slew=@SLEW0@ rest=@REST0@ vfrom=@VFROM0@ vto=@VTO0@ ramp=@RAMP0@

@NETLIST@
@RECEIVER_NETLIST@
xdut @PINS@ @CELL@
@SUPPLIES@
@SIDES@
vin @INPUT@ 0 pwl(0 'vfrom' @TSTART@ 'vfrom' '@TSTART@+slew*ramp' 'vto')
crest @OUTPUT@ 0 'rest'
vsampled psampled 0 pwl(0 0 1 0)
xchain @CHAIN_PINS@ @RECEIVER@
xsampled @SAMPLED_PINS@ @RECEIVER@
cchain ychain 0 @NEXT_LOAD@
csampled ysampled 0 @NEXT_LOAD@
.save v(@OUTPUT@) v(psampled) v(ychain) v(ysampled)

.control
* every vector the points keep is made here, before the first transient,
* because a vector made after one lives in that run's plot and is lost at
* the next
@INIT@
@POINTS@
echo nisense end
quit
.endc
.end
