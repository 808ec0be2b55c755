* distamp gate line of record
* Each kind's L at 1 GHz, Cox and Rsub come from its drawn, field-solved section
* on the lossier substrate bracket, at Q = 8. An inner tap carries 270 fF (cell
* and wiring 194 fF, section 76 fF), so Lg = 600 pH gives 47 ohm, 12.7 ps a
* section and a 25 GHz cut-off.

.subckt gate_line_record in g1 g2 g3 g4 gt sub

* half section, three full ones and the terminated end
* The end carries 500 pH above a half section, which lifts the gain near 3 GHz
* where the termination, high at ss_hot, would otherwise leave it sagging.
x0 in g1 sub line_section l=307.1p cox=50.7f rsub=15.8
x1 g1 g2 sub line_section l=599.8p cox=76.3f rsub=15.4
x2 g2 g3 sub line_section l=599.8p cox=76.3f rsub=15.4
x3 g3 g4 sub line_section l=599.8p cox=76.3f rsub=15.4
x4 g4 gt sub line_section l=808.9p cox=83.4f rsub=19.3

.ends gate_line_record
