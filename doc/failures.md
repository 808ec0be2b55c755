# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures in the entries come from `signoff sim signoff/distamp.toml BENCH --corner tt` runs on the working tree before the first commit, unless an entry names a commit.

## Noise figure of 6.4 dB at typical

The first bias generator drove vgb from a high-gain replica node, and a 2.9 ohm series resistor on the vgb decoupling set a zero for phase margin. `noise --corner tt` gave 6.43 dB. The per-device listing of `.noise` showed the replica, its mirrors and the series resistor together adding about a fifth of the output noise at 1 GHz. Because the resistor flattens the loop gain above 250 MHz, the replica's noise reaches vgb and is amplified by all four cells.

Fix: a 0.5 pF MIM on the error stage's PMOS gate filters the path above the loop, and an 80 kohm poly load from the replica node to a matched diode (mnxd) sets the replica node's impedance. The diode sits at the error transistor's gate voltage, so the load carries no DC current and costs no accuracy. The noise figure fell to 5.84 dB, and to 5.77 dB with the wider replica below.

## Low-range phase margin of 40 degrees

With the 0.5 pF filter in place and no load on the replica node, the low range (a quarter of the replica current) had a replica-node pole near the loop's unity-gain frequency, and `bias_loop` gave 40 degrees. The load to the matched diode fixes that node's impedance in both ranges, giving 65 degrees at typical in the low range.

## Range step spread of 0.62 dB over mismatch

A one-finger replica at 100 uA gave a step spread (sigma) of 0.62 dB over the 20 seeds, with one seed at 6.25 dB. The replica's threshold mismatch moves vgb, and the low range's cells sit nearer weak inversion, so the same offset moves the two ranges by different amounts. A four-finger replica at 400 uA with 100 uA range units brings the spread to 0.29 dB (6.81 to 7.93 dB).

## Port DC not converging in the low range

The benches set the source's DC to v(vgb) and repeated the operating point twice. Started from 0.9 V, the low range's vgb (0.78 V) was not reached, because the vgb sink (400 uA) saturates while the port pushes current through 100 ohm, and each step only moves by 40 mV. The cells then ran at 1.2 mA instead of 0.6 mA and the range step read 3 dB. The benches now repeat the step eight times, and range_step prints in_offset_mv for each range (below 1 uV at every corner).

## Eye bench operating point at the first bit

The eye bench's first operating point saw the pattern's first level (+200 mV open circuit), so the vgb loop could not sink the current and vgb settled at 2.3 V. The pattern source now starts at 0 V and reaches the first level in half an edge, and the bias is set with the pattern's value at time zero taken out.

## Eye measured as non-inverting

The first eye measurement assumed a non-inverting amplifier, and the common-source cells invert. It read a closed eye (-0.44). The eye measurement now takes the polarity from the bench (`--inverting`).

## Ten-port .sp too slow for the compose bench

The core's ten-port `.sp` sweep took 11 minutes for 59 points. The compose bench now drives each core port in turn with an `.ac` sweep and turns the admittance columns into S, which takes about 3 s. The composed S21 agrees with the whole-circuit S21 within 1e-5 dB.

## Noise figure reference

A resistor instance temperature of 16.85 C in ngspice 45 gave the noise of 317 K, not 290 K. The noise bench therefore uses a noiseless 50 ohm source and computes F = 1 + added noise / (4 k 290 K 50 ohm).

## Budgets missed by the first cut

These come from `.ci/run` on a clean clone at commit 4278e08 (its `signoff run signoff/distamp.toml`) and the bench logs that the run leaves under `build/signoff/distamp/spec`.

