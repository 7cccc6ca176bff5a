* nisense playback, sampled against full resolution: @CELL@ into @RECEIVER@
* Each point plays one output waveform of the characterisation run into two
* receivers: its 13 ECSM points, extended along their end segments to the
* rails (vsampled), and every sample of the run, the sum of a series of
* sources (vfull1 onwards). Times are those of the run.
.lib "@MODELS@" @PROCESS@
.temp @TEMP@

@RECEIVER_NETLIST@
@SUPPLIES@
vsampled psampled 0 pwl(0 0 1 0)
@FULL_SOURCES@
xsampled @SAMPLED_PINS@ @RECEIVER@
xfull @FULL_PINS@ @RECEIVER@
csampled ysampled 0 @NEXT_LOAD@
cfull yfull 0 @NEXT_LOAD@
.save v(psampled) v(pfull) v(ysampled) v(yfull)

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
