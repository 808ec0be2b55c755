# distamp

distamp is a four-stage CMOS distributed amplifier for SKY130. It is the post-amplifier behind the TIA of an optical-link receiver and gives flat gain from 0.1 to 3 GHz into the next on-chip stage, with a gain-range pin and a power-down pin, from a 1.7 to 1.9 V supply over -40 to 85 C.

Four cascode nfet_01v8 cells hang between a 50 ohm gate line and a 100 ohm drain line. Each drain-line section has twice the inductance of a gate-line section, and each cell loads the gate line with about twice the capacitance that it puts on the drain line, so both lines have the same delay and neither needs a padding capacitor. The gate line ends in 50 ohm of res_generic_po returned to the gate bias vgb. The drain line's reverse end has 100 ohm of res_generic_po to vdd and its forward end drives the next stage, whose 100 ohm also returns to vdd, so the two terminations carry the cells' current. A bias generator sets vgb from a replica cell through a loop, and the range pin switches mirror legs into the replica.

```
            Lg/2      Lg        Lg        Lg       Lg/2
  in ──────[==]───┬──[==]───┬──[==]───┬──[==]───┬──[==]── gt ──[50 Ω]── vgb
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

## Results at typical

Typical is tt, 1.8 V, 27 C, high range unless noted, on the schematic with estimated wire loads (the core is not drawn yet). Every figure below comes from `.ci/run` (which runs `signoff run signoff/distamp.toml`) on a clean clone at commit 4278e08.

| Figure | Limit | tt |
|---|---|---|
| S21 at 1 GHz | at least 7 dB | 9.75 dB |
| least S21, 0.1 to 3 GHz | at least 7 dB | 9.31 dB |
| S21 ripple, 0.1 to 3 GHz | at most 1.5 dB | 0.61 dB |
| greatest S11, high range | at most -8 dB | -23.9 dB |
| greatest S11, low range | at most -8 dB | -21.3 dB |
| greatest S22 (project row) | at most -8 dB | -26.5 dB |
| least Rollett K, high and low range | above 1 | 24.8 and 111 |
| least B1, high and low range | above 0 | 0.996 and 0.997 |
| range step at 1 GHz | 6 to 10 dB | 7.48 dB |
| noise figure at 1 GHz | at most 6.5 dB (stretch 5 dB) | 5.77 dB |
| eye ratio, 2 Gb/s PRBS7 | at least 0.7 | 0.93 |
| supply power | at most 28 mW | 19.9 mW |
| gate-bias loop phase margin, high and low range | at least 45 degrees | 68 and 66 degrees |
| start-up from en | at most 2 us | 0.18 us |
| composed against whole-circuit S21 | at most 0.3 dB | 1e-5 dB |
| 3 dB bandwidth (stretch) | at least 4.5 GHz | 13.2 GHz |
| power-down supply current (project row) | at most 10 uA | 1.4 nA |

The same run holds every row but model_err_db (no model yet) at ss_hot, ss_cold and ff_cold too, and the range step over the 20-seed mismatch run, all on the schematic. The stretch noise figure (5 dB at typical) is not met. `build/signoff/distamp/spec/table.md` holds the whole table after a run.

## Use

You need `signoff`, ngspice 45, the SKY130 kit under `$PDK_ROOT` and Python 3 with venv. This sets up the Python packages and runs the main job, the S-parameters and the PRBS eye at typical:

    make main

This runs the tests, then `signoff run` on every configuration in `signoff/`:

    make test

`signoff` is the sign-off tool that the project needs, and it judges every row. Only a run whose last line reads SIGNOFF PASS is signed off. Until the layout and the model exist, the run ends SIGNOFF OPEN, and `signoff/pending` lists what is still open. To run one bench at one corner while designing, use `make sim BENCH=noise CORNER=ss_hot`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: gain_cell, gain_array, line_section, gate_line, drain_line, terminations, bias_gen, range_switch, core_wires, da_core, distamp |
| `benches/` | ngspice testbenches, the shared harness and the PRBS source that `tools/prbs.py` generates |
| `tools/` | the S-parameter, eye and composition measurements (numpy and scikit-rf) and their tests |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | planted faults and the test inputs that the project writes |
| `doc/` | the design review and the design failures |
