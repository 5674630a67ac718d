* peral_a222oi_1, written by peral.schematic from peral/cells.py
.subckt peral_a222oi_1 Y A1 A2 B1 B2 C1 C2 VDD VSS
MN0 Y A1 n1 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN1 n1 A2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN2 Y B1 n2 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN3 n2 B2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN4 Y C1 n3 VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MN5 n3 C2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MP0 p1 A1 VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP1 p1 A2 VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP2 p2 B1 p1 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP3 p2 B2 p1 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP4 Y C1 p2 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP5 Y C2 p2 VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends
