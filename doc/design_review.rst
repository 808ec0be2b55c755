Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner. The table keeps each fault that held, its severity, the fix, and the test or run that covers it. DR1 to DR7 come from the first review of the plan. R1 to R3 come from a second reading of the plan and the specification, and each was checked with the shortest simulation that shows it. F1 to F5 come from the review of the first cut on transistors, and L1 to L5 from the review of the plan for the drawn core and the model. X1 to X8 come from the review of the drawn core, the model and the datasheet, P1 to P5 from the review of the plan for the second gate bias and the strip, Y1 to Y5 from the review of the band's benches and the driving-stage model, Q1 to Q5 from the review of the gate bias's facts and budgets, V1 to V6 from the review of the strip with the second gate bias, W1 to W4 from the review of the plan for the drawn lines, and S1 from a reading of the startup bench against the bring-up order. V1 and V4 belong to the next step (one layout, the crossings rerun, the input range) and are not in the table yet. Where the strip settles a case, the last column names the table or run that shows it. Where a row that covers a case is missed today, it is open in signoff/pending with today's figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss_hot a 12 mA array across 117 ohm || 117 ohm left 1.0 V of drain-line DC, and a run of ones drove the output trough to 0.50 V with M2 in triode. Headroom had been judged at ss_cold alone.
     - high
     - 2.5 mA a cell at gm/Id of 8 to 10, trough of at least 0.50 V judged at both slow corners.
     - Exists: the eye bench prints trough_v and eye_ratio at every corner (0.536 V at ss_hot on the extracted core). ss_cold and ff_hot are locked corners, and four crossings of process against poly were run once outside CI on the extracted core (README, Results).
   * - DR2
     - The +17 % terminations at ss_hot and the line loss of a 15 GHz cut-off at Q = 8 gave 1.7 to 2.6 dB of ripple.
     - high
     - Line cut-off of at least 30 GHz, cascode pole of at least 20 GHz, ripple budget of 1.1 dB.
     - Exists: sp_high at every corner (s21_ripple_db, s21_min_db), and line_q holds each full section's series Q at 3 GHz to 8.
   * - DR3
     - The gate termination returns the forward wave (2 mA at 200 mVpp) through vgb for up to 3.5 ns, which a small class-A driver cannot hold.
     - medium
     - 415 pF of decoupling on vgb inside the bias loop, |Z(vgb)| budget of 5 ohm.
     - Exists: the eye bench prints vgb_wander_mv, and bias_loop prints zvgb_ohm. The wander is 24 to 25 mV against a 20 mV budget (listed in the failures).
   * - DR4
     - A model built for 50 ohm and 100 ohm terminations misses the corners by 1.2 dB at 1 GHz.
     - medium
     - The model takes both terminations and Z(vgb) from block simulations at each corner and uses the divider form of S21.
     - model_err_db at every corner, in ``signoff run signoff/distamp.toml``: 0.02 to 0.08 dB on the extracted core.
   * - DR5
     - With the loop's sense inside bias_gen, the bias_loop bench had no node at which to break the loop.
     - medium
     - bias_gen senses its own port vgbs.
     - Exists: bias_loop at every corner in both ranges (pm_deg).
   * - DR6
     - A range leg wired always on moves only the low range, so the model's error to the transistors does not move.
     - medium
     - The model bench prints its own range step, and the fault gets a second entry on that row.
     - Two [[fault]] entries on the range-leg patch, caught by range_step_db and by model_step_db (0 dB at every corner under the fault).
   * - DR7
     - vgb falls by over 0.1 V in the low range, so a bench that keeps the high range's input DC doubles the low-range current and halves the step.
     - low
     - The port's DC is set to v(vgb) again after each change of range.
     - Exists: range_step prints in_offset_mv for each range.
   * - R1
     - With en low the plan left vgb undefined. Pulling vgb to vss loads the driving stage through 100 ohm, and releasing it keeps the cells on unless vcas is pulled down. No bench checked the 10 uA row.
     - medium
     - In power-down vcas is pulled to vss and vgb is left high-impedance, with every mirror off.
     - Exists: powerdown holds the source at the enabled v(vgb) and holds supply current (10 uA) and input current (1 uA) at every corner.
   * - R2
     - da_core joined vgbs to vgb inside, so the extracted core would give the bias_loop bench no joint to open.
     - medium
     - vgbs is a port of da_core and distamp joins it to vgb.
     - Exists: bias_loop opens the joint on the core's ports, the same deck that will run on the extracted core.
   * - R3
     - The eye ratio divided an eye into the next stage's poly load (117 ohm at ss_hot) by a gain measured into 100 ohm, which flatters the ratio by 8.5 %.
     - medium
     - The eye bench divides by its own small-signal gain at 1 GHz, from the matched incident wave into the same load at the same corner. In the first cut that gain is 1.106 times sqrt(2)·|S21| at ss_hot and 0.914 times at ff_cold, so the old ratio would have read 11 % high at ss_hot.
     - Exists: eye_ratio at every corner.
   * - F1
     - At ff_hot (ff, 1.7 V, 85 C, low poly) the first cut gave a noise figure of 6.83 dB against 6.5 dB, because the 48 ohm gate termination raises its own noise and the cells' input-referred noise.
     - high
     - Gate termination of 55 ohm at typical, M1 of 28 fingers, vcas 80 mV lower, and a replica gate shift that lowers the cells' current where the poly is high and raises it where it is low. Four attempts are in the design failures.
     - Exists: nf_db at all five corners (6.32 dB at ff_hot on the extracted core) and s21_min_db, with the eye's trough at ss_hot.
   * - F2
     - The benches set the port's DC by repeating the operating point, and at ff_hot in the low range bias_loop measured no phase margin.
     - medium
     - Every bench drives the input from a source whose common mode follows v(vgb) through a 1 s low-pass.
     - Exists: range_step and bias_loop print in_offset_mv for each range, held to 1 mV by project rows at every corner, and bias_loop measures both ranges at ff_hot.
   * - F3
     - The trough of the output at ss_hot was 0.52 V, so any fix for F1 that adds gain there drives M2 into triode.
     - medium
     - The replica gate shift takes current at ss_hot, and vcas was lowered by 80 mV. The trough is judged with every change.
     - Exists: the eye bench prints trough_v and eye_ratio at every corner, on the extracted core.
   * - F4
     - vgb moves by 80 to 160 mV between ranges, and a driving stage whose common mode sits away from vgb moves the gates unseen by the bias loop.
     - low
     - The datasheet gives vgb for each range and corner and S21 against the input's DC offset.
     - The interface bench at every corner (vgb in both ranges, held by the rows vgb_high_v and vgb_low_v, and S21 at 1 GHz over an offset of -30 to 30 mV), tabled in the datasheet at tt and ff_hot.
   * - F5
     - vgb wanders 24 to 27 mV in the eye bench against 20 mV, and |Z(vgb)| exceeds 5 ohm in the low range.
     - low
     - Reported on the extracted core. A class-AB vgb sink is the fix if they grow.
     - Exists: eye prints vgb_wander_mv and bias_loop prints zvgb_ohm at every corner. Both budgets are still missed (design failures).
   * - L1
     - Stacked cascode fingers with an uncontacted middle diffusion give every pair its own mid node, which the schematic's one mid net cannot match in LVS.
     - high
     - M1 and M2 of every cell are two multi-finger devices whose mid node is contacted and strapped.
     - Exists: LVS of the drawn core in signoff/da_core.toml.
   * - L2
     - 415 pF of 10 x 1 um units would extract as 5,000 devices and make each extracted eye run about ten minutes long.
     - high
     - Long units of 20 x 8 um, 310 for vgb and 8 for vcas, with the schematic in the same unit.
     - Exists: LVS of the drawn core, and the run times in the README. On the schematic, 310 separate units took the eye at tt from 10 s to 68 s.
   * - L3
     - The named levers might not close the noise figure at ff_hot.
     - high
     - See F1. The aim of 6.2 dB is missed by 0.12 dB on the extracted core (6.32 dB at ff_hot).
     - Exists: nf_db at all five corners.
   * - L4
     - The project's copy of the limits kept four corners, so a clean clone's CI would skip ff_hot.
     - high
     - The lock was copied again, with ff_hot.
     - Exists: signoff lock, and the five corners in every row of the run's table.
   * - L5
     - The compose bench included the core's schematic itself, so it would simulate the schematic under an extracted label, and the model could not read a cell's gm from the flat extracted netlist.
     - medium
     - The compose and model benches take da_core from the netlist that signoff supplies, and the model bench reads gm from the core's port currents (gates driven, drains held).
     - compose_err_db and model_err_db on the extracted core.
   * - X1
     - The noise figure is 5.37 dB at 1 GHz at tt but 13.5 dB at 100 MHz and 22 dB at 16 MHz, because the gate-bias loop copies the replica branch's noise onto vgb and the termination passes about half of it to the gates. At ff_hot it stays above 6.5 dB up to about 500 MHz.
     - high
     - The second gate bias keeps the loop's noise out of the termination's return within the band: a 710 pF bank alone holds vgb, the loop crosses over at 0.4 to 0.8 MHz, its sink's gate is filtered far below 16 MHz, and vcas has a 70 pF filter. The noise bench prints the band and its 6.5 dB edge.
     - nf_bias_share_db at every corner: 0.007 to 0.168 dB against 0.4 dB (`make signoff` at commit 9591383, extracted core). The noise bench prints nf_band_db, nf_16m_db, nf_edge_mhz and the floor with vgb and vcas held, which the datasheet tables.
   * - X2
     - The loop regulates vgb, while the gates sit on the divider between the input's DC level and vgb, so a driving stage 30 mV above vgb gives a range step of 5.84 dB at ff_hot.
     - high
     - The loop senses the gate line's DC level through its own port gts, which distamp joins to gt, and holds the gates a set shift below the replica's gate. The driving stage follows vcm, a held copy of that level.
     - The interface bench with the driving-stage model at -30 and +30 mV: S21 at least 8.74 dB and the range step 7.21 to 8.26 dB at every corner (`make signoff` at commit 9591383, extracted core).
   * - X3
     - No bench toggles the range pin, power-down lasts under 1 us, and with en low vgb floats, so a driving stage that follows vgb walks it away.
     - medium
     - Benches with a driving stage whose common-mode loop has 1 MHz bandwidth and a 10 mV offset. The stage follows vcm, which is held while en is low, and vgb settles at the stage's level, so there is no surge when en rises.
     - powerdown_long (0.65 to 1.41 us, 81 nA and 57 nA) and range_toggle (1.09 to 1.89 us and 0.76 to 1.70 us) at every corner (`make signoff` at commit 9591383, extracted core).
   * - X4
     - Each drain tap's 2.3 to 2.6 mA crosses one via4 cut, which the kit's technology LEF allows 2.49 mA, and dt's 5 mA crosses two.
     - high
     - Every DC path sized for the top of the current window with 25 % margin, with a path table that refuses a GDS that breaks a limit.
     - The path table that `make gds` prints and enforces (layout/paths.py, from the kit's technology LEF for sky130_fd_sc_hd). Each drain pad holds 25 via4 cuts for 2.7 mA and dt's 25 for 5.4 mA, and the worst path is the reverse termination's licon at 78 % of the limit assumed for it. tests/cases/small_tap_pads.patch plants 2.4 um pads with one via4 cut, and pytest sees the script refuse the GDS. The layout fault still patches the new scripts and is caught.
   * - X5
     - The array's 10.5 mA leaves through one 2 um met2 bar, about 7 ohm in series with all four sources if the chip's ground lands at its label.
     - high
     - vss and vdd enter wide on the core's boundary beside the cells, with the shared source return at or under 0.5 ohm.
     - Each cell returns its source current through its own two met4 straps to two vss pins on the bottom edge beside its gate tap, 0.17 ohm from its M1 sources (0.04 dB of S21), and no part of that path is shared inside the core. vdd enters at the left edge beside dt and on the top edge at the bias generator. `make gds` prints the figure and refuses a path over 0.5 ohm. Wire resistance is not extracted, and the README says so.
   * - X6
     - The ports sit inside the core, and the ten line taps are met5 pads 7 um apart, while a line section drawn in met5 is a spiral 100 to 160 um across.
     - high
     - da_core as a strip with each cell beside its taps at the sections' pitch, every port on its boundary, a pin table and a LEF abstract.
     - da_core is a strip 2161 x 110 um with the taps at a 180 um pitch computed from the sections' spirals (layout/floorplan.py), every port on the boundary (tools/pins.py refuses one inside), the pin table in the datasheet, and `make lef`, which da_core.toml's lef check reads. Every row ran on the re-extracted strip at five corners and in the mismatch run.
   * - X7
     - make main on a fresh clone stopped at the missing GDS, and CI never ran it.
     - high
     - main and sim depend on the GDS, and CI runs make main on its clean clone before the tests.
     - .ci/run on a clean clone.
   * - X8
     - The da_core rows held the cells' current over iref to a window that the poly shift sets by design, so a replica off by 10 % would still pass.
     - medium
     - Matching and tracking held apart (P5).
     - Two rows of the replica bench in da_core.toml (P5).
   * - P1
     - No gate bias can meet a noise row over 0.1 to 3 GHz, because the cells' own flicker noise sets a floor (about 7.4 dB at 100 MHz at ff_hot).
     - high
     - The row judges the bias's share, the noise figure as built minus the same with vgb and vcas each held by 1 uF, and the flicker floor is recorded.
     - nf_bias_share_db at every corner (0.17 dB at worst, `make signoff` at commit 9591383, extracted core), and the noise plot's held curves and the floor in the datasheet's noise table.
   * - P2
     - A passive return of 415 pF is 24 ohm at 16 MHz and moves about 32 to 36 mV over PRBS7's running disparity, while a quiet active return needs about 0.2 S of gm.
     - high
     - The passive path: 710 pF where the bank's overdrive is least, with no series resistor (its 2.9 ohm moved into the termination), a slow loop, and a wander budget of 30 mV with the eye row as the judge.
     - bias_loop prints |Z(vgb)| (at most 2.2 ohm from 100 MHz and 13.0 ohm from 16 MHz) and the eye bench vgb's wander (16.3 to 19.5 mV) at every corner (`make signoff` at commit 9591383, extracted core).
   * - P3
     - A loop that senses the gate line closes through a driving stage that follows vgb, which doubles its gain below the stage's 1 MHz.
     - high
     - The sense has its own port, gts, which distamp joins to gt. With the stage following vcm instead of vgb, the loop no longer closes through the stage.
     - bias_loop breaks the loop at the gts joint with the driving-stage model in place: 53.0 to 73.9 degrees in both ranges at every corner against the locked 45 (`make signoff` at commit 9591383, extracted core). ss_cold and ff_cold sit under the 60 degree aim.
   * - P4
     - A stage following vgb with 10 mV of offset drives about 95 uA through the termination while vgb is held and walks it to a rail while it floats, and a 2 us segment cannot show slow settling.
     - medium
     - A reference pin for the driving stage, vcm, held on 4.8 pF by a switch that opens with en. Both power-down rows run with the stage model, and segments of at least 10 us take their final values from an operating point in each state.
     - powerdown_long, range_toggle, powerdown_supply_na and powerdown_input_na at every corner, all met (`make signoff` at commit 9591383, extracted core).
   * - P5
     - A window of +-5 % on the cells' current over the replica's fails by design at both hot corners, because the poly shift moves it on purpose.
     - medium
     - The 20-seed spread of that quotient about its nominal within +-5 %, and the gates' DC against the replica's gate less the designed shift within +-3 mV at every corner in both ranges.
     - cells_over_replica_high (4.728 to 5.104 over 20 samples against 4.654 to 5.144), gates_from_replica_high and _low (at most 1.59 mV) in da_core.toml, all met (`make signoff` at commit 9591383, extracted core).
   * - Y1
     - The driving stage's 10 mV offset took the eye's trough at ss_hot to 0.497 V against 0.50 V and vgb's wander to 30.5 to 37 mV.
     - medium
     - The loop holds the gates, not vgb, and the bank grew to 710 pF.
     - The eye bench prints trough_v and vgb_wander_mv at every corner: 0.519 V at ss_hot and 16.3 to 19.5 mV (`make signoff` at commit 9591383, extracted core).
   * - Y2
     - The designed shift fell 2.2 to 6.3 mV short, so the accuracy row could not be met.
     - medium
     - The shift's current is set by nmos sinks at the low end of the shift resistor, and the pmos pair that feeds rg puts back what they draw, so the sinks alone set the shift.
     - gates_from_replica_high and _low in da_core.toml, at most 1.59 mV (`make signoff` at commit 9591383, extracted core).
   * - Y3
     - Power-down ended with a surge of about three times the running current.
     - medium
     - The driving stage follows vcm, which is held in power-down, so vgb and the gates stay at their level.
     - powerdown_long_settle_us, 0.65 to 1.41 us (`make signoff` at commit 9591383, extracted core).
   * - Y4
     - The crossings paragraph gave the ideal source's figures.
     - low
     - Rerun the crossings with the driving-stage model when the gate bias changes.
     - The README's crossings paragraph says which run made its figures and what was not rerun.
   * - Y5
     - CI's time grows toward its budget.
     - low
     - Keep saves to the measured nodes, aim the faults at short benches, and give the run's time in each issue's note.
     - The CI time in the issue's closing note.
   * - Q1
     - The noise allowance spent the whole share on one path.
     - high
     - The share is designed as 0.25 dB for vgb and 0.15 dB for vcas, the sink's gate is filtered, and the loop's integrator node sets its own pole.
     - nf_bias_share_db at every corner, 0.17 dB at worst (`make signoff` at commit 9591383, extracted core), and the `.noise` contributions in the README.
   * - Q2
     - The bias generator's current budget was already broken.
     - medium
     - A budget of 3 mA and tt power of 24 mW.
     - power_mw at tt, 22.8 mW (`make signoff` at commit 9591383, extracted core).
   * - Q3
     - A vcas impedance from 10 MHz asked for a bank that no floorplan holds.
     - medium
     - |Z(vcas)| at or under 20 ohm from 1 to 20 GHz and the chain's noise filtered below 1.5 MHz.
     - bias_loop prints |Z(vcas)|, 13.9 to 14.7 ohm (`make signoff` at commit 9591383, extracted core), and nf_bias_share_db.
   * - Q4
     - A 500 pF bank sat on the edge of three budgets.
     - low
     - At least 600 pF where the bank's overdrive is least.
     - The bank is 280 units of 45 x 8 um, about 712 pF at its lowest bias, and bias_loop and eye print |Z(vgb)| and the wander (`make signoff` at commit 9591383, extracted core).
   * - Q5
     - The power-down walk rate ignored the driving stage's lag.
     - low
     - A reference that keeps the stage and vgb at their level in power-down.
     - powerdown_long_settle_us (`make signoff` at commit 9591383, extracted core).
   * - V2
     - The lines' Q of 8 was an assumption that the kit's top metal may not give: a first solve of a 890 pH met5 spiral gave Q = 5.5 at 3 GHz, L falling 14 % to 3 GHz and k of about -0.03 to a neighbour.
     - high
     - Each kind drawn, solved with volume metals on two substrate brackets and at the metal's hot, cold and res corners, and fitted; every locked row run on the solved lines as well as on the record.
     - The solved lines' spec rows at five corners, `make signoff` at commit ad75672, 40 of 40 spec rows met on the solved lines, noise figure 6.29 dB and ripple 1.334 dB at worst.
   * - V3
     - The core's gate stubs and the vgb bar carry inductance that no run saw.
     - medium
     - The solved lines put each stub's 46.2 pH and 0.81 ohm (`layout/da_core.py --gate-stub`) in series at its core pin; bias_loop prints |Z(vgb)| with the bar's 131.7 pH added.
     - The solved lines' sp_high, sp_low and noise rows (`make signoff` at commit ad75672, 40 of 40 spec rows met on the solved lines, noise figure 6.29 dB and ripple 1.334 dB at worst), and zvgb_bar_ohm in bias_loop, at most 2.41 ohm from 100 MHz to 3 GHz (`make signoff` at commit ad75672).
   * - V5
     - The eye run is the longest part of CI and over its 3 minute budget.
     - low
     - CI runs the solved lines' spec rows, eye included, only while CI holds 30 minutes; otherwise the eye moves to the recorded target.
     - CI's time in the closing note of the issue of the drawn lines.
   * - V6
     - Three texts still described the first gate bias: bias_loop.sp's header and bringup.sp's offset said the driving stage follows vgb.
     - low
     - bias_loop.sp's header says the stage follows vcm, and bringup prints the input's offset from vcm.
     - Reading of the two benches (commit 31fdbed).
   * - W1
     - The planned spirals carry about six times the capacitance that the lines allowed (175 fF against 24 and 30 fF).
     - high
     - Capacitance first: the line design is redone with each section's own capacitance (a gate tap 194 fF of core and wiring and 76 fF of section, a drain tap 70 and 55 fF), narrow 3 um drain tracks, 8 um gate tracks over a poly shield, and the record's values from the drawings.
     - Every locked row on the record (`make signoff` at commit ad75672) and on the solved lines at five corners (`make signoff` at commit ad75672, 40 of 40 spec rows met on the solved lines, noise figure 6.29 dB and ripple 1.334 dB at worst); the line budget in the README from the solves.
   * - W2
     - A strapped section is no single met5 resistor, and LVS checks connection only.
     - medium
     - No strap: every section is one met5 track with a met4 underpass and via4 only in the pads. A met4-strapped drawing was tried and dropped, because Magic's extraction put 86 fF on its body against 49 fF unstrapped (doc/failures.md, the lines drawn in top metal).
     - Not covered yet: the drawn cells' DRC, LVS and capacitance rows come with the amplifier's one layout, the next step.
   * - W3
     - One loss branch cannot hold the solved section, and scaling it per corner moves L.
     - medium
     - A ladder of R0, L0 and two or more R || L branches fitted to each solve at every solved metal corner, interpolated in the metal's factor, with the temperature through tc1 and tc2 of every element; the lossier substrate bracket for the in-band rows and the other for K and B1.
     - The fit's residual test (L within 1 %, R within 5 % at every solved point, `tools/line_fit.py fit`, and its tests on a ladder of known values) and the solved lines' rows (`make signoff` at commit ad75672, 40 of 40 spec rows met on the solved lines, noise figure 6.29 dB and ripple 1.334 dB at worst).
   * - W4
     - More eyes at five corners would double CI.
     - medium
     - No input-range or overload eye is added in this step; CI runs one extra eye a corner, on the solved lines.
     - CI's time in the closing note of the issue of the drawn lines.
   * - S1
     - A first enable after power-up, its filters empty, settles past 2 us; the startup bench times only a restart.
     - low
     - The datasheet and README name the restart and say so.
     - Not covered: no bench times a first enable.
