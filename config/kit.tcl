# The standard-cell kit, with paths below $PDK_ROOT.
name        sky130_fd_sc_hd
prefix      sky130_fd_sc_hd__
spice       sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
lef         sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
liberty_dir sky130A/libs.ref/sky130_fd_sc_hd/lib
models      sky130A/libs.tech/combined/sky130.lib.spice
supplies {
    VPWR power
    VGND ground
    VPB  nwell
    VNB  pwell
}
devices {
    sky130_fd_pr__nfet_01v8         nmos
    sky130_fd_pr__nfet_01v8_lvt     nmos
    sky130_fd_pr__special_nfet_01v8 nmos
    sky130_fd_pr__pfet_01v8         pmos
    sky130_fd_pr__pfet_01v8_hvt     pmos
    sky130_fd_pr__pfet_01v8_lvt     pmos
    sky130_fd_pr__special_pfet_01v8_hvt pmos
}
