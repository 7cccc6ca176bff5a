* nisense capacitance check: @CELL@ input @INPUT@ by small-signal sweep
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.include "@SPICE@"

xdut @PINS@ @CELL@
@SUPPLIES@
@SIDES@
vin @INPUT@ 0 dc 0 ac 1
cload @OUTPUT@ 0 @LOAD@

* One AC point a bias step, at a frequency far below the output's pole, so
* that the output follows the bias as it would in a slow transition.
.control
let count = 0
while count <= @STEPS@
  let bias = count * @STEP@
  alter vin dc = $&bias
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let cap = -imag(i(vin)) / (2 * pi * @FREQUENCY@)
  echo "nisense ac $&count $&bias $&cap"
  let count = count + 1
end
echo nisense end
quit
.endc
.end
