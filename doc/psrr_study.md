# gmc_lpf4: supply rejection study

## 1 Rows and starting point

The filter's PSRR is the passband gain (IN to OUT at 10 Hz) over the gain from VDDA to OUT, measured by benches/psrr.sp on the extracted filter with unit ripple on VDDA. The binding rows psrr_100 and psrr_1k ask for 40 dB at 100 Hz and 1 kHz at every corner at 0, 27 and 70 °C, and the stretch rows psrr_100_60 and psrr_1k_60 ask for 60 dB at each corner's own temperature. The figures of run ci28 are listed below.

| Row         | Limit            | Worst     | Where     | Margin    |
|-------------|------------------|-----------|-----------|-----------|
| psrr_100    | ≥ 40 dB          | 43.73 dB  | ss, 0 °C  | 3.73 dB   |
| psrr_1k     | ≥ 40 dB          | 51.08 dB  | ff, 0 °C  | 11.08 dB  |
| psrr_100_60 | ≥ 60 dB (stretch) | 43.90 dB | ss        | −16.10 dB |
| psrr_1k_60  | ≥ 60 dB (stretch) | 51.49 dB | ff        | −8.51 dB  |

The rejection varies little over process and temperature (43.7 dB to 45.2 dB at 100 Hz, 51.1 dB to 54.7 dB at 1 kHz), because every path below scales with the same weak-inversion currents as the stages' own conductance.

## 2 Where the ripple enters

### 2.1 Ripple at every node

The probe testbench benches/probes/psrr_nodes.sp prints the gain from VDDA to each stage node (x1, x2, x3, OUT), to each stage's common source (s1 to s4), and to the two bias lines, feed (the PMOS mirror's gate) and IBIAS, each taken against VDDA. It was run on the extracted filter at the worst point of each binding row (`signoff sim signoff/gmc_lpf4.toml psrr_nodes --corner ss --at temp=0`, and the same at ff), on the commit of run ci28. The gains in dB are listed below.

| Node          | ss, 0 °C, 100 Hz | ss, 0 °C, 1 kHz | ff, 0 °C, 100 Hz | ff, 0 °C, 1 kHz |
|---------------|------------------|-----------------|------------------|-----------------|
| x1            | −52.9            | −45.7           | −54.1            | −44.0           |
| x2            | −49.1            | −53.6           | −50.9            | −50.9           |
| x3            | −45.6            | −46.3           | −47.0            | −44.7           |
| OUT           | −43.9            | −53.7           | −45.3            | −51.2           |
| s1            | −59.5            | −52.3           | −60.8            | −50.6           |
| s2            | −49.0            | −48.9           | −50.8            | −47.3           |
| s3            | −47.3            | −50.9           | −48.9            | −48.6           |
| s4            | −43.7            | −48.6           | −45.3            | −47.3           |
| feed − VDDA   | −64.2            | −44.8           | −64.2            | −44.7           |
| IBIAS − VDDA  | 0.0              | 0.0             | 0.0              | 0.0             |

IBIAS is held by the bench's current source and the NMOS mirror's diode, so it does not follow VDDA at all, and the NMOS mirror passes no ripple. feed follows VDDA within −64 dB at 100 Hz but only −44.8 dB at 1 kHz, and at 1 kHz x1 and x3, the nodes that the PMOS mirror feeds, carry the most ripple of the four stage nodes.

### 2.2 Share of each path

The shares were found on copies of the extracted filter, written and run by the probe script benches/probes/psrr_paths.py (`python3 benches/probes/psrr_paths.py build/extracted/gmc_lpf4.spice --points ss,ff,tt`, on the extraction that `make` writes with `signoff extract`). The copies hold ideal sources, and the block holds none. The copies are of the extracted netlist and not of the schematic, because the schematic reads 62 dB at 1 kHz, where the layout's capacitance to the feed net sets the rejection. In the first copy, VDDA is split into three supplies by the element that touches it: the PMOS mirror's devices (their sources and n-wells), the fall stages' NMOS followers (their drains, and the dummies beside them), and the extracted wiring capacitances. Unit ripple goes on one supply at a time, and the three complex gains add up to the whole. The gains to x1, x3 and OUT in dB are listed below.

