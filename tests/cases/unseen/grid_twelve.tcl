# a grid file whose load axis has twelve points
tt {
    cost {}
    cells {
        small_cell {
            Y {
                index_1 {0.01 0.1}
                index_2 {1 2 3 4 5 6 7 8 9 10 11 12}
            }
        }
    }
}
