# Complex gates that the layout builder must draw into the template. The widths are
# test values, not library sizes.

[nand2]
expression = "!(a&b)"
nmos_width = 0.6
pmos_width = 0.8

[three_level]
expression = "!(a&(b|c&d))"
nmos_width = 0.6
pmos_width = 0.9
