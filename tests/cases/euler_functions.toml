# Functions for the Euler placer. The fifteen numbered ones are the handout's table
# (y = NOT of the bracket, + written as |, a product as &), oai212 is its worked example
# and aoi222 is peral_a222oi_1. Each row lists the inputs at 1 (the rest at 0) and y.

[oai212]
expression = "!(A&(D|E) | B&C)"
rows = [["A E", 0], ["B C", 0], ["A B", 1], ["C D E", 1]]

[f1]
expression = "!(a&b&(c|d|e))"
rows = [["a b c", 0], ["a b", 1], ["b c d e", 1]]

[f2]
expression = "!(a&(b|c|d&e))"
rows = [["a d e", 0], ["a d", 1], ["b c d e", 1], ["a c", 0]]

[f3]
expression = "!((a|b)&(c|d|e))"
rows = [["b e", 0], ["a b", 1], ["c d e", 1]]

[f4]
expression = "!(a&b&(c|d&e))"
rows = [["a b d e", 0], ["a b d", 1], ["a b c", 0], ["c d e", 1]]

[f5]
expression = "!(a&(b|c)&(d|e))"
rows = [["a c e", 0], ["a b c", 1], ["b c d e", 1]]

[f6]
expression = "!(a|b|c&d&e)"
rows = [["", 1], ["c d e", 0], ["c d", 1], ["b", 0]]

[f7]
expression = "!(a&b|c&(d|e))"
rows = [["a b", 0], ["c e", 0], ["a c", 1], ["d e", 1]]

[f8]
expression = "!(a&(b|c&d))"
rows = [["a b", 0], ["a c d", 0], ["a c", 1], ["b c d", 1]]

[f9]
expression = "!(a|b|c&d)"
rows = [["", 1], ["c d", 0], ["c", 1], ["a", 0]]

[f10]
expression = "!(a|b&c|d&e)"
rows = [["b c", 0], ["d e", 0], ["b d", 1], ["", 1]]

[f11]
expression = "!(a|b&(c|d))"
rows = [["b d", 0], ["b", 1], ["c d", 1], ["a", 0]]

[f12]
expression = "!(a|b&c&(d|e))"
rows = [["b c e", 0], ["b c", 1], ["b d e", 1], ["a", 0]]

[f13]
expression = "!(a|b&(c|d|e))"
rows = [["b e", 0], ["c d e", 1], ["a", 0], ["b", 1]]

[f14]
expression = "!(a|b|c&(d|e))"
rows = [["c d", 0], ["c", 1], ["d e", 1], ["b", 0]]

[f15]
expression = "!(a&(b&c|d&e&f))"
rows = [["a b c", 0], ["a d e f", 0], ["a d e", 1], ["b c d e f", 1]]

[aoi222]
expression = "!(A1&A2 | B1&B2 | C1&C2)"
rows = [["A1 A2", 0], ["A1 B1 C1", 1], ["C1 C2", 0]]
