* distamp line section
* Lumped top-metal interconnect: series L and R, a parallel R2 || L2 in series
* for loss that rises with frequency, and Cox with Rsub to the substrate, half
* at each end. The split L1 = 0.9 L, L2 = 0.1 L with R2 = 2 pi f0 L2 puts the
* loss corner at f0, and Rs then sets Q = q at f0.

.subckt line_section a b sub l=445p cox=24f rsub=200 q=8 f0=3e9
.param w0 = {2*3.141592654*f0}
.param l1 = {0.9*l}
.param l2 = {0.1*l}
.param r2 = {w0*l2}
.param rs = {w0*l*(0.95/q - 0.05)}

* series branch
ls a n1 {l1}
rs n1 n2 {rs}
lp n2 b {l2}
rp n2 b {r2}

* oxide and substrate, each end carries half the section
ca a na {cox/2}
ra na sub {2*rsub}
cb b nb {cox/2}
rb nb sub {2*rsub}

.ends line_section
