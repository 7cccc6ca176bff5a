/* sky130_fd_sc_hd__ebufn_8 with the group of pin TE_B left open */
library ("findings_unbalanced") {
    cell ("sky130_fd_sc_hd__ebufn_8") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
        }
    }
}
