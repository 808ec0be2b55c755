# distamp

distamp is a four-stage CMOS distributed amplifier for SKY130. It is the post-amplifier behind the TIA of an optical-link receiver and gives flat gain from 0.1 to 3 GHz into the next on-chip stage, with a gain-range pin and a power-down pin, from a 1.7 to 1.9 V supply over -40 to 85 C.

Four cascode nfet_01v8 cells hang between a 50 ohm gate line and a 100 ohm drain line. Each drain-line section has twice the inductance of a gate-line section, and each cell loads the gate line with about twice the capacitance that it puts on the drain line, so both lines have the same delay and neither needs a padding capacitor. The gate line ends in res_generic_po returned to the gate bias vgb. The drain line's reverse end has 100 ohm of res_generic_po to vdd and its forward end drives the next stage, whose 100 ohm also returns to vdd, so the two terminations carry the cells' current. A bias generator mirrors the 100 uA reference into a replica cell and sets vgb from it through a loop, and the range pin switches mirror legs into the replica. The line sections are lumped top-metal models outside the drawn core.

Two choices depart from a plain 50 ohm termination and a plain mirror, both for the noise figure at the fast, hot corner (ff, 1.7 V, 85 C, low poly), where the poly terminations read about 4 % low:

- The gate termination is 55 ohm at typical, so it stays at or above 50 ohm at that corner. A low termination raises its own noise and lowers the share of the source that reaches the gates. It costs S11 about 3 dB at ss_hot, where the termination reads 64 ohm and S11 is still -13.2 dB.
- The replica's gate sits about 50 mV above vgb, from 100 uA (62 uA in the low range) through 500 ohm of the same poly. The cells therefore carry less current where the poly is high (2.1 mA a cell at ss_hot, whose output headroom binds) and more where it is low (2.6 mA at ff_hot), against 2.3 mA at typical. The reference current still sets the bias, and the shift comes from mirrors of it.

