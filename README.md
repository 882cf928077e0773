# VFC: voltage-to-frequency converter hard IP on SKY130

The converter turns a differential sensor voltage (+-200 mV at 0.9 V common mode) into a pulse rate of about 2 MHz with 4 MHz/V, from 1.6 to 1.95 V and 0 to 70 C, with no trim. A triode-region transconductor with Vgs compensation converts the input into a current, a two-capacitor relaxation core integrates it against a reference threshold, and an SR latch alternates the capacitors. The transconductor core vfc_gm is drawn in Magic and simulated from its extracted layout; the other blocks are simulated from their schematics. A real-number SystemVerilog model of the converter serves chip simulation, and a gated counter turns FOUT into a 12-bit code over 1 ms. doc/datasheet.md lists every figure with its source.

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
| Zero-input frequency (vfc) | 1.5 to 2.5 MHz | 1.981 | 1.772 | 2.185 | extracted core, schematic rest | met |
| Sensitivity (vfc) | 3.0 to 5.0 MHz/V | 3.94 | 3.46 | 4.30 | extracted core, schematic rest | met |
| Function, deviation from the endpoint line (vfc) | at most 2 %FS | 0.65 | 0.68 | 0.73 | extracted core, schematic rest | met |
| Supply current, bench reference excluded (vfc) | at most 120 uA | 98.6 | | | extracted core, schematic rest | met |
| Transconductor nonlinearity (gm_dc) | at most 0.3 %FS | 0.222 | 0.212 | 0.206 | extracted core | met |
| Transconductor offset sigma, 30 samples (gm_offset) | at most 5 mV | 4.96 | | | extracted core | met |
| Settling to 1% after a differential and a common-mode step (gm_step) | at most 140 ns | 95 | 109 | 86 | extracted core | met |
| Start-up, each of 20 samples (startup) | at most 5 us | | 1.32 to 1.42 | | extracted core, schematic rest | met |
| Zero-input frequency after start-up, each of 20 samples (startup) | 1.5 to 2.5 MHz | | 1.72 to 1.87 | | extracted core, schematic rest | met |
| Tail Vds - Vdsat (gm_dc), project row | at least 50 mV | 137 | 93; 70 worst of 20 samples | 174 | extracted core | met |
| Tail loop overshoot after a 10% replica step (gm_loop), project row | at most 10% | 0.1 | 1.1 | 1.4 | extracted core | met |
| Tail loop phase margin (gm_loop_ac), project row | at least 45 degrees | 70 | 72 | 69 | extracted core | met |
| Starved input device's Vds after full-scale start-up (startup_p, startup_n), project rows | at least 5 mV | 42 | 33; 28 worst of 20 samples | 53 | extracted core, schematic rest | met |
| Model against transistors at -200, 0 and +200 mV (model) | at most 3% | 0.16 | 0.09 | 0.12 | model from block runs at the corner, extracted core, schematic rest | met |
| Counter testbench around the model, failed checks (counter) | 0 | 0 | | | model, RTL in Icarus | met |
| Counter outputs unknown after reset (counter) | 0 | 0 | | | RTL in Icarus | met |
| Counter setup slack at slow and fast, 5% derate (flow) | at least 0 ns | 47.08 | | | routed counter, sky130hd | met |
| Counter hold slack at slow and fast, 5% derate (flow) | at least 0 ns | 0.211 | | | routed counter, sky130hd | met |
| Counter routing, antenna and DRC violations (flow) | 0 | 0 | | | routed counter, sky130hd | met |

The drawn core is 10,700 um2 (102.0 x 104.7 um, LVS figure of `signoff run signoff/vfc_gm.toml`), clean in KLayout's and Magic's DRC and matched by LVS; Magic extracts 1.62 pF of wiring and well capacitance in it. Antenna and density rules were not run. The undrawn blocks are estimated at 28,800 um2 by scaling their device area with the core's ratio of drawn to gate area (`python3 scripts/area_estimate.py 10700`), about 0.040 mm2 for the converter against the 0.025 mm2 budget; this estimate stands in signoff/pending until the blocks are drawn.

Stretch rows: the transconductor nonlinearity misses 0.1 %FS (0.222 worst). The supply drift, measured 50 mV either side of each corner's own supply, is 0.36 / 1.82 / 0.79 %/V against 2 %/V.

The offset row meets its limit with little margin: 4.96 mV over the 30 CI samples and 4.35 mV over 100 samples (`make mismatch`). The settling row, which once stood open at 434 ns, is met since the tail reference holds its Vds at S and the stack is carried by feed-forward capacitors (doc/design-notes.md).

