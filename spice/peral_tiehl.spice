* peral_tiehl, written by peral.schematic from peral/cells.py
.subckt peral_tiehl HI LO VDD VSS
MN1 LO HI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 LO LO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP1 HI LO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP2 HI HI VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
