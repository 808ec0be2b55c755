* distamp drain line
* Ld = 2 Lg = 890 pH with a 95 fF tap (cell 55 fF, wiring 10 fF, oxide 30 fF)
* gives 97 ohm and the gate line's delay. The drain sections are coiled, so
* they carry less oxide per nH than the gate sections.

.subckt drain_line dt d1 d2 d3 d4 out sub

* half, three full and half sections
x0 dt d1 sub line_section l=445p cox=15f
x1 d1 d2 sub line_section l=890p cox=30f
x2 d2 d3 sub line_section l=890p cox=30f
x3 d3 d4 sub line_section l=890p cox=30f
x4 d4 out sub line_section l=445p cox=15f

.ends drain_line
