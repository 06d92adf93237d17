* netcaps case: the cell is never closed
.subckt cell a b vss
c1 a vss 10f