| Point, frequency | Path     | x1    | x3    | OUT   |
|------------------|----------|-------|-------|-------|
| ss, 0 °C, 100 Hz | mirror   | −51.2 | −46.0 | −46.3 |
|                  | follower | −93.1 | −57.3 | −51.6 |
|                  | wiring   | −63.4 | −59.1 | −59.8 |
|                  | all      | −52.9 | −45.6 | −43.9 |
| ss, 0 °C, 1 kHz  | mirror   | −42.7 | −43.6 | −53.5 |
|                  | follower | −83.2 | −80.0 | −67.2 |
|                  | wiring   | −53.1 | −55.3 | −66.0 |
|                  | all      | −45.7 | −46.3 | −53.7 |
| ff, 0 °C, 100 Hz | mirror   | −51.9 | −46.5 | −46.6 |
|                  | follower | −92.7 | −59.4 | −53.6 |
|                  | wiring   | −63.3 | −58.7 | −59.2 |
|                  | all      | −54.1 | −47.0 | −45.3 |
| ff, 0 °C, 1 kHz  | mirror   | −40.9 | −42.0 | −50.3 |
|                  | follower | −80.9 | −78.3 | −67.9 |
|                  | wiring   | −51.2 | −53.7 | −62.7 |
|                  | all      | −44.0 | −44.7 | −51.2 |

In the second set of copies one node at a time is held. feed is cut from the PMOS mirror's gates, which then follow VDDA exactly through an ideal source at the operating point's gate-source voltage, while the mirror's diode stays on the NMOS mirror. x1, x2 and x3 are each held at their operating point, which removes every path that enters at that node or before it. The gain from VDDA to OUT in dB with each node held is listed below.

| Held node | ss, 0 °C, 100 Hz | ss, 0 °C, 1 kHz | ff, 0 °C, 100 Hz | ff, 0 °C, 1 kHz |
|-----------|------------------|-----------------|------------------|-----------------|
| none      | −43.9            | −53.7           | −45.3            | −51.2           |
| feed      | −46.5            | −61.1           | −49.2            | −59.7           |
| x1        | −47.0            | −53.1           | −48.8            | −50.3           |
| x2        | −48.9            | −53.0           | −50.5            | −50.2           |
| x3        | −56.8            | −61.3           | −59.0            | −60.2           |

The PMOS mirror carries the main path at both frequencies, and most of it enters at x3, the node of the third stage, one stage before OUT. At 100 Hz it has two parts of about equal size: the output conductance of the mirror's outputs, which turns VDDA ripple into current in x1 and x3, and the lag of feed behind VDDA, which changes every output's gate-source voltage. At 1 kHz the lag of feed dominates, and holding feed removes 7.4 dB to 8.5 dB. The fall followers come second at 100 Hz (−51.6 dB at ss) and the wiring third. With x3 held, the rest (−56.8 dB at ss) is the fourth stage's follower, whose drain sits on VDDA.

### 2.3 Hand figures of the main path

Both parts of the mirror's path are compared with a hand calculation from the operating point of the extracted filter, which the probe script prints. The figures are listed below.

| Point    | Mirror output conductance, x1 | Stage conductance at x1 | x1 over VDDA, hand | Bench, 1 Hz, feed held | Difference |
|----------|-------------------------------|-------------------------|--------------------|------------------------|------------|
| ss, 0 °C | 37.38 pS                      | 33.66 nS                | −59.09 dB          | −59.10 dB              | +0.1 %     |
| ff, 0 °C | 20.22 pS                      | 33.92 nS                | −64.49 dB          | −64.47 dB              | −0.3 %     |
| tt, 27 °C | 22.25 pS                     | 30.97 nS                | −62.87 dB          | −62.88 dB              | 0.0 %      |

