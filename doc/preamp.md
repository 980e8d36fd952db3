# ecg_preamp: PMOS-input two-stage Miller preamp

## 1 Circuit

ecg_preamp precedes the filter in the ECG front end. It is a two-stage Miller op-amp with a PMOS input pair (M1, M2) on a cascoded tail (M5), an NMOS mirror load (M3, M4), an NMOS second stage (M6) sourced by a cascoded PMOS output (M7), and a MIM Miller capacitor (CC) from the first-stage output n1 to OUT with its bottom plate on OUT. IBIAS is sunk from the block by an outside reference into the input of the PMOS cascode mirror, whose outputs are the tail and M7. Every device is drawn by a primitive of the library, and `wlk::preamp` draws the preamp around its parts and writes its SPICE view apart from the layout, both from params/ecg_preamp.dict, which the sizing writes (the datasheet of the sizing, section 6). The parts are listed below.

| Device | Part (cell)       | Primitive | Sizes from params/ecg_preamp.dict                   |
|--------|-------------------|-----------|-----------------------------------------------------|
| M1, M2 | pair_in_preamp    | wlk::pair, PMOS, n-tap ring on the tail | 12 fingers of 12.5 µm / 4 µm each, ABBA over BAAB |
| M3, M4 | pair_load_preamp  | wlk::pair, NMOS, p-tap ring on VSS | 2 fingers of 8 µm / 20 µm each            |
| M6     | pair_m6_preamp    | wlk::pair, NMOS, p-tap ring on VSS, both halves in parallel | 2 + 2 fingers of 2.455 µm / 2 µm |
| M5, M7 | mirror_p_preamp   | wlk::mirror, PMOS, n-tap ring on VDDA | units of 4 µm / 8 µm with a 1.5 µm cascode, 2 : 4 : 12 |
| CC     | caparray_preamp   | wlk::caparray, one group, bottom plate on OUT | 16 units of 20.45 µm, 13.58 pF at tt |

M2 (gate INP) drains into n1 and M1 (gate INN) into the load's diode, so INP is the non-inverting input through the inverting second stage. The mirror gives 0.5 µA to each input device and 3 µA to M6 from the 0.5 µA reference, 4.5 µA in all. M6 is sized so that n1 sits at the gate voltage of M3, which keeps the systematic offset small (+0.28 mV mean over the 40 mismatch samples of run ci23).

## 2 Ports

The ports are listed below in the order of the subcircuit (`ecg_preamp VDDA VSS INP INN OUT IBIAS`).

| Port  | Type   | Description                                          |
|-------|--------|------------------------------------------------------|
| VDDA  | supply | 3.3 V ± 10 %, shared with the filter                  |
| VSS   | ground | substrate, rings, shield                             |
| INP   | input  | non-inverting input, near VCM = 0.9 V                |
| INN   | input  | inverting input                                      |
| OUT   | output | drives the filter's IN and up to 5 pF                |
| IBIAS | input  | sinks the 0.5 µA reference current from the block    |

## 3 Layout

The preamp is drawn whole inside one p-tap ring on VSS, under a metal5 sheet on VSS, and its LEF obstructs every layer from li1 to metal5 over the cell apart from its six pins. The PMOS mirror stands at the bottom. The load pair and M6 stand in one row above it, and the input pair and the Miller capacitor stand on top, the input pair at the left beside the inputs and the capacitor at the right beside OUT. Every part keeps its own ring (the input pair's n-tap ring on the tail, the mirror's on VDDA, the load's and M6's p-tap rings on VSS), and parts stand 5 µm apart. The floor plan is shown below (`make plots`).

![ecg_preamp](img/ecg_preamp.png)

The nets run as listed below. n1 is the only high-impedance node, so it takes the shortest route, and OUT stays at the right, away from the inputs.

| Net        | Route                                                                                  |
|------------|----------------------------------------------------------------------------------------|
| INP, INN   | two metal3 wires of one length from the left edge to the pair's gate straps, one via2 each, each crossing the other's strap once |
| tail       | the mirror's first output on metal4 along the channel over the mirror, rising to the pair's ring |
| n1         | one metal4 track under the pair, from the pair's drain to M6's gates, with the load's drain and the capacitor's top plate dropping onto it |
| dm         | one metal3 track under the pair, from the load's gates to its diode drain             |
| OUT        | one metal3 track from the capacitor's bottom plate to the right edge, with M6's drains and the mirror's second output rising onto it |
| VDDA, VSS  | metal3 pins on the bottom edge, onto the mirror's ring and the outer ring; the NMOS rings join the outer ring on metal1, and the capacitor's frame and the metal5 sheet join it through via stacks |

The areas of the cells from the lvs check of run ci24 are listed below. The capacitor takes half of the block.

| Cell             | Area        |
|------------------|-------------|
| caparray_preamp  | 20 092 µm²  |
| pair_in_preamp   | 2 090.1 µm² |
| mirror_p_preamp  | 1 690.2 µm² |
| pair_load_preamp | 1 572.7 µm² |
| pair_m6_preamp   | 127.01 µm²  |
| ecg_preamp       | 39 525 µm² (217.61 µm × 180.915 µm) |

The wiring capacitances of the two signal nodes in the extraction of run ci24 are listed below, each with its largest parts. Those of n1 and OUT together add about 0.8 % to CC.

| Net | Total     | To VSS    | To the other node | Others                                   |
|-----|-----------|-----------|-------------------|------------------------------------------|
| n1  | 365.8 fF  | 205.6 fF  | 108.4 fF (OUT)    | dm 21.2 fF, tail 15.5 fF, INP 14.2 fF    |
| OUT | 453.6 fF  | 302.1 fF  | 108.4 fF (n1)     | VDDA 22.5 fF, tail 13.9 fF, IBIAS 6.5 fF |

