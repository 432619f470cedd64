# Timpa

Timpa is a Python library of analog layout primitives for the IHP SG13G2 process, drawn with klayout.db. Every primitive returns a cell that holds its layout, the SPICE subcircuit that the layout must match (kit device names, every size written out) and its pins. The library is proved on two blocks that share a die: `linamp`, the class-AB linear stage of an envelope-tracking supply modulator, and `regfile`, the 8T register file that holds its trim codes.

## Set-up

A fresh machine needs Python 3.11 with pip, GNU Make, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff` on the PATH, which runs KLayout, Magic, Netgen and ngspice. Install the package and its test dependencies from the clone:

```
python3 -m pip install -e '.[test,plot]'
```

## Commands

| Command | Does |
|---|---|
| `make` | builds every layout and netlist from source into `build/` |
| `make characterise` | runs the HV device and output-stack characterisation benches and writes `doc/devices.rst`, `doc/output_stage.rst` and `doc/output_stage.csv` (about 30 s on 6 processes) |
| `make grid` | evaluates the loop model of `linamp` over every condition of rows 1 and 2 and writes `doc/loop_grid.rst` |
| `make sizes` | writes the device-size table of the `linamp` datasheet, `doc/linamp_sizes.rst` |
| `make hand` | holds the hand analysis against the loop, driver and minor-loop benches on the `linamp` schematic at every condition of rows 1 and 2 and writes `doc/loop_schematic.rst` (about 40 core-minutes, 7 minutes on 8 cores) |
| `make budget` | runs the untrimmed bench over 30 mismatch samples at tt, 27 C with each matched group of the `linamp` schematic drawing alone, and writes the crossover error budget `doc/linamp_budget.rst` (about 90 core-minutes) |
| `make plots` | writes the datasheet's plots `doc/linamp_loop_tt.png` and `doc/linamp_offset.png` (needs `pip install -e '.[plot]'` and a full-form sign-off run for the offset samples) |
| `make check` | runs the tests (`make test`), the guard-ring check (`make guard`), `signoff run` on each CI configuration (`signoff/primitives.toml` and `signoff/linamp.toml`, `make signoff`), which prints `signoff/pending`, the wiring check of the power arrays (`make wiring`), the mismatch check of the pairs (`make mismatch`) and the hand check of the passive arrays (`make passives`) |

`.ci/run` installs the package, runs `make` and `make check`, and prints the wall time of each step.

A block is signed off only when the last line of its `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and the list is printed by every CI run. The limits and the pending list are locked outside the project, and the project's copies are refreshed with `rsync -rl --exclude pending ../shared/lock/ .`. The project's `signoff/pending` may only drop or narrow the locked rows, or add rows whose reason starts with `tool:`.

## Cells

A generator validates its parameters and raises `timpa.cell.ParameterError`, which names the parameter and its limit, before anything is drawn. `Cell.write(folder)` writes `NAME.gds`, `NAME.spice` and `NAME.pins` and labels every pin on metal in the top cell. It refuses a cell that has a port without a metal pin, and it writes either all three files or none. Coordinates are integers in nanometres on the 5 nm grid. Layers, layout rule values and current ratings are kept in `timpa/tech.py`, each rule under its name in the SG13G2 layout rules.

A pin file has one line per port, in port order: name, role (`signal`, `supply` or `bulk`), layer, and the pin box in um (left, bottom, right, top).

## Primitives

| Primitive | Parameters | Ports |
|---|---|---|
| `finger_array` | `name`, `device` (`sg13_hv_nmos`, `sg13_hv_pmos`, `sg13_lv_nmos`, `sg13_lv_pmos`), `nf` fingers, finger width `w` (0.3 to 10 um), length `l` (0.45, 0.4 or 0.13 um and up), `dummies` per end, `gate_ends` (1 or 2), `bulk` (`True` for a tap row), `current_ma` rating | D G S B |
| `guard_ring` | `child` cell, `tap` (`p` in substrate, `n` in NWell), `net` (default `B`), ring `width` (0.3 to 12.16 um), extra `space` | the child's ports and `net` |
| `power_array` | `name`, `device`, `nf` main fingers (even), `w`, `l`, `current_ma` rating, sense `ratio` (default 100), sense `places` (4 or more), `dummies` per end (1 or more), `wiring_ohm` (default 0.25) | D G GC S B X SD SX |
| `cc_pair` | `name`, `device`, `n` units of each device, finger `w`, `l`, `rows` (1 or 2), `dummies` per row end (1 or more), tail `current_ma` | DA DB GA GB S B |
| `cascode_mirror` | `name`, `device`, finger `w`, `l`, output `ratio` (a whole number), reference `units`, `dummies` per end (1 or more), output `current_ma` | IN OUT CASB S B |
| `rppd_array` | `name`, unit width `w` (0.5 um and up), body length `l` (0.5 um and up), `pattern` of sections, `dummies` per end (1 or more), `space` between units (0.24 um and up, default 0.4) | P and M of each section, B |
| `cmim_array` | `name`, unit `side` (1.145 to 28.8 um), `pattern` of section columns, `rows` of units in each column | P and M of each section |

A finger array alternates source and drain stripes from a source at the left. The gates are strapped in poly and Metal1 at the top (`G`), and also at the bottom when `gate_ends` is 2. Every source and drain stripe is contacted along its length and carried up to Metal2 by a column of vias. The drain stripes meet in a Metal2 bus above the device (`D`) and the source stripes in one below it (`S`). Dummy fingers are tied to the source through a poly strap of their own. When the finger count is odd, the first dummy at the right end lies between the last drain and a source stripe, so the netlist carries it as an off device. With `bulk`, a tap row below the device carries `B` in Metal1. Without it, `B` is the substrate or the NWell, and the cell can only be placed inside a guard ring or a parent that ties it.

