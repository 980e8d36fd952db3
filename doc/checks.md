# wimlayoutkit layout checks: centroid, dummies, rings, shield, wells, LEF obstructions and abstract view

## 1 Description

The layout checks cover the properties of a primitive that sign-off's drc, lvs and pex cannot see: where the fingers of matched devices and the units of capacitor groups lie, how each finger row ends, whether each guard ring is closed, contacted and on the net it was meant for, and whether the metal5 shield covers a capacitor array and its top-plate wires. A further check reads the filter's LEF and holds its obstructions over the whole cell (section 3.7), and another holds the filter's Magic abstract view to that LEF and to its layout (section 3.8). They are written in Python with KLayout's `klayout.db` module (checks/), and the layout checks read three inputs for each cell:

- the GDS that Magic writes from the built .mag,
- Magic's extraction of that GDS read back into Magic, for the device list with each finger's location, gate, diffusion and bulk nets,
- the cell's parameter file in params/, for the primitive and the intended ring type and nets,
- for a block (the filter and the preamp), its SPICE view and those of its parts in build/spice, and the parts' parameter files in params/, for the parts and the block nets on their pins (section 3.9).

The extraction reads the GDS back, as sign-off does, because Magic forms the isolated p-well inside a deep n-well only on GDS input. An extraction of the .mag itself lists no device inside a dnw ring.

## 2 Running

`make checks` writes build/check/CELL.gds and build/check/CELL.ext for every cell of params/ (scripts/export.tcl) and prints one line per cell and check, then a count. `make test` runs it on every built cell, bare ring cells included, after the tests, and then the LEF check on build/lef/gmc_lpf4.lef and build/lef/ecg_preamp.lef (`python -m checks.lefobs FILE.lef`) and the abstract check on build/abstract/gmc_lpf4.mag and build/abstract/ecg_preamp.mag (`python -m checks.abstract FILE.mag --lef build/lef --layout build/mag`). `CHECK_CELLS` names some cells only. `make test` also runs the layout checks on the library's fixture and extreme cells and on the front end's parts, with their parameter files read from tests/fixtures/legal-size-draws, tests/cases/extremes and params/afe (`python -m checks.run build/lib/check FOLDER CELL ...`), whose three counts it adds to the summary. The filter and the preamp are checked both by their parts, as cells of their own, and as flattened blocks (section 3.9). The filter is also judged by the well check of its ac bench. The lines have the form below (from `make test` on this commit).

    centroid  pair_n_ptap_b        pass  worst offset 0.00 nm (GA:DA/S) of 2 groups, limit below 5 nm; common point (18730.0, 6935.0) nm
    dummies   pair_n_ptap_b        pass  2 rows of 16 fingers, every row end a tied dummy
    rings     pair_n_ptap_b        pass  p-tap loop on VSS; closed, contacted on four sides, holding 16 fingers
    centroid  ring_ptap            n/a   not a check of a guardring

The checks that apply to each primitive are listed below. A check that does not apply prints `n/a` with its reason. An unknown primitive fails every check.

| Primitive   | centroid     | dummies | rings           | shield |
|-------------|--------------|---------|-----------------|--------|
| `pair`      | yes          | yes     | yes             | n/a    |
| `mirror`    | yes          | yes     | yes             | n/a    |
| `caparray`  | yes          | yes, the ring | n/a       | yes (n/a with shield off) |
| `stage`     | n/a          | yes     | yes             | n/a    |
| `pseudores` | n/a          | yes     | yes             | n/a    |
| `guardring` | n/a          | n/a     | yes             | n/a    |
| `filter`    | yes, by part | yes     | yes, every ring | yes    |
| `preamp`    | yes, by part | yes     | yes, every ring | yes    |

## 3 Checks

### 3.1 Fingers