| Quantity | Budget | First cut | Reason |
|---|---|---|---|
| NF at 1 GHz, tt | 5.0 dB | 5.77 dB | The cells' channel noise (with flicker noise still visible at 1 GHz in the kit's model) costs about 1.7 times the source noise, against 1.2 in the plan's formula. |
| vgb wander in the eye bench | 20 mV | 24 to 25 mV | Set by Z(vgb) from 15 to 150 MHz. Raising the decoupling to 580 pF gave 20.8 mV and doubling the sink current gave 21.9 mV, so neither was kept for the area and current. A class-AB sink is the next step. |
| Z(vgb), low range, 10 MHz to 3 GHz | 5 ohm | 7 to 15 ohm | The replica runs at a quarter of its high-range current, so the loop gain is lower. The high range holds 3.9 to 5.2 ohm. |
| Z(vcas), 10 MHz to 20 GHz | 20 ohm | 1.5 kohm at 10 MHz, every corner | vcas comes from a diode and 10 pF of MOS decoupling. An active buffer is needed to meet the budget at low frequency. K stays above 18 at every corner. |
| bias-loop phase margin | 60 degrees | 50.6 degrees at ss_cold, low range | The specification's limit (45 degrees) is met. |
| range step spread over mismatch | 0.2 dB | 0.29 dB | See above. |

# Five corners

The entries below were met while the design was closed at the fifth corner, ff_hot (ff, 1.7 V, 85 C, low poly). Their figures come from `signoff sim signoff/distamp.toml BENCH --corner CORNER` on the schematic, run on the working tree that commit 739a9bb started, before the commit that carries each change.

## Noise figure of 6.83 dB at ff_hot

The first cut gave 6.83 dB at ff_hot against the specification's 6.5 dB, while the four other corners passed. The `.noise` contributions at 1 GHz, in units of the source's noise, were 2.31 from the cells' M1 (0.30 of it flicker), 1.18 from the gate termination, 0.17 from the reverse drain termination and 0.07 from the vgb decoupling's series resistor. The low poly at ff_hot makes the gate termination 48 ohm, which raises both its own noise (Rs/Rt) and the cells' input-referred noise ((Rs + Rt)/Rt squared). The cells' headroom at ss_hot limits every lever that adds gain there, because the eye's trough must stay at or above 0.50 V. Four attempts were made, and the fourth is kept.

| Attempt | NF at ff_hot | NF at ss_hot | Trough at ss_hot | Ripple at ss_hot | Kept |
|---|---|---|---|---|---|
| 1. gate termination 55 ohm at typical (l 4.091 to 4.5 um), 50 ohm or more at ff_hot | 6.54 dB | 5.72 dB | 0.502 V | 1.11 dB | yes |
| 2. attempt 1 without the vgb decoupling's 2.9 ohm series resistor | 6.69 dB | | | | no: phase margin 22 degrees at ss_cold |
| 3. attempt 1 with M1 of 28 fingers at 2.4 mA, then at 2.2 and 2.0 mA, then vcas 80 mV lower | 6.30, 6.39, 6.69, 6.42 dB | | 0.454, 0.495, 0.589, 0.532 V | 1.27 dB | 28 fingers and the lower vcas kept |
| 4. attempt 3 with a replica gate shift of 50 mV from 100 uA through 500 ohm of poly | 6.36 dB | 5.69 dB | 0.527 V | 1.31 dB | yes |

With a current fixed by the reference, the noise figure at ff_hot and the trough at ss_hot trade along one line (about 6.4 dB at a 0.50 V trough), because gm moves little between the two hot corners while the poly moves by 21 %. The replica gate shift breaks that line. The replica's gate sits one I·R drop of poly above vgb, so the cells' current falls where the poly is high and rises where it is low (2.1 mA at ss_hot, 2.3 mA at typical, 2.6 mA at ff_hot). A stronger shift (750 ohm with a two-finger replica) gave 6.15 dB at ff_hot but a trough of 0.42 V, 24.8 mW at typical and a range-step spread of 0.52 dB, so it was dropped. A shift current that follows the range in full gave a 6.0 dB step, and a fixed one 9.9 dB, so half of it follows the range (7.9 dB).

The best figure is 6.36 dB at ff_hot on the schematic and 6.32 dB on the extracted core (`.ci/run` at commit 778aab7), which meets the specification's 6.5 dB and misses the 6.2 dB aim by 0.12 dB. A bias that follows 1/R of the poly in full (a constant-gm reference against the same poly) is the lever left, at the cost of a departure from the mirrored reference and a start-up circuit.

## Replica finger width in another model bin

A replica of four 5.09 um fingers, sized to set 2.2 mA in cells of 4 um fingers, gave 6.42 dB at ff_hot where four-micron fingers at the same ratio gave 6.49 dB. The kit's nfet_01v8 is binned by finger width, so the replica and the cells followed different models and their ratio moved with the corner. The replica now uses the cells' 4 um finger.

