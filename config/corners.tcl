# Each corner names its kit Liberty (header and index points), model section and netlist source.
tt {
    liberty  sky130_fd_sc_hd__tt_025C_1v80.lib
    process  tt
    netlist  plain
}