```
            Lg/2      Lg        Lg        Lg       Lg/2
  in ──────[==]───┬──[==]───┬──[==]───┬──[==]───┬──[==]── gt ──[55 Ω]── vgb
                  g1        g2        g3        g4                        ▲
                 cell      cell      cell      cell    ◄── vcas ──┐       │
                  d1        d2        d3        d4           bias generator ◄── iref, en
  dt ──────[==]───┴──[==]───┴──[==]───┴──[==]───┴──[==]── out ──► next stage (100 Ω to vdd)
  │         Ld/2      Ld        Ld        Ld       Ld/2                     ▲
  └─[100 Ω]── vdd                                             range switch ◄── range
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | RF input, 50 ohm, DC-coupled at the level of vgb |
| out | output | RF output into the next stage (100 ohm to vdd), DC-coupled |
| vgb | output | gate-line bias, sense only: the driving stage holds its output common mode here |
| iref | input | 100 uA reference, sourced into the pin from vdd |
| range | input | 1 selects the high range, 0 the low range |
| en | input | 1 turns the amplifier on. With 0, every current stops, vcas is pulled to vss and vgb is left high-impedance, so the driving stage can keep its output where it was |
| vdd, vss | supply | 1.7 to 1.9 V, ground and substrate |

## Results

Every row of the specification below holds at all five corners: tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C, poly and capacitors high), ss_cold (1.7 V, -40 C, high), ff_cold (1.9 V, -40 C, low) and ff_hot (1.7 V, 85 C, low), high range unless noted. The core is drawn and every figure is simulated on its extracted netlist (Magic, capacitance only) between the lumped lines. The figures come from `make signoff` (`signoff run` on both configurations) at commit 04125d8, the run that the datasheet is generated from. The worst corner is given for each row. [The datasheet](doc/datasheet.md) holds every row with the source of its figure, the curves, the facts that the driving stage's designer needs, power-down, mode changes and start-up, and the model.

The benches drive the input from a model of the driving stage: a 50 ohm output whose common-mode loop follows vgb with a 1 MHz bandwidth and a 10 mV offset. The S-parameter, noise, range-step, start-up and short power-down benches hold the source exactly at vgb instead, because they define the amplifier's own figures against a plain 50 ohm source.

| Figure | Limit | Worst | Corner | tt | Status |
|---|---|---|---|---|---|
| S21 at 1 GHz | at least 7 dB | 8.98 dB | ff_hot | 10.43 dB | met |
| least S21, 0.1 to 3 GHz | at least 7 dB | 8.50 dB | ff_hot | 9.77 dB | met |
| S21 ripple, 0.1 to 3 GHz | at most 1.5 dB | 1.34 dB | ss_hot | 0.91 dB | met |
| range step at 1 GHz | 6 to 10 dB | 7.29 dB | ff_cold | 7.83 dB | met |
| range step, 20-seed mismatch | 6 to 10 dB | 7.43 to 8.42 dB | tt | | met |
| noise figure at 1 GHz | at most 6.5 dB | 6.32 dB | ff_hot | 5.37 dB | met |
| greatest S11, high range | at most -8 dB | -13.2 dB | ss_hot | -17.0 dB | met |
| greatest S11, low range | at most -8 dB | -13.9 dB | ss_hot | -18.8 dB | met |
| least Rollett K, high and low range | above 1 | 7.1 and 15.1 | ff_cold | 8.9 and 24.3 | met |
| least B1, high and low range | above 0 | 0.97 and 0.96 | ss_hot | 0.99 and 0.98 | met |
| eye ratio, 2 Gb/s PRBS7 | at least 0.7 | 0.836 | ff_hot | 0.880 | met |
| supply power | at most 28 mW | | | 20.3 mW | met |
| gate-bias loop phase margin, both ranges | at least 45 degrees | 58.0 degrees | ss_cold | 66 and 70 degrees | met |
| start-up from en | at most 2 us | 0.28 us | ss_cold | 0.17 us | met |
| composed against whole-circuit S21 | at most 0.3 dB | | | 2e-5 dB | met |
| model against transistors, S21 at 1 GHz | at most 0.5 dB | 0.079 dB | ff_hot | 0.024 dB | met |
| noise figure at 1 GHz (stretch) | at most 5 dB | | | 5.37 dB | missed, gates nothing |
| 3 dB bandwidth (stretch) | at least 4.5 GHz | 5.2 GHz | ss_hot | 7.8 GHz | met |
| greatest S22 (project row) | at most -8 dB | | | -25.5 dB | met |
| power-down supply current (project row) | at most 10 uA | 148 nA | ff_hot | 1.6 nA | met |
| input DC from vgb (project rows) | at most 1 mV | below 1e-10 mV | | | met |
| the model's own range step (project row) | 6 to 10 dB | 7.34 dB | ff_cold | 7.90 dB | met |
| vgb, high and low range (project rows) | 0.6 to 1.0 V | 0.89 and 0.69 V | ss_cold and ff_hot | 0.85 and 0.74 V | met |
| the gate bias's share of the noise figure, 16 MHz to 3 GHz (project row) | at most 0.4 dB | 12.0 dB | tt | 12.0 dB | missed, open |
| S21 at 1 GHz, driving stage 30 mV below and above vgb (project rows) | at least 7 dB | 8.41 and 9.43 dB | ff_hot | 9.68 and 11.09 dB | met |
| range step, driving stage 30 mV below vgb (project row) | 6 to 10 dB | 9.51 dB | ss_cold | 9.05 dB | met |
| range step, driving stage 30 mV above vgb (project row) | 6 to 10 dB | 5.84 dB | ff_hot | 6.45 dB | missed, open |
| supply and input current, last 10 us of a 50 us power-down (project rows) | at most 10 uA and 1 uA | 29 nA and 0.15 nA | ff_hot | 0.67 nA and 0.02 nA | met |
| settling after en rises from a 50 us power-down (project row) | at most 2 us | 9.36 us | ff_cold | 7.61 us | missed, open |
| settling after range falls and rises (project rows) | at most 2 us | 1.17 and 0.56 us | ff_hot | 0.95 and 0.53 us | met |
| the cells' current over the replica's, 20-seed mismatch (da_core row) | within 5 % of 25.365 | 23.17 to 27.02 | tt | | missed, open |
| the gates from the replica's gate less the designed shift, high and low range (da_core rows) | within 3 mV | 11.8 and 8.9 mV | ss_cold | 8.2 and 6.6 mV | missed, open |

"Missed, open" rows stand in `signoff/pending` with today's figure, so both configurations end SIGNOFF OPEN. Each waits for the gate bias's second design. The stretch noise figure is missed at typical, and stretch rows gate nothing. `build/signoff/distamp/spec/table.md` holds the whole table after a run. `signoff run signoff/da_core.toml` holds the drawn core to zero DRC errors (KLayout's deck and Magic), an LVS match, the cells' DC current over the reference in both ranges, and the replica rows above.

The noise figure is flat above about 1 GHz and climbs below, where the gate-bias loop copies the replica branch's noise onto vgb and vcas. It is above 6.5 dB below 248 MHz at tt and below 517 MHz at ff_hot, and reaches 13.5 dB at 100 MHz and 22.0 dB at 16 MHz at tt. With vgb and vcas each held by an external 1 uF, the same bench reads 6.83 dB at 100 MHz and 10.1 dB at 16 MHz at tt (7.66 and 10.7 dB at ff_hot). That remainder is the cells' own flicker noise, which no gate bias moves. The gate bias's share, the difference, is 9.9 to 12.0 dB at its worst point over the corners.

Two more things depend on the gate bias today. A driving stage 30 mV above vgb moves the gates by about 15 mV, because the loop senses vgb and not the gates, and the range step falls to 5.84 dB at ff_hot. With en low vgb floats, so a driving stage that follows it walks it to vdd during a long power-down, and after en rises the 400 uA vgb sink takes 6 to 9.4 us to pull it back against the stage.

The crossings that the locked corners leave out were run once outside CI, on the extracted core, with sp_high, noise, eye and bias_loop at each of four more corners: ss with low poly at 85 C and 1.7 V, ss with low poly at -40 C and 1.9 V, ff with high poly at -40 C and 1.9 V, and ff with high poly at 85 C and 1.7 V (`signoff sim` with a scratch configuration that adds these corners to `signoff/distamp.toml`, on the working tree of commit 778aab7). Every row measured there holds. The tightest is the noise figure of slow transistors with low poly at 85 C, 6.42 dB against 6.5 dB, 0.1 dB above ff_hot, so the low-poly corners bind the noise figure whatever the transistors. The others are a least S21 of 8.57 dB, a ripple of 1.28 dB (ff with high poly, hot), an eye ratio of 0.864, a trough of 0.526 V and a phase margin of 63.7 degrees at worst.

One extracted eye run at tt takes 149 s on one thread (`make sim BENCH=eye CORNER=tt`).

With the driving-stage model on the eye bench, the output trough is 0.497 V at ss_hot and 0.552 V at ss_cold, and vgb wanders 30.5 to 37.0 mV, against budgets of 0.50 V and 30 mV. |Z(vgb)| reaches 6 to 15 ohm against 5 ohm. `doc/failures.md` gives these beside the earlier figures.

## Layout

![The drawn core](doc/da_core.png)

`layout/da_core.py` draws the core with klayout.db into `build/gds/da_core.gds` (`make gds`), and `make layout-png` renders this picture from it. The large block is the 415 pF vgb decoupling in 310 MOS units of 20 x 8 um, so that the extracted netlist stays small. The gain array above it holds the four cells and the replica in one row of fingers, common-centroid about the replica with dummies at both ends. The bias generator and range switch sit to its left, the gate termination to the right of the array and the reverse drain termination above it. The line taps (g1 to g4, gt, d1 to d4, dt) are met5 pads where the lines land. The ports iref, en, range and vgbs are labelled on met3 at the bias generator's edge, between it and the array, vdd on met4 and vss on met2. The core measures about 371 x 322 um.

## Use

You need `signoff`, ngspice 45, Icarus Verilog, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT` and Python 3 with venv. This sets up the Python packages, draws the core and runs the main job, the S-parameters and the PRBS eye at typical on the extracted core. CI runs it on a clean clone before the tests:

    make main

