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
