# a grid file with an output that has no load axis
tt {
    cost {}
    cells {
        small_cell {
            Y {
                index_1 {0.01 0.1}
            }
        }
    }
}
