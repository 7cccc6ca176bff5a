# Cells of the library, and the sample that CI characterises afresh.
library {
    sky130_fd_sc_hd__a2111oi_1
    sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__fa_2
    sky130_fd_sc_hd__xnor3_1
    sky130_fd_sc_hd__o2bb2ai_4
    sky130_fd_sc_hd__ebufn_8
    sky130_fd_sc_hd__inv_1
    sky130_fd_sc_hd__nand2_1
}
characterised {
    sky130_fd_sc_hd__a2111oi_1
    sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__fa_2
    sky130_fd_sc_hd__xnor3_1
    sky130_fd_sc_hd__o2bb2ai_4
    sky130_fd_sc_hd__ebufn_8
    sky130_fd_sc_hd__inv_1
    sky130_fd_sc_hd__nand2_1
}
ci {
    sky130_fd_sc_hd__a2111oi_1
    sky130_fd_sc_hd__xnor3_1
    sky130_fd_sc_hd__ebufn_8
    sky130_fd_sc_hd__inv_1
    sky130_fd_sc_hd__nand2_1
}
# The cells that CI takes from liberty/committed, which make committed writes.
committed {
    sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__fa_2
    sky130_fd_sc_hd__o2bb2ai_4
}