The stripes and buses are sized for `current_ma` between D and S from the current ratings of the SG13G2 Process Specification Rev. 1.2, Section 2.15 (at 105 C): 0.3 mA per contact, 0.4 mA per via, 1 mA/um of Metal1 and 2 mA/um of Metal2. `rating_ma(device, nf, w, l)` gives the largest rating that the drawn stripes and buses carry. A larger `current_ma` is refused with the part that limits it.

Metal wider than 30 um needs slits (rule Slt.c), so a bus above 60 mA is drawn as two or three equal strips instead. Every stripe of the bus's net crosses all of its strips, and a bar at each end of the bus joins them. The pin is the middle strip, or the outer one of two. Each bar carries the current of the strips on one side of the pin strip, so the pin can be fed from either end. A strip alone carries only its share, so a parent that feeds the full rating into the middle of the bus must reach every strip, for example with vias from above. A bar ends on a stripe and is at most 30 um wide, which limits a bus to about 170 mA. For an HV PMOS at L = 0.5 um, whose stripes of one net are 1.76 um apart, `rating_ma` gives 169.44 mA.

The guard ring places its child at the origin and draws a closed ring of tap diffusion at the least legal distance from it, contacted on all four sides with contacts at most 1.5 um apart. A denser ring ties the body no better, and Magic makes a node of every ring contact: at the minimum pitch the resistance extraction of a 200-finger power array in its ring took 33 s, against 6 s at this spacing. An `n` ring also draws the NWell over the child, and a ring around a thick-oxide child lies inside ThickGateOx. The ring carries `net`. When the child has a bulk port on the body that the ring ties (the substrate for `p`, the NWell for `n`), `net` must be that port's name, and the ring takes the port over. Otherwise `net` is a new port. A `net` that names a signal port, or a bulk port on the other body, is refused.

### Power array

A power array is a main device (M1, from S to X) and its cascode (M2, from X to D) on one diffusion, with a sense device (M3, from S to SX) and its cascode (M4, from SX to SD) drawn among their fingers. Every pair of main fingers reads S G X GC D GC X G S along the row, so the node X between the two devices is a stripe of shared diffusion. The sense fingers take the same form with SX for X and SD for D. The sense ratio is `nf` over the sense finger count, which must fill `places` equally in pairs about their drain islands. The places are spread symmetrically about the centre of the row, the pair count before the first equal to the count after the last. A dummy finger tied to S at each end gives every finger, main or sense, a gate on each side at the same pitch. The sense fingers share the main source stripes but have their own drain islands, and the sense drain current runs only in its own line.

| Net | Drawn as |
|---|---|
| G, GC | a Metal1 line 1 um wide over the poly strap of the main gates below the row, and of the cascode gates above it |
| S, D | straps of Metal2 to TopMetal1 in parallel below and above the row, joined to each stripe by a column of Via2 to TopVia1; the pin is the TopMetal1 strap |
| X, SX | Kelvin lines of minimum-width Metal3 over the row, joined by Via2 to every stripe of the net; they carry no current |
| SD | a Metal3 line over the row, wide enough that the sense current drops no more along it than the main current in the drain strap |
| B | the NWell or the substrate, tied by a guard ring or a parent |

The straps are sized for the rating and for the wiring resistance. Each strap is at least as wide as the share of half the rating in each of its layers needs at the current densities of the SG13G2 Process Specification Rev. 1.2, Section 2.15. It is then widened in steps of 0.5 um until the resistance from the middle of the strap to the farthest finger is at most `wiring_ohm`, with every layer at its sheet resistance and every cut at its resistance at the high-resistance corner of the kit's Magic extraction rules. A strap is at most 30 um wide (Slt.c), and a row too long for that is refused. That resistance counts the straps as fed at their middle, so a parent must feed D and S there or along the whole strap. The resistance and the strap width are returned in `cell.power`.

A minimum array of 0.3 um fingers has one contact and one via per stripe, which alone adds about 15 ohm, so it is built with its own `wiring_ohm` (25 mV at its rating, the drop that 0.25 ohm gives at 100 mA).

Bad parameters are refused with the parameter named: an odd `nf`, a `ratio` that does not divide `nf`, a sense finger count that does not fill the places evenly in pairs, an odd number of places that cannot lie symmetric about the centre, and a rating over what the stripes, the strap vias or the sense drain vias carry.

The main devices of a power array and its sense devices are drawn by `timpa.primitives.stack.Stack`, a row of cascoded finger pairs that the cascode mirror shares.

### Common-centroid pair

A pair is two devices, A and B, of `n` units each. A unit is two fingers of width `w` about one drain stripe, and neighbouring units share their source stripe, so a device is `2 n` fingers wide. One row reads ABBA, repeated, and two rows read ABBA over BAAB, so each device has its centroid at the middle of every row. `n` must be even for one row and a multiple of 4 for two. A tail current is refused when a unit's share of it, the tail over `2 n`, is over what the unit's stripes carry.

A row is its own image turned through 180 degrees with A and B exchanged. The gates of each A unit are joined by a poly bar above the row and those of each B unit by one below it, each bar with the same contacts. GA and GB are Metal1 lines of one length over the bars, DA and DB Metal2 lines above and below the row, reached by a Metal2 stub from each drain stripe, and S is a Metal3 line along the middle of the row as tall as the via column. The dummies at the left end are tied to S below the row and those at the right end above it. In two rows the lower row is placed under the upper one, and the A lines of the two rows are joined by Metal4 past the left end, the B lines past the right end, each by the same via stack, and the S lines by Metal3 at both ends. `tests/test_pair.py` traces every net through the drawn layers of each pair instance and holds DA to DB and GA to GB in area and shape count on every layer.

