* two cells in the kit's port style
.subckt cell_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends
.subckt cell_nand Y A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=740n l=130n
XN1 n1 B VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends
