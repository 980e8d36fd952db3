# wimlayoutkit primitives: matched pair, cascode mirror, capacitor array, 2gm-C stage, pseudo-resistor, guard rings and the filter

## 1 Description

The matched pair holds two 5 V devices, A and B, with a common source S, drawn as a common-centroid finger pattern inside a guard ring. Devices are drawn in Magic paint (mvnmos or mvpmos over mvndiff or mvpdiff, with their contacts), not by the kit's device generator, so fingers of both devices share one diffusion per row. Every row starts and ends with at least one dummy finger whose gate and outer strip are tied on local interconnect to the device bulk, which is the ring's net.

The cascode mirror copies its input current into outputs at whole-unit ratios. Every unit is a mirror device in series with a cascode device, the branches are placed so that their centroids coincide, and the whole mirror sits in one guard ring on its rail.

The capacitor array holds the filter's stage capacitors as groups of MIM units on one bottom plate, interleaved so that every group's centroid is the array's centre, inside a ring of dummy units and under a metal5 shield. The same primitive draws the front end's input and feedback capacitors, whose groups share rows and carry a bottom-plate net each.

The 2gm-C stage is the filter's core cell: a series NMOS and PMOS, each with its bulk on the common source S, that carry the mirror's current into a capacitor group, in a rise and a fall form.

The pseudo-resistor is a series chain of 5 V PMOS elements, each with its gate on its drain, in back-to-back pairs so that the chain conducts alike for either sign of the voltage across it. Its wells sit on a net of their own inside an n-tap ring, which a p-tap ring on VSS surrounds. The ECG front end places one across each of its feedback capacitors.

The filter gmc_lpf4 is the fourth-order weak-inversion low-pass filter built from these parts: the capacitor array, four stages and the two mirrors, placed and routed in one cell inside a p-tap ring on VSS and under a metal5 sheet on VSS.

Every primitive writes its ports as Magic port labels in the order of its SPICE view. A port named VDDA is written to the LEF with use power and a port named VSS with use ground; every other port is a signal.

A guard ring is one closed, contacted tap loop with metal1 over it. Three types are drawn: a p-tap ring in the p-substrate, an n-tap ring in an n-well that also holds the devices, and a deep n-well ring, which is an n-well ring over the edge of a deep n-well with an inner p-tap ring for the isolated p-well. In the deep n-well type the two loops take separate nets, which may be one net. The 2gm-C stage uses it that way, with the deep n-well, its n-well ring and the isolated p-well all on the stage's source node.

## 2 Matched pair (`wlk::pair`)

### 2.1 Parameters

The parameter dict holds the keys below. Every key is required, and nwell_net is required only for a deep n-well ring and refused otherwise.

| Key        | Values                         | Meaning                                              |
|------------|--------------------------------|------------------------------------------------------|
| cell       | a-z, 0-9, _                    | cell name                                            |
| kit        | sky130A                        | process kit, which must exist under `$PDK_ROOT`      |
| type       | nfet, pfet                     | sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 |
| w          | 0.42 um to 100 um              | width of one finger; folded above the latch-up bound (section 11) |
| l          | 0.5 um to 20 um                | gate length                                          |
| nf         | 2 to 64, even                  | fingers of each device                               |
| pattern    | abba, abba_baab                | one row ABBA..., or two rows ABBA... over BAAB...    |
| dummies    | 1 to 4                         | dummy fingers at each end of each row                |
| ring       | ptap, ntap, dnw                | ring type; nfet takes ptap or dnw, pfet takes ntap   |
| ring_width | 0.41 um to 2 um                | width of each tap loop                               |
| net        | net name                       | ring net and device bulk; for dnw, the isolated p-well |
| nwell_net  | net name                       | dnw only: the deep n-well and its n-well ring        |

A refused dict raises a Tcl error that names the key and the value (for example `wlk::pair: key 'nf' value '3' is odd; a common-centroid device needs an even finger count`), and no file is written. The ring net can be S, and it cannot be a drain or a gate port. A finger wider than a tap can reach is drawn as several narrower fingers, and two rows of wide fingers take a tap stripe between them (section 11).

### 2.2 Ports

The subcircuit ports are given below in the order of the SPICE view. Each port is labelled on metal in the top cell.

| Port          | Layer | Place                         | Description                          |
|---------------|-------|-------------------------------|--------------------------------------|
| DA            | met3  | right, vertical strap         | drain of A                           |
| GA            | met2  | left, vertical strap          | gate of A                            |
| DB            | met3  | right, vertical strap         | drain of B                           |
| GB            | met2  | left, vertical strap          | gate of B                            |
| S             | met3  | right, vertical strap         | common source; on the ring where the ring net is S |
| net           | met1  | bottom side of its ring loop  | ring and bulk                        |
| nwell_net     | met1  | bottom side of the outer loop | dnw only, where it differs from net  |

### 2.3 Layout

Fingers alternate drain-left and drain-right, starting with a drain on the left, so that a strip between fingers of different devices is always the source. One row of nf fingers per device reads A B B A A B B A and so on, with the drains of A at both ends. In two rows the top row reads A B B A A B and so on for nf fingers, and the bottom row is the same with A and B exchanged. Both patterns put the finger centroids of A and B at one point for every even nf.

Gate contacts sit below each row on two levels (GA nearest the diffusion), each a metal1 bus that runs left to a metal2 strap. Source and drain strips carry metal1 columns up to three metal2 buses above the row (S, DA, DB), which run right to metal3 straps. The ring hole keeps every layer of the pair at its rule from the ring's tap, local interconnect and metal1, and upper metal is kept inside the ring too. The figure below shows pair_n_ptap_a (one ABBA row of 2 um by 1 um fingers, one dummy at each end, p-tap ring on VSS), drawn from the GDS that Magic writes (`make plots`).

![pair_n_ptap_a](img/pair_n_ptap_a.png)

The figure below shows pair_n_dnw_b (two rows, AB over BA, in a deep n-well ring with every well on S). The wide metal1 band joins the inner p-tap loop and the n-tap loop, and the source buses drop onto it at the right.

![pair_n_dnw_b](img/pair_n_dnw_b.png)

### 2.4 Schematic view

The SPICE view is written from the parameters alone. It holds one kit device instance per finger (no m=), and every dummy with the nets it touches: the dummy next to the active fingers has its drain on the end strip's net, and its gate, source and bulk on the bulk net. Its first lines name the generator and list the parameters.

## 3 Cascode current mirror (`wlk::mirror`)

### 3.1 Circuit

The mirror is a self-biased composite cascode. Every unit is a mirror device M (W by l) in series with a cascode device C (W by cas_l) through a bare diffusion strip, and every gate of the cell is on IN, which is also the drain of the input branch's cascodes. C is several times stronger than M, so M settles a few thermal voltages into saturation below C and the output swings to within about 0.3 V of the rail. This form was chosen over a wide-swing cascode with a separate bias branch because its cascode bias comes from the input branch alone, with no loop through another mirror and no start-up path (design review finding L5), and because one gate net keeps the layout to one bus. The cascode length for the filter (l/5.33) was set by the ratio and compliance benches (the datasheet of the sizing, section 4.5).

### 3.2 Parameters

The parameter dict holds the keys below. All are required except bottom.

| Key        | Values                         | Meaning                                              |
|------------|--------------------------------|------------------------------------------------------|
| cell, kit  | as for the pair                |                                                      |
| type       | nfet, pfet                     | nfet sinks (rail VSS), pfet sources (rail VDDA)      |
| w, l       | 0.42 um to 100 um, 0.5 um to 20 um | mirror device of one unit; w is folded above the latch-up bound (section 11) |
| cas_w, cas_l | cas_w equal to w; cas_l 0.5 um to 20 um, not above l | cascode device of one unit |
| ratio      | even counts, 2 to 64 each, input first | units of each branch, for example `12 4 4 4` |
| dummies    | 1 to 4                         | dummy fingers at each end of each row                |
| ring       | ptap (nfet), ntap (pfet)       | ring type                                            |
| ring_width | 0.41 um to 2 um                | width of the tap loop                                |
| net        | net name                       | rail, ring and bulk                                  |

Units come in pairs that share their output strip, so every count must be even. A ratio whose pairs cannot be centred is refused: with an even number of pairs in every branch the pairs fill two rows, the lower row the upper one reversed; otherwise one palindromic row holds them, which can centre one branch with an odd number of pairs at most (`6 2 2 2` is refused, `12 4 4 4` and `4 4 2` are placed). A refused dict raises an error that names the key and the value, and no file is written.

### 3.3 Ports and layout

The subcircuit ports are listed below in the order of the SPICE view.

| Port          | Layer | Place                          | Description                               |
|---------------|-------|--------------------------------|-------------------------------------------|
| IN            | met2  | left, vertical strap           | input (the diode side) and every gate     |
| OUT1 to OUTk  | met3  | right, vertical straps         | outputs in the order of the ratio         |
| net           | met1  | bottom side of the ring loop   | rail, ring and bulk                       |

A pair of units reads R M X C O C X M R along the row, with R the rail strip, X the bare series strip of one unit and O the branch's output strip. Pairs share their rail strips. The gates run on one metal1 line below each row to the IN strap, the rail strips drop onto the ring through a metal2 bus, and the output strips rise to one metal2 bus per branch, which ends in a metal3 strap at the right. The drawing shares its rows, buses, straps and ring with the pair. The figure below shows mirror_p_filter (4 4 4, two rows, n-tap ring on VDDA), drawn from the GDS that Magic writes (`make plots`).

![mirror_p_filter](img/mirror_p_filter.png)

The SPICE view holds one instance per finger (M and C of every unit, each unit on its own series node, and the dummies, which sit wholly on the rail), and no m=.

### 3.4 Benches

The filter's two mirrors are chained as in the filter: IBIAS is sunk from VDDA into the NMOS mirror's input, whose third output feeds the PMOS mirror's input. Sign-off runs four hand-written decks of benches/ on the extracted cells as the project's own rows, listed below with their results in the sign-off run of `bash .ci/run` on this commit.

| Row                 | Deck              | Condition                                         | Limit   | Worst result                  |
|---------------------|-------------------|---------------------------------------------------|---------|-------------------------------|
| mirror_ratio        | mirror_ratio      | NMOS outputs at VCM, PMOS outputs at VDDA − 1.0 V; 5 corners at 0, 27 and 70 °C | ≤ 2 % off ratio × IBIAS | 1.56 % (rise outputs, fs, 70 °C) |
| mirror_compliance   | mirror_compliance | NMOS output swept from VCM down to 0.4 V, PMOS output from VDDA − 1.0 V up to VDDA − 0.40 V, in 10 mV steps, against the working voltage; 5 corners at 0, 27 and 70 °C | ≤ 1 % at every step | 0.71 % (NMOS, fs, 0 °C) |
| mirror_sigma_n1, _n2 | mirror_ratio     | 40 mismatch samples at tt                         | σ ≤ 2.13 % | 1.44 %, 1.26 %            |
| mirror_sigma_p1, _p2 | mirror_ratio     | 40 mismatch samples at tt                         | σ ≤ 5.14 % | 4.28 %, 3.91 %            |
| mirror_powerup      | mirror_powerup    | VDDA ramped in 100 us; reference from a PMOS on VDDA; 10 ms after the ramp against 30 ms; ss and ff at 0 and 70 °C | ≤ 2 % | 0.00 % |

The σ limits are the budgets of the sizing for σ(f−3dB) at 2.5 % (the datasheet of the sizing, section 4.4). The σ of a fall output was compared with a hand calculation from the kit's mismatch parameter for the drawn unit: σ(Vth) = 8.2 mV·µm/√32 µm² = 1.45 mV, 2.59 % for one unit at n = 2.17, and 2.59 % × √(1/4 + 1/12) = 1.49 % for four output units against twelve input units. The run gave 1.44 % and 1.26 % (3 % and 15 % below). For a rise output the same calculation with the PMOS's 12 mV·µm gives 3.36 %, against 4.28 % and 3.91 % (27 % and 16 % above, within the 30 % asked). The power-up bench was also run with its reading taken 5 us after the ramp, where it reads 104 %, so the figure does follow an output that has not settled.

## 4 Unit-capacitor array (`wlk::caparray`)

### 4.1 Parameters

The parameter dict holds the keys below. All are required except bottom and bottoms, of which one at most is given.

| Key        | Values                         | Meaning                                              |
|------------|--------------------------------|------------------------------------------------------|
| cell, kit  | as for the pair                |                                                      |
| w          | 3.135 um to 100 um with the shield, 1.54 um to 100 um without | unit width; a dummy pad's contact and via4 need the least value |
| l          | 7.4 um to 100 um where w is 3 um or more, else 7.2 um to 100 um; more where a row holds several groups (section 11.4) | unit length; the dummy pads, the bands of a row and their metal4 spacing need the least value |
| grid       | rows and columns, 1 to 32 each | active units, without the dummy ring                 |
| groups     | 1 to 8                         | number of groups, one pin T1 to Tk each              |
| counts     | one count per group            | units of each group; they fill the grid or leave 2 or 4 units over |
| shield     | on, off                        | metal5 shield over the array and its tracks          |
| net        | net name                       | dummies, shield and, without bottom or bottoms, the bottom plate |
| bottom     | net name                       | bottom plate of every active unit (default: net)     |
| bottoms    | one net name per group         | bottom plate of each group's units, in place of bottom |

