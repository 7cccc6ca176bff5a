* Transmission-gate XOR whose inputs reach only gates. The inverters that
* drive the pass gates share nets with them, so the pass gates, the A
* inverters and the output form one stage, and that stage drives the gate
* of its own second A inverter.

.subckt xor_tg A B VGND VNB VPB VPWR Y
* input buffers
XPA an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XNA an A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XPB bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XNB bn B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XPC bp bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XNC bp bn VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XPD ap an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XND ap an VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u

* an passes to Y while B is high, ap while B is low
XT1N an bp Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XT1P an bn Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XT2N ap bn Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XT2P ap bp Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