The pins are on the upper row's lines. S sits in the middle of its line, so the ABBA units lie symmetric about the point where the tail current enters. The cell has no ring of its own.

### Cascode mirror

A cascode mirror is a reference device (from S to XR) under its cascode (from XR to IN) and an output device (from S to XO) under its cascode (from XO to OUT), all on one diffusion in a guard ring. Every unit is a finger pair that reads S G X GC D GC X G S, as in the power array, with XR and IN for X and D in a reference unit and XO and OUT in an output unit. The reference has `units` units and the output `units` times `ratio`. The units are placed as a mirror image about the centre of the row, the reference units spread evenly among the output units from the centre outward, so a reference of odd unit count needs an even ratio. A dummy tied to S at each end gives every unit a gate on each side.

| Net | Drawn as |
|---|---|
| IN, OUT | Metal3 lines over the row; IN is the lowest, and a Metal3 jumper past the left end joins it to the gate line through Via2 and Via1 |
| XR, XO | minimum-width Metal3 lines over the row joining the middle stripes of each device |
| CASB | the cascode gate line in Metal1 above the row |
| S | a Metal2 strap below the gate line |
| B | the ring |

The main gates are joined to IN, so the reference cascode's drain sets the gate voltage and CASB must hold both main devices in saturation. The stripes, lines and strap are sized for `current_ma` at the output. Bad parameters are refused with the parameter named: a ratio that is not a whole number, a reference and output that cannot lie symmetric, and a current over what the stripes carry.

### rppd unit array

An rppd array is a row of identical straight units of rppd (unsalicided p+ poly, `b = 0`), each a GatPoly stripe of width `w` under a SalBlock of length `l`, with a head at each end. A head has one row of contacts, exactly Rppd.c from the SalBlock, and pSD and EXTBlock enclose the poly by Rppd.b and Rppd.d. The row is inside a p guard ring, which is B.

The pattern gives the section of each unit in row order, one capital letter a unit (for example `ABBBBA`). Every section must have its centroid at the middle of the row, so that a linear gradient along the row moves every section alike. `dummies` units at each end of the row have their heads tied to the ring in Metal1, and the netlist carries them as resistors from B to B.

The units of a section are joined in series in row order, alternately at the top and the bottom ends, so that its port P is the bottom end of its first unit and its port M the free end of its last. Every end of a section's units, joined or a port, has the same Metal1 pad, Via1 and Via2 stack and Metal3 pad. Neighbouring units are joined by Metal3 between their pads, and units that are further apart by a Metal3 track outside the pads, with a stub from each pad. A section of `n` units therefore has `2 n` equal via stacks in its path, two for each unit, and its resistance stays in the ratio of its unit count but for the length of its tracks. A track lies outside every track that it spans, and joins that overlap without one spanning the other would cross, so such a pattern (for example `ABABA`) is refused. The pins are the Metal3 pads, which a parent reaches from above.

| Net | Drawn as |
|---|---|
| P and M of a section | the Metal3 pad on an end of the section's first and last unit |
| joins | Metal3 between neighbouring pads, or a Metal3 track 0.5 um wide (at least `w`) outside the pads |
| B | the p guard ring, and the dummy heads joined to it in Metal1 |

Bad parameters are refused with the parameter named: a width under Rppd.a or a length under Rppd.e, a space under what the pads need, no dummy, a pattern that names no section (anything but capital letters), a section that is not centred, and joins that would cross.

### cap_cmim unit array

A cap_cmim array is a grid of square MIM units of side `side`. The pattern gives the section of each column, and every column holds `rows` units. A ring of dummy units surrounds them: a dummy at each end of every column and a dummy column at each end of the row of columns. Every section must have its centroid at the middle of the row of columns.

The bottom plates of a column are one Metal5 strip and its top plates one TopMetal1 strip over Vmim cuts, at least 1.64 um wide (TM1.a). The strip runs on over the dummy at the top of the column, whose Metal5 island is tied to it by TopVia1, and the dummy at the bottom sits on the Metal5 strip with its top plate tied down to it, so both end dummies are shorted. Every column is drawn alike, end dummies and crossings included, so each adds the same capacitance between its two nets and a section's capacitance stays in the ratio of its column count. Above the array each section has a Metal5 bar for its top plates (P), reached by TopVia1 from its strips, and below it a Metal4 bar for its bottom plates (M), reached by Via4. Every strip crosses the bars of the other sections on another layer. The netlist gives each unit as `cap_cmim` from P to M, with the top plate first.

A dummy column is one Metal5 strip and one TopMetal1 strip, shorted by TopVia1 between its units, and is tied to the M bar of a section other than that of its neighbouring column (the first such in the pattern), or with one section to that section's M bar. Its coupling to the neighbouring column then joins two different sections and adds to the capacitance of neither. In the netlist every dummy is a shorted unit.

Bad parameters are refused with the parameter named: a side under the smallest MIM (MIM.a, and MIM.f gives 1.145 um on the grid), a side whose Metal5 plate would need slits (Slt.c), no row, a pattern that names no section and a section that is not centred.

## Test instances

`designs/primitives/instances.py` builds the instances that `signoff/primitives.toml` signs off, extracted with resistance (`parasitics = "rc"`).

