# gmc_lpf4 and ecg_preamp sizing

## 1 Description

The filter is sized in Tcl under sizing/ before any layout. Each stage is a 2gm-C cell whose pole lies at I/(2π φt (nN + nP) C), so the sizing needs the weak-inversion slope factor n of both 5 V devices on this kit. The paper that the stage follows, "Micropower Low-Pass Filter for Medical Electronics Devices Application", gives n only for the process it was simulated on, so n is extracted here from ngspice operating points of sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 with their bulk on their source.

The sizing runs in three parts:

- paper.tcl holds the paper's equations (1), (2), (8), (15), (18) and (20).
- nextract.tcl runs the hand-written decks n_nfet.sp, n_pfet.sp, cap_unit.sp and stage_pair.sp of sizing/, and the mismatch decks mm_nfet.sp and mm_pfet.sp that it generates, each in its own folder with one ngspice thread.
- size.tcl takes the design inputs of section 4.1, writes params/gmc_lpf4.dict, the dicts of the filter's two mirrors, its capacitor array and its two stages (params/*_filter.dict) and sizing/n_table.txt through `make sizing` and `make views`, and fails when a corner edge keeps less than 8 % margin.

Every deck includes the kit's continuous MOS models (libs.tech/combined), exactly as sign-off's benches include them, so that the sizing and the signed-off benches simulate the same devices. The kit's binned corner models (libs.tech/ngspice) gave a unit current spread two to four times larger under mismatch, and a different one again when W and L were written as parameters. Every figure in this document comes from `make sizing` (`tclsh sizing/size.tcl build/sizing`, 20 s on one core of this machine) or from the tests of `make test` (tests/sizing.test), both on this commit. Sign-off's [[rebuilt]] check holds the committed dicts and table equal to the ones that CI rebuilds.

## 2 Equations of the reference paper

The worked values of "Micropower Low-Pass Filter for Medical Electronics Devices Application" are reproduced by the tests listed below, within the paper's printed rounding.

| Test                | Equation (section)   | Input                                      | Paper     | Computed  |
|---------------------|----------------------|--------------------------------------------|-----------|-----------|
| paper-single-pole   | (1), (2) (section 2) | gm 4.15e-7 S and 3.78e-7 S, 35 pF          | 899.54 Hz | 899.54 Hz |
| paper-cascade       | (15) (section 6)     | f1 = 901.12 Hz, N = 1 to 4                 | 901.12, 579.96, 459.41, 391.97 Hz | same |
| paper-r-corner      | (15), (20) (section 7) | N = 8, 200 Hz, 15 pF                     | 15.96 MΩ  | 15.96 MΩ  |
| paper-weak-form     | (8) (section 3.1)    | 15 nA, n 1.383 and 1.527, 35 pF, φt at 300 K | 906.68 Hz | 906.68 Hz |

Note that section 6 states R = 5.04 MΩ with 35 pF, which gives 902.24 Hz, not 901.12 Hz. The N = 1 to 4 values follow from f1 = 901.12 Hz, which is the input of the test, and a second test records the 902.24 Hz. Section 3.1's 906.68 Hz is met with φt = kT/q at 300 K, and 906.23 Hz results at 27 °C. A stage count below 1 or not whole, a capacitance of zero or below, and an argument that is not a number are refused with an error.

## 3 Slope factor n

### 3.1 Method

Each deck holds three copies of one device at 0.95, 1 and 1.05 times the current. A servo source drives each gate until its drain sits at 1.0 V from the source, so every copy carries its current at the same VDS, in weak inversion and saturation. From the operating point, n = I/(gm φt), with I the device's own current. A second estimate is the slope of ln I against VGS between the 0.95 and 1.05 copies, n = ΔVGS/(φt ln(1.05/0.95)). The two must agree within 3 %, or the extraction fails. A slope over a whole octave is not used (design review finding O3), because the PMOS n rises about 9 % per octave. A missing ngspice, a run that fails, and a value that is missing, repeated or not a number are each an error.

### 3.2 n table

