# VFC: voltage-to-frequency converter hard IP on SKY130

The converter turns a differential sensor voltage (+-200 mV at 0.9 V common mode) into a pulse rate of about 2 MHz with 4 MHz/V, from 1.6 to 1.95 V and 0 to 70 C, with no trim. A triode-region transconductor with Vgs compensation converts the input into a current, a two-capacitor relaxation core integrates it against a reference threshold, and an SR latch alternates the capacitors. A resistor in series with each capacitor cancels the comparator and latch delay, so the converter stays about as linear as its transconductor. The transconductor core vfc_gm is drawn in Magic and simulated from its extracted layout; the other blocks are simulated from their schematics. EN low powers the converter down to below 1 uA between readings. RANGE high selects a slow range for slow sensors, at about 0.5 MHz, 1 MHz/V and 26 uA. A real-number SystemVerilog model of the converter's fast range serves chip simulation, and a gated counter turns FOUT into a 12-bit code over 1 ms. doc/datasheet.md lists every figure with its source.

```
VINP,VINN --> vfc_gm --IOUTP,IOUTN--> vfc_relax --VC1--> vfc_comp(1) --S--> vfc_latch --> FOUT
                 ^  <------ VCM ------    ^  ^   --VC2--> vfc_comp(2) --R-->    |
IREF -----> vfc_bias --VBN,VBNC,VBP,VBPC--+  +------------ Q,QB ---------------+
VREF --------------------------------------------------> (comparator threshold)
EN ---------------------------------------------------------------------------> vfc_latch, vfc_relax
```

## Results