| Cell | Device | nf x w / l (um) | Dummies | Gate ends | Bulk | Rating |
|---|---|---|---|---|---|---|
| `nhv_min`, `phv_min` | HV NMOS, PMOS | 1 x 0.3 / minimum | 0 | 1 | tap row | 0 |
| `nhv_min_guard`, `phv_min_guard` | HV NMOS, PMOS | 1 x 0.3 / minimum | 0 | 1 | p ring, n ring | 0 |
| `nhv_10x10_guard`, `phv_10x10_guard` | HV NMOS, PMOS | 10 x 10 / minimum | 2 | 1 | p ring, n ring | 0 |
| `nhv_power` | HV NMOS | 5 x 5 / 0.6 | 1 | 2 | tap row | 0.625 mA |
| `phv_power` | HV PMOS | 8 x 10 / 0.5 | 1 | 2 | tap row | 1 mA |
| `nlv_min`, `plv_min` | LV NMOS, PMOS | 1 x 0.3 / 0.13 | 0 | 1 | tap row | 0 |
| `nhv_odd_wide_ring` | HV NMOS | 3 x 2.35 / 1.0 | 3 | 1 | p ring 1.25 um wide, 0.2 um further out | 0 |
| `phv_rated_guard` | HV PMOS | 7 x 10 / 0.4 | 1 | 1 | n ring 0.5 um wide | 3.78 mA, its full rating |
| `nlv_rated` | LV NMOS | 2 x 0.64 / 0.135 | 0 | 2 | tap row | 0.21 mA, its full rating |
| `plv_long_guard` | LV PMOS | 4 x 1 / 2.0 | 2 | 2 | n ring 0.5 um wide | 0 |
| `phv_70ma_guard` | HV PMOS | 120 x 10 / 0.5 | 1 | 2 | n ring | 70 mA, two bus strips |
| `nhv_150ma` | HV NMOS | 220 x 5 / 0.6 | 1 | 2 | tap row | 150 mA, three bus strips |

The next four cover odd finger counts, whose first right-hand dummy is an off device in the netlist, long gates, rings wider than 0.3 um (which keep the wide-line Metal1 space M1.e) and arrays at their full rating. The last two carry buses that are split into strips. The power-stage instances use the gate lengths at which the SG13G2 Process Specification (Rev. 1.2, Sections 2.4 and 2.5) rates the thick-oxide gate for 3.3 V, and carry 0.125 mA per finger, the share of one finger in a 100 mA array of 800.

The power arrays are listed apart. Each sits inside a guard ring 0.3 um wide, a p ring around the NMOS arrays and an n ring around the PMOS ones.

| Cell | Device | nf x w / l (um) | Sense fingers, places | Rating | Wiring bound | Strap width | Size (um) |
|---|---|---|---|---|---|---|---|
| `nhv_array_min` | HV NMOS | 8 x 0.3 / 0.45 | 8 at 4, ratio 1 | 0.1 mA | 250 ohm | 1.64 um | 30.7 x 7.6 |
| `phv_array_min` | HV PMOS | 8 x 0.3 / 0.4 | 8 at 4, ratio 1 | 0.04 mA | 625 ohm | 1.64 um | 29.2 x 7.6 |
| `phv_array_100ma` | HV PMOS | 800 x 10 / 0.5 | 8 at 4, ratio 100 | 100 mA | 0.25 ohm | 10.31 um | 1426.5 x 34.7 |
| `nhv_array_100ma` | HV NMOS | 800 x 5 / 0.6 | 8 at 4, ratio 100 | 100 mA | 0.25 ohm | 10.81 um | 1588.2 x 30.7 |

The last two are the output devices of `linamp` with their cascodes (MP with MPC, MN with MNC). Their sense places hold the 51st, 152nd, 253rd and 354th finger pairs of 404. The two minimum arrays are the smallest that the generator accepts at its default places and dummies.

The pairs and mirrors each sit inside a guard ring 0.3 um wide, a p ring for NMOS and an n ring for PMOS. All are thick-oxide devices. A pair unit is two fingers, a mirror unit two main fingers under two cascode fingers.

| Cell | Device | Units | Finger w / l (um) | Device size | Nominal current |
|---|---|---|---|---|---|
| `nhv_pair_min`, `phv_pair_min` | HV NMOS, PMOS | 2 of each, ABBA | 0.3 / minimum | 1.2 um wide | 1.2 uA tail |
| `nhv_pair_linamp`, `phv_pair_linamp` | HV NMOS, PMOS | 4 of each, ABBA over BAAB | 5 / 1 | 40 / 1 um, 40 um2 | 40 uA tail |
| `nhv_mirror_min`, `phv_mirror_min` | HV NMOS, PMOS | 1 reference, 2 output | 0.3 / minimum | reference 0.6 um wide | 5 uA in, 1:2 |
| `nhv_mirror_1to1`, `phv_mirror_1to1` | HV NMOS, PMOS | 2 reference, 2 output | 1 / 2 | reference 4 / 2 um | 10 uA in, 1:1 |
| `nhv_mirror_1to4`, `phv_mirror_1to4` | HV NMOS, PMOS | 1 reference, 4 output | 2 / 2 | reference 4 / 2 um | 10 uA in, 1:4 |

The two linamp pairs are the input pairs of the error amplifier at 40 um2 a device, the area that the offset budget takes. The 1:1 and 1:4 mirrors are the bias mirrors at 10 uA, with the reference at the same size and current in both. The minimum mirror is the smallest that the generator accepts, since a single reference unit needs an even ratio.

The passive arrays follow. An rppd unit is given by hand as 260 ohm/sq over its squares plus 35 ohm um over its width at each end, and a MIM unit as 1.5 fF/um2 over its area plus 40 aF/um over its perimeter (SG13G2 Process Specification Rev. 1.2, Sections 2.8 and 2.12).

