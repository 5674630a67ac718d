* peral_dlclkp_1, written by peral.schematic from peral/cells.py
.subckt peral_dlclkp_1 GCLK GATE CLK VDD VSS
MN0 CLK_B CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 n1 CLK_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN3 en_b GATE n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN4 en_b en n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN5 n2 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN7 GCLK_B en n3 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MN8 n3 CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MN9 n4 CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MN10 GCLK_B en n4 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MN11 GCLK GCLK_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN12 GCLK GCLK_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN6 en en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP0 CLK_B CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP2 p1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP3 en_b GATE p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP4 en_b en p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP5 p2 CLK_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP7 GCLK_B en VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP8 GCLK_B CLK VDD VDD sg13_lv_pmos w=0.47u l=0.13u ng=1 m=1
MP11 GCLK GCLK_B VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MP12 GCLK GCLK_B VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MP6 en en_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