The least values of w and l are computed from the array's own spacings (section 11.4), and a smaller value is refused with an error that gives the least legal value. A dict whose groups the placement of section 4.2 cannot centre is refused with an error naming counts and its value. This is the case for a group of an odd count in a grid of an even number of rows or columns, which no placement can centre because its mean column or row lies at least half a pitch off the centre, for a second group of an odd count in a grid of odd sides, for more units than the grid holds, and for a number of units left over other than 0, 2 or 4 (2 at most in a grid of one row or column). The same holds for a net, bottom or bottoms entry of the form of a top-plate port (T1, T2 and so on), a bottoms list whose length differs from groups, and bottoms given beside bottom. No file is written for a refused dict.

### 4.2 Group pattern and layout

Where every group fills whole rows of the grid, with at most one group of an odd number of rows, the array is placed by rows. A group's rows then come in pairs placed symmetric about the centre row, and the group of an odd number of rows takes the centre row. Rows are dealt to the groups from the outside in, one row pair per group in turn, so the filter's eight rows read T1, T2, T3, T4, T4, T3, T2, T1 from the bottom, and every group's centroid lies at the array's centre.

Any other dict is placed by units. The units left over (the grid less the sum of the counts) become dummies at the grid's corners, first the lower-left and upper-right corners and then the other two. The remaining positions are taken in pairs that are point-symmetric about the grid's centre, nearest the centre first, with ties taken by row and then by column from the lower left. A group of an odd count takes the centre unit of a grid of odd sides. Each pair goes to the groups of the least count that still have units to place, so that the smallest groups stand at the centre. Among groups of equal count, a pair goes to the group with the fewest units beside it (left, right, above and below), then to the group with more units still to place, then to the lower group number, so that two groups of equal count alternate like the squares of a chessboard where the grid allows it. Every group is made of symmetric pairs, so its centroid is the array's centre exactly. The front end's array (section 4.4) is this rule applied to its counts, and the same rule gives, for example, the pattern below for counts 6, 2, 6 and 2 (A to D) in a grid of 4 by 4, top row first.

    A C A C
    C D B A
    A B D C
    C A C A

Without bottom, all units stand on one metal3 bottom plate on the ring net. Each active unit has a contact strip across its middle, and one metal4 band over the strips joins the row's top plates. A row that holds units of several groups carries one band for each of them, stacked about the row's middle 0.3 um apart in the order of the groups, with each unit's contact strip under its own group's band. A band passes over the units of the other groups of its row without contact. The band leaves the array at the left and runs to its group's track, where a via3 joins the two. Each group has one metal3 track of 1.8 um, and the tracks stand side by side left of the bottom plate, 0.3 um apart and 0.4 um from the plate (met3.3d, because the plate is wider than 3 um). A band crosses the tracks of the groups nearer the array on metal4 without contact, so every group carries the same band wiring. Each track ends below the array in a metal4 pin of 1.8 um square, reached through a via3. The pins stand in a row at the bottom-left corner of the cell, 0.3 um apart, so that a metal4 wire of the pin's width can drop straight down from each pin. The dummy units carry metal4 pads above and below the bands, joined around the ring across its gaps, tied down to the bottom plate at the four corners, and with the shield, up to the metal5 shield. A unit left over at a corner of the grid carries the same pads, and a metal4 strap joins them to the pads of the ring unit below or above it, so that its top plate reaches the ring net with or without the shield. The shield covers the bottom plate and the tracks beside it, so every top-plate wire within the height of the units lies under metal5. Only the pins and the short ends of the tracks below the plate are left outside it. The figure below shows caparray_small (two groups of four 8 um units, rows T1, T2, T2, T1), drawn from the GDS that Magic writes (`make plots`).

![caparray_small](img/caparray_small.png)

With bottom on a net other than the ring net, the active units stand on a metal3 island of their own, and the dummy ring stands on a metal3 frame on the ring net around it. No dummy then loads the bottom net, and every active unit keeps its neighbours. The slot between island and frame is 0.68 um wide and centred in the 2 um gap between units, so that the edge of each plate lies 1.34 um from the units of the other plate (capm.11 of Magic's rules, wider than the 0.5 um of the kit's KLayout deck). By the same rule no metal3 can pass between two dummy units, so the island reaches its pin on metal2 under the frame. A metal2 strap of 1.8 um is joined to the island by via2 just below the first active row, runs straight down under the frame, and ends under the bottom pin, a metal3 square of 1.8 um at the middle of the cell's foot, in the row of the top-plate pins. The corner ties and the dummy pads then land on the frame, and the ring net's label is placed on the shield, or without a shield, on the left side of the frame. The figure below shows caparray_bottom (one group of four 8 um units on B, shield on VSS).

![caparray_bottom](img/caparray_bottom.png)

With bottoms, or with bottom and units left over, each active unit stands on a metal3 island of its own, 0.66 um larger than the unit on every side, and the dummies stand on the frame on the ring net, which reaches in to the units left over. The slots between islands are 0.68 um wide, as between island and frame. A via2 in the island's margin left of its unit, 0.1 um from the capm (capm.8 of Magic's rules), joins the island to a metal2 rail of 0.4 um under the row. A row holds one rail for each bottom net of its units, stacked about its middle at a pitch of 0.6 um. The rails run right under the frame and end through a via2 on their net's metal3 trunk of 1.8 um, which stands right of the plate, 0.4 um from it and 0.3 um from the next trunk, and ends in the net's pin, a metal3 square of 1.8 um at the cell's foot in the row of the top-plate pins. The trunks stand in the order in which their nets first appear in bottoms, and a net shared by two groups has one trunk. A rail of the ring net ends through a via2 in the middle of the frame's right margin, and that net gets no second pin. The trunks lie outside the shield, because the bottom plates are meant for driven nets.

The SPICE view holds one sky130_fd_pr__cap_mim_m3_1 instance per unit, top plate first, active units on their group's pin and bottom net and dummies (the units left over among them) on the ring net at both plates, and no m=. The ports are listed below in the order of the subcircuit.

| Port     | Layer  | Present                          | Description                                  |
|----------|--------|----------------------------------|----------------------------------------------|
| T1 to Tk | metal4 | always                           | top plates of groups 1 to k                  |
| bottom   | metal3 | where bottom differs from net    | bottom plate of the active units             |
| bottoms  | metal3 | each net of bottoms once, other than net | bottom plates of the groups, in order of first appearance |
| net      | metal5 | always (metal3 without a shield) | ring net, dummies and shield                 |

### 4.3 Capacitance

Sign-off runs the hand-written deck benches/caparray_cap.sp on both extracted arrays at every locked corner: every top pin is driven by 1 V ac at once, so each source's current at 1 kHz gives its group's capacitance to VSS alone. A post script (benches/cap_hand.py) computes each group's hand value from the extracted netlist: the unit count times the kit's continuous MIM model on the drawn W and L, c_a (W + dw)(L + dw), plus the wiring capacitance to VSS that the extraction reports. The groups of run ci22 (section 10) are listed below, in pF.

| Array           | Group | tt     | ss (high C) | ff (low C) | Hand value at tt | Units alone at tt |
|-----------------|-------|--------|-------------|------------|------------------|-------------------|
| caparray_filter | T1    | 14.329 | 16.090      | 12.668     | 14.303           | 14.072            |
| caparray_filter | T2    | 14.319 | 16.080      | 12.658     | 14.302           | 14.072            |
| caparray_filter | T3    | 14.316 | 16.077      | 12.655     | 14.300           | 14.072            |
| caparray_filter | T4    | 14.324 | 16.085      | 12.663     | 14.309           | 14.072            |
| caparray_small  | T1    | 0.5753 | 0.6503      | 0.5059     | 0.5700           | 0.5314            |
| caparray_small  | T2    | 0.5749 | 0.6499      | 0.5055     | 0.5715           | 0.5314            |

At tt the groups lie within 0.049 % of their array's mean (row caparray_spread, limit 0.5 %) and within 0.93 % of the hand value (row caparray_hand, limit 3 %). The wiring adds 0.24 pF to 0.26 pF (1.7 % to 1.8 %) to each filter group, most of it from the bands and tracks under the shield. The sizing counts it with the rest of each node's wiring from the filter's extraction (the datasheet of the sizing, section 4.2). The ratio of the ss to the ff value is 1.2701 to 1.2704 for the filter's groups, beside 1.2756 for a unit of the model alone (c_a of 2.23 and 1.78 fF/um2, dw of 0.245 and 0.055 um). The wiring, which does not follow the capacitor corner, narrows it.

### 4.4 Front end's array

params/afe/caparray_afe.dict holds the input and feedback capacitors of both sides of the front end in one array of 15 um units, with the shield on VSS. Its groups are listed below.

| Group | Part | Units | Bottom plate | Top plate in the block |
|-------|------|-------|--------------|------------------------|
| T1    | CinP | 80    | ELP          | INP                    |
| T2    | CfP  | 2     | VREF         | INP                    |
| T3    | CinN | 80    | ELN          | INN                    |
| T4    | CfN  | 2     | AOUT         | INN                    |

The 164 units take a grid of 14 rows by 12 columns. The four feedback units must fill the centre 2 × 2 block, so both sides of the grid must be even. Of the grids of even sides that hold 164 units, 14 × 12 (168 units) lies nearest a square, where the exact fit of 2 × 82 would be a strip and 13 × 13 has no centre block. The four units left over stand as dummies at its corners. Of the two orientations, 12 columns keep the array narrower, nearer the width of the preamp that the floor plan places above it. The pattern is the rule of section 4.2 applied to these counts, without any rule of its own: the feedback groups, of the least count, take the two pairs nearest the centre, which are the two diagonals of the centre block, and the input groups alternate around them like a chessboard, so that every input unit has units of the other side beside it in its row and its column. The pattern is given below, top row first, with the dummy ring (P for CinP, N for CinN, p for CfP, n for CfN, a point for a dummy).

    . . . . . . . . . . . . . .
    . . P N P N P N P N P N . .
    . P N P N P N P N P N P N .
    . N P N P N P N P N P N P .
    . P N P N P N P N P N P N .
    . N P N P N P N P N P N P .
    . P N P N P N P N P N P N .
    . N P N P N n p P N P N P .
    . P N P N P p n N P N P N .
    . N P N P N P N P N P N P .
    . P N P N P N P N P N P N .
    . N P N P N P N P N P N P .
    . P N P N P N P N P N P N .
    . N P N P N P N P N P N P .
    . . N P N P N P N P N P . .
    . . . . . . . . . . . . . .

Each group keeps its own pin. The block joins T1 and T2 on INP and T3 and T4 on INN, and the order of the groups puts each pair of pins side by side at the cell's foot. The bottom pins ELP, VREF, ELN and AOUT stand right of the plate in that order. The two middle rows carry four bands, so 15 um units keep 0.7 um above the least length of 14.3 um, and every other row carries two.

The values below are from the sign-off run of signoff/lib.toml on this commit, in which drc, lvs, pex and lef passed on the cell, and from the layout checks on its export (`python -m checks.run build/lib/check params/afe caparray_afe`). The pex values are the wiring capacitances between the named nets.

| Figure                                   | Value                              |
|------------------------------------------|------------------------------------|
| size, area (caparray_afe.area_um2)       | 259.0 × 279.9 um, 72 494 um²       |
| centroid offset of every group           | 0.00 nm                            |
| dummy ring                               | 56 units on VSS, 4 more at the corners of the grid |
| T1 to T3 (INP to INN in the block)       | 0.304 pF                           |
| T1 to ELN, T3 to ELP                     | 0.340 pF, 0.333 pF                 |
| T1 to VSS, T3 to VSS                     | 0.727 pF, 0.700 pF                 |
| ELP to ELN                               | 0.823 pF                           |

Note that the area is about 1.7 times that of the array of 82 units that the front end's floor plan assumes ("wimlayoutkit architecture", section 14.5), because the array holds the capacitors of both sides. The wiring between the input groups comes from the bands of each row, which pass over the units of the other side.

## 5 2gm-C stage (`wlk::stage`)

### 5.1 Forms and parameters

Each stage is a diode-connected device and a follower in series through S, both with their bulk on S, so that the resistance at X is 1/gmN + 1/gmP and the pole lies at I/(2π φt (nN + nP) C). The two forms are listed below.

| Form | Diode (gate = drain = X) | Follower (gate IN) | Rail | DC level of X |
|------|--------------------------|--------------------|------|---------------|
| rise | NMOS                     | PMOS, drain to VSS | VSS  | IN + VGSN + VSGP |
| fall | PMOS                     | NMOS, drain to VDDA | VDDA | IN − VGSN − VSGP |

The parameter dict holds cell, kit, form (rise or fall), w_n, l_n, w_p and l_p (one finger of each device, within the limits of the pair), nf (fingers of each device, 1 to 32), dummies (1 to 4) and ring_width (0.41 um to 2 um). Each device's fingers are folded on their own above the latch-up bound of section 11.

