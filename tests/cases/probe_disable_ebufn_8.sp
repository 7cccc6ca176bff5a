* probe of the disable bench: ebufn_8, A=1, TE_B rises, Z held at half supply
* tests/disable_probe.test writes the kit's model and netlist paths in and runs
* it. Each line gives the times at which the pull-up current first and last
* falls to 10% of its value before the edge, relative to the input's 50% crossing.
.lib "@MODELS@" tt
.include "@SPICE@"
.temp 25
.param slew=0.651e-9
xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_8
vVGND VGND 0 0
vVNB VNB 0 0
vVPB VPB 0 1.8
vVPWR VPWR 0 1.8
vA A 0 1.8
vin TE_B 0 pwl(0 0 0.1n 0 '0.1n+slew/0.6' 1.8)
vz Z 0 0.9
.control
foreach s 10e-12 122.4e-12 651e-12 1.5e-9
  alterparam slew = $s
  reset
  tran 0.5p 4n 0 0.5p
  let iz = abs(i(vz))
  let i0 = iz[0]
  let tin = -1
  meas tran tin when v(TE_B)=0.9 cross=1
  let tlast = -1
  meas tran tlast when iz=$&i0/10 fall=last
  let tfirst = -1
  meas tran tfirst when iz=$&i0/10 fall=1
  let first = tfirst - tin
  let last = tlast - tin
  let ramp = 0.1e-9 - tin
  echo "slew $s i0=$&i0 first=$&first last=$&last ramp_start=$&ramp"
end
quit
.endc
.end
