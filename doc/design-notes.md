# Design notes

Failures met while building the first-cut converter, each with its cause and the fix that was kept. Figures are from the schematic, from `signoff sim` runs of the named bench.

## Transconductor

- **Gm 34.5 uA/V and 2.1% nonlinearity (gm_dc, tt).** With M5 at W=20 L=2 the Vb diode sat barely above threshold, so Vovb was about 0.16 V. At -200 mV the starved input device dropped into moderate inversion, where its triode current is no longer linear in Vgs. M5 was narrowed to W=5 L=2, which raised Vovb to about 0.21 V and brought Gm to 23 uA/V and the nonlinearity to 0.45%.
- **Tail out of saturation at ss_cold.** The narrower M5 lowers S to 0.15 V at ss_cold, where the fixed tail (copies of the 10 uA bias unit) left no margin. The fixed tail now mirrors a 2.5 uA branch into a wide diode, so each unit runs at a tenth of the bias unit's current density, and the margin is about 90 mV.
- **Tail margin below zero in 4 of 20 ss_cold samples.** The common-mode sense mirrored a quarter of the output currents through W=2 L=2 devices and compared them with one finger of a 2Is source. Their mismatch moved IP + IN by up to 10%, and S follows IP + IN steeply (about -1 V per unit fraction), so S fell to 0.08 V. The sense is now half of each output diode into W=10 L=10 NMOS, against two fingers of a 2Is source.
- **Body effect on M1A, M1B and M1C.** With the bulk at VSS, S at 0.2 V raised their threshold and limited Vovb for a given S. The three devices now have their body tied to S (isolated p-well in deep n-well when drawn). At the same M5 the nonlinearity fell from 0.45% to 0.24% and the DNW junction is left to the layout.
- **Second stable state of the cross-coupled pair.** A DC sweep jumped at +130 mV to a state with GB low, M2B, M3B and M4B off and IP = 2Is, IN = 0. A transient from that state stays there, and with +200 mV applied at power-up about 1% of ss_cold mismatch samples started in it (f0 3.0 to 3.3 MHz instead of 2.6 MHz). The common-mode loop is satisfied in that state, because IP + IN is still 2Is. vfc_relax now detects a starved side (IP or IN below about 0.6 uA, never reached in normal operation) and sinks a limited 1 uA from VCM. The lower tail cannot carry the latched state, and the limit keeps the loop out of a second lock at a low tail. A first version pulled VCM to ground and locked there instead.
- **DC sweeps jump between states.** Even without the latched state, DC sweeps fell back to a gmin-stepping solution at single points. gm_dc now ramps the input over 200 us in a transient, from the unique zero-input state, and matches the DC sweep's result within 0.01%.

## Tail loop

- **Ringing of 15 to 80% after a replica step.** The output diodes (about 7 pF at 5 uA) give a second pole near 3 MHz. A smaller loop capacitor made the loop ring, and doubling the sense ratio for matching raised the loop gain. The adjustable tail device is now W=10 L=4 in strong inversion, the loop capacitor is 600 um2 of gate with a 10 um poly resistor in series for a lead zero. Overshoot is below 5% at every corner.
- **Common-mode step settled in about 0.43 us, differential step in 150 ns (gm_step, first cut).** Three changes tried on the first cut did not close the row: a tail with L=4 (518 ns at tt), output diodes with 16 times less gate (193 ns differential, and the f0 mismatch budget broken) and the body of M2 to M4 moved to S (303 ns common-mode, 191 ns differential).
- **Ringing after the tail was made independent of S.** With the fixes below the loop lost the damping that the tail's own conductance had given it, and gm_loop overshot by 8 / 0.3 / 18% at tt / ss_cold / ff_hot (MTV W=5) and 22 / 4 / 37% (MTV W=10). The stack's pole, near 1 MHz, now sat close to the crossover. MCC is now 1,600 um2 (W=80 L=20) with MTV W=5 L=4, which brings the overshoot to 0.2 / 1.1 / 0.5% and the crossover to 0.25 to 0.28 MHz with 71 to 73 degrees of phase margin (gm_loop_ac, schematic).
- **Nonlinearity spread over mismatch samples (gm_dc, tt, before the output cascodes M6A and M6B).** Over 30 samples on the extracted core the nonlinearity ran from 0.21 to 0.53 %FS, 18 of them above 0.3. We ran the samples again with the mismatch of one device group at a time, the others quieted by mult=1e12 in a copy of the netlist. A steady error of IP + IN costs little. The replica MPQ alone moved IP + IN by 0.54% sigma but the nonlinearity by only 0.006 %FS sigma. The cost comes from unequal IP and IN weights in the sense, because the loop then holds a weighted sum and IP + IN follows the input (0.5% across the range in the worst sample, 0.29 %FS). MSP and MSN alone gave 0.020 %FS sigma, MDP and MDN 0.013, MNS and MNS2 0.005. MSP and MSN are now W=60 L=16, four times the area at the same W/L, and the 30 samples run from 0.21 to 0.51 %FS with 14 above 0.3. The longer L weakens the sense slightly, so IP + IN is 0.4% higher at tt and 0.7% higher at ff_hot.
- **Phase margin lost to the larger sense.** The new MSP and MSN add 720 um2 of gate to each output diode and lower its pole. The phase margin fell from 70 / 72 / 69 to 61 / 66 / 59 degrees at tt / ss_cold / ff_hot, and gm_loop overshot by 7.4% at ff_hot. RZ is now L=20, which moves the lead zero down with the pole, and the loop is back at 70 / 75 / 67 degrees with 0.2 / 1.0 / 1.6% overshoot. MCC still empties within 1 us when EN falls.
- **NS mirror at four times the area.** MNS and MNS2 at W=20 L=20 (tried with RZ at L=10) add 600 um2 of gate at NS. The phase margin fell to 55 / 61 / 52 degrees and gm_loop overshot by 13.9% at ff_hot, for 0.001 %FS less sigma from vfc_relax. They stay W=10 L=10. MPQ with four fingers at L=12 (960 um2) was tried in a copy of the netlist and not kept either. Its ratio to the core's L=6 units lowered IP + IN by 3.2% and raised the nominal nonlinearity to 0.26 %FS.
- **Spread left in the core.** With no mismatch in vfc_relax at all, the 30 samples still run from 0.20 to 0.45 %FS with 12 above 0.3. The splitters M3A and M3B alone give 0.21 to 0.47 %FS (14 above) and the cascodes M2A and M2B 0.22 to 0.37 %FS (8 above). Every other group stays below 0.3, so the per-sample row cannot be met from the replica.

