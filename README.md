# distamp

distamp is a four-stage CMOS distributed amplifier for SKY130. It is the post-amplifier behind the TIA of an optical-link receiver and gives flat gain from 0.1 to 3 GHz into the next on-chip stage, with a gain-range pin and a power-down pin, from a 1.7 to 1.9 V supply over -40 to 85 C.

Four cascode nfet_01v8 cells hang between a 50 ohm gate line and a 100 ohm drain line. Each drain-line section has twice the inductance of a gate-line section, and each tap of the gate line carries about twice the capacitance of a drain-line tap, so both lines have the same delay and neither needs a padding capacitor. The gate line ends in res_generic_po returned to the gate bias vgb. The drain line's reverse end has res_generic_po to vdd and its forward end drives the next stage, whose 100 ohm also returns to vdd, so the two terminations carry the cells' current. A bias generator mirrors the 100 uA reference into a replica cell, senses the gate line's DC level at its far end, and drives vgb through a slow loop until the gates sit a set shift below the replica's gate. The driving stage follows vcm, a held copy of that level. The range pin switches mirror legs into the replica.

The line sections are drawn as met5 spirals over a slotted poly ground shield (`layout/sections.py`, six kinds), outside the drawn core, and each kind is field-solved with Palace (`make lines`). The lines of record, which `signoff` runs by default, are the specification's lumped sections at Q = 8 with each kind's inductance, oxide capacitance and substrate resistance taken from its solve. `-D lines=solved` runs the same configuration on the solved lines, a ladder fitted to each kind's solve with its real loss, the coupling of neighbours and the core's stubs (see [Drawn lines](#drawn-lines)).

Both terminations sit off the lines' impedance on purpose, for the noise figure at the fast, hot corner (ff, 1.7 V, 85 C, low poly) and the ripple at the slow, hot one (ss, 1.7 V, 85 C, high poly), where the poly reads about 4 % low and 17 % high:

- The gate termination is 64 ohm at typical, above the gate line's 47 ohm, so that it stays well above the line at ff_hot. A low termination raises its own noise and lowers the share of the source that reaches the gates. It costs S11 at ss_hot, where it reads 73 ohm.
- The drain line's reverse termination is 75 ohm at typical, under the line's 100 ohm. The lines' loss droops the gain toward 3 GHz, most at ss_hot, and a low reverse termination takes more of the cells' current at low frequency, where the drain line is a short, which flattens that droop; the same lift peaks the gain at ff_cold on the lines of record, and 75 ohm sits between the two.
- The replica's gate sits about 40 mV above the gates, from 100 uA (62.5 uA in the low range) through 400 ohm of the same poly. The cells therefore carry less current where the poly is high (ss_hot, whose output headroom binds) and more where it is low. The reference current still sets the bias, and the shift comes from mirrors of it.

```
            Lg/2      Lg        Lg        Lg    Lg/2+0.5nH
  in ──────[==]───┬──[==]───┬──[==]───┬──[==]───┬──[==]── gt ──[64 Ω]── vgb
                  g1        g2        g3        g4                        ▲
                 cell      cell      cell      cell    ◄── vcas ──┐       │
                  d1        d2        d3        d4           bias generator ◄── iref, en
  dt ──────[==]───┴──[==]───┴──[==]───┴──[==]───┴──[==]── out ──► next stage (100 Ω to vdd)
  │    Ld/2+0.5nH     Ld        Ld        Ld       Ld/2                     ▲
  └─[75 Ω]── vdd                                              range switch ◄── range
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | RF input, 50 ohm, DC-coupled at the level of vcm |
| out | output | RF output into the next stage (100 ohm to vdd), DC-coupled |
| vgb | output | the gate termination's return, for measurement only |
| vcm | output | reference for the driving stage: its output common mode follows this pin, a 10 kohm source that is held while en is low |
| iref | input | 100 uA reference, sourced into the pin from vdd |
| range | input | 1 selects the high range, 0 the low range |
| en | input | 1 turns the amplifier on. With 0, every current stops, vcas is pulled to vss, vgb is left high-impedance and vcm holds its level |
| vdd, vss | supply | 1.7 to 1.9 V, ground and substrate |

## Results

Every row of the specification below holds at all five corners: tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C, poly and capacitors high), ss_cold (1.7 V, -40 C, high), ff_cold (1.9 V, -40 C, low) and ff_hot (1.7 V, 85 C, low), high range unless noted. The core is drawn as a strip between its lines and every figure is simulated on its extracted netlist (Magic, capacitance only) between the lines of record: the specification's lumped sections at Q = 8, each kind's L, Cox and Rsub from its drawn, field-solved section ([Drawn lines](#drawn-lines) gives the same rows on the solved lines). The figures come from `make signoff` (`signoff run` on both configurations, then the spec rows on the solved lines) at commit ad75672, the run that the datasheet is generated from. The worst corner is given for each row, and the last column gives the typical figure of the strip with the second gate bias on the first lumped lines (the same command at commit 9591383) for comparison. [The datasheet](doc/datasheet.md) holds every row with the source of its figure, the curves, the facts that the driving stage's designer needs, power-down, mode changes and start-up, bring-up, the core's pins, and the model.

The benches drive the input from a model of the driving stage: a 50 ohm output whose common-mode loop follows vcm with a 1 MHz bandwidth and a 10 mV offset. The S-parameter, noise, range-step, start-up and short power-down benches hold the source exactly at vcm instead, because they define the amplifier's own figures against a plain 50 ohm source.

| Figure | Limit | Worst | Corner | tt | Status | tt at 9591383 |
|---|---|---|---|---|---|---|
| S21 at 1 GHz | at least 7 dB | 8.23 dB | ff_hot | 9.75 dB | met | 10.39 dB |
| least S21, 0.1 to 3 GHz | at least 7 dB | 8.12 dB | ff_hot | 9.70 dB | met | 9.63 dB |
| S21 ripple, 0.1 to 3 GHz | at most 1.5 dB | 1.352 dB | ff_cold | 0.139 dB | met | 0.89 dB |
| range step at 1 GHz | 6 to 10 dB | 7.37 dB | ff_cold | 7.79 dB | met | 7.75 dB |
| range step, 20-seed mismatch | 6 to 10 dB | 7.39 to 8.15 dB | tt | | met | 7.35 to 8.12 dB |
| noise figure at 1 GHz | at most 6.5 dB | 6.10 dB | ff_hot | 5.13 dB | met | 5.39 dB |
| greatest S11, high range | at most -8 dB | -11.6 dB | ss_hot | -14.4 dB | met | -16.3 dB |
| greatest S11, low range | at most -8 dB | -12.5 dB | ss_hot | -15.5 dB | met | -17.9 dB |
| least Rollett K, high and low range | above 1 | 3.5 and 7.7 | ff_cold and ff_cold | 4.3 and 12.4 | met | 9.1 and 24.5 |
| least B1, high and low range | above 0 | 0.94 and 0.92 | ss_hot and ff_cold | 0.98 and 0.96 | met | 1.00 and 0.99 |
| eye ratio, 2 Gb/s PRBS7 | at least 0.7 | 0.856 | ff_hot | 0.877 | met | 0.889 |
| supply power | at most 28 mW | | | 22.8 mW | met | 22.8 mW |
| gate-bias loop phase margin, both ranges | at least 45 degrees | 51.3 degrees | ss_cold | 63.1 and 66.0 degrees | met | 64.5 and 67.3 degrees |
| restart from en after 1 us of power-down (a first enable after power-up fails the 2 us limit) | at most 2 us | 0.82 us | ss_hot | 0.78 us | met | 0.78 us |
| composed against whole-circuit S21 | at most 0.3 dB | | | 2e-07 dB | met | 3e-6 dB |
| model against transistors, S21 at 1 GHz | at most 0.5 dB | 0.00014 dB | ss_cold | 0.00010 dB | met | 0.088 dB |
| noise figure at 1 GHz (stretch) | at most 5 dB | | | 5.13 dB | missed, gates nothing | 5.39 dB |
| 3 dB bandwidth (stretch) | at least 4.5 GHz | 6.31 GHz | ss_hot | 20 GHz (the sweep's end) | met | 6.9 GHz |
| greatest S22 (project row) | at most -8 dB | | | -19.2 dB | met | -23.5 dB |
| power-down supply and input current (project rows) | at most 10 uA and 1 uA | 150 nA and 69 nA | ff_hot | 55 nA and 6.8 nA | met | 55 nA and 7 nA |
| input DC from vcm, the loop's static error (project rows) | at most 1 mV | 0.90 mV | ss_hot | 0.39 mV | met | 0.40 mV |
| the model's own range step (project row) | 6 to 10 dB | 7.37 dB | ff_cold | 7.79 dB | met | 7.78 dB |
| vcm, high and low range (project rows) | 0.6 to 1.0 V | 0.89 and 0.69 V | ss_cold and ff_hot | 0.85 and 0.74 V | met | 0.85 and 0.74 V |
| output DC, high range (project row) | at least 1.05 V | 1.246 V | ss_hot | 1.397 V | met | 1.338 V |
| the gate bias's share of the noise figure, 16 MHz to 3 GHz (project row) | at most 0.4 dB | 0.171 dB | ff_cold | 0.020 dB | met | 0.019 dB |
| S21 at 1 GHz, driving stage 30 mV below and above vcm (project rows) | at least 7 dB | 8.16 and 8.30 dB | ff_hot | 9.67 and 9.83 dB | met | 10.34 and 10.45 dB |
| range step, driving stage 30 mV below and above vcm (project rows) | 6 to 10 dB | 7.49 and 7.25 dB | ff_cold | 7.92 and 7.65 dB | met | 7.84 and 7.64 dB |
| supply and input current, last 10 us of a 50 us power-down (project rows) | at most 10 uA and 1 uA | 82 nA and 57 nA | ff_hot | 2.7 nA and 0.13 nA | met | 2.7 nA and 0.12 nA |
| settling after en rises from a 50 us power-down (project row) | at most 2 us | 1.11 us | ss_hot | 0.90 us | met | 0.89 us |
| settling after range falls and rises (project rows) | at most 2 us | 1.85 and 1.64 us | ss_cold | 1.39 and 0.93 us | met | 1.43 and 0.96 us |
| the cells' current over iref, high and low range (da_core rows) | 76 to 108 and 18 to 30 | 79.3 to 99.8 and 20.0 to 27.4 | ss_cold to ff_hot | 92.2 and 24.2 | met | 92.0 and 24.1 |
| the cells' current over the replica's, 20-seed mismatch (da_core row) | within 5 % of 4.899 | 4.738 to 5.116 | tt | | met | 4.728 to 5.104 |
| the gates from the replica's gate less the designed shift, high and low range (da_core rows) | within 3 mV | 1.60 and 0.75 mV | ss_cold and ff_cold | 0.88 and 0.16 mV | met | 0.88 and 0.16 mV |

Both configurations end SIGNOFF PASS, and `signoff/pending` is empty. The stretch noise figure is missed at typical (5.13 dB against 5 dB), and stretch rows gate nothing (doc/failures.md gives the analysis). The model's error is now a check of the block simulations, their composition and the SystemVerilog model, because its gain at 1 GHz carries the composed blocks' standing waves (doc/failures.md, the model's divider form on the drawn lines). `build/signoff/distamp/spec/table.md` holds the whole table after a run. `signoff run signoff/da_core.toml` holds the drawn core to zero DRC errors (KLayout's deck and Magic), an LVS match, the lef check on its abstract, the cells' DC current over the reference in both ranges, and the replica rows above.

### The gate bias

The gate termination's return, vgb, is held in the band by its bank alone: 280 MOS units of 45 x 8 um, about 712 pF at the bank's lowest bias, with no series resistor; the termination is 64 ohm at typical. |Z(vgb)| is at most 2.2 ohm from 100 MHz to 3 GHz and 13.0 ohm from 16 MHz, and vgb wanders 15.3 to 18.4 mV in the eye bench (budgets 5 ohm, 20 ohm and 30 mV). With the 131.7 pH of the vgb bar from the termination to the bank in series (design review, V3), bias_loop's zvgb_bar_ohm reads at most 2.41 ohm from 100 MHz to 3 GHz, under the same 5 ohm. |Z(vcas)| is 13.9 to 14.7 ohm from 1 to 20 GHz. These figures are from `make signoff` at commit ad75672.

The replica is a cascoded diode of four 16 um fingers, one group beside each cell, at 2 mA (0.5 mA in the low range). Its gate, less 100 uA (62.5 uA) through 400 ohm of poly, is the target for the gates. An error amplifier compares that target with the gate line's own DC level, sensed at gt through its own pin gts, and integrates on 3.6 pF into a pmos that sources into vgb against a 1 mA sink. The loop crosses over at 0.38 to 0.78 MHz. The bias generator draws about 3.3 mA at tt, the bring-up bench's supply current (12.55 mA) less the cells' 9.20 mA from core_current, against its 3 mA budget: the replica's 2 mA and the driver's 1 mA sink take most of it, and tt power stays at 22.8 mW against the 24 mW budget. The driving stage follows vcm, a 10 kohm copy of the target, so no DC flows through the termination at the target level, the loop's plant is the termination and the bank alone, and a range change moves the input with the target. In power-down the driver's sources open, vcm and every filter keep their charge, and vcas is pulled down behind a pmos switch that keeps its 70 pF filter charged.

The cascode bias reaches vcas through that 70 pF, which puts the chain's noise corner below 1.5 MHz. `.noise` contributions, input-referred in units of the source's noise, on the schematic of da_core (a scratch configuration without its layout key, `signoff sim ... noise` and a `.noise` deck with one point a summary, on the circuits of commit 5301a52 before and 9591383 after):

| Corner, frequency | F - 1 before | largest parts before | F - 1 after | largest parts after |
|---|---|---|---|---|
| tt, 16 MHz | 145 | reference diode 37.6, its en pass gate 32.0, high-range leg 10.5, replica M1 36.0 | 9.75 | cells' M1 8.50, gate termination 0.85, vgb sink 0.05 |
| tt, 100 MHz | 26.8 | en pass gate 5.8, reference diode 3.6, shift resistor 2.4, replica M1 4.9 | 3.88 | gate termination 0.90, cells' M1 2.82, vcas switch 0.014 |
| ff_hot, 16 MHz | 180 | reference diode 57.1, en pass gate 39.5, replica M1 31.4, high-range leg 12.7 | 12.0 | cells' M1 10.0, gate termination 1.09, cascode chain 0.06 |
| ff_hot, 100 MHz | 16.9 | en pass gate 3.0, reference diode 2.5, high-range leg 1.2, shift resistor 0.9 | 5.17 | gate termination 1.17, cells' M1 3.66, vcas switch 0.05 |

With vgb and vcas held by 1 uF, the noise figure is the cells' flicker floor: the datasheet's noise table gives it at 16 MHz and 100 MHz at every corner.

One eye run took 315 s at tt and at ss_cold, the core's extraction included (`signoff sim signoff/distamp.toml eye --corner tt`, two runs side by side at commit 9591383), against 3 minutes in the project's budget. In `make signoff` at commit ad75672 the eye at tt took 247 s from its deck to its post script beside the other runs, and the whole target took 22 min 16 s on 8 cores: about 4 minutes of da_core's checks, 394 s of the record's spec rows and 353 s of its faults, and 513 s of the spec rows on the solved lines. CI's own time is in the issue's closing note.

The crossings that the locked corners leave out were run once outside CI on the first drawing of the core, with the ideal driving stage, with sp_high, noise, eye and bias_loop at each of four more corners (`signoff sim` with a scratch configuration that adds these corners to `signoff/distamp.toml`, on the working tree of commit 778aab7). Every row measured there held. The tightest was the noise figure of slow transistors with low poly at 85 C, 6.42 dB against 6.5 dB. They were not rerun with the second gate bias, the driving-stage model or the drawn lines; rerunning them is the next step (design review, V1).

## Drawn lines

![The six kinds of drawn section](doc/sections.png)

Each line is a half section, three full ones and the terminated end, and every section is drawn in the kit's top metal (`layout/sections.py`, `make lines`; the picture is `tools/sections_png.py` on the same GDS). A section is a met5 spiral between two 8 um pads, its inner end brought out by a met4 underpass with via4 only in the pads, over a poly ground shield slotted across the current and tied to a substrate tap bar along the pads. The shield turns each section's shunt into a nearly lossless capacitance: without it the gate sections' shunt was the oxide in series with about 400 ohm of substrate, which cost the noise figure (doc/failures.md, the lines drawn in top metal). The sections were sized for capacitance first. A gate tap carries the core's 194 fF (the cell's gate and its wiring, the taps bench) and a drain tap 70 fF, so the gate sections can take the widest track that keeps Cg = 2Cd with their own plate and fringe counted, 8 um for the gate line's Q and with it the noise figure, while the drain sections stay at 3 um. Each kind's inductance then follows from the line's impedance and the delay. Every section spans two taps at the cells' pitch of 180 um, which the strip keeps; the half and end sections span 120 and 150 um. The terminated ends (g4 to gt and dt to d1) carry about 500 pH more than a half section, which lifts the gain near 3 GHz where the lines' loss would leave it sagging.

| section | between | turns | track (um) | spiral (um) | tap to tap (um) |
|---|---|---|---|---|---|
| gate_full | two gate taps | 3 | 8 | 76.65 | 180 |
| gate_half | in and g1 | 2 | 8 | 60.2 | 120 |
| gate_end | g4 and gt | 3 | 8 | 91.75 | 120 |
| drain_full | two drain taps | 4 | 3 | 67.15 | 180 |
| drain_half | d4 and out | 4 | 3 | 47.55 | 150 |
| drain_end | dt and d1 | 5 | 3 | 61.25 | 150 |
| pitch of the cells | | | | | 180 |

Each kind is solved as a two-port with AWS Palace (palace-solver 0.18.1 from PyPI, meshed by gmsh 4.15.2), from 0.1 to 20 GHz at seven frequencies, with met5, met4, via4 and the shield as volume conductors and the kit's stack (heights and thicknesses from its Magic tech file, conductivities from its sheet resistances and temperature coefficients; `tools/stack.py` names each number's source). Each port sits across its pad to a grounded ring. The substrate, whose resistivity the kit does not state, is solved at 20 and 1 ohm·cm. Metal is solved at tt and at each corner's sheet resistance and temperature (ss_hot, ss_cold, ff_cold, ff_hot) on both brackets: the 20 ohm·cm one, the lossier for every kind, carries the in-band rows, and the 1 ohm·cm one K and B1. One kind solves in 3.5 to 8 minutes on 4 ranks with a peak of 5 to 7.6 GB, two at a time. A coarse and a fine mesh of gate_half give L and Q within 0.35 % of each other at 1 and 3 GHz (L 0.31 %, Q 0.24 and 0.35 %) (`tools/section_solve.py --cell gate_half --check-mesh`), so every solve uses the coarse mesh. One solve of two neighbouring full sections of each line, sharing the middle pad, gives their coupling: k = -0.0052 for the gate line and -0.0026 for the drain line at 1 GHz, under the 0.01 below which the solved lines carry no mutual inductance. The shield and the neighbours' opposite winding cut the +0.038 and +0.020 that Greenhouse's sum over the two drawings gives.

The tables below are `doc/lines.md`, which `tools/lines_table.py` generates from the solves (on the 20 ohm·cm bracket; the 1 ohm·cm one reads within 0.5 % in L and C and at most 1 % lower in loss at 3 GHz).

The line budget: each line's inner section and tap at tt, the core's extracted capacitance on a tap (194.1 and 68.9 fF, the taps bench) with the solved section's own:

| line | core on a tap (fF) | section (fF) | C a tap (fF) | L a section (pH) | Z (ohm) | delay a section (ps) | cut-off (GHz) | Q at 3 GHz |
|---|---|---|---|---|---|---|---|---|
| gate | 194 | 76.3 | 270 | 600 | 47.1 | 12.74 | 25.0 | 3.28 |
| drain | 69 | 55.4 | 124 | 1257 | 100.6 | 12.50 | 25.5 | 2.42 |

Each kind at tt, as the solve gives it at every solved frequency: L and R of the series branch, its Q, and the capacitance from both ends to ground:

| kind | f (GHz) | L (pH) | R (ohm) | Q | C to ground (fF) |
|---|---|---|---|---|---|
| gate_half | 0.1 | 308.2 | 1.78 | 0.11 | 50.8 |
|  | 0.3 | 308.1 | 1.78 | 0.33 | 50.7 |
|  | 1 | 307.1 | 1.81 | 1.07 | 50.7 |
|  | 3 | 301.2 | 2.01 | 2.83 | 50.7 |
|  | 6 | 292.8 | 2.34 | 4.71 | 50.6 |
|  | 10 | 286.0 | 2.70 | 6.66 | 50.5 |
|  | 20 | 276.4 | 3.26 | 10.67 | 50.1 |
| gate_full | 0.1 | 602.2 | 2.86 | 0.13 | 76.3 |
|  | 0.3 | 602.0 | 2.87 | 0.40 | 76.3 |
|  | 1 | 599.8 | 2.93 | 1.28 | 76.3 |
|  | 3 | 586.5 | 3.37 | 3.28 | 76.2 |
|  | 6 | 566.9 | 4.10 | 5.22 | 76.1 |
|  | 10 | 550.0 | 4.79 | 7.22 | 75.8 |
|  | 20 | 523.3 | 5.00 | 13.15 | 74.9 |
| gate_end | 0.1 | 811.4 | 3.20 | 0.16 | 83.5 |
|  | 0.3 | 811.2 | 3.21 | 0.48 | 83.5 |
|  | 1 | 808.9 | 3.28 | 1.55 | 83.4 |
|  | 3 | 794.4 | 3.75 | 3.99 | 83.3 |
|  | 6 | 773.8 | 4.50 | 6.48 | 83.0 |
|  | 10 | 757.2 | 5.10 | 9.33 | 82.4 |
|  | 20 | 739.5 | 3.34 | 27.84 | 79.9 |
| drain_end | 0.1 | 1139.4 | 9.03 | 0.08 | 49.8 |
|  | 0.3 | 1139.3 | 9.03 | 0.24 | 49.8 |
|  | 1 | 1139.0 | 9.05 | 0.79 | 49.7 |
|  | 3 | 1136.4 | 9.23 | 2.32 | 49.7 |
|  | 6 | 1128.4 | 9.74 | 4.37 | 49.7 |
|  | 10 | 1112.6 | 10.55 | 6.63 | 49.7 |
|  | 20 | 1063.2 | 10.43 | 12.80 | 49.7 |
| drain_full | 0.1 | 1256.9 | 9.61 | 0.08 | 55.4 |
|  | 0.3 | 1256.9 | 9.61 | 0.25 | 55.4 |
|  | 1 | 1256.6 | 9.63 | 0.82 | 55.4 |
|  | 3 | 1253.9 | 9.75 | 2.42 | 55.3 |
|  | 6 | 1245.6 | 10.09 | 4.65 | 55.3 |
|  | 10 | 1228.6 | 10.54 | 7.32 | 55.3 |
|  | 20 | 1170.1 | 8.57 | 17.17 | 55.4 |
| drain_half | 0.1 | 626.2 | 6.40 | 0.06 | 38.4 |
|  | 0.3 | 626.1 | 6.40 | 0.18 | 38.4 |
|  | 1 | 626.0 | 6.42 | 0.61 | 38.4 |
|  | 3 | 624.7 | 6.53 | 1.80 | 38.4 |
|  | 6 | 620.6 | 6.88 | 3.40 | 38.4 |
|  | 10 | 613.0 | 7.51 | 5.13 | 38.4 |
|  | 20 | 591.2 | 8.80 | 8.44 | 38.4 |

Q at 3 GHz of each kind at every corner (metal at the corner's sheet resistance and temperature):

| kind | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gate_half | 2.83 | 2.11 | 3.05 | 4.11 | 2.93 |
| gate_full | 3.28 | 2.49 | 3.52 | 4.60 | 3.39 |
| gate_end | 3.99 | 3.01 | 4.29 | 5.69 | 4.14 |
| drain_end | 2.32 | 1.59 | 2.47 | 3.79 | 2.51 |
| drain_full | 2.42 | 1.66 | 2.58 | 4.01 | 2.62 |
| drain_half | 1.80 | 1.24 | 1.91 | 2.95 | 1.94 |

Solved L and C beside estimates of the same drawing: the modified Wheeler and current-sheet expressions for the spiral alone, Greenhouse's sum over every segment with the leads, and the kit's plate and fringe coefficients to the shield:

| kind | solved L at 1 GHz (pH) | modified Wheeler, spiral (pH) | current sheet, spiral (pH) | Greenhouse, whole drawing (pH) | solved C (fF) | kit coefficients (fF) |
|---|---|---|---|---|---|---|
| gate_half | 307 | 228 | 226 | 339 | 50.7 | 61.1 |
| gate_full | 600 | 499 | 498 | 676 | 76.3 | 86.4 |
| gate_end | 809 | 764 | 757 | 879 | 83.4 | 92.0 |
| drain_end | 1139 | 1060 | 1062 | 1217 | 49.7 | 52.6 |
| drain_full | 1257 | 1152 | 1139 | 1352 | 55.4 | 59.4 |
| drain_half | 626 | 520 | 521 | 676 | 38.4 | 43.6 |

The simulated inductance is the project's own field solve of the drawn sections, not a sign-off extraction: `signoff` extracts the core's capacitance only, and the lines are not extracted. The solves were made by `make lines` on the drawing of commit bcea260 (GDS geometry digest 4dbe9d65c321…e327, which `make signoff` checks against a fresh drawing) and fitted at commit 45fd6cd (the include is unchanged since).

Two sets of lines run on the same configuration (`[vars] lines` in `signoff/distamp.toml`):

- The lines of record (`cells/lines_record.sp`, the default) keep the specification's section: series L and R, a parallel R and L for the rise of loss with frequency, and Cox with Rsub at each end, at Q = 8 at 3 GHz. Each kind's L at 1 GHz, Cox and Rsub are its solve's on the lossier bracket at tt. Every row in [Results](#results) comes from them.
- The solved lines (`cells/lines_solved.sp`, `-D lines=solved`) are generated by `tools/line_fit.py` from the solves and carry the digest of the GDS that was solved. Each kind is a ladder of R0 and L0 with two or more R || L branches, fitted at every solved frequency to the series branch (held to L within 1 % and R within 5 % at every solved point, or the fit is refused), with each end's shunt fitted as the solve gives it. Each element is fitted at every solved metal corner and interpolated between them in the corner's sheet resistance, with temperature through tc1 and tc2 about 27 C. Each gate tap has the core's stub in series at its pin, 46.2 pH and 0.81 ohm of 2 um met5 (`layout/da_core.py --gate-stub`). The in-band rows run on the lossier substrate bracket, and sp_high and sp_low run a second time on the other bracket for K and B1. Over the 60 solves (six kinds, five corners, two brackets) the fit holds L within 0.66 % and R within 3.3 % at every point from 0.1 to 10 GHz, each end's C within 1.1 % and G within 0.49 of its bound. At 20 GHz it is not held, and misses by up to 5.6 % in L and 89 % in R: there every solve's series branch falls in both L and R, which no ladder of R || L branches can follow (`tools/rl_bound.py` on the solves: the least worst error of any such ladder is 1.0 to 5.3 times the tolerance to 20 GHz and at most 0.31 times to 10 GHz). So the issue's residual test is met to 10 GHz and missed at the 20 GHz point, which only K and B1 see (doc/failures.md, the fit of the solved sections). `tools/line_fit.py` prints the whole residual table.

The rows of the specification on the solved lines at five corners, from the same run as CI's (`signoff run signoff/distamp.toml -D lines=solved --only spec`, `make signoff` at commit ad75672, 40 of 40 rows met in 513 s), which ran every spec bench, the eye and the transients included:

| Figure | Limit | Worst | Corner | tt | Status | tt on the record |
|---|---|---|---|---|---|---|
| S21 at 1 GHz | at least 7 dB | 8.39 dB | ff_hot | 9.88 dB | met | 9.75 dB |
| least S21, 0.1 to 3 GHz | at least 7 dB | 8.37 dB | ff_hot | 9.62 dB | met | 9.70 dB |
| S21 ripple, 0.1 to 3 GHz | at most 1.5 dB | 1.334 dB | ss_hot | 0.300 dB | met | 0.139 dB |
| range step at 1 GHz | 6 to 10 dB | 7.34 dB | ff_cold | 7.76 dB | met | 7.79 dB |
| range step, 20-seed mismatch | 6 to 10 dB | 7.36 to 8.12 dB | tt | | met | 7.39 to 8.15 dB |
| noise figure at 1 GHz | at most 6.5 dB | 6.29 dB | ff_hot | 5.34 dB | met | 5.13 dB |
| greatest S11, high range | at most -8 dB | -10.0 dB | ss_hot | -13.5 dB | met | -14.4 dB |
| greatest S11, low range | at most -8 dB | -10.0 dB | ss_hot | -13.5 dB | met | -15.5 dB |
| least Rollett K, high and low range | above 1 | 3.0 and 6.1 | ff_cold and ff_cold | 5.7 and 14.8 | met | 4.3 and 12.4 |
| least B1, high and low range | above 0 | 0.96 and 0.93 | ss_cold and ff_cold | 0.98 and 0.95 | met | 0.98 and 0.96 |
| eye ratio, 2 Gb/s PRBS7 | at least 0.7 | 0.859 | ff_hot | 0.881 | met | 0.877 |
| supply power | at most 28 mW | | | 23.0 mW | met | 22.8 mW |
| gate-bias loop phase margin, both ranges | at least 45 degrees | 45.5 degrees | ss_cold | 57.6 and 60.9 degrees | met | 63.1 and 66.0 degrees |
| restart from en after 1 us of power-down (a first enable after power-up fails the 2 us limit) | at most 2 us | 1.09 us | ss_cold | 0.76 us | met | 0.78 us |
| composed against whole-circuit S21 | at most 0.3 dB | | | 0.01 dB | met | 2e-07 dB |
| model against transistors, S21 at 1 GHz | at most 0.5 dB | 0.00250 dB | ff_cold | 0.00185 dB | met | 0.00010 dB |
| noise figure at 1 GHz (stretch) | at most 5 dB | | | 5.34 dB | missed, gates nothing | 5.13 dB |
| 3 dB bandwidth (stretch) | at least 4.5 GHz | 5.08 GHz | ss_hot | 14.48 GHz | met | 20 GHz (the sweep's end) |
| greatest S22 (project row) | at most -8 dB | | | -18.0 dB | met | -19.2 dB |

The line_q rows describe the sections of record, which are Q = 8 by construction. The line_q bench also prints each kind's Q at 3 GHz in the lines in use (q_<kind>_lines); on the solved lines, with the gate taps' stubs included, they read:

| kind | gate_half | gate_full | gate_end | drain_end | drain_full | drain_half |
|---|---|---|---|---|---|---|
| Q at 3 GHz in the solved lines at tt, from pin to pin | 2.37 | 2.63 | 3.56 | 2.32 | 2.42 | 1.81 |

The gate kinds read lower than their solves (2.83, 3.28 and 3.99) because each gate pin is reached through a core stub of 0.81 ohm. The line_q rows run at tt alone, so the Q of each kind at the other corners is the solves' table above.

## Layout

![The drawn core and the lines' footprint](doc/da_core.png)

`layout/da_core.py` draws the core with klayout.db into `build/gds/da_core.gds` (`make gds`), and `make layout-png` renders this picture from it, with the line sections' footprint outlined beside the core (in the picture only, not in the GDS). The core is a strip of 2164 x 110 um between the two lines. The gate taps g1 to g4 are met5 pads on its bottom edge and the drain taps d1 to d4 on its top edge, 180 um apart, the pitch that the first drawing set and that the drawn sections keep (their largest spiral, gate_end, is 91.75 um across). `layout/floorplan.py` holds the spacings and tables each kind of section from `layout/sections.py`. dt is at the left end on the top edge and gt 120 um past g4 on the bottom edge.

Each cell is a tile of 56 x 35 um at its taps (`layout/cell_tile.py`): M1 and M2 in two mirrored halves, the replica's four 4 um fingers between the M1 halves with a dummy finger at each end, two vcas decoupling units, and a vss strap that drops through two met4 straps to two vss pins of the cell's own beside its gate tap. vcas, rg and the replica's drains (repmid) run along the strip on met3 to the bias generator, which sits over the gate termination. The vgb bank fills the strip past the bias generator: 280 units of 45 x 8 um in two rows of 140, about 710 pF at the bank's lowest bias. The rows face each other across one gate band, and a met3 and met4 spine over the whole bank takes every unit's gate to a 12 um met3 and met4 bar from the gate termination's vgb head. A p tap column is butted in after every three units, because a 45 um unit is too tall for row taps alone to meet the 15 um latch-up rule. The met5 vss tie runs along the bank and lands on each of its eleven vss landings. vdd enters at the left edge beside dt and on the top edge at the bias generator, and iref, en, range, gts, vcm and vcas leave on the top edge past the drain line's end. `make lef` writes the core's abstract under `build/lef/`.

The bias generator (`layout/bias.py`) is a block of 206 x 61 um that starts 38 um past g4. An nmos row on a vss rail and a pmos row on a vdd rail each face a met3 channel above them. Every terminal rises on met2 to its net's track, tracks that do not overlap share a level, and a met4 column joins a net's tracks in the two channels. The replica's mirror (xmprep against xmpd, 5:1, interleaved) fills the left of the pmos row above the replica's cascode xm2r, so rg drops from the mirror's drains straight onto the cascode and repmid leaves on the left edge toward the cells. The error amplifier's pair is drawn as two ABBA halves with a tap column between them and a dummy at each end, and its load mirror is interleaved ABBA in pairs of fingers. Each poly resistor is a meander of equal segments whose lengths add up to exactly its schematic length, because netgen merges series resistors. A second vdd strap feeds the replica's mirror from the vdd tie below it, so its sources see little of the rail's drop. The filter capacitors sit between the tiles in the bank's two-row arrangement without its spine: xcvf (26 units of 45 x 8 um) between cells 2 and 3, and xcnf (4 units) between cells 3 and 4. The integrator's 3.6 pF, vcm's 4.8 pF and the sense filter sit in the bias generator's nmos row as 20 x 8 um units with butted taps. Each gate leaves on the band's met1 and rises to its own met3 bus just above vcas, and each bank's vss sheet lands on the vss bus.

`make gds` prints every DC path with its current at the top of the core-current window (2.7 mA a cell, 5.4 mA in dt), the layer and width or cut count, the limit from the kit's technology LEF for sky130_fd_sc_hd (DCCURRENTDENSITY AVERAGE at Tj = 90 C, 25 % margin) and its resistance from the LEF's sheet resistance, and each long route with its partial inductance as a straight bar. It refuses to write a GDS with a path over its limit. The worst path is the reverse termination's licon array at 78 % of the 0.1 mA a licon that is assumed for it, because the LEF gives licon no figure. Each drain pad holds 25 via4 cuts. Each cell's source return, from its M1 sources to its own two vss pins, is 0.17 ohm, which costs 20·log10(1 + gm·R) = 0.04 dB of S21 at 25 mS a cell. The four cells share no part of it inside the core, so the shared return is 0 ohm against the 0.5 ohm budget, provided that every vss pin lands on the chip's ground. Wire resistance and inductance are not extracted (capacitance only), so this table is the only account of them: vcas and rg run 618 um of 1 um met3 (29 ohm and about 0.87 nH), repmid 618 um of 3 um met3, the filter buses 76 to 247 um of 0.6 um met3, and each gate stub is 56.6 um of 2 um met5 (0.8 ohm and 46 pH). The vgb bar from the gate termination to the bank is 129 um of 12 um met3 and met4 (0.25 ohm and 90 pH), and the bank's spine is 1196 um long and 89.5 um wide (0.31 ohm and 0.91 nH from end to end).

Each port's extracted wiring capacitance in fF, in the first drawing, on the strip and with the second gate bias (`tools/wiring.py` on the three runs' extracted netlists; rep, rg and repmid are inner nets of the bias generator, and rep is gone). vgb now includes the bank's 1.2 mm spine, and vcas the filter's bus:

| net | first drawing (303838a) | strip (43ac77a) | second gate bias (9591383) |
|---|---|---|---|
| g1 | 23.9 | 26.1 | 26.4 |
| g2 | 21.9 | 26.1 | 26.4 |
| g3 | 19.1 | 26.1 | 26.4 |
| g4 | 16.5 | 26.1 | 26.6 |
| d1 | 34.9 | 33.2 | 33.2 |
| d2 | 34.2 | 33.2 | 33.2 |
| d3 | 32.7 | 33.2 | 33.2 |
| d4 | 31.5 | 33.2 | 33.2 |
| gt | 3.9 | 5.3 | 5.5 |
| dt | 8.1 | 9.6 | 9.6 |
| vgb | 91.0 | 107.8 | 17316.7 |
| vgbs, now gts | 14.4 | 20.1 | 14.3 |
| vcm | | | 65.4 |
| vcas | 176.9 | 289.2 | 468.0 |
| iref | 16.9 | 24.4 | 36.4 |
| range | 7.6 | 19.3 | 27.0 |
| en | 21.0 | 29.4 | 58.8 |
| vdd | 147.5 | 347.6 | 836.6 |
| vss | 3995.0 | 4683.9 | 19320.3 |
| xbias_rep | 58.4 | 60.4 | not summed |
| xbias_rg | 32.0 | 125.3 | not summed |
| xbias_repmid | 10.9 | 148.0 | not summed |

## Use

You need `signoff`, ngspice 45, Icarus Verilog, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT` and Python 3 with venv. This sets up the Python packages, draws the core and runs the main job, the S-parameters and the PRBS eye at typical on the extracted core. CI runs it on a clean clone before the tests:

    make main

This runs the tests, then `signoff run` on every configuration in `signoff/`:

    make test

`make test` draws the core and the line sections and writes the core's LEF abstract before it runs signoff. `signoff` is the sign-off tool that the project needs, and it judges every row. Only a run whose last line reads SIGNOFF PASS is signed off. `signoff/pending` lists what is still open, and CI prints it. After both configurations, `make signoff` checks that `cells/lines_solved.sp` carries the digest of the freshly drawn sections and runs the spec rows on the solved lines (`signoff run signoff/distamp.toml -D lines=solved --only spec`, which ends SIGNOFF PARTIAL when every row holds). To run one bench at one corner while designing, use `make sim BENCH=noise CORNER=ss_hot`, with `LINES=solved` for the solved lines.

`make lines` draws the line sections, solves each kind with Palace at every corner on both substrate brackets and one pair of neighbours of each line (60 solves of 3.5 to 8 minutes, two at a time on 8 cores, and two pair solves of 9 and 15 minutes alone; the largest takes 12.9 GB), then fits `cells/lines_solved.sp`. `make solved-record` runs every check on the solved lines, faults included; it was not run for this step, because the spec rows that it holds, the eye and the transients among them, run in `make signoff` and in CI, and the faults are the record's.

After a whole run of `signoff run signoff/distamp.toml`, `make datasheet` draws the plots and fills `doc/datasheet.md` from that run, and `make touchstone` writes its S-parameters per corner and range as Touchstone files under `build/touchstone/`. `make model-eye` runs the model's 10,000-bit PRBS7 eye at every corner, with parameters from each corner's block simulations, and records it in `doc/model-eye.md` (about ten minutes, so it is not part of CI).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: gain_cell, gain_array, line_section, gate_line and drain_line of record, terminations, bias_gen, range_switch, da_core, distamp; the two sets of lines, lines_record and the generated lines_solved |
| `layout/` | the klayout.db scripts that draw da_core (primitives, the floorplan, the cell tile, bias generator, decoupling and terminations, the path table, the top, and the Magic script for the LEF abstract) and the line sections |
| `benches/` | ngspice testbenches, the shared harness and the PRBS source that `tools/prbs.py` generates |
| `model/` | the real-number SystemVerilog model and its two testbenches |
| `tools/` | the S-parameter, eye and composition measurements (numpy and scikit-rf), the sections' field solve (gmsh and Palace), their values and the ladder fit, the model's parameters and runs, the datasheet's tables and plots, the layout pictures, and their tests |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | planted faults and the test inputs that the project writes |
| `doc/` | the datasheet and its template, the model's eye record, the design review, the design failures, and the plots |
