# distamp datasheet

distamp is a four-stage CMOS distributed amplifier for SKY130. It sits behind the TIA of an optical-link receiver and gives at least 7 dB of flat gain from 0.1 to 3 GHz from a 50 ohm input into the next on-chip stage, which is 100 ohm returned to vdd. A range pin lowers the gain by about 8 dB, and an enable pin powers the amplifier down. It runs from 1.7 to 1.9 V over -40 to 85 C.

Four cascode nfet_01v8 cells hang between a 50 ohm gate line and a 100 ohm drain line, both drawn as met5 spirals over a poly ground shield outside the drawn core. The gate line ends in 64 ohm of poly returned to the gate bias vgb, and the drain line's reverse end has 75 ohm of poly to vdd. A bias generator mirrors the 100 uA reference into a replica cell, senses the gate line's own DC level at gt, and drives vgb through a slow loop until the gates sit a set shift below the replica's gate. The driving stage follows vcm, a held copy of that level. The amplifier inverts, so a rising input lowers the output.

{{origin}}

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
| in | input | RF input, 50 ohm, DC-coupled. The driving stage holds its output common mode at vcm. |
| out | output | RF output into the next stage (100 ohm to vdd), DC-coupled |
| vgb | output | the gate termination's return, for measurement only; connect nothing that loads it |
| vcm | output | reference for the driving stage's common mode, 10 kohm source, held while en is low |
| iref | input | 100 uA reference current, sourced into the pin from vdd |
| range | input | CMOS level, 1 selects the high range and 0 the low range |
| en | input | CMOS level, 1 turns the amplifier on and 0 powers it down |
| vdd, vss | supply | supply, and ground and substrate |

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Reference current iref | 100 uA into the pin |
| Source | 50 ohm, its common-mode loop holding its DC level at vcm |
| Load | 100 ohm to vdd with the next stage's input gate |
| Signal | 200 mV peak-to-peak into a matched 50 ohm at 2 Gb/s |

The corners below are the specification's: tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -40 C), ff_cold (1.9 V, -40 C) and ff_hot (1.7 V, 85 C). Slow corners carry high poly resistance and capacitance, and fast ones low.

## Electrical characteristics

The rows of the specification follow, with the worst figure over the five corners and the corner where it falls. The source column says what was simulated. "Extracted" means the drawn core from its layout (Magic, capacitance only) between the lines of record, and "model" means the real-number model, whose parameters come from block simulations on the same extracted core. Stretch rows are targets and gate nothing.

The lines of record are the specification's lumped sections at Q = 8, each kind with the inductance, oxide capacitance and substrate resistance of its own drawn, field-solved section. The solved lines are the fitted solves themselves, with their real loss (Q of 1.2 to 5.7 at 3 GHz over the kinds and corners), the core's gate stubs, and the coupling of neighbours where |k| reaches 0.01 (the solves give -0.005 on the gate line and -0.003 on the drain line, so none). Their inductance is the project's own field solve of the drawn sections (Palace), not a sign-off extraction: the core's extraction is capacitance only and the lines are not extracted.

{{rows}}

{{solved_rows}}

The project adds these rows of its own.

{{project_rows}}

## Curves

S-parameters at the five corners, high range solid and low range dashed. The specification's band is shaded.

![S21, S11 and S22](plots/sparams.png)

The noise figure is flat from about 1 GHz to 3 GHz and climbs below, because the cells' own flicker noise rises as 1/f and no gate bias moves it. The dashed curves hold vgb and vcas each with an external 1 uF, so they show that floor. The bias's share is the solid curve minus the dashed one, and a project row holds it to 0.4 dB from 16 MHz to 3 GHz at every corner. The gate termination's return is held in the band by its 710 pF bank alone, the bias loop crosses over near 0.5 MHz and its driver's sink is filtered, and vcas has a 70 pF filter that puts the cascode bias's noise corner below 1.5 MHz. A 2 Gb/s PRBS7 has spectral lines from 16 MHz, so the floor below about 130 MHz at typical reaches the eye.

