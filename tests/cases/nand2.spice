* Two-input NAND for the reader tests. Sizes come through .param names and
* brace expressions, one of them written with spaces.

.param wn = 650000u
.PARAM lmin=150000u

.subckt nand2_case A B VGND VNB VPB VPWR Y
* parallel pull-up
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l={lmin}
X2 VPWR b Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l={ lmin }

* series pull-down
X3 Y A mid VNB sky130_fd_pr__nfet_01v8
+ w={wn} l=lmin
X4 MID B VGND
* a comment between continuation lines
+ VNB
+ sky130_fd_pr__nfet_01v8 w={wn*1} l=150000u
.ends
