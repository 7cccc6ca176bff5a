* Cells for the switch-level solver.

* Y fights when A is low and B high, and floats when A is high and B low.
.subckt fight_case A B VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* n floats when A is high, which leaves Y unknown.
.subckt float_gate_case A VGND VNB VPB VPWR Y
XP1 n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP2 Y n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN2 Y n VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* Inverter with an enable, floating while EN is low.
.subckt tinv_case A EN VGND VNB VPB VPWR Y
XPE enb EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XNE enb EN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP1 up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP2 Y enb up VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN2 Y EN down VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN1 down A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* Set-reset latch of two NAND gates, each gating the other.
.subckt latch_case SN RN VGND VNB VPB VPWR Q QN
XP1 Q SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP2 Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN1 Q SN m1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN2 m1 QN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP3 QN RN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP4 QN Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN3 QN RN m2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN4 m2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* The second inverter's gate net is driven by nothing.
.subckt undriven_case A VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN1 Y loose VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* A transistor switched straight across the rails.
.subckt rail_short_case A VGND VNB VPB VPWR Y
XS VPWR A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