The fall form can also take a self-cascode on its follower, given by the keys cas_w and cas_l, which come together. For each follower finger, cas_w / w_n cascode fingers of the follower's width and of length cas_l stand between the follower's drain and VDDA, with their gates on IN and their bulks on S. The cascode is wider and shorter than the follower, so it holds the follower's drain a few thermal voltages above S, and VDDA ripple reaches S only through the cascode's output conductance. Without the two keys the stage is drawn as before. The keys are listed below.

| Key   | Values                                              | Meaning                                             |
|-------|-----------------------------------------------------|-----------------------------------------------------|
| cas_w | a whole multiple of w_n, from w_n to 16 w_n, at most 100 um | width of the cascode on one follower finger, drawn as cas_w / w_n fingers |
| cas_l | 0.5 um to l_n                                       | length of the cascode                               |

A value past a bound, a cascode on the rise form, or one of the two keys alone is refused with an error that names the key and the value (for example `wlk::stage: key 'cas_w' value '34' is more than 16 times w_n (2 um)`), and no file is written. A folded follower folds its cascode fingers with it.

The filter's two stages are derived from params/gmc_lpf4.dict by `wlk::filter_parts`, whose dicts the sizing writes as params/stage_rise_filter.dict and params/stage_fall_filter.dict: 4 um by 4 um devices in two fingers of 2 um, and in the fall stage a cascode of 8 um by 1.5 um on each follower finger (fall_cas_w and fall_cas_l of section 7.1). The cascode was sized with the probe sizing/cascode.tcl (`tclsh sizing/cascode.tcl build/cascode`, run once on this commit). It drives a rise and a fall stage of the filter from their SPICE views with ideal current sources and 14.3 pF on each X, with unit ripple on the fall stage's VDDA alone, and reads the ripple at the fall stage's X. Its results at 0 °C are listed below, with the cascode given per follower finger.

| Cascode (W by L)  | 100 Hz, ss | 1 kHz, ss | 100 Hz, ff | 1 kHz, ff | IN − X, ss |
|-------------------|------------|-----------|------------|-----------|------------|
| none              | −56.7 dB   | −65.2 dB  | −59.1 dB   | −67.4 dB  | 1.5988 V   |
| 10 um by 0.5 um   | −62.4 dB   | −67.8 dB  | −67.0 dB   | −70.5 dB  | 1.6023 V   |
| 10 um by 1 um     | −67.0 dB   | −70.7 dB  | −69.2 dB   | −71.7 dB  | 1.6044 V   |
| 8 um by 1.5 um    | −69.3 dB   | −73.2 dB  | −71.7 dB   | −74.4 dB  | 1.6059 V   |
| 8 um by 2 um      | −69.4 dB   | −73.3 dB  | −71.5 dB   | −74.2 dB  | 1.6067 V   |
| 16 um by 1.5 um   | −67.3 dB   | −69.3 dB  | −68.2 dB   | −69.5 dB  | 1.6039 V   |
| 32 um by 0.5 um   | −60.2 dB   | −62.6 dB  | −61.7 dB   | −63.2 dB  | 1.6011 V   |

A 0.5 um cascode passes the ripple through its own output conductance. A cascode wider than about four times w_n couples VDDA into the stage's input through its gate-drain overlap, so more width does not help past 8 um. With the chosen cascode the level moves by 7 mV, the gain from IN to X lies 0.003 dB from unity against 0.013 dB without it, and VDDA − S stays at 1.17 V at ss, 0 °C and 3.0 V.

### 5.2 Wells, ports and layout

The NMOS row stands in an isolated p-well inside a dnw ring whose inner p-tap loop, deep n-well and n-well ring are all on S, so the p-well junction has no bias in either form (design review finding L4: never a deep n-well tied to X). The PMOS row stands in its own n-well inside an n-tap ring on S. Each row has a dummy at each end, tied to S. With the cascode, the follower's row holds for each follower finger S, the follower, its drain D, and the cascode fingers between D and VDDA strips, each unit the mirror image of its neighbour. The D strips rise to a third metal2 bus above the row, which joins them and carries no port. The two islands stand side by side, 5 um apart, and a metal1 bar joins their ring loops on S. The ports are listed below, in the order of the SPICE view.

| Port | Layer | Place                                   | Description                                 |
|------|-------|-----------------------------------------|---------------------------------------------|
| IN   | met2  | left strap of the follower's island     | input                                       |
| X    | met2  | left strap of the diode's island        | output; the mirror output and the capacitor group join here |
| VDDA | met3  | rail along the top edge, whole width    | supply; the fall form's follower drain (LEF use power) |
| VSS  | met3  | rail along the bottom edge, whole width | ground; the rise form's follower drain (LEF use ground) |
| S    | met1  | bottom side of the dnw ring             | the common source, the bulks and every well |

Both rails are 0.8 um wide and stand 0.4 um outside the rings and run across the whole cell. In the filter's row the stages stand 5 um apart, which the spacing of a deep n-well to an unrelated n-well needs, and short metal3 bridges join their rails. The follower's drain strap runs on metal3 across its ring onto the rail that it uses; the other rail only passes through the cell, and lvs matches it as a port without devices. S is a port so that benches and the well check can read its voltage, and the filter leaves it open. The figure below shows stage_fall_filter (the NMOS follower in its dnw ring at the left, the PMOS diode in its n-tap ring at the right), drawn from the GDS that Magic writes (`make plots`).

![stage_fall_filter](img/stage_fall_filter.png)

The SPICE view holds one instance per finger of both rows, dummies included, every source and bulk on S, and no m=.

### 5.3 Benches

Sign-off runs the hand-written deck benches/stage_ac.sp on the extracted cells at every locked corner at 0, 27 and 70 °C. The chain is that of the filter: IBIAS into the NMOS mirror, whose third output feeds the PMOS mirror; the PMOS mirror's first output sources the rise stage, the NMOS mirror's first output sinks the fall stage, and the fall stage takes the rise stage's output as its input, so both sit at their filter levels. Groups T1 and T2 of the extracted filter array load the two X nodes. A post script (benches/stage_post.py) compares each pole with I/(2π φt (nN + nP) C), with the measured stage current, the measured group capacitance and nN + nP from the sizing's n table at the run's temperature, and runs the well check on the run's operating point. The results of run ci22 (section 10) are listed below: the rise and fall poles and their ratio to that prediction, and the DC levels.

| Corner, temperature | Rise pole | Ratio | Fall pole | Ratio | X − IN, rise | IN − X, fall | VDDA − X, rise |
|---------------------|-----------|-------|-----------|-------|--------------|--------------|----------------|
| tt, 0 °C            | 374.8 Hz  | 0.994 | 370.9 Hz  | 0.990 | 1.532 V      | 1.532 V      | 0.868 V        |
| tt, 27 °C           | 343.4 Hz  | 0.994 | 339.4 Hz  | 0.990 | 1.418 V      | 1.417 V      | 0.982 V        |
| tt, 70 °C           | 304.4 Hz  | 0.995 | 300.4 Hz  | 0.991 | 1.235 V      | 1.235 V      | 1.165 V        |
| ss, 0 °C (3.0 V)    | 332.2 Hz  | 0.994 | 330.7 Hz  | 0.991 | 1.598 V      | 1.599 V      | 0.502 V        |
| ss, 70 °C           | 270.3 Hz  | 0.995 | 267.8 Hz  | 0.992 | 1.302 V      | 1.302 V      | 0.798 V        |
| ff, 0 °C (3.6 V)    | 425.4 Hz  | 0.994 | 419.2 Hz  | 0.989 | 1.466 V      | 1.465 V      | 1.234 V        |
| ff, 70 °C           | 345.3 Hz  | 0.995 | 339.5 Hz  | 0.990 | 1.169 V      | 1.167 V      | 1.531 V        |
| sf, 0 °C            | 373.5 Hz  | 0.994 | 370.7 Hz  | 0.989 | 1.558 V      | 1.558 V      | 0.842 V        |
| fs, 0 °C            | 376.4 Hz  | 0.994 | 371.3 Hz  | 0.991 | 1.506 V      | 1.506 V      | 0.894 V        |

The rows judge these figures as follows: every pole lies within 1.01 % of its prediction at tt (row stage_pole, limit 5 %; the prediction uses the tt n table, so the other corners are printed only), the DC gain from IN to X lies within 0.033 dB of unity at every corner (stage_gain, limit 0.2 dB), the rise stage leaves its mirror output 0.502 V below VDDA at ss, 0 °C and 3.0 V (stage_headroom, at least 0.40 V), and no well junction of either stage is forward-biased at sf, ss and ff at 0 and 70 °C (stage_wells, 0 V, every p-well and deep n-well being one net). The stage currents lie 0.2 % to 1.7 % above the ideal 3.333 nA, within the mirror's ratio row.

The same poles against equation (1) of the reference paper, with gm read from the schematic operating point, were run once with `signoff sim signoff/gmc_lpf4.toml stage_gm --corner tt --schematic` (benches/stage_gm.sp) on the recentred array: 350.56 Hz against 349.79 Hz for the rise stage and 347.45 Hz against 346.90 Hz for the fall stage (+0.22 % and +0.16 %). The schematic poles lie 2 % above the extracted ones, by the wiring of the array and the stages.

### 5.4 Well leakage

The MOS models hold no well-to-substrate diode, so benches/stage_leak.sp runs the chain twice at tt, 70 °C, the second time with the kit's p-substrate diodes to the deep n-well (sky130_fd_pr__model__parasitic__diode_ps2dn) and to the n-wells (sky130_fd_pr__model__parasitic__diode_ps2nw) at each S, sized from the drawn wells: 149.4 um2 and 56.9 um of deep n-well and 130.3 um2 and 167.9 um of n-well outside it for the rise stage, 233.6 um2, 77.2 um, 135.9 um2 and 207.6 um for the fall stage with its cascode (a test holds these sizes equal to the layout). In run ci22 (section 10), before the cascode, the stage currents changed by less than 0.001 %, the rise pole by −0.37 % and the fall pole by +0.0004 %. The leakage itself is tens of pA against 3.3 nA; the rise pole moves by the diodes' capacitance at S, not by their current.

## 6 Pseudo-resistor (`wlk::pseudores`)

### 6.1 Circuit

The pseudo-resistor is a series chain of count sky130_fd_pr__pfet_g5v0d10v5 elements, P1 to Pn from A to B, in the MOS-bipolar connection. Each element has its gate on its own drain, and the elements come in back-to-back pairs that share their drain node: in pair k the first element runs from the node before the pair to gk and the second, reversed, from gk to the node after the pair. For either sign of the voltage across a pair, one element has its gate below its source and conducts as a diode-connected PMOS, while the other has its gate on its higher terminal and passes only its subthreshold current at zero gate-source voltage. The pair therefore conducts alike for both signs, and near zero bias its resistance is very large. The instances of a chain of 2k elements are listed below.

| Element                 | Drain and gate | Source                  | Bulk |
|-------------------------|----------------|-------------------------|------|
| P1                      | g1             | A                       | WELL |
| P(2j−1), 2 ≤ j ≤ k      | gj             | s(j−1)                  | WELL |
| P(2j), 1 ≤ j < k        | gj             | sj                      | WELL |
| P(2k)                   | gk             | B                       | WELL |

The n-well of every element is on WELL, a port of its own. The well's diode to the substrate leaks far more than an element passes near zero bias, so the wells must sit on a driven node and not on a node of the chain (design review finding A1). In the front end the wells of PRP are on VREF and those of PRN on AOUT. The front end's element pair is params/afe/pseudores_afe.dict, two elements of 1 um by 10 um.

### 6.2 Parameters

The parameter dict holds the keys below. Every key is required.

| Key        | Values                         | Meaning                                              |
|------------|--------------------------------|------------------------------------------------------|
| cell, kit  | as for the pair                |                                                      |
| w          | 0.42 um to the latch-up bound (27.36 um with 0.41 um rings, 26.565 um with 2 um rings) | width of each element |
| l          | 0.5 um to 20 um                | length of each element                               |
| count      | even, 2 to the row-length bound (132 for l up to 0.855 um, 128 from l = 1.965 um) | elements in the chain |
| dummies    | 1 to 4                         | dummy fingers at each end of the row                 |
| ring_width | 0.41 um to 2 um                | width of the n-tap ring and of the p-tap ring        |

The port names are fixed, as those of the stage are, and the instance that places the chain joins WELL to the net that its wells need. Both bounds are computed from the drawing (section 6.5). An odd count, and a w or a count past its bound, is refused with an error that names the key and the value and gives the largest legal value (for example `wlk::pseudores: key 'count' value '130' makes a row longer than the pair's longest row of 10 um fingers; largest legal value 128`), and no file is written.

### 6.3 Ports

The subcircuit ports are listed below in the order of the SPICE view.

| Port | Layer | Place                         | Description                                          |
|------|-------|-------------------------------|------------------------------------------------------|
| A    | met3  | right, vertical strap         | end of the chain at P1                               |
| B    | met3  | right, vertical strap         | end of the chain at Pn                               |
| WELL | met1  | bottom side of the n-tap ring | n-well of every element and dummy, and the n-tap ring |
| VSS  | met1  | bottom side of the p-tap ring | p-tap ring (LEF use ground)                          |