This runs the tests, then `signoff run` on every configuration in `signoff/`:

    make test

`make test` draws the core before it runs signoff. `signoff` is the sign-off tool that the project needs, and it judges every row. Only a run whose last line reads SIGNOFF PASS is signed off. `signoff/pending` lists what is still open, and CI prints it. To run one bench at one corner while designing, use `make sim BENCH=noise CORNER=ss_hot`.

After a whole run of `signoff run signoff/distamp.toml`, `make datasheet` draws the plots and fills `doc/datasheet.md` from that run, and `make touchstone` writes its S-parameters per corner and range as Touchstone files under `build/touchstone/`. `make model-eye` runs the model's 10,000-bit PRBS7 eye at every corner, with parameters from each corner's block simulations, and records it in `doc/model-eye.md` (about ten minutes, so it is not part of CI).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: gain_cell, gain_array, line_section, gate_line, drain_line, terminations, bias_gen, range_switch, da_core, distamp |
| `layout/` | the klayout.db scripts that draw da_core: primitives, gain array, bias generator, decoupling and terminations, and the top |
| `benches/` | ngspice testbenches, the shared harness and the PRBS source that `tools/prbs.py` generates |
| `model/` | the real-number SystemVerilog model and its two testbenches |
| `tools/` | the S-parameter, eye and composition measurements (numpy and scikit-rf), the model's parameters and runs, the datasheet's tables and plots, the layout picture, and their tests |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | planted faults and the test inputs that the project writes |
| `doc/` | the datasheet and its template, the model's eye record, the design review, the design failures, and the plots |
