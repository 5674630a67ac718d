* peral_fill_1, written by peral.schematic from peral/cells.py
.subckt peral_fill_1 VDD VSS
.ends