### 6.4 Layout

The elements stand in one row, P1 at the left, with the dict's dummies at each end, drawn by the row builder of the pair and the mirror. The strips read A, g1, s1, g2 and so on to B. A and B carry metal1 columns up to two metal2 buses above the row, which end in metal3 straps at the right, as the pair's drains do. The gate contacts sit below the row on one level, and a metal1 bar at that level joins the two gate contacts of each pair to the metal1 column of its drain strip gk, which has no bus. The strip sk between two pairs is bare diffusion as wide as the poly spacing (0.21 um), without a contact, like the series strip of a mirror unit. The dummies at the left end are tied to A and those at the right end to B. Their gates and outer strips join the end strip's contact column on local interconnect, on a bar at the gate level that the end strip reaches down to, and nothing joins them to the n-tap ring. Each dummy then has its gate and both diffusions on one net and carries no current, while its n-well stays on WELL.

The pair ties its dummies to the ring. In a chain, a dummy with its gate and outer strip on WELL is a PMOS at zero gate-source voltage between its end of the chain and WELL, biased as the blocking element of a pair is. Where WELL is tied to one end, the dummy at the other end conducts from there to WELL across the whole chain, so that no count of elements could raise the resistance above that of the dummy. Tied to its end, the dummy carries no channel current, but both of its diffusions form junctions from that end to WELL. At 70 °C the junctions of the dummy at B conduct more than its channel did, and the measured pair is lower than with the dummies on WELL (datasheet of the sizing, section 7).

The n-tap ring keeps the pair's spacings to the row. The p-tap ring on VSS, of the same width, is placed around it 0.76 um from the n-tap, the N-tap to P-tap spacing that the deep n-well ring keeps (diff/tap.20). That is farther than the n-well's 0.33 um overlap of the n-tap plus 0.13 um from the n-well to a p-tap, so both rules hold.

The SPICE view holds one instance per element (XP1 to XPn in chain order) and one per dummy (XD1 onwards, left end first), and no m=. Every dummy at the A end has its drain, gate and source on A and its bulk on WELL, and every dummy at the B end likewise on B. The nodes gk and sk have no port.

### 6.5 Bounds

The row has the n-tap ring's contact line above its buses and below its gate contacts, as every row of the library has (section 11.2). The buses of A and B and the metal3 strap of B above them set d_above, and the bound of the row on w is 27.36 um with 0.41 um rings and 26.565 um with 2 um rings (wlk::rowcell_bound on the chain's own drawing). It does not depend on l, count or dummies. The pair and the mirror fold a finger past their bound into parallel fingers, which a series chain cannot do without giving up the shared drain strips of its pairs, so a wider element is refused with the bound instead. The probe of section 11.3 finds the deck's edge three grid steps past it.

The latch-up reach does not bound the length of the row, because the ring's sides run along the whole row. The count is held instead to the length of the pair's longest row. With one dummy at each end, the chain's row may be no longer than a row of the pair at nf 64 in one row with fingers of the same l (wlk::pseudores_count_most). Dummies add the same length to both rows. Each pair of elements takes 2l + 0.49 um of the row (a contacted strip of 0.28 um and a bare strip of 0.21 um), against 2l + 0.56 um for two fingers of the pair, so the bound is 132 elements for l from 0.5 um to 0.855 um, 130 from 0.86 um to 1.96 um and 128 from 1.965 um to 20 um. The largest of these bounds the key's range, and a count inside that range but past the bound of the dict's l is refused with the bound of that l.

## 7 Filter (`wlk::filter`)

### 7.1 Circuit and parameters

The filter is four 2gm-C stages in cascade, rise, fall, rise and fall, so that OUT sits within the stage offsets of IN. Each stage node X (x1, x2, x3 and OUT) carries one group of the capacitor array. IBIAS is sunk into the NMOS mirror (12 4 4 16 units), whose first two outputs sink the fall stages and whose third feeds the PMOS mirror (16 4 4 units) with four stage currents. The PMOS mirror's outputs source the rise stages, so every stage carries IBIAS/3. The feed runs at four stage currents so that the PMOS mirror's diode can charge the feed net's wiring and its gates follow VDDA ripple. Each stage's source S, its bulks and its wells stay inside the filter as the nets s1 to s4.

`wlk::filter` takes the sizing's dict, params/gmc_lpf4.dict, and derives the dict of every part with `wlk::filter_parts` (the sizing writes the same dicts as params/*_filter.dict). It checks its own keys and every part's dict before any file is written, so a bad dict names the filter's key and writes nothing. It then writes the five parts again and the filter cell around them. The keys it reads are listed below; the others of the dict (f3db_target, ibias, stage_current, ratio, load, sigma_fall and sigma_rise) are checked for their kind and range and written into the SPICE view's header.

| Key                      | Values in params/gmc_lpf4.dict | Part                                   |
|--------------------------|--------------------------------|----------------------------------------|
| nmos_units               | 12 4 4 16                      | mirror_n_filter ratio (IBIAS in, two fall stages and the feed out) |
| pmos_units               | 16 4 4                         | mirror_p_filter ratio (the feed in, two rise stages out) |
| mirror_w, mirror_l, mirror_cas_l | 4, 8, 1.5 um           | both mirrors' units                    |
| stage_nfet_w, _l, stage_pfet_w, _l | 4, 4, 4, 4 um        | both stage forms, two fingers each     |
| fall_cas_w, fall_cas_l   | 16, 1.5 um                     | the fall stage's cascode, halved over the follower's two fingers; without the two keys the fall stage has none |
| cap_unit_w, cap_unit_l, cap_units | 20.815 um, 20.815 um, 16 | caparray_filter, four groups on an 8-column grid |

### 7.2 Ports

The subcircuit's ports are listed below in the order of its SPICE view (`gmc_lpf4 VDDA VSS IN OUT IBIAS`). Every port is labelled on metal in the top cell and ends on the cell's edge.

| Port  | Layer | Place                                  | Description                                   |
|-------|-------|----------------------------------------|-----------------------------------------------|
| VDDA  | met3  | bottom edge, right (1 um wide)         | supply, 3.3 V ± 10 % (LEF use power)           |
| VSS   | met3  | bottom edge, left, on the outer ring   | ground: substrate, rings, bottom plates and shields (LEF use ground) |
| IN    | met4  | left edge, channel track               | input at VCM = 0.9 V plus signal              |
| OUT   | met3  | left edge, from the fourth group's drop | output, the last capacitor node; 1 pF of gate load at most |
| IBIAS | met3  | left edge, from the NMOS mirror's input | sinks 10 nA from an outside reference         |

The SPICE view holds one instance of each part's own subcircuit (XA, XN, XP and XS1 to XS4, no m= and no ideal element). Sign-off's lvs matches the flattened layout against it, with the parts' subcircuits from their own views.

### 7.3 Layout

The array stands on top with its four metal4 pins at its bottom left. Below it the four stages stand in one row, 5 um apart, then a channel of six metal4 tracks, one per net, then the PMOS mirror above the NMOS mirror. The two mirrors stand side by side where they fit within the array's width together, which the mirrors of 12 4 4 16 and 16 4 4 units do not. Stage pins drop on metal2 onto their tracks through via2 and via3, mirror outputs rise on metal3 from their straps, and each group's pin drops straight onto its own track on metal4, so every X node reaches its capacitor group on metal4. The track of the rightmost group lies highest and IN and the mirrors' feed lie lowest, so that no group's drop crosses another net's track. VSS runs on the stages' bottom rail to the outer ring at the left, and VDDA on their top rail to a metal3 strap down the right side of the stage row and the mirrors, which also takes the PMOS mirror's ring on metal1 and ends as the VDDA pin. The NMOS mirror's ring and the array's bottom plate join the outer ring at several points. One p-tap ring on VSS encloses the block, and only VSS taps the substrate: every other well is an island on its stage's S or, for the PMOS mirror, on VDDA, and the top cell draws no well of its own. A metal5 sheet on VSS covers the whole inside of the ring and joins the array's shield, so that no wire routed over the block couples into the stages, the channel or the mirrors. The figure below shows gmc_lpf4, drawn from the GDS that Magic writes (`make plots`); the metal5 sheet lies over everything.

![gmc_lpf4](img/gmc_lpf4.png)

The cell is 247.47 um by 300.995 um (its LEF size). The areas of its parts against the budget of the plan are listed below, from run ci22 (section 10), before the feed of four stage currents and the fall followers' cascodes.

| Part                                   | Budget     | Built                                  |
|----------------------------------------|------------|----------------------------------------|
| MIM array, 64 units and a dummy ring   | 50 000 um2 | caparray_filter, 56 829 um2            |
| Four stages with rings                 | 6 000 um2  | 2 x 482.0 + 2 x 481.0 = 1 926 um2      |
| Two mirrors with rings                 | 4 000 um2  | 2 302 + 1 249 = 3 551 um2              |
| Outer ring, routing, pins              | 10 000 um2 | 7 234 um2 (the rest of the bounding box) |
| Total (row area, limit 100 000 um2)    | 70 000 um2 | 69 540 um2                             |

In run ci29 the mirrors of 12 4 4 16 and 16 4 4 units take 3 278.5 and 2 173.5 um2, each fall stage with its cascode 606.5 um2, and the whole cell 74 716 um2, 25 % under the row's limit. The array exceeds its budget by 14 %, because its 2 um unit gaps, plate margin and the tracks beside it take more than the plan's estimate of a 10 by 10 grid at 22.3 um pitch, and the routing takes less than its budget, so the total lies 0.7 % under the plan's estimate and 30 % under the row's limit.

### 7.4 Response

Sign-off runs the hand-written deck benches/ac.sp on the extracted filter at every locked corner at 0, 27 and 70 °C: IBIAS sunk from VDDA by the bench's reference, IN at VCM, 1 pF on OUT. f3db_hz is where the gain falls 3.0103 dB below its value at 10 Hz, and atten_2k_db is the gain at 10 Hz over the gain at 2 kHz. The values at every corner and temperature stand in the filter's datasheet (doc/datasheet.md, sections 4 and 6), which is generated from the last sign-off run.

Every value meets the rows f3db (105 Hz to 200 Hz) and atten_2k (at least 45 dB). The first extraction (run ci17, MIM unit 20.93 um) read 144.60 Hz at tt, 27 °C, with the edges at 114.37 Hz (ss, 70 °C, 8.9 % above 105 Hz) and 178.18 Hz (ff, 0 °C, 10.9 % below 200 Hz). The sizing now recentres the filter on its own extraction for equal margins (the datasheet of the sizing, section 4.7), which drew the unit at 20.82 um. In run ci22 the filter reads 146.04 Hz at tt, 27 °C, 115.52 Hz at the slow edge (10.02 % margin) and 179.99 Hz at the fast edge (10.01 % margin). The worst attenuation, 55.76 dB at ff, 0 °C, keeps 10.8 dB of margin. `make crossings` runs the same bench at every crossing of process, R and C corner, supply and temperature that the specification allows (doc/crossings.md).

A post script (benches/ac_post.py) compares each run's f3db with the sizing's hand prediction for the same C and current: four poles I/(2π φt (nN + nP) C_k) with I = IBIAS/3, C_k the group capacitance that a second array measures in the same run (the 1 pF load added to the last), and nN + nP from the n table at the run's temperature, cascaded and taken 3.0103 dB below their gain at 10 Hz. At tt, 27 °C it lies 0.26 % from the measured 146.04 Hz in run ci22 (row ac_hand, limit 5 %). The prediction leaves out the filter's own routing on each X node, about 0.14 pF beyond the group's (0.38 pF in all on each X node in the netlist of `signoff extract`, less the array's 0.24 pF), and the stage currents lie up to 1.2 % above IBIAS/3 (row mirror_ratio at tt, 27 °C). The two nearly cancel.

### 7.5 Wells and well leakage

The same post script runs the well check on the filter's operating point: each stage instance's wells against its own S (s1 to s4, probed in the extracted filter) and the PMOS mirror's n-well against VDDA, with the wells read from the exported cells. Row filter_wells reads 0 V of forward bias at sf and ff at 0 and 70 °C in run ci22. Every p-well sits on its deep n-well's net, and every other junction is reversed.

The MOS models hold no well-to-substrate diode, so benches/filter_leak.sp runs the extracted filter twice at tt, 70 °C, the second time with the kit's p-substrate diodes to the deep n-well and to the n-wells at each S, sized from the drawn wells of the stages as in section 5.4. In run ci22 f3db changed by −0.17 % and the current from VDDA by +0.11 % (rows filter_leak_f3db and filter_leak_iq, printed without limit). The current from VDDA at 70 °C is 26.8 nA, the 10 nA reference included.

### 7.6 Supply current and PSRR

Every bench of the filter is a hand-written ngspice deck on the extracted filter, fed from the corner's supply, IBIAS sunk from VDDA by the bench's reference, IN at VCM and 1 pF on OUT. The supply current (benches/iq.sp) is the current of VDDA alone at the operating point, which already carries the 10 nA reference. The PSRR (benches/psrr.sp) is the passband gain (IN to OUT at 10 Hz) over the gain from VDDA to OUT, with unit ripple on VDDA in one ac run and a unit signal on IN in a second. The rows iq, psrr_100 and psrr_1k at every corner and temperature stand in the filter's datasheet (section 4).