From the run that `make test` makes (`signoff run` on signoff/vfc.toml and signoff/vfc_gm.toml). vfc_gm is its extracted layout (capacitance only, Magic); vfc_bias, vfc_relax, vfc_comp and vfc_latch are schematics with kit junction areas, 1 fF wire load inside a block and 10 fF between blocks. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, res and cap high), ff_hot (ff, 1.95 V, 70 C, res and cap low).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Zero-input frequency (vfc) | 1.5 to 2.5 MHz | 1.970 | 1.742 | 2.219 | extracted core, schematic rest | met |
| Sensitivity (vfc) | 3.0 to 5.0 MHz/V | 4.02 | 3.54 | 4.45 | extracted core, schematic rest | met |
| Function, deviation from the endpoint line at five levels (vfc) | at most 2 %FS | 0.22 | 0.21 | 0.22 | extracted core, schematic rest | met |
| Supply current, bench reference excluded (vfc) | at most 120 uA | 100.8 |  |  | extracted core, schematic rest | met |
| Transconductor nonlinearity (gm_dc) | at most 0.3 %FS | 0.218 | 0.211 | 0.199 | extracted core | met |
| Transconductor offset sigma, 30 samples (gm_offset) | at most 5 mV | 4.50 |  |  | extracted core | met |
| Settling to 1% after a differential and a common-mode step (gm_step) | at most 140 ns | 105 | 116 | 97 | extracted core | met |
| Start-up, each of 20 samples (startup) | at most 5 us |  | 1.44 to 1.52 |  | extracted core, schematic rest | met |
| Zero-input frequency after start-up, each of 20 samples (startup) | 1.5 to 2.5 MHz |  | 1.69 to 1.80 |  | extracted core, schematic rest | met |
| Static linearity, nine settled levels (vfc_static), project row | at most 0.3 %FS | 0.208 | 0.226 | 0.192 | extracted core, schematic rest | met |
| Supply current with EN low (standby), project rows | at most 0.1 uA at tt, 1 uA at every corner | 0.028 | 0.016 | 0.761 | extracted core, schematic rest | met |
| Wake after 10 us of power-down, each of 20 samples (wake), project row | at most 5 us |  | 1.42 to 1.49 |  | extracted core, schematic rest | met |
| Zero-input frequency after the wake, each of 20 samples (wake), project row | 1.5 to 2.5 MHz |  | 1.69 to 1.80 |  | extracted core, schematic rest | met |
| Starved input device's Vds after a wake at +200 / -200 mV, each of 20 samples (wake_p, wake_n), project rows | at least 5 mV |  | 29.7 / 28.5 worst |  | extracted core, schematic rest | met |
| First period after a 1 us power-down in mid-period, against f0 (restart), project row | within 5% | 1.07 | 0.32 | 0.54 | extracted core, schematic rest | met |
| Transconductor nonlinearity, each of 30 samples (gm_dc), project row | at most 0.3 %FS | 0.199 to 0.448 |  |  | extracted core | open, signoff/pending |
| Sensitivity drift over 1.6 to 1.95 V (k_drift), project row | at most 2 %/V | 20.2 | 22.0 | 17.9 | extracted core, schematic rest | open, signoff/pending |
| Tail Vds - Vdsat (gm_dc), project row | at least 50 mV | 136 | 93; 73 worst of 20 samples | 173 | extracted core | met |
| Tail loop overshoot after a 10% replica step (gm_loop), project row | at most 10% | 0.4 | 1.2 | 0.4 | extracted core | met |
| Tail loop phase margin (gm_loop_ac), project row | at least 45 degrees | 71 | 79 | 66 | extracted core | met |
| Starved input device's Vds after full-scale start-up (startup_p, startup_n), project rows | at least 5 mV | 42 | 33; 28.5 worst of 20 samples | 52 | extracted core, schematic rest | met |
| Slow range: zero-input frequency (vfc_slow), project row | 0.375 to 0.625 MHz | 0.495 | 0.443 | 0.554 | extracted core, schematic rest | met |
| Slow range: sensitivity (vfc_slow), project row | 0.75 to 1.25 MHz/V | 1.065 | 0.953 | 1.167 | extracted core, schematic rest | met |
| Slow range: function at five levels (vfc_slow), project row | at most 2 %FS | 0.22 | 0.23 | 0.22 | extracted core, schematic rest | met |
| Slow range: supply current (vfc_slow), project row | at most 30 uA | 26.5 |  |  | extracted core, schematic rest | met |
| Slow range: static linearity, nine settled levels (vfc_static_slow), project row | at most 0.3 %FS | 0.219 | 0.231 | 0.195 | extracted core, schematic rest | met |
| Slow set's nonlinearity (gm_dc_slow), project row and vfc_gm row | at most 0.3 %FS | 0.250 | 0.259 | 0.225 | extracted core | met |
| Slow set's tail Vds - Vdsat (gm_dc_slow), project row | at least 50 mV | 139 | 104 | 171 | extracted core | met |
| Slow set's offset sigma, 30 samples (gm_offset_slow), project row | at most 5 mV | 3.38 |  |  | extracted core | met |
| Slow set's settling after a differential and a common-mode step (gm_step_slow), project row | at most 560 ns | 268 | 298 | 251 | extracted core | met |
| Slow range: wake, each of 20 samples (wake_slow), project row | at most 20 us |  | 4.96 to 5.40 |  | extracted core, schematic rest | met |
| Slow range: zero-input frequency after the wake, each of 20 samples (wake_slow), project row | 0.375 to 0.625 MHz |  | 0.418 to 0.459 |  | extracted core, schematic rest | met |
| Slow range: starved input device's Vds after a wake at +200 / -200 mV, each of 20 samples (wake_slow_p, wake_slow_n), project rows | at least 5 mV |  | 32.6 / 35.1 worst |  | extracted core, schematic rest | met |
| RANGE toggled while converting at full scale: frequency change before the power-down (range_switch), project row | at most 0.5% | 0.0005 | 0.004 | 0.039 | extracted core, schematic rest | met |
| After that power-down: margin inside the new range's output window / time to the third edge against the new wake limit (range_switch), project rows | at least 0% / at most 1 | 13.9 / 0.50 | 10.5 / 0.59 | 8.4 / 0.41 | extracted core, schematic rest | met |
| Model against transistors at -200, 0 and +200 mV (model) | at most 3% | 0.41 | 0.58 | 0.35 | model from block runs at the corner, extracted core, schematic rest | met |
| Counter testbench around the model, failed checks (counter) | 0 | 0 |  |  | model, RTL in Icarus | met |
| Counter outputs unknown after reset (counter) | 0 | 0 |  |  | RTL in Icarus | met |
| Counter setup slack at slow and fast, 5% derate (flow) | at least 0 ns | 47.08 |  |  | routed counter, sky130hd | met |
| Counter hold slack at slow and fast, 5% derate (flow) | at least 0 ns | 0.211 |  |  | routed counter, sky130hd | met |
| Counter routing, antenna and DRC violations (flow) | 0 | 0 |  |  | routed counter, sky130hd | met |

