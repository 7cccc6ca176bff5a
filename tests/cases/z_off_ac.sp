* nisense capacitance check: ebufn_8 output Z with its driver off, by small-signal sweep
* TE_B high and A high float Z. The pin is biased from 0 to 1.8 V in 0.1 V
* steps, and each step's capacitance comes from the imaginary part of the
* current at 1 MHz, far below any pole of the off driver.
.lib "@MODELS@" tt
.include "@SPICE@"
.temp 25
xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_8
vVGND VGND 0 0
vVNB VNB 0 0
vVPB VPB 0 1.8
vVPWR VPWR 0 1.8
vA A 0 1.8
vTE_B TE_B 0 1.8
vz Z 0 dc 0 ac 1
.control
let count = 0
while count <= 18
  let bias = count * 0.1
  alter vz dc = $&bias
  ac lin 1 1e6 1e6
  let cap = -imag(i(vz)) / (2 * pi * 1e6)
  echo "zcap $&bias $&cap"
  let count = count + 1
end
quit
.endc
.end