The supply current is the reference, the PMOS mirror's feed of four stage currents and four stage currents (10 + 8 × 3.33 nA = 36.7 nA), 11 times below the 400 nA limit. PSRR meets the 40 dB rows with 6.7 dB to spare at worst (ff, 70 °C, 100 Hz, run ci29), against 3.7 dB in run ci22 before the feed of four stage currents and the fall followers' cascodes. The stretch rows miss: 60 dB at 100 Hz and 1 kHz (46.9 dB to 47.4 dB and 52.3 dB to 55.1 dB at 27 °C) and the same-frequency PSRR at 1 kHz (11.3 dB to 15.9 dB), since the filter has already cut the signal by 40 dB there. The supply rejection study of the filter gives the paths, the three attempts and the analysis of what limits the rejection.

Before that study, the dominant path was found once with the probe deck benches/probes/psrr_path.sp (`signoff sim signoff/gmc_lpf4.toml psrr_path`), which wires the extracted parts as the filter with the PMOS mirror and the stages' rails on separate copies of VDDA. At tt, 27 °C the ripple reaches OUT through the PMOS mirror at −49.5 dB (100 Hz) and −56.1 dB (1 kHz), and through the stages' rails at −52.7 dB and −66.9 dB. The PMOS mirror's output devices dominate: their output conductance turns ripple into current in x1 and x3, the rise stages' nodes. The fall stages' NMOS followers, whose drains sit on VDDA, come second at 100 Hz. Added in phase the two give −44.9 dB, against −44.8 dB for the whole filter.

### 7.7 Transient, distortion and tuning

The transient bench (benches/tran.sp) finds the corner as benches/ac.sp does and then runs 20 mVpp sines at 10 Hz and at that corner. Each output amplitude is the Fourier component at the sine's frequency over four whole periods after four periods of settling, on a uniform grid of 400 points a period. corner_err_db is the distance of their ratio from −3.0103 dB. The distortion bench (benches/thd.sp) runs 4 mVpp at 20 Hz, takes the fundamental and harmonics 2 to 5 the same way over four periods, and gives thd_pct. The tuning bench (benches/tune.sp) finds the corner at IBIAS of 0.5, 1, 2 and 4 times nominal, and tune_err_pct is the worst departure of f3db(k)/(k f3db(1)) from 1, of either sign. The rows at every corner stand in the filter's datasheet (sections 4 and 7).

At tt the corner moves from 74.24 Hz at half the bias to 580.6 Hz at four times it, +1.67 % and −0.61 % from proportional (run ci22). The distortion at 4 mVpp lies near the numerical floor of the runs. Each figure of these benches is checked once against a known stand-in of the filter (tests/cases/benches/filter_fixtures.spice, in tests/checks/test_benches.py): a 33 MΩ resistor from VDDA beside the 10 nA reference reads 110 nA (and 16.5 MΩ reads 210 nA), so the reference is counted once; an output of IN plus VDDA through 1/100 reads 40.0 dB, and 1/10 reads 20 dB; one RC pole reads its corner within 0.1 dB of −3.01 dB, and the same deck with its sine at twice the corner reads −6.99 dB and fails; a source with a 1 % second harmonic reads 1.00 % (and 2 % reads 2.00 %); and a pole whose conductance follows IBIAS plus or minus a tenth of it reads 9.09 % and 11.11 %.

### 7.8 Mismatch

The Monte Carlo bench (benches/mc.sp) runs one mismatch sample of the extracted filter at tt, finds its corner, then switches mismatch off with `alterparam MC_MM_SWITCH=0` and `reset` and finds the typical corner of the same netlist in the same run. f3db_dev_pct is the sample's distance from it. The method is held by tests/checks/test_mc.py: the typical value inside two sample runs equals the plain tt run of `signoff sim ... mc --samples 0` within 0.1 %, and each sample's own corner differs from it by more than 0.1 %. Row mc_f3db takes 40 samples. In run ci22 the 40 samples have a standard deviation of 1.96 % (n − 1), against the 1.77 % that the sizing predicted for the 4 um by 8 um mirror units, and the worst sample lies at +4.87 % and the lowest at −4.06 %, inside ±10 %. The first extraction (run ci17, MIM unit 20.93 um) gave 1.63 % and a worst sample of −4.56 % with the same seeds.

### 7.9 Power-up

The power-up bench (benches/powerup.sp) ramps VDDA from 0 V to the corner's supply in 100 us, with IBIAS drawn by a PMOS device on VDDA mirrored from a diode-connected one on 240 MΩ, as in the mirrors' own power-up bench, and IN at VCM. It writes the settled operating point with VDDA at its supply and the ramp for 30 ms, both with every device current. A post script (benches/powerup_post.py) finds each stage's diode fingers in the extracted filter (gate on X, channel from X to S) and compares each stage current and each X level 20 ms after the start of the ramp with the settled operating point. In run ci22 the worst stage current lies 0.24 % and the worst X level 0.26 mV from settled at ss, 0 °C (limits 2 % and 5 mV, rows filter_powerup_i and filter_powerup_x), and 0.0003 % and 0.003 mV at ff, 70 °C.

The stated time is 20 ms and not the 10 ms of the mirrors' own bench. A rise stage's X must rise by 2.3 V on 14.3 pF at the mirror's 3.3 nA, which alone takes about 10 ms, and each stage waits for the one before it. At tt, 27 °C the last stage is still 79 % off at 10 ms and within 0.6 % and 0.8 mV at 14 ms (one run of the bench, output every 1 ms). The charge time C ΔV / I scales as the inverse of the corner, because the pole I / (2π φt (nN + nP) C) fixes I / C, so at the specified corner 10 ms cannot be reached without a start-up charge path, which the plan does not have. The filter settles in 20 ms.

### 7.10 Planted faults

Two faults of the filter are patches of the drawing code (tests/faults/), applied to a copy of the project, which keep the parameter dicts and SPICE views as designed. Their entries and the verdicts of run ci22 are listed below.

| Entry              | Patch           | Build                                            | Must fail           | Verdict |
|--------------------|-----------------|--------------------------------------------------|---------------------|---------|
| mirror_width       | mirror_width    | `make cells WLK_CELLS=gmc_lpf4`                   | spec:f3db           | caught: 228.7 Hz to 357.8 Hz, all 15 values over 200 Hz |
| half_caps_f3db     | half_caps       | `make cells WLK_CELLS=gmc_lpf4 WLK_HALF_GROUP=4`   | spec:f3db           | caught: 201.69 Hz at ff, 0 °C, the only value over 200 Hz |
| half_caps_atten_2k | half_caps       | `make cells WLK_CELLS=gmc_lpf4 WLK_HALF_GROUP=3`   | spec:atten_2k       | not caught: at least 50.48 dB (ff, 0 °C) |
| half_caps_lvs      | half_caps       | `make cells WLK_CELLS=caparray_filter WLK_HALF_GROUP=4` | lvs:caparray_filter | caught: unit XC25 of 6935.6 area in the schematic and 3467.8 in the layout |

In run ci29, on the filter with the feed of four stage currents and the fall followers' cascodes (MIM unit 20.815 um), mirror_width read 228.6 Hz to 358.1 Hz, half_caps_f3db 201.78 Hz at ff, 0 °C, half_caps_atten_2k at least 50.68 dB (not caught), and half_caps_lvs unit XC25 of 6932.2 area in the schematic and 3466.1 in the layout. `make half-caps-study` on the same commit read 199.55, 200.03, 199.58 and 201.78 Hz and 50.84, 50.75, 50.68 and 51.18 dB with T1 to T4 halved, so each entry still halves the group that comes closest to its limit.

mirror_width draws every output branch of an NMOS mirror with twice its units, so the tuning mirror sinks and feeds twice its current and every stage current doubles. half_caps leaves out every other unit of the group that its build names, so that stage sees half its capacitor. `make half-caps-study` builds the fault with each group halved in turn on copies of the project and runs the ac bench at ff, 0 °C: 199.49, 199.91, 199.50 and 201.69 Hz and 50.57, 50.51, 50.48 and 50.92 dB for T1 to T4, against 179.99 Hz and 55.76 dB as drawn. Halving the output's group removes the lowest pole, the one that the 1 pF load sets, so it moves the corner most (12.1 % against 10.8 % to 11.1 %), and each entry keeps the group that came closest to its limit. The attenuation entry is out of reach: four equal poles whose cascade meets f3db keep at least 52.0 dB at 2 kHz, and 46.6 dB with one pole doubled. It stands on signoff/pending with its best figure and the three recorded attempts (design review rows L3 and F1). The filter is not weakened to catch it.

### 7.11 LEF

The filter's LEF is written by Magic with `lef write -hide` after the cell property OBS_BBOX is set to the whole cell, so that li1 and metal1 to metal5 are each obstructed over the whole cell apart from the pins and Magic's cut around them. The metal5 sheet gives the top cell a metal5 layer, which Magic obstructs only where the cell draws one. The project's LEF check (checks/lefobs.py, described in "wimlayoutkit layout checks") holds this in `make test`, and sign-off's lef check passes on it.

### 7.12 Magic abstract and Verilog-A model

Two views are handed over beside the LEF. The Magic abstract (views/abstract/gmc_lpf4.mag) is the LEF read back into Magic with `lef read`: the five pins and the obstructions of every routing layer, and no device. Its time stamp is the CRC-32 of the LEF, so two builds of one LEF are byte-equal and [[rebuilt]] holds the committed view to the built one. The project's abstract check (described in "wimlayoutkit layout checks") holds its size to the LEF's, and its pins to the LEF's pins and to the layout's port labels, in `make test`.

The Verilog-A model (models/gmc_lpf4.va, written by hand) has the filter's ports in the filter's order (`VDDA VSS IN OUT IBIAS`). Each stage is a transconductance I/(φt (nN + nP)) from its input, shifted by the stage's DC level, into a node capacitance of its own (written with ddt, since OpenVAF has no Laplace operator), so an outside load on OUT moves the last pole as it does in the layout. The current sunk at IBIAS sets every stage current through the mirrors' ratios and the supply current, and IBIAS itself follows the mirror input's weak-inversion law. The numbers come from a generated include, models/gmc_lpf4_table.vams, which scripts/model_table.py writes from the sizing's n table, the filter's dict and sign-off's extraction of the filter. Its parameters and their sources are listed below.

| Parameter                         | Value                                  | Source                                              |
|-----------------------------------|----------------------------------------|-----------------------------------------------------|
| Stage current per ampere of IBIAS | 1/3 for each stage                     | mirror units of params/gmc_lpf4.dict (12 4 4 16 and 16 4 4) |
| VDDA current per ampere of IBIAS  | 8/3                                    | the PMOS mirror's feed (4/3), two rise stages and two fall followers |
| nN, nP                            | 1.667, 3.333 and 13.33 nA at 0, 27 and 70 °C | sizing/n_table.txt, interpolated in temperature and ln I |
| Stage level (VGSN + VSGP)         | same points                            | sizing/n_table.txt, rise stages up and fall stages down |
| IBIAS voltage                     | VGS of the table's NMOS at 1.979 nA and 10 nA, slope n φt | mirror unit 4 um by 8 um with a 1.5 um cascode, 12 input units |
| MIM unit                          | camimc (W + dw)(L + dw) + 2 cpmimc (W + L + 2 dw), 16 units of 20.815 um | instance parameters camimc, cpmimc and dwc, which the bench takes from the corner's kit parameters |
| Node wiring                       | 380.8, 404.9, 388.2 and 387.6 fF on x1, x2, x3 and OUT | every extracted capacitor on the node, couplings to other nodes included |

The table holds n at each stage current that the comparison uses because a pole error of 1.45 % already costs 0.5 dB at 2 kHz (design review finding V1). Note that OpenVAF returned wrong values for a function call nested inside the arguments of another call, so the model makes every table lookup a statement of its own.

The comparison bench benches/va_ac.sp runs the model and the extracted filter side by side, each on its own supply and reference and with 1 pF on its OUT, from one IN source. va_dev_db is the largest magnitude difference from 1 Hz to 2 kHz at 50 points a decade where the extracted response lies above −60 dB. Below that level the coupling between the array's groups (0.4 fF from the first node to OUT changes the response by 0.5 dB at −91 dB) sets the extracted response, and the model carries no coupling capacitance, so the comparison ends there: between 800 Hz and 960 Hz at 0.5 times IBIAS and between 1.59 kHz and 1.91 kHz at nominal IBIAS (70 °C and 0 °C), while at 4 times IBIAS the whole band is compared. The bench also gives the f−3dB difference, the supply-current difference and the differences of the IBIAS and OUT levels. The figure below shows both responses at tt, 27 °C from the sign-off run of `make`, drawn by `make plots`.

![va_ac](img/va_ac.png)

The rows at each temperature and IBIAS stand in the filter's datasheet (section 4). In run ci22 (section 10) va_dev reads 0.085 dB to 0.147 dB (worst at 10 nA, 0 °C) and va_iq −0.27 % to −0.72 %, the model's f−3dB lies 0.34 % to 1.07 % below the extracted one, and the IBIAS and OUT levels agree within 5.8 mV and 2.9 mV.