## Port DC set by repeated operating points

The benches set the source's DC to v(vgb) by repeating `op` and `alter`. At ff_hot in the low range, the two steps of bias_loop left the replica node at 0.18 V, so the loop's phase margin was not measured. Every bench now drives the input from a source whose common mode follows v(vgb) through a 1 s low-pass (a voltage-controlled source outside the IP, as the driving stage's common-mode loop would act), so the port sits at v(vgb) by construction in every analysis. range_step and bias_loop print the offset, which project rows hold to 1 mV. bias_loop now measures 73 and 88 degrees at ff_hot.

# The drawn core

Figures in the entries below come from `signoff sim signoff/distamp.toml BENCH --corner CORNER` on the extracted core (Magic, capacitance only), run on the working tree between commits a6cd941 and 36c5e95.

## Bias-loop phase margin of 40 degrees on the extracted core

On the first extraction the gate-bias loop gave 39.9 degrees at tt and 36.4 degrees at ss_cold in the low range, against 55 and 50 degrees on the schematic. Removing the extracted capacitance net by net showed the replica's drain (rep) as the cause: its 62 fF of wiring, mostly the bias generator's track beside irep and vcas and the interleaved PMOS mirror, put the node's pole near the loop's crossover. Shortening the route from the bias generator to the array moved it by only 0.5 degrees. The replica node's load to the matched diode went from 80 kohm to 24 kohm (xrl of 220.5 um), which gives 58 to 70 degrees at every corner. The cost is loop gain, so |Z(vgb)| rose (below).

## vgb impedance and wander on the extracted core

These budgets were already missed by the first cut, and the drawn core misses them by more. The lower loop gain of the fix above and the wiring of the vgb path (a met4 run of about 100 um from the bias generator and the bank to the gate termination) both add to Z(vgb). The eye still passes at every corner (0.854 at worst).

| Quantity | Budget | First cut, schematic | Drawn core, extracted |
|---|---|---|---|
| vgb wander in the eye bench | 20 mV | 24 to 27 mV | 25.9 (ss_cold) to 33.4 mV (ff_hot) |
| \|Z(vgb)\|, 10 MHz to 3 GHz, both ranges | 5 ohm | 3.9 to 15 ohm | 6.3 (ss_cold) to 14.5 ohm (ff_hot) |
| eye trough at ss_hot and ss_cold | 0.50 V | 0.52 and 0.57 V | 0.536 and 0.599 V |

A class-AB vgb sink, which would restore the loop's gain at the termination's return current, is the next step.

# The model and the datasheet

## Noise figure of 14 dB at 100 MHz

The noise bench's new sweep from 0.1 to 3 GHz, written for the datasheet, shows the noise figure rising below about 300 MHz: 13.5 dB at 100 MHz at tt on the extracted core, 11.4 dB at ff_hot, against 5.4 and 6.3 dB at 1 GHz, where the specification's row sits (`signoff run signoff/distamp.toml` at commit 103cda6, the datasheet's run). Experiments on the schematic at tt, each adding one ideal 1 uF capacitor to ground in a copy of the noise deck (`signoff sim signoff/distamp.toml noise --corner tt --schematic`, then ngspice on the edited deck, on the working tree between commits d7225fc and debb7ce, whose circuits are those of 103cda6), gave these figures at 100 MHz against 14.2 dB without:

| Node held by 1 uF | NF at 100 MHz |
|---|---|
| vgb | 6.9 dB |
| rep (replica drain, error transistor gate) | 6.7 dB |
| ex (the vgb driver's mirror gate) | 6.7 dB |
| rg (replica gate) | 15.7 dB |
| irep | 12.0 dB |
| nbias | 12.8 dB |
| pb | 14.8 dB |

So the noise enters between the replica's drain and vgb. Within the gate-bias loop's bandwidth the loop copies the replica branch's channel noise onto vgb, and the gate termination passes about half of it to the gates. Above the loop's crossover the 415 pF bank shunts vgb, which is why 1 GHz is clean. The fix needs either a slow bias loop with a separate low-impedance driver for the termination's return current (the class-AB sink named above) or a replica of much larger gm. Neither was attempted with the model and the datasheet, and the datasheet shows the curve.

# A real driving stage and the whole band

The benches of this part ask what a user of the IP would meet: the noise figure from 16 MHz, a driving stage whose common-mode loop has a 1 MHz bandwidth and a 10 mV offset, a 50 us power-down, range changes, and the replica's own accuracy. Figures come from `make signoff` at commit 04125d8 on the extracted core. Every row that today's circuit misses is open in `signoff/pending` and waits for the gate bias's second design. No fix was attempted in this part.

## The gate bias's share of the noise figure

The noise figure as built minus the same with vgb and vcas each held by an external 1 uF is 9.9 dB (ss_cold) to 12.0 dB (tt) at its worst point, at 16 to 25 MHz, against 0.4 dB. `.noise` contributions at tt and ff_hot (scratch copies of the noise bench on the circuits of commit 47e9a73, devices mapped to nets through the extracted netlist) put 95 % of the output noise at 16 MHz and 66 to 84 % at 100 MHz in the bias generator and range switch. The largest parts are the replica's M1 (xm1r, mostly flicker at 16 MHz, 22 to 31 %), the reference diode (xmref, 23 to 30 %), the en pass switch from iref to nbias (xpassn, 20 %), the high-range leg (xmb1, 7 %) and the shift resistor (xrb, 3 to 10 %). The loop copies this onto vgb within its bandwidth, and the gate termination passes about half of it to the gates. With vgb alone held, the cascode bias chain (xmnb, then pb and xmpc into vcas, with xmref and xpassn) still makes 32 % of the output noise at 16 MHz at tt and 55 % at ff_hot, because vcas is a diode with 10 pF and about 1.5 kohm at low frequency.

## Range step with the driving stage 30 mV above vgb

The range step is 5.84 dB at ff_hot with the stage 30 mV above vgb, against 6 dB. The loop regulates vgb, while the gates sit on the divider between the input's level and vgb, so 30 mV at the input puts about 15 mV on the gates. That adds current in both ranges, and the low range gains more because its cells sit nearer weak inversion. At -30 mV the step is 9.51 dB at ss_cold, inside the window.

## Settling after a 50 us power-down

The supply current and v(out) settle 6.1 us (ss_hot) to 9.4 us (ff_cold) after en rises, against 2 us. With en low vgb floats, and the stage, which follows vgb 10 mV above it, walks vgb up at about 51 mV/us to vdd. When en rises the gates are at vdd, so the cells draw 26 to 37 mA and v(out) falls to 0.2 to 0.4 V. The 400 uA vgb sink then pulls vgb down at only 120 to 145 mV/us, because the stage lags vgb by its 160 ns pole and pushes about 280 uA back through the 105 ohm of source, gate line and termination. Range changes settle within 1.17 us, because vgb moves only 0.11 to 0.13 V between ranges. These were read from waveforms of scratch copies of the two benches on the circuits of commit 5ce1443.

## The replica's matching and the loop's accuracy

Over the 20 mismatch samples, the four cells' current over the replica's ranges from 23.17 to 27.02 against a nominal of 25.365 (sigma 4.2 %), and four samples fall outside 5 %. The replica is three 4 um fingers against the cells' 112, so its own threshold mismatch and that of the mirrors that feed it set the spread.

The gates sit 7.0 (ff_cold) to 11.8 mV (ss_cold) above the replica's gate less the designed shift in the high range and 5.8 to 8.9 mV in the low range, against 3 mV. Two parts were measured. The stage's 10 mV offset puts the gates 4.7 to 5.7 mV above vgb, which the loop does not see. The shift itself falls short by 2.2 to 6.3 mV in the high range (50.1 mV against 53.1 mV at tt, so about 94 uA through the shift resistor instead of 100 uA) and 1.0 to 3.4 mV in the low range. The shortfall's cause was not analysed. A loop that senses the gates would remove the first part but not the second.

## Eye budgets with the driving-stage model

With the stage's 10 mV offset on the eye bench, the output trough is 0.497 V at ss_hot (0.536 V with the ideal source) against the 0.50 V budget, and vgb wanders 30.5 to 37.0 mV against 30 mV. The offset raises the cells' current by about 4 %. The eye ratio still meets the specification at every corner (0.836 at ff_hot).

# The strip

Figures in the entries below come from `signoff sim signoff/distamp.toml sp_high --corner ss_hot` and `signoff run signoff/da_core.toml` on the working tree between commits 303838a and cc04cdf, with `tools/wiring.py` summing each net's extracted capacitance.

## Ripple of 1.53 dB at ss_hot in a strip 200 um tall

The first strip was 200 um tall, so that today's 415 pF bank fitted beside the gate termination in eight rows. The cells sat at the drain edge, and each gate tap reached its cell through a met5 stub of about 146 um. The stub, its pad and its landing added about 10 fF to each gate tap (34 fF of wiring against 17 to 24 fF in the first drawing), and S21's ripple at ss_hot rose from 1.34 dB to 1.53 dB against 1.5 dB. Moving the cells toward the gate edge traded the gate's wiring for the drain's and changed nothing: at a tile top of 150 um the gate fell to 30.7 fF and the drain rose to 35.5 fF for 1.529 dB, and at 110 um 27.1 and 39.2 fF gave 1.546 dB, so a femtofarad on a drain tap costs about 0.011 dB and one on a gate tap about 0.007 dB. The bank now has four rows of 78 units, the strip is 110 um tall, and the gate stub is about 56 um of 2 um met5 with a met5-only pad. Gate taps carry 26.1 fF of wiring, drain taps 33.2 fF, and the ripple at ss_hot is 1.476 dB, with gt and dt landing on met5-only pads through stacks on their own heads. The cost is length: the strip is 2161 um long, because the room for a 750 pF bank in four rows takes about 520 um after today's bank. That room now holds a bank of about 710 pF in two rows of 45 x 8 um units, and the strip is 2164 um long.

## Replica fingers of 3.75 um

Split into four parts, the replica became four single fingers. Four fingers of 3.75 um at 500 uA kept the three-finger replica's current density and the 53 mV shift, and matched the cells' current at tt, but on the extracted strip the cells' current over iref reached 107.9 at ff_cold against the row's 108, up from 101.7 in the first drawing. The kit bins nfet_01v8 by finger width, and 3.75 um and 4 um sit in one bin, yet the width terms still moved the ratio with the corner, as the first cut's 5.09 um replica did. The replica fingers are now 4 um like the cells', with the replica mirror at 10 units against the legs' 8 (500 uA) and a shift resistor of 450 ohm (l = 8.8 um), which gives 92.3 at tt and 78.8 (ss_cold) to 103.2 (ff_hot) over the corners.

## vcas shorted to vss

The first assembly widened each cell's vss straps toward the gate stub over the whole height, across the met4 drops that bring vcas down to its bus. LVS reported the ports vcas and vss shorted. The straps now stay as wide as their landing zones past the buses and widen away from the stub below them.

## Bus drops that missed their landings

In the 110 um strip the bias generator's ports sit above the cells' buses, while the drops had been drawn for ports below them. Each met4 drop stopped 0.1 um short of its landing, and LVS found the cells' cascode gates and the replica gates cut off from the bias generator. The drops now span from the lower to the upper of the two ends.

## LEF abstract with -hide

`lef write -hide` ran for minutes on the strip without writing a byte, while it had taken 2 s on the first drawings of the strip in the same work. The change that made it run on was not found: drawing the gate pads stacked again, or the vss straps as before, did not bring it back, and a 200 um strip drawn later ran on as well. Without -hide Magic writes the abstract in about 15 s with each layer's own obstructions, and signoff's lef check passes on it, so `make lef` writes it that way.

## Bias-loop phase margin on the strip

The gate-bias loop's phase margin fell from 58 degrees (ss_cold) to 50.5 degrees (ss_hot and ss_cold, low range) on the strip. The locked row asks for 45 degrees and is met. The replica now carries 500 uA instead of 385 uA, which raises the loop's gain, and rg and repmid each carry about 140 to 160 fF of wiring along the strip. The node that set the margin before, rep, stays inside the bias generator at 60 fF. The budget of 60 degrees belongs to the second gate bias.

## Eye budgets on the strip

On the strip (`make signoff` at commit 43ac77a) the trough at ss_hot is 0.492 V against the 0.50 V budget and vgb wanders 31.4 (ss_cold) to 37.0 mV (ff_hot) against 30 mV, with the eye ratio at 0.842 (ff_hot). The cells carry about 1 % more current at ss_hot than in the first drawing, because the replica of four single fingers tracks the poly a little less. Both budgets wait for the second gate bias, which holds the cells' current and gives vgb its larger bank.

# The second gate bias

The entries below were met while the second gate bias was designed. Unless an entry names another run, its figures come from `signoff sim` and `signoff run` on the schematic of da_core (a scratch copy of signoff/distamp.toml without the core's layout key, not kept in the project), on the working tree between commits 5301a52 and the commit that lands this design.

## An error amplifier squeezed at ss_cold

The first error amplifier had an nmos pair of 8 x 16 um and pmos loads of 4 x 4 um. At ss_cold in the high range the gates sat 98 mV above their target. The loads' threshold at -40 C and 4 um length is near 1.2 V, so the load node fell to 0.14 V and the pair's drain went into triode, where both halves carried the same current whatever their gates. The loads became 32 um wide at 1 um length, and later 256 um, and the error fell under 1 mV at every corner.

## The vcas filter's switch

The 70 pF vcas filter sits behind a switch that opens in power-down, so that the filter keeps its charge while vcas is pulled down. An nmos switch with its gate at vdd barely conducted with vcas near 1.1 V, so the filter did nothing and the bias's share of the noise stayed at 2.4 dB at ff_hot at 16 MHz. A pmos switch of 80 um brought it to 0.10 dB at ff_hot, but ff_cold read 0.41 dB at 25 MHz against 0.4 dB, because the switch's resistance in series with the filter still passed the cascode chain's noise. The switch is 160 um wide.

## Settling after range changes with a loop that followed vgb

With the driving stage following vgb and the loop's integrator on 48 pF behind 37 kohm, range changes settled in 2.4 to 5.1 us against 2 us, worst at ff_hot. A stage that follows vgb turns vgb into an integrator below its 1 MHz, so the loop with its own integrator is of second type. Its zero at about 90 kHz leaves a slow tail, and the integrator winds up while the driver slews vgb by 130 mV. Three attempts were made with the stage still following vgb:

1. The tail current four times larger and the integrator's capacitor halved, which moves the crossover to 0.8 to 1.7 MHz: 2.6 and 1.6 us at ff_hot, but 44 to 47 degrees of phase margin at ss_hot and ss_cold.
2. The tail current doubled with the integrator at 33 pF and its filter capacitor doubled: 2.7 and 2.1 us, and 44 degrees.
3. The same with a 1.2 mA sink: 2.8 and 2.3 us at ff_hot, and at ss_cold the driver left its range in one range.

The fix was the first of the architecture's two options for the driving stage. The stage now follows a pin of its own, vcm, a held copy of the level at which the loop holds the gates. vgb then sees only the termination and the bank, the loop is of first type with its integrator on 3.6 pF, and a range change moves the input with the target. The driver grew to a 128 um pmos against a 1 mA sink, so that the integrator's node sits near the load's and the loop's static error stays under 1 mV.

## The replica's matching

Four 4 um fingers a cell (64 um at 2 mA) keep the cells' length and current density, and cost 1.5 mA. With the first error amplifier the quotient's sigma was 3.4 %, and the gates' level against its target varied with sigma 3.4 mV. That part came from the error amplifier's pmos loads, whose mismatch enters in proportion to their gm over the pair's, and from the shift resistor. A pair of 64 x 4 um in weak inversion against loads of 256 x 1 um, and a shift resistor 4 um wide, brought the gates' spread to 1.0 mV and the quotient's sigma to about 2 %. Larger shift sinks at 2 um length changed the shift by 36 % and did not narrow the spread.

## The stretch noise figure

The specification's stretch noise figure is 5 dB at 1 GHz at tt. A matched resistive termination sets a floor for a distributed amplifier. At low frequency the gates see half of the source's noise and half of the termination's, so F = 2 before the cells add anything, and the cells' channel noise adds about 0.08 gamma over N gm in siemens (architecture: Operating point and budgets). With N gm near 90 mS at tt and the drain termination's 0.1, F is about 3.0, a floor of about 4.8 dB. The built amplifier reads about 5.4 dB at tt, and its 58 ohm termination (55 ohm and the return's resistance) already takes part of the termination's share. The levers that leave the termination as it is were tried or estimated:

1. Holding vgb and vcas with 1 uF: the noise figure at 1 GHz at tt moves by less than 0.02 dB, so the gate bias costs nothing there.
2. More cell current: the first cut's 3.0 mA a cell took tt power to 24.2 mW and the trough at ss_hot to 0.42 V, for about 0.2 dB.
3. A longer M1 channel at the same gate area leaves the flicker density as it is and loses gm.

None reaches 5 dB without breaking a budget, so nf_typ_db stays a missed stretch row.

## The bias generator's current

The bias generator draws about 3.3 mA at tt against its 3 mA budget (`make signoff` at commit 9591383: the bring-up bench's 12.55 mA from the supply pin and the next stage, less the cells' 9.20 mA that core_current reports). The replica at 2 mA pays for its matching, and the vgb driver's 1 mA sink pays for range changes that settle within 2 us: at 0.7 mA the low-range segment took 2.1 us at ff_hot. tt power is 22.8 mW against the 24 mW budget and the specification's 28 mW, so the overrun is left as it is.


## The lines drawn in top metal

The lines of the first cut were lumped sections at Q = 8 whose capacitance to the substrate the line design counted as 24 and 30 fF. Drawn in met5, the spirals of that inductance carry several times that (design review, W1), so each kind of section was drawn (`layout/sections.py`), solved with Palace (`make lines`) and the line design redone with what the drawings carry. Three drawings failed before the one of record, each judged with the lumped lines in a scratch explorer outside the project (the core's extracted taps, the solved L, R, Cox and Rsub of each kind, ngspice at ss_hot and ff_hot), not with `signoff`:

1. Sections of 3 um met5 tracks straight over the substrate. The gate sections solved to Q = 1.7 at 3 GHz and their shunt was the oxide's capacitance in series with about 400 ohm of 20 ohm·cm substrate. The noise figure at ff_hot read 6.70 to 6.72 dB against 6.5 dB, and the ripple at ss_hot 2.12 dB on the 20 ohm·cm bracket and 1.57 dB on the 1 ohm·cm one, against 1.5 dB. The cause: the gate line's loss, in series and in shunt, sits where the source's wave meets the gates, and the lossy shunt turns the substrate into a noise source.
2. A poly ground shield under each spiral, slotted across the current, which makes the shunt a nearly lossless capacitance to a tap bar; gate tracks widened to 8 um; the terminated ends drawn longer, so that each carries about 500 pH more than a half section. With the terminations unchanged (100 and 58 ohm) the ripple at ss_hot read 1.63 to 1.69 dB. The cause: the terminations, high at ss_hot, no longer matched lines that now carry their own plate capacitance at each tap, and the lines' loss slopes the gain from 0.1 to 3 GHz.
3. Drain sections strapped in met4 under their own resistor marker, with a met3 underpass, to halve their series resistance. Magic's extraction of that drawing put 86 fF on each drain section's body against 49 fF for the unstrapped one, which the drain line's 125 fF a tap cannot take, so the drawing was dropped before it was solved.

The fix kept drawing 2 with the terminations moved to the lines that exist: the gate termination 64 ohm at typical (res_generic_po 5.2 um long), so that it stays near the gate line's 47 ohm plus the end's inductance at the fast corners, and the reverse drain termination 82 ohm (17 um), which lifts the gain near 3 GHz at ss_hot. In the explorer the ripple at ss_hot then read 1.37 to 1.40 dB and the noise figure at ff_hot 6.26 dB.

Two faults of the solve itself: Palace's internal sheets for the shield strips need CrackInternalBoundaryElements set to false, or the sheet's two faces are meshed apart and the strip carries no current; and one solve ran out of memory when a scratch ngspice study ran beside two Palace jobs on the 24 GB machine, so `make lines` runs two kinds at a time with nothing else, and the pairs of neighbours one at a time.

## The fit of the solved sections

The solved lines' ladders are fitted by `tools/line_fit.py`. Three first cuts of the fit failed on the solves of the drawing of record:

1. Each end's shunt was fitted as the pi of the solve gives it. There one end's conductance is negative up to about 3 GHz (down to -8 % of the shunt's admittance at 1 GHz on gate_half), and each end's capacitance moves by up to 11 % between 0.1 and 20 GHz while their sum stays within 0.5 %. No C and R can fit a negative conductance. Fix: each end takes a fixed share of the sum of both shunts, its mean share of the capacitance up to 3 GHz, so the section's shunt loss and capacitance are kept and an inner tap, which joins the ends of two sections, keeps nearly the solve's capacitance.
2. The series branch was held to L within 1 % and R within 5 % at every solved point up to 20 GHz. At 20 GHz every kind's series branch falls in both L and R (R of gate_end from 5.10 ohm at 10 GHz to 3.34 ohm), which no ladder of R || L branches follows: `tools/rl_bound.py`, a linear program over a dense grid of branch corners, gives the least worst error of any such ladder as 1.0 to 5.3 times the tolerance to 20 GHz, and at most 0.31 times to 10 GHz. Fix: the residual test holds every solved point from 0.1 to 10 GHz; the 20 GHz point enters the least squares at a weight of 0.03 and its error is printed, not held. This part of the issue's residual test is not met, and the README says so.
3. Each corner was fitted on its own and the include interpolates each element between the solved corners, with temperature as tc1 and tc2 through three nodes. Fits of neighbouring corners put their branches at different corners, or left one at nothing, so an interpolated element turned negative between corners (r1 of drain_end at -20 C). Fix: one fit a substrate over all its corners, with the record corner's branch corners; at each corner each branch corner gives one branch whose R scales with the metal's resistance (the solve's own at 0.1 GHz) and one that does not, L0 is common and R0 = a + b m, and each branch keeps at least 1 % of the resistance at 0.1 GHz. Every element is then linear in the metal's factor. The lossier bracket no longer stands in for the other at corners solved on one alone: both brackets are solved at every corner, because K runs on the other one.

## Ripple on the solved lines

With the reverse drain termination at 82 ohm, the ripple on the solved lines at ss_hot read 1.520 dB against 1.5 dB (`make sim BENCH=sp_high CORNER=ss_hot LINES=solved`, working tree after commit e20bc5e): the gain fell from 10.70 dB at 0.1 GHz to 9.18 dB at 3 GHz, because the solved sections lose more than the record's Q of 8. A lower reverse termination takes more of the cells' current at low frequency, where the drain line is a short, and flattens that droop, but it peaks the gain at ff_cold on the lines of record. On the schematic core (`signoff sim ... --schematic`, scratch copies of the project with the termination changed) 15.5 um of poly (75 ohm) moved the solved ss_hot ripple by -0.17 dB and the record's ff_cold ripple by +0.31 dB from 17 um. The termination is now 75 ohm; on the extracted core the solved ss_hot ripple reads 1.334 dB and the record's ff_cold 1.353 dB, and the noise figure at ff_hot 6.097 dB on the record and 6.287 dB on the solved lines (`signoff sim` of sp_high and noise on the working tree before the commit that made it).

## The model's divider form on the drawn lines

The model's gain was the divider form at 100 MHz with two poles fitted from 2 to 20 GHz. With the drawn lines and the terminations off the lines' impedance (64 ohm on the 47 ohm gate line, 75 ohm on the 100 ohm drain line), the whole circuit's S21 at 1 GHz rises above its 100 MHz value by standing waves that real poles cannot give, and model_err_db read 0.24 to 0.72 dB against 0.5 dB, worst at ff_cold (`make signoff` at commit 45fd6cd). Fix: a standing-wave term for each range, the gain at 1 GHz that composing the core's ten ports with the line sections gives over the divider form with its poles (model bench, the blocks simulated at 1 GHz alone). The model's S21 at 1 GHz then follows the composed blocks within 1e-4 dB at ff_cold (`make sim BENCH=model CORNER=ff_cold` on the working tree before the commit that made it), and the row now checks the block simulations, the composition and the SystemVerilog model rather than the divider form's physics.
