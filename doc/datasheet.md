# VFC: voltage-to-frequency converter hard IP for SKY130

The VFC turns a differential sensor voltage into a pulse rate for a wearable biosensor chip. At 0 V differential input it runs near 2 MHz, and it moves by about 4 MHz/V over +-200 mV at a 0.9 V common mode. It works from 1.6 to 1.95 V and 0 to 70 C with no trim. A gated counter turns the pulse rate into a 12-bit code over a 1 ms window of the 16 MHz system clock.

The input stage is a triode-region transconductor with Vgs compensation, after the triode V-I converter paper (section "The complete circuit"). Triode devices M1A and M1B take the floating input, and cascodes hold their drain-source voltage equal to that of a third triode device, M1C, so the differential output current stays linear in the input. A two-capacitor relaxation core integrates the charge current I0 + (IP - IN) against the reference VREF, and an SR latch alternates the capacitors. A resistor Rd in series with each capacitor makes the comparator see the threshold Rd C early, which cancels the delay of the comparator and latch, so the converter keeps close to its transconductor's linearity.

```
VINP,VINN --> vfc_gm --IOUTP,IOUTN--> vfc_relax --VC1--> vfc_comp(1) --S--> vfc_latch --> FOUT --> vfc_counter --> code
                 ^  <------ VCM ------    ^  ^   --VC2--> vfc_comp(2) --R-->    |                 ^
IREF -----> vfc_bias --VBN,VBNC,VBP,VBPC--+  +------------ Q,QB ---------------+             clk, start
VREF --------------------------------------------------> (comparator threshold)
EN ---------------------------------------------------------------------------> vfc_latch, vfc_relax
```

The output frequency is

    Ichg = I0 + GAIN * (IP - IN),   IP - IN = Gm (Vd - Vos), clamped to +-2 Is
    f    = Ichg / (2 (C Vth + (td - Rd C) Ichg))

with Vd = VINP - VINN, C the capacitance at one capacitor node, Vth the comparator threshold, td the delay of comparator and latch, and Rd the series resistor of each capacitor (RD1, RD2). The real-number model model/vfc_model.sv implements these equations, and its parameters are measured at each corner (see "Model").

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 to 1.95 V |
| VSS | ground | |
| VINP, VINN | input | Differential input, +-200 mV around 0.9 V |
| IREF | input | Reference current, 10 uA into the pin |
| VREF | input | Threshold of both comparators, 0.9 V |
| EN | input | High runs the converter. Low powers it down: bias lines off, VCM, both capacitors and FOUT low |
| RANGE | input | High selects the slow range at about a quarter of f0, K and the supply current. It is taken in only while EN is low. With EN high while VDD rises, the converter starts in the slow range whatever RANGE is, and fails the zero-input frequency and sensitivity rows until EN is next low |
| FOUT | output | Rail-to-rail, about 50% duty, f0 + K Vd |

This datasheet gives the fast range (RANGE low). The slow range's rows and their figures are in the README's results table, until its model parameters and the counter's longer window are added here.

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.6 to 1.95 V |
| EN at power-up | low while VDD rises, until VDD is within 1.6 to 1.95 V |
| Temperature | 0 to 70 C |
| Input | +-200 mV differential at 0.9 V common mode, each input through 10 kOhm |
| IREF | 10 uA from its own supply, not counted in the supply current |
| VREF | 0.9 V through 1 kOhm |
| FOUT load | 25 fF (counter input and wire) |

Every figure below was simulated under these conditions at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.95 V, 70 C, resistors and capacitors low).

## Figures