Most of va_dev is the passband: the extracted filter loses 0.09 dB to 0.18 dB at 10 Hz through the stages' output conductance, which the model leaves out. At ss and ff, with the model's capacitance at the corner's MIM parameters but n from the tt table, the stretch rows read at most 0.257 dB (ss, 0 °C, 10 nA) and the supply current within −0.82 % (ff, 70 °C, 5 nA).

The comparison is checked once in tests/checks/test_va.py. A second copy of the extracted filter in the model's place reads 1.3e−6 dB, and the model patched to double the first group's units (tests/cases/va/double_group.patch, applied to a copy) reads 5.72 dB and −22.2 % in f−3dB at tt, 27 °C, which fails the 0.5 dB row. The same file tests the table's generator on a hand-written extraction, with a node without wiring, an unparsed capacitor, a missing file and a missing n table row, each of which must fail.

### 7.13 Noise and dynamic range

The noise bench (benches/noise.sp) holds IN at VCM through a source of unit ac amplitude and runs one noise analysis of v(out) from 0.05 Hz to 150 Hz at 65 points a decade. ngspice integrates only up to the last point at or below the stop frequency, which lies at 149.93 Hz on this grid (at 10 points a decade it would be 125.6 Hz and read 6 % low). noise_out_uvrms is the integrated output noise in µV rms, read by name from the analysis's second plot (noise2.onoise_total, in V rms with sqrnoise unset), and noise_10hz_nv is the output density at 10 Hz, interpolated in log-log between its two neighbours. The spectrum is written to noise.txt in the run folder, and a post script (benches/noise_post.py) integrates it again by trapezoids of power density. Its distance from the simulator's total is row noise_int (at most 2 %). A missing, empty, unordered or non-positive spectrum, one that ends more than 0.1 % below 150 Hz, or a total that is not positive fails the run. The preamp's noise post (benches/preamp/noise_int.py) is the same script on the preamp's input-referred total.

The dynamic-range bench (benches/dr.sp) takes the same noise in its own run. It then searches for the peak amplitude of a 20 Hz sine at which THD reaches 1 %, with harmonics 2 to 5 taken over four whole periods after four periods of settling, as in the distortion bench. The limits of the search (0.05 V and 1 V peak) are run first, and the run ends with an error when THD is not below 1 % at the lower one and above it at the upper one. Seven bisections in log amplitude then leave a bracket of 2.4 %, inside which the amplitude is interpolated in log-log. amp_1pct_mvrms is that amplitude in mV rms, and dr_db its ratio to the output noise of the same run. The figures at every corner stand in the filter's datasheet (section 9).

In run ci21 (section 10) the output noise lies between 51.87 µV and 59.93 µV rms, dominated by flicker noise, and moves little with process. With the feed of four stage currents (section 7.1) the PMOS mirror's input branch adds less to the rise stages' currents, and in run ci29 the output noise lies between 44.30 µV and 51.34 µV rms and the lowest dynamic range is 77.43 dB (ss, 0 °C). The lowest dynamic range is 76.04 dB at ss, 0 °C with VDDA at 3.0 V, where THD reaches 1 % at 328.6 mV rms (0.465 V peak). There the cascodes of the PMOS mirror that feed the first rise stage (x1) leave saturation first. The probe deck benches/probes/dr_headroom.sp (`signoff sim signoff/gmc_lpf4.toml dr_headroom --schematic --corner ss --at temp=0`, with the amplitude as a parameter) shows their Vds − Vdsat falling from +10.6 mV at 0.40 V peak to −25.2 mV at the 1 % point, with x1 at 2.95 V, while the NMOS mirror outputs keep +21.5 mV and the stage devices more than 0.6 V. At the other corners 1 % is reached only near 0.83 V to 0.88 V peak, where IN comes within 70 mV of VSS, so those figures are set partly by the input range of the bench's source. Note that the margin is measured against the model's Vdsat, about 35 mV, and that dr_db is the input amplitude over the output noise, with a passband gain of about −0.16 dB.

Both benches are checked on a stand-in of the filter (tests/cases/benches/noise_fixtures.spice, in tests/checks/test_noise.py), whose output is IN plus a known polynomial distortion plus the noise of a resistor in parallel with a capacitor. A 1 MΩ and 1 nF stand-in reads 1.4115 µV rms against 4kTR fc (atan(f2/fc) − atan(f1/fc)) = 1.4118 µV, and the post script agrees with the simulator within 0.01 %. Doubling the resistor and halving the capacitor keeps the corner and reads √2 more, so a total in V² would be caught. A second harmonic of k2 a²/2 puts 1 % at a = 0.02/k2, and the search finds it within 0.01 % near either limit of the search. A third harmonic is found as closely, and a stand-in whose 1 % point lies just outside either limit fails the run.

## 8 Guard ring (`wlk::guardring`)

A bare ring cell takes the keys cell, kit, ring, box (the inner box x1 y1 x2 y2 in um), width, net and, for dnw, nwell_net. It holds no device, so it is built for the project's ring check and is not listed for sign-off, whose lvs refuses a cell without devices. The rules that set each ring type are listed below, from the SKY130 periphery rules that Magic's and KLayout's decks check.

| Type | Drawn                                                   | Setting rules                                       |
|------|---------------------------------------------------------|-----------------------------------------------------|
| ptap | mvpsd loop, licon, li, mcon, metal1                     | MV N-diffusion to MV P-tap 0.37 um (diff/tap.15b)    |
| ntap | n-well over devices and loop, mvnsd loop and contacts   | n-well over MV N-tap 0.33 um (diff/tap.19), MV diffusion to MV tap 0.27 um |
| dnw  | deep n-well, n-well ring over its edge, mvnsd loop, inner mvpsd loop | n-well 0.4 um outside and 1.03 um inside the deep n-well (nwell.5a), N-tap in n-well to P-tap 0.76 um (diff/tap.20), P-tap to n-well 0.13 um |

Contacts on each side of a loop stop short of the corners so that the cut arrays of two sides keep their spacing, and a side too short to hold a contact strip gets none.

## 9 Built cells