## Settling of the transconductor (gm_stability)

Diagnostic runs of gm_step at tt, with the tail devices replaced by ideal current sources in a copy of the netlist (not committed), separated the causes of the slow common-mode tail:

- **Stack capacitance.** The floating stack (S, DA, DB, DC, GA, GB, GC) can only follow the input common mode by drawing charge through IP + IN, and S moves about 10 mV for each 1% error of IP + IN, so the stack behaves as a capacitance charged through about 10 uS. The gate-to-bulk and junction capacitance of M2 to M4 (about 170 fF a device with the bulk at VSS) gave a time constant near 150 ns. With an ideal tail the common-mode step still took 234 ns; with M2 to M4 halved in area, 125 ns; with their body also at S, 5 ns; and with 0.5 pF added from S to VDD for the isolated well, 66 ns.
- **Tail conductance.** The six fixed units (1.2 uS each at Vds 0.2 V) and MTV (1.7 uS) let the tail grow 0.24 uA (2.4% of IP + IN) when S rose 20 mV, and the slow loop took about 1 us to remove it.
- **Gate load on GA.** The differential step is set by the gates of M2, M3 and M4 on GA. Halving their area (W=30 L=2) took it from 150 ns to 56 ns. The offset over 30 samples stayed at 3.5 mV, where W=15 L=2 gave 4.9 mV.

The fixes kept:

- M2 to M4 are W=30 L=2 with their body at S, inside the isolated p-well with M1.
- The tail reference MTR sits below the follower MK, whose gate is GC, so MTR's Vds tracks S and the mirror ratio holds as S moves. At DC a 50 mV common-mode step now moves each fixed unit by 1.5 nA. The first version had a second DC solution, with S at 2.5 mV, MTR in deep triode and TB at 1.6 V, which the operating point found. The clamp MCL (TB to S) keeps TB within a threshold of S and removes it.
- CXP and CXN (1 pF each, from VINP and VINN to S) carry the charge that the stack needs for a common-mode step, so it no longer flows through IP + IN. A differential step puts equal and opposite charge on S. The common-mode settling stays under 100 ns for 0 to 1 pF of well capacitance at S.
- MTV is W=5 and MCC W=80 (above). The loop now only trims the static ratio error of the tail, and no longer reacts to the output diodes' lag after a differential step, which had left IP + IN 1.3% high for 300 ns at ff_hot.

Results on the schematic (`signoff sim signoff/vfc.toml gm_step --corner ...`): differential step 78 / 91 / 71 ns and common-mode step 10 / 13 / 8 ns at tt / ss_cold / ff_hot.

On the extracted core (CI run) the wiring on GA and GB (about 81 fF each) slows the differential step to 95 / 109 / 86 ns; the common-mode step takes 9 to 13 ns. Magic puts 182 fF of well junction at S. The kit's pw2dn junction for the drawn well (1,417 um2, 160 um of edge) is 0.40 pF at 1.6 V reverse bias. One run outside CI added a capacitor at S to the extracted netlist of gm_step: with 0.22 pF (the kit's figure in place of Magic's) the common-mode step took 9 / 12 / 8 ns, and with the whole 0.40 pF on top of Magic's 9 / 12 / 120 ns, which leaves 20 ns of the row at ff_hot.

The tail loop on the extracted core (gm_loop_ac, CI run) crosses at 0.28 / 0.24 / 0.28 MHz with 70 / 72 / 69 degrees of phase margin and 43 / 42 / 44 dB of DC gain at tt / ss_cold / ff_hot; at the six crossings the phase margin is 67 to 72 degrees.

Halving M2 to M4 cost offset: 4.96 mV over the 30 CI samples and 4.35 mV over 100 on the extracted core, against 5 mV. A larger M2 to M4 would win it back only with a slower differential step.

## Power-down

- **k_drift read K 4% high at 1.6 V (first bench).** The first version measured -200 mV from 2.4 us after EN, before the tail loop had settled from the start, and read 3.82 MHz/V at 1.6 V and tt where the converter bench at a fixed 1.6 V gives 3.65. Each level is now measured from 2 us after its input step and the first from 5 us after EN, and the bench agrees with vfc at both supplies within 0.1%.

- **Function row at ff_hot rose from 0.73 to 1.68 %FS (vfc, CI).** EN now also starts the bias, and the converter bench reads its zero level 2 to 4.5 us after EN. At ff_hot f0 reads 2.1907 MHz there and 2.1815 MHz 11 us after EN (a copy of the deck with the input held at zero), while VCM has settled within 3 mV by 2.5 us. The slower part is not traced. The row is still met, and the bench was left as it is. The f0 drift stretch row (drift bench, also read soon after EN) is now missed at tt and ss_cold, probably for the same reason (not checked). Both benches now read settled levels ("Static linearity" below), and the function row reads 0.21 %FS at ff_hot.

## Offset budget

benches/offset_budget.py runs gm_offset once with every device's mismatch and once for each device group alone, the other groups quieted by mult=1e12 (the kit's Vth mismatch scales with 1/sqrt(l w mult), and mult is used nowhere else, so each device keeps its own draw). Over 30 samples at tt on the extracted core (`signoff sim signoff/vfc.toml offset_budget --corner tt --samples 30`, a 2 mV sweep step):

| Source | Devices | Hand budget (mV) | Measured sigma (mV) |
|---|---|---|---|
| M1A/M1B | nfet_01v8_lvt, 36 um2 each | 1.5 | 1.42 |
| M3 and M4 into Vds1 | nfet_01v8, 60 um2 each | 2.0 | 0.90 (M3), 1.80 (M4), 2.01 together |
| 2Is sources | pfet_01v8_lvt, 480 um2 each | 1.7 | 1.93 |
| M2/M3 split | M2A/M2B | 1.8 | 1.50 |
| Source cascodes | | | 0.08 |
| M1C, M5, the tail, vfc_bias, vfc_relax | | | below 0.01 each |
| Root sum of squares | | 3.5 | 3.47 |
| All devices together | | | 3.34 |

