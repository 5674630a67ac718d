* peral_buf_4, written by peral.schematic from peral/cells.py
.subckt peral_buf_4 X A VDD VSS
MN0 A_B A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN1 X A_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN2 X A_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN3 X A_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP0 A_B A VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MP1 X A_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP2 X A_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MP3 X A_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
.ends
