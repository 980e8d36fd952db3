.. ----------------------------------------------------------------------
.. design_review.rst  Review findings and the tests that cover them
.. ----------------------------------------------------------------------

============================
wimlayoutkit design review
============================

1 Findings of the plan review
=============================

The table below carries one row for each finding of "Design review of the plan" (sections 1 to 3), with the failing case, its severity, the fix taken, and the test or run that covers it. Where the part is not built yet, the row names the issue or the step of the plan's order of work that will build it, and the item stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A bare guard-ring cell holds only taps, so sign-off's lvs sees a schematic without devices and fails.
     - blocks sign-off
     - No cell without devices is listed in signoff/gmc_lpf4.toml. Rings are signed off inside the pairs (and later the mirrors and stages). The bare cells ring_ptap, ring_ntap and ring_dnw are built by ``make cells`` for the ring check only.
     - The sign-off run of ``bash .ci/run``: drc, lvs, pex and lef pass on pair_n_ptap_a/b (p-tap ring), pair_p_ntap_a/b (n-tap ring) and pair_n_dnw_a/b (deep n-well ring). The ring check of ``make test`` (``make checks``) passes on the bare cells ring_ptap, ring_ntap and ring_dnw as well as on the six pairs, and the drawn ring cases of tests/checks/test_rings.py exercise it on bare rings. signoff/lib.toml lists no bare ring either: the rings of the library's extreme cells, at 0.41 um and 2 um and in every type, are signed off inside the pairs, mirrors and stages that hold them (drc, lvs, pex and lef on all 49 cells in run ci25, ``bash .ci/run`` on a clean clone of commit ed80df1, two cores).
   * - L2
     - Mirror units of 4 um by 4 um give 4.2 % (NMOS) and 6.8 % (PMOS) current sigma at 3.4 nA, so sigma of f-3dB is near 5 % and the 40-sample row fails in most draws.
     - blocks mc_f3db
     - Mirror units of 60 um2 to 80 um2 gate area, sized by size.tcl from the Monte Carlo row.
     - ``make sizing`` (sizing/size.tcl) reads the unit current spread from ngspice with the kit's continuous models and mismatch, as sign-off simulates them, 120 samples at fixed seeds for each shape, and takes the first shape that keeps sigma of f-3dB at or below 2.5 %: 4 um by 8 um, 1.77 %, with 12 4 4 4 NMOS and 4 4 4 PMOS units (the datasheet of the sizing, section 4.4). The sign-off run of ``bash .ci/run`` measures 40 mismatch samples of the extracted, chained mirrors (rows mirror_sigma_n1, _n2, _p1 and _p2): sigma 1.44 % and 1.26 % for the fall currents against a 2.13 % budget and 4.28 % and 3.91 % for the rise currents against 5.14 %. The 40-sample Monte Carlo of f-3dB on the extracted filter (benches/mc.sp, row mc_f3db) gave a standard deviation of 1.61 % and a worst sample of -4.56 % against +-10 % in run ci17 (``bash .ci/run`` on a clean clone of commit 57cf65a, two cores); tests/checks/test_mc.py holds its typical value to the plain tt run. Since the supply rejection study the feed of the PMOS mirror carries four stage currents (12 4 4 16 and 16 4 4 units), which lowers sigma of f-3dB to 1.37 % with the same 4 um by 8 um unit; the sizing no longer tries shorter units, because the 4 um by 4 um unit that then met the budget failed psrr_100, mirror_ratio, mirror_compliance and va_dev after extraction. The mismatch rows keep their limits and read 1.22 %, 1.42 %, 1.91 % and 2.13 % in run ci29.
   * - L3
     - With half the unit capacitors of one stage deleted, f-3dB at ff, 0 C reaches only about 196 Hz to 198 Hz when centred at 142 Hz, and 2 kHz attenuation stays near 50.6 dB against 45 dB.
     - fault partly uncaught
     - Centre at 147 Hz, enter three named fault entries (spec:f3db, spec:atten_2k, lvs) and list the atten_2k miss with its figures. The design is not weakened.
     - The patch tests/faults/half_caps.patch leaves out every other unit of the group that its build names (WLK_HALF_GROUP). Three attempts are recorded, each at ff, 0 C. First, group T1 on the filter centred at 144.60 Hz read 197.48 Hz and 50.89 dB (run ci17). Second, group T1 on the filter recentred to 146.04 Hz read 199.49 Hz and 50.57 dB. Third, each group in turn on the recentred filter (``make half-caps-study``) read 199.49, 199.91, 199.50 and 201.69 Hz and 50.57, 50.51, 50.48 and 50.92 dB for T1 to T4. Halving the output's group T4 removes the lowest pole of the cascade, the one that the 1 pF load sets, so it moves f-3dB most: entry half_caps_f3db halves T4 and is caught by spec:f3db at 201.69 Hz (ff, 0 C) in run ci22. Entry half_caps_atten_2k halves T3, the lowest of the four, and is not caught at 50.48 dB. Four equal poles whose cascade meets f3db keep at least 52.0 dB at 2 kHz and 46.6 dB with one pole doubled, so this entry is out of reach for any filter that meets f3db, and it stands on signoff/pending with this analysis, its best figure and the three attempts. half_caps_lvs halves T4 of caparray_filter and is caught by lvs. The filter is centred for equal margins and is not weakened to catch a fault.
   * - L4
     - A deep n-well tied to X forward-biases the p-well junction in a fall stage, where X lies 0.73 V to 0.96 V below S.
     - blocks the specification in silicon
     - The deep n-well ring takes the isolated p-well's net and the deep n-well's net as two parameters, which may be one net. The pair_n_dnw cells put both on S, and sign-off's lvs extracts the NMOS bulk on S.
     - The sign-off run of ``bash .ci/run`` on pair_n_dnw_a and pair_n_dnw_b (lvs matches with bulk on S), and the test spice-dnw-ports. The ring check of ``make test`` requires a dnw ring's deep n-well to be on its p-well's net or on VDDA, and passes on pair_n_dnw_a, pair_n_dnw_b (both on S) and ring_dnw (PW and VDDA). The pytest cases rings_dnw_pass and rings_dnw_rail pass and rings_dnw_on_x (deep n-well on X, p-well on S) fails, as it must. The stage cells put the p-well, the deep n-well and its n-well ring on S in both forms, and the ring check passes on all four stage cells. With both sides on one net the p-well junction is shorted, so a junction diode added there would carry nothing; the row stage_wells of the sign-off run of ``bash .ci/run`` reads 0 V forward bias at sf, ss and ff at 0 and 70 C, and the pytest case wells_fall_dnw_on_x (deep n-well on X in a fall stage) reads +0.837 V and fails, as it must.
   * - L5
     - A cascode bias fed through the other mirror sits at zero at power-up, and only leakage starts it.
     - margin, start-up unverified
     - Every bias voltage is derived from the IBIAS branch, with no loop.
     - The mirror is a self-biased composite cascode: every gate is on the input branch's drain, so no bias passes through the other mirror and nothing needs starting. The row mirror_powerup of the sign-off run of ``bash .ci/run`` ramps VDDA in 100 us with IBIAS from a PMOS on VDDA, at ss and ff at 0 and 70 C: every mirror output lies within 0.00 % of its settled value 10 ms after the ramp (limit 2 %). The filter's own power-up bench (benches/powerup.sp) ramps VDDA the same way with the same reference: 20 ms after the start of the ramp every stage current lies within 0.31 % and every X level within 0.35 mV of the settled operating point at ss and ff at 0 and 70 C (rows filter_powerup_i and filter_powerup_x, run ci17). The 10 ms of the plan is not reached, because a rise stage's X takes about 10 ms to charge at its own current (datasheet of the primitives, section 7.9).
   * - O1
     - As L2, found independently: sigma of f-3dB 4.7 %, and all 40 samples pass in about 26 % of draws.
     - blocks mc_f3db
     - As L2.
     - As L2.
   * - O2
     - As L4, found independently. Magic extracts the p-well to deep n-well overlap only where p-well is drawn, below the kit's junction.
     - blocks the specification in silicon
     - As L4, which removes the bias and the VDDA path together.
     - As L4. The well check (checks/wells.py) reads each well's net from the tap on it and its voltage from the operating point of the extracted stage bench: 0 V forward bias in every sign-off run of rows stage_wells. On the whole filter the post of the ac bench (benches/ac_post.py) runs it on every stage instance's S and the PMOS mirror's VDDA, probed in the extracted filter: row filter_wells reads 0 V at sf and ff at 0 and 70 C in run ci17 (``bash .ci/run`` on a clean clone of commit 57cf65a, two cores).
   * - O3
     - A slope of ln I over the octave from 60 nA to 120 nA gives the PMOS n 4 % to 5 % away from gm, against a 3 % limit, on correct data.
     - sizing test fails on correct data
     - Slope over a step of plus and minus 5 % around each current, limit kept at 3 %.
     - tests/sizing.test: nextract-agrees-nfet and nextract-agrees-pfet pass at 60 nA and 120 nA (the slope over plus and minus 5 % agrees with gm within 0.2 %), and nextract-gm-halved-fails fails the check as it must. Every point of the n table of ``make sizing`` agrees within 0.36 %.
   * - O4
     - The whole-unit ratio, the 1 pF load and the MIM edge term are left out of the sizing, so the typical value lands at 140.1 Hz and ss, high C, 70 C at 110.3 Hz.
     - margin
     - size.tcl includes the three terms and the filter is recentred to 147 Hz after its first extraction.
     - ``make sizing`` counts the 1 pF load on the last pole, the whole-unit ratio (1:3, 3.333 nA), the MIM corners from the kit's model with its edge term and, since the recentring, the wiring of each stage node read from sign-off's extraction of the filter (378.8 fF to 379.7 fF, 366.3 fF on OUT). It then recentres on the extraction itself: the extracted filter with its MIM units redrawn at a new side, run at tt and at both edges, until the side stays (the datasheet of the sizing, section 4.7). The ac bench on the extracted filter read 144.60 Hz at tt, 27 C at the first extraction (run ci17, unit 20.93 um) and 146.04 Hz after the recentring (run ci22, ``bash .ci/run`` on a clean clone, two cores, unit 20.82 um), with the slow edge (ss, 70 C, high C) at 115.52 Hz, 10.02 % above 105 Hz.
   * - O5
     - The supply-current bench would count IBIAS twice, since the reference hangs from VDDA.
     - wrong figure
     - iq_na is the current of VDDA alone.
     - benches/iq.sp prints the current of Vdd alone. The fixture of tests/checks/test_benches.py (test_iq_known_resistor) replaces the filter by 33 MOhm from VDDA beside the 10 nA reference and reads 110 nA within 5 % (16.5 MOhm reads 210 nA), so the reference is counted once. Row iq of run ci17 reads 26.75 nA to 26.85 nA against 400 nA.
   * - B1
     - As L4, found independently: the p-well junction carries the whole stage current at about 0.40 V, and sign-off does not check voltages across devices.
     - blocks the specification in silicon
     - As L4.
     - As L4. Row stage_wells of the sign-off run of ``bash .ci/run`` checks the extracted stages' operating points at sf, ss and ff at 0 and 70 C: 0 V forward bias. The same check on the whole filter's operating point is row filter_wells of the ac bench: 0 V at sf and ff at 0 and 70 C in run ci17.
   * - B2
     - At 3.33 nA, 15 pF and 1 pF on OUT, f-3dB is 140.1 Hz at tt, 110.5 Hz at ss, 70 C, high C and 173.2 Hz at ff, 0 C, low C: off-centre.
     - margin
     - Centre at 147 Hz (for example 14.3 pF per stage with the 3:1 ratio).
     - ``make sizing`` reports the hand edges and fails when either is below 8 %, and then recentres the filter for equal margins on its own extraction. In run ci22 the ac bench on the extracted filter reads 115.52 Hz at ss, 70 C, high C (10.02 % margin) and 179.99 Hz at ff, 0 C, low C (10.01 % margin), with 146.04 Hz at tt, 27 C, against 114.37 Hz (8.92 %) and 178.18 Hz (10.91 %) at the first extraction (run ci17). The half-capacitor fault run again on the recentred filter is described under L3. ``make crossings`` runs the ac bench at all 135 crossings of process, R and C corner, supply and temperature (doc/crossings.md).
   * - B3
     - Seven fault entries at full rebuilds take about 30 minutes, which leaves no margin in the 60-minute CI limit.
     - margin
     - Each fault's build remakes only the cells its patch touches, and each entry names the narrowest failing item.
     - The faults ring_spacing (must fail drc:pair_n_ptap_a) and ring_open (must fail the ring check on pair_n_ptap_a) each build with ``make cells WLK_CELLS=pair_n_ptap_a``, which remakes that one cell, and cap_short with ``make cells WLK_CELLS=caparray_filter``. Both were caught, with the array's cap_short (lvs on caparray_filter, built alone as well), in the sign-off run of ``bash .ci/run`` on a clean clone, which took 64 s in all on two cores (``taskset -c 0,1``), the three faults 25 s of it, and 27 s on eight cores (faults 14 s). The whole CI job took 101 s and 65 s. The times of that run are superseded by those in the datasheet of the primitives (section 10), from run ci17, where the same three faults took 28 s on two cores. With the filter's four entries (mirror_width and the three half_caps entries, each built by ``make cells WLK_CELLS=gmc_lpf4`` or ``WLK_CELLS=caparray_filter``) the seven faults took 66 s of run ci17 on two cores, and the whole CI job 238 s.

