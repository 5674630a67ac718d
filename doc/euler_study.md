# Euler placer study

The placer orders the columns of a complex gate so that the NMOS and PMOS devices each sit on one diffusion strip, with a break only where no common trail exists. Every result below was accepted by the verifier, which walks the order through both graphs on its own. The brute force tries every column order over every series reordering and gives the fewest breaks that any order needs.

This document is written by `make` (peral/study/euler.py) and compared with a fresh run on every landing, so its orders, break counts and misses are those of the placer as committed. Run times depend on the machine and are kept apart in doc/euler_study_times.md, which is not compared.

## Functions

The order lists the inputs from left to right, and a bar marks a diffusion break. Without reordering, series devices keep the order in which the expression writes them.

| case | function | series reordered | order | breaks | brute force |
|---|---|---|---|---|---|
| oai212 | `!(A&(D\|E) \| B&C)` | yes | A B C E D | 0 | 0 |
| oai212 | `!(A&(D\|E) \| B&C)` | no | A B C E D | 0 | 0 |
| f1 | `!(a&b&(c\|d\|e))` | yes | a b c d e | 0 | 0 |
| f1 | `!(a&b&(c\|d\|e))` | no | a b c d e | 0 | 0 |
| f2 | `!(a&(b\|c\|d&e))` | yes | a b c d e | 0 | 0 |
| f2 | `!(a&(b\|c\|d&e))` | no | a b c d e | 0 | 0 |
| f3 | `!((a\|b)&(c\|d\|e))` | yes | a b e d c | 0 | 0 |
| f3 | `!((a\|b)&(c\|d\|e))` | no | a b e d c | 0 | 0 |
| f4 | `!(a&b&(c\|d&e))` | yes | a b c e d | 0 | 0 |
| f4 | `!(a&b&(c\|d&e))` | no | a b c e d | 0 | 0 |
| f5 | `!(a&(b\|c)&(d\|e))` | yes | b c a d e | 0 | 0 |
| f5 | `!(a&(b\|c)&(d\|e))` | no | b d e c \| a | 1 | 1 |
| f6 | `!(a\|b\|c&d&e)` | yes | a b c d e | 0 | 0 |
| f6 | `!(a\|b\|c&d&e)` | no | a b c d e | 0 | 0 |
| f7 | `!(a&b\|c&(d\|e))` | yes | b a c e d | 0 | 0 |
| f7 | `!(a&b\|c&(d\|e))` | no | b a c e d | 0 | 0 |
| f8 | `!(a&(b\|c&d))` | yes | a b d c | 0 | 0 |
| f8 | `!(a&(b\|c&d))` | no | a b d c | 0 | 0 |
| f9 | `!(a\|b\|c&d)` | yes | a b c d | 0 | 0 |
| f9 | `!(a\|b\|c&d)` | no | a b c d | 0 | 0 |
| f10 | `!(a\|b&c\|d&e)` | yes | b c a d e | 0 | 0 |
| f10 | `!(a\|b&c\|d&e)` | no | b c e d \| a | 1 | 1 |
| f11 | `!(a\|b&(c\|d))` | yes | a b d c | 0 | 0 |
| f11 | `!(a\|b&(c\|d))` | no | a b d c | 0 | 0 |
| f12 | `!(a\|b&c&(d\|e))` | yes | a b c d e | 0 | 0 |
| f12 | `!(a\|b&c&(d\|e))` | no | a b c d e | 0 | 0 |
| f13 | `!(a\|b&(c\|d\|e))` | yes | a c d e b | 0 | 0 |
| f13 | `!(a\|b&(c\|d\|e))` | no | a c d e b | 0 | 0 |
| f14 | `!(a\|b\|c&(d\|e))` | yes | a b c e d | 0 | 0 |
| f14 | `!(a\|b\|c&(d\|e))` | no | a b c e d | 0 | 0 |
| f15 | `!(a&(b&c\|d&e&f))` | yes | a d e f c b | 0 | 0 |
| f15 | `!(a&(b&c\|d&e&f))` | no | a d e f c b | 0 | 0 |
| aoi222 | `!(A1&A2 \| B1&B2 \| C1&C2)` | yes | A1 A2 B2 B1 \| C1 C2 | 1 | 1 |
| aoi222 | `!(A1&A2 \| B1&B2 \| C1&C2)` | no | A1 A2 B2 B1 \| C1 C2 | 1 | 1 |

## Stated columns

These cells are no single complex gate, so their descriptions state which devices share a column. A slash joins the NMOS and PMOS device of a column.

| case | order | breaks | brute force |
|---|---|---|---|
| tie | MN0/MP0 MN1/MP1 | 0 | 0 |
| clocked_pair | MN3/MP4 MN4/MP3 MN6/MP5 MN5/MP6 | 0 | 0 |

## Misses

The placer matches the brute force in 36 of 36 placements.

There are no misses.