The inputs are loaded alike except at the tail: INP holds 34.4 fF to the tail and INN 25.9 fF, and INP 14.2 fF to n1 where INN holds 13.1 fF to dm, the node that each input's device drains into. The extraction holds no coupling capacitance between OUT and either input, which a test of `make test` reads from the sign-off run's netlist. The two wires are equal, and the cause of the difference at the tail was not traced. Its effect was not simulated apart, and the offset and CMRR rows below are met with it.

## 4 Results after extraction

Sign-off runs every row of the preamp's specification on the extracted preamp (signoff/ecg_preamp.toml). The worst value of each row over the five locked corners at 0, 27 and 70 °C, or over 40 mismatch samples at tt, is listed below for the schematic (run ci23) and for the extraction (run ci24). The change is the range over the row's points of the extracted value minus the schematic value at the same corner and temperature. Every binding row is met.

| Row         | Limit          | Schematic (ci23)      | Extracted (ci24)      | Margin    | Change over the points |
|-------------|----------------|-----------------------|-----------------------|-----------|------------------------|
| a0          | ≥ 80 dB        | 89.61 dB, ff, 70 °C   | 89.61 dB, ff, 70 °C   | 9.61 dB   | −0.021 to −0.004 dB    |
| ugf         | ≥ 50 kHz       | 89.73 kHz, ss, 70 °C  | 88.88 kHz, ss, 70 °C  | 38.88 kHz | −1.27 % to −0.95 %     |
| pm          | ≥ 60°          | 66.23°, ff, 27 °C     | 64.95°, ff, 27 °C     | 4.95°     | −1.28° to −1.06°       |
| cmrr_50     | ≥ 89 dB        | 101.71 dB, sample 35  | 98.14 dB, sample 23   | 9.14 dB   | other draws (see below) |
| cmrr_60     | ≥ 89 dB        | 101.71 dB, sample 35  | 98.14 dB, sample 23   | 9.14 dB   | other draws            |
| noise       | ≤ 4.5 µVrms    | 3.416 µVrms, ss, 70 °C | 3.416 µVrms, ss, 70 °C | 1.084 µVrms | −0.001 to 0.000 µVrms |
| offset      | within ±3 mV   | +1.489 mV, sample 11 (σ 0.776 mV) | −2.026 mV, sample 7 (σ 0.893 mV) | 0.974 mV | other draws |
| psrr_100    | ≥ 60 dB        | 94.60 dB, ff, 70 °C   | 94.57 dB, ff, 70 °C   | 34.57 dB  | −0.07 to +0.08 dB      |
| psrr_1k     | ≥ 40 dB        | 84.88 dB, ff, 70 °C   | 84.63 dB, ff, 70 °C   | 44.63 dB  | −0.25 to −0.20 dB      |
| iq          | ≤ 5 µA         | 4.622 µA, ff, 0 °C    | 4.622 µA, ff, 0 °C    | 0.378 µA  | below 0.0001 µA        |
| noise_int   | ≤ 2 %          | 0.0082 %, fs, 0 °C    | 0.0082 %, fs, 0 °C    | 1.99 %    | below 0.0001 %         |
| area        | ≤ 50 000 µm²   | not drawn             | 39 525 µm²            | 10 475 µm² |                       |
| noise_low   | ≤ 1.5 µVrms (stretch) | 3.180 µVrms, missed | 3.180 µVrms, missed, ss |    |                        |
| cmrr_110    | ≥ 110 dB (stretch) | 101.71 dB, 12 of 40 below | 98.14 dB, 11 of 40 below |  |                      |
| iq_low      | ≤ 2 µA (stretch) | 4.618 µA, missed    | 4.618 µA, missed, ff  |           |                        |
| chain_noise | ≤ 4.5 µVrms (stretch) | not measured | 4.086 µVrms, met, ss (run ci29, section 14) | | |

The schematic column was read again on the same commit with `signoff sim signoff/ecg_preamp.toml BENCH --schematic` for each testbench, which gave every value of run ci23, and the changes are taken against those values. The phase margin falls by about 1.2° because the extraction adds capacitance on n1 (C1 of the sizing grows from 41 fF to about 300 fF) and on OUT. With the wiring of the tables above added to C1, CC, the load and the load mirror's node, the hand calculation of the sizing (datasheet of the sizing, section 6) predicts 67.5° against 68.3°, a fall of 0.8° against the measured 1.1° to 1.3°, and the unity-gain frequency 0.8 % lower against the measured 0.95 % to 1.27 %. The other rows move by less than 0.3 dB or 0.1 %.

The mismatch rows are drawn again in the extracted netlist, where the devices stand in another order, so sample k of the extraction is not sample k of the schematic. Over the 40 samples the offset reads a mean of −0.137 mV and σ 0.893 mV (schematic +0.284 mV and 0.776 mV, hand σ 0.876 mV), and CMRR at 50 Hz a mean of 114.6 dB and σ 7.7 dB (schematic 113.1 dB and 5.8 dB). With 40 samples σ is known to about 11 %, so the two sets agree.

## 5 Planted fault

The fault miller_out (tests/faults/miller_out.patch) leaves the Miller capacitor out of the layout while the SPICE view stays as designed, and sign-off must see row pm fail. Its build remakes the preamp alone. In run ci24 pm read between −38.06° (ss, 70 °C) and −37.34° on the faulty extraction at all 15 points, so the fault is caught. The testbench measured the margin of the uncompensated amplifier without an error.

## 6 Testbenches

