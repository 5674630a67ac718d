* peral_inv_1, written by peral.schematic from peral/cells.py
.subckt peral_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
.ends
