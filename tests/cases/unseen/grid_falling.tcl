# a grid file whose slew axis does not increase
tt {
    cost {}
    cells {
        small_cell {
            Y {
                index_1 {0.01 0.2 0.1}
                index_2 {0.0005 0.004}
            }
        }
    }
}