The drawn core is 17,513 um2 (102.0 x 171.7 um, LVS figure of `signoff run signoff/vfc_gm.toml`) with both transconductor sets, clean in KLayout's and Magic's DRC and matched by LVS. Antenna and density rules were not run. The undrawn blocks are estimated at 38,700 um2 by scaling their device area with the core's ratio of drawn to gate area (`python3 scripts/area_estimate.py 17513`), about 0.056 mm2 for the converter against the 0.025 mm2 budget; this estimate stands in signoff/pending until the blocks are drawn.

Every converter level is read once the converter has settled, the zero level 5 us after EN and every later level 1.5 us after its step; with twice the dwell the frequencies agree within 0.025% (doc/design-notes.md, "Static linearity"). The static linearity row (nine levels, bench vfc_static) holds the converter near its transconductor's 0.2 %FS: the comparators' delay is 2.4 ns at tt (model bench, CI), and RD1 and RD2 cancel what is left, with a residual delay of -0.02 / +0.42 / -0.11 ns at tt / ss_cold / ff_hot by vfc_static's fit (CI, extracted core and schematic rest). The slow range's benches run the same decks with RANGE high and four times the dwell, and its residual is -0.09 / +0.47 / +0.09 ns (vfc_static_slow, CI).

Stretch rows: the transconductor nonlinearity misses 0.1 %FS (0.218 worst). The zero-input frequency's supply drift, measured 50 mV either side of each corner's own supply, is 2.13 / 4.34 / 0.78 %/V against 2 %/V, missed at tt and ss_cold (CI, bench drift). The faster comparator's threshold follows the supply more than the old one's (design notes), which also raised K's drift.

Power-down draws 0.028 uA at tt (CI, bench standby), and a 1 ms reading with its wake takes about 182 nJ from the supply at tt, from the CI supply current and the wake time of `signoff sim signoff/vfc.toml wake --corner tt --samples 0` (1.29 us, extracted core, schematic rest, doc/datasheet.md). Two project rows stay open (doc/design-notes.md). The nonlinearity of each of 30 tt samples carries its three attempts as out_of_reach: its spread is a bow from the M2/M3 split, and shrinking it costs the offset or the settling row. K's drift with supply (20.2 / 22.0 / 17.9 %/V) is not shown out of reach: output cascodes with a lower sense ratio came to 1.82 / 2.92 / 0.07 %/V on the schematic, and need a redrawn core.

The offset is 4.50 mV over the 30 CI samples, where it was 3.34 mV before the slow range; the core's fast set did not change, but the devices added to vfc_bias and the slow set draw their values ahead of it in each sample, and 100 samples gave 3.41 mV on the previous draw (`signoff sim signoff/vfc.toml gm_offset --corner tt --samples 100`, not repeated). The slow set's offset is 3.38 mV over 30 CI samples and 4.19 mV over 100 (`make mismatch`). The offset budget by device group is in doc/design-notes.md.

Outside CI, `make crossings` runs gm_dc, gm_step, gm_loop_ac, startup, vfc, vfc_static, vfc_slow, vfc_static_slow and gm_dc_slow at six crossings of the ranges, and `make mismatch` runs 100 samples of startup, gm_offset and gm_offset_slow, and 30 of gm_dc, gm_dc_slow and the offset budget. Their figures are in doc/design_review.rst. At the crossings on the present converter (`signoff run crossings/crossings.toml`, once) K runs from 3.34 to 4.78 MHz/V and f0 from 1.77 to 2.21 MHz, and in the slow range K from 0.90 to 1.2502 MHz/V and f0 from 0.440 to 0.557 MHz. Two figures miss by a little and stand in signoff/pending: the fast range's static linearity at ss_cold_caplow (0.314 %FS against 0.3) and the slow range's sensitivity at ff_cold_caplow (1.2502 MHz/V against 1.25).