| Cell | Units | Pattern | Sections by hand | Size (um) |
|---|---|---|---|---|
| `rppd_min` | rppd 0.5 / 0.5 um, 0.24 um apart | `ABA`, one dummy at each end | A 800 ohm, B 400 ohm | 5.2 x 3.1 |
| `rppd_1to4` | rppd 2 / 10 um, 0.4 um apart | `BBABB`, one dummy at each end | A 1.335 kohm, B 5.34 kohm | 18.1 x 14.2 |
| `cmim_min` | MIM 1.145 um square | `A`, 1 row | A 2.15 fF | 8.9 x 13.2 |
| `cmim_2p` | MIM 18.2 um square | `AA`, 2 rows | A 2.0 pF | 79.4 x 84.0 |
| `cmim_2x4p` | MIM 25.8 um square | `ABBA`, 2 rows | A and B 4.01 pF | 165.0 x 116.9 |
| `cmim_1to2` | MIM 10 um square | `BAB`, 2 rows | A 303 fF, B 606 fF | 58.4 x 53.7 |

`rppd_min` is the smallest rppd array with two sections at the least width, length and space, and `cmim_min` the smallest MIM array, one unit of the least side. `rppd_1to4` is a 1:4 divider of the units that the process specification recommends for precision (2 um and wider). `cmim_2p` is Cm1 of the nested Miller loop, and the two sections of `cmim_2x4p` are the two Cm2, from OUT to each power gate.

## Own checks

Four checks of the project's own stand beside the sign-off.

`python3 -m timpa.checks.guard designs/guarded.toml` reads the cells that must be guarded from `designs/guarded.toml`, which is kept apart from every generator, and their GDS from the path pattern given there. For each cell it finds a closed ring of tap diffusion of the listed type around all of its devices, which are its gates (GatPoly over Activ) and its rppd bodies (GatPoly under SalBlock): p+ in substrate around NMOS and resistors outside NWell, n+ in NWell around PMOS and resistors in NWell, with a contact on the ring and under Metal1 at least every 2 um. It prints one line for each problem, naming the cell, and exits non-zero when a ring is missing, open or uncontacted, when the devices do not suit the ring, when a listed cell or its GDS is missing, or when the list or a GDS cannot be read. `make guard` runs it on the built instances. Extraction does not see a missing ring, so the guard-ring fault of `signoff/primitives.toml` runs this check.

`python3 -m timpa.checks.wiring NETLIST NET GATE...` reads an extracted netlist, takes the resistors within NET and the nodes where a device gated by one of the GATE nets has its source or drain on NET, and solves that network in ngspice with 1 A spread evenly over those nodes and the port held at 0 V. It prints the worst node voltage as `wiring_ohm`. It fails on a line it cannot read, a resistor from NET to another net, device nodes that no resistor joins to the port, or an ngspice error. `make wiring`, run by `make check` after the sign-off, applies it to the S and D pins of every power array in the netlists that signoff extracted, and fails when either is over the array's wiring bound. Those netlists carry the typical resistances of the kit's Magic rules at every corner, so this check reads the wiring at typical values, while the generator sizes it at the high-resistance corner. In the CI run of 2026-12-20 the linamp arrays measured 0.198 ohm (PMOS) and 0.210 ohm (NMOS) on both pins, and the generator's own figure at typical values lies within 3.1 % of both.

`python3 -m timpa.checks.mismatch DECK RUNS NETLISTS` holds the pairs' offsets under mismatch to a hand calculation. For each pair that the pair bench DECK instantiates, it reads the signed offset `vos_signed_mv_TAG` of every mismatch sample under RUNS and takes 3 sigma about the mean. By hand, a side's sigma is the kit's threshold mismatch of one device (`sg13g2_hv_nmos_delvto_mm` in the kit's mismatch library, 7 mV um, and 4.5 mV um for the HV PMOS) over the root of a unit's W L, over the root of the side's unit count, which is A_VT over the root of the side's area. The sizes come from the pair's schematic netlist in NETLISTS, and the pair's sigma is the root of the sum of the two sides' squares. The check fails when a pair's 3 sigma over the samples is more than 1.5 times the hand figure or less than the hand figure over 1.5, when there are fewer than 10 samples, and when a log, a figure, a netlist or the kit's parameter is missing or cannot be read. `make mismatch` applies it to the 30 samples of the sign-off's pair_offset_mc row.

`python3 -m timpa.checks.passives DECK RUNS NETLISTS CELL` holds the section figures of one passive array to a hand calculation. It reads the cell's sections from its schematic netlist in NETLISTS, where a unit belongs to the section of its first net and a dummy has both ends on one net, and gives each section by hand as its unit count times the unit's figure: 260 ohm/sq times l over w plus 35 ohm um over w at each end for rppd, and 1.5 fF/um2 times the area plus 40 aF/um times the perimeter for cap_cmim (SG13G2 Process Specification Rev. 1.2, Sections 2.8 and 2.12). It reads the same section's `r_ohm_S_TAG` or `c_ff_S_TAG` from the run of the bench DECK at tt and 27 C under RUNS, and fails when any section is more than 3 % from its hand figure, and when a log, a figure, a netlist or a section cannot be read. `make passives` applies it to `rppd_1to4` and `cmim_1to2` in the sign-off's runs, which simulate the extracted netlists, so the figures carry the wiring. An error of a factor of 2, or sections read the wrong way round (1:4 and 1:2), fails it.

## Benches

The primitive benches are plain ngspice decks in `benches/primitives/`, which signoff runs on the netlists that it extracts from the layouts of `signoff/primitives.toml`. Each deck holds every instance of its primitive that `designs/primitives/instances.py` builds, with its rating, design ratio or nominal current as parameters, and prints the worst figure over them, signed and unsigned, with each instance's own figure under its tag. `tests/test_power_benches.py` and `tests/test_pair_mirror_benches.py` hold each deck's list of instances and their parameters to the generators, and each power array's design ratio to the finger counts drawn in the GDS (the stripes of X and of SX under their lines). They also run each deck on stand-in cells of known figures, in both orders of a larger and a smaller figure, to hold the choice of the worst. A figure that a deck cannot measure (a pair with no balance in its sweep, an array that never reaches its current) is reported by name, and the worst is then not printed, so the row fails.

