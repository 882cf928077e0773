Design review
=============

Findings DR1 to DR10 came from reading the plan and computing by hand against the specification, the locked rows and the triode V-I converter paper ("The complete circuit"), before design work. A second reading of the plan added the tail-loop case R2.1, and a review of the plans for the corners, the drawn core, the model and the counter added DR11 to DR17. Later findings from simulation are listed after them. Figures come from the ``signoff run signoff/vfc.toml`` run that CI makes, with vfc_gm simulated from its extracted layout (capacitance only) and the other blocks from their schematics, unless a row says otherwise.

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
     - gm_dc, gm_step, gm_loop_ac, startup and vfc at six crossings (table below), run once outside CI with ``make crossings``.
     - Met at every crossing: K 3.25 (ss_hot_caphigh) to 4.73 MHz/V (ff_cold_caplow), f0 1.74 to 2.22 MHz. No crossing needed a mend, so none is kept as a CI row.
   * - DR2
     - The tail's ratio error is amplified into Gm and S (I1C = 8 Is + Ib - Itail). At ss_cold S sat at the tail's knee.
     - serious
     - A slow common-mode loop sets the tail so that IP + IN equals a 2Is replica. The fixed tail runs at low current density for a small Vdsat.
     - gm_dc prints S, Vds1, the tail's Vds - Vdsat and Gm at every corner; rows gm_tail_margin and gm_tail_margin_mismatch (20 ss_cold samples).
     - Met. S 0.162 / 0.213 / 0.261 V and tail margin 93 / 137 / 174 mV at ss_cold / tt / ff_hot; worst of 20 ss_cold samples 70 mV. The tail reference now holds its Vds at S (DR12).
   * - DR3
     - The offset budget used too good a matching coefficient; the plan's sizes gave 5.8 mV.
     - serious
     - 2Is sources pfet_01v8_lvt at 480 um2 behind cascodes, M1 at 36 um2. M2 to M4 were 120 um2 in nfet_01v8 and are now 60 um2 (DR11).
     - gm_offset, 30 samples at tt (row gm_offset_sigma); 100 samples with ``make mismatch``.
     - Met on the extracted core: 4.96 mV over the 30 CI samples, 4.35 mV over 100 samples (4.05 mV on the schematic). The margin is thin, because the smaller M2 to M4 bought the settling of DR11.
   * - DR4
     - About 1.7 pF on GA makes a 25 ns differential time constant, against the old 50 ns settling limit.
     - serious
     - The stability row asks for 1% within 140 ns and also covers the tail loop with a common-mode step.
     - gm_step at every corner (row gm_stability).
     - Met on the extracted core: 86 to 109 ns, set by the differential step (DR11).
   * - DR5
     - C sized without the delay put f0 and K off centre.
     - moderate
     - C Vth = I0 (1 - 2 td f0) / (2 f0); C and I0 are set from the tt run.
     - vfc bench at tt, f0 within 3% of 2.05 MHz.
     - f0 1.981 MHz at tt (3.4% low), K 3.94 MHz/V. The slower comparator of S4 took 1.5% off f0.
   * - DR6
     - Small IP/IN mirrors in the relax core widen the f0 spread.
     - moderate
     - Output diodes and copies are pfet_01v8_lvt W=60 L=8 (480 um2).
     - startup bench, 20 samples at ss_cold (row f0_mismatch).
     - Met: 1.72 to 1.87 MHz over the 20 CI samples, 1.69 to 1.88 MHz over 100 (``make mismatch``).
   * - DR7
     - A 3.4 us level at ss_cold left no clean period at -200 mV, and the measure failed.
     - moderate
     - 5 us at zero input, then 5 us per level with one discarded and two measured periods (25 us).
     - vfc bench at ss_cold and at the crossing ss_hot_caphigh.
     - Met: all five levels measured at both.
   * - DR8
     - Start-up near 5 us because VBP was fed from a 4 uA branch.
     - moderate
     - VBP and VBPC branches at 10 uA.
     - startup bench, which prints the VBP settling time (row startup_mismatch).
     - Met: 1.32 to 1.42 us over the 20 CI samples at ss_cold, 1.32 to 1.43 us over 100 (``make mismatch``).
   * - DR9
     - The model had no limits at the input extremes.
     - moderate
     - Model clamps IP - IN to +-2 Is and schedules no edge while Ichg is zero or below.
     - Model bench at +-0.6 V; counter testbench cases with a model whose charge current is below zero at -0.6 V, EN low from the start and EN falling mid-window (row counter_bench).
     - Met. The model bench runs the model at +-600 mV at every corner (0.08 / 0.11 / 0.05 MHz at -600 mV and 3.78 / 3.35 / 4.20 MHz at +600 mV at tt / ss_cold / ff_hot), and the counter testbench gets code 0 with done on its cycle from a model with no charge current, and the edges before EN fell. While the charge current is zero or below, the model's capacitor holds.
   * - DR10
     - The area target was too small.
     - moderate
     - 0.02 mm2 for the converter, 0.006 mm2 for the drawn core.
     - Area of the drawn core in the datasheet, and an estimate of the rest.
     - The drawn core is 10,700 um2 (LVS figure vfc_gm.area_um2), inside the 0.011 mm2 target of DR16. The undrawn blocks are estimated at 28,800 um2 (``python3 scripts/area_estimate.py 10700``, their device area scaled by the core's ratio of drawn to gate area), about 0.040 mm2 for the converter, which misses the 0.025 mm2 target and stands in signoff/pending.
   * - R2.1
     - The 50 mV common-mode step cannot show that the slow tail loop is stable: it barely disturbs IP + IN, so a poorly damped loop would pass.
     - moderate
     - A bench that disturbs the loop directly: a 10% step of the 2Is replica current, with the overshoot of IP + IN held to 10% at every corner.
     - gm_loop at every corner (project row tail_loop_overshoot).
     - Met: overshoot 0.11 / 1.09 / 1.41% at tt / ss_cold / ff_hot on the extracted core. The first loop rang by 15 to 80%, and again by up to 37% once the tail stopped moving with S (DR12), which led to the present compensation.

Findings of the plans for the corners, the drawn core, the model and the counter
-------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR11
     - The differential step alone took 149 to 160 ns on the first cut, so a perfect common-mode repair would still miss 140 ns. The gates of M2 to M4 on GA set it.
     - serious
     - M2 to M4 halved in area (W=30 L=2, 60 um2), which halves the gate load on GA. Their body moved to S, inside the isolated p-well, so the stack no longer drags their gate-to-bulk capacitance through IP + IN.
     - gm_step at every locked corner and at the crossings, on the extracted core (row gm_stability).
     - Met: 95 / 109 / 86 ns at tt / ss_cold / ff_hot, set by the differential step; the common-mode step settles in 9 to 13 ns. Crossings 85 to 106 ns.
   * - DR12
     - A tail quiet enough for the slow replica loop cannot be built from longer or cascoded devices, and the replica loop itself errs (DA - DC 2.0 mV nominal, 0.46 %FS worst of 30 samples).
     - serious
     - The tail reference MTR has its Vds held at S by the follower MK (gate GC), so the mirror ratio no longer moves with S, and the clamp MCL removes the second operating point that this created. CXP and CXN (1 pF each) carry the stack's charge for a common-mode step from the inputs. The loop is slowed (MTV W=5, MCC 1,600 um2) so that it only trims the static ratio. The in-core error sense was not needed for the settling and was not built.
     - gm_step and gm_loop (overshoot row) at every locked corner; gm_loop_ac (phase-margin row, a project row added with the new compensation); gm_dc over 30 samples at tt in ``make mismatch``.
     - Settling met (DR11). Overshoot 0.1 / 1.1 / 1.4%, crossover 0.28 / 0.24 / 0.28 MHz with 70 / 72 / 69 degrees of phase margin at tt / ss_cold / ff_hot. The replica's own error is unchanged: over 30 samples the worst nonlinearity is 0.62 %FS on the extracted core (mismatch table), against the aim of 0.3 %FS, which stays open as a recorded figure.
   * - DR13
     - The isolated p-well adds 0.24 to 0.55 pF from S to VDD that the schematic lacks, and the common-mode step must move it.
     - moderate
     - M2 to M4 joined M1 in the p-well (DR11); the well is 1,417 um2. CXP and CXN cover 0 to 1 pF at S.
     - gm_step on the extracted core (Magic extracts 182 fF of well junction at S), and one run of gm_step with the kit's junction of the drawn well added at S, outside CI.
     - Met. The kit's pw2dn junction gives 0.40 pF at 1.6 V reverse bias. With 0.22 pF added (the kit's figure in place of Magic's) the common-mode step settles in 8 to 12 ns at the three corners; with the whole 0.40 pF added on top of Magic's it settles in 9 / 12 / 120 ns at tt / ss_cold / ff_hot, 20 ns inside the row.
   * - DR14
     - The quoted first-cut parameters do not close the model's equation (K at most 3.74 MHz/V from Gm and I0, against 3.88 measured).
     - moderate
     - I0 measured at the capacitor node, the charge path's gain as a parameter, C taken at VC1 with its loads.
     - The model bench (row model_agreement), which prints each parameter.
     - Met. At tt the block runs give Gm = 21.18 uA/V, I0 = 10.21 uA (at the capacitor node, C1 charging with the node held at 0.45 V), charge path gain 0.984, C = 2.745 pF at VC1 with its loads, Vth = 0.914 V and td = 6.92 ns. The equation then gives K = GAIN Gm f0 (1 - 2 td f0) / I0 = 3.93 MHz/V against 3.94 from the transistors, and f = 1.183 / 1.978 / 2.756 MHz at -200 / 0 / +200 mV against 1.183 / 1.981 / 2.759 MHz from the converter bench vfc. The worst error is 0.16 / 0.09 / 0.12% at tt / ss_cold / ff_hot.
   * - DR15
     - Icarus has no metastability, so a skipped synchroniser stage or a window one cycle long is invisible to the model cases of the counter bench.
     - moderate
     - Exact cases in the counter bench: a bench-made FOUT away from clock edges, an exact code and done on an exact cycle. The logic fault is one that they see.
     - Counter bench (row counter_bench) and the logic fault.
     - Met. The testbench has exact cases with FOUT edges a quarter period away from clock edges, placed at and beside both ends of the window, and checks done on its exact cycle in every case. The logic fault (the edge detector reads the first synchroniser stage) gives codes 3,999 for 4,000 and 3,999 for 3,998 in the two window-end cases, while every model case stays within its one count.
   * - DR16
     - The core did not fit in 6,000 um2: the PMOS rows, the M2 to M4 rows, the M1 array with its deep n-well ring and the tail need about 7,500 um2 before routing.
     - moderate
     - The core targets 0.011 mm2 and the converter 0.025 mm2.
     - The core's area from LVS, and the estimate of the rest in the datasheet.
     - Core met: 10,700 um2 (102.0 x 104.7 um), from ``signoff run signoff/vfc_gm.toml``. The converter's estimate, about 0.040 mm2, misses its 0.025 mm2 target (DR10).
   * - DR17
     - The CPU budget left out rows added since the plan, and a crossing added as a corner of signoff/vfc.toml would run every row that has no corners list.
     - moderate
     - Crossings run from their own configuration, crossings/crossings.toml, outside CI. A mended crossing would enter CI in a configuration of its own.
     - The CI run's wall time, printed by .ci/run.
     - A clean clone with the model bench, the counter testbench and the flow ran .ci/run in 294 s of wall time on 8 cores. The model bench takes about 45 s a corner and the flow about 70 s.

Crossings
---------

Run once with ``make crossings`` (``signoff run crossings/crossings.toml``), vfc_gm extracted and the other blocks from their schematics. Each cell is the bench figure at that crossing; every one meets the specification's limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_caphigh (ss, 1.6 V, 70 C, high)
     - ss_cold_caplow (ss, 1.6 V, 0 C, low)
     - ff_cold_caplow (ff, 1.95 V, 0 C, low)
     - ff_cold_caplow_lowsupply (ff, 1.6 V, 0 C, low)
     - ff_hot_caphigh (ff, 1.95 V, 70 C, high)
     - ff_hot_lowsupply (ff, 1.6 V, 70 C, low)
   * - Nonlinearity (%FS, at most 0.3)
     - 0.171
     - 0.211
     - 0.260
     - 0.207
     - 0.207
     - 0.162
   * - Tail margin (mV, at least 50)
     - 113
     - 92.8
     - 161
     - 137
     - 174
     - 155
   * - Settling (ns, at most 140)
     - 106
     - 101
     - 85.2
     - 94.2
     - 95.2
     - 93.8
   * - Tail loop phase margin (degrees)
     - 71.7
     - 71.0
     - 69.2
     - 66.6
     - 70.0
     - 66.9
   * - Start-up (us, at most 5)
     - 1.36
     - 1.21
     - 1.16
     - 1.17
     - 1.28
     - 1.10
   * - f0 (MHz, 1.5 to 2.5)
     - 1.79
     - 2.22
     - 2.21
     - 2.20
     - 1.74
     - 2.19
   * - Sensitivity (MHz/V, 3.0 to 5.0)
     - 3.25
     - 4.31
     - 4.73
     - 4.36
     - 3.45
     - 4.05
   * - Function (%FS, at most 2)
     - 0.66
     - 0.77
     - 0.82
     - 0.79
     - 0.58
     - 0.58

Findings of simulation
----------------------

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
   * - S4
     - Both comparators pulsed S and R to the rail while VBN rose at power-up, in every ss_cold sample looked at, because the stage-2 sink pulled stage2 down as fast as the input pair pulled stage1. The latch's reset dominance hid it until one of 100 samples released R 2 ns before S, set the latch and gave two FOUT edges within 26 ns of enable.
     - serious
     - The comparator's stage-2 sink M7 runs at a quarter of the tail (W=0.5 L=2), so stage1 falls first and stage2 stays above 1 V in the samples that failed.
     - startup bench, 20 samples at ss_cold in CI (row startup_mismatch) and 100 with ``make mismatch``.
     - Met: no early edge in 100 samples (mismatch table below). f0 fell by 1.5 to 3% with the slower stage-2 fall.

Mismatch runs
-------------

Run once with ``make mismatch``, vfc_gm extracted and the other blocks from their schematics, fixed seeds 1 to N of ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Command
     - Figure
     - Worst
     - Range
     - Sigma
   * - ``signoff sim signoff/vfc.toml startup --corner ss_cold --samples 100``
     - Start-up (us, at most 5)
     - 1.432
     - 1.320 to 1.432
     - 0.021
   * - same run
     - f0 after start-up (MHz, 1.5 to 2.5)
     - 1.686
     - 1.686 to 1.877
     - 0.040
   * - ``signoff sim signoff/vfc.toml gm_offset --corner tt --samples 100``
     - Input offset (mV), sigma at most 5
     - 16.8
     - -13.9 to 16.8
     - 4.35
   * - ``signoff sim signoff/vfc.toml gm_dc --corner tt --samples 30``
     - Nonlinearity (%FS)
     - 0.620
     - 0.222 to 0.620
     - 0.099
   * - same run
     - IP + IN at zero input (uA)
     - 9.48
     - 9.48 to 10.50
     - 0.24
   * - same run
     - DA - DC at zero input (mV)
     - 5.82
     - 1.58 to 5.82
     - 0.99

The nonlinearity over 30 samples misses the 0.3 %FS aim set for the tail loop (0.46 on the first cut's schematic, 0.47 on this schematic, 0.62 on the extracted core, with other draws). DA - DC spreads by 1.0 mV, from the replica loop's sense (IP + IN spreads by 2.4%) and from M2 to M4, whose area was halved for DR11. The aim is listed in signoff/pending as a recorded figure; the specification's row is met at every corner and crossing.
