# Timpa

Timpa is a Python library of analog layout primitives for the IHP SG13G2 process, drawn with klayout.db. Every primitive returns a cell that holds its layout, the SPICE subcircuit that the layout must match (kit device names, every size written out) and its pins. The library is proved on two blocks that share a die: `linamp`, the class-AB linear stage of an envelope-tracking supply modulator, and `regfile`, the 8T register file that holds its trim codes.

## Set-up

A fresh machine needs Python 3.11 with pip, GNU Make, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff` on the PATH, which runs KLayout, Magic, Netgen and ngspice. Install the package and its test dependencies from the clone:

```
python3 -m pip install -e '.[test]'
```

## Commands

| Command | Does |
|---|---|
| `make` | builds every layout and netlist from source into `build/` |
| `make check` | runs the tests (`make test`) and `signoff run` on each CI configuration (`make signoff`), then prints `signoff/pending` |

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

A finger array alternates source and drain stripes from a source at the left. The gates are strapped in poly and Metal1 at the top (`G`), and also at the bottom when `gate_ends` is 2. Every source and drain stripe is contacted along its length and carried up to Metal2 by a column of vias. The drain stripes meet in a Metal2 bus above the device (`D`) and the source stripes in one below it (`S`). Dummy fingers are tied to the source through a poly strap of their own. When the finger count is odd, the first dummy at the right end lies between the last drain and a source stripe, so the netlist carries it as an off device. With `bulk`, a tap row below the device carries `B` in Metal1. Without it, `B` is the substrate or the NWell, and the cell can only be placed inside a guard ring or a parent that ties it.

The stripes and buses are sized for `current_ma` between D and S from the current ratings of the SG13G2 Process Specification Rev. 1.2, Section 2.15 (at 105 C): 0.3 mA per contact, 0.4 mA per via, 1 mA/um of Metal1 and 2 mA/um of Metal2. `rating_ma(device, nf, w, l)` gives the largest rating that the drawn stripes and buses carry. A larger `current_ma` is refused with the part that limits it.

Metal wider than 30 um needs slits (rule Slt.c), so a bus above 60 mA is drawn as two or three equal strips instead. Every stripe of the bus's net crosses all of its strips, and a bar at each end of the bus joins them. The pin is the middle strip, or the outer one of two. Each bar carries the current of the strips on one side of the pin strip, so the pin can be fed from either end. A strip alone carries only its share, so a parent that feeds the full rating into the middle of the bus must reach every strip, for example with vias from above. A bar ends on a stripe and is at most 30 um wide, which limits a bus to about 170 mA. For an HV PMOS at L = 0.5 um, whose stripes of one net are 1.76 um apart, `rating_ma` gives 169.44 mA.

The guard ring places its child at the origin and draws a closed ring of tap diffusion at the least legal distance from it, contacted at the minimum pitch on all four sides. An `n` ring also draws the NWell over the child, and a ring around a thick-oxide child lies inside ThickGateOx. The ring carries `net`. When the child has a bulk port on the body that the ring ties (the substrate for `p`, the NWell for `n`), `net` must be that port's name, and the ring takes the port over. Otherwise `net` is a new port. A `net` that names a signal port, or a bulk port on the other body, is refused.

The power array, common-centroid pair, cascode mirror, rppd and cap_cmim unit arrays are not built yet. Their rows stand in `signoff/pending`.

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

## Documents

`doc/design_review.rst` holds the design review of the plan, with the test or run that covers each finding.