The output conductance is that of the four composite cascodes into x1, gds_M gds_C / (gm_C + gmbs_C + gds_C + gds_M) each, and the stage's conductance that of its NMOS diode and PMOS follower in series through s1. Their ratio is the ripple at x1 below the stage's pole with feed held, against the bench at 1 Hz. Both runs take a gmin of 1 fS, because ngspice's default of 1 pS across each of the four output drains' junctions adds 4 pS from VDDA to x1, which reads 10 % to 17 % above the hand figure.

| Point     | feed wiring | Device capacitance | Diode gm  | feed − VDDA at 1 kHz, hand | Bench     | Difference |
|-----------|-------------|--------------------|-----------|----------------------------|-----------|------------|
| ss, 0 °C  | 52.9 fF     | 12.9 fF            | 73.49 nS  | −44.99 dB                  | −44.75 dB | −2.8 %     |
| ff, 0 °C  | 52.9 fF     | 13.1 fF            | 73.62 nS  | −44.98 dB                  | −44.73 dB | −2.9 %     |
| tt, 27 °C | 52.9 fF     | 13.0 fF            | 67.35 nS  | −44.23 dB                  | −43.98 dB | −2.8 %     |

The lag of feed is ω C / gm, with C the extracted wiring from feed to every net but VDDA (29.9 fF to VSS, 12.4 fF to OUT and the rest to x1, x3 and IBIAS) beside the junction and overlap capacitance of the NMOS mirror's drains on feed and the overlap of the PMOS output cascodes' gates to x1 and x3, and gm that of the four mirror devices of the diode. Below the stage's pole the lag reaches x1 multiplied by the outputs' gm over the stage's conductance, about 6 dB, and above it divided by the node's capacitance, so the lag sets x1 and x3 at 1 kHz.

## 3 Attempts

Three changes were each sized, drawn, extracted and run through every row of signoff/gmc_lpf4.toml at every corner, each on a branch of its own from the commit of run ci28 with the probe testbench of section 2.1. All three run the feed branch at four stage currents, because the lag of feed is the largest single part at 1 kHz and a quarter of it at 100 Hz, and its cost in current is small (10 nA against the 400 nA row). The changes are listed below.