Five planted faults are [[fault]] entries of signoff/vfc.toml and signoff/vfc_gm.toml, and each is caught: tests/faults/sense_one_side.patch (common-mode sense on one side, nonlinearity row), tests/faults/i0_sink_width.patch (the I0 sink drawn W=3.4 for 4.3, which moves the model's I0, f0 row at ss_cold), tests/faults/no_deep_nwell.patch (the core drawn without its deep n-well, LVS), tests/faults/slow_cascode_to_fast.patch (the slow set's Ib cascode MPBCS drawn onto the fast set's GC, slow nonlinearity row at 4.8 %FS) and tests/faults/counter_one_sync_stage.patch (the edge detector reading the first synchroniser stage, an exact case of the counter testbench).

## Commands

| Command | Does |
|---|---|
| `make sim` | Netlists the cells and runs the converter at tt, printing the frequency at -200, -100, 0, +100 and +200 mV |
| `make layout` | Draws the vfc_gm core with Magic from layout/vfc_gm.tcl into build/layout/ |
| `make test` | Everything CI runs: the measurement tests, the netlists, the layout, and `signoff run` on each configuration in signoff/ |
| `make crossings` | Outside CI: the shortest benches of both ranges at six crossings of the ranges (crossings/crossings.toml) |
| `make mismatch` | Outside CI: 100 samples of startup at ss_cold and of gm_offset and gm_offset_slow at tt, 30 of gm_dc, gm_dc_slow and the offset budget by device group at tt, written to build/mismatch/ |
| `make layout-png` | Renders doc/vfc_gm_layout.png from the drawn core with KLayout's Python |
| `make flow` | Runs the counter through the stock OpenROAD flow into build/flow/ and prints its slack and violations |
| `make plots` | Installs matplotlib if missing, runs vfc_static, gm_dc and startup through `signoff sim` and writes the datasheet's plots to doc/ |

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of signoff/vfc.toml at its corners and samples, and the drawn core's DRC, LVS and extracted nonlinearity in signoff/vfc_gm.toml; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending. It also needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, python3, the sky130A kit under PDK_ROOT (default /opt/pdk), and OpenROAD with Yosys and the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow). `.ci/run` installs missing Debian packages, stops if OpenROAD or its flow scripts are missing, and calls `make test`.

## Layout of the sources

| Path | Contents |
|---|---|
| xschem/ | Leaf cells vfc_bias, vfc_gm, vfc_relax, vfc_comp, vfc_latch (.sch, .sym), drawn in xschem; each device has the reason for its size beside it |
| layout/ | vfc_gm.tcl, the Magic script that places the kit's device generators and wires the core |
| spice/vfc.spice | Top level, hand-written, with the inter-block wire loads |
| model/ | vfc_model.sv, the real-number model of the converter |
| rtl/ | vfc_counter.sv, the gated counter |
| tb/ | The counter's testbench around the model, its reset test and run.sh |
| flow/ | config.mk, SDC and scripts of the counter's OpenROAD flow |
| benches/ | ngspice decks, one per bench; benches/measure/ holds the measurement code they share; benches/model.py and benches/model/ are the model bench |
| tests/ | Known-answer tests of the measurement code and of the model (tests/cases/ holds their decks), and the planted faults (tests/faults/) |
| signoff/ | vfc.toml (benches, project rows), vfc.limits.toml (locked rows and corners), vfc_gm.toml (the drawn core), pending |
| crossings/ | crossings.toml, the crossings of the ranges, run outside CI |
| scripts/ | layout_png.py (the layout picture), plots.py (the datasheet's plots), area_estimate.py (area of the undrawn blocks) |
| doc/ | datasheet.md with its plots, design_review.rst (review findings, crossings and mismatch runs), design-notes.md (failures met and their fixes) |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 1.95 V |
| VSS | ground | |
| VINP, VINN | input | Differential input, +-200 mV around 0.9 V |
| IREF | input | Reference current, 10 uA into the pin |
| VREF | input | Threshold of both comparators, 0.9 V |
| EN | input | High runs the converter; low powers it down with the bias lines off, VCM and both capacitors at VSS and FOUT low |
| RANGE | input | High selects the slow range at about a quarter of f0, K and the current; taken in only while EN is low. With EN high while VDD rises, the converter starts in the slow range whatever RANGE is, and fails the zero-input frequency and sensitivity rows until EN is next low |
| FOUT | output | Rail-to-rail, f0 + K Vd |

## Design

The transconductor follows the triode V-I converter paper ("The complete circuit"). M1A, M1B and M1C (nfet_01v8_lvt, body tied to their common source S in an isolated p-well) run in triode. Cascodes M2A/B and splitters M3A/B share gate and source, and their cross-coupled drains with the diodes M4A/B copy each Vgs so that Vds1A = Vds1B = Vds1C, which holds only while IP + IN equals one 2Is source current. M2 to M4 share the isolated p-well, with their body at S. The tail mirrors a 5 uA reference MTR whose drain is held at S by the follower MK (its gate is GC, at M5's current density), so the tail's current does not move when S follows the input common mode. CXP and CXN (1 pF each, from the inputs to S) carry the floating stack along with a common-mode step. A slow loop compares half of IP + IN in vfc_relax with two fingers of a 2Is source and trims the tail through MTV. M5, the Vb diode, is a standard-threshold device against the low-threshold M1C. Gm = Is / (Vovb - Vds1 / 2) is about 21 uA/V.

The core is drawn with M1A, M1B and M1C in a two-row common centroid (A B C over C B A) and M2 to M4 in two mirrored rows, all in one isolated p-well over deep n-well. The slow set repeats that arrangement in a second isolated p-well above it, and its tail sits in its own substrate ring. The PMOS sources are one row of interdigitated W=20 units between the fast set's cascodes above and the slow set's cascodes below, so each source feeds both. CXP, CXN, CXPS and CXNS form a column at the left edge, and IOUTP and IOUTN leave on separate metal4 columns at the top.

![vfc_gm layout](doc/vfc_gm_layout.png)

EN low powers the converter down. vfc_bias opens MSW between RF and VBN, so the IREF diode keeps its current, and pulls VBN and VBNC to VSS and VBP and VBPC to VDD. vfc_relax pulls VCM to VSS through MPD, so the tail loop wakes from the cold-start state. The VBP branch MN1 sits under the lvt cascode MN1C, whose gate is the IREF pin, so its current does not follow VDD and the branch still starts alone.

RANGE high selects the slow range. vfc_bias takes RANGE in through a latch that is transparent only while EN is low, so a change while converting waits for the next wake. In the slow range three more copies of the IREF diode share IREF, so every bias line carries about a quarter of its current, and the cascode gate line VBPC passes to VBPCS in place of VBPCF. vfc_gm has a second NMOS set (M1AS to M4BS, M5S, its own tail, CXPS and CXNS) at the fast set's gate area and a quarter of its W/L, drawn in its own isolated p-well, and the shared 2Is, Ib and tail-reference sources are steered into one set or the other by their cascodes. In vfc_relax a second resistor section (RDS1, RDS2) sits between each capacitor's bottom plate and VSS, in series with RD1 and RD2, and an NMOS shorts it in the fast range, because the comparators' delay grows about four times at a quarter of their bias. CXPS and CXNS reach SS through switches that only SLOW closes, so they do not load the inputs in the fast range.

vfc_relax mirrors IP and IN from lvt diodes, adds I0 (4.3/4 of the 10 uA bias unit) and steers Ichg = I0 + IP - IN into C1 (Q low) or C2 (Q high), each a 37.6 um square cap_mim_m3_1 behind its own series resistor RD1 or RD2 (res_high_po, 1.24 kOhm at tt). When charging starts the comparator's node steps up by Ichg RD, so the threshold comes RD C earlier at every current, which cancels the loop delay of about 2.4 ns. The comparators are two-stage with a small lvt NMOS pair whose tail starves while the input is far below VREF, and a second stage whose pull-down runs through a 12 uA sink. A detector on VBN holds both stages at VSS while the bias is off or starting, so their outputs stay low then. The latch is NOR-based and reset-dominant, with EN low forcing Q low, and it also resolves S and R high together to reset.

Findings of the review and of simulation are in doc/design_review.rst, and failures met while building in doc/design-notes.md. Only vfc_gm is drawn; the rest of the converter is simulated from its schematics. The datasheet gives the fast range; the slow range's figures are in the table above.
