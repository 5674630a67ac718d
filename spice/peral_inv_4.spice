* peral_inv_4, written by peral.schematic from peral/cells.py
.subckt peral_inv_4 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MN2 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MN3 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP2 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP3 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
