* distamp drain line of record
* Each kind's L at 1 GHz, Cox and Rsub come from its drawn, field-solved section
* on the lossier substrate bracket, at Q = 8. An inner tap carries 125 fF (cell
* and wiring 70 fF, section 55 fF), so Ld = 1257 pH gives 100 ohm and 12.6 ps
* a section, the gate line's delay within 2 %.

.subckt drain_line_record dt d1 d2 d3 d4 out sub

* terminated end, three full sections and a half section
* The end carries 500 pH above a half section, for the same reason as the gate line's.
x0 dt d1 sub line_section l=1139p cox=49.7f rsub=17.2
x1 d1 d2 sub line_section l=1256.6p cox=55.4f rsub=16.4
x2 d2 d3 sub line_section l=1256.6p cox=55.4f rsub=16.4
x3 d3 d4 sub line_section l=1256.6p cox=55.4f rsub=16.4
x4 d4 out sub line_section l=626p cox=38.4f rsub=15.4

.ends drain_line_record