The cells below are built by `make` from params/. Size is the LEF's. Area (sign-off's CELL.area_um2, the bounding box of the GDS that Magic writes) and wiring capacitance (CELL.wiring_fF, from sign-off's pex) are from run ci22 (section 10), those of the filter and the four of its parts that the supply rejection study changed (mirror_n_filter, mirror_p_filter, caparray_filter and stage_fall_filter) from run ci29, and those of caparray_bottom and the preamp's parts (built from their dicts, which the preamp's sizing writes) from run ci23; the other cells measure the same as in runs ci17 to ci21.

| Cell          | Device | W, L (um) | nf or ratio | Pattern | Dummies | Ring, nets   | Size (um)     | Area (um2) | Wiring (fF) |
|---------------|--------|-----------|----|-----------|---------|-----------------|---------------|------------|-------------|
| pair_n_ptap_a | nfet   | 2, 1      | 2  | abba      | 1       | ptap, VSS       | 11.99 x 6.04  | 80.0       | 8.2         |
| pair_n_ptap_b | nfet   | 4, 4      | 4  | abba_baab | 2       | ptap, VSS       | 38.55 x 14.55 | 582.8      | 46.5        |
| pair_p_ntap_a | pfet   | 2, 1      | 2  | abba      | 1       | ntap, VDDA      | 12.65 x 6.70  | 84.8       | 20.3        |
| pair_p_ntap_b | pfet   | 5, 2      | 4  | abba_baab | 1       | ntap, VDDA      | 18.65 x 17.21 | 321.0      | 73.8        |
| pair_n_dnw_a  | nfet   | 2, 1      | 2  | abba      | 1       | dnw, S and S    | 15.11 x 9.16  | 138.4      | 26.4        |
| pair_n_dnw_b  | nfet   | 4, 4      | 2  | abba_baab | 1       | dnw, S and S    | 24.55 x 17.67 | 433.8      | 77.6        |
| mirror_n_filter | nfet | 4, 8 (cascode 1.5) | 12 4 4 16 | two rows | 1 | ptap, VSS | 200.89 x 15.89 | 3278.5 | 248.2 |
| mirror_p_filter | pfet | 4, 8 (cascode 1.5) | 16 4 4   | two rows | 1 | ntap, VDDA | 140.91 x 15.43 | 2173.5 | 406.9 |
| mirror_n_b    | nfet   | 4, 8 (cascode 1) | 4 4 2 | one row   | 1       | ptap, VSS       | 115.27 x 7.76 | 943.5      | 65.6        |
| mirror_p_b    | pfet   | 4, 8 (cascode 1) | 2 4   | one row   | 2       | ntap, VDDA      | 93.92 x 7.99  | 750.4      | 136.4       |
| caparray_filter | MIM  | 20.815, 20.815 | 16 16 16 16 | 8 x 8 rows | ring of 36 | shield, VSS | 240.65 x 236.05 | 56805.4 | 1834.3 |
| caparray_small | MIM   | 8, 8      | 4 4         | 4 x 2 rows | ring of 16 | shield, VSS | 48.30 x 67.90 | 3279.6     | 149.1       |
| caparray_bottom | MIM  | 8, 8      | 4           | 2 x 2 rows | ring of 12 | shield, VSS, bottom B | 46.20 x 47.90 | 2213.0 | 102.3 |
| pair_in_preamp | pfet  | 12.5, 4   | 12 | abba_baab | 1       | ntap, S (the tail) | 64.89 x 32.21 | 2090.1 | 391.9 |
| pair_load_preamp | nfet | 8, 20    | 2  | abba      | 1       | ptap, VSS       | 125.99 x 12.04 | 1572.7    | 77.0        |
| pair_m6_preamp | nfet  | 2.455, 2  | 2  | abba      | 1       | ptap, VSS       | 17.99 x 6.50  | 127.0      | 12.0        |
| mirror_p_preamp | pfet | 4, 8 (cascode 1.5) | 2 4 12 | one row | 1 | ntap, VDDA   | 200.85 x 8.42 | 1690.2     | 346.6       |
| caparray_preamp | MIM  | 20.45, 20.45 | 16       | 4 x 4 rows | ring of 20 | shield, VSS, bottom OUT | 140.90 x 142.60 | 20092.3 | 760.9 |
| stage_rise_filter | nfet, pfet | 2, 4 each | 2 each | rise | 1 | dnw and ntap, S | 47.47 x 10.16 | 482.0 | 62.7 |
| stage_fall_filter | nfet, pfet | 2, 4 each, cascode 8, 1.5 | 2 each | fall | 1 | dnw and ntap, S | 56.61 x 10.72 | 606.5 | 88.9 |
| stage_rise_b  | nfet, pfet | 2, 8 each | 4 each | rise    | 1       | dnw and ntap, S | 112.87 x 10.35 | 1168.2    | 161.3       |
| stage_fall_b  | nfet, pfet | 2, 8 each | 4 each | fall    | 1       | dnw and ntap, S | 112.77 x 10.35 | 1167.2    | 161.2       |
| gmc_lpf4      | all of the above parts | | | | | ptap, VSS, metal5 sheet | 247.47 x 301.00 | 74715.8 | 2350.6 |
| ring_ptap     | none   |           |    |           |         | ptap, VSS       | 6.82 x 4.82   | not listed | not listed  |
| ring_ntap     | none   |           |    |           |         | ntap, VDDA      | 7.48 x 5.48   | not listed | not listed  |
| ring_dnw      | none   |           |    |           |         | dnw, PW and VDDA | 9.94 x 7.94  | not listed | not listed  |

The front end's parts below are built from params/afe/ with the library's own cells (section 11.6) and signed off by signoff/lib.toml. Their size is the LEF's, and their area and wiring are from the sign-off run of signoff/lib.toml in run ci30 (section 10).

| Cell          | Device | W, L (um) | Count | Dummies | Rings, nets          | Size (um)     | Area (um2) | Wiring (fF) |
|---------------|--------|-----------|-------|---------|----------------------|---------------|------------|-------------|
| pseudores_afe | pfet   | 1, 10     | 2     | 1       | ntap on WELL, ptap on VSS | 46.29 x 6.38 | 314.9   | 50.7        |
| caparray_afe  | MIM    | 15, 15    | 80 2 80 2 on a 14 x 12 grid | ring of 56 | shield, VSS; bottoms ELP, VREF, ELN, AOUT | 259.00 x 279.90 | 72494.1 | 7021.2 |

## 10 Verification

Every listed pair, mirror, array and stage cell and the filter are run through sign-off's drc (the kit's KLayout deck with front-end, back-end and off-grid rules, and Magic's full rules), lvs (Magic extraction and Netgen), pex and lef, and [[rebuilt]] holds the committed SPICE and LEF views equal to the built ones. signoff/lib.toml runs the same four checks on the library's fixture and extreme cells and on the front end's parts (section 11.6), with the fold bench of section 11.2 and the areas of the largest cells, which are printed without limits. The project's layout checks (centroid, dummies, rings and shield, described in "wimlayoutkit layout checks") run on every built part and on the flattened filter and preamp, the LEF and abstract checks on the filter and the preamp, and the well check on the operating points of the stage, filter and preamp benches. Sign-off's faults check plants the two ring faults of that document and the array's cap_short (section 5 of that document). `make test` runs the Tcl tests of parameter refusal, grid, loops, finger patterns and centroids, mirror placement, written files and the SPICE view, the latch-up bounds, folds and stripes, the pseudo-resistor's bounds, nets and files, and the sizing, then the pytest cases of the layout checks and the benches' scripts, then the checks on the built cells, on the fixture and extreme cells and on the front end's parts.

Run ci17 is `bash .ci/run` on a clean clone of commit 57cf65a with an empty HOME, confined to two cores with `taskset -c 0,1`. Runs ci20, ci21, ci22, ci23, ci24 and ci25 are the same job on commits de763b7 (the abstract and the Verilog-A model), 08a287e (the noise and dynamic-range benches and the generated datasheet), 35aa675 (the filter recentred on its extraction, with the MIM unit at 20.82 um), a6680ef (the preamp's sizing, schematic and benches, and the array's bottom-plate net), 2c7dbef (the preamp drawn and signed off after extraction, with its fault, power-up and well benches and its datasheet section) and ed80df1 (the latch-up bounds, folds and stripes, and the library's fixture and extreme cells), run ci28 is the same job on commit 678d21a (the preamp's chain testbench, Verilog-A model and crossing study, and the datasheet generator split by block), run ci29 on commit 5d4fe78 (the filter with the feed of four stage currents and the fall followers' cascodes, from the supply rejection study), and run ci30 on commit de0757a (the pseudo-resistor, the array of groups with their own bottom plates, and the element's table). Run ci30 took 1316 s in all, 1179 s for `make` and 136 s for `make test` (1377 passed, 0 failed). The filter's figures that the sections above give are those of run ci22 where they name it, and of run ci17 where they describe the first extraction; runs ci23, ci24 and ci25 read every figure of the filter as run ci22 did. The times below are the whole seconds that runs ci25, ci28 and ci29 printed, beside the budgets of the plan. `make` builds, sizes and signs off the filter, the preamp and the library's own cells, and `make test` runs the tests. Sign-off runs its checks side by side, so its parts overlap and do not add up to its total.

| Step                                                        | Budget  | ci25    | ci28    | ci29    |
|-------------------------------------------------------------|---------|---------|---------|---------|
| Build of the cells of params/ (inside `make`)               | 2 min   | 3 s     | 1 s     | 1 s     |
| Build of forty-nine fixture and extreme cells (inside `make`) |       | 6 s     | 4 s     | 3 s     |
| Filter's sizing with its recentring (inside `make`)         |         | 54 s    | 22 s    | 22 s    |
| Preamp's sizing (inside `make`)                             |         | 54 s    | 38 s    | 35 s    |
| drc, lvs, pex and lef over seventeen cells (filter's sign-off) | 10 min | 30 s   | 17 s    | 14 s    |
| Filter's benches, every row with 40 Monte Carlo samples     | 15 min  | 453 s   | 262 s   | 391 s   |
| Filter's faults, seven entries, each in a copied project    | 30 min  | 88 s    | 50 s    | 58 s    |
| drc, lvs, pex and lef over the preamp's cells (seven in ci25, thirteen with the filter's since ci28) | | 19 s | 15 s | 17 s |
| Preamp's benches on the extraction, 40 mismatch samples (with the chain and the model since ci28) | | 80 s | 69 s | 80 s |
| Preamp's fault, one entry                                   |         | 13 s    | 6 s     | 6 s     |
| drc over forty-nine fixture and extreme cells (library's sign-off) |  | 798 s   | 506 s   | 472 s   |
| lvs and pex over the same cells, beside the drc             |         | 866 s   | 505 s   | 417 s   |
| Fold bench and area rows (library's sign-off)               |         | 19 s    | 13 s    | 11 s    |
| `make`, whole, three sign-offs included                     |         | 1631 s  | 970 s   | 1079 s  |
| `make test` (306 Tcl, 650 pytest, 199 check lines, the LEF, abstract and datasheet checks in ci29) | 3 min | 197 s | 117 s | 115 s |
| Whole CI job                                                | 60 min  | 1828 s  | 1087 s  | 1194 s  |

The runs shared the machine with other work on its other cores, so the columns compare the jobs only roughly.

The library's sign-off takes most of the job. Its drc runs the kit's KLayout deck and Magic's full rules side by side on all 49 cells at once, and lvs and pex share the two cores with them. The longest rows (2.8 mm of 20 um gates) take most of the KLayout deck's time, in its rule li.5: the deck, run once by hand outside CI with the command line of sign-off's drc log on the GDS of one cell as this commit draws it, took 131 s on ext_pair_long_ptap alone and 140 s on ext_mirror_long_n1 alone, each on a core of its own. The job stays within its 60 minutes with 29 minutes to spare.

The filter's benches took 92 s in run ci20 and 281 s in run ci21, which added the dynamic-range bench: nine transients of 0.4 s of simulated time at each of its ten points. While run ci22 ran (343 s of benches), the crossing study ran on four other cores of the same machine.

## 11 Latch-up reach and legal sizes

### 11.1 Rule

The kit's latch-up rules allow no point of an N diffusion 15 um or more from a p-tap of its well (LU.2 in the substrate, LU.2.1 in a deep n-well) and no point of a P diffusion as far from an n-tap (LU.3). Magic's deck checks them by growing each tap contact in steps that add up to 14.915 um, with a square grow, so that the distance is the larger of the horizontal and vertical ones. The library takes 14.915 um as its reach (lu_reach) and keeps every point of a diffusion one grid step inside it. The KLayout deck has no latch-up rule.

### 11.2 Rows, stripes and folds

Each row of a pair, a mirror or a stage island has a tap contact line above it and one below it. Each line is the ring's, beyond the buses above the row or beyond the gate contacts below it, or that of a tap stripe between two rows. The distances d_below and d_above from the diffusion's edges to those lines are set by the gate levels, the buses and the ring width, and do not depend on the finger width W. The middle of a row is reached from both sides while W is at most 2 reach − d_below − d_above, and the whole row from the nearer side alone while W is at most reach − min(d_below, d_above). The larger of the two is the row's bound. A row of a two-row cell without a stripe is reached across the other row, so that its distance grows with W, and its bound is found by bisection on the drawing (wlk::rowcell_bound). The ring's ends are left out, so a bound holds for a row of any length.

Each cell is drawn in the first of the three forms below that keeps every row within its bound (wlk::rowcell_plan). Nothing is refused for its width.

1. As the dict gives it.
2. With a tap stripe between the rows, for a pair of pattern abba_baab or a two-row mirror.
3. With every finger folded into the least number k of fingers of W/k, rounded to the 5 nm grid, and a stripe between any rows. A folded pair holds nf·k fingers of each device in its pattern, a folded mirror k times every count of its ratio (which may take it from one row to two), and a folded stage nf·k fingers of the device. The common centroid, the dummies at both row ends and the buses stay as they are.

A stripe is a tap band of the ring's type and width across the ring's hole, 0.27 um clear of the ring's own tap (difftap.3), contacted along its middle and joined to the ring's li at both ends. It carries no metal, so the buses of the row below it pass over it. It is placed in the middle of the room between the row above, at the ring's spacings to its gate contacts, and the row below, at those to its diffusion and poly, and the rows are moved apart where that room is narrower than the band. The SPICE view holds the fingers as drawn, so that a folded pair of 60 um by 20 um fingers holds three fingers of 20 um for each finger of the dict. The stripes add nothing to it.

A fold changes only the number of finger edges, so the folded device carries the current of the dict's fingers closely. The bench benches/lib/fold.sp holds it to them at the corners of signoff/lib.toml. Two extracted PMOS pairs, one folded exactly (ext_pair_wide_ntap, 100 um into four fingers of 25 um) and one rounded to the grid (draw_pair_11, 49.575 um into two of 24.79 um), sit saturated with 1.5 V on their gates beside kit devices of the dict's W and L, one for each finger of the dict. Row fold_current (at most 1 %, a bound of the project's own) takes the largest distance of a device's current from its reference. In the sign-off run of run ci25 (section 10) it reads 0.29 % at worst (ff). The folded devices carry 0.13 % to 0.29 % more current than their references where the fold is exact, and 0.002 % to 0.23 % more where it is rounded.

The bounds that the library computes are listed below, for an NMOS cell in a p-tap ring (n) and a PMOS cell in an n-tap ring (p), at the least and the largest ring width. They were printed by `tclsh scripts/bounds.tcl` on this commit. A deep n-well ring gives the values of the p-tap ring, and a mirror of more outputs has more buses above its rows and a lower one-row bound. So has a fall stage with its cascode, whose third bus lowers the NMOS row's bound to 27.205 um and 26.27 um (tests/reach.test holds it).

| Finger width bound (um)           | n, 0.41 um ring | n, 2 um ring | p, 0.41 um ring | p, 2 um ring |
|-----------------------------------|-----------------|--------------|-----------------|--------------|
| pair, one row                     | 26.36           | 25.565       | 26.36           | 25.565       |
| pair, two rows                    | 13.03           | 12.915       | 13.03           | 12.915       |
| pair, two rows with a stripe      | 26.225          | 25.945       | 26.175          | 25.945       |
| mirror, one row (ratio 2 4)       | 27.205          | 26.41        | 27.205          | 26.41        |
| mirror, two rows (ratio 4 4)      | 13.055          | 13.055       | 13.055          | 13.055       |
| mirror, two rows with a stripe    | 26.69           | 26.41        | 26.64           | 26.41        |
| stage island                      | 27.765          | 26.83        | 27.765          | 26.97        |
| pseudo-resistor row               | n/a             | n/a          | 27.36           | 26.565       |

Note that every cell of params/ lies within its first form, so the filter and the preamp are drawn as before. The preamp's input pair (two rows of 12.5 um fingers, against the two-row bound of 13.03 um) comes closest, with 14.38 um from its worst point to the n-tap ring.

### 11.3 Test of the bound

The probe benches/probes/lu_bound.tcl draws a long row of each kind without a stripe or a fold, at the bound and a few grid steps past it, and judges it with Magic's full rules (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc benches/probes/lu_bound.tcl`, run once on this commit). The results are listed below, the pseudo-resistor's row with 128 elements of 0.5 um and without its p-tap ring. The deck's edge lies two to three grid steps past the computed bound, as the one step of margin and the halving of W at the middle of a row give.

| Row (64 fingers of each device)        | Bound    | Clean up to           | First fail              |
|----------------------------------------|----------|-----------------------|-------------------------|
| PMOS, one row, n-tap ring of 0.41 um   | 26.36 um | 26.37 um (2 steps)    | 26.375 um, 97 LU.3 errors |
| NMOS, two rows, p-tap ring of 0.41 um  | 13.03 um | 13.035 um (1 step)    | 13.04 um, 46 LU.2 errors  |
| PMOS pseudo-resistor, 128 elements, n-tap ring of 0.41 um | 27.36 um | 27.37 um (2 steps) | 27.375 um, 93 LU.3 errors |

### 11.4 Capacitor array

The array has no diffusion. Its least unit sizes are computed from its own spacings and checked before any drawing. A dummy unit carries a metal4 pad at its top and its bottom, contacted to its top plate on the pad's left half and, with the shield, raised to the shield by via4 on the right half. The contact must be as wide as Magic's MIM contact tile (0.32 um) and the via4 as wide as Magic's via4 tile with its metal4 overlap (1.18 um), which gives a least unit width of 1.54 um without the shield and 3.135 um with it. The least length holds the two pads, the band between them and the metal4 spacing on both sides of the band, which is 7.2 um at the plain spacing. Units of 3 um or wider join the pads of the ring's left and right columns into metal4 more than 3 um wide, which must keep 0.4 um from other metal4 (met4.5b), so their least length is 7.4 um. A row that holds units of k groups carries k bands of 2 um, 0.3 um apart, between the pads, so the least length grows by 2.3 um for each further group in a row. The values are listed below, as `tclsh scripts/bounds.tcl` prints them on this commit. The check takes k from the dict's pattern (section 4.2), the largest number of groups in any row.

| Groups in a row | Least l, w below 3 um | Least l, w of 3 um or more |
|-----------------|-----------------------|----------------------------|
| 1               | 7.2 um                | 7.4 um                     |
| 2               | 9.5 um                | 9.7 um                     |
| 3               | 11.8 um               | 12.0 um                    |
| 4               | 14.1 um               | 14.3 um                    |
| 8               | 23.3 um               | 23.5 um                    |

A smaller value is refused with an error that names the key, the value and the least legal value (for example `wlk::caparray: key 'w' value '3.13' is narrower than a dummy pad's contact and via need; least legal value 3.135 um`, or `wlk::caparray: key 'l' value '9.695' is shorter than the dummy pads and the 2 bands of a row of 2 groups need; least legal value 9.7 um`).

### 11.5 Wide metal1 of a deep n-well ring on one net

Where a deep n-well ring's p-well and deep n-well are on one net (the stage, and a pair with net and nwell_net alike), one metal1 band covers both loops. It is the ring width plus 1.08 um wide, so from a ring width of 1.925 um it is wide metal1, which must keep 0.28 um from other metal1 (met1.3b in Magic's rules, m1.3ab in KLayout's). The ring's hole then keeps that spacing to the metal1 inside it.

### 11.6 Fixture and extreme cells

Two sets of cells of the library's own, and the front end's parts of params/afe/, are built by `make` beside params/ and signed off (drc, lvs, pex and lef) by signoff/lib.toml. tests/fixtures/legal-size-draws/ holds eleven dicts of a random draw inside the documented ranges, unchanged, which broke LU.2, LU.2.1, LU.3 or met1.3b before the library drew stripes and folds. tests/cases/extremes/ holds a fixed list of each primitive at the smallest and the largest W, L, finger or unit count and ring width, the widest and the longest row in every ring type, both ratio forms of the mirror, the cells at the bounds of sections 6.5, 11.2 and 11.4, and for each bound a Tcl test (tests/reach.test, and tests/pseudores.test for the pseudo-resistor) with a value just inside it, which is drawn as given, and one grid step past it, which is folded, striped or refused. The guard ring alone is not listed, because lvs refuses a cell without devices, and its rings are judged in the cells that hold them.

The cells are listed below with their fold, their stripes, the largest distance from a point of their diffusion to the nearer tap contact above or below it (printed by `tclsh scripts/bounds.tcl` with the dicts), and their area from the sign-off run of signoff/lib.toml in run ci25 (section 10).

| Cell | Dict | Fold | Stripes | Largest distance (um) | Area (um2) |
|------|------|------|---------|-----------------------|------------|
| ext_mirror_bound2_p | mirror, pfet, 13.055 x 2, ratio 4 4, ntap 0.41 | 1 | no | 14.910 | 657.7 |
| ext_mirror_bound2s_p | mirror, pfet, 26.64 x 2, ratio 4 4, ntap 0.41 | 1 | yes | 14.910 | 1209.0 |
| ext_mirror_bound_n | mirror, nfet, 27.205 x 2, ratio 2 4, ptap 0.41 | 1 | no | 14.910 | 802.0 |
| ext_mirror_long_n1 | mirror, nfet, 0.42 x 20, ratio 64 2, ptap 0.41 | 1 | no | 1.180 | 11395.0 |
| ext_mirror_long_p2 | mirror, pfet, 0.42 x 20, ratio 64 64, ntap 2 | 1 | no | 2.275 | 26298.0 |
| ext_mirror_min_n1 | mirror, nfet, 0.42 x 0.5, ratio 2 4, ptap 0.41 | 1 | no | 1.180 | 56.4 |
| ext_mirror_min_n2 | mirror, nfet, 0.42 x 0.5, ratio 4 4, ptap 0.41 | 1 | no | 2.275 | 76.1 |
| ext_mirror_min_p1 | mirror, pfet, 0.42 x 0.5, ratio 2 4, ntap 0.41 | 1 | no | 1.180 | 61.0 |
| ext_mirror_min_p2 | mirror, pfet, 0.42 x 0.5, ratio 4 4, ntap 0.41 | 1 | no | 2.275 | 80.7 |
| ext_mirror_outputs_n | mirror, nfet, 100 x 1, ratio 4 4 4 4 4 4 4 4 4 2, ptap 0.41 | 5 | no | 13.547 | 10944.0 |
| ext_mirror_wide_n2 | mirror, nfet, 100 x 20, ratio 4 4, ptap 2 | 4 | yes | 14.205 | 48097.0 |
| ext_mirror_wide_p1 | mirror, pfet, 100 x 20, ratio 2 4, ntap 2 | 4 | yes | 14.205 | 38684.0 |
| ext_pair_bound2_ptap | pair, nfet, 13.03 x 1, nf 4, abba_baab, ptap 0.41 | 1 | no | 14.910 | 410.0 |
| ext_pair_bound2s_dnw | pair, nfet, 26.225 x 1, nf 4, abba_baab, dnw 0.41 | 1 | yes | 14.910 | 938.6 |
| ext_pair_bound_ntap | pair, pfet, 26.36 x 0.5, nf 2, abba, ntap 0.41 | 1 | no | 14.910 | 299.7 |
| ext_pair_bound_ptap | pair, nfet, 25.565 x 20, nf 2, abba, ptap 2 | 1 | no | 14.910 | 8081.6 |
| ext_pair_long_dnw | pair, nfet, 0.42 x 20, nf 64, abba_baab, dnw 2 | 1 | no | 2.415 | 23491.0 |
| ext_pair_long_ntap | pair, pfet, 0.42 x 20, nf 64, abba, ntap 0.41 | 1 | no | 1.620 | 14147.0 |
| ext_pair_long_ptap | pair, nfet, 0.42 x 20, nf 64, abba, ptap 2 | 1 | no | 2.337 | 19946.0 |
| ext_pair_min_dnw | pair, nfet, 0.42 x 0.5, nf 2, abba_baab, dnw 0.41 | 1 | no | 2.300 | 110.9 |
| ext_pair_min_ntap | pair, pfet, 0.42 x 0.5, nf 2, abba, ntap 0.41 | 1 | no | 1.620 | 49.4 |
| ext_pair_min_ptap | pair, nfet, 0.42 x 0.5, nf 2, abba, ptap 0.41 | 1 | no | 1.620 | 45.8 |
| ext_pair_wide_dnw | pair, nfet, 100 x 20, nf 2, abba_baab, dnw 2 | 4 | yes | 14.508 | 22169.0 |
| ext_pair_wide_ntap | pair, pfet, 100 x 20, nf 2, abba, ntap 2 | 4 | no | 14.627 | 15827.0 |
| ext_pair_wide_ptap | pair, nfet, 100 x 20, nf 2, abba_baab, ptap 2 | 4 | yes | 14.438 | 19807.0 |
| ext_stage_bound_fall | stage, fall, 26.83 x 1 and 26.97 x 1, nf 2, ring 2 | 1/1 | no | 14.910 | 1295.8 |
| ext_stage_bound_rise | stage, rise, 27.765 x 1 and 27.765 x 1, nf 2, ring 0.41 | 1/1 | no | 14.910 | 842.9 |
| ext_stage_long_fall | stage, fall, 0.42 x 20 and 0.42 x 20, nf 32, ring 2 | 1/1 | no | 1.705 | 23280.0 |
| ext_stage_long_rise | stage, rise, 0.42 x 20 and 0.42 x 20, nf 32, ring 0.41 | 1/1 | no | 1.180 | 14025.0 |
| ext_stage_min_fall | stage, fall, 0.42 x 0.5 and 0.42 x 0.5, nf 1, ring 0.41 | 1/1 | no | 1.180 | 152.7 |
| ext_stage_min_rise | stage, rise, 0.42 x 0.5 and 0.42 x 0.5, nf 1, ring 0.41 | 1/1 | no | 1.180 | 153.5 |
| ext_stage_wide_fall | stage, fall, 100 x 20 and 100 x 20, nf 1, ring 2 | 4/4 | no | 13.995 | 19696.0 |
| ext_stage_wide_rise | stage, rise, 100 x 20 and 100 x 20, nf 1, ring 2 | 4/4 | no | 13.995 | 19696.0 |
| draw_mirror_1 | mirror, pfet, 19.085 x 3.78, ratio 4 12, ntap 1.77 | 1 | yes | 11.190 | 2969.5 |
| draw_mirror_10 | mirror, nfet, 29.355 x 11.32, ratio 12 4 6, ptap 0.5 | 2 | yes | 9.325 | 11031.0 |
| draw_mirror_3 | mirror, pfet, 19.81 x 19.89, ratio 8 4, ntap 0.41 | 1 | yes | 11.495 | 9023.3 |
| draw_mirror_4 | mirror, pfet, 27.35 x 13.47, ratio 12 2 12, ntap 0.41 | 2 | yes | 8.848 | 15090.0 |
| draw_pair_0 | pair, nfet, 14.605 x 3.635, nf 12, abba_baab, dnw 1.875 | 1 | yes | 9.210 | 2950.5 |
| draw_pair_11 | pair, pfet, 49.575 x 0.8, nf 12, abba, ntap 0.41 | 2 | no | 14.125 | 1739.0 |
| draw_pair_18 | pair, pfet, 26.75 x 8.9, nf 6, abba, ntap 0.5 | 2 | no | 8.440 | 5107.2 |
| draw_pair_3 | pair, pfet, 26.52 x 6.89, nf 2, abba, ntap 0.41 | 2 | no | 8.360 | 1634.5 |
| draw_pair_6 | pair, nfet, 27.505 x 12.72, nf 8, abba, ptap 1.245 | 2 | no | 8.815 | 8690.8 |
| draw_stage_16 | stage, fall, 1.83 x 14.005 and 5.14 x 6.88, nf 2, ring 1.93 | 1/1 | no | 3.978 | 1640.7 |
| draw_stage_4 | stage, rise, 1.83 x 0.955 and 29.85 x 8.215, nf 4, ring 1.51 | 1/2 | no | 8.765 | 2474.6 |

The arrays are listed below with their area from the same run. They hold no diffusion, and their least sizes are those of section 11.4.

| Cell | Dict | Area (um2) |
|------|------|------------|
| ext_caparray_min | caparray, 1.54 x 7.2, one unit, no shield | 597.1 |
| ext_caparray_bound | caparray, 3 x 7.4, grid 2 x 2, no shield | 1192.1 |
| ext_caparray_min_bottom | caparray, 3.135 x 7.4, one unit on its own bottom net, shield | 779.9 |
| ext_caparray_many | caparray, 3.135 x 7.4, grid 32 x 32 in eight groups, bottom net, shield | 64023.0 |
| ext_caparray_unit_max | caparray, 100 x 100, grid 2 x 2, shield | 172270.0 |

The arrays of groups that share rows (section 4.2) are listed below, each at the least length of its rows' bands, with their area from the sign-off run of signoff/lib.toml on commit 3253378. In that run drc, lvs, pex and lef passed on all 56 cells, these six and caparray_afe (section 4.4) among them, and the layout checks passed on each of the seven.

| Cell | Dict | Area (um2) |
|------|------|------------|
| ext_caparray_groups_min | caparray, 1.54 x 9.5, grid 2 x 2, counts 2 2, bottoms A B, no shield | 1442.4 |
| ext_caparray_groups_uneven | caparray, 3.135 x 12, grid 5 x 5, counts 1 4 8 12 (1 on the centre unit), bottoms A B C D, shield | 6030.5 |
| ext_caparray_groups_many | caparray, 3.135 x 14.3, grid 4 x 4, eight groups of 2, bottoms B1 to B8, shield | 7252.1 |
| ext_caparray_groups_bottoms | caparray, 3 x 12, grid 4 x 4, counts 2 4 4 4 (2 left over), bottoms A B A VSS, no shield | 4300.9 |
| ext_caparray_groups_spares | caparray, 3.135 x 9.7, grid 4 x 4, counts 6 6 (4 left over), bottom plate on VSS, shield | 3054.5 |
| ext_caparray_groups_island | caparray, 3.135 x 9.7, grid 2 x 4, counts 4 4, bottom B, shield | 2139.3 |

The pseudo-resistor's cells and the front end's element pair are listed below, as the rows above, with their area from the sign-off run of signoff/lib.toml on commit 6a5ccdd, run on two cores (`taskset -c 2,3`) beside other work on the machine.

| Cell | Dict | Fold | Stripes | Largest distance (um) | Area (um2) |
|------|------|------|---------|-----------------------|------------|
| ext_pseudores_min | pseudores, 0.42 x 0.5, count 2, dummies 1, rings 0.41 | 1 | no | 1.180 | 53.4 |
| ext_pseudores_count | pseudores, 0.42 x 0.5, count 132, dummies 1, rings 0.41 | 1 | no | 1.180 | 651.0 |
| ext_pseudores_wide | pseudores, 27.36 x 0.5, count 2, dummies 1, rings 0.41 | 1 | no | 14.910 | 286.6 |
| ext_pseudores_long | pseudores, 26.565 x 20, count 4, dummies 4, rings 2 | 1 | no | 14.910 | 9636.3 |
| pseudores_afe | pseudores, 1 x 10, count 2, dummies 1, rings 0.41 | 1 | no | 1.730 | 314.9 |

In the sign-off run of signoff/lib.toml in run ci25 (section 10), drc (Magic's full rules and the kit's KLayout deck), lvs, pex and lef passed on all 49 cells, and the layout checks of `make test` (centroid, dummies, rings and shield) passed on every one. The eleven fixtures broke LU.2, LU.2.1, LU.3 or met1.3b with the library of commit a8440b3, as the first lines of their dicts record. In the sign-off run of signoff/lib.toml on commit 6a5ccdd, the same four checks passed on all 54 cells, the five pseudo-resistor cells among them. Its drc took 486 s and its lvs and pex 408 s. The run on commit f0dfb8a, with the pseudo-resistor's dummies tied to A and B, passed as well on all 54 cells, and its rebuilt check held the committed element table equal to the built one. Note that the largest distance is taken to the contacts above and below a row, and the ring's ends, which bring the short rows closer still, are left out.