| Bench | Figures | Method | Cost per run |
|---|---|---|---|
| `sense` | `ratio_err_pct`, the worst array's `ratio_dev_pct` (signed) and each array's `ratio_dev_pct_TAG` | D and SD held at `vd` (default VDD / 2), S and the ring at the source rail, GC at the far rail. The gate drive of every array is swept together from 0 to VDD in steps of 2 %, and each array's ratio is read where its main current crosses `load` times its rating, interpolated on the logarithm of the current. The error is the design ratio times the SD current against the D current. | 1.1 core-minutes (68 s on average, 91 s at most), 55 core-minutes for its 18 corner runs and 30 samples |
| `powerdrive` | `i_pct`, the least over the arrays | 0.5 V from S to D at the pins, SD with D, GC at the far rail, and the main gate 0.3 V from the far rail, so that the gate-source voltage is VDD - 0.3 V. The D current as a percentage of the rating. | 0.6 core-minutes (34 s on average), 5 core-minutes for its 9 corner runs |
| `pair` | `vos_mv`, the worst pair's `vos_signed_mv` and each pair's `vos_signed_mv_TAG` | An ideal tail current source at S (1 uA per um of device width), DA and DB held at VDD - 0.8 V (NMOS) or 0.8 V (PMOS), the inputs about VDD / 2. The input difference GA - GB is swept from -200 to 200 mV in 1 mV steps, and the offset is read where the drain currents cross. | 1.3 s, about 1 core-minute for its 9 corner runs and 30 samples |
| `mirror` | `ratio_err_pct`, the worst mirror's `ratio_dev_pct` and each mirror's `ratio_dev_pct_TAG` | The nominal input current into IN (out of IN for PMOS), CASB held `vcas` (0.5 V) beyond IN, OUT held at 1.65 V. The OUT current against the design ratio times the input current. | 0.8 s, 7 core-seconds for its 9 corner runs |
| `rppd` | `ratio_err_pct`, the worst array's `ratio_dev_pct`, each array's `ratio_dev_pct_TAG` and each section's `r_ohm_S_TAG` | 0.1 V (`vsec`) from P to M of every section, M and the ring at 0 V. A section's resistance is 0.1 V over its current, and an array's ratio is that of its A section to its B section, against the ratio of their unit counts. | 0.3 s, 3 core-seconds for its 9 corner runs |
| `cmim` | `ratio_err_pct`, the worst array's `ratio_dev_pct`, each array's `ratio_dev_pct_TAG` and each section's `c_ff_S_TAG` | One section at a time has its top plate driven with 1 V at 1 MHz, while every other top plate and every bottom plate is held at 0 V. Its capacitance is the current into its bottom plate over 2 pi f, so that parasitics of the driven plate to the substrate and coupling to other sections are not counted. An array's ratio is that of its B section to its A section, against the ratio of their unit counts. An array of one section has no ratio. | 0.3 s, 3 core-seconds for its 9 corner runs |

The power_drive row of the limits reads "main gate 0.3 V from its source rail". Taken literally that is a gate-source voltage of 0.3 V, at which no array conducts. The bench drives the gate to 0.3 V from the far rail instead, as a driver does at full current, which is the case that the design review worked (finding 4).

The mirror bench holds CASB a fixed step beyond IN. At 0.5 V the reference device of `nhv_mirror_min` has 0.42 V across it at tt. On the schematic at ff and 125 C, steps of 0.25, 0.5, 0.7 and 0.9 V all keep the bias mirrors under 0.8 %, and 0.5 V gives `nhv_mirror_min` its least error of the four (2.0 %, against 2.4 % to 4.6 %).

Much of a run on the extracted arrays is spent expanding the kit's device subcircuits and ordering the matrix of each new analysis, which is why the sense bench reads every array from one sweep. The sense and powerdrive costs come from one run, `signoff run signoff/primitives.toml --only spec` on 2026-12-20, on an 8-core machine with 8 runs at a time. The pair and mirror costs are single ngspice runs of the decks that the whole run below left, at ss and 125 C and at one mismatch sample. The rppd and cmim costs are single ngspice runs of their decks at ss and 125 C. The figures come from the whole run, `signoff run signoff/primitives.toml` on 2026-12-21 (10 min 58 s on 8 cores), and every figure is taken on the extracted netlists.

| Row | Worst figure | Where | Limit |
|---|---|---|---|
| sense_ratio | 0.239 % | ff, -40 C, load 1.0 | at most 2 % |
| power_drive | 180.7 % | ss, 125 C | at least 100 % |
| pair_offset | 0.0042 mV | ss, 125 C | at most 0.5 mV |
| rppd_ratio | 0.050 % | ff, 125 C | at most 1 % |
| cmim_ratio | 0.030 % | ff, 125 C | at most 1 % |
| mirror_ratio | 2.06 %, not met | ff, 125 C | at most 1 % |
| sense_ratio_mc (stretch) | 85.7 %, 3 sigma of 30 samples, not met | tt, 27 C, load 0.02 | at most 10 % |
| pair_offset_mc (stretch) | 48.1 mV, 3 sigma of 30 samples, not met | tt, 27 C | at most 5 mV |

