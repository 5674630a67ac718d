# Complex gates that the layout builder must draw into the template, with the diffusion
# breaks that each may have. The widths are test values, not library sizes.

[nand2]
expression = "!(a&b)"
nmos_width = 0.6
pmos_width = 0.8
breaks = 0

[three_level]
expression = "!(a&(b|c&d))"
nmos_width = 0.6
pmos_width = 0.9
breaks = 0

# The handout's functions 5 and 10 have a common path only after their series
# groups are reordered. As written, each needs one break.
[handout_f5]
expression = "!(a&(b|c)&(d|e))"
nmos_width = 0.6
pmos_width = 0.9
breaks = 0

[handout_f10]
expression = "!(a|b&c|d&e)"
nmos_width = 0.6
pmos_width = 0.9
breaks = 0
