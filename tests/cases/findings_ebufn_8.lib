/* sky130_fd_sc_hd__ebufn_8 as shipped in sky130_fd_sc_hd__tt_025C_1v80.lib, with its pins, functions and timing-group attributes only */
library ("findings_ebufn_8") {
    cell ("sky130_fd_sc_hd__ebufn_8") {
        leakage_power () {
            when : "!A&TE_B";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            internal_power () {
                related_pin : "TE_B";
                when : "A";
            }
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