{{noise}}

![Noise figure](plots/noise.png)

The gate bias's loop, its return's impedance and vgb's wander in the eye:

{{bias}}

The eye of a 2 Gb/s PRBS7 at 200 mV peak-to-peak incident, on transistors, into the next stage's load, at typical and at the corner with the least eye ratio.

![Eye at typical](plots/eye_tt.png)

![Eye at the worst corner](plots/eye_worst.png)

The range step over the 20-run fixed-seed mismatch at typical.

![Range step over mismatch](plots/range_step.png)

## Driving stage

The input is DC-coupled, and the driving stage must hold its output common mode at vcm, a pin that carries a filtered copy of the level at which the bias loop holds the gates. The stage's sense input must draw no DC current, because vcm comes through 10 kohm. vcm steps down when the range pin falls, and it stays between 0.6 and 1.0 V in both ranges at every corner (project rows vcm_high_v and vcm_low_v), which is the window that the driving stage's output common mode must reach.

{{vgb}}

The bias loop senses the gate line's DC level through its own pin, gts, which you must join to gt, and moves vgb until the gates sit where the replica asks. A driving stage whose level sits an offset away from vcm therefore moves vgb, not the gates, and the vgb driver carries the offset's DC through the source's 50 ohm: 0.2 mA for 10 mV, and it is rated for 0.6 mA (30 mV) either way. The benches model the driving stage as a 50 ohm output whose common-mode loop follows vcm with a 1 MHz bandwidth and an offset of its own (10 mV unless stated). Project rows hold S21 at 1 GHz to at least 7 dB and the range step to 6 to 10 dB at both ends of a +-30 mV window (the table below). The eye, supply power, interface and mode-change figures come from this driving-stage model. The S-parameter, noise, range-step, start-up and first power-down figures hold the source exactly at vcm, because they define the amplifier's own figures against a plain 50 ohm source.

{{offset}}

## Power-down and start-up

With en low, every current in the core stops, vcas is pulled to vss and vgb is left high-impedance. The vgb driver's two outputs open at their sources, and the integrator, the sink's filter, the vcas filter and vcm keep their charge, so the loop restarts where it stopped. The reference current still flows into its diode, because iref must never float. The currents below are measured with the driving stage on the held vcm, the reference excluded.

{{power}}

The reference current sets every bias: the cells' current, the vgb driver's idle current and the cascode bias are all mirrored from it, and the range pin switches mirror legs into the replica. The reference must be present before en rises. The start-up time is counted from en rising with the reference present, after 1 us of power-down in which the filters keep their charge. A first enable after power-up starts with the filters empty, settles more slowly and fails the 2 us limit.

While en is low, vcm is held on its 4.8 pF by a switch that opens with en, so the driving stage can keep following it and no current flows into the input. vgb is high-impedance then and settles at the stage's level through the termination, so the cells draw no surge when en rises. The hold droops with the switch's leakage, which the 50 us power-down below includes. The figures come from the driving-stage model: en low for 50 us and then high, and range high, low and high again for at least 10 us each. Settling is counted until the supply current and the output's DC level stay within 2 % of their values at the operating point of the new state. The power-down currents are averaged over its last 10 us.

{{modes}}

## Model

`model/distamp.sv` is a real-number SystemVerilog model of the whole amplifier, for system simulation. Its comment block gives the equations. The gain is the divider form from the cells' summed gm and output conductance, both terminations, Z(vgb) and the lines' loss, times a standing-wave term for each range, followed by two poles, with the input-referred noise added as seeded Gaussian samples of a white density (the mean power from 0.1 to 3 GHz) and a soft limit on the output levels that the cells reach. The model bench (`benches/model.py`) takes each parameter from block simulations at the same corner: the core's port admittances and the vgb node's impedance over frequency at the whole amplifier's operating point, the line sections' loss, a `.noise` run, and a DC sweep of the cells into the load. The poles are fitted from 2 to 20 GHz to the blocks' own response, never at 1 GHz. The standing-wave term is what the divider form leaves out at 1 GHz where the terminations sit off the lines' impedance: the gain that composing the core's ten ports with the line sections gives at 1 GHz, over the divider form with its poles. With it the model's S21 at 1 GHz follows the composed blocks, so the model row checks the block simulations, their composition and the SystemVerilog model against the whole circuit; without it the divider form read up to 0.72 dB low (ff_cold, `make signoff` at commit 45fd6cd).

