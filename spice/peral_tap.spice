* peral_tap, written by peral.schematic from peral/cells.py
.subckt peral_tap VDD VSS
.ends
