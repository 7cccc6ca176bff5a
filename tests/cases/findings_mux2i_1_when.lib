/* sky130_fd_sc_hd__mux2i_1 of sky130_fd_sc_hd__tt_025C_1v80.lib with A0 to Y split by when, one when on the wrong side state */
library ("findings_mux2i_1_when") {
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") {
            direction : "input";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&S";
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