M1C, M5 and the tail move both sides alike, so they give no offset. No term stands out, so no single device pays for its area. The sources' term halves with the VBP devices at L=12 (paired schematic runs gave 4.44 against 3.89 mV over the same 30 seeds), but the W=20 units then need 13 um in place of 7 um a unit and the row of 14 units grows from 98 to 182 um, past its 0.011 mm2 target. It was not drawn.

The estimates of one circuit move with the draw by more than the 1/sqrt(2N) of a Gaussian. The present core gives 3.41 mV over samples 1 to 100 and 4.98 mV over 40 samples of `--seed 7`, and the core before power-down gave 4.35 mV over samples 1 to 100 and 3.63 mV over `--seed 7`. A sample at -19.6 mV (output cascode attempt, sample 78) was checked by its DC curve, which is linear, so the tails are real mismatch and not a state change. The devices added to vfc_bias sit ahead of vfc_gm in the testbench, so every sample drew new values for the core, which is why the figure fell from 4.35 to 3.41 mV without a change to the core.

- **Every group read the whole offset (first offset budget run).** The kit's corner file includes all.spice by a relative path, and ngspice found the group netlist of that name in the run folder first, so the quieted netlist was replaced by the full one. The group netlists are now named group_NAME.spice.

## Gain against supply (sensitivity_supply_drift)