The mirror row is missed by the two minimum mirrors alone, `nhv_mirror_min` at 2.06 % and `phv_mirror_min` at 1.05 %, both at ff and 125 C. Their cascodes are 0.45 and 0.4 um long, and on the schematic at tt the output cascode's source XO rises about 30 mV for each volt on OUT, which moves the output current by 1.6 % at 1.65 V. Over the same runs the bias mirrors give at most 0.17 % (`nhv_mirror_1to1`), 0.11 % (`nhv_mirror_1to4`), 0.07 % (`phv_mirror_1to1`) and 0.06 % (`phv_mirror_1to4`). The row stands in `signoff/pending` with that reason.

The symmetric pairs show offsets of a few microvolts, the residue of the extracted wiring, and the largest is 0.0042 mV (`phv_pair_min`). The pair_offset_mc stretch row takes the worst pair in each sample, which is a minimum pair. Each pair's own 3 sigma over the same 30 samples, against the hand calculation of `timpa.checks.mismatch`:

| Pair | 3 sigma, 30 samples | By hand | Ratio |
|---|---|---|---|
| `nhv_pair_min` | 43.6 mV | 40.4 mV | 1.08 |
| `phv_pair_min` | 25.7 mV | 27.6 mV | 0.93 |
| `nhv_pair_linamp` | 3.82 mV | 4.70 mV | 0.81 |
| `phv_pair_linamp` | 3.01 mV | 3.02 mV | 1.00 |

The linamp pairs meet the stretch bound of 5 mV by themselves, and the NMOS pair's 1.57 mV sigma by hand sits within the 5 mV sigma of the offset budget.

The rppd ratios read 0.043 % to 0.050 % on `rppd_min` and -0.013 % to -0.016 % on `rppd_1to4` over the nine corner runs, and on the schematic 0.001 % at most. What is left on the extracted netlists is the length of the Metal3 tracks, which differs between sections. The cmim ratios read 0.024 % to 0.030 % on `cmim_2x4p` and -0.022 % to -0.027 % on `cmim_1to2`, against nothing on the schematic. The two single-section arrays have no ratio, and their capacitance is printed only: `cmim_2p` gives 2030 fF and `cmim_min` 4.16 fF at tt and 27 C, where the schematic gives 1999 fF and 2.15 fF, so the wiring nearly doubles the smallest unit.

The hand check of the same run (`make passives`) gives:

| Array | Section | At tt, 27 C | By hand | Difference |
|---|---|---|---|---|
| `rppd_1to4` | A | 1335.0 ohm | 1335 ohm | 0.00 % |
| `rppd_1to4` | B | 5340.9 ohm | 5340 ohm | +0.02 % |
| `cmim_1to2` | A | 307.4 fF | 303.2 fF | +1.40 % |
| `cmim_1to2` | B | 614.7 fF | 606.4 fF | +1.37 % |

The hand figure of rppd leaves out the kit's width offset (0.012 um in 2 um, -0.6 %) and the wiring, which nearly cancel. The schematic gives 1327.2 ohm for section A at tt and 27 C, so the wiring adds about 8 ohm to each unit. That of cmim leaves out the coupling of each column's TopMetal1 strip to its own Metal5 strip between the units, about 4.2 fF a column.

The stretch row takes the worst array in each sample, which in every one of the 30 samples was a minimum array. Eight fingers of 0.3 um at 2 % of their rating work in weak inversion, where their threshold mismatch moves the ratio by tens of percent. The `linamp` arrays, read from the same 30 samples, give a 3 sigma of 3.9 % (`phv_array_100ma`, mean 0.06 %) and 7.0 % (`nhv_array_100ma`, mean 0.13 %). On the schematic netlists the same bench gives at most 0.010 % over every corner, temperature and load (`signoff sim signoff/primitives.toml sense --schematic`, and `tests/test_power_benches.py` at tt), against 0.239 % extracted, so the extracted figure carries the wiring and the drawn ratio, and a wrong ratio or swapped drain pins would show as an error of 50 % or more in both.

## linamp

`designs/linamp/netlist.py` composes the `linamp` schematic from the primitives' subcircuits, one subcircuit for each block of the plan's topology (BIAS, EA, DRVP, DRVN, COMP, POWER, SENSE, XOVER, DAC, FLAG, IMON), and `make` writes `build/linamp/linamp.spice` and `build/linamp/linamp.pins`. The netlister refuses a top whose ports are not in the order of the pin table, a block left out or not in the topology, a primitive that the library does not have, and any parameter that a primitive refuses (such as the device `nokit`), each with an error that names it. The sizes that the sizing study moves are kept together in its `SIZES`.

