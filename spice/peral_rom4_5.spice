* peral_rom4_5, written by peral.schematic from peral/cells.py
.subckt peral_rom4_5 BL0 BL2 WL VDD VSS
MN0 BL0 WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN2 BL2 WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