{{model}}

The model's 10,000-bit PRBS7 eye at every corner is recorded in [the model's eye record](model-eye.md), made by `make model-eye`. The model's eye closes only through its soft limit, because it leaves out the lines' ripple and delay. Its tanh limit also compresses the trough more than the cells do, so its eye ratio reads lowest where the swing is largest (ss_cold), while the transistors' eye reads lowest at ff_hot. The transistor eye above is the one that the specification's row judges.

## S-parameter files

`make touchstone` writes the whole amplifier's S-parameters from a sign-off run, one Touchstone 2.0 file per corner and range, under `build/touchstone/` (`distamp_<corner>_<range>.s2p`, 10 MHz to 20 GHz, 50 ohm at the input and 100 ohm at the output). They are not kept in the repository.

## Bring-up

Apply vdd first, then the 100 uA reference into iref, then set range and raise en. The first enable settles more slowly than a restart (Power-down and start-up). The bias generator starts from the reference, so en must not rise before iref flows. With en low the core draws only leakage (below), and range can change at any time.

{{bringup}}

## The lines

Each line is a half section, three full ones and the terminated end, and each kind of section is drawn as a met5 spiral over a slotted poly ground shield tied to a substrate tap bar, with a met4 underpass from its inner end. The shield makes each section's shunt a nearly lossless capacitance, so the substrate adds little loss or noise. The gate sections are 8 um tracks, as wide as the gate line's capacitance allows, for the gate line's Q and with it the noise figure; the drain sections are 3 um tracks, narrow for capacitance. The terminated ends carry about 500 pH more than a half section, which lifts the gain near 3 GHz. Every section sits between two taps at the cells' pitch of 180 um.

![The six kinds of drawn section](sections.png)

{{lines}}

## The drawn core

The core, da_core, is a strip that sits between the two lines. The gate taps g1 to g4 lie along its bottom edge and the drain taps d1 to d4 along its top edge at the sections' pitch, each cell beside its own taps. gt is at the gate line's far end on the bottom edge and dt at the drain line's near end on the top edge. The line sections are drawn as cells of their own (The lines, above), not yet joined to the core in one layout, and the picture outlines their footprint beside it. The bias generator sits over the gate termination, its three filter capacitors sit between the cells, and the vgb bank of about 710 pF fills the strip after it. Each cell has its own four replica fingers, its own vcas decoupling and its own two vss pins.

![The drawn core and the lines' footprint](da_core.png)

{{strip}}

Every pin is on the core's boundary. The ten taps are met5 pads of 8 x 8 um, and the drain pads and dt stack down to met3 through 25 via4 cuts. Positions are measured from the core's lower-left corner along the edge that the pin sits on. `make lef` writes the core's abstract under `build/lef/`. The DC currents are those at the top of the core-current window, which the layout's path table holds every path to with 25 % margin by the kit's technology LEF (sky130_fd_sc_hd, DCCURRENTDENSITY AVERAGE at Tj = 90 C). Join gts to gt, bring vcm out to the driving stage's common-mode sense, and land every vdd and vss pin on the chip's supply and ground, because each cell's source current returns through its own two vss pins.

{{pins}}

{{antenna}}

Wire resistance and inductance are not extracted (capacitance only). `make gds` prints each DC path's resistance from the LEF's sheet resistance and each long route's partial inductance, and the README gives the cells' source return.