2 Cases from a second review
============================

The cases below were found by a second reading of the plan and the specification, with no simulation. Each is entered here in brief, with the run that was made for it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Rule taken
     - Run and status
   * - R1
     - The met5 shield covers only the capacitor array. If the filter's LEF blocks only the drawn shapes, a chip router can run a logic wire on free met4 or met5 over the stages and mirrors, and 2 fF to OUT gives a step of about 0.4 mV on 16 pF for each edge, in the passband.
     - The filter's LEF must obstruct every routing layer over the whole cell except pin access, and this is checked in the written LEF.
     - The filter's LEF is written with ``lef write -hide`` after the cell property OBS_BBOX is set to the whole cell, and the filter carries a metal5 sheet on VSS over its whole inside, so li1 and metal1 to metal5 are obstructed over the whole cell apart from the pins. The project's LEF check (checks/lefobs.py) passes on it in ``make test`` of run ci17, and its tests fail a LEF with a hole in one layer, one missing a layer, one with a hole one step past a pin's access, and a missing or garbled file. The primitives' LEFs keep Magic's plain ``-hide``; they are views for the library's own assembly, not for a chip router.
   * - R2
     - Each stage ties its p-well, deep n-well and PMOS n-well to S, so well-to-substrate leakage leaves S. The MOS models hold no well-to-substrate diode and the extraction draws none, so the 70 C iq and f3db rows would read zero leakage whatever the well area.
     - The 70 C iq and f3db runs of the stage are repeated with the kit's well-to-substrate diodes at each S, sized from the drawn wells, and the change is reported.
     - Done for the stages: the bench stage_leak of the sign-off run of ``bash .ci/run`` repeats the 70 C run of both stages at tt with the kit's p-substrate diodes to the deep n-well and the n-wells at each S, sized from the drawn wells (149.4 um2 and 56.9 um of deep n-well, 130.3 um2 and 167.9 um of n-well for the rise stage). The stage currents changed by less than 0.001 % and the rise pole by -0.37 % (the diodes' capacitance at S). For the filter, benches/filter_leak.sp repeats the 70 C run at tt with the same diodes at each of its four S nodes: f-3dB changed by -0.17 % and the current from VDDA by +0.11 % in run ci17 (stretch rows filter_leak_f3db and filter_leak_iq). The earlier one-corner probe (benches/probes/well_leakage.sp) gave its n-well diode in square metres, which the kit's 1 um scale read as almost nothing; with the area in um2 it gives 19.8 pA (0.59 % of 3.33 nA) where it gave 17.4 pA.

