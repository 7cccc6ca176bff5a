* Inverter for the reader tests, with mixed case, a continuation line,
* inline comments, engineering suffixes and a wiring capacitance.

.SUBCKT inv_case A Y VPWR VGND VPB VNB
Xp1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u L = 150000u $ pull-up
xn1 y a vgnd vnb SKY130_FD_PR__NFET_01V8 W=650000u l=150000u ; pull-down

Cwire y VGND 0.21f
.Ends inv_case
