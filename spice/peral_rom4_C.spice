* peral_rom4_C, written by peral.schematic from peral/cells.py
.subckt peral_rom4_C BL2 BL3 WL VDD VSS
MN2 BL2 WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN3 BL3 WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
