# a grid file of one cell whose slew axis gained a midpoint
tt {
    cost {deck_seconds 4 point_seconds 0.3 runs 2 run {a test}}
    cells {
        small_cell {
            Y {
                index_1 {0.01 0.1 0.8 1.5}
                index_2 {0.0005 0.004 0.03}
            }
        }
    }
}