Outside CI, `make crossings` runs gm_dc, gm_step, gm_loop_ac, startup and vfc at six crossings of the ranges, and `make mismatch` runs 100 samples of startup and gm_offset and 30 of gm_dc. Their figures are in doc/design_review.rst. Every crossing met the specification's limits (K 3.25 to 4.73 MHz/V). Over 100 samples at ss_cold the start-up takes 1.32 to 1.43 us and f0 is 1.69 to 1.88 MHz. The worst nonlinearity over 30 samples at tt, 0.62 %FS on the extracted core, misses the 0.3 %FS aim set for the tail loop; it is a recorded figure outside CI and stands in signoff/pending.

Four planted faults are [[fault]] entries of signoff/vfc.toml and signoff/vfc_gm.toml, and each is caught: tests/faults/sense_one_side.patch (common-mode sense on one side, nonlinearity row), tests/faults/i0_sink_width.patch (the I0 sink drawn W=3.4 for 4.3, which moves the model's I0, f0 row at ss_cold), tests/faults/no_deep_nwell.patch (the core drawn without its deep n-well, LVS) and tests/faults/counter_one_sync_stage.patch (the edge detector reading the first synchroniser stage, an exact case of the counter testbench).

## Commands

| Command | Does |
|---|---|
| `make sim` | Netlists the cells and runs the converter at tt, printing the frequency at -200, -100, 0, +100 and +200 mV |
| `make layout` | Draws the vfc_gm core with Magic from layout/vfc_gm.tcl into build/layout/ |
| `make test` | Everything CI runs: the measurement tests, the netlists, the layout, and `signoff run` on each configuration in signoff/ |
| `make crossings` | Outside CI: the shortest benches at six crossings of the ranges (crossings/crossings.toml) |
| `make mismatch` | Outside CI: 100 samples of startup at ss_cold and of gm_offset at tt, 30 of gm_dc at tt, written to build/mismatch/ |
| `make layout-png` | Renders doc/vfc_gm_layout.png from the drawn core with KLayout's Python |
| `make flow` | Runs the counter through the stock OpenROAD flow into build/flow/ and prints its slack and violations |
| `make plots` | Installs matplotlib if missing, runs vfc, gm_dc and startup through `signoff sim` and writes the datasheet's plots to doc/ |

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
| EN | input | High runs the oscillator; low stops it with FOUT low and both capacitors discharged |
| FOUT | output | Rail-to-rail, f0 + K Vd |

## Design

The transconductor follows the triode V-I converter paper ("The complete circuit"). M1A, M1B and M1C (nfet_01v8_lvt, body tied to their common source S in an isolated p-well) run in triode. Cascodes M2A/B and splitters M3A/B share gate and source, and their cross-coupled drains with the diodes M4A/B copy each Vgs so that Vds1A = Vds1B = Vds1C, which holds only while IP + IN equals one 2Is source current. M2 to M4 share the isolated p-well, with their body at S. The tail mirrors a 5 uA reference MTR whose drain is held at S by the follower MK (its gate is GC, at M5's current density), so the tail's current does not move when S follows the input common mode. CXP and CXN (1 pF each, from the inputs to S) carry the floating stack along with a common-mode step. A slow loop compares half of IP + IN in vfc_relax with two fingers of a 2Is source and trims the tail through MTV. M5, the Vb diode, is a standard-threshold device against the low-threshold M1C. Gm = Is / (Vovb - Vds1 / 2) is about 21 uA/V.

The core is drawn with M1A, M1B and M1C in a two-row common centroid (A B C over C B A) and M2 to M4 in two mirrored rows, all in one isolated p-well of 1,417 um2 over deep n-well; the PMOS sources and their cascodes are interdigitated units of W=20 below, the tail beside the well, and CXP and CXN at the left edge.

![vfc_gm layout](doc/vfc_gm_layout.png)

vfc_relax mirrors IP and IN from lvt diodes, adds I0 (4.3/4 of the 10 uA bias unit) and steers Ichg = I0 + IP - IN into C1 (Q low) or C2 (Q high), each a 36.7 um square cap_mim_m3_1. The comparators are two-stage with an lvt NMOS pair, a 5 uA tail and a 1.25 uA second-stage sink, so that their outputs stay low while the bias starts. The latch is NOR-based and reset-dominant, with EN low forcing Q low, and it also resolves S and R high together to reset.

Findings of the review and of simulation are in doc/design_review.rst, and failures met while building in doc/design-notes.md. Only vfc_gm is drawn; the rest of the converter is simulated from its schematics.
