* the same with the inverter's pins swapped
X0 1 a b cell_nand
X1 1 y cell_inv
