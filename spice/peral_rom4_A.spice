* peral_rom4_A, written by peral.schematic from peral/cells.py
.subckt peral_rom4_A BL1 BL3 WL VDD VSS
MN1 BL1 WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN3 BL3 WL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
