Design review
=============

Findings DR1 to DR10 came from reading the plan and computing by hand against the specification, the locked rows and the triode V-I converter paper ("The complete circuit"), before design work. A second reading of the plan added the tail-loop case R2.1. Later findings from simulation of the first-cut schematic are listed after them. Figures are from the schematic, from the ``signoff run signoff/vfc.toml`` run that CI makes, unless a row says otherwise.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - Sensitivity leaves 3.0 to 5.0 MHz/V at the crossings (ff or ss at 0 C and 70 C with the opposite cap, 1.6 V), where the MIM spread and the Gm drift add.
     - serious
     - M5 is nfet_01v8 against lvt M1C, so their threshold difference cancels most of the rise of Vovb with temperature. K is centred near 4.0 MHz/V.
     - vfc bench at the four crossings, run once outside CI.
     - Not run yet. Locked corners only: K 3.47 (ss_cold) to 4.24 MHz/V (ff_hot), Gm 19.8 to 20.5 uA/V over the three corners (gm_dc).
   * - DR2
     - The tail's ratio error is amplified into Gm and S (I1C = 8 Is + Ib - Itail). At ss_cold S sat at the tail's knee.
     - serious
     - A slow common-mode loop sets the tail so that IP + IN equals a 2Is replica. The fixed tail runs at low current density for a small Vdsat.
     - gm_dc prints S, Vds1, the tail's Vds - Vdsat and Gm at every corner; rows gm_tail_margin and gm_tail_margin_mismatch (20 ss_cold samples).
     - Met. S 0.158 / 0.200 / 0.243 V and tail margin 90 / 125 / 157 mV at ss_cold / tt / ff_hot; worst of 20 ss_cold samples 67 mV.
   * - DR3
     - The offset budget used too good a matching coefficient; the plan's sizes gave 5.8 mV.
     - serious
     - M2 to M4 in nfet_01v8 at 120 um2, 2Is sources pfet_01v8_lvt at 480 um2 behind cascodes, M1 at 36 um2.
     - gm_offset, 30 samples at tt (row gm_offset_sigma).
     - Met on the schematic: 3.33 mV sigma. The extracted core is not drawn yet.
   * - DR4
     - About 1.7 pF on GA makes a 25 ns differential time constant, against the old 50 ns settling limit.
     - serious
     - The stability row asks for 1% within 140 ns and also covers the tail loop with a common-mode step.
     - gm_step at every corner (row gm_stability).
     - Open, in signoff/pending: 419 to 434 ns, set by the common-mode step; the differential step takes 149 to 160 ns.
   * - DR5
     - C sized without the delay put f0 and K off centre.
     - moderate
     - C Vth = I0 (1 - 2 td f0) / (2 f0); C and I0 are set from the tt run.
     - vfc bench at tt, f0 within 3% of 2.05 MHz.
     - f0 2.011 MHz at tt (1.9% low), K 3.88 MHz/V.
   * - DR6
     - Small IP/IN mirrors in the relax core widen the f0 spread.
     - moderate
     - Output diodes and copies are pfet_01v8_lvt W=60 L=8 (480 um2).
     - startup bench, 20 samples at ss_cold (row f0_mismatch).
     - Met: 1.70 to 1.90 MHz.
   * - DR7
     - A 3.4 us level at ss_cold left no clean period at -200 mV, and the measure failed.
     - moderate
     - 5 us at zero input, then 5 us per level with one discarded and two measured periods (25 us).
     - vfc bench at ss_cold; the crossing ss/70 C/cap high is not run yet.
     - Met at ss_cold: all five levels measured.
   * - DR8
     - Start-up near 5 us because VBP was fed from a 4 uA branch.
     - moderate
     - VBP and VBPC branches at 10 uA.
     - startup bench, which prints the VBP settling time (row startup_mismatch).
     - Met: 0.81 to 1.39 us over 20 ss_cold samples; VBP within 1 mV of its end value 0.57 to 1.09 us after enable.
   * - DR9
     - The model had no limits at the input extremes.
     - moderate
     - Model clamps IP - IN to +-2 Is and schedules no edge while Ichg is zero or below.
     - Model at +-0.6 V, counter cases.
     - Not built yet (pending: model, counter).
   * - DR10
     - The area target was too small.
     - moderate
     - 0.02 mm2 for the converter, 0.006 mm2 for the drawn core.
     - Area of the drawn core in the datasheet.
     - Not built yet (pending: vfc_gm_layout).
   * - R2.1
     - The 50 mV common-mode step cannot show that the slow tail loop is stable: it barely disturbs IP + IN, so a poorly damped loop would pass.
     - moderate
     - A bench that disturbs the loop directly: a 10% step of the 2Is replica current, with the overshoot of IP + IN held to 10% at every corner.
     - gm_loop at every corner (project row tail_loop_overshoot).
     - Met: overshoot 0.11 / 0.80 / 5.9% at tt / ss_cold / ff_hot. The first loop rang by 15 to 80%, which led to the present compensation.

Findings of the first-cut simulations
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - A second stable state of the transconductor: the cross-coupled pair latched with GB low, M1B starved and IN = 0, while IP + IN still equals 2Is, so the tail loop holds it. About 1% of ss_cold samples powered up into it with +200 mV applied.
     - serious
     - vfc_relax sinks a limited 1 uA from VCM while IP or IN is below about 0.6 uA. The lower tail cannot carry the latched state.
     - startup_p and startup_n (rows no_latch_p, no_latch_n and their 20-sample ss_cold rows). Outside CI, 100 samples at each locked corner and polarity were run once with ``signoff sim ... --samples 100``.
     - Met: at least 29 mV across the starved device in CI; at least 26.7 mV over the 600 samples outside CI, with no sample latched.
   * - S2
     - The SR latch could be left mid-rail: by runt comparator pulses when the discharge followed a latch output that had not regenerated, and by S and R released together at power-up.
     - serious
     - Each capacitor is discharged only when Q and QB agree, through two slow inverters; the QB side ignores S while R is high; the comparators bleed 0.2 uA from their first stage so their outputs stay low while the bias starts.
     - startup and vfc benches, and the 600 start-up samples of S1, none of which gave a stuck or doubled output.
     - Met in those runs.
   * - S3
     - The bias did not start: the VBP branch was cascoded from VBNC, which was made from VBP.
     - serious
     - The VBP branch is a plain copy of the unit.
     - startup bench.
     - Met.