The table below is sizing/n_table.txt in brief, for W/L = 4 µm/4 µm, the stage's device size, at tt. The paper's values from its figure 5 (section 3.1) stand beside it. They belong to the paper's own process at W/L = 2 µm/1 µm, so they are shown for comparison only. The two estimates of this kit agreed within 0.46 % at every point.

| Current  | nN at 0 °C | nN at 27 °C | nN at 70 °C | nP at 0 °C | nP at 27 °C | nP at 70 °C | Paper nN | Paper nP |
|----------|------------|-------------|-------------|------------|-------------|-------------|----------|----------|
| 3.333 nA | 2.249      | 2.243       | 2.213       | 1.962      | 1.949       | 1.936       |          |          |
| 15 nA    | 2.181      | 2.181       | 2.177       | 2.038      | 2.015       | 1.992       | 1.383    | 1.527    |
| 30 nA    | 2.136      | 2.137       | 2.137       | 2.101      | 2.068       | 2.033       | 1.422    | 1.613    |
| 60 nA    | 2.111      | 2.111       | 2.110       | 2.223      | 2.176       | 2.122       | 1.462    | 1.726    |
| 120 nA   | 2.148      | 2.143       | 2.136       | 2.455      | 2.386       | 2.303       | 1.514    | 1.898    |

At the paper's currents and 27 °C, this kit's nN lies 41 % to 58 % above the paper's and its nP 26 % to 32 % above. Sizing with the paper's n would put every pole about 1.4 times too high, so the filter is sized from this table. nN + nP lies between 4.15 and 4.21 at the stage current over the corners of section 4.3.

## 4 Sizing

### 4.1 Design inputs

The inputs below are the design section of size.tcl. The f3db limits are read from the locked specification, not typed in.

