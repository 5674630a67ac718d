* peral_dlhq_1, written by peral.schematic from peral/cells.py
.subckt peral_dlhq_1 Q D GATE VDD VSS
MN0 GATE_B GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 n1 GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN3 qint D n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN4 qint qint_b n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN5 n2 GATE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN6 qint_b qint VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN7 Q qint VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MP0 GATE_B GATE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP2 p1 GATE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP3 qint D p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP4 qint qint_b p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP5 p2 GATE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP6 qint_b qint VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP7 Q qint VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