The figures of ecg_preamp are measured by eight hand-written ngspice testbenches in benches/preamp/, which sign-off runs at each corner and temperature of its rows, on the extracted preamp. Each testbench feeds VDDA from {vdd}, sinks {ibias} from IBIAS to VSS with a current source (the power-up testbench with an NMOS mirror, section 11), holds INP at {vcm} and loads OUT with {cload}. The preamp is in unity-gain feedback (OUT on INN) unless the table says otherwise. The testbenches and their methods are listed below.

| Testbench | Figures                        | Method                                                                 |
|-----------|--------------------------------|------------------------------------------------------------------------|
| ol        | a0_db, ugf_khz, pm_deg         | .ac from 10 mHz to 100 MHz at 100 points a decade, open loop under a DC servo |
| cmrr      | cmrr_50hz_db, cmrr_60hz_db     | two .ac runs under the same servo, differential then common mode       |
| noise     | noise_uvrms                    | one .noise analysis from 0.05 Hz to 150 Hz at 65 points a decade, input-referred total |
| offset    | vos_mv                         | .op, OUT minus INP                                                      |
| psrr      | psrr_100hz_db, psrr_1khz_db    | two .ac runs, unit ripple on VDDA, then unit signal on INP              |
| iq        | iq_ua                          | .op, current of the VDDA source                                         |
| wells     | wells_fwd                      | .op, the tail and VDDA judged by the post script against the exported preamp's wells |
| powerup   | i_dev_pct, out_dev_mv          | .op at full supply, then .tran of a 100 µs VDDA ramp, read by a post script |

A post script (noise_int.py) integrates the written noise spectrum again and prints noise_int_uvrms and noise_int_dev_pct. The project holds the second figure to at most 2 % with the row noise_int. The post script of the wells testbench (wells_post.py) prints wells_fwd, the largest forward bias of a well junction of the preamp, which the row preamp_wells holds to at most 0 V at sf and ff at 0 and 70 °C (section 10). benches/preamp/rows.toml holds the eight [[bench]] entries, those two rows and the two power-up rows (section 11) for the preamp's configuration, and the entries and rows of the chain testbench (section 14) and of the model's two testbenches (section 15). The locked rows come from the preamp's limits file.

## 7 Open-loop gain and phase margin

The open-loop testbench drives INP and INN in antiphase with 0.5 V each about VCM and holds the operating point with a DC servo. INN is placed at the drive's reference plus OUT minus that reference, low-passed at 0.16 pHz by a controlled source into 1 Ω and 1 TF. OUT therefore sits on INN at DC, and at 10 mHz the servo's loop gain is below 0.2 % for amplifier gains up to 160 dB. The gain is OUT over the voltage between INP and INN at the pins, so what the servo leaves between them is counted.

A 1 TH inductor from OUT to INN with 1 F to the drive was tried as the servo. It lost the solution above about 100 kHz, where the inductor's impedance outgrows double precision against the capacitor's, and is not used.

a0_db is the gain at 1 Hz. ugf_khz is interpolated in log magnitude and log frequency between the two points around unity gain, and pm_deg is 180° plus the continuous phase at that frequency, interpolated in the same way. The testbench stops with an error, and prints neither figure, when the gain at 10 mHz is negative (INP and INN acting the wrong way round), when the gain does not cross unity inside the sweep, or when it crosses unity more than once.

## 8 CMRR

The CMRR testbench uses the drive and servo of the open-loop testbench. The first ac run drives INP and INN in antiphase (vd = 1 V). The drive is then switched with `alter` of the three sources' ac magnitudes, and the second ac run drives both inputs with 1 V of common mode. A `reset` must not stand between the runs, because plain ngspice without a fixed seed draws new mismatch values at `reset`. Both runs solved together give Ad and Acm at 50 Hz and 60 Hz (OUT = Ad vd + Acm vc at the pins in each run). cmrr_50hz_db and cmrr_60hz_db are 20 log |Ad / Acm|, so each mismatch sample gives both figures from one run of the testbench. Note that ngspice turns a linear sweep of two points into a single point, so the sweep holds 50, 55 and 60 Hz.

## 9 Noise

The noise testbench runs one .noise analysis with sqrnoise unset, so that the totals are in V rms. ngspice integrates only up to the last point of its grid, which lies at 149.93 Hz with 65 points a decade from 0.05 Hz, 0.05 % below the band's top. The totals of the analysis lie in the plot noise2 and are read there by name. The testbench stops with an error when the current plot after the analysis is not noise2, which happens when an earlier noise analysis holds that name. noise_uvrms is the input-referred total (inoise_total) in µVrms.

The input-referred spectrum is written to noise.txt in the run folder. noise_int.py integrates it again by trapezoids of power density in linear frequency and prints the result (noise_int_uvrms) and its distance from the testbench's total in percent (noise_int_dev_pct). It fails, and prints nothing, when run.log or noise.txt is missing, when the total is missing, not a number or not positive, when a spectrum line is not two numbers, when a density is not positive or the frequencies do not rise, and when the spectrum starts elsewhere than 0.05 Hz or ends more than 0.1 % below 150 Hz.

Note that the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so a triode NMOS in a noise path makes .noise read low.

## 10 Offset, PSRR and supply current

vos_mv is OUT minus INP at the operating point of the unity-gain follower, in mV with its sign. It includes the follower's error from finite gain, which is (VCM + Vos) / A0.

The PSRR testbench takes the gain from INP to OUT and the gain from VDDA to OUT at the same frequency, from two ac runs switched with `alter`. In a unity-gain follower their ratio equals the open-loop ratio of the differential gain to the supply gain at that frequency. psrr_100hz_db and psrr_1khz_db are that ratio in dB at 100 Hz and 1 kHz. The testbench stops with an error when the gain from VDDA to OUT is zero.