3 Findings of the review of the views, the fault analysis and the preamp
=========================================================================

The table below carries one row for each finding of section 4 of "Design review of the plan". Where the part is not built yet, the row names the step of the plan's order of work that builds it and the signoff/pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The rule p2 >= 2.2 UGF with the zero at 10 UGF gives 59.9 deg on its own and leaves out the gate capacitance of M6 and the load mirror's pole; the schematic read 51.7 deg where the rule predicted 76 deg.
     - blocks pm
     - The sizing counts p2 with C1 holding Cgg6, the mirror's pole and zero and the right-half-plane zero, and aims at 65 deg or more.
     - sizing/preamp.tcl counts the second pole with C1 holding the gate capacitance of M6 and the drain capacitances on n1, the right-half-plane zero, and the load mirror's pole and zero, and takes the smallest second-stage current that reaches 65 deg by hand: 68.3 deg at three times the tail current (the datasheet of the sizing, section 6.5). tests/checks/test_preamp_sizing.py holds it within 15 % of the schematic pm bench at tt, 27 C: 67.15 deg in run ci23 (``bash .ci/run`` on a clean clone, two cores). Row pm reads at least 66.23 deg on the schematic at every corner and temperature (ff, 27 C) and at least 64.95 deg on the extracted preamp (ff, 27 C) in run ci24, where the fault miller_out (the Miller capacitor left out of the layout) reads -38.06 deg and is caught.
   * - P2
     - At 1 uA per input device the zero rule asks for about 17 uA in M6, against the current row.
     - blocks iq
     - The pair current is chosen from the current budget first, the device areas from the noise row, and the second stage from the phase-margin budget of P1.
     - The sizing chooses the pair current first, from 90 % of the current row less the reference and a second stage of at least twice the tail: 0.5 uA for each input device. The device areas follow from the noise row at that current (3.18 uVrms by hand at 27 C), and the second stage from P1. Row iq reads at most 4.62 uA (ff, 0 C) and row noise at most 3.42 uVrms (ss, 70 C) on the schematic in run ci23 and on the extracted preamp in run ci24 (the same to 0.001 uVrms), and the hand figures lie within 1.4 % and 0.6 % of the benches at tt.
   * - P3
     - The unity-gain frequency of the weak-inversion pair falls 11 % from 27 C to 70 C.
     - blocks ugf
     - CC is sized at 70 C with margin.
     - CC is set at 70 C, where gm1 is lowest: gm1 / (2 pi x 100 kHz) = 13.58 pF, twice the 50 kHz of the row. Row ugf reads at least 89.73 kHz on the schematic (ss, 70 C) in run ci23 and 88.88 kHz on the extracted preamp in run ci24, and the hand 113.1 kHz and 100.0 kHz at 27 C and 70 C lie within 0.9 % of the tt benches.
   * - V1
     - A model that takes n at 27 C and the nominal current is 2.3 % off at half the bias and 70 C (0.79 dB at 2 kHz), and at half the bias the extracted response at 2 kHz lies near -91 dB, where 0.4 fF of coupling between the groups decides it.
     - blocks the comparison rows
     - n is tabulated at each temperature and stage current and interpolated, and the comparison ends where the extracted response falls below -60 dB.
     - ``make sizing`` adds the rows at 0.5 and 4 times the stage current (1.667 nA and 13.333 nA) at 0, 27 and 70 C to sizing/n_table.txt, and the model (models/gmc_lpf4.va) interpolates its generated table in temperature and ln I. The bench benches/va_ac.sp compares the model with the extracted filter from 1 Hz to 2 kHz where the extracted response lies above -60 dB: rows va_dev and va_iq at tt at 0, 27 and 70 C and 5, 10 and 40 nA read at most 0.147 dB (10 nA, 0 C; limit 0.5 dB) and within -0.72 % (5 nA, 70 C; limit 5 %) in run ci22 (``bash .ci/run`` on a clean clone, two cores; 0.145 dB in run ci20 before the recentring). tests/checks/test_va.py holds the bench: a second extracted filter in the model's place reads 1.3e-6 dB, and the model with one group doubled reads 5.72 dB.
   * - F1
     - One doubled pole of four raises the corner by 11.7 % and lowers the 2 kHz attenuation by 5.4 dB with ideal poles, not the 10.8 % and 6 dB that the plan gave as the rule; 10.8 % is the extracted filter's measured shift.
     - wrong figure in the plan
     - The plan gives both figures, the filter is centred for the largest worst-case margin, and the f3db entry stays a live must-fail entry.
     - tests/checks/test_half_caps.py holds the arithmetic: four equal poles with one doubled raise the corner by 11.7 % and, with the cascade at 200 Hz, keep 46.6 dB at 2 kHz against 52.0 dB. With the node capacitances of the extraction (units at the low corner, the wiring of each node unhalved, the 1 pF load on OUT) the hand shift of each halved group lies within 0.2 % of f-3dB of the shift that ``make half-caps-study`` measured on the recentred filter (10.96 % against 10.83 % for T1, 11.94 % against 12.06 % for T4), where leaving the wiring out would move it by 0.26 % to 0.35 %. On the filter with the feed of four stage currents (MIM unit 20.815 um) the study was run again and the test takes its figures (199.55 Hz to 201.78 Hz, 50.68 dB to 51.18 dB), with each hand shift again within 0.2 % of f-3dB. The test also holds each entry to the group that came closest to its limit. The filter is centred for equal margins (run ci22), and the entries' verdicts are those of sign-off (see L3).