The benches are plain ngspice decks in `benches/linamp/`: loop, drive, quiescent, offset, untrimmed, reach, flagdc, flag, settle, slew and psrr. The minor-loop bench `minor` is a command: `benches/linamp/minor.py` puts a Tian probe between XOVER's Q and every gate on it in a copy of signoff's netlist (`timpa.probe`) and runs `minor.sp` on it. The authority bench is a command too: `benches/linamp/authority.py` runs `authority.sp`, which places BIAS, DAC, XOVER and both drivers without the top and prints the largest current that XOVER sets into each gate at codes 0, 16 and 31, then sweeps the pull-off against the through-current, reads the stack path's gain with one side held far past the clip, and prints the drivers' own gate errors. The start-up bench is a command as well: `benches/linamp/startup.py` finds the operating point of `startup_op.sp` without the shunt (from a degree under or over the corner's temperature or from 27 C, carried to the corner's by a DC sweep of the temperature), refuses one that ngspice's transient fallback gave or that is not the working state, and runs the transient of `startup.sp` (supplies ramped, IREF late, the gates or the high state forced), whose end it holds against that point. `absent.sp` ramps the supplies with IREF absent, and `hold.sp` reads the IREF at which the hold lets go and the hold switches' leakage. The regulator bench is a command: `benches/linamp/regulator.py` puts a Tian probe at one sense regulator's pass gate in a copy of the netlist, runs `regulator.sp` on it for each side in turn, and refuses an operating point that the transient fallback gave or that is not the working state (`timpa.working`, which the start-up script also uses). The deck reads the loop gain there and then kicks the gate with a current pulse under the trapezoidal rule. These four run without the shunt. `signoff/linamp.toml` (the CI form) and `signoff/linamp_full.toml` each include their locked limits and `signoff/linamp.common.toml`, which holds the cell, the benches and Gear integration; every other deck sets the 100 Mohm shunt that its operating point needs. The design's own rows (the minor loop's gain and phase margin, the ringing after a small step, the ring at each sense regulator's pass gate, the trim's reach over the mismatch samples, and the start-up, IREF-absent and hold-leakage rows) and their faults are in the two configurations themselves, because the full form adds the temperature to each row's conditions and included files cannot override one another. Until the layout exists signoff holds every row's schematic item on this netlist.

`tests/test_linamp_benches.py`, `tests/test_linamp_minor.py`, `tests/test_linamp_flag.py` and `tests/test_linamp_stretch.py` run each deck on behavioural stand-ins of known figures. `tests/test_linamp_flag.py` also compares DUTY with the main devices' own currents on the schematic, and applies `tests/faults/flag_inputs_swapped.patch` to a copy to see both flag rows fail. `tests/test_linamp_loop.py` holds the hand analysis against the loop, driver and minor-loop benches on the schematic at tt, 27 C, 1.65 V, zero current and at ss, 125 C, 0.5 V, +100 mA. `tests/test_linamp_authority.py` holds the authority bench's pull-off against its hand value on the schematic at each code and on the sweep, holds its growth past the clip and the stack path's gain against the hand value, applies `tests/faults/stack_pull_off_removed.patch` to a copy to see the growth stop, and checks on a stand-in that the sweep's least value is found whichever way the pull-off runs. `tests/test_working.py` holds the working-state check just past each bound. `tests/test_linamp_regulator.py` holds the regulator script's probe, its naming of each side's figures, its refusal of a fallback point, of a wrong state (whichever output current is the smaller), of positive feedback and of a missing or garbled figure, and its margin only where the loop gain reaches 1. On the schematic it holds the PMOS side's unity-gain frequency within 25 % of the pair's gm into the capacitor on AP, and applies `tests/faults/sense_regulator_pole_removed.patch` to a copy, on which the probe's margin and the kick's ring must agree on whether the loop's ring grows. `tests/test_linamp_startup.py` holds the start-up script's choice of start temperature, its refusal of a fallback point and of a missing or garbled parameter or figure, the operating point at tt, 27 C and code 16 against 100 times the DAC's reference, and one start on the schematic. `tests/test_linamp_hold.py` holds the IREF at which the detector trips against four times its pull-up current. `timpa.analysis.budget` (`make budget`) splits the crossover current's spread among the matched groups of the schematic by switching the kit's mismatch off (`mm_ok=0`) outside one group at a time, and `tests/test_budget.py` holds its masking, statistics and DAC hand value. `doc/linamp.rst` is the datasheet.

## Hand analysis and characterisation

`timpa.analysis` holds the small-signal model with which `linamp` is sized. `timpa.analysis.reference` evaluates the reference design's two-stage Miller loop on its stated values, and `python3 -m timpa.analysis.reference` prints its figures. `timpa.analysis.nested` writes the nested Miller loop of `linamp` (error amplifier, two drivers, two output stacks, Cm1 and Cm2, the 20 ohm parallel 50 pF load and the minor loop) as closed-form polynomials in s and gives the unity-gain frequency, phase margin, open- and closed-loop poles, follower bandwidth, driver poles and the minor loop's gain and phase margin. `timpa.analysis.nodal` solves the same network by nodal analysis, and the tests hold the two together. `timpa.analysis.grid` feeds the model with the first choice of the loop (`designs/linamp/loop.toml`) and the output stacks' figures at each corner, temperature, vout and iout, and refuses a choice or operating-point file that it cannot read in full. `timpa.analysis.schematic` builds the same model from an operating point of the `linamp` schematic (the gm, gds, gmb and capacitances of its devices, with the gate overlaps that the kit's cgg leaves out) and holds its unity-gain frequency, phase margin, driver poles and minor-loop gain against the loop bench, an open-loop AC of each driver (`benches/linamp/driver.sp`) and the minor-loop bench; `python3 -m timpa.analysis.schematic` does so at every condition of rows 1 and 2 (`make hand`).

The characterisation benches in `benches/devices/` run ngspice through `timpa.spice`, which writes the kit's model libraries for a corner, runs one thread per deck in a folder of its own, and fails when ngspice fails, reports an error or a failed measure, or leaves a figure unprinted or not finite. `characterise.py` measures the HV devices' drive, bias point, gm, gate capacitance and pair mismatch at tt, ss and ff at -40, 27 and 125 C. `stack.py` measures the planned output stacks alone at every corner, temperature, vout and iout, checks each main device at its row 3 end point at ss and 125 C, and searches for the smallest stack that meets the bounds.

## Documents

`doc/linamp.rst` is the datasheet of `linamp`: pins, blocks and their currents, circuits, sizing, benches and results. `doc/design_review.rst` holds the design review of the plan, with the test or run that covers each finding. `doc/analysis.rst` is the loop analysis, with the reference design's figures, the output stacks and the first choice over rows 1 and 2. `doc/devices.rst`, `doc/output_stage.rst`, `doc/loop_grid.rst` and `doc/linamp_sizes.rst` are generated, and each names the command that made it.