iq_ua is the current of the VDDA source alone. The reference sinks IBIAS to VSS and the preamp draws that current from VDDA, so the figure holds the reference current once.

The wells testbench prints the tail (v(xdut.tail) in the extracted preamp) and VDDA at the operating point of the unity-gain follower. The input pair's n-well is on the tail and the mirror's on VDDA, and the substrate is on VSS. Its post script reads the wells of the exported preamp (build/check/ecg_preamp.gds and .ext, which sign-off's prerequisites in the Makefile include) with the well check of the layout checks. In run ci24, the tail's n-well is the junction nearest to forward bias at every point, as listed below.

| Corner | Temperature | Tail    | wells_fwd |
|--------|-------------|---------|-----------|
| sf     | 0 °C        | 1.980 V | −1.980 V  |
| sf     | 70 °C       | 1.847 V | −1.847 V  |
| ff     | 0 °C        | 1.857 V | −1.857 V  |
| ff     | 70 °C       | 1.723 V | −1.723 V  |

## 11 Power-up

The power-up testbench ramps VDDA from 0 V to {vdd} in 100 µs. IBIAS is sunk by a 1 : 1 mirror of nfet_g5v0d10v5 devices (4 µm / 4 µm), whose diode is fed from VDDA through 2.43 V / {ibias} (4.86 MΩ at 0.5 µA), so that the reference has real compliance and follows the supply. It sinks 0.507 µA at tt, 3.3 V, 27 °C, 0.434 µA at ss, 3.0 V, 0 °C and 0.585 µA at ff, 3.6 V, 70 °C. The testbench writes the operating point with VDDA at its supply, then a transient of 400 µs with a point every 2 µs, both with every device current.

A post script (powerup_post.py) finds the fingers of two branches in the flat extracted preamp. The tail current is the sum of the drain currents of the PMOS fingers whose gate is IBIAS and whose channel reaches the tail (the mirror's cascodes of that branch), and the second-stage current is that of the NMOS fingers whose gate is n1 and whose channel joins OUT to VSS. The input pair also reaches the tail and is told apart by its gates. Both currents and OUT are compared with the operating point at a stated time of 200 µs after the start of the ramp. The figures that the post prints are listed below.

| Figure      | Description                                                   | Row                               |
|-------------|---------------------------------------------------------------|-----------------------------------|
| i_tail_ua   | tail current at the operating point, in µA                    |                                   |
| i_second_ua | second-stage current at the operating point, in µA            |                                   |
| i_dev_pct   | worse of the two currents at the stated time, against the operating point | preamp_powerup_i, ≤ 2 % |
| out_dev_mv  | OUT at the stated time, against the operating point           | preamp_powerup_out, ≤ 5 mV        |

The rows are run at ss and ff, at 0 and 70 °C. The post fails, and prints no figure, when cells.spice, op.raw or tran.raw is missing or garbled, when either branch has no finger, when a vector is missing, and when the transient ends before the stated time.

The start-up of the extracted preamp at ss, 0 °C was also run with a point every 0.2 µs, and runs as follows. The mirror conducts from 42 µs (VDDA at 1.27 V), and M7 charges OUT to within 20 mV of VCM by 52 µs. The tail branch has too little headroom while VDDA is below about 2.1 V, and its current falls to 6 % of its settled value at 57 µs. Above that, both currents follow the reference up the ramp. At the end of the ramp the second-stage current lies 0.58 % and OUT 1.5 mV from the operating point. Both currents lie within 0.1 % and OUT within 0.1 mV 2.6 µs after the ramp ends, and within 0.01 % and 0.01 mV after 4.2 µs (3.6 µs at ff, 70 °C). The stated time therefore leaves a margin of about 95 µs.

The figures on the extracted preamp at the rows' corners (run ci24) and at tt, 27 °C (one `signoff sim` run of the testbench on the same commit) are listed below.

| Corner, temperature | i_tail_ua | i_second_ua | i_dev_pct       | out_dev_mv      |
|---------------------|-----------|-------------|-----------------|-----------------|
| ss, 0 °C            | 0.86589   | 2.6356      | 3.8 × 10⁻⁵      | 2.9 × 10⁻⁶      |
| ss, 70 °C           | 0.90336   | 2.7393      | 1.4 × 10⁻⁶      | 3.3 × 10⁻⁶      |
| ff, 0 °C            | 1.1427    | 3.5372      | 4.5 × 10⁻⁴      | 5.2 × 10⁻⁶      |
| ff, 70 °C           | 1.1784    | 3.6290      | 7.0 × 10⁻⁶      | 1.6 × 10⁻⁷      |
| tt, 27 °C           | 1.0178    | 3.1065      | 9.7 × 10⁻⁶      | 7.3 × 10⁻⁶      |

The time for M7 to charge OUT agrees with a hand estimate. M7 carries six times the reference, about 0.6 µA while VDDA passes 1.3 V to 1.5 V, and charges the 5 pF load by 0.9 V in 7.5 µs, against 9.6 µs in the simulation. After the ramp the loop settles with a time constant of 0.7 µs to 0.9 µs, and a loop of two poles with 109 kHz of unity-gain frequency and 67° of phase margin (the open-loop testbench on the extracted preamp at ss, 0 °C) decays with 1 / (1.18 ωu) = 1.2 µs by hand.

## 12 Cross-checks

Each kind of figure is compared with a behavioural stand-in of known values (tests/cases/preamp/amplifier.spice), tightly enough to catch a factor of 2 or a swapped sense. The tests are in tests/checks/test_preamp_benches.py and run in `make test`. The stand-in is a subcircuit ecg_preamp with a differential gain a0, poles p1 and p2, a common-mode gain a0 / cmrr entered after the first pole (so CMRR falls as |1 + j f / p1|), a supply gain kvdd from VDDA to OUT after both poles, an offset source and a resistor rn in series with INP, and a resistor rq from VDDA to VSS beside a reference branch. Its poles and gains are controlled sources and capacitors, which are noiseless, so rn is its only noise at OUT.

The figures that the testbenches read on the stand-in are listed below, at a0 = 100 dB, p1 = 10 Hz, p2 = 2 MHz and cmrr = 80 dB unless the row says otherwise.

| Figure           | Stand-in                          | Expected            | Read                |
|------------------|-----------------------------------|---------------------|---------------------|
| a0_db            | nominal                           | 99.957 dB           | 99.957 dB           |
| ugf_khz          | nominal                           | 910.180 kHz         | 910.175 kHz         |
| pm_deg           | nominal                           | 65.531°             | 65.531°             |
| ugf_khz, pm_deg  | p2 = 500 kHz                      | 624.81 kHz, 38.669° | 624.80 kHz, 38.670° |
| a0_db, ugf_khz   | a0 = 5 × 10⁴ (half)               | 93.936 dB, 485.87 kHz | 93.936 dB, 485.87 kHz |
| cmrr_50hz_db, cmrr_60hz_db | nominal                 | 65.850 dB, 64.318 dB | 65.850 dB, 64.318 dB |
| cmrr_50hz_db, cmrr_60hz_db | p1 = 100 Hz             | 79.031 dB, 78.665 dB | 79.031 dB, 78.665 dB |
| cmrr_50hz_db, cmrr_60hz_db | p1 = 100 Hz, cmrr = 5000 (half) | 73.010 dB, 72.644 dB | 73.010 dB, 72.644 dB |
| noise_uvrms      | rn = 1 MΩ at 27 °C                | 1.5762 µVrms        | 1.5762 µVrms        |
| noise_uvrms      | rn = 4 MΩ                         | 3.1524 µVrms        | 3.1524 µVrms        |
| noise_int_dev_pct | rn = 1 MΩ                        | below 0.01 %        | 1.3 × 10⁻⁵ %        |
| vos_mv           | +1.5 mV, −2.5 mV, +3.0 mV         | 1.4911, −2.5092, 2.9913 mV | 1.4911, −2.5092, 2.9913 mV |
| psrr_100hz_db, psrr_1khz_db | kvdd = 0.1             | 99.957 dB, 80.000 dB | 99.957 dB, 80.000 dB |
| psrr_100hz_db, psrr_1khz_db | kvdd = 0.05 (half)     | 105.978 dB, 86.021 dB | 105.978 dB, 86.021 dB |
| iq_ua            | rq = 1.65 MΩ, IBIAS 0.5 µA        | 2.5 µA              | 2.5 µA              |
| iq_ua            | rq = 0.825 MΩ, IBIAS 0.5 µA       | 4.5 µA              | 4.5 µA              |
| iq_ua            | rq = 1.65 MΩ, IBIAS 1 µA          | 3.0 µA              | 3.0 µA              |

The expected noise is √(4kTR) over the grid's band, 0.05 Hz to 149.93 Hz, and lies 0.02 % below the value over the full band. The expected offsets include the follower's finite-gain error and the stand-in's common-mode term. The tolerances are 0.01 dB for the gains in dB, 0.1 % for ugf_khz, 0.1° for pm_deg, 0.1 % for noise_uvrms, 0.1 µV for vos_mv and 0.01 % for iq_ua.

The tests also check the following cases:

- Inputs that act the wrong way round (a0 negative), a gain that stays below unity and a unity crossing at 110 MHz, beyond the sweep, each stop the open-loop testbench with an error and without ugf_khz or pm_deg. A crossing at 90 MHz reads 90 000 kHz.
- A gain factor drawn once for each sample (σ of 30 %) scales Ad and Acm alike. At three fixed seeds the open-loop gain moves by up to 5.7 dB, and the CMRR figures stay within 0.01 dB of the stand-in's values. The CMRR deck is also read to hold two ac runs, three `alter` lines and no `reset`, because under a fixed seed (`.option seed`, which sign-off sets) plain ngspice draws the same values again at `reset`, and a test cannot tell the two apart.
- With a gain-bandwidth of 100 Hz (p1 = 1 mHz) the follower's gain falls inside the band. The input-referred total still reads √(4kTR) within 0.1 %, and the post's integration of the written spectrum within 0.2 %, where an output spectrum would read 1.885 µVrms.
- A noise analysis placed before the band's analysis stops the noise testbench with an error.
- noise_int.py reads 2.1 % for totals 2.1 % above and below a flat spectrum and 1.9 % for 1.9 % above. A spectrum that ends 0.09 % below 150 Hz is accepted and one that ends 0.11 % below fails. A missing file, a garbled spectrum line and a total that is missing, not a number, negative, zero or followed by a unit each make it fail without printing a figure.
- A supply gain of zero stops the PSRR testbench with an error.
- The power-up post is run on a flat stand-in (tests/cases/preamp/flat.spice) with both branches' fingers drawn both ways round, beside the mirror's other devices, the input pair and the dummies, whose currents move when they are counted. Each current reads 2.01 % for an error of 2.01 % and 1.99 % for 1.99 %, and OUT reads 5.01 mV for 5.01 mV above and below and 4.99 mV for 4.99 mV. Errors of 1.5 % and 0.4 % read 1.5 % in either branch and with either sign. A run that settles only at 250 µs reads 100 % and 900 mV, and a run that ends at 190 µs fails. A missing cells.spice, op.raw or v(out), a missing subcircuit, tail net or branch finger and a garbled raw file each make the post fail without printing a figure.

A further test writes build/preamp_scratch/scratch.toml (section 13), validates it with `signoff validate` and runs the iq testbench through `signoff sim` on a transistor-level stand-in (tests/cases/preamp/miller.spice), whose PMOS mirror of ratio 1 : 2 : 3 from 0.5 µA reads 3.047 µA against 3.0 µA within 3 %.

## 13 Testbenches on a transistor stand-in

Each testbench was run once through sign-off on a transistor-level stand-in, and a test runs the iq testbench that way in `make test`. The scratch configuration below includes the locked limits and the rows file, and names one cell ecg_preamp with no layout. It lies in build/ and not in signoff/, so that CI does not run it.

    include = ["signoff/ecg_preamp.limits.toml", "benches/preamp/rows.toml"]

    [library]
    cells     = ["ecg_preamp"]
    layout    = ""
    schematic = "tests/cases/preamp/miller.spice"

Each testbench runs on the schematic with `signoff sim build/preamp_scratch/scratch.toml BENCH --schematic --corner tt`. The transistor-level stand-in is a simple Miller op-amp (PMOS pair of 4 × 25 µm / 4 µm, NMOS mirror load, 12 pF of ideal Miller capacitance, no cascodes), written only to run the testbenches on kit devices. It is not the preamp, and its figures judge only the testbenches. At tt it read the figures below.

| Testbench | Figures at 0, 27 and 70 °C, or over 40 mismatch samples at 27 °C |
|-----------|-------------------------------------------------------------------|
| ol        | a0_db 100.32, 99.58, 98.40. ugf_khz 147.79, 136.61, 121.51. pm_deg 51.26, 51.02, 50.89 |
| cmrr      | cmrr_50hz_db and cmrr_60hz_db from 88.05 dB to 129.12 dB (σ 9.59 dB), 40 samples |
| noise     | noise_uvrms 6.964, 7.259, 7.740. noise_int_dev_pct 0.0087 at each temperature |
| offset    | vos_mv from −7.33 mV to 3.81 mV (σ 2.42 mV), 40 samples |
| psrr      | psrr_100hz_db 119.24, 118.38, 116.78. psrr_1khz_db 100.08, 99.01, 97.38 |
| iq        | iq_ua 3.045, 3.047, 3.050 |
| powerup   | at 0 and 70 °C only, the rows' temperatures: i_tail_ua 1.006, 1.046. i_second_ua 1.544, 1.596. i_dev_pct 5.5 × 10⁻⁶, 2.6 × 10⁻⁵. out_dev_mv 7.5 × 10⁻⁹, 6.0 × 10⁻⁵ |

## 14 Chain with the filter

The chain testbench (benches/preamp/chain.sp) places the extracted preamp at a closed-loop gain of 20 in front of the extracted filter. The preamp has no VCM port, so its feedback divider (10 kΩ from INN and 190 kΩ from OUT) returns to a bench source at {vcm}, and INP is driven about the same source. The preamp's OUT carries {cload} for the wiring between the blocks and drives the filter's IN. The filter takes 10 nA from its own reference, the IBIAS of its specification table, and carries 1 pF on its OUT. signoff/ecg_preamp.toml therefore lists the filter and its five parts beside the preamp's cells, and sign-off's drc, lvs, pex and lef run on them in the preamp's configuration too. The figures that the testbench prints are listed below.

| Figure        | Description                                                                 | Row                               |
|---------------|-----------------------------------------------------------------------------|-----------------------------------|
| in_dev_mv     | filter's IN against VCM at the operating point                             | chain_in, within ±60 mV           |
| out_dev_mv    | filter's OUT against VCM at the operating point                            |                                   |
| gain_10hz_db  | gain from INP to the filter's OUT at 10 Hz                                  | chain_gain, printed               |
| f3db_hz       | frequency where that gain falls 3.0103 dB below its value at 10 Hz          | chain_f3db, printed               |
| noise_uvrms   | noise at the filter's OUT referred to INP, 0.05 Hz to 150 Hz                | chain_noise and chain_noise_temp, ≤ 4.5 µVrms (stretch) |
| pre_uvrms     | noise at the preamp's OUT referred to INP, same band                        |                                   |
| flt_out_uvrms | output noise of a second filter driven by an ideal source at VCM, same band |                                   |
| rss_uvrms     | root sum of squares of pre_uvrms and flt_out_uvrms over the chain's gain at 10 Hz |                             |
| rss_dev_pct   | noise_uvrms against rss_uvrms                                               | chain_rss, within ±15 %, tt only  |

The locked row chain_noise holds the figure at each corner's own temperature, and the project's row chain_noise_temp holds it at 0 °C and 70 °C. Both are stretch rows. The three noise analyses write their totals to the plots noise2, noise4 and noise6, which the testbench reads by name, and it stops with an error when a plot lies elsewhere.

The figures of run ci29 at tt are listed below. The other corners lie within 0.03 dB of gain and 0.03 µVrms of noise of the tt figures at the same temperature.

| Temperature | in_dev_mv | gain_10hz_db | f3db_hz  | noise_uvrms | pre_uvrms | flt_out_uvrms | rss_dev_pct |
|-------------|-----------|--------------|----------|-------------|-----------|---------------|-------------|
| 0 °C        | 0.120     | 25.873       | 159.42   | 3.847       | 3.028     | 44.61         | 1.68        |
| 27 °C       | 0.263     | 25.862       | 145.99   | 4.063       | 3.175     | 47.12         | 2.10        |
| 70 °C       | 0.514     | 25.843       | 129.26   | 4.411       | 3.412     | 50.87         | 2.88        |

The chain meets the stretch limit of 4.5 µVrms at every corner and temperature, from 3.830 µVrms (ff, 0 °C) to 4.438 µVrms (ss, 70 °C). In run ci28, before the filter's supply rejection study, it missed the limit at 70 °C at every corner (4.714 µVrms to 4.771 µVrms): the feed of four stage currents that the study brought into the filter lowered the filter's output noise from 54.97 µV to 47.12 µV at tt, 27 °C. The preamp's share (3.4 µVrms at 70 °C) is now larger than the filter's output noise over a gain of 19.6 (2.6 µVrms at 70 °C). IN stays within 1.93 mV of VCM at every point (fs, 70 °C), which is twenty times the offset of the preamp without mismatch. The gain at 10 Hz lies 0.16 dB below 20 (26.02 dB). In run ci28 at tt, 27 °C the preamp alone read 25.955 dB, 0.066 dB short because the 200 kΩ divider loads its output, and the filter of that run alone −0.111 dB (a copy of the run's deck, run once by hand with two more measures). The chain's f−3dB lies 0.06 Hz to 0.11 Hz below the filter's own f3db row of the same run at every point, because the preamp's closed-loop pole lies near 5 kHz.

The chain noise is cross-checked at tt, 27 °C with the root sum of squares of the preamp's share and the filter's output noise divided by the chain's gain at 10 Hz (row chain_rss). It reads 4.063 µVrms against 3.980 µVrms, 2.10 % above, because the filter's noise near 150 Hz is divided by a gain that has already fallen by up to 3 dB. The two shares agree with the blocks' own testbenches of the same run: the preamp's noise row reads 3.171 µVrms at unity gain (the divider's 9.5 kΩ adds 0.15 µVrms in quadrature, 3.175 µVrms in all) and the filter's noise_out row 47.12 µVrms. ngspice refers each point's output density to the gain at the next point, which reads high where the gain falls. In run ci28, integrated again from the written input spectrum by power-law segments (a copy of the run's deck with one wrdata line, run once by hand), the chain's total read 4.342 µVrms against the testbench's 4.349 µVrms, 0.17 % below.

The testbench is checked in tests/checks/test_chain.py on behavioural stand-ins, the preamp of section 12 and a filter of known gain gf, one pole fp and a noise resistor ro at its OUT (tests/cases/preamp/filter.spice). The gain reads 20 log(a0 / (1 + a0 / 20)) within 0.01 dB and 6.02 dB less with half the filter's gain, f3db_hz reads fp within 1 % at 120 Hz and 180 Hz, and an input offset of ±2 mV moves IN by ±39.99 mV within 0.1 %. The chain's total reads the hand integral of the two resistors within 1 % with the filter's pole at 150 Hz, rss_dev_pct lies within 0.2 % of zero with the pole at 3 kHz and above 5 % with it at 100 Hz, and four times the filter's resistance reads twice its share. A noise analysis placed before the chain's stops the testbench with an error.

## 15 Verilog-A model

models/ecg_preamp.va is a behavioural model of the preamp for system simulation, with the preamp's ports in the subcircuit's order (`VDDA VSS INP INN OUT IBIAS`). It keeps the circuit's structure, so an outside load on OUT moves the second pole as it does in the layout. The input pair is a transconductance gm1 that steers at most the tail current (a tanh of the input voltage), half of it through the load mirror's node dm (gm_load with C_load) into n1. n1 carries G1 and C1, CC joins n1 to OUT, and OUT carries the second stage's gm2 from n1, G2 and C2. CC is the 16 MIM units of the Miller capacitor at the instance's MIM parameters (camimc, cpmimc and dwc, as the kit's cap_mim_m3_1 reads them) and the extracted wiring between n1 and OUT. M6 and M7 become currents that fade as OUT reaches either rail, and M6 cannot source current, so the model slews and clips. IBIAS is the PMOS mirror's diode from VDDA, and every current and conductance follows the current sunk there. The supply current is the extraction's ratio to IBIAS. The instance parameter vos (OUT minus INP in unity gain, default 0) adds an input offset to the extraction's systematic offset, for mismatch draws. The model carries no noise, no supply or common-mode rejection and no process corner.

OpenVAF has no Laplace operator, so every capacitor is written with ddt. A plain exponential for the IBIAS diode defeated ngspice's gmin stepping, so the diode turns linear above its operating point, where it keeps the extraction's slope.

The numbers come from the generated include models/ecg_preamp_table.vams. scripts/preamp_model.py runs models/preamp_fit.sp on sign-off's extraction of the preamp (`signoff extract`) at tt with 5 pF on OUT, at 0 °C, 27 °C and 70 °C. The deck holds the operating point with the servo of the open-loop testbench (section 7), prints the levels of n1, dm and OUT, the IBIAS voltage at the reference current and at 10 % more, and the supply current, and writes the voltages of n1, dm and OUT over the input voltage from 10 mHz to 1 MHz. The script takes CC from the extracted netlist and fits the elements in three linear least-squares steps, each point weighted alike: the equation of OUT gives gm2, G2 and C2, the ratio of the input to dm gives the mirror's pole, and the equation of n1 gives gm1, G1 and C1. The bias currents and the Miller capacitor's units come from params/ecg_preamp.dict. `make views` copies the table over the committed one, which [[rebuilt]] holds equal to the built one. The fitted elements are listed below.

| Element | 0 °C      | 27 °C     | 70 °C     | Meaning                                     |
|---------|-----------|-----------|-----------|---------------------------------------------|
| gm1     | 10.55 µS  | 9.716 µS  | 8.611 µS  | input pair, both halves                     |
| G1      | 31.20 nS  | 29.81 nS  | 28.33 nS  | n1 to VSS                                   |
| C1      | 1.563 pF  | 1.571 pF  | 1.582 pF  | n1 to VSS                                   |
| gm_load | 7.774 µS  | 7.169 µS  | 6.397 µS  | load mirror's diode                         |
| C_load  | 1.494 pF  | 1.489 pF  | 1.481 pF  | dm to VSS                                   |
| gm2     | 46.70 µS  | 42.86 µS  | 37.91 µS  | second stage                                |
| G2      | 274.1 nS  | 264.7 nS  | 251.2 nS  | OUT to VSS (3.777 MΩ at 27 °C)              |
| C2      | 452.9 fF  | 448.2 fF  | 442.0 fF  | OUT to VSS, the 5 pF load apart             |
| CC      | 13.706 pF | 13.706 pF | 13.706 pF | 16 units of 849.8 fF and 108.35 fF of wiring |

The fitted elements agree within 5 % with the sizing's figures from the kit's operating points (datasheet of the sizing, section 6). At 27 °C gm1 reads 9.716 µS against 9.65 µS (8.611 µS against 8.54 µS at 70 °C), gm2 42.86 µS against the sizing's gm6 of 42.3 µS, and the mirror's pole gm_load/(2π C_load) 766 kHz against 801 kHz. gm1/(2π CC) gives 112.8 kHz against the extracted unity-gain frequency of 112.79 kHz. C1 is about four times the wiring and gate capacitance of n1 (section 3), because the fit lends it the effect of poles above 1 MHz that the model does not carry. The table's first lines hold the a0, unity-gain frequency and phase margin of the fitted circuit against the extraction's at each temperature: 93.57 dB, 112.99 kHz and 65.87° against 93.57 dB, 112.79 kHz and 65.97° at 27 °C.

The testbench benches/preamp/va_ol.sp drives the extracted preamp and the model in open loop from one source, each under its own servo and with its own supply, reference and load. It prints the largest gain difference from 1 Hz to the extracted unity-gain frequency, the phase difference at that frequency, the difference of the two crossings and phase margins, the supply current, the IBIAS voltage and the level of OUT, and the output resistance of each, read with a unit current into OUT at 10 mHz. The testbench benches/preamp/va_step.sp puts both in unity gain and steps INP by 0.5 V, and compares the slopes of OUT between 20 % and 80 % of the step. The rows and their results in run ci28 are listed below. Rows without a limit and the rows marked stretch are printed and gate nothing.

| Row                  | Points                   | Limit           | Result                                  |
|----------------------|--------------------------|-----------------|-----------------------------------------|
| va_pre_gain          | tt, 0, 27, 70 °C         | ≤ 0.5 dB        | 0.035 dB to 0.045 dB                    |
| va_pre_phase         | tt, 0, 27, 70 °C         | ≤ 5°            | 0.060° to 0.063°                        |
| va_pre_iq            | tt, 0, 27, 70 °C         | within ±5 %     | below 0.001 %                           |
| va_pre_between       | tt, 10 and 50 °C         | ≤ 0.5 dB (stretch) | 0.048 dB to 0.071 dB                 |
| va_pre_between_phase | tt, 10 and 50 °C         | ≤ 5° (stretch)  | 0.022° to 0.028°                        |
| va_pre_load          | tt, 27 °C, 1 pF and 20 pF | ≤ 5° (stretch) | 0.24° and 0.93°                         |
| va_pre_ugf           | tt, 0, 27, 70 °C         | printed         | +0.13 % to +0.25 %                      |
| va_pre_pm            | tt, 0, 27, 70 °C         | printed         | −0.12° to −0.09°                        |
| va_pre_vbias         | tt, 0, 27, 70 °C         | printed         | −0.037 mV to +0.011 mV                  |
| va_pre_vos           | tt, 0, 27, 70 °C         | printed         | within ±0.004 µV                        |
| va_pre_rout          | tt, 0, 27, 70 °C         | within ±10 % (stretch) | −0.019 % to +0.044 % (3.777 MΩ at 27 °C) |
| va_pre_slew          | tt, 0, 27, 70 °C         | within ±10 % (stretch) | +5.1 % to +5.7 %                 |
| va_pre_edges         | ss and ff, 0, 27, 70 °C  | ≤ 0.5 dB (stretch) | missed, 1.79 dB to 2.96 dB (ff, 70 °C) |

The model is held to the extraction at tt only, because its table is fitted there. At ss and ff its gain below the crossing strays by up to 3 dB, where the preamp's own gain moves with the process, and a system designer who needs the corners must take the extracted preamp. The slope of the model's step is 0.0710 V/µs at 27 °C against 0.0673 V/µs for the extraction and 0.0730 V/µs for the tail current over CC, so the extraction slews 5.5 % slower than the model. The direct output resistance agrees with the fitted G2, which is the second simulation of that figure.

The generator and both testbenches are checked in tests/checks/test_preamp_model.py. The fit returns each element within 10⁻⁶ from node voltages solved for a known circuit, and follows unequal gm1 and gm2, and C1 and C2, in both orders. Swapped inputs give a negative gm1, which the generator refuses. A netlist without Miller units, with units of two sizes, with a broken capacitor line, without the preamp, or with a count of units that differs from the dict fails, as does a level printed twice or not at all and a response file of the wrong shape. The testbenches run on a stand-in, a second copy of the model whose MIM part is scaled by kc and whose OUT is fed by a buffer behind a resistor rpole. The model against itself reads no difference. With kc at 1.066 and 1.057 the gain difference reads the ratio of the two capacitors within 0.02 dB (0.55 dB and 0.47 dB, either side of the row's limit), and with 1/1.066 the same in the other order. A pole on the stand-in's OUT reads its phase at the crossing within 0.05° at 5.5° and 4.5°. The output resistance reads rpole, and the slope of the step follows the ratio of the capacitors in both orders. A step of zero prints no slope, which sign-off counts as a run without a value.
