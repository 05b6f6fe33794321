* SPICE netlist as Yosys writes it
X0 1 a b cell_nand
X1 y 1 cell_inv
