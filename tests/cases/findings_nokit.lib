/* a made-up cell, X = A&!B, for comparisons in both input orders */
library ("findings_nokit") {
    cell ("nokit__andnot_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A&!B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
            }
        }
    }
}