K moved about 20 %/V of supply in the first cut. Three repairs were tried, and the row stays open with the first of them built. Figures are from k_drift (K at 1.6 and 1.95 V in one transient, each corner's process and temperature) and gm_dc at tt with `--at vdd=1.6,1.95`, on the extracted core.

- **VBP branch cascoded (kept).** MN1 had its drain one PMOS diode below VDD, so the VBP current, and with it the 2Is sources and the replica, followed VDD. MN1 now sits under the lvt cascode MN1C, whose gate is the IREF pin, so the branch needs no other line to start. K drift 16.8 / 17.5 / 14.6 %/V at tt / ss_cold / ff_hot. IP + IN now moves -1.0 %/V (9.978 and 9.943 uA at 1.6 and 1.95 V, tt), while Gm still moves 18 %/V (20.34 and 21.63 uA/V) with DA - DC at 1.42 and 4.62 mV. What is left is the split of M1A's current between M2A and M3A, whose drains sat at IOUTP and at GB.
- **Output cascodes M6A and M6B (met the row, not kept).** M6A and M6B (nfet_01v8_lvt W=15 L=2, body at S) stood between CA and IOUTP and between CB and IOUTN. Their gate H came from MPH (W=10 L=6 at VBP, 1.25 uA) through the diodes M8 and M7 into S, so CA and CB followed the floating stack instead of VDD. The core was drawn with them (rows of nine W=15 fingers beside M2 to M4, MPH in the gap of the cascode row) and passed DRC, LVS and the extracted nonlinearity row. K drift fell to 0.70 / 1.66 / 0.44 %/V and the nonlinearity to 0.145 / 0.168 / 0.110 %FS, with DA - DC at -0.99 and -0.54 mV at 1.6 and 1.95 V. The offset rose instead. Over the 30 CI samples it read 5.13 mV against the specification's 5 mV (5.76 mV over 100), and the offset budget by device group showed M4 at 3.35 mV and the 2Is sources at 2.66 mV, against 1.76 and 1.88 without the cascodes. With the split exact, M3 carries as much current as M2, and the cross-coupled pair cancels more of M4's conductance at GA and GB, so a mismatch of M4 or of a source current moves Vds1 further. The old split, with M2 at the higher drain voltage, had hidden this gain.
- **Output cascodes with a skewed split (not kept).** Narrowing M3A and M3B to W=28 (schematic, same 30 seeds) brought the offset from 5.97 to 4.68 mV and left Gm's drift near 2.5 %/V. Over 16 ss_cold samples gm_step then took up to 355 ns, against 92 to 113 ns with the exact split. The slow part was not traced; a differential step that moves IP + IN and leaves the slow tail loop to correct it would look like this. W=27 took 295 ns even without mismatch. Raising CA towards GB (MPH W=20 and 40) gave 5.68 and 5.39 mV, and CA cannot reach GB at ss_cold, where IOUTP falls to 0.81 V at full scale.

Notes met while drawing the cascodes, kept for the next attempt:

- With M6 to M8 in nfet_01v8 at equal current density, CA sat 50 mV below GB and H at 1.48 V. At ss_cold this left M6 only 10 mV above Vdsat at full scale and MPH 26 mV into triode. M8 at a quarter of M6's current density and lvt M6 and M8 set CA 0.12 to 0.14 V below GB at every corner.
- A lower CA costs tail margin (S falls about 10 mV for each 100 mV) and settling time (113 / 122 / 110 ns on the extracted core, against 95 / 109 / 86).
- A tenth finger in the M2 rows broke LU.2.1 in Magic's DRC, because the middle fingers lay more than 15 um from the p-well ties at the row ends.

### Room above GB, and a fourth attempt on the schematic

A cascode on M2A whose drain CA sits a fixed step above GB would keep M2's share of the split below a half, as today, without following VDD. gm_dc prints the room for it, IOUTP - GB at +200 mV (`signoff sim signoff/vfc.toml gm_dc --corner ss_cold,tt,ff_hot`, extracted core): 28 / 320 / 596 mV at ss_cold / tt / ff_hot, 14 mV in the worst of 30 ss_cold samples, with IOUTP at 0.813 V and GB at 0.785 V at ss_cold. A cascode needs its step plus its own saturation, about 100 to 150 mV, so at 1.6 V, 0 C and full scale it is short by about 100 mV.

A shorter input diode in vfc_relax gives that room on paper. One lvt PMOS diode of the same 480 um2 at 7.1 uA (operating points at ss_cold) drops 0.788 V at W=60 L=8 (today), 0.663 V at W=120 L=4 and 0.588 V at W=240 L=2. On the schematic it did not work out, in copies of the netlists (not committed):

- The sense devices MSP and MSN must keep the diode's length, because the lvt PMOS threshold depends strongly on L. A W=240 L=2 diode with a W=240 L=4 sense put IP + IN 17% low, and W=120 L=4 with a W=120 L=8 sense 15% high, with the tail loop at its rail.
- At L=4 the sense's output resistance lets IP + IN move -4.7 %/V of supply, and Gm moves about -1.3 times that. K drift was 5.6 / 7.5 / 3.4 %/V with a PMOS follower holding CA above GB, and 3.3 / 5.3 %/V at tt / ss_cold with the sense at W=144 L=8. Shorter mirror devices would also widen the f0 spread.
- A PMOS follower on GB does not track M6's NMOS Vgs across corners. CA - GB came out at 58 / 90 / -9 mV, and at ss_cold and +200 mV M6 kept about 50 mV of Vds. With a step of +56 mV the offset over 30 samples was 4.62 mV, no better than today's schematic (4.53 mV with the same seeds).

The same runs showed that the offset follows the ratio of M3's current to M4's, which sets the cross-coupled pair's loop gain, rather than the split alone. Offset per 1 mV of threshold shift on one device, or per 1% on one 2Is source, at tt on the schematic:

| Core | I3 / I4 | M3A (mV/mV) | M4A (mV/mV) | 2Is source (mV/%) |
|---|---|---|---|---|
| today | 0.918 | 1.26 | 3.88 | 3.45 |
| output cascodes, MSP and MSN W=60 | 1.028 | 2.65 | 5.42 | 5.04 |
| output cascodes, MSP and MSN W=64 | 0.906 | 1.04 | 3.65 | 3.22 |

Raising CA above GB lowers M3's share only about 1.3% per 100 mV, because M2 and M3 have about 620 nS of output conductance at 5 uA. Holding IP + IN about 6% below 2Is does the same without any room, so the fourth attempt put the output cascodes back as drawn before (CA 0.12 to 0.14 V below GB) and widened MSP and MSN to W=64. On the schematic (each with `--schematic`):

| Figure | Fourth attempt | Today's schematic | Limit |
|---|---|---|---|
| K drift, k_drift (%/V) | 1.82 / 2.92 / 0.07 | 16.97 / 18.30 / 14.81 | at most 2 |
| Offset sigma, gm_offset, 30 samples at tt (mV) | 4.23 | 4.53 | at most 5 |
| Nonlinearity, gm_dc (%FS) | 0.214 / 0.261 / 0.167 | 0.212 / 0.206 / 0.194 | at most 0.3 |
| Nonlinearity, 30 samples at tt (%FS) | 0.214 to 0.656, 19 above 0.3 | 0.218 to 0.534, 16 above | at most 0.3 |
| Settling, gm_step at ss_cold (ns) | 103 | 88 | at most 140 |
| Tail margin, worst of 20 ss_cold samples (mV) | 116 | | at least 50 |
| f0 after start-up, 20 ss_cold samples (MHz) | 1.717 to 1.871 | | 1.5 to 2.5 |

ss_cold still misses. The sense's drain NS is referenced to VSS, so its source-drain voltage follows VDD, and between 1.6 and 1.95 V at ss_cold the ratio of sense to diode moves 0.66% even at L=20, while Gm moves about -2% for each 1% of IP + IN. A self-cascoded sense (MSP W=60 L=12 over a W=60 L=4 device) gave 2.04 %/V at ss_cold. So the row is not shown out of reach: output cascodes, a sense at a lower ratio and a cascode on the sense's drains come close on the schematic, at the cost of the per-sample nonlinearity and of a redrawn core, whose offset on the extracted layout was not run. None of it is built, and the row stays open with its best figure of 16.8 / 17.5 / 14.6 %/V on the kept design. The datasheet gives K at 1.6 and 1.95 V at each corner, so that the host can correct for it.

## Nonlinearity over mismatch (gm_nonlinearity_mismatch)

The row holds gm_dc to 0.3 %FS in each of 30 samples at tt on the extracted core. It stays open after three attempts. The kept design runs from 0.206 to 0.506 %FS with 14 samples above 0.3 (`signoff sim signoff/vfc.toml gm_dc --corner tt --samples 30`), against 0.208 to 0.529 with 18 above before.

- **A better-matched replica (kept).** The group runs under "Tail loop" show that a steady error of IP + IN costs little and that the sense's unequal IP and IN weights cost more. MSP and MSN went to four times the area, which took the worst sample from 0.529 to 0.506 %FS.
- **Output cascodes (not kept).** With the split of M2 and M3 made exact, the systematic DA - DC fell from 3.5 to -0.7 mV and the 30 samples ran from 0.112 to 0.531 %FS with 5 above 0.3. Over those samples the nonlinearity rises with DA - DC at zero input (0.11 %FS near -3 mV, 0.53 near +1.2 mV), and IP + IN hardly matters. Removing the systematic DA - DC this way brought the corners to 0.145 / 0.168 / 0.110 %FS at tt / ss_cold / ff_hot, still above the 0.1 %FS stretch row. The cascodes were taken out for the offset (see "Gain against supply").
- **CA lowered and M2 to M4 enlarged (schematic, not kept).** With the cascodes and the new replica, MPH at W=3 in place of 10 lowered CA and the nominal DA - DC to about -1.3 mV, and the worst of 30 samples fell from 0.364 to 0.325 %FS (4 and 1 above 0.3), while the worst ss_cold tail margin of 20 samples fell from 66 to 56 mV. M2 to M4 at twice the width, with the cascodes but before the new replica, gave 0.337 %FS (4 above, against 0.383 and 7) and a differential step of 145 ns at ss_cold, against 140.

What is left comes from the M2/M3 split itself. Halving its spread needs four times the area of M2 to M4, and the gate load on GA then breaks the settling row, unless the split is made insensitive in another way (an in-core error amplifier on DA, DB and DC would act on IP + IN, which is not where the spread is).

### Why no sizing of this core meets the row with the offset and settling rows

gm_dc now splits each deviation curve into its even part (bow_pct, a bow that comes from halves that differ) and its odd part (s_pct, the S of the transconductor's cubic). Over the 30 CI samples at tt (`signoff sim signoff/vfc.toml gm_dc --corner tt --samples 30`, extracted core):

| Figure | Nominal | 30 samples |
|---|---|---|
| nonlinearity_pct | 0.216 | 0.206 to 0.506, 14 above 0.3 |
| s_pct, odd part | 0.208 | 0.184 to 0.234, sigma 0.014 |
| bow_pct, even part | 0.010 | 0.019 to 0.396, sigma 0.103 |
| DA - DC at zero input (mV) | 3.28 | 1.86 to 4.28 |

The S shape hardly moves. Every sample's figure is the S plus two thirds of the bow within 0.035 %FS (the bow peaks at zero input, the S near +-115 mV, where a parabola through the ends has two thirds of its peak), and the nonlinearity follows the bow with a correlation of 0.98, while it follows DA - DC at zero input with only 0.43. So the spread is an asymmetry of the two halves. The group runs above put it in the split of M1A's and M1B's currents between M2 and M3 on each side: with M2A/M3A dividing in another ratio than M2B/M3B, part of the triode devices' common current, which bends evenly with the input, appears in IP - IN.

For every sample to stay within 0.3 %FS, the bow must stay below about (0.3 - 0.21) x 3/2 = 0.14 %FS, against 0.396 in the worst of 30, so its spread must shrink about 2.8 times. The split's mismatch goes as (gm/Id) A_VT / sqrt(W L) of M2 and M3, and the differential settling, set by the gates on GA, goes as C_GA / gm, that is as W L / ((gm/Id) Id). Eliminating the area at a fixed current gives a settling time that goes as (gm/Id) / (sigma^2 Id). Three ways out, each with its cost:

- Area alone, at today's gm/Id of about 21 /V (an operating point of one W=30 L=2 unit at 5 uA, tt): 2.8^2 = 8 times the area of M2 to M4, and 8 times the GA load. Twice the width already took the differential step to 145 ns at ss_cold against 140.
- Lower gm/Id at a smaller area: 2.8 times lower gm/Id (about 8 /V, near 0.25 V of overdrive) and an eighth of the area keep the settling. But M4's Vgs mismatch goes into Vds1 unscaled by gm/Id, so its offset term grows as 1/sqrt(W L), from 1.80 mV (offset budget above) to about 5 mV, which alone takes the offset past the specification's 5 mV. The 0.25 V of overdrive also raises GA and GB, where GB already sits at 0.785 V at ss_cold and full scale.
- More current in M2 to M4: 2.8^2 = 8 times Is, far beyond the converter's 120 uA.

So in this core the per-sample row trades directly against the offset or the settling row. It stays open, with its three attempts recorded above and the best figure of 0.506 %FS.

## Static linearity

The converter is held to its transconductor's linearity by two measures: a comparator fast enough that little delay is left, and a resistor in series with each timing capacitor that cancels what is. Figures are from vfc_static (nine levels from -200 to +200 mV, each read over eight periods once settled), with vfc_gm extracted and the other blocks from their schematics.

- **Readings taken before the converter had settled (vfc, drift).** Since EN also starts the bias, the converter bench read its zero level 2 to 4.5 us after EN, while f0 still moved by 0.19% at tt and 0.22% at ff_hot, and the drift bench read f0 early in the same way. The vfc bench now holds zero input for 8 us and reads it from 5.5 us, and reads each later level 1.5 us after its step. The drift bench reads its low supply from 5.5 us and its high supply 3 us after the step, over eight periods each. A deck parameter dwell scales every level's time, and twice the dwell gives the same frequencies (table below). With the old comparator the settled drift bench read 0.17 %/V at tt, against 2.36 %/V read early, so that stretch figure had been an artefact of the early reading. With the new comparator it reads 2.14 / 4.31 / 0.82 %/V at tt / ss_cold / ff_hot (`signoff sim signoff/vfc.toml drift --corner tt,ss_cold,ff_hot`), and K's drift rose from 16.8 / 17.5 / 14.6 to 20.1 / 22.0 / 18.0 %/V (k_drift, CI), because the new comparator's threshold follows the supply (below). The first CI run of the lengthened drift bench ran out of transient at ss_cold, where eight periods at 1.74 MHz from 13 us passed its 18 us end, so it now runs to 20 us.
- **A bow of 0.75 %FS from the loop delay (vfc_static, old comparator).** Traced edge by edge at tt and zero input (transient of the converter, saving the comparator's internal nodes): after VC1 crossed 0.9 V, stage1 of the comparator swung from 0.23 V up to about 1.45 V on its 5 uA tail, stage2 fell through half supply 10.0 ns later on its 1.25 uA sink, S followed at 10.2 ns, Q at 10.6 ns and the steering inverter at 10.7 ns. The latch and the steering took 0.5 ns, and the comparator the rest.
- **The comparator now.** The input pair (nfet_01v8_lvt W=2 L=0.5) and its mirror (pfet_01v8_lvt W=0.7 L=0.35) are small, so stage1 carries little capacitance. The tail M5 (W=4.6 L=0.5) gives about 20 uA when the pair balances, but while VC1 sits far below VREF the mirror side is off, stage1 rests near VSS and the tail starves, so each comparator averages about 3.5 uA at zero input. The second stage is an inverter whose pull-down M10 runs through a 12 uA sink M7, so stage2 draws nothing while stage1 is low and falls fast once it trips. A detector (M11, M12) turns on while VBN is low, in power-down and while the bias starts, and holds the tail, stage1 and the sink at VSS through minimum switches, so OUT stays low. This replaces the earlier race between the first stage and a weak stage-2 sink. The model bench (CI) reads a delay of 2.38 / 2.95 / 2.07 ns at tt / ss_cold / ff_hot against 6.92 / 7.28 / 6.52 before, and the converter draws 101.0 uA at tt against 98.9.
- **Rd sized from the fit, not from the comparator alone.** RD1 and RD2 (res_high_po) sit between VC1 or VC2, where the comparator, the steering switch and the discharge switch connect, and the capacitor's top plate. With W=0.69 L=4.3 (2.52 kOhm at tt on the model bench) and the new comparator, the fit left -3.1 / -3.4 / -3.7 ns at tt / ss_cold / ff_hot, and 0.40 / 0.39 / 0.52 %FS. The delay the fit sees (3.8 / 5.2 / 1.7 ns) is longer than the comparator's own and spreads more across corners. The rest was not traced; the charge path's even bend and the comparator's delay at other slopes would both look like it. L=1.55 (1.24 kOhm at tt) splits the spread and leaves +0.23 / +0.73 / -0.06 ns and 0.219 / 0.240 / 0.196 %FS. The discharge switch now empties the capacitor through RD1, with an Rd C near 3.6 ns against a half-period of 128 ns at 3.9 MHz. A scratch run at ff_hot and +450 mV (3.90 MHz) found C1's top plate at 1.06 to 1.11 mV each time its charge began.
- **Re-centring.** Removing the delay raised f0 and K (f0 2.09 MHz and K 4.32 MHz/V at tt with the new comparator and the long RD). C1 and C2 grew from 36.7 to 37.6 um squares, 5% more, with I0 unchanged, because K moves about twice as fast as f0. f0 is now 1.968 / 1.740 / 2.217 MHz and K 4.01 / 3.53 / 4.44 MHz/V at tt / ss_cold / ff_hot (vfc), and K at ff_cold_caplow is 4.77 MHz/V.
- **Crossings.** The residual delay moves with the MOS corner against the poly and MIM corners: +1.92 ns at ss_cold_caplow and -1.72 ns at ff_hot_caphigh (`signoff sim crossings/crossings.toml vfc vfc_static`). ss_cold_caplow reads 0.329 %FS and is listed in signoff/pending. The other five crossings read 0.174 to 0.283 %FS.
- **Another comparator, not kept.** A second version mirrored its stage-2 sink from M1's current through a copy branch, with a pfet_01v8 mirror at L=0.15 and a 15 uA tail. Its threshold moved under 1 mV/V of supply, it read 2.14 / 2.95 / 1.63 ns on the model bench, and it cut the standby current at ff_hot from 0.72 to 0.23 uA. But its delay spread more across corners, and at ff_hot the level at +100 mV stood 0.74 %FS off the line. With the same RD it read 0.206 / 0.237 / 0.740 %FS on vfc_static, with +2.24 ns left at ff_hot and -9.3 ns at ff_hot_caphigh, so the first version was kept. The bump at +100 mV was not traced.
- **Comparators tried on the way (model bench and scratch converter decks at tt).** A plain CMOS inverter as stage 2 gave 2.3 ns, but its trip point did not follow stage1's balance, and the threshold moved about 9 mV/V of supply and spread from 0.876 to 0.904 V across corners. Long tail and sink devices (W=8 L=2) let the starved tail recover every cycle and kicked VBN by 15.8 mV peak to peak, and the start-up bench's VBP settling never finished in 11 of 20 samples; L=0.5 at the same ratios brought the kick to 1.8 mV. A stage 1 with cross-coupled loads (hysteresis) took 10.8 ns, a resistor between stage1 and the mirror left too little gain (6.6 ns), and feedback from OUT to stage2 slowed OUT by loading it. The kept comparator has one known weakness: at ss_cold stage1 crosses the trip at only 0.75 to 0.85 V, near the threshold of the switch M10 above the sink, so its threshold moves about 23 mV/V between 1.6 and 1.7 V.
- **Noise of Rd.** A .noise run of one res_high_po W=0.69 L=4.3 alone at tt (a scratch deck) gave 6.50 nV/sqrt(Hz), against 6.51 from 4kTR at its 2.56 kOhm, so the kit's poly resistor makes its thermal noise in ngspice. No .noise run of the converter was made.
- **The slow range.** At a quarter of the current the comparator's delay grows about four times, while RD C does not. The slow range therefore adds a series section to RD1, described under "Slow range".

| Bench, tt | Figure | dwell 1 | dwell 2 |
|---|---|---|---|
| vfc | f0 (MHz) | 1.9680 | 1.9680 |
| vfc | at -200 / -100 mV (MHz) | 1.1650 / 1.5632 | 1.1650 / 1.5632 |
| vfc | at +100 / +200 mV (MHz) | 2.3725 / 2.7709 | 2.3725 / 2.7702 |
| drift | f0 at 1.75 / 1.85 V (MHz) | 1.9657 / 1.9699 | 1.9656 / 1.9699 |
| vfc_static | at -200 / 0 / +200 mV (MHz) | 1.1650 / 1.9680 / 2.7703 | 1.1650 / 1.9680 / 2.7702 |
| vfc_static | linearity_pct (%FS), delay_ns (ns) | 0.219, +0.23 | 0.222, +0.26 |
| k_drift | K at 1.6 / 1.95 V (MHz/V) | 3.8519 / 4.1333 | 3.8511 / 4.1334 |

The largest difference in a frequency is 0.025%, at +200 mV (`signoff sim signoff/vfc.toml vfc drift --corner tt --at dwell=1,2`, `signoff sim signoff/vfc.toml vfc_static --corner tt --at dwell=2` against CI). k_drift has no dwell parameter, so a copy of its CI deck with every time doubled was run once (a scratch deck, not committed).

## Slow range

RANGE high selects a range at about a quarter of the current. vfc_bias takes RANGE through a latch that is transparent while EN is low and holds while EN is high (MLIN and MLIP in, the inverters that make FAST and SLOW, the feedback gate MLFN and MLFP), so a change while converting waits for the next wake. With SLOW high, MSR joins three copies of the IREF diode (MNRS1 to MNRS3) to MNR, and every line derived from VBN follows, including VBP, VBNC, VBPC, I0, the tail and the comparators' bias. VBPC is passed to VBPCF in the fast range and to VBPCS in the slow range by a transmission gate, and the other line is pulled to VDD, which turns its cascodes off. vfc_gm steers the shared 2Is, Ib and tail-reference sources into the fast set or the slow set with those cascodes. The slow set has the fast set's gate area at a quarter of its W/L, so Vovb and Vds1 stay as in the fast range (gm_dc_slow at tt on the schematic: Vds1 40 mV, S at 0.22 V, Gm 5.6 uA/V).

We keep the comparators on the quarter bias and switch RD instead (DR31). At full bias the two comparators would add about 5 uA to the slow range's 26.5 uA at tt, past the 30 uA row, while RD only needs a second section. RDS1 and RDS2 (res_high_po W=0.69 L=2.3) sit between the bottom plate of C1 or C2 and VSS, in series with RD1 and RD2, and MRN1 and MRN2 (nfet_01v8 W=10 L=0.15, gate on FAST) short them in the fast range. With its source at VSS the switch sees all of VDD on its gate, so its few tens of ohms barely move with corner or signal.

- **Slow f0 4.8% under a quarter of the fast f0 (vfc_slow, schematic).** With exact copies of MNR (W=4) the slow range read 0.463 / 0.414 / 0.519 MHz at tt / ss_cold / ff_hot, where a quarter of the fast range's 1.945 MHz at tt (vfc, schematic) is 0.486 MHz. The copies are now W=3.75, so the unit current is IREF / 3.81, and the slow range reads 0.491 / 0.440 / 0.549 MHz with K at 1.055 / 0.947 / 1.153 MHz/V and 26.5 uA at tt.
- **Slow range over-compensated (vfc_static_slow, schematic).** The first RDS (L=3.1) left a residual delay of -0.94 / -0.53 / -0.74 ns and 0.243 / 0.245 / 0.213 %FS. With L=2.3 and the wider reference it is -0.09 / +0.50 / -0.06 ns and 0.217 / 0.232 / 0.190 %FS.
- **Fast static linearity 0.305 %FS at ss_cold with the first switch (vfc_static, extracted core).** The first slow section sat between VC1 and RD1, with a transmission gate across it (lvt, W=10, the PMOS at L=0.35 because pfet_01v8_lvt has no bin at L=0.15). With its channel near 1 V, its gate drive at 1.6 V was small, and the residual delay at ss_cold went from +0.73 to -1.94 ns, about 830 Ohm of extra RD (0.225 / 0.305 / 0.193 %FS at tt / ss_cold / ff_hot). The section now sits under the capacitor with an NMOS short to VSS, which gives 0.226 %FS and +0.42 ns at ss_cold.
- **Transconductor benches in the wrong range or in none (gm_dc_slow, gm_offset, gm_loop_ac).** The load fixture and the model's block decks hold EN high, so the range latch is never written and its DC solutions include both ranges and the metastable middle. A .nodeset on its node was dropped once gmin stepping started, and gm_dc_slow measured the fast set (21 uA/V). An .ic held transients but not DC and AC runs: in 3 of the 30 gm_offset samples at tt the latch sat at 0.85 V, every current fell to nanoamps and no null was found, and gm_loop_ac found no crossover at ff_hot. These decks now hold the latch node with a source at the range they name, as a write while EN was low would leave it, and gm_offset and gm_offset_slow print the latched SLOW line (range_v).
- **No seventh edge after the wake at -200 mV (wake_slow_n, ss_cold).** The slow range runs at 0.233 MHz there, so the slow wake decks at full scale now run 40 us past the wake.
- **Slow common-mode settling 588 ns (gm_step_slow, ss_cold, extracted core).** The first slow set had no capacitors from its inputs to SS, and the slow well's junction and stack follow a common-mode step through quarter currents (349 ns on the schematic). Ideal capacitors added to the extracted netlist gave 534, 437, 315 and 113 ns for 0.12, 0.25, 0.35 and 0.5 pF, but they also loaded the fast range's inputs, whose differential settling rose by 16 ns at 0.35 pF. CXPS and CXNS therefore reach SS through small lvt switches (MCXP, MCXN) that only SLOW closes, so in the fast range their top plates float and the inputs do not see them. Drawn as 12 um squares (about 0.3 pF) they still left 490 / 335 / 564 ns at tt / ss_cold / ff_hot, where the tail loop slowly removes the step's disturbance of IP + IN. At ff_hot, ideal capacitors added to the extracted netlist gave 428, 312 and 82 ns for 0.3, 0.45 and 0.7 pF more, so CXPS and CXNS are now 22 um squares (1 pF), as CXP and CXN are, and the common-mode step settles in 85 ns there.
- **Fast settling 118 ns with the slow set drawn (gm_step, tt, extracted core).** The first drawing of the slow set slowed the fast set from 91 to 118.25 ns. Deleting groups of extracted capacitors from its netlist showed that IOUTP and IOUTN caused most of it: their metal3 columns ran side by side through both wells, with 57.7 and 56.9 fF each and 16.1 fF between them. They now rise on separate metal4 columns from short landings (29.1 and 27.8 fF, 0.8 fF between them), which gave 104.75 ns before CXPS and CXNS were drawn and 117.75 ns with them unswitched, and 105.25 ns with the switches and 1 pF capacitors. The rest of the 14 ns against the core without a slow set is wiring that stays: the slow set's own drain strips on IOUTP and IOUTN (about 5 fF each) and the longer input columns. On the second drawing, deleting every extracted capacitor together with CXPS and CXNS gave 91.75 ns.
- **Planted slow-set fault crashed (vfc_gm faults).** With a wiring slip in the layout LVS names no nets, so gm_dc_slow's probes of S, TB and the slow set's nodes found nothing and the operating point failed, which is no catch. Both sets' probed nets now carry plain labels in layout/vfc_gm.tcl. The fault is MPBCS's drain on GC in place of GCS, which leaves M5S without current, and gm_nonlinearity_slow reads 3.37 to 4.80 %FS with it.
- **Slow sensitivity 1.2502 MHz/V at ff_cold_caplow (make crossings, once).** The narrower reference units (W=3.75) that centre the slow f0 raise every slow current by 5%, and with it K, which leaves no room at the crossing where K is highest (4.78 MHz/V in the fast range). Units of W=3.8 would take about 1% off. That change was not made or run, and the miss stands in signoff/pending.
- **Slow settling read with twice the time (gm_step_slow, tt).** With pace = 4 in place of 2 (`signoff sim signoff/vfc.toml gm_step_slow --corner tt --samples 0 --at pace=4`) the settling reads 285.5 ns against 268.2 ns in CI. Doubling the pace also doubles the time step and reads the final value later, so the 1% crossing of the tail loop's slow remainder moves. Both are within 560 ns.

## Relaxation core

- **Converter nonlinearity 6.5% (vfc, tt).** The output copies sat at 0.2 V source-drain because the charge cascode's source was at 1.6 V, so the IP copy delivered only 75% of small-signal changes. The copies are now W=60 L=8 and the cascode W=40 L=0.5, which leaves them 0.3 V, and the slope is 0.986.
- **Runt reset at ff_hot, +100 mV.** The discharge switches took their gates from buffered latch outputs that moved before the latch had regenerated, so a comparator pulse could be cut short and the latch fell back. Q and QB are now buffered from their own core nodes, each discharge waits for its holding node through two slow inverters, and a capacitor is discharged only when Q and QB agree (both high or both low discharges neither).
- **Latch stuck mid-rail after power-up (ff_hot).** While the bias came up both comparators pulsed high together, and a NOR latch released from S = R = 1 went metastable. The QB side is now an AOI that ignores S while R is high, so S and R together give the reset state.

- **Latch set at power-up in 1 of 100 ss_cold samples (startup, `make mismatch`).** While VBN rose, the comparator's stage-2 sink M7 pulled stage2 down as fast as the input pair pulled stage1, because both carried the tail current. Both comparators pulsed S and R to the rail together in every sample, and where R fell 2 ns before S the latch was set, so FOUT rose twice within 26 ns of enable and the start-up figure read 0.03 us. M7 is now W=0.5 L=2 (1.25 uA, a quarter of the tail), so stage1 wins the race and stage2 stays above 1 V in the samples that failed. The slower stage-2 fall lowers f0 by 1.5 to 3% and K at ff_hot from 4.40 to 4.28 MHz/V.

## Bias

- **No start-up.** The VBP branch was cascoded from VBNC, and VBNC came from a copy of VBP, so with IREF rising from zero both stayed off. The VBP branch is now a plain copy of the unit, and VBNC and VBPC follow it.

## Simulation

- **False FOUT edges.** The trapezoidal rule rang on the latch outputs and crossed the FOUT threshold, and at the default reltol a single time step could flip the latch with S at 17 mV. Every bench runs with Gear integration and reltol 1e-4 (`[spice]` in signoff/vfc.toml). With these settings the same samples give regular periods.

- **Periods 2.5 ns short at random (vfc_static, ff_hot).** The first plots of vfc_static showed one level at ff_hot (-100 mV) 0.24 %FS off its neighbours. A scratch deck holding -100 mV at ff_hot printed every period: with the default 2 ns limit on the time step, periods of 562.3 ns and 564.9 ns alternated irregularly, and with 1 ns or 0.5 ns every period read 564.8 ns. The comparator's fast edge was being placed on a coarse step. The converter benches (vfc, vfc_static, drift, k_drift) now run with 1 ns steps at most, which was also faster (60 s against about 150 s for that deck).

- **vfc_static_slow ran past the 30-minute run limit (CI, clean clone).** On a CI run with eight runs side by side, vfc_static_slow took 1,637 s at ss_cold and had not finished after 30 minutes at tt and ff_hot, so function_static_slow gave no value and vfc ended SIGNOFF FAIL. An earlier CI run of the same commit on the same machine had finished it. vfc_static took 1,003 to 1,146 s. The benches are unchanged, because a shorter dwell or a coarser step would change the figures. Both static benches now have `minutes = 60` in signoff/vfc.toml and crossings/crossings.toml.

## Model

- **Icarus ran out of memory at an input step.** The first model integrated the charge with a timer of (C Vth - charge) / Ichg. When the input changed a few femtocoulombs short of the threshold, the remaining time rounded to zero at the 1 ps precision, the charge never grew, and the loop spun at one time step. The threshold is now reached when the timer itself fires, and the charge is only integrated when an input change wakes the loop first.
- **The model could not stop for EN in Verilator.** It stopped the oscillator from another process with `disable` on a named block, which Verilator does not support, and the next version's `disable fork` cost 622 s of CPU for the counter testbench. Two other forms failed on the way. In Icarus 13 the automatic variables of a `fork ... join_none` child are shared between calls, so a ticket carried by each timer was overwritten. In Verilator an intra-assignment delay (`x <= #d y`) holds up its process. Each timer is now a `join_none` child that runs out at its own time and counts only if that time is the latest one armed, and every wait of the model also wakes on the falling EN. Icarus and Verilator give the same frequencies to 1 ppm (tests/test_model.py), and Verilator runs the counter testbench in 0.35 s.
- **A held capacitor was drained below 0 V.** While the charge current was zero or below, the model kept integrating it, so after 1 ms at -0.6 V the first edge came 111 us after the input returned. The charge now stops at zero.
- **A planted M5 of the wrong threshold flavour stopped the converter.** With M5 in nfet_01v8_lvt the core took its latched state (IP + IN 61 uA, IN near zero) and FOUT never rose, so no row could be measured. M5 drawn at half width in layout/vfc_gm.tcl was tried next, but the generator's smaller device no longer met the hand-drawn wires, and the extracted core gave 220 uA/V. A fault that only crashes a bench or breaks the wiring is not a catch, so the circuit fault that moves a model figure is a slip in the I0 sink of vfc_relax instead (W=3.4 for 4.3): the model bench prints I0 at 7.80 uA in place of 10.21 uA at tt, and the f0 row fails at ss_cold with 1.35 MHz.
- **The delay resistor read 12% high from the first free ramp (model, tt).** The first deck of the series resistor took the window of its drop from the first rising crossing of 0.2 V at VC1, and the switch-over from Q high to Q low kicked VC1 to 0.52 V within 1 ns, so the window opened on the kick and RD read 2813 Ohm. The window now runs between the last rising crossings of 0.3 and 0.6 V, and the known-answer case tests/cases/series_drop.sp carries a kick of its own. The same deck held C1 empty with Q high, which left C2 charging against the rail for 3 us, and the drop then fell from 29 to 26 mV along the ramp while the charge path recovered (RD 2625 Ohm). C1 is now held by a switch to ground with Q low throughout, and the drop stays at 25.7 mV, as on the converter's own ramp (25.6 mV), so RD reads 2516 Ohm.
- **The model tests did not start on their own.** `python3 -m unittest tests/test_model.py` stopped at the import of test_measure, which only `unittest discover -s tests` puts on the path. tests/test_model.py now adds tests/ to the path itself.