| Attempt | Change | Commit |
|---------|--------|--------|
| 1 | the NMOS mirror's feed output and the PMOS mirror's input at 16 units (nmos_units 12 4 4 16, pmos_units 16 4 4, from the sizing's feed_scale 4), the mirrors side by side below the stage row as before | f1676f7 |
| 2 | attempt 1, and the PMOS mirror with units of its own, 4 µm by 16 µm under a 0.5 µm cascode (a self-cascode strength ratio of 32 against 5.3), the mirrors stacked to keep within the area row | 7fa9c33 |
| 3 | attempt 1, and a self-cascode on each fall follower, 8 µm by 1.5 µm on each of its two fingers (fall_cas_w 16, fall_cas_l 1.5), the mirrors stacked | 1a38c02 |

In each attempt the sizing at first took the 4 µm by 4 µm mirror unit, because the feed's own 16 units lower σ of f−3dB to 1.9 %. Built that way, attempt 1 failed psrr_100 (39.87 dB at ss, 0 °C), mirror_ratio (9.58 %), mirror_compliance (4.38 %) and va_dev (0.93 dB), so the sizing keeps units of at least 8 µm. The cascode of attempt 3 was chosen with the probe sizing/cascode.tcl on the stage's SPICE view (datasheet of the primitives, section 5.1): 8 µm by 1.5 µm gave −69.3 dB of ripple at the fall stage's X at ss, 0 °C and 100 Hz against −56.7 dB without it, where wider cascodes couple VDDA into the input through their overlap. In attempt 2 the stacked mirrors tripled the wiring of feed (100 fF to VSS against 29.9 fF), which took back most of what the four times larger diode gained.

Every binding row was met in all three, and every run ended SIGNOFF OPEN with only the locked fault half_caps_atten_2k open. The worst value of each binding row that the attempts moved is listed below, with the run of ci28 as the starting point. The rows that no attempt moved by more than 0.001 in their unit are left out: mirror_compliance (0.708 %), mirror_powerup (0 %), caparray_spread (0.049 %), caparray_hand (0.927 %), stage_headroom (0.502 V), noise_int (0.009 %), stage_wells and filter_wells (0 V).

| Row | Limit | Start (ci28) | Attempt 1 | Attempt 2 | Attempt 3 |
|-----|-------|--------------|-----------|-----------|-----------|
| psrr_100 | ≥ 40 dB | 43.73 dB, ss, 0 °C | 44.16 dB, ss, 0 °C | 44.79 dB, ss, 70 °C | 46.70 dB, ff, 70 °C |
| psrr_1k | ≥ 40 dB | 51.08 dB, ff, 0 °C | 52.46 dB, ff, 0 °C | 50.73 dB, ff, 0 °C | 51.90 dB, ff, 0 °C |
| f3db, lowest | ≥ 105 Hz | 115.52 Hz (+10.0 %) | 115.50 Hz (+10.0 %) | 115.52 Hz (+10.0 %) | 115.43 Hz (+9.9 %) |
| f3db, highest | ≤ 200 Hz | 179.99 Hz (−10.0 %) | 179.92 Hz (−10.0 %) | 179.89 Hz (−10.1 %) | 180.06 Hz (−10.0 %) |
| iq | ≤ 400 nA | 26.85 nA | 36.98 nA | 36.97 nA | 36.98 nA |
| area | ≤ 100 000 µm² | 69 540 µm² | 99 840 µm² | 80 157 µm² | 74 716 µm² |
| atten_2k | ≥ 45 dB | 55.76 dB | 56.08 dB | 56.12 dB | 56.01 dB |
| mc_f3db | within ±10 % | +4.87 % | −2.39 % | −2.28 % | −4.14 % |
| mirror_ratio | ≤ 2 % | 1.563 % | 1.563 % | 1.439 % | 1.563 % |
| mirror_sigma_p1, p2 | ≤ 5.14 % | 4.28 %, 3.91 % | 1.91 %, 2.13 % | 2.11 %, 1.97 % | 1.91 %, 2.13 % |
| mirror_sigma_n1, n2 | ≤ 2.13 % | 1.44 %, 1.26 % | 1.22 %, 1.42 % | 1.22 %, 1.42 % | 1.22 %, 1.42 % |
| stage_pole | ≤ 5 % | 1.01 % | 1.10 % | 1.10 % | 1.33 % |
| stage_gain | ≤ 0.2 dB | 0.033 dB | 0.033 dB | 0.028 dB | 0.033 dB |
| ac_hand | ≤ 5 % | 0.26 % | 0.33 % | 0.40 % | 0.29 % |
| tran_xcheck | ≤ 0.5 dB | 0.0059 dB | 0.0070 dB | 0.0079 dB | 0.0060 dB |
| filter_powerup_i | ≤ 2 % | 0.236 % | 0.228 % | 0.309 % | 0.218 % |
| filter_powerup_x | ≤ 5 mV | 0.259 mV | 0.247 mV | 0.357 mV | 0.187 mV |
| va_dev | ≤ 0.5 dB | 0.147 dB | 0.421 dB | 0.434 dB | 0.346 dB |
| va_iq | within ±5 % | −0.72 % | −0.88 % | −0.83 % | −0.88 % |

Attempt 3 is the best at 100 Hz, where the binding row has the least margin, by 3.0 dB over the start, and it keeps psrr_1k 0.8 dB above the start. Attempt 1 gains 1.4 dB at 1 kHz but only 0.4 dB at 100 Hz, and leaves 160 µm² of the area row. Attempt 2 loses 0.4 dB at 1 kHz. The larger feed also lowers the rise outputs' mismatch (mirror_sigma_p1 from 4.28 % to 1.91 %) and the filter's output noise, which the PMOS mirror's input branch dominated in part: noise_out at tt, 27 °C reads 47.12 µV in run ci29 against 54.97 µV in run ci28. The margin of the model's comparison row va_dev falls from 0.353 dB to 0.154 dB in attempt 3; its cause was not traced.

## 4 Result

Attempt 3 was merged into main (commit 3b83482). With f3db at least 9.9 % inside each limit it keeps the 8 % window, and every binding row holds after extraction. The filter's crossing study was run again on it (`make crossings`, doc/crossings.md): no row misses at any of the 135 crossings, and psrr_100 reads 46.21 dB at worst (ss, low R and C, 3.0 V, 0 °C) against 43.27 dB before. The stretch rows stay missed and printed with the best figures, which are listed below at each corner's own temperature from run ci29, the CI job on the merged filter.

| Row         | tt       | ss       | ff       | sf       | fs       |
|-------------|----------|----------|----------|----------|----------|
| psrr_100_60 | 47.38 dB | 46.90 dB | 47.31 dB | 47.34 dB | 47.25 dB |
| psrr_1k_60  | 53.72 dB | 55.09 dB | 52.29 dB | 53.78 dB | 53.66 dB |

The paths of the merged filter, from the probe script on its extraction at commit 3b83482 at ss, 0 °C, are listed below in dB at OUT.

| Path                | 100 Hz | 1 kHz |
|---------------------|--------|-------|
| PMOS mirror         | −47.7  | −55.8 |
| fall followers      | −64.1  | −74.9 |
| wiring              | −73.3  | −78.3 |
| all                 | −46.9  | −54.8 |
| all, feed held      | −51.0  | −62.4 |
| all, x3 held        | −67.8  | −61.3 |

The cascode took the followers' path down by 12.5 dB at 100 Hz, so the PMOS mirror is now the only path that matters at either frequency, and most of it enters at x3.

### 4.1 What limits the rejection

The PMOS mirror puts ripple current into x1 and x3 through two parts, each of which the probe script checks by hand (section 2.3). The first is the output conductance of the composite cascode against the stage's conductance, g_o/G_X = φt (nN + nP)/V_A, with V_A = I/g_o the output's Early voltage. At ss, 0 °C, g_o is 37.38 pS for 3.33 nA (V_A = 89 V) and G_X 33.66 nS, which gives −59.1 dB at each node, against −59.1 dB on the bench with feed held. The second is the lag of feed, ω C_f/gm_d, times the outputs' gm over G_X. In the merged layout feed carries 190 fF against a diode of 294 nS, the bench reads the lag at −65.5 dB at 100 Hz, and with gm/G_X = 2.18 it adds about −58.7 dB at each node, in quadrature with the first part. The two nodes add through the cascade at 100 Hz, so the hand sum of about −50 dB at OUT lies near the −47.7 dB that the bench reads for the mirror, the rest being the stages' gain and phase at 100 Hz, which the sum leaves out. On the merged layout the hand figure of the lag reads 16 % to 17 % below the bench (−47.8 dB against −46.3 dB at ss, 0 °C, 1 kHz), against 2.8 % on the starting layout; the capacitance that it misses in the stacked mirrors was not traced.

To reach 60 dB at 100 Hz both parts must fall by about 12 dB at each node. The lag scales with C_f/I_feed, so it needs four times the feed current again (a further 40 nA and 96 more mirror units) or a feed wire that couples to VDDA instead of VSS and OUT. The output conductance needs an Early voltage near 350 V, which a self-cascode whose mirror device sits two thermal voltages into saturation cannot give: attempt 2's stronger self-cascode moved it little, and a cascode biased from a branch of its own would. The rise stage leaves its mirror output 0.502 V at ss, 0 °C and 3.0 V (row stage_headroom, at least 0.40 V), which holds two weak-inversion devices with about 0.1 V each, so such a cascode fits the headroom. It was not drawn in this study, because it needs a third bias branch from IBIAS and its own start-up check (design review finding L5).

## 5 Reproducing the study

The figures of sections 2 and 4 come from the extraction that `make` writes for the filter (build/extracted/gmc_lpf4.spice) on the commit of run ci28 and on commit 3b83482. The probe testbench psrr_nodes is an entry of signoff/gmc_lpf4.toml that no row judges, and benches/probes/psrr_paths.py needs ngspice and the kit under `$PDK_ROOT`. The tests of the probe script's netlist copies stand in tests/checks/test_psrr_paths.py.
