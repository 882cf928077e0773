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
- **Common-mode step settles in about 0.43 us (gm_step).** After the 50 mV step S rises by only 10 mV at first and creeps the remaining 30 mV over 0.8 us, while IN stays up to 9% high. A tail with L=4 in place of L=2 (half the output conductance) made it worse, 518 ns at tt, and was not kept. The cause is not found yet and the row stays open.
- **Differential step settled in about 0.5 us (now 150 ns).** After a full-scale step the output diodes settle with current-dependent time constants, so the sensed IP + IN is wrong for a few hundred ns and the loop moves the tail. Faster loops ring, and smaller diodes (16 times less gate) still gave 193 ns and break the f0 mismatch budget. With the present loop and the body of M1 tied to S the differential step settles in 149 to 160 ns.

## Relaxation core

- **Converter nonlinearity 6.5% (vfc, tt).** The output copies sat at 0.2 V source-drain because the charge cascode's source was at 1.6 V, so the IP copy delivered only 75% of small-signal changes. The copies are now W=60 L=8 and the cascode W=40 L=0.5, which leaves them 0.3 V, and the slope is 0.986.
- **Runt reset at ff_hot, +100 mV.** The discharge switches took their gates from buffered latch outputs that moved before the latch had regenerated, so a comparator pulse could be cut short and the latch fell back. Q and QB are now buffered from their own core nodes, each discharge waits for its holding node through two slow inverters, and a capacitor is discharged only when Q and QB agree (both high or both low discharges neither).
- **Latch stuck mid-rail after power-up (ff_hot).** While the bias came up both comparators pulsed high together, and a NOR latch released from S = R = 1 went metastable. The QB side is now an AOI that ignores S while R is high, so S and R together give the reset state.

## Bias

- **No start-up.** The VBP branch was cascoded from VBNC, and VBNC came from a copy of VBP, so with IREF rising from zero both stayed off. The VBP branch is now a plain copy of the unit, and VBNC and VBPC follow it.

## Simulation

- **False FOUT edges.** The trapezoidal rule rang on the latch outputs and crossed the FOUT threshold, and at the default reltol a single time step could flip the latch with S at 17 mV. Every bench runs with Gear integration and reltol 1e-4 (`[spice]` in signoff/vfc.toml). With these settings the same samples give regular periods.
