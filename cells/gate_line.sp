* distamp gate line
* Lg = 445 pH with a 178 fF tap (cell 144 fF, wiring 10 fF, oxide 24 fF)
* gives 50 ohm and a 36 GHz cut-off.

.subckt gate_line in g1 g2 g3 g4 gt sub

* half, three full and half sections
x0 in g1 sub line_section l=222.5p cox=12f
x1 g1 g2 sub line_section l=445p cox=24f
x2 g2 g3 sub line_section l=445p cox=24f
x3 g3 g4 sub line_section l=445p cox=24f
x4 g4 gt sub line_section l=222.5p cox=12f

.ends gate_line
