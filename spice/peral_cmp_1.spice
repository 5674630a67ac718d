* peral_cmp_1, written by peral.schematic from peral/cells.py
.subckt peral_cmp_1 Y D DN S SN VDD VSS
MN0 Y D n1 VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
MN1 n1 SN VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
MN2 Y DN n2 VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
MN3 n2 S VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
MP0 p1 D VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MP1 p1 SN VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MP2 Y DN p1 VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MP3 Y S p1 VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
.ends