The same section of the review notes three more points that carry no finding of their own. The CMRR testbench switches between its two ac runs with ``alter`` of the ac magnitudes and no ``reset`` (benches/preamp/cmrr.sp, datasheet of the preamp, section 8). The chain testbench returns its gain resistors to a bench source at VCM, and row chain_in holds the filter's IN within +-60 mV of VCM at 0, 27 and 70 C at every corner: the worst point read 1.93 mV (fs, 70 C) in run ci28 (datasheet of the preamp, section 14). The start-up of the preamp's bias with a real reference, which the review did not examine, is run by the power-up testbench with an NMOS mirror as the reference (rows preamp_powerup_i and preamp_powerup_out, datasheet of the preamp, section 11).

4 Findings of the review of the ECG front end
=============================================

The table below carries one row for each finding of section 5 of "Design review of the plan". The front end is built in steps, so most rows name the part of the library that is built for it and the signoff/pending row of the step that will cover the rest.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The pseudo-resistors' n-well diodes leak into INP and INN when the wells sit on the chain's inner side, and pull them 0.2 V below VREF while OUT stays near VREF.
     - blocks sign-off
     - Every well sits on a driven net (PRP on VREF, PRN on AOUT), the benches carry the well diodes, and rows in_dc_p and in_dc_n hold each input within +-100 mV of VREF.
     - ``wlk::pseudores`` draws the chain's wells on a port of their own, WELL, in an n-tap ring on that net, and its end dummies tie to the chain's ends, so no well or dummy joins an inner node (datasheet of the primitives, section 6; tests/pseudores.test). The element table gives the well diode's leakage from the drawn well's area and perimeter (datasheet of the sizing, section 7). Rows in_dc_p and in_dc_n with the diodes in the netlist come with the front end's benches, on signoff/pending as ecg_afe:spec:*.
   * - A2
     - The kit's models give the pseudo-resistors almost no noise, and at an f_low of 44 mHz their 4kTG noise would take the noise row over 4.5 uVrms.
     - blocks row noise
     - f_low at or below 10 mHz at every corner, and the noise bench adds 4kTG at the conductance of its own f_low.
     - The element's conductance at every corner point is measured as drawn (section 7 of the datasheet of the sizing), from which the front end's sizing sets the count. The sizing and the noise bench stand on signoff/pending as unbuilt:sizing:afe and ecg_afe:spec:*.
   * - A3
     - The element's resistance at 1 mV is a floor of the models that depends on the corner and on the drawn junction areas, so a count sized at one corner misses at another.
     - blocks row f_low
     - The count comes from the element measured as drawn at every corner point.
     - scripts/element_table.py measures the extracted element pair at the five processes at 0, 27 and 70 C at +1 mV and -1 mV with gmin 1e-15 and writes sizing/pseudores_table.txt, which [[rebuilt]] in signoff/lib.toml holds equal to the built one; each point where gmin sets the figure is marked. tests/checks/test_element.py holds one point to the decay of a 10 pF capacitor through the element within 15 %. Row f_low and the sizing's count stand on signoff/pending as ecg_afe:spec:* and unbuilt:sizing:afe.
   * - A4
     - A one-unit feedback capacitor in an even array lies at least half a pitch off the array's centre, so its centroid check fails.
     - blocks the centroid check
     - Cf is two units and Cin 80 per side, and the four Cf units fill the centre 2 x 2 block on the diagonals.
     - ``wlk::caparray`` refuses an odd group in a grid with an even side, naming the key (tests/caparray.test), and draws caparray_afe with CfP and CfN on the diagonals of the centre block and CinP and CinN around them. The centroid check holds every group of caparray_afe at the centre within grid in ``make test``, and signoff/lib.toml passes drc, lvs, pex and lef on it.
   * - A5
     - The array and the parts need more area than the first budget gave.
     - blocks the area row
     - The floor plan is drawn first as boxes and held against the area row.
     - caparray_afe at its 15 um unit measures 259.0 um by 279.9 um (72 494 um2) in signoff/lib.toml's run, larger than the plan's estimate of about 192 um by 219 um, which counted one side's units; the floor plan comes with the front end's layout, on signoff/pending as unbuilt:block:ecg_afe.
   * - A6
     - The reviewer's CMRR estimate took the MIM mismatch from an older model file, six times larger than sign-off's combined models.
     - degrades margin
     - cmrr_50 and cmrr_60 bind at 80 dB over 40 samples, 89 dB is a stretch row, and the sizing gives each part's share by hand.
     - The locked rows are in signoff/ecg_afe.limits.toml. The sizing's hand figures and the mismatch runs stand on signoff/pending as unbuilt:sizing:afe and ecg_afe:spec:*.
   * - A7
     - ngspice can fall back to a transient operating point at gmin 1e-15 and still print plausible ac results.
     - wrong figure possible
     - Every bench stops with an error when OUT lies more than 60 mV from VREF after its operating point.
     - The front end's benches and the test deck that must stop stand on signoff/pending as ecg_afe:spec:*.
