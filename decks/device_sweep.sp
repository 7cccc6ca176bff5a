* nisense device sweep: @MODEL@ w=@W@ l=@L@, @PROCESS@ corner at @TEMP@ C
.lib "@MODELS@" @PROCESS@
.temp @TEMP@

x1 d g 0 0 @MODEL@ w=@W@ l=@L@
vd d 0 @RAIL@
vg g 0 0

.control
* Every vector is made before the first analysis, so that it lives in the
* constant plot and the loops still see it after each dc. The gate list holds
* magnitudes because compose reads "-0.9 -1.2" as one sum.
compose gates values @GATES@
let row = 0
let column = 0
let gatenow = 0
let vnow = 0
let inow = 0

* transfer curve at full drain voltage
dc vg 0 @RAIL@ @GATE_STEP@
let vsweep = v(g)
let idrain = -i(vd)
while column < length(idrain)
  let vnow = vsweep[column]
  let inow = idrain[column]
  echo "nisense point 0 $&column $&vnow @RAIL@ $&inow"
  let column = column + 1
end

* output curves, one a gate voltage
let row = 1
while row <= length(gates)
  let gatenow = @SIGN@ * gates[row - 1]
  alter vg dc = $&gatenow
  dc vd 0 @RAIL@ @DRAIN_STEP@
  let vsweep = v(d)
  let idrain = -i(vd)
  let column = 0
  while column < length(idrain)
    let vnow = vsweep[column]
    let inow = idrain[column]
    echo "nisense point $&row $&column $&gatenow $&vnow $&inow"
    let column = column + 1
  end
  let row = row + 1
end
echo nisense end
quit
.endc
.end
