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
     - Met at every crossing: K 3.25 (ss_hot_caphigh) to 4.73 MHz/V (ff_cold_caplow), f0 1.74 to 2.22 MHz. No crossing needed a mend, so none is kept as a CI row. With the delay compensation and C re-centred (R4.2), K runs from 3.33 to 4.77 MHz/V and f0 from 1.76 to 2.21 MHz (crossings table).
   * - DR2
     - The tail's ratio error is amplified into Gm and S (I1C = 8 Is + Ib - Itail). At ss_cold S sat at the tail's knee.
     - serious
     - A slow common-mode loop sets the tail so that IP + IN equals a 2Is replica. The fixed tail runs at low current density for a small Vdsat.
     - gm_dc prints S, Vds1, the tail's Vds - Vdsat and Gm at every corner; rows gm_tail_margin and gm_tail_margin_mismatch (20 ss_cold samples).
     - Met. S 0.162 / 0.213 / 0.261 V and tail margin 92 / 135 / 172 mV at ss_cold / tt / ff_hot; worst of 20 ss_cold samples 74 mV. The tail reference now holds its Vds at S (DR12).
   * - DR3
     - The offset budget used too good a matching coefficient; the plan's sizes gave 5.8 mV.
     - serious
     - 2Is sources pfet_01v8_lvt at 480 um2 behind cascodes, M1 at 36 um2. M2 to M4 were 120 um2 in nfet_01v8 and are now 60 um2 (DR11).
     - gm_offset, 30 samples at tt (row gm_offset_sigma); 100 samples with ``make mismatch``.
     - Met on the extracted core: 3.34 mV over the 30 CI samples and 3.41 mV over 100 samples. Before power-down the same core gave 4.96 and 4.35 mV with other draws (R3.3).
   * - DR4
     - About 1.7 pF on GA makes a 25 ns differential time constant, against the old 50 ns settling limit.
     - serious
     - The stability row asks for 1% within 140 ns and also covers the tail loop with a common-mode step.
     - gm_step at every corner (row gm_stability).
     - Met on the extracted core: 83 to 103 ns, set by the differential step (DR11).
   * - DR5
     - C sized without the delay put f0 and K off centre.
     - moderate
     - C Vth = I0 (1 - 2 td f0) / (2 f0); C and I0 are set from the tt run.
     - vfc bench at tt, f0 within 3% of 2.05 MHz.
     - Replaced by DR30: with the delay cancelled, C Vth = I0 / (2 f0), and C1 and C2 are 37.6 um squares. f0 1.968 MHz and K 4.01 MHz/V at tt.
   * - DR6
     - Small IP/IN mirrors in the relax core widen the f0 spread.
     - moderate
     - Output diodes and copies are pfet_01v8_lvt W=60 L=8 (480 um2).
     - startup bench, 20 samples at ss_cold (row f0_mismatch).
     - Met: 1.67 to 1.87 MHz over the 20 CI samples, 1.69 to 1.88 MHz over 100 before power-down (``make mismatch``).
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
     - Met: 1.39 to 1.51 us over the 20 CI samples at ss_cold (the bias now starts with EN), 1.32 to 1.43 us over 100 before power-down (``make mismatch``).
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
     - The drawn core is 10,700 um2 (LVS figure vfc_gm.area_um2), inside the 0.011 mm2 target of DR16. The undrawn blocks are estimated at 35,000 um2 (``python3 scripts/area_estimate.py 10700``, their device area scaled by the core's ratio of drawn to gate area), about 0.046 mm2 for the converter, which misses the 0.025 mm2 target and stands in signoff/pending.
   * - R2.1
     - The 50 mV common-mode step cannot show that the slow tail loop is stable: it barely disturbs IP + IN, so a poorly damped loop would pass.
     - moderate
     - A bench that disturbs the loop directly: a 10% step of the 2Is replica current, with the overshoot of IP + IN held to 10% at every corner.
     - gm_loop at every corner (project row tail_loop_overshoot).
     - Met: overshoot 0.20 / 1.05 / 1.63% at tt / ss_cold / ff_hot on the extracted core. The first loop rang by 15 to 80%, and again by up to 37% once the tail stopped moving with S (DR12), which led to the present compensation.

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
     - Met. At tt the block runs give Gm = 21.06 uA/V, I0 = 10.20 uA (at the capacitor node, C1 charging with the node held at 0.45 V), charge path gain 0.985, C = 2.745 pF at VC1 with its loads, Vth = 0.914 V and td = 6.92 ns. The equation then gives K = GAIN Gm f0 (1 - 2 td f0) / I0 = 3.90 MHz/V against 3.92 from the transistors, and f = 1.187 / 1.978 / 2.751 MHz at -200 / 0 / +200 mV against 1.186 / 1.975 / 2.754 MHz from the converter bench vfc. The worst error is 0.15 / 0.08 / 0.48% at tt / ss_cold / ff_hot.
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
     - Core met: 10,700 um2 (102.0 x 104.7 um), from ``signoff run signoff/vfc_gm.toml``. The converter's estimate, about 0.046 mm2 with the enlarged tail-loop sense and the larger C1 and C2, misses its 0.025 mm2 target (DR10).
   * - DR17
     - The CPU budget left out rows added since the plan, and a crossing added as a corner of signoff/vfc.toml would run every row that has no corners list.
     - moderate
     - Crossings run from their own configuration, crossings/crossings.toml, outside CI. A mended crossing would enter CI in a configuration of its own.
     - The CI run's wall time, printed by .ci/run.
     - A clean clone with the model bench, the counter testbench and the flow ran .ci/run in 294 s of wall time on 8 cores. The model bench takes about 45 s a corner and the flow about 70 s.

Findings of the third review: power-down, margins and the later milestones
---------------------------------------------------------------------------

R3.1 to R3.5 came from runs of the first three milestones on a clean clone, outside CI. DR18 to DR25 came from reading the plans for power-down, the slow-sensor range and the drawn converter against the as-built netlists. DR19 to DR21 belong to the slow-sensor range in the circuit, which is built, and DR23 and DR24 to its model and counter, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R3.1
     - ``make sim`` on a fresh clone exits 2, because the converter benches simulate the drawn core and the sim target did not build it.
     - serious
     - ``make sim`` builds the layout first, and .ci/run runs ``make sim`` on its clean checkout before ``make test``.
     - .ci/run.
     - Met in the CI run.
   * - R3.2
     - With EN low the converter still drew 95.7 / 93.9 / 98.3 uA at tt / ss_cold / ff_hot.
     - serious
     - Power-down: vfc_bias pulls VBN and VBNC to VSS and VBP and VBPC to VDD while EN is low, vfc_relax pulls VCM to VSS, and FOUT and both capacitors stay low as before.
     - standby (rows standby_current and standby_current_tt), wake, wake_f0, restart.
     - Met: 0.027 / 0.016 / 0.705 uA at tt / ss_cold / ff_hot. Wake 1.36 to 1.49 us and f0 1.67 to 1.88 MHz over 20 ss_cold samples. Restart error 0.46 / 0.27 / 0.25%.
   * - R3.3
     - The offset row stood on a 1% margin (4.96 mV over the 30 CI samples).
     - moderate
     - Find the offset by device group and aim at 4.0 mV over 100 samples.
     - ``make mismatch`` (gm_offset over 100 samples and offset_budget over 30), recorded below.
     - 3.41 mV over 100 samples and 3.34 mV over the 30 CI samples. This figure was not won by a change of the core: the devices added to vfc_bias ahead of vfc_gm in the netlist gave every sample new draws, and the same core gave 4.35 mV over 100 samples before. The measured budget (design notes, "Offset budget") agrees with the hand budget within 0.3 mV a term, 3.47 mV root sum against 3.5.
   * - R3.4
     - The nonlinearity row fails per sample: 0.222 to 0.620 %FS over 30 tt samples.
     - serious
     - Row gm_nonlinearity_mismatch, with the levers of DR22.
     - gm_dc over 30 tt samples in CI.
     - Not met after three attempts: 0.206 to 0.506 %FS, 14 of 30 above 0.3, listed in signoff/pending. The spread comes from the M2/M3 split (design notes, "Nonlinearity over mismatch").
   * - R3.5
     - K moved about 20 %/V of supply, through the M2/M3 split and the uncascoded VBP branch.
     - serious
     - The VBP branch is cascoded. Output cascodes were built and drawn, met the row, and were taken out because the offset over the CI samples rose to 5.13 mV.
     - k_drift at every corner (row sensitivity_supply_drift).
     - Not met after three attempts: 16.8 / 17.5 / 14.6 %/V at tt / ss_cold / ff_hot, listed in signoff/pending (design notes, "Gain against supply").
   * - DR18
     - VCM floated in power-down on MCC, so MTV would wake fully on before the 2Is sources.
     - serious
     - MPD pulls VCM to VSS while EN is low (W=0.42 L=1, MCC empty within 1 us).
     - wake_no_latch_p and wake_no_latch_n (20 ss_cold samples each), and wake_vcm once with VCM forced to each rail.
     - Met: starved device at 29.7 mV or more over the 20 samples. With VCM forced to 0 and to 1.6 V at the start of power-down (``signoff sim signoff/vfc.toml wake_vcm --corner ss_cold --at vcm_start=0,1.6``) VCM is below 0.1 uV when EN rises, and the converter wakes in 1.447 and 1.437 us with f0 1.772 and 1.774 MHz.
   * - DR19
     - Quarter-area units double the slow range's offset.
     - serious
     - A second NMOS set for the slow range.
     - gm_offset_slow.
     - Met: the slow set has the fast set's gate area at a quarter of its W/L, and its offset sigma is 3.38 mV over the 30 CI samples at tt (extracted core).
   * - DR20
     - The drawn arrays cannot be quartered in common centroid.
     - serious
     - The slow set is its own small array.
     - LVS, gm_step in both ranges.
     - Met: the slow set is its own common-centroid array in its own isolated p-well, and LVS of vfc_gm matches with both sets. On the extracted core gm_step reads 105 / 116 / 97 ns at tt / ss_cold / ff_hot (91 / 103 / 83 before the slow set was drawn, design notes, "Slow range") and gm_step_slow 268 / 298 / 251 ns against 560 (CI).
   * - DR21
     - Switching RANGE live crosses the second state's region.
     - serious
     - RANGE taken in only while EN is low.
     - range_switch, wake_slow_no_latch_p and _n.
     - Met: RANGE toggled while converting at full scale moves the frequency by at most 0.039% before the next power-down, and after it the frequency lies in the new range's window within 0.59 of its wake limit (range_switch, every corner, both directions). The slow set's starved device keeps 32.6 mV or more after a wake at +-200 mV over 20 ss_cold samples (CI).
   * - DR22
     - An in-core error amplifier with 45 um2 input devices misses the mismatch row.
     - serious
     - 200 um2 input devices, or a better-matched replica.
     - gm_dc over 30 tt samples.
     - The replica was enlarged instead (MSP and MSN at four times the area). Group runs showed that IP + IN is not where the spread is, so the amplifier was not built. See R3.4.
   * - DR23
     - A 64,000-cycle window wraps in the 14-bit cycle counter.
     - moderate
     - A 16-bit cycle counter.
     - Exact counter cases.
     - Not built (slow range in the counter).
   * - DR24
     - The model restarts at once after EN, the transistors do not.
     - moderate
     - A wake delay in the model.
     - Model bench and a counter case.
     - Not built (slow range in the model). The wake figures above are the transistors' own.
   * - DR25
     - Switching VBN to VSS would starve the IREF diode through RF.
     - moderate
     - MSW opens between RF and VBN, so MNR keeps IREF.
     - standby, which prints the IREF pin's voltage.
     - Met: the pin sits at 0.756 / 0.783 / 0.724 V at tt / ss_cold / ff_hot in power-down.

Findings of the fourth review: the converter's static linearity
----------------------------------------------------------------

R4.1 to R4.3 came from runs of milestone four on a clean clone, outside CI. DR26 to DR31 came from reading the plan for the delay compensation against the netlists, the model bench's block figures and the crossings file. Figures in the status column come from ``signoff sim`` runs of the named bench on the present converter (vfc_gm extracted, the other blocks from their schematics), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R4.1
     - The converter bench read its zero level 2 to 4.5 us after EN, while the bias that EN starts was still settling (0.19% at tt, 0.22% at ff_hot), and the drift bench read f0 early in the same way.
     - serious for the figures
     - The vfc bench holds zero input for 8 us and reads it from 5.5 us, every later level 1.5 us after its step. The drift bench reads its low supply 5 us after EN and its high supply 3 us after the step, over eight periods each. A deck parameter dwell scales every level's time.
     - vfc and drift in CI; the same benches with ``--at dwell=2`` once.
     - Met. With twice the dwell (``signoff sim signoff/vfc.toml vfc --corner tt --at dwell=1,2``, and drift likewise) every frequency agrees within 0.05% (design notes, "Static linearity").
   * - R4.2
     - Nine levels deviated from the endpoint line by 0.75 / 0.73 / 0.72 %FS, a bow from a loop delay of 8.0 / 9.0 / 7.4 ns, against 0.216 / 0.209 / 0.197 for the transconductor.
     - serious for the product
     - A faster comparator (loop delay near 2.4 ns on the model bench) and RD1 and RD2 of res_high_po in series with the capacitors, C re-centred.
     - vfc_static at every corner (row function_static, at most 0.3 %FS), once at the six crossings.
     - Met at the locked corners: 0.219 / 0.240 / 0.196 %FS, residual delay +0.23 / +0.73 / -0.06 ns. Missed at one crossing, ss_cold_caplow (0.329 %FS, table below), listed in signoff/pending.
   * - R4.3
     - The two open project rows had no written limit.
     - moderate
     - Each analysed with figures from runs (design notes, "Gain against supply" and "Nonlinearity over mismatch").
     - gm_dc prints IOUTP, GB and their difference at full scale, and the bow and S parts of the deviation.
     - The per-sample nonlinearity trades directly against the offset or the settling row, and carries its three attempts as out_of_reach. The supply drift is not shown out of reach: a fourth attempt on the schematic came within 2.92 %/V and needs a redrawn core, so its row stays open.
   * - DR26
     - Rd sized for half the capacitor would reverse the bow and push K to 5.29 MHz/V at ff_cold_caplow.
     - serious
     - Rd from the measured delay and C on the capacitor's side: RD1 and RD2 are res_high_po W=0.69 L=1.55, 1.24 kOhm at tt by the model bench, for 2.4 ns of comparator delay.
     - vfc_static, which prints the residual delay of a fit.
     - Met. Residual delay +0.23 / +0.73 / -0.06 ns at tt / ss_cold / ff_hot. An Rd of 2.52 kOhm (W=0.69 L=4.3) with the new comparator left -3.1 / -3.4 / -3.7 ns and 0.40 / 0.39 / 0.52 %FS.
   * - DR27
     - Rd C follows the poly and MIM corners and td the MOS corner, supply and temperature, so they part at the crossings.
     - serious
     - td shortened from 6.9 to 2.4 ns (comparator and latch on the model bench, tt), so the part Rd cannot follow shrank with it.
     - vfc_static at ss_cold_caplow and ff_hot_caphigh with ``make crossings``.
     - Residual delay +1.92 ns at ss_cold_caplow (0.329 %FS, missed) and -1.72 ns at ff_hot_caphigh (0.283 %FS, met), against +4.75 and -1.35 ns with the old comparator.
   * - DR28
     - The model kept the whole delay while the transistors lost it, so model_agreement would fail by about 3.8% at +200 mV.
     - serious
     - RD is a model parameter, measured as the drop across RD1 on a free ramp of C1 divided by the zero-input charge current, and the half-period is C Vth / Ichg + td - RD C.
     - Model bench at every corner (row model_agreement); known-answer tests in tests/test_model.py.
     - Met: 0.47 / 0.61 / 0.39% at tt / ss_cold / ff_hot (``signoff sim signoff/vfc.toml model --corner tt,ss_cold,ff_hot``), with RD 1240 / 1372 / 1099 Ohm; every corner in CI.
   * - DR29
     - One analysis had been offered for two rows, and the input stage's own drop was not analysed.
     - serious
     - Each row has its own analysis. gm_dc prints the room above the splitters' drains, and the bow and S parts of the deviation.
     - gm_dc at ss_cold (room 28 mV at +200 mV) and over 30 tt samples.
     - Done (design notes). A shorter relax input diode gives 125 to 200 mV more room on paper, but its sense then drifts with supply.
   * - DR30
     - K rises about twice as fast as f0 when the delay goes, so re-centring with I0 would leave K at 4.99 MHz/V at ff_cold_caplow.
     - moderate
     - C1 and C2 grew from 36.7 to 37.6 um squares (5% more), I0 unchanged.
     - vfc at the six crossings.
     - Met: K 3.33 to 4.77 MHz/V and f0 1.76 to 2.21 MHz at the crossings; K 4.01 / 3.53 / 4.44 MHz/V and f0 1.968 / 1.740 / 2.217 MHz at the locked corners.
   * - DR31
     - A fixed Rd removes only a quarter of the slow range's delay.
     - moderate
     - RD1 sits between VC1 and the capacitor, so a second section can be added between RD1 and C1T with a switch across it (design notes, "Static linearity").
     - vfc_static with RANGE high.
     - Met: RD switches. RDS1 and RDS2 sit under the capacitors and an NMOS shorts each to VSS in the fast range (design notes, "Slow range"). vfc_static_slow gives 0.219 / 0.231 / 0.195 %FS with a residual delay of -0.09 / +0.47 / +0.09 ns, and vfc_static 0.208 / 0.226 / 0.192 %FS (CI).

Crossings
---------

Run once with ``make crossings`` (``signoff run crossings/crossings.toml``) before power-down, vfc_gm extracted and the other blocks from their schematics. Each cell is the bench figure at that crossing; every one meets the specification's limit.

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

The converter benches were run again at the six crossings on the present converter (faster comparator, RD1 and RD2, C1 and C2 re-centred, settled readings), with ``signoff sim crossings/crossings.toml vfc vfc_static``. gm_dc, gm_step, gm_loop_ac and startup were not run again, since vfc_gm and its load did not change.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_caphigh
     - ss_cold_caplow
     - ff_cold_caplow
     - ff_cold_caplow_lowsupply
     - ff_hot_caphigh
     - ff_hot_lowsupply
   * - f0 (MHz, 1.5 to 2.5)
     - 1.763
     - 2.184
     - 2.195
     - 2.182
     - 1.766
     - 2.207
   * - Sensitivity (MHz/V, 3.0 to 5.0)
     - 3.33
     - 4.41
     - 4.77
     - 4.43
     - 3.56
     - 4.17
   * - Function, five levels (%FS, at most 2)
     - 0.17
     - 0.32
     - 0.25
     - 0.23
     - 0.28
     - 0.14
   * - Static linearity, nine levels (%FS, at most 0.3)
     - 0.179
     - 0.329 (missed)
     - 0.256
     - 0.241
     - 0.283
     - 0.174
   * - Residual delay of the fit (ns)
     - +0.39
     - +1.92
     - +0.22
     - +0.80
     - -1.72
     - +0.46

The miss is listed in signoff/pending (crossing_function_static). At ss_cold_caplow the slow transistors lengthen the comparator's delay while the low resistors and capacitors shorten RD C, which leaves 1.92 ns. A first run with 2 ns time steps also read 0.312 %FS at ff_cold_caplow, which the 1 ns steps of the present benches do not repeat (design notes, "Simulation").

The whole crossings configuration was run again with the slow range built (``make crossings``, that is ``signoff run crossings/crossings.toml``, once), vfc_gm extracted with both sets and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_caphigh
     - ss_cold_caplow
     - ff_cold_caplow
     - ff_cold_caplow_lowsupply
     - ff_hot_caphigh
     - ff_hot_lowsupply
   * - Transconductor nonlinearity (%FS, at most 0.3)
     - 0.170
     - 0.210
     - 0.252
     - 0.197
     - 0.200
     - 0.154
   * - Settling, gm_step (ns, at most 140)
     - 114
     - 107
     - 98
     - 103
     - 108
     - 101
   * - Tail loop phase margin (degrees, at least 45)
     - 76
     - 76
     - 67
     - 67
     - 69
     - 66
   * - Start-up (us, at most 5)
     - 1.43
     - 1.31
     - 1.22
     - 1.22
     - 1.34
     - 1.17
   * - f0 (MHz, 1.5 to 2.5)
     - 1.765
     - 2.185
     - 2.196
     - 2.183
     - 1.768
     - 2.209
   * - Sensitivity (MHz/V, 3.0 to 5.0)
     - 3.34
     - 4.42
     - 4.78
     - 4.44
     - 3.57
     - 4.18
   * - Function, five levels (%FS, at most 2)
     - 0.15
     - 0.30
     - 0.24
     - 0.22
     - 0.29
     - 0.15
   * - Static linearity, nine levels (%FS, at most 0.3)
     - 0.172
     - 0.314 (missed)
     - 0.244
     - 0.235
     - 0.281
     - 0.175
   * - Residual delay of the fit (ns)
     - +0.12
     - +1.68
     - +0.07
     - +0.66
     - -1.82
     - +0.48
   * - Slow set's nonlinearity, gm_dc_slow (%FS, at most 0.3)
     - 0.208
     - 0.256
     - 0.278
     - 0.234
     - 0.228
     - 0.190
   * - Slow f0, vfc_slow (MHz, 0.375 to 0.625)
     - 0.451
     - 0.557
     - 0.546
     - 0.543
     - 0.440
     - 0.551
   * - Slow sensitivity, vfc_slow (MHz/V, 0.75 to 1.25)
     - 0.900
     - 1.194
     - 1.2502 (missed)
     - 1.189
     - 0.930
     - 1.119
   * - Slow function, five levels (%FS, at most 2)
     - 0.18
     - 0.28
     - 0.26
     - 0.23
     - 0.26
     - 0.17
   * - Slow static linearity, nine levels (%FS, at most 0.3)
     - 0.181
     - 0.287
     - 0.254
     - 0.227
     - 0.238
     - 0.169
   * - Slow residual delay of the fit (ns)
     - +0.45
     - +3.42
     - +0.25
     - +1.37
     - -3.60
     - +0.85

Two figures miss. The fast range's static linearity at ss_cold_caplow improved from 0.329 to 0.314 %FS and stays in signoff/pending (crossing_function_static). The slow range's sensitivity at ff_cold_caplow reads 1.2502 MHz/V against 1.25, because the slow reference was widened by 5% to centre f0 (design notes, "Slow range"). Units of W=3.8 in place of 3.75 would take about 1% off and leave f0 at the locked corners near 0.49 / 0.44 / 0.55 MHz; that change was not made or run, and the miss is listed in signoff/pending (crossing_sensitivity_slow). In the slow range the residual delay at the crossings spreads about twice as far as in the fast range, since the comparators' share of the loop delay is four times larger, but the static linearity holds 0.3 %FS at every crossing.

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
     - Met: at least 29.7 mV across the starved device in CI; at least 26.7 mV over the 600 samples outside CI, with no sample latched.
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
     - Met: no early edge in 100 samples (mismatch table below). f0 fell by 1.5 to 3% with the slower stage-2 fall. The faster comparator of R4.2 replaced the weak sink with a detector on VBN, which holds the tail, stage1 and the stage-2 sink at VSS while VBN is low. Over the 20 ss_cold samples (``signoff sim signoff/vfc.toml startup wake --corner ss_cold --samples 20``) start-up took 1.41 to 1.54 us and the wake 1.38 to 1.52 us, with no early edge. The 100-sample start-up run was not repeated for it.

Mismatch runs
-------------

Run with ``make mismatch`` on the converter before power-down, vfc_gm extracted and the other blocks from their schematics, fixed seeds 1 to N of ``signoff sim``. The present converter was run with the same commands for gm_offset (100 samples), offset_budget (30) and gm_dc (30, the CI row); its figures follow the first table. startup over 100 samples was not run again.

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

The nonlinearity over 30 samples misses the 0.3 %FS aim set for the tail loop (0.46 on the first cut's schematic, 0.47 on this schematic, 0.62 on the extracted core, with other draws). DA - DC spreads by 1.0 mV, from the replica loop's sense (IP + IN spreads by 2.4%) and from M2 to M4, whose area was halved for DR11. That aim is now the CI row gm_nonlinearity_mismatch, which stays in signoff/pending (R3.4). The specification's row is met at every corner and crossing.

Present converter (power-down, cascoded VBP branch, enlarged tail-loop sense):

.. list-table::
   :header-rows: 1

   * - Command
     - Figure
     - Worst
     - Range
     - Sigma
   * - ``signoff sim signoff/vfc.toml gm_offset --corner tt --samples 100``
     - Input offset (mV), sigma at most 5
     - -9.90
     - -9.90 to 8.33
     - 3.41
   * - ``signoff sim signoff/vfc.toml offset_budget --corner tt --samples 30``
     - Input offset by device group (mV)
     -
     - M1A/B 1.42, M2 1.50, M3 0.90, M4 1.80, 2Is sources 1.93, all 3.34
     -
   * - ``signoff sim signoff/vfc.toml gm_dc --corner tt --samples 30`` (CI row gm_nonlinearity_mismatch)
     - Nonlinearity (%FS)
     - 0.506
     - 0.206 to 0.506 (14 above 0.3)
     - 0.080

The offset fell from 4.35 to 3.41 mV over 100 samples with no change to vfc_gm. The devices added to vfc_bias come ahead of the core in the testbench, so every sample drew new values for it, and the sigma of this circuit moves with the draw by more than its nominal 7% (design notes, "Offset budget").

Slow range, run with ``make mismatch``'s two new commands on the present converter (vfc_gm extracted with both sets, the other blocks from their schematics):

.. list-table::
   :header-rows: 1

   * - Command
     - Figure
     - Worst
     - Range
     - Sigma
   * - ``signoff sim signoff/vfc.toml gm_offset_slow --corner tt --samples 100``
     - Slow set's input offset (mV), sigma at most 5
     - -11.14
     - -11.14 to 10.77
     - 4.19
   * - ``signoff sim signoff/vfc.toml gm_dc_slow --corner tt --samples 30``
     - Slow set's nonlinearity (%FS)
     - 0.726
     - 0.210 to 0.726
     - 0.117
   * - same run
     - IP + IN at zero input (uA)
     - 2.46
     - 2.46 to 2.78
     - 0.069
   * - same run
     - DA - DC at zero input (mV)
     - 5.54
     - 1.37 to 5.54
     - 1.09

The slow set's offset is 3.38 mV over the 30 CI samples and 4.19 mV over 100, against 5 mV and the plan's 4.6 mV (DR19). Its nonlinearity per sample spreads like the fast set's (gm_nonlinearity_mismatch, R3.4), from the same bow of the M2/M3 split, a little wider because IP + IN spreads by 2.7% against 2.4%. No row holds the slow set's nonlinearity per sample, and its nominal rows are met at every corner and crossing. In the present CI run the fast set's offset reads 4.50 mV over 30 samples (3.34 before), with every device of vfc_bias and the slow set drawing values ahead of it; the 100-sample run of gm_offset was not repeated.
