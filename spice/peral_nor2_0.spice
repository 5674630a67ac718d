* peral_nor2_0, written by peral.schematic from peral/cells.py
.subckt peral_nor2_0 Y A B VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP1 Y B p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
