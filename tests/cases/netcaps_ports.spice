* netcaps case: the extracted cell's ports in another order than the schematic's
.subckt cell a vss b
c1 a vss 10f
.ends cell
