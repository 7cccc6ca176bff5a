* disable arc of ebufn_8 by a second method: TE_B rises, Z held at half supply
.lib "@MODELS@" tt
.include "@SPICE@"
.temp 25
.options reltol=1e-5
.param slew=1.5e-9 alevel=1.8
xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_8
vVGND VGND 0 0
vVNB VNB 0 0
vVPB VPB 0 1.8
vVPWR VPWR 0 1.8
vA A 0 'alevel'
vin TE_B 0 pwl(0 0 0.1n 0 '0.1n+slew/0.6' 1.8)
vz Z 0 0.9
.control
* A=1 at the slowest slew, A=0 at the fastest
compose levels values 1 0
compose slews values 1.5e-9 10e-12
let run = 0
while run < 2
  let logic_a = levels[run]
  let input_slew = slews[run]
  let level = logic_a * 1.8
  let ceiling = input_slew / 400
  let stop = 0.1e-9 + input_slew / 0.6 + 1.5e-9
  alterparam slew = $&input_slew
  alterparam alevel = $&level
  reset
  tran $&ceiling $&stop 0 $&ceiling
  let iz = abs(i(vz))
  let limit = iz[0] / 10
  meas tran tin when v(TE_B)=0.9 rise=1
  meas tran tlast when iz=$&limit fall=last from=0.1n
  let delay = tlast - tin
  echo second A=$&logic_a slew=$&input_slew delay=$&delay
  setplot const
  destroy all
  let run = run + 1
end
quit
.endc
.end
