* a line that is no instance
X0 1 a b cell_nand
R1 y 1 1k
