* Inverter whose pull-down is a bridge of five n-channel devices, all gated
* by A, with W/L of 1 to 5 so that their k stand in the ratio 1:2:3:4:5.

.subckt rank_bridge A Y VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=150000u l=150000u
X2 Y A n2 VNB sky130_fd_pr__nfet_01v8 w=300000u l=150000u
X3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=450000u l=150000u
X4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=600000u l=150000u
X5 n1 A n2 VNB sky130_fd_pr__nfet_01v8 w=750000u l=150000u
.ends rank_bridge