A finger is a rectangle of diffusion under poly in the GDS, and a MIM unit a rectangle of capm. Each extracted device of the two 5 V models must fall on exactly one finger, and each extracted sky130_fd_pr__cap_mim_m3_1 on exactly one unit, and each must carry exactly one device, or every check of the cell fails. A unit whose two plates are on one net is a dummy. A device is the set of fingers with the same model, gate net and diffusion nets (for example GA with DA and S). A finger whose gate net equals its bulk net is a dummy, and so is a finger whose gate and diffusions are all on one net (the pseudo-resistor's dummies, which lie on A or B but for their bulk). Nets are read by name, so two fingers on separate nodes with one label count as one device, and lvs is left to find the open.

### 3.2 Centroid

Each active device's centroid (the mean of its finger centres) must lie less than one grid step (5 nm) from the common point, which is the mean of every active finger's centre. In a pair the groups are its devices. In a mirror they are its branches: fingers joined in series through any diffusion net but the bulk, so that the mirror and cascode fingers of every unit of a branch form one group, named by its output net. In a capacitor array they are the units of each pair of top-plate and bottom-plate nets, named by the top plate where no other group shares it and else by both plates (INP/ELP), so that groups whose top plates a block joins are still judged apart. The common point is the centre of every unit, dummies included, so that an array of one group is judged as well. The figure is the worst offset in nm with the group that has it. An offset of a whole grid step fails, because a common-centroid layout drawn on the 5 nm grid lands on the common point exactly. Fewer than two active devices is a failure in a pair or a mirror.

### 3.3 Dummies

A row is one diffusion polygon of the GDS with its fingers, ordered along the direction in which their centres spread most. The first and the last finger of every row must be dummies. A cell with no row fails.

A capacitor array is judged by its dummy ring instead. Its units are sorted into rows and columns by their centres, a new column starting where two centres lie half the least unit side or more apart, so that a unit moved by a few grid steps keeps its place. The units must fill a grid of at least three rows and three columns, and every unit of the outer rows and columns must be a dummy with both plates on the cell's net. A missing unit, a grid of fewer rows or columns, a ring unit on another net or with a floating plate, and a parameter file without net fail. Dummies inside the ring, such as the units left over at the corners of a grid, are allowed. The pass line gives the ring and the active units (for example `ring of 20 dummy units on VSS around 4 by 4 units, 16 of them active`).

### 3.4 Rings

The ring parameters (ring, net and, for dnw, nwell_net) give the rings a cell must hold; a stage holds a dnw ring and an n-tap ring, all on S, and a pseudo-resistor an n-tap ring on WELL and a p-tap ring on VSS, which holds no finger. A dnw ring claims first the p-tap loop that lies inside an n-tap loop and that n-tap loop, then a p-tap ring claims a p-tap loop outside every n-tap loop and an n-tap ring the n-tap loop that is left; a tap that no ring claims fails the check. Each tap loop is tap under the p or n implant of its type and must be one polygon with exactly one hole, with a contact on each of its four sides, joined to metal1, and labelled with the intended net and no other. Every finger must lie in the hole of a ring of its type (an nfet in a p-tap ring, a pfet in an n-tap ring) and have its bulk on that ring's net. The wells are checked by type as listed below.

| Type | Also required                                                                                  |
|------|------------------------------------------------------------------------------------------------|
| ptap | nothing more                                                                                   |
| ntap | the n-well covers the loop and its hole                                                        |
| dnw  | an n-tap loop on nwell_net around the inner p-tap loop, an n-well ring under it, the deep n-well under the p-tap loop and its hole with its edge under the n-well ring, no n-well inside the p-well, and nwell_net equal to net or to VDDA |

The last rule is design review finding L4. A deep n-well on its p-well's net has no bias across the junction, and one on VDDA lies above every other node. Any other net, such as a stage's X, can forward-bias the p-well junction and fails. The bare ring_dnw cell therefore carries its p-well on PW and its deep n-well on VDDA.

A pair or a mirror of two rows whose fingers are too wide for the ring alone to reach holds a tap stripe between the rows ("wimlayoutkit primitives", section 11.2). The stripe is a band of the ring's tap type across the hole, contacted along its middle and joined to the ring's li loop at both ends, without metal1. A tap that lies within the bounding box of another tap of its kind is not taken as a loop. Once its loop is judged, a ring claims as its stripes every unclaimed tap of its type that lies wholly in the hole of the loop (for a dnw ring, the hole of the inner p-tap loop). Each stripe must hold a contact and lie on the net of the ring's loop, as the connectivity that judges the loop reads it. A stripe that carries a label of the ring's net but is not joined to the loop therefore fails, and so does a stripe of the other tap type, which no ring claims. The pass line gives the number of stripes of each ring that holds any (for example `n-tap loop on VDDA with 1 tap stripe`).

### 3.5 Shield

The metal5 of the GDS must cover the bounding box of every capm shape of the cell, and the metal5 over it must be on the cell's net and no other. Metal5 must also cover every metal3 and metal4 shape of a top-plate net (a net labelled T1, T2 and so on) that lies within the y-span of that box, which takes in the tracks and the bands beside the units. The pins and the track ends below the box are not judged. The connectivity of the GDS joins a via3 over capm to the top plate and any other via3 to metal3, so that a MIM's contacts do not short its plates. A cell drawn with `shield off` prints n/a. A cell with no capm fails, and so does one with no top-plate net, or, where the parameter file gives the number of groups, one that lacks the net of a group. The pass line names the capm box and the top-plate nets that it covers (for example `metal5 on VSS covers the capm box of 38.00 by 58.00 um and the top-plate wires of T1, T2 along it`).

### 3.6 Wells

The well check reads, from the GDS, the net of the tap that lies on each well: an n-tap loop over a deep n-well gives the deep n-well's net, any other n-tap loop an n-well's net, and a p-tap loop inside a deep n-well the isolated p-well's net. Each well's voltage comes from an operating point that prints the cell's ports as PREFIX_PORT = value. The junctions judged are p-well to deep n-well, deep n-well to substrate and n-well to substrate, with the substrate at 0 V (VSS taps it outside the cells); the figure is the largest forward bias, and a junction whose two sides share a net reads 0 V. A well whose tap carries no label, or no voltage for a well net, fails. The check runs as part of the stage bench's post script in sign-off (row stage_wells, at most 0 V at sf, ss and ff at 0 and 70 °C), because the operating point is the extracted stage bench's. On the filter it runs in the ac bench's post script (row filter_wells, at sf and ff at 0 and 70 °C): each stage instance's S (s1 to s4) and the PMOS mirror's VDDA, probed in the extracted filter, are judged against the wells of the exported stage and mirror cells, which holds because the filter's top cell draws no well of its own. On the preamp it runs in the post script of the preamp's wells bench (row preamp_wells, at sf and ff at 0 and 70 °C) against the exported preamp itself, whose two n-tap rings put the input pair's n-well on tail and the mirror's on VDDA. Net names are compared without regard to case, as SPICE compares them, because the operating point prints the probed tail as pre_tail and the check reads its ports in capitals.

### 3.7 LEF obstructions

The LEF check (checks/lefobs.py) reads one LEF abstract written by Magic and nothing else. The filter gmc_lpf4 is abstracted with `lef write -hide` after its OBS_BBOX property is set to the whole cell, so that a router can reach the block only at its pins. The check is run as `python -m checks.lefobs FILE.lef ... --count COUNTFILE`. It prints one line per file and a count, writes the passed and failed counts to COUNTFILE when one is named, and exits with 1 when any file fails. The lines have the form below (from the test cases obs_pass and obs_hole).

    lefobs    lef_pass             pass  li1 met1 met2 met3 met4 met5 cover 20.00 by 20.00 um but 6 pins
    lefobs    lef_hole             FAIL  met2 leaves 1.0000 um2 uncovered beyond pin access, within (14.000, 2.000; 15.000, 3.000) um

The cell rectangle runs from (−x, −y) to (−x + width, −y + height) for `ORIGIN x y` and `SIZE width BY height`, because Magic writes the ORIGIN as the negated lower-left corner and leaves the rectangles in the cell's own coordinates. For each routing layer, the part of the cell rectangle covered neither by the layer's OBS rectangles nor by its PIN rectangles must lie wholly within the access distance of a PIN rectangle on the same layer. A point lies within that distance when it lies inside the pin rectangle grown by the distance on each side, with square corners, because Magic cuts a rectangle around each pin. The geometry is computed as klayout.db regions in integer nm. A routing layer without any OBS rectangle fails, even where its pins cover the cell. Other layers of the abstract, such as nwell, are not judged.

The access distance is twice the minimum spacing of the layer. The distances are listed below with the cut that Magic 8.3.629 made around a pin in a probe cell of one pin per layer, written with `lef write -hide` and OBS_BBOX on the whole cell.

| Layer | Minimum spacing | Access distance | Cut made by Magic |
|-------|-----------------|-----------------|-------------------|
| li1   | 0.17 um         | 0.34 um         | 0.17 um           |
| met1  | 0.14 um         | 0.28 um         | 0.28 um           |
| met2  | 0.14 um         | 0.28 um         | 0.28 um           |
| met3  | 0.3 um          | 0.6 um          | 0.4 um            |
| met4  | 0.3 um          | 0.6 um          | 0.4 um            |
| met5  | 1.6 um          | 3.2 um          | 1.6 um            |

A failing line names every failing layer in stack order, each with the area left uncovered beyond pin access and the bounding box of that area in um. The check fails with `cannot run` on a missing or empty file, a file without a MACRO or with more than one, a MACRO without SIZE, a file that ends inside a statement, a LAYER or RECT statement that does not parse, and any statement other than LAYER, RECT and END inside OBS or PORT. POLYGON is refused in this way, since Magic writes rectangles only. A missing ORIGIN reads as 0 0, which is the LEF default.

### 3.8 Abstract view

The filter's abstract view is the cell that Magic makes of its LEF with `lef read`. It contains the pins as labelled metal on their own layers, the obstructions on Magic's obstruction layers (obsli1 and obsm1 to obsm5) and the nwell, the property LEFview TRUE, and the property FIXED_BBOX, which gives its size. scripts/abstract.tcl reads build/lef/gmc_lpf4.lef and writes build/abstract/gmc_lpf4.mag, `make views` copies it to views/abstract, and [[rebuilt]] holds the two equal.

Magic writes the time of the save into the timestamp line of a cell. The script instead fixes the stamp with `lef datestamp` before the LEF is read, to the CRC-32 of the LEF text with its top bit cleared, because Magic keeps the stamp as a signed 32-bit integer. Two builds of one LEF then write equal files, and the stamp still changes with the LEF, so that a parent cell that places the abstract sees a changed child as Magic intends. The script fails when the saved cell does not carry that stamp.

The abstract check (checks/abstract.py) reads three files: the abstract, the LEF that it was read from, and the cell's layout. It is run as `python -m checks.abstract FILE.mag ... --lef LEFDIR --layout MAGDIR --count COUNTFILE`, which takes LEFDIR/CELL.lef and MAGDIR/CELL.mag for each abstract CELL.mag. It prints one line per abstract and a count, writes the passed and failed counts to COUNTFILE when one is named, and exits with 1 when any abstract fails. The lines have the form below (from `make test` on this commit and from the test case abs_size).

    abstract  gmc_lpf4             pass  247.520 by 280.060 um, pins VDDA VSS IN OUT IBIAS as in the LEF and on the layout's port labels
    abstract  abs_size             FAIL  cell rectangle (0.000, 0.000; 20.005, 16.000) um against the LEF's (0.000, 0.000; 20.000, 16.000) um

The properties that the check holds are listed below. A pin of a Magic cell is a label with a port line, and its shape is the label rectangle. Magic's layers locali and metal1 to metal5 are compared as li1 and met1 to met5. Coordinates are converted to nm from the cell's magscale (one lambda of sky130A is 10 nm, so magscale 1 2 gives 5 nm) and compared as integers, so a difference of one grid step fails.

| Property        | Held to                                                                                         | Failing text |
|-----------------|-------------------------------------------------------------------------------------------------|--------------|
| View            | the property LEFview is TRUE                                                                    | not a LEF view |
| Size            | FIXED_BBOX equals the LEF's cell rectangle (section 3.7), and every shape and label lies inside it | cell rectangle ... against the LEF's ..., the shapes reach ..., no FIXED_BBOX |
| Pins and LEF    | for each pin name, the set of layers and rectangles of the abstract equals that of the PORT RECT statements of the LEF | pin ... is missing, pin ... is not in the LEF, pin ... has ... where the LEF has ... |
| Pin paint       | each pin label is covered by paint of its layer                                                  | pin ... lies off ... paint |
| Pins and layout | the abstract's pin names are the names of the port labels in the layout's top cell, each layout port label is on a layer of that pin and lies within the pin's rectangles on that layer | pin ... is not a port of the layout, layout port ... is not in the abstract, pin ... is on ... where the layout labels it on ..., layout label ... lies outside the abstract's pin |

The layout's port labels are smaller than the pins, because Magic's `lef write` makes a pin of the whole metal shape under its label (the filter's IN label is 1.0 um long on a pin of 41.62 um). The check therefore holds a label within its pin and not equal to it. Every failing property is named, in the order of the table, and no worst value is picked.

Note that Magic 8.3.629 reads a LEF with a nonzero ORIGIN differently from this rule. In a probe LEF with ORIGIN 1.000 0.500, `lef read` moved every rectangle by (−1.000, −0.500) um and set FIXED_BBOX to (0, 0) and the SIZE, so an abstract of such a LEF fails here with its cell rectangle and pins moved. The filter's LEF has ORIGIN 0.000 0.000.

The check fails with `cannot run` on a missing or empty abstract or layout, a file whose first line is not `magic`, a file without `<< end >>`, a tech other than sky130A, a magscale that gives no whole nm, a rect, label, port, use, transform or box line that does not parse, a port line before any label, an unknown line, an unparsed FIXED_BBOX, and a layout without port labels. The LEF is read as in section 3.7 and fails in the same ways.

### 3.9 Blocks

The filter (primitive `filter`) and the preamp (primitive `preamp`) are each checked as one flat cell. scripts/export.tcl flattens a cell that holds subcells with Magic's `flatten -dotoplabels` before it writes the GDS, so that the GDS and the extraction hold the parts' shapes and devices under the block's name with the block's own labels only (its ports and its inner nets, such as x1, x2, x3, feed and s1 to s4 in the filter and tail, n1 and dm in the preamp). The parts' labels are dropped because they would name the block's nets after the parts' pins.

The parts are read from the block's SPICE view. Each instance names a part cell, whose SPICE view gives its pins and the W and L of each device, and whose parameter file, beside the block's, gives its primitive, ring and nets. Each part asks for the rings that section 3.4 gives for its parameters. A stage therefore asks for a dnw ring that holds its nfet fingers and an n-tap ring that holds its pfet fingers, both on S. The block net of a ring is the net on the part's pin of that name (the input pair's S is on tail, and the S of the filter's stage XS1 is on s1). `python -m checks.run` takes the folder of the SPICE views with `--spice`, which `make checks` sets to build/spice. A missing or unreadable schematic or part file, a part file of another cell, an instance whose nets do not match its part's pins, and a device model other than the two 5 V MOS models and the MIM capacitor fail every check with `cannot run`. A part whose parameters give no ring type or a dnw ring without nwell_net, or whose fingers include a type that none of its rings holds, fails the rings and centroid checks with `cannot run`.

The taps are sorted into rings as follows, from boxes and sizes only, so that an open ring or a ring on a wrong net is still found and then judged:

1. The outer loop is the one tap whose bounding box holds every other tap and every finger, and it must be p-tap.
2. Each finger belongs to the smallest of the other tap boxes that holds it. A finger in none fails.
3. The dnw rings of all parts are sorted first, then the p-tap rings and then the n-tap rings. Each ring takes the unclaimed tap of its type whose fingers match the part's devices of that type one for one, by model and by the two sides of the gate rectangle against W and L. A dnw ring takes a p-tap inside the box of an n-tap, and with it the smallest unclaimed n-tap around that p-tap that holds no finger. A p-tap ring takes a p-tap outside every n-tap box. A ring that finds no such tap fails.
4. Of alike parts (the filter's two rise stages, and its two fall stages), each ring takes the loop that carries its own block net, or else one that carries no net of another ring of its type, so that a stage on a wrong net is judged as itself.
5. Each tap left over that lies within the box of a part's loop of its own type is a tap stripe of the smallest such loop. A tap that is still left over fails.
6. The MIM units of the layout must match the units of the block's arrays in number and size.

The checks on a block are listed below.

| Check    | On a block |
|----------|------------|
| rings    | The outer loop is a p-tap ring on VSS as in section 3.4, not on n-well, with every part's ring and every finger in its hole. Each ring of a part is judged as in section 3.4 on the block nets of the part's ring nets: its loops, the n-well of an n-tap ring or the wells of a dnw ring, its tap stripes, and the part's fingers in its hole with their bulks on its net. A dnw ring whose p-well and deep n-well share a net is named `dnw ring on` that net. |
| centroid | Each part is judged alone. The fingers of its rings are grouped as its primitive groups them (section 3.2), so that the filter's mirrors are judged by branch, and the units of the block's one array are judged against the centre of all its units. A part whose devices become one device in the block (M6, two halves in parallel) is named as one device and not judged. The stages are named and not judged either, because they hold no common-centroid device. The figure is the worst offset of any part, named with that part. |
| dummies  | As in section 3.3, over every row of the flat block. |
| shield   | As in section 3.5, with the arrays' shield and net parameters, and the top-plate wires of the block nets on the arrays' pins T1, T2 and so on (x1, x2, x3 and OUT in the filter, n1 in the preamp). |

The lines of the filter are given below, as `make checks CHECK_CELLS=gmc_lpf4` printed them on this commit.

    centroid  gmc_lpf4             pass  worst offset 0.00 nm (XA OUT) of 3 parts, limit below 5 nm; XN 0.00, XP 0.00, XA 0.00 nm; XS1, XS2, XS3, XS4 stages, not judged
    dummies   gmc_lpf4             pass  12 rows of 112 fingers, every row end a tied dummy
    rings     gmc_lpf4             pass  outer p-tap loop on VSS; XN p-tap loop on VSS, XP n-tap loop on VDDA, XS1 dnw ring on s1 and n-tap loop on s1, XS2 dnw ring on s2 and n-tap loop on s2, XS3 dnw ring on s3 and n-tap loop on s3, XS4 dnw ring on s4 and n-tap loop on s4; closed, contacted on four sides, holding 112 fingers
    shield    gmc_lpf4             pass  metal5 on VSS covers the capm box of 226.20 by 226.20 um and the top-plate wires of x1, x2, x3, OUT along it

The lines of the preamp are given below, as `make test` printed them in run ci24 (the primitives datasheet, section 10). `make checks` printed the same lines on this commit.

    centroid  ecg_preamp           pass  worst offset 0.00 nm (XC n1) of 4 parts, limit below 5 nm; XM 0.00, XI 0.00, XL 0.00, XC 0.00 nm; XS one device
    dummies   ecg_preamp           pass  5 rows of 78 fingers, every row end a tied dummy
    rings     ecg_preamp           pass  outer p-tap loop on VSS; XM n-tap loop on VDDA, XI n-tap loop on tail, XL p-tap loop on VSS, XS p-tap loop on VSS; closed, contacted on four sides, holding 78 fingers
    shield    ecg_preamp           pass  metal5 on VSS covers the capm box of 132.70 by 132.70 um and the top-plate wires of n1 along it

## 4 Tests

The test cases are drawn by tests/cases/cases.tcl with the library's own drawing code and one change each, exported like the built cells into build/cases, and judged by pytest (tests/checks). The drawn cases are listed below with their results in a pytest run of tests/checks on this commit.

| Case                  | Change from the library's drawing                              | Expected and read            |
|-----------------------|----------------------------------------------------------------|------------------------------|
| centroid_pass         | none (nfet pair, abba, nf 2)                                   | centroid pass, 0.00 nm       |
| centroid_a_10nm       | first A finger moved 10 nm                                     | pass, 2.50 nm                |
| centroid_a_20nm       | first A finger moved 20 nm (one grid step off)                 | fail, 5.00 nm                |
| centroid_three_pass   | three devices A, B, C of 2, 4 and 4 fingers, centred           | pass, 0.00 nm                |
| centroid_b_worst      | one B finger moved 20 nm                                       | pass, 3.00 nm at B           |
| centroid_c_worst      | one C finger moved 20 nm                                       | pass, 3.00 nm at C           |
| mirror_pass           | none (mirror 4 4 2, one row IN OUT1 OUT2 OUT1 IN)              | every check passes, 0.00 nm  |
| mirror_out1_worst     | one OUT1 finger moved 20 nm                                    | pass, 1.50 nm at OUT1        |
| mirror_out2_worst     | one OUT2 finger moved 20 nm                                    | pass, 4.00 nm at OUT2        |
| mirror_out2_25nm      | one OUT2 finger moved 25 nm (one grid step off)                | fail, 5.00 nm                |
| dummies_pass          | none (labelled row A B B A)                                    | dummies pass                 |
| dummies_active_end    | right dummy untied, its gate on GA                             | dummies fail                 |
| dummies_floating_end  | right dummy untied, its gate floating                          | dummies fail                 |
| centroid_lone_pass    | none (one group of 2 x 2 8 um units, bottom plate on B)        | centroid and shield pass, 0.00 nm |
| centroid_lone_40nm    | lower-left dummy moved 40 nm                                   | pass, 2.50 nm                |
| centroid_lone_80nm    | lower-left dummy moved 80 nm (one grid step off)               | fail, 5.00 nm                |
| groups_pass           | none (4 x 4 units of 8 by 14.3 um, counts 6 2 6 2, bottoms A B C D) | centroid, dummies and shield pass, 0.00 nm |
| groups_dummy_175nm    | lower-left dummy moved 175 nm (the common point 175/36 nm)     | pass, 4.86 nm                |
| groups_dummy_180nm    | lower-left dummy moved 180 nm                                  | fail, 5.00 nm                |
| groups_cf_10nm        | lower unit of T2 (two units) moved 10 nm                       | pass, 4.72 nm at T2          |
| groups_cf_15nm        | lower unit of T2 moved 15 nm                                   | fail, 7.08 nm at T2          |
| groups_untied_ring    | contacts of the second ring unit of the bottom row left out    | dummies fail, one ring unit with a floating top plate |
| groups_ring_gap       | the same ring unit left out                                    | dummies fail, cannot run (35 units) |
| shield_pass           | array 4 4 of 8 um units, shield exactly on the capm box and on the top-plate wires beside it | shield and centroid pass |
| shield_drawn          | none (the same array with its own shield)                       | shield passes, T1 and T2 covered |
| shield_short_left, _right, _bottom, _top | shield one grid step short on one side of the capm box | shield fails, 0.19 or 0.29 um2 uncovered |
| shield_track_out      | outer track one grid step out of the shield                     | shield fails, 0.225 um2 of top-plate wires uncovered |
| shield_unlabelled     | array as drawn without its labels T1 and T2                     | shield fails, cannot run     |
| shield_pass with groups 3 | the parameter file only                                     | shield fails, cannot run (no T3) |
| shield_hole           | shield in four pieces around the first active unit              | shield fails, 64 um2 uncovered |
| shield_other_net      | shield labelled SHLD, intended VSS                               | shield fails                 |
| wells_fall_pass       | fall stage as drawn, S at 1.7373 V, X at 0.9001 V             | wells 0 V                    |
| wells_fall_dnw_on_x   | fall stage with its deep n-well and n-well ring on X           | wells fail, +0.837 V         |
| wells_fall_pass with S at −0.01 V | the operating point only                          | wells fail, +0.01 V          |
| wells_fall_no_net     | fall stage without the bar that joins its islands, so the PMOS well carries no label | wells fail |
| rings_ptap_pass       | none                                                           | rings pass                   |
| rings_ptap_gap        | slit of one grid step through tap and contacts of one side     | rings fail, not closed       |
| rings_wrong_net       | ring labelled VDDA, intended VSS                               | rings fail                   |
| rings_left_open       | no contacts on the left side                                   | rings fail                   |
| rings_ntap_pass       | none                                                           | rings pass                   |
| rings_dnw_pass        | none, both nets S                                              | rings pass                   |
| rings_dnw_rail        | none, deep n-well on VDDA                                      | rings pass                   |
| rings_dnw_on_x        | deep n-well on X, p-well on S                                  | rings fail (L4)              |
| stripe_pass           | none (pfet pair, w 19, two rows abba_baab, n-tap ring on VDDA) | rings pass, 1 tap stripe   |
| stripe_dnw            | none (nfet pair, w 14.605, in a dnw ring 1.875 um wide, p-well on S, deep n-well on VDDA) | rings pass, 1 tap stripe |
| stripe_mirror         | none (pfet mirror 4 12, w 19.085, n-tap ring 1.77 um wide)      | rings pass, 1 tap stripe     |
| stripe_one_contact    | stripe of stripe_pass with its contact cut to one square        | rings pass                   |
| stripe_one_end        | stripe's li cut back to its tap at the left end                 | rings pass                   |
| stripe_bare           | stripe without its contact                                      | rings fail, no contact       |
| stripe_other_net      | stripe's li cut back to its tap at both ends, labelled VSS      | rings fail, on VSS, intended VDDA |
| stripe_apart          | the same, labelled VDDA                                         | rings fail, labelled VDDA but not joined to the ring |
| stripe_p_tap          | stripe drawn as p-tap                                           | rings fail, the p-tap belongs to no ring |
| pseudores_pass        | none (chain of four 1 um by 2 um elements, one dummy on A and one on B, rings 0.41 um wide) | rings and dummies pass |
| pseudores_rings_swapped | labels WELL and VSS exchanged                                 | rings fail, p-tap ring on WELL, intended VSS |
| pseudores_outer_open  | slit of one grid step through tap and contacts of the p-tap ring's bottom side | rings fail, not closed |

The block cases are drawn from a fixed copy of the preamp's parameters. preamp_drawn is written by the library's own writer with its parts as subcells and flattened by the export, and the others are painted flat by the case writer from the same drawings without the parts' labels, each with one change. They are listed below with their results in a pytest run of tests/checks on this commit.

| Case                  | Change from the library's drawing                                          | Expected and read                        |
|-----------------------|----------------------------------------------------------------------------|------------------------------------------|
| preamp_drawn          | none (parts as subcells)                                                   | every check passes                       |
| preamp_pass           | none (painted flat)                                                        | every check passes, as preamp_drawn      |
| preamp_outer_open     | slit of one grid step through tap and contacts of the outer ring's bottom side | rings fail, outer ring not closed    |
| preamp_pair_open      | the same slit in the input pair's n-tap ring                               | rings fail, ring of XI not closed        |
| preamp_pair_on_vss    | input pair's ring without the tail's riser, tied to the outer ring by a metal1 bar | rings fail, on VSS, intended tail |
| preamp_capm_bare      | metal5 removed over a strip one grid step wide inside the right edge of the capm box | shield fails, 0.6635 um2 uncovered |
| preamp_capm_edge      | the same strip just outside that edge                                      | shield passes                            |
| preamp_centroid_load  | one load A finger moved 10 nm, one input pair finger 20 nm                 | pass, 2.50 nm at XL, XI 0.83 nm          |
| preamp_centroid_pair  | one load A finger moved 5 nm, one input pair finger 40 nm                  | pass, 1.67 nm at XI, XL 1.25 nm          |
| preamp_centroid_20nm  | one load A finger moved 20 nm (one grid step off)                          | fail, 5.00 nm at XL                      |

In the load (dummy, A, B, B, A, dummy) one A finger moved by dx puts each device dx/4 from the common point. The input pair has 12 fingers of each device, so one finger moved by dx puts each dx/24 away. The two centroid cases therefore name the worst part in both orders. The strip of preamp_capm_bare is 5 nm by 132.70 um, which gives 0.6635 um2, as read.

The filter cases are drawn in the same way from a fixed copy of the filter's parameters, filter_drawn with its parts as subcells and the others flat. filter_stripes and filter_stripe_bare are drawn with mirror_w 19.085, at which both mirrors fold into two rows with a tap stripe, and their mirrors are written as mirror_n_wide and mirror_p_wide. They are listed below with their results in a pytest run of tests/checks on this commit.

| Case                  | Change from the library's drawing                                          | Expected and read                        |
|-----------------------|----------------------------------------------------------------------------|------------------------------------------|
| filter_drawn          | none (parts as subcells)                                                   | every check passes                       |
| filter_pass           | none (painted flat)                                                        | every check passes, as filter_drawn      |
| filter_stripes        | mirrors of 19.085 um fingers                                               | every check passes, XN and XP with 1 tap stripe each |
| filter_xs2_on_vss     | XS2's dnw ring tied to its VSS rail by a metal1 bar and a via stack, its name s2 dropped | rings fail, on VSS, intended s2 |
| filter_xs4_on_vss     | the same on XS4                                                            | rings fail, on VSS, intended s4          |
| filter_finger_out     | XS3's PMOS n-tap loop moved down off its row, into the channel             | rings fail, a pfet finger in no part's ring; centroid cannot run |
| filter_ring_missing   | XS4's dnw ring without its n-tap loop                                      | rings fail, no p-tap loop inside an n-tap loop holds the 4 nfet fingers of XS4; centroid cannot run |
| filter_stripe_bare    | filter_stripes without the contact of XP's stripe                          | rings fail, no contact                   |

XS2 and XS4 are alike fall stages, so the two cases on VSS put the stage on a wrong net before and after its alike in the schematic.

The centroid figure is compared with a hand calculation in the first three cases. Moving one A finger of dummy, A, B, B, A, dummy by dx moves A's centroid by dx/2 and the common point by dx/4, so each device lies dx/4 away: 2.5 nm for 10 nm and 5.0 nm for 20 nm, as read. In the three-device rows, moving one finger of a 4-finger device by dx moves it dx/4 and the common point dx/10, so it lies 3dx/20 (3.0 nm) away and the others dx/10 (2.0 nm). The B and C cases put the worst device in both orders. In the mirror cases IN and OUT1 have 8 fingers and OUT2 has 4 of the 20, so one finger moved by dx puts OUT1 dx (1/8 − 1/20) and OUT2 dx (1/4 − 1/20) from the common point, the other branches dx/20: 1.5 nm and 4.0 nm for 20 nm, and 5.0 nm for 25 nm, as read. In the one-group cases a dummy moved by dx moves the centre of the sixteen units by dx/16, and the group lies that far from it: 2.5 nm for 40 nm and 5.0 nm for 80 nm, as read. A test of the offset function alone does the same with unequal offsets, from the finger centroid and from a given centre. In shield_track_out the uncovered part is a 5 nm strip down the outer edge of the T1 track and of its upper band, from the foot of the capm box to the band's top edge 45 um above it, which gives 0.225 um2, as read.

The dummy rule is also tested on single devices. A finger with its gate and both diffusions on A, or with its only diffusion net on A, is a dummy whatever its bulk. A finger with its gate on A and one diffusion on WELL, in either order, is not, nor is an element with its gate on its drain g1 and its source on A, nor a finger whose diffusions share a net other than its gate's.

Every check must fail with `cannot run`, for the pair case centroid_pass, the array case shield_pass and the stripe case stripe_pass alike, on a missing, empty or garbled GDS, a missing, empty or garbled extraction, an extraction line of unknown kind, an extraction without devices, and a missing, empty or garbled parameter file. The well check must fail as well on an operating point without S and on one that prints S as a word (tests/cases/wells). Its post script on the preamp must read −1.9802 V with the tail at 1.9802 V, +0.01 V with the tail at −0.01 V, and fail on an operating point without the tail. The block case preamp_pass must fail every check with `cannot run` on each of the faults of section 3.9 in its inputs, and on a missing schematic folder. The block case filter_pass must do the same on a missing or garbled parameter file of a stage, a missing SPICE view of a stage, and a stage instance without its S net. A part with a dnw ring but no nwell_net, and a stage whose parameter file names it a pair, fail the rings and centroid checks with `cannot run`, and a part schematic whose W differs from the drawing by 0.5 um finds no ring. The rings that a part asks for are also tested alone, for a stage and for refused parameters. The garbled inputs are tests/cases/garbled_gds.txt (text in place of a GDS stream) and tests/cases/garbled_ext.txt (a device line cut short).

The LEF check is tested on small abstracts in tests/cases/lef, each with one pin per routing layer at the lower-left corner of a 20 um square cell (tests/checks/test_lefobs.py). The cases are listed below with their results in a pytest run of that file on this commit.

| Case                              | Content                                                              | Expected and read                        |
|-----------------------------------|----------------------------------------------------------------------|------------------------------------------|
| obs_pass                          | every obstruction cut back from its pin by exactly the access distance | pass, 6 pins                           |
| obs_within                        | met3 cut 0.4 um from its pin, with a hole in the OBS reaching 0.6 um | pass                                     |
| obs_past                          | the same hole reaching 0.605 um, one grid step past                  | fail, met3, 0.0025 um2 within (1.600, 0.000; 1.605, 0.500) um |
| obs_hole                          | a 1 um square hole in the met2 OBS, away from any pin                | fail, met2, 1.0000 um2 within (14.000, 2.000; 15.000, 3.000) um |
| obs_no_met4                       | no met4 OBS                                                          | fail, met4 has no OBS                    |
| obs_hole without its met4 OBS     | two failing layers                                                   | fail, met2 named before met4             |
| obs_pass with ORIGIN 1.000 0.000  | cell rectangle moved 1 um to the left of the shapes                  | fail, li1 first, within (−1.000, 0.000; 0.000, 20.000) um |
| garbled                           | an OBS RECT of three numbers                                         | cannot run                               |

The LEF check must also fail with `cannot run` on a missing file, an empty file, a file without a MACRO, a file with two MACROs, a MACRO without SIZE, a file cut short before the end of its OBS, a POLYGON in OBS and a CLASS statement in a PORT. Each of these is made from obs_pass in the test. The check picks no worst value, because every failing layer is named.

The abstract check is tested on a cell abs of 20 by 16 um with the five ports of the filter (VDDA on met3, VSS in two pads on met1, IN on met4, OUT on met2 and IBIAS on li1), in tests/cases/abstract (tests/checks/test_abstract.py). The files there are written by tests/cases/abstract/cases.tcl, which runs in Magic from the project root. It writes the cell with the library's own writer (abs_layout.mag and abs.lef, obstructed as the filter is), reads abs.lef back with `lef read` and the stamp of section 3.8 (abs_pass.mag), and makes each failing case from that text with one change. A LEF case names its generator in its first line. A Magic cell must open with the line `magic`, so a .mag case names it in its property `case` instead. The cases are listed below with their results in a pytest run of that file on this commit.

| Case                              | Content                                                        | Expected and read                      |
|-----------------------------------|----------------------------------------------------------------|----------------------------------------|
| abs_pass                          | Magic's lef read of abs.lef                                    | pass, 20.000 by 16.000 um, 5 pins      |
| abs_moved                         | OUT moved up one grid step                                     | fail, OUT at y 8.005 against 8.000, and the layout's OUT label outside it |
| abs_pass with OUT one step down   | OUT moved down one grid step                                   | fail, OUT at y 7.995                   |
| abs_missing                       | no pin IBIAS                                                   | fail, IBIAS missing and not in the abstract |
| abs.lef without PIN IBIAS         | a pin of the abstract that the LEF lacks                       | fail, IBIAS not in the LEF             |
| abs_size                          | FIXED_BBOX and the met5 obstruction one grid step wider        | fail, 20.005 against 20.000 um         |
| abs.lef with SIZE 20.005 BY 16.000 | the LEF one grid step wider                                   | fail, 20.000 against 20.005 um         |
| abs.lef with ORIGIN 1.000 0.000   | the LEF's cell rectangle moved 1 um to the left                | fail, against (−1.000, 0.000; 19.000, 16.000) um |
| abs_pass with a wider met5 obstruction | a shape one grid step beyond FIXED_BBOX                   | fail, the shapes reach 20.005 um       |
| abs.lef with OUT on met3          | a pin on another layer                                         | fail, met2 where the LEF has met3      |
| abs_pass without one VSS label    | one of two rectangles of a pin missing                         | fail, VSS has nothing where the LEF has the upper pad, and the layout's upper VSS label lies outside the pin |
| abs_pass without the OUT paint    | a pin label without metal                                      | fail, OUT lies off metal2 paint        |
| abs_pass without LEFview or FIXED_BBOX | not a LEF view, or no size                                | fail                                   |
| abs_layout without IBIAS          | a pin of the abstract that the layout lacks                    | fail, IBIAS not a port of the layout   |
| abs_layout with a port VREF       | a layout port that the abstract lacks                          | fail, VREF not in the abstract         |
| abs_layout with IN on metal3      | a layout label on another layer                                | fail, met4 where the layout has met3   |
| abs_layout with IN one step down  | a layout label one grid step off its pin                       | fail, IN label outside the pin         |
| abs_layout with a subcell and an flabel | the other line forms of a layout                         | pass                                   |
| abs_garbled, abs_garbled.lef      | a label of IN cut to three numbers, a PORT RECT of three numbers | cannot run                           |

The abstract check must also fail with `cannot run` on a missing abstract, LEF or layout, on an empty abstract, one whose first line is not `magic`, one cut short before `<< end >>`, a rect of three numbers, an unknown line, a port line before any label, magscale 1 3, tech nokit and a FIXED_BBOX of three numbers, and on a layout label without text, a transform of three numbers and a layout without port labels. Each of these is made from the cases in the test.

## 5 Planted faults

Three faults are entered in signoff/gmc_lpf4.toml as patches for `patch -p1` in tests/faults/, each opening with lines that say it is a deliberate test bug. Sign-off applies each to a copy of the project, runs its build, and requires the named item to fail. Each build remakes only the one cell that the entry judges (design review finding B3). The faults and their results in the sign-off run of `bash .ci/run` on this commit are listed below.

| Fault        | Patch changes                                      | Must fail                                  | Caught by                                        |
|--------------|----------------------------------------------------|--------------------------------------------|--------------------------------------------------|
| ring_spacing | the ring hole of every row cell (pair, mirror, stage) cut by 0.15 um on every side | drc on pair_n_ptap_a                       | li.3 (KLayout) and met1, poly and licon spacing (Magic) |
| ring_open    | a slit of one grid step in the bottom side of every tap loop, tap and contacts | the ring check (`make checks CHECK_CELLS=pair_n_ptap_a`, which must print "the p-tap ring is not a closed loop") | the ring check |
| cap_short    | the first active unit of an array drawn as a dummy, its top plate on VSS | lvs on caparray_filter | lvs |