Source: vfc_gm is its extracted layout (Magic, capacitance only), and vfc_bias, vfc_relax, vfc_comp and vfc_latch are schematics with the kit's junction areas, 1 fF of wire load inside a block and 10 fF between blocks. Run: "CI" is `signoff run signoff/vfc.toml` (and signoff/vfc_gm.toml for the core) as `make test` runs it; "mismatch" is `make mismatch`.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Zero-input frequency f0 (MHz) | 1.5 to 2.5 | 1.970 | 1.742 | 2.219 | CI, bench vfc |
| Sensitivity K (MHz/V) | 3.0 to 5.0 | 4.02 | 3.54 | 4.45 | CI, bench vfc |
| Deviation of f from its endpoint line at five inputs (%FS) | at most 2 | 0.22 | 0.21 | 0.22 | CI, bench vfc |
| Supply current, IREF excluded (uA) | at most 120 | 100.8 | | | CI, bench vfc |
| Transconductor nonlinearity (%FS) | at most 0.3 | 0.218 | 0.211 | 0.199 | CI, bench gm_dc |
| Transconductor offset, sigma of 30 samples (mV) | at most 5 | 4.50 | | | CI, bench gm_offset |
| Settling to 1% after a full-scale differential and a 50 mV common-mode step (ns) | at most 140 | 105 | 116 | 97 | CI, bench gm_step |
| Start-up from enable to the second FOUT edge, each of 20 samples (us) | at most 5 | | 1.44 to 1.52 | | CI, bench startup |
| f0 after start-up, each of 20 samples (MHz) | 1.5 to 2.5 | | 1.69 to 1.80 | | CI, bench startup |
| Model against transistors, worst at -200, 0 and +200 mV (%) | at most 3 | 0.41 | 0.58 | 0.35 | CI, bench model |
| Transconductor nonlinearity, stretch (%FS) | at most 0.1 | 0.218 | 0.211 | 0.199 | CI, bench gm_dc; missed |
| f0 supply drift, 50 mV either side of the corner's supply (%/V) | at most 2, stretch | 2.13 | 4.34 | 0.78 | CI, bench drift; missed at tt and ss_cold |

Project rows, also judged in CI:

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Static linearity, deviation of f from its endpoint line at nine settled inputs (%FS) | at most 0.3 | 0.208 | 0.226 | 0.192 | CI, bench vfc_static |
| Residual loop delay of a fit to the nine inputs (ns) | | -0.02 | +0.42 | -0.11 | CI, bench vfc_static |
| Tail sink Vds - Vdsat over the input range (mV) | at least 50 | 136 | 93; 73 worst of 20 samples | 173 | CI, bench gm_dc |
| Tail loop overshoot after a 10% replica step (%) | at most 10 | 0.4 | 1.2 | 0.4 | CI, bench gm_loop |
| Tail loop phase margin (degrees) | at least 45 | 71 | 79 | 66 | CI, bench gm_loop_ac |
| Starved input device's Vds after start-up at +200 / -200 mV (mV) | at least 5 | 42 | 33; 28.5 worst of 20 samples | 52 | CI, benches startup_p, startup_n |
| Transconductor nonlinearity, each of 30 samples (%FS) | at most 0.3 | 0.199 to 0.448 | | | CI, bench gm_dc; open |
| Sensitivity drift over 1.6 to 1.95 V (%/V) | at most 2 | 20.2 | 22.0 | 17.9 | CI, bench k_drift; open |

The offset sigma is 4.50 mV over the 30 CI samples. Before the slow range was added the same fast set gave 3.34 mV over 30 and 3.41 mV over 100 samples, and 4.35 mV over 100 before power-down, with other draws of the same device models (design notes, "Offset budget"); the 100-sample run was not repeated on the present converter. Over 30 samples at tt the transconductor's nonlinearity runs from 0.199 to 0.448 %FS, above its 0.3 %FS project row, which stays open; the spread is a bow from the two halves of the core, and its analysis is in doc/design-notes.md. K moves 18 to 22 %/V with the supply, against the project row's 2 %/V, which stays open too. The host must correct for it, with K at the two ends of the supply range (k_drift, CI, the -200 and +200 mV levels at each supply):

