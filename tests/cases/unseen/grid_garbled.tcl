# a grid file that is not a dict
tt {
    cells {
        sky130_fd_sc_hd__a2111oi_1 {
            Y {
                index_1 {0.01 0.1
