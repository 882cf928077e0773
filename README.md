# VFC: voltage-to-frequency converter hard IP on SKY130

The converter turns a differential sensor voltage (+-200 mV at 0.9 V common mode) into a pulse rate of about 2 MHz with 4 MHz/V, from 1.6 to 1.95 V and 0 to 70 C, with no trim. A triode-region transconductor with Vgs compensation converts the input into a current, a two-capacitor relaxation core integrates it against a reference threshold, and an SR latch alternates the capacitors. This release is the first cut of the whole converter on transistors, simulated from the schematic.

```
VINP,VINN --> vfc_gm --IOUTP,IOUTN--> vfc_relax --VC1--> vfc_comp(1) --S--> vfc_latch --> FOUT
                 ^  <------ VCM ------    ^  ^   --VC2--> vfc_comp(2) --R-->    |
IREF -----> vfc_bias --VBN,VBNC,VBP,VBPC--+  +------------ Q,QB ---------------+
VREF --------------------------------------------------> (comparator threshold)
EN ---------------------------------------------------------------------------> vfc_latch, vfc_relax
```

## Results

From the schematic (kit junction areas, 1 fF wire load inside a block and 10 fF between blocks), in the run `make test` makes (`signoff run signoff/vfc.toml`). Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, res and cap high), ff_hot (ff, 1.95 V, 70 C, res and cap low).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Zero-input frequency (vfc) | 1.5 to 2.5 MHz | 2.011 | 1.796 | 2.261 | met |
| Sensitivity (vfc) | 3.0 to 5.0 MHz/V | 3.88 | 3.47 | 4.24 | met |
| Function, deviation from the endpoint line (vfc) | at most 2 %FS | 0.42 | 0.51 | 0.40 | met |
| Supply current, bench reference excluded (vfc) | at most 120 uA | 103.2 | | | met |
| Transconductor nonlinearity (gm_dc) | at most 0.3 %FS, extracted core | 0.19 | 0.20 | 0.17 | met on the schematic; core not drawn |
| Transconductor offset sigma, 30 samples (gm_offset) | at most 5 mV, extracted core | 3.33 | | | met on the schematic; core not drawn |
| Settling to 1% after a differential and a common-mode step (gm_stability) | at most 140 ns | 428 | 419 | 434 | open |
| Start-up, each of 20 samples (startup) | at most 5 us | | 0.81 to 1.39 | | met |
| Zero-input frequency after start-up, each of 20 samples (startup) | 1.5 to 2.5 MHz | | 1.70 to 1.90 | | met |
| Tail Vds - Vdsat (gm_dc), project row | at least 50 mV | 125 | 90; 67 worst of 20 samples | 157 | met |
| Tail loop overshoot after a 10% replica step (gm_loop), project row | at most 10% | 0.1 | 0.8 | 5.9 | met |
| Starved input device's Vds after full-scale start-up (startup_p, startup_n), project rows | at least 5 mV | 38 | 31; 29 worst of 20 samples | 47 | met |

Stretch rows: the transconductor nonlinearity misses 0.1 %FS (0.20 worst). The supply drift row is printed as not measured, because its bench steps the supply from 1.6 V to 1.95 V instead of using each corner's supply; `signoff sim signoff/vfc.toml drift --corner tt` gives 0.94 %/V at tt (2.007 MHz at 1.6 V, 2.013 MHz at 1.95 V), a figure outside the sign-off.

Not built yet, and listed in signoff/pending: the real-number model and its agreement row, the gated counter with its bench, reset test and flow, the drawn vfc_gm core with its analog configuration, and three of the four planted faults. One circuit fault is in place: tests/faults/sense_one_side.patch wires both common-mode sense devices to IOUTP, and `signoff run` checks that the gm_nonlinearity row then fails. The crossings of the corners have not been run.

## Commands

| Command | Does |
|---|---|
| `make sim` | Netlists the cells and runs the converter at tt, printing the frequency at -200, -100, 0, +100 and +200 mV |
| `make test` | Everything CI runs: the measurement tests, the netlists, and `signoff run` on each configuration in signoff/ |

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of signoff/vfc.toml at its corners and samples; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending. It also needs ngspice, xschem, python3 and the sky130A kit under PDK_ROOT (default /opt/pdk). `.ci/run` installs missing Debian packages and calls `make test`.

## Layout of the sources

| Path | Contents |
|---|---|
| xschem/ | Leaf cells vfc_bias, vfc_gm, vfc_relax, vfc_comp, vfc_latch (.sch, .sym), typed out by xschem/cells.py from its device tables; each device has the reason for its size beside it |
| spice/vfc.spice | Top level, hand-written, with the inter-block wire loads |
| benches/ | ngspice decks, one per bench; benches/measure/ holds the measurement code they share |
| tests/ | Known-answer tests of the measurement code (tests/cases/ holds their decks) |
| signoff/ | vfc.toml (benches, project rows), vfc.limits.toml (locked rows and corners), pending |
| doc/ | design_review.rst (review findings and their status), design-notes.md (failures met and their fixes) |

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

The transconductor follows the triode V-I converter paper ("The complete circuit"). M1A, M1B and M1C (nfet_01v8_lvt, body tied to their common source S in an isolated p-well) run in triode. Cascodes M2A/B and splitters M3A/B share gate and source, and their cross-coupled drains with the diodes M4A/B copy each Vgs so that Vds1A = Vds1B = Vds1C, which holds only while IP + IN equals one 2Is source current. A slow loop compares half of IP + IN in vfc_relax with two fingers of a 2Is source and sets part of the tail. M5, the Vb diode, is a standard-threshold device against the low-threshold M1C. Gm = Is / (Vovb - Vds1 / 2) is about 20 uA/V.

vfc_relax mirrors IP and IN from lvt diodes, adds I0 (4.3/4 of the 10 uA bias unit) and steers Ichg = I0 + IP - IN into C1 (Q low) or C2 (Q high), each a 36.7 um square cap_mim_m3_1. The comparators are two-stage with an lvt NMOS pair and a 5 uA tail. The latch is NOR-based and reset-dominant, with EN low forcing Q low, and it also resolves S and R high together to reset.

Findings of the review and of the first simulations are in doc/design_review.rst, and failures met while building in doc/design-notes.md. Nothing here was drawn or extracted yet.