| K (MHz/V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| at 1.6 V | 3.86 | 3.54 | 4.18 |
| at 1.95 V | 4.14 | 3.82 | 4.45 |
| coefficient (%/V) | 20.2 | 22.0 | 17.9 |

At the six crossings of the ranges (`signoff run crossings/crossings.toml`, once) K runs from 3.34 to 4.78 MHz/V and f0 from 1.77 to 2.21 MHz. The static linearity misses 0.3 %FS at one of them, 0.314 at ss_cold_caplow, which is listed as open (doc/design_review.rst, "Crossings").

Every converter level is read once the converter has settled: the zero level 5 us after EN, which also starts the bias, and every later level 1.5 us after its step. With twice the dwell the frequencies agree within 0.025% (doc/design-notes.md, "Static linearity").

![Output frequency against input at the three corners](frequency.png)

![Converter deviation from its endpoint line at nine settled levels](static_deviation.png)

![Transconductor deviation from its endpoint line](gm_deviation.png)

![Start-up at ss_cold](startup.png)

The four plots are made by `make plots` (scripts/plots.py), which runs the benches vfc_static, gm_dc and startup through `signoff sim` at the corners shown, with no mismatch.

Period jitter is not quoted: no .noise run of the converter was made.

## Power-down

EN low powers the converter down. In vfc_bias, MSW opens between RF and VBN, so the IREF diode MNR keeps its current while VBN and VBNC are pulled to VSS and VBP and VBPC to VDD. vfc_relax pulls VCM to VSS, so the tail loop wakes from the same state as a cold start. FOUT stays low and both capacitors stay at VSS. The reference current keeps flowing into the IREF pin and is not counted in the supply current. EN rising restarts the bias lines, the tail loop and the oscillator together. The figures below come from vfc_gm's extracted layout with the other blocks as schematics, as in "Figures".

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Supply current with EN low, IREF excluded (uA) | at most 0.1 at tt, 1 at every corner | 0.028 | 0.016 | 0.761 | CI, bench standby |
| IREF pin voltage with EN low (V) | | 0.756 | 0.783 | 0.724 | CI, bench standby |
| Wake, EN rising to the second FOUT edge after 10 us of power-down (us) | at most 5 | 1.29 | 1.42 to 1.49 | 1.14 | CI, bench wake (20 samples at ss_cold); tt and ff_hot from `signoff sim ... wake --samples 0` |
| f0 after the wake (MHz) | 1.5 to 2.5 | 1.972 | 1.69 to 1.80 | 2.226 | as above |
| Starved input device's Vds after a wake at +200 / -200 mV (mV) | at least 5 | | 29.7 / 28.5 worst of 20 | | CI, benches wake_p and wake_n, 20 samples |
| First period after a 1 us power-down in mid-period, against f0 (%) | at most 5 | 1.07 | 0.32 | 0.54 | CI, bench restart |

A reading of 1 ms with its wake takes VDD x Idd x (t_wake + 1 ms) from the supply, 182 nJ at tt (1.8 V, 100.8 uA, 1.29 us). Between readings the converter draws 0.028 uA at tt, 50 nJ per second at 1.8 V. The chip's 10 uA reference is not included in either figure.

With VCM forced to 0 or to 1.6 V at the start of power-down (`signoff sim signoff/vfc.toml wake_vcm --corner ss_cold --at vcm_start=0,1.6`, once, outside CI), VCM is below 0.1 uV when EN rises, and the converter wakes in 1.447 and 1.437 us with f0 1.772 and 1.774 MHz.

## Model

model/vfc_model.sv has the ports of the converter except RANGE, with VINP and VINN as reals, and models the fast range only. It runs in Icarus (-g2012) and Verilator (--timing). EN low stops it at once with FOUT low. It clamps IP - IN to +-2 Is and schedules no edge while Ichg is zero or below, and it integrates the charge across input changes.

The model bench (bench model, `python3 benches/model.py`) measures the parameters from block runs at each corner and never from the converter's own frequency:

- Gm, Vos and 2 Is from vfc_gm with its bias and the vfc_relax input as load, at -200, 0 and +200 mV.
- I0 and the charge path's gain from the current into C1, with the node held at 0.45 V and C1 charging.
- C from an ac run at VC1 with C1 idle, so it holds the comparator's gate, the switch junctions and the wire load.
- Vth from a slow ramp at VC1, and td from a ramp at the zero-input slope to Q at half supply, with both comparators and the latch.
- Rd as the drop across RD1 on a free ramp of C1 at zero input, divided by the zero-input charge current. The few tens of ohms of MRN1, which shorts the slow range's section under C1, are left out.

It then runs the model in Icarus at the same inputs, and the converter bench vfc on transistors, whose -200, 0 and +200 mV levels are compared.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm (uA/V) | 21.07 | 21.05 | 20.59 |
| Vos (mV) | 0.00 | 0.00 | 0.00 |
| 2 Is (uA) | 9.95 | 9.88 | 10.02 |
| I0 (uA) | 10.20 | 10.20 | 10.19 |
| Charge path gain | 0.985 | 0.980 | 0.988 |
| C (pF) | 2.876 | 3.219 | 2.548 |
| Vth (V) | 0.902 | 0.910 | 0.902 |
| td (ns) | 2.40 | 2.94 | 2.07 |
| Rd (kOhm) | 1.240 | 1.372 | 1.099 |
| td - Rd C (ns) | -1.16 | -1.47 | -0.73 |
| f at -200 / 0 / +200 mV, transistors (MHz) | 1.165 / 1.970 / 2.775 | 1.033 / 1.742 / 2.450 | 1.330 / 2.219 / 3.110 |
| f at -200 / 0 / +200 mV, model (MHz) | 1.170 / 1.976 / 2.784 | 1.039 / 1.749 / 2.462 | 1.335 / 2.225 / 3.118 |
| f at -600 / +600 mV, model (MHz) | 0.078 / 3.890 | 0.088 / 3.427 | 0.063 / 4.401 |
| Worst error (%) | 0.41 | 0.58 | 0.35 |

The model's td is the comparator and latch alone, driven by a source at VC1, while the fit of vfc_static sees the whole loop, so td - Rd C comes out negative although the converter is compensated within a nanosecond. The model runs 0.3 to 0.6% fast at every level, most likely because C is measured with C1 idle and leaves out the charge switch's junctions. Vos is zero because the corners run without mismatch. At -600 mV the clamped current leaves I0 - GAIN 2 Is = 0.4 uA at tt, so the model slows to 78 kHz. The transistors were not run at +-600 mV.

## Counter

rtl/vfc_counter.sv counts the rising edges of FOUT during 16,000 cycles of the 16 MHz clock (1 ms) after start. FOUT passes a two-stage synchroniser and an edge detector. At the end of the window code and overflow are loaded and done is high for one cycle. The count saturates at 4,095, with overflow set once an edge arrives at 4,095. The highest frequency within the specification's limits, 3.5 MHz, gives at most 3,500 counts.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | Clock, 16 MHz |
| rst_n | input | 1 | Asynchronous reset, active low |
| start | input | 1 | Starts a window; ignored while one runs |
| fout | input | 1 | Converter output, asynchronous to clk |
| code | output | 12 | Rising edges counted in the last window |
| done | output | 1 | High for one cycle when code is valid |
| overflow | output | 1 | The count saturated at 4,095 |

The counter's testbench (tb/vfc_counter_tb.sv, bench counter) runs around the model with the tt parameters above. It checks code, overflow and the cycle of done in every case:

- The model at -200, 0 and +200 mV and at +-600 mV, against the model's own edges counted by the testbench (within one count).
- A model whose charge current is below zero at -600 mV (code 0), EN low from the start (code 0) and EN falling mid-window (the edges before it).
- Exact cases, with FOUT made by the testbench away from clock edges: edges placed at and beside both ends of the window, 4,094, 4,095 and 4,096 edges about saturation, and a 5 MHz FOUT (4,095 with overflow).
- start held high or pulsed while a window runs, and a reset in mid-window followed by a new start.

The reset test (tb/vfc_counter_reset_tb.sv) drives X on every input before reset and counts the output bits that are X or Z after it.

The counter goes through the stock OpenROAD flow for sky130hd (flow/, `make flow`). The SDC sets the 16 MHz clock, a fifth of the period for the logic outside on each input and output, and a false path from fout into the synchroniser. flow/run.sh times the routed counter at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate on cell and net delays, and counts routing DRC, antenna and KLayout DRC violations. Both corners are timed on the one set of parasitics that the stock flow extracts. The stock flow's LVS fails as installed and was not run.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Failed checks of the testbench | 0 | 0 | CI, bench counter |
| Output bits unknown after reset | 0 | 0 | CI, bench counter |
| Worst setup slack, slow and fast, 5% derate (ns) | at least 0 | 47.08 | CI, bench flow |
| Worst hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.211 | CI, bench flow |
| Routing, antenna and DRC violations | 0 | 0 | CI, bench flow |
| Standard cells | | 216 after synthesis; 314 routed, with 77 taps and without fill | flow run, 6_report.json |
| Cell area (um2) | | 2,496 on a 100 x 100 um die | flow run, 6_report.json |

The model also runs in Verilator (`--binary --timing`), with the same frequencies as in Icarus.

## Area

| Part | Area (um2) | Source |
|---|---|---|
| vfc_gm, drawn core with both sets | 17,513 (102.0 x 171.7 um) | LVS figure of `signoff run signoff/vfc_gm.toml` |
| vfc_relax, not drawn | 34,900 | estimate |
| vfc_bias, not drawn | 3,700 | estimate |
| vfc_comp (two), vfc_latch, not drawn | 150 | estimate |
| Converter | about 56,200 | drawn core plus estimates |

The estimate comes from `python3 scripts/area_estimate.py 17513`. It scales each undrawn block's gate and resistor area by the drawn core's ratio of area to gate area (4.45, which carries the two isolated p-wells, their rings and the hand-drawn wiring) and adds the capacitor plates. vfc_relax dominates, with C1 and C2 (2,828 um2), six W=60 L=8 PMOS mirror devices and the W=60 L=16 sense devices MSP and MSN. The earlier estimates of 39,500 and 45,700 um2 predate the enlarged sense and the slow set. The estimate is above the converter's 0.025 mm2 budget (design review, DR16). It is likely high, because the undrawn blocks need no isolated well, but it stands until they are drawn.

![Drawn vfc_gm core](vfc_gm_layout.png)

The drawn core is clean in KLayout's and Magic's DRC and matches its schematic in LVS. Antenna and density rules were not run on it.
