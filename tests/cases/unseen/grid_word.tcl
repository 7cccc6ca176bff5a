# a grid file with a word among the slews
tt {
    cost {}
    cells {
        small_cell {
            Y {
                index_1 {0.01 fast}
                index_2 {0.0005 0.004}
            }
        }
    }
}
