* peral_pchg_1, written by peral.schematic from peral/cells.py
.subckt peral_pchg_1 Y LINE PRE_B VDD VSS
MN2 Y LINE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP2 Y LINE VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP1 LINE Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
MP0 LINE PRE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
