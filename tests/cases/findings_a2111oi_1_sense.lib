/* sky130_fd_sc_hd__a2111oi_1 of sky130_fd_sc_hd__tt_025C_1v80.lib with the timing_sense of D1 to Y flipped */
library ("findings_a2111oi_1") {
    cell ("sky130_fd_sc_hd__a2111oi_1") {
        leakage_power () {
            when : "!A1&!A2&!B1&!C1&D1";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("A2") {
            direction : "input";
        }
        pin ("B1") {
            direction : "input";
        }
        pin ("C1") {
            direction : "input";
        }
        pin ("D1") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)";
            internal_power () {
                related_pin : "A1";
            }
            internal_power () {
                related_pin : "A2";
            }
            internal_power () {
                related_pin : "B1";
            }
            internal_power () {
                related_pin : "C1";
            }
            internal_power () {
                related_pin : "D1";
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "D1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
