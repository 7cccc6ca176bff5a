* nisense level 1 inverter: tphl, tplh and switching threshold against the square law
* KP is given without TOX, so ngspice computes no Meyer gate capacitance, and
* no overlap or junction capacitance is given either. CL is the only charge.
.model nlevel1 nmos level=1 kp=100u vto=1 lambda=0
.model plevel1 pmos level=1 kp=100u vto=-1 lambda=0

vdd vdd 0 5
vin in 0 pulse(0 5 10p 0.1p 0.1p 3n 8n)

* symmetric inverter, kn = kp = 100 uA/V^2
mn out in 0 0 nlevel1 w=1u l=1u
mp out in vdd vdd plevel1 w=1u l=1u
cl out 0 100f

* skewed inverter, kp = 400 uA/V^2
mnskew skew in 0 0 nlevel1 w=1u l=1u
mpskew skew in vdd vdd plevel1 w=4u l=1u
clskew skew 0 100f

.control
tran 0.2p 4.5n 0 0.2p
meas tran tinfall when v(in)=2.5 rise=1
meas tran toutfall when v(out)=2.5 fall=1
meas tran tinrise when v(in)=2.5 fall=1
meas tran toutrise when v(out)=2.5 rise=1
let tphl = toutfall - tinfall
let tplh = toutrise - tinrise
echo "nisense tphl $&tphl"
echo "nisense tplh $&tplh"

* every device capacitance ngspice holds, which must be zero
let capn = @mn[cgs] + @mn[cgd] + @mn[cgb] + @mn[cbd] + @mn[cbs]
let capp = @mp[cgs] + @mp[cgd] + @mp[cgb] + @mp[cbd] + @mp[cbs]
let capnskew = @mnskew[cgs] + @mnskew[cgd] + @mnskew[cgb] + @mnskew[cbd] + @mnskew[cbs]
let cappskew = @mpskew[cgs] + @mpskew[cgd] + @mpskew[cgb] + @mpskew[cbd] + @mpskew[cbs]
let capacitance = capn + capp + capnskew + cappskew
echo "nisense capacitance $&capacitance"

dc vin 0 5 1m
meas dc vm when v(out)=v(in)
meas dc vmskew when v(skew)=v(in)
echo "nisense vm $&vm"
echo "nisense vm_skewed $&vmskew"
echo nisense end
quit
.endc
.end