| Input                          | Value                          |
|--------------------------------|--------------------------------|
| Plan target f−3dB, tt, 27 °C   | 147 Hz                         |
| IBIAS                          | 10 nA                          |
| Stages, load on OUT            | 4, 1 pF                        |
| Starting capacitor per stage   | 15 pF                          |
| Stage devices (W/L)            | 4 µm/4 µm, NMOS and PMOS       |
| Fall followers' cascode (W/L)  | 16 µm/1.5 µm, halved over the two follower fingers (the datasheet of the primitives, section 5.1) |
| MIM units per stage            | 16 (two rows of eight in the 8 × 8 array) |
| Mirror ratio                   | whole units, at most 6 on a side, each branch four times (the mirror's common-centroid placement) |
| Feed of the PMOS mirror        | four stage currents, so that the PMOS mirror's gates follow VDDA ripple against the feed net's wiring |
| Mirror unit length             | at least 8 µm, because the PMOS mirror's output conductance carries most of the VDDA ripple to OUT |
| Mismatch limit                 | σ(f−3dB) at most 2.5 % (design review finding L2) |
| Corner edges                   | ss, 70 °C, high C and ff, 0 °C, low C |
| Margin at each edge            | at least 8 % (design review finding B2) |

### 4.2 Stage current and capacitor

The pole of every stage is I/(2π φt (nN + nP) C), from equation (8) with n at the stage current and temperature. C is the group's MIM units beside the wiring capacitance of the stage's node, which scripts/model_table.py sums from sign-off's extraction of the filter for both the sizing and the Verilog-A model (every extracted capacitor on x1, x2, x3 and OUT, couplings to other nodes included). The last stage carries the 1 pF load beside its capacitor, and the f−3dB of the four real poles is found by bisection on |H|² = 1/2. The capacitors are computed with the kit's MIM model at each capacitor corner, so its edge term is counted. The steps and their results for the hand sizing are listed below, from `make sizing` on the recentred filter.

| Step                                              | Result                                   |
|---------------------------------------------------|------------------------------------------|
| Current for 147 Hz with 15 pF                     | 3.513 nA                                 |
| Whole-unit ratio from IBIAS                       | 1:3, so 3.333 nA per stage               |
| nN + nP at 3.333 nA, tt, 27 °C                    | 4.192                                    |
| Node wiring in the extraction (x1, x2, x3, OUT)   | 378.8, 376.1, 379.7 and 366.3 fF         |
| MIM units per stage for 147 Hz beside the wiring  | 13.85 pF                                 |
| MIM unit                                          | 20.65 µm square, 0.8653 pF at tt         |
| Stage pole and f−3dB at tt, 27 °C                 | 344.0 Hz and 147.0 Hz                    |
| Typical f−3dB of equal edge margins (hand)        | 146.2 Hz                                 |

The hand sizing is the starting point of the recentring (section 4.7), which sets the unit that the filter is drawn with.

### 4.3 Corner edges

The f−3dB at the two corner edges is predicted below by hand for the 20.65 µm unit, with the stage current held at 3.333 nA, as an ideal reference and exact mirror ratios give it, and the wiring held at its typical value. The f3db row's limits are 105 Hz and 200 Hz.

| Edge | MOSFET corner | Temperature | C corner | C / C at tt | nN + nP | f−3dB    | Margin |
|------|---------------|-------------|----------|-------------|---------|----------|--------|
| slow | ss            | 70 °C       | high     | 1.1252      | 4.151   | 116.0 Hz | 10.5 % |
| fast | ff            | 0 °C        | low      | 0.8819      | 4.209   | 181.4 Hz | 9.3 %  |

The extracted filter drawn with this unit reads 1.0 % higher at tt and keeps 11.7 % and 8.5 % at the edges (section 4.7). The hand model leaves out the mirrors' output resistance, which puts the stage currents up to 1.7 % above IBIAS/3, and the devices' own capacitance on each node, and the extraction is the measurement that counts.

### 4.4 Mirror units

The f−3dB error from mismatch is the weighted sum of the four stage-current errors. The weights are d ln f−3dB / d ln p of each pole, 0.243 for the first three and 0.272 for the loaded last one. The NMOS mirror has 12 units on IBIAS, 4 for each fall stage and 16 for the feed of the PMOS mirror (12 4 4 16). The PMOS mirror has 16 units on its input and 4 on each rise output (16 4 4), so every unit carries 0.833 nA. The feed's 16 units enter the error of the rise stages in both mirrors. Each branch holds a multiple of four units because the mirror's placement centres pairs of units in two rows (the datasheet of the primitives, section on the mirror). A rise stage carries the errors of both mirrors. The unit current spread σ at each shape was read from ngspice with the kit's mismatch models, 40 units in one deck at a shared gate and drain voltage, for the fixed seeds 1, 2 and 3 (120 samples). The shapes are tried in order of gate area, and the first that meets 2.5 % is taken. Shapes shorter than 8 µm are not tried. With the feed of 16 units the 4 µm/4 µm unit would meet the limit, but the filter drawn with it read 41.79 dB of PSRR at 100 Hz at ss, 0 °C (`signoff sim signoff/gmc_lpf4.toml psrr --corner ss --at temp=0`, run once during this sizing), against 46.77 dB with the 4 µm/8 µm unit in the sign-off run of this commit. The spreads of both shapes are listed below, σ(f−3dB) with the feed of 16 units, from `make sizing`.

| Unit W/L  | Gate area | σ NMOS unit | σ PMOS unit | σ(f−3dB) | Tried |
|-----------|-----------|-------------|-------------|----------|-------|
| 4 µm/4 µm | 16 µm²    | 3.58 %      | 6.78 %      | 1.92 %   | no, shorter than 8 µm |
| 4 µm/8 µm | 32 µm²    | 2.61 %      | 4.70 %      | 1.37 %   | yes   |

The mirror unit is therefore 4 µm/8 µm, with a 4 µm/1.5 µm cascode (section 4.5). In the kit's continuous models all MOS mismatch lies in the threshold, σ(Vth) = 8.2 mV·µm (NMOS) and 12 mV·µm (PMOS) over √(WL), so in weak inversion a unit's current spread is σ(Vth)/(n φt). For the 4 µm/8 µm unit that is 2.59 % and 4.26 %, against 2.61 % and 4.70 % simulated (the tests mismatch-hand-nfet and mismatch-hand-pfet require 30 %). The stage devices' own mismatch changes n only slightly and is not counted, and neither is the MIM mismatch, which the kit puts at 0.13 % for one unit.

The mirror outputs' σ that follow from the unit spreads, and the budget that keeps σ(f−3dB) at 2.5 % with the same proportions, are listed below. The mirror's mismatch rows in sign-off keep the limits of 2.13 % and 5.14 % that the budget of the 12 4 4 4 mirrors set, which lie at or below the new budget.

| Output           | σ from the units | Budget at σ(f−3dB) = 2.5 % |
|------------------|------------------|----------------------------|
| fall (NMOS)      | 1.51 %           | 2.76 %                     |
| rise (NMOS feed, then PMOS) | 2.81 % | 5.14 %                   |

### 4.5 Cascode

The mirror is a self-biased composite cascode: each unit's cascode is short and strong, and every gate is on the input. The cascode length is L/5.33, which for the 8 µm unit is 1.5 µm. A stronger cascode (L/4) left the mirror device too little drain voltage, so that the output fell by 1.3 % at 0.4 V at ss, 0 °C against the 1 % of the compliance row. A weaker one (L/8) lowered the output resistance, so that the rise-stage currents lay 2.2 % off their ratio at fs, 0 °C against 2 %. Both were runs of the mirror benches on the extracted cells during the sizing of this commit.

### 4.6 Parameter dict

The sizing is written to params/gmc_lpf4.dict, whose keys are listed below. Lengths are in µm, currents in A, capacitances in F. It is the filter's own dict, from which `wlk::filter` builds gmc_lpf4. The dicts of the filter's mirrors, capacitor array and stages (params/*_filter.dict) are written by the same run through the library's `wlk::filter_parts`, which derives them from the filter's dict, so the parts that the build makes from params/ and those that the filter writes around itself are the same.

| Key                          | Value          | Meaning                                             |
|------------------------------|----------------|-----------------------------------------------------|
| f3db_target                  | 146.1          | typical f−3dB in Hz of equal edge margins on the extraction |
| ibias, stage_current         | 1e-08, 3.333e-09 | bias input and current of each stage              |
| ratio                        | 1 3            | stage current over IBIAS, as out and in units       |
| nmos_units                   | 12 4 4 16      | NMOS mirror units: input, fall 1, fall 2, PMOS feed |
| pmos_units                   | 16 4 4         | PMOS mirror units: input, rise 1, rise 2            |
| mirror_w, mirror_l, mirror_cas_l | 4, 8, 1.5  | mirror unit and its cascode                         |
| stage_nfet_w/l, stage_pfet_w/l | 4, 4         | stage devices                                       |
| fall_cas_w, fall_cas_l       | 16, 1.5        | fall followers' cascode                             |
| cap_unit_w, cap_unit_l, cap_units | 20.815, 20.815, 16 | MIM unit and units per stage              |
| load                         | 1e-12          | load on OUT used by the sizing                      |
| sigma_fall, sigma_rise       | 0.0276, 0.0514 | σ budget of a fall and a rise stage current         |

The two mirror dicts carry the same unit, the ratios above, a p-tap ring on VSS (NMOS) and an n-tap ring on VDDA (PMOS).

### 4.7 Recentring on the extraction

The hand sizing leaves out terms that only the layout settles, so size.tcl recentres the filter on sign-off's extraction of itself (design review findings O4 and B2). It takes the extracted filter, draws every MIM unit at a new side by changing the units' W and L in the netlist, and runs the ac bench's measurement (sizing/filter_ac.sp, f−3dB 3.01 dB below the 10 Hz gain, 1 pF on OUT) at tt, 27 °C and at both edges with their locked supplies (ss, 70 °C, high C, 3.0 V and ff, 0 °C, low C, 3.6 V). From the two edge ratios it finds the typical f−3dB of equal margins, scales the node capacitance by the inverse of f−3dB with the wiring held, and moves the side on a 5 nm step. It stops when the side stays, which it did in three steps from the hand unit. The steps of `make sizing` are listed below.

| MIM unit  | tt, 27 °C | Slow edge | Fast edge | Slow margin | Fast margin | Centre of equal margins |
|-----------|-----------|-----------|-----------|-------------|-------------|-------------------------|
| 20.64 µm  | 148.41 Hz | 117.28 Hz | 182.99 Hz | 11.70 %     | 8.51 %      | 146.08 Hz               |
| 20.81 µm  | 146.13 Hz | 115.49 Hz | 180.16 Hz | 9.99 %      | 9.92 %      | 146.08 Hz               |
| 20.815 µm | 146.07 Hz | 115.44 Hz | 180.08 Hz | 9.94 %      | 9.96 %      | 146.08 Hz               |

The wiring of the filter drawn at 20.82 µm differs from that at 20.93 µm by about 1.3 fF a node, and the sizing run on the new extraction returns the same dicts, which [[rebuilt]] holds. The edges before and after the recentring, from the ac bench of sign-off on the extracted filter, are listed below.

| Filter                          | MIM unit | tt, 27 °C | ss, 70 °C, high C | Margin  | ff, 0 °C, low C | Margin  |
|---------------------------------|----------|-----------|-------------------|---------|-----------------|---------|
| First extraction (run ci17)     | 20.93 µm | 144.60 Hz | 114.37 Hz         | 8.92 %  | 178.18 Hz       | 10.91 % |
| Recentred (run ci22)            | 20.82 µm | 146.04 Hz | 115.52 Hz         | 10.02 % | 179.99 Hz       | 10.01 % |
| Feed of four stage currents, fall cascodes (sign-off run of this commit) | 20.815 µm | 146.06 Hz | 115.43 Hz | 9.93 % | 180.06 Hz | 9.97 % |

The recentred filter keeps equal margins within 0.01 %, and the worst margin rises from 8.9 % to 10.0 %.

## 5 Cross-check

One rise and one fall stage in cascade, at 3.333 nA and 14.07 pF (16 units of 20.82 µm), were simulated in ngspice from the hand-written deck stage_pair.sp with ideal current sources and ideal capacitors, which this check alone uses. The test size-stage-xcheck compares each stage's simulated pole with equation (1) from the simulated gm of its two devices, and requires 5 %. The results are listed below.

| Stage | Simulated pole | Equation (1) | Difference |
|-------|----------------|--------------|------------|
| rise  | 347.98 Hz      | 347.46 Hz    | +0.15 %    |
| fall  | 347.96 Hz      | 347.55 Hz    | +0.12 %    |

Both lie within 0.2 % of equation (1) and of the 347.7 Hz that equation (8) gives with the n table. The levels were X1 = 2.34 V and X2 = 0.90 V for IN at 0.9 V, so the pair returns to the input level as the stage table of the plan intends.

## 6 ECG preamp

### 6.1 Method

sizing/preamp.tcl sizes ecg_preamp from ngspice operating points of the kit's 5 V devices at tt, one device a run (sizing/dev_nfet.sp and dev_pfet.sp), in the order that the current budget imposes (design review findings P1 to P3). Each device run finds the gate voltage that carries the wanted current at a drain 1.0 V from the source on a sweep of the gate, then prints gm, gds, Cgg and Cdd there and runs one noise analysis from 0.05 Hz to 150 Hz for the gate-referred total. The limits and the corner parameters (IBIAS 0.5 µA, 5 pF on OUT) are read from the locked specification. The run writes params/ecg_preamp.dict and the hand figures sizing/preamp_hand.txt, which [[rebuilt]] holds equal to the built ones.

### 6.2 Pair current

The current row allows 5 µA with the reference. The sizing spends at most 90 % of it on the reference, the tail and a second stage of at least twice the tail, in steps of the mirror's unit (0.25 µA, half the reference on two input units). That gives 0.5 µA for each input device and 1 µA in the tail.

### 6.3 Pair and load

The input-referred noise of the pair and its mirror load is √(2 v1² + 2 (gm3/gm1)² v3²), with v1 and v3 the gate-referred totals of one input and one load device, and the offset σ is √(2 σ1² + 2 (gm3/gm1)² σ3²), with σ the threshold spread of one device. σ is the current spread of 40 devices under the kit's mismatch at ten fixed seeds (400 samples), times Id/gm. The input devices are 12.5 µm fingers of 4 µm and the loads 8 µm fingers of 20 µm, long because the load's flicker noise dominates. The pairs of sizes are tried in order of gate area, and the first whose noise is at most 80 % of the row (3.6 µVrms) at 27 °C and 70 °C and whose 3σ offset is within the row's 3 mV is taken. The sizes tried are listed below.

| Input, fingers | Load, fingers | Gate area | Noise, 27 °C / 70 °C | Offset σ |
|----------------|---------------|-----------|----------------------|----------|
| 4              | 2             | 1 040 µm² | 3.633 / 3.881 µVrms  | not run  |
| 8              | 2             | 1 440 µm² | 3.305 / 3.550 µVrms  | 1.024 mV |
| 4              | 4             | 1 680 µm² | 3.274 / 3.496 µVrms  | 1.346 mV |
| 12             | 2             | 1 840 µm² | 3.183 / 3.428 µVrms  | 0.876 mV |

The input devices are 150 µm / 4 µm (gm1 9.65 µS at 27 °C, 8.54 µS at 70 °C) and the loads 16 µm / 20 µm (gm3 6.83 µS). The load carries 86 % of the noise power, and the thermal floor is 83.0 nV/√Hz.

### 6.4 Miller capacitor

gm1 of the weak-inversion pair falls with temperature, so CC is set at 70 °C: CC = gm1 / (2π × 100 kHz), twice the 50 kHz of the row, is 13.58 pF, built of 16 MIM units of 20.45 µm. The unity-gain frequency is then 113.1 kHz at 27 °C and 100.0 kHz at 70 °C.

### 6.5 Second stage

The second stage is sized from a phase-margin budget of 65° at 27 °C. The margin counts the second pole gm6 CC / (2π (C1 CL + CC (C1 + CL))), with C1 holding the gate capacitance of M6 and the drain capacitances on n1 and CL the 5 pF load and M6's drain, the right-half-plane zero gm6 / (2π CC), and the load mirror's pole gm3 / (2π (2 Cgg3 + Cdd1 + Cdd3)) with its zero at twice that. M6 is 2 µm long, and its width is set on the sweep so that it carries its current at the gate voltage of M3, where n1 must sit for a small systematic offset. The ratios of M6's current to the tail are tried from 2 up, and the first that reaches 65° within the current budget is taken. The steps are listed below.

| Ratio | M6 current | M6 width | gm6     | C1      | Second pole | Zero      | Mirror pole | Phase margin | Current |
|-------|------------|----------|---------|---------|-------------|-----------|-------------|--------------|---------|
| 2     | 2 µA       | 6.56 µm  | 28.2 µS | 27.8 fF | 892 kHz     | 331 kHz   | 801 kHz     | 59.9°        | 3.5 µA  |
| 3     | 3 µA       | 9.82 µm  | 42.3 µS | 41.4 fF | 1.332 MHz   | 496 kHz   | 801 kHz     | 68.3°        | 4.5 µA  |

M6 is drawn as two halves of 2 fingers of 2.455 µm, and the mirror carries 2 : 4 : 12 units. The hand DC gain, gm1 / (gds1 + gds3) × gm6 / gds6 at the n decks' drain voltage, is 110.8 dB. It leaves out the mirror output at M7 and takes gds at 1.0 V, so it is not compared with the bench.

### 6.6 Hand figures against the schematic

The hand figures are compared with the schematic benches of the preamp's sign-off at tt in tests/checks/test_preamp_sizing.py, which requires 15 % and fails a figure off by 16 % or a factor of 2. The figures of run ci23 are listed below.

| Figure                    | Hand        | Schematic bench | Difference |
|---------------------------|-------------|-----------------|------------|
| Unity gain, 27 °C         | 113.1 kHz   | 114.04 kHz      | −0.8 %     |
| Unity gain, 70 °C         | 100.0 kHz   | 100.95 kHz      | −0.9 %     |
| Phase margin, 27 °C       | 68.3°       | 67.15°          | +1.7 %     |
| Noise, 27 °C              | 3.183 µVrms | 3.171 µVrms     | +0.4 %     |
| Noise, 70 °C              | 3.428 µVrms | 3.408 µVrms     | +0.6 %     |
| Current from VDDA, 27 °C  | 4.5 µA      | 4.564 µA        | −1.4 %     |
| Offset σ, 40 samples      | 0.876 mV    | 0.776 mV        | +12.9 %    |

The offset is the loosest figure, because 40 samples fix σ only to about 11 %.

## 7 Pseudo-resistor element

### 7.1 Method

The resistance of the front end's element pair (params/afe/pseudores_afe.dict, two 1 µm/10 µm devices between two dummies, one tied to A and one to B) is measured on sign-off's extraction of the drawn cell, build/extracted/pseudores_afe.spice, which carries the drain and source areas and perimeters of each device. scripts/element_table.py runs sizing/element.sp at every corner point (tt, ss, ff, sf and fs at 0 °C, 27 °C and 70 °C) with the kit's continuous models and typical R and C, as section 1 describes, and with `.option gmin=1e-15`. One copy of the pair has B 1 mV above A and a second has B 1 mV below, with WELL on A, and the resistance of each sign is 1 mV over its current. The kit's n-well diode (the ps2nw model that the filter's sign-off includes) is sized from the area and perimeter of the cell's merged n-well in the extraction's GDS (209.64 µm² and 98.61 µm) and reverse biased by 0.9 V for the well leakage. `make views` copies the generated table to sizing/pseudores_table.txt, and the library's sign-off holds it equal to the one built from the extraction.

The deck holds A and WELL at 0 V and VSS 0.9 V below them, which are the front end's differences. With the element at 0.9 V ngspice resolved a source's current only in steps of 2⁻⁵⁹ A (1.7e-18 A), and a probe of the hand-written stand-in pair (tests/cases/element) at tt, 27 °C read exactly one step at both values of gmin.

### 7.2 Points set by gmin

ngspice places gmin across every junction, so it shunts the element. Three junctions join B to the well, the source of the device at B and both diffusions of the dummy at B, and gmin alone therefore puts about 330 TΩ across the pair. Each point is run again with gmin ten times smaller, and a figure that moves by more than 10 % is marked as set by gmin. This rule was chosen over a computed shunt because gmin also sits on the shared node and across the diode, where no single conductance between A and B describes it. A marked figure is a lower bound of the element's own resistance, because gmin adds conductance.

### 7.3 Resistance

The resistance of the pair at +1 mV is listed below for every corner point, from the table of commit f0dfb8a, which `make views` made from the extraction of commit 0469df6. Figures marked (g) are set by gmin.

| Corner | 0 °C         | 27 °C        | 70 °C    |
|--------|--------------|--------------|----------|
| tt     | 330 TΩ (g)   | 255 TΩ (g)   | 7.74 TΩ  |
| ss     | 331 TΩ (g)   | 263 TΩ (g)   | 8.02 TΩ  |
| ff     | 329 TΩ (g)   | 239 TΩ (g)   | 7.28 TΩ  |
| sf     | 332 TΩ (g)   | 267 TΩ (g)   | 8.16 TΩ  |
| fs     | 324 TΩ (g)   | 214 TΩ (g)   | 6.58 TΩ  |

The device sets the figure at 70 °C alone, where the pair reads 6.58 TΩ (fs, +1 mV) to 8.37 TΩ (sf, −1 mV), or 3.29 TΩ to 4.18 TΩ for each device. The −1 mV figure lies 2.3 % to 2.5 % above the +1 mV figure there. At 0 °C and 27 °C every point is set by gmin. These points read 214 TΩ to 332 TΩ at 1e-15 S and 571 TΩ to 3 191 TΩ at 1e-16 S, so they still move at the smaller gmin.

The table of commit cb21a93 was made with the dummies tied to WELL. The dummy at B then had its gate and source on WELL and conducted from B to the well like one more device at zero gate voltage, across the whole chain. It read 14.0 TΩ at ff, 70 °C, and 31.9 TΩ with both dummies deleted. With the dummies tied to A and B the dummy at B carries no channel current, but both of its diffusions now form junctions from B to the well, the outer strip among them. At 70 °C these junctions conduct more than the channel did, and the pair reads 7.28 TΩ at ff, 70 °C, half the figure with the dummies that bridged. The probes below were run by hand at ff, 70 °C with the generator's point function on edited copies of the extraction of commit 0469df6, and locate the path.

| Change to the extraction                                        | +1 mV    |
|-----------------------------------------------------------------|----------|
| none                                                            | 7.28 TΩ  |
| both dummies deleted                                            | 31.9 TΩ  |
| junction areas and perimeters of the dummy at B set to 1e-6     | 30.0 TΩ  |
| area and perimeter of its outer strip alone set to 1e-6         | 21.5 TΩ  |
| dummy at B with its gate and source on WELL, as in cb21a93      | 14.05 TΩ |
| dummy at B wholly on WELL, its share of B's strip set to 1e-6   | 31.9 TΩ  |

From the first two rows, the junctions of the dummy at B put about 9.4 TΩ across the chain at ff, 70 °C, against about 25 TΩ for the channel of the dummy that bridged, and no count of elements can exceed that figure there. Of the ties probed, only a dummy on WELL that shares no diffusion with B removes both paths. That drawing would need a break in the diffusion between B's strip and the dummies, which the library does not draw.

### 7.4 Well leakage

The n-well diode leaks 375 fA at 70 °C. Its model has no process corner, so the figure is the same at every corner. At 0 °C and 27 °C the diode reads 0.91 fA and 1.75 fA, which gmin sets, because gmin alone carries 0.9 fA at 0.9 V.

### 7.5 Cross-check by decay

One point is checked with a second simulation in tests/checks/test_element.py, at ff and 70 °C, where the device sets the figure. In sizing/element_decay.sp a 10 pF capacitor on B is kicked by 1 mV of either sign and discharges through the pair in a transient. The resistance is the time between 0.1 and 2 time constants over C ln(v1/v2), and the test requires it within 15 % of the table. The figures of commit f0dfb8a are listed below.

| Sign  | Decay    | Table    | Difference |
|-------|----------|----------|------------|
| +1 mV | 7.347 TΩ | 7.280 TΩ | +0.9 %     |
| −1 mV | 7.418 TΩ | 7.454 TΩ | −0.5 %     |

The tests of the generator in the same file fail a missing or garbled netlist, GDS, table or ngspice output, mark a point that moves by 10.1 % and not one that moves by 9.9 %, and report unequal figures of the two signs in both orders.

### 7.6 Against design review finding A3

The finding read 2.46e-16 A to 3.09e-16 A at 1 mV without junction areas, from ss, 70 °C to ss, 0 °C. A probe run by hand with the deck's bias on the extraction of commit cb21a93, with its areas and dummies deleted, read 2.58e-16 A and 3.18e-16 A at those points, 4.7 % and 2.8 % above. With the drawn areas the finding read 18.7 TΩ for each device at ff, 70 °C. Without the dummies the drawn pair reads 31.9 TΩ there (15.9 TΩ for each device, 15 % below), with the dummies tied to A and B 7.28 TΩ, and with the dummies that bridged the chain 14.0 TΩ. The finding's figure above 1 000 TΩ at tt, 27 °C is a point set by gmin in this table, which reads 255 TΩ at 1e-15 S and 849 TΩ at 1e-16 S. A current of 1e-18 A is one rounding step with the element at 0.9 V (section 7.1), so such a figure cannot be read there.
