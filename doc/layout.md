# Layout of the mini-DAC cells

The tiler draws every cell from its configuration as a stack of ladder rows above one driver row, inside a P+ guard
ring. Each ladder takes two rows that face each other across a shared poly comb on the ladder gate. The calibrated
DAC `dac5` stacks the output ladder (6 um units) above the calibration ladder (4 um units), both on the gate net
`IREF`, and puts all their cascodes and switches in the driver row. The digi-MOS `digimos5` is the same with the
output ladder alone, gate net `G`. The netlister writes the SPICE subcircuit from the same placement, and signoff's
LVS compares the two.

## Runs

Every figure below names one of these runs. Runs R, D, C and F were made on 2026-12-24 from commit fdd011d, run P
on the commit that brings the pins to the edge, runs E and W on commit 6c5225c (run W is the route of the CI run C5 of the README),
and runs T and TW on commit e68bfac, the series trim, with the kit under `PDK_ROOT` (`sky130A`).

| Run | Command | What it makes |
|---|---|---|
| R | `python -m jestile.layout.report configs/coarse.toml --cell dac5` (and `--cell digimos5`, and `configs/fine-trim.toml`) | the box of each row, the gate area and density |
| D | `python -m jestile.gradient configs/coarse.toml --cell dac5` (and `--options`, `--prefix calibration`) | systematic DNL under a threshold gradient of 0.1 mV/um |
| C | `make` (the layout, the ring check and `signoff run signoff/dac5.toml`) | DRC, LVS, extraction, the area row and the faults |
| F | the fine-trim `dac5` drawn by `tiler.dac5` under the name `dac5fine`, and `signoff run --only drc,lvs` on a configuration of that one cell in `build/` | DRC and LVS of the fine-trim floorplan, outside CI |
| P | `python -m jestile.layout.report configs/coarse.toml --cell dac5 --pins` (and `--cell digimos5`, and `configs/fine-trim.toml`), on the commit that brings the pins to the edge | the pin table |
| E | runs R and P again on the commit that brings the routed wrappers, whose cell edge lies 0.135 um outside the ring | the cell boxes, gate densities and pin widths |
| W | `make route routed check-route VARIANT=coarse` (and `fine-trim`) on the committed LEFs, as `make` runs it in CI; each route's figures are in `build/VARIANT/route/CELL/route.txt` | the router's violation count and wire length |
| T | runs R, D and P again on the commit that brings the series trim | the trimmed `dac5`: boxes, gradient and pin tables |
| TW | run W again on the committed LEFs of commit e68bfac, as the CI run C6 of the README made it | the routes of the trimmed `dac5` |

## Rows and pitches

The ladder fingers are 6 um long, so a finger that shares its diffusion with its neighbour takes a slot of 6.28 um:
the gate and one contact region of 0.28 um (a 0.17 um licon with 0.055 um to each gate). An island ends 0.27 um
past its last gate, and two islands stand 0.27 um apart, so a diffusion break costs 0.53 um more than a shared
region. The tiler abuts neighbours of one finger width that meet on one net, and turns series units round to make
them meet. Every ladder row ends in a dummy finger at each side, on the net of the end it faces.

| Step | Height (um) | Why |
|---|---|---|
| output row | 3.00 | two fingers of 3 um a unit; its tracks fit over the fingers |
| shared comb zone | 0.35 | a 0.2 um poly bar with 0.075 um to the diff on either side |
| second output row | 3.00 | faces the first across the comb |
| gap between ladders | 0.47 | two poly end caps of 0.13 um and 0.21 um of poly space |
| calibration rows and their comb | 2.00 + 0.35 + 2.00 | two fingers of 2 um a unit |
| gap to the driver row | 0.615 | an end cap, poly space, the cascode comb and its space to the diff |
| driver row | 2.00 + 0.585 | the 2 um cascode fingers, and the switch gate contacts below |
| ring, both sides | 2 x (0.27 + 0.50) | tap 0.5 um wide, 0.27 um from anything drawn |

These add up to 15.91 um for the coarse `dac5`, against 16.04 um drawn (run R). Across, the 18 slots of an output
row come to 113.0 um, and their ends and breaks bring the row to 117.0 um; the poly spine on the left (0.53 um) and
the ring make the cell 119.14 um wide (run R).

Tracks run in met2 at a pitch of 0.34 um over each ladder row and 0.35 um over the driver row, 0.14 um wide, with
0.32 by 0.26 um pads at their vias.
Each contact column of a finger is a met1 strip 0.32 um wide that reaches the track of its net. Nets that two rows
share are joined by met1 verticals over the gates, at least 0.48 um from any column or other vertical, so no
channel and no spine column is needed. The ladder gate is one poly net: the combs of all ladder pairs join a poly
spine on the left, whose one contact carries, in `dac5`, a vertical down to the calibration outputs in the driver
row. The rail's tracks run into the ring's met1 strap on the right.

## Pins

Every port leaves the cell on its bottom edge as a met3 pin over the guard ring, so a router reaches it from below
without crossing the cell. A pin starts at the cell's edge and reaches 0.75 um above the ring's outer edge. The
current and supply pins (`IREF`, `IOUT`, `DUMP`, `VCAS`, `VSS`, and `D`, `T` and `G` in `digimos5`) are 0.5 um
wide, `LAW` is 0.5 um wide as well, the trim pins 0.38 um, and the others 0.34 um, the least that encloses a via2.
The pins sit in the order of the driver row, because each hangs from its own metal:

- each switch gate pad takes a via1 and a met2 stub that runs down over the ring's met1 strap to a via2 under its
  pin, so a bit pin lies exactly under its pad;
- a gate net with several pads (`LAW`, and in `dac5` the trim word's `S1`, `S0`, `SB1` and `SB0`) takes a via stack
  on each pad up to a met4 line of its own, and its pin hangs from the first pad as one rectangle of met3 up to its
  via3. `LAW`'s line runs at the pads' height, with 0.5 um via3 pads, and each trim net's line 0.7 um higher than
  the one below it, reached by a 0.38 um met3 stub from each pad;
- `IREF`, `IOUT`, `DUMP` and `D` take a via2 on their driver-row track, `T` on a short track beside its column,
  `VCAS` a via1 and via2 on the cascode comb's contact, and `G` on the spine's contact; a met3 drop runs from there
  to the pin;
- `VSS` takes a via1 and via2 on the ring's bottom strap.

The driver row's tracks are 0.35 um apart, so that a via2 pad (0.28 um across) lands on a track with 0.14 um to
the tracks beside it. The router searches each track from its middle outwards for a place where the via2 pad keeps
0.14 um from every other net's met2 and the drop keeps 0.3 um from every other net's met3, and refuses a cell where
a port finds none. Nothing but the pin wiring uses met3 and met4, and the ring stays closed in li and met1. The
ring box of each cell is the same as before the pins (1910.9, 2305.3 and 1336.7 um2).

The pin tables below are printed by `python -m jestile.layout.report CONFIG --cell CELL --pins` (runs P, E and T); x
is the pin's centre from the ring's left edge. For `digimos5` run E gives the same positions as run P, and `LAW`
0.50 um wide where run P gave 0.34 um; the tables of `dac5` are run T's, with the trim pins.

Coarse `dac5` (run T):

| Pin | x (um) | Width (um) |
|---|---|---|
| VSS | 1.000 | 0.50 |
| C4 | 11.030 | 0.34 |
| CB4 | 11.810 | 0.34 |
| C1 | 36.680 | 0.34 |
| CB1 | 37.460 | 0.34 |
| S0 | 41.860 | 0.38 |
| SB0 | 42.640 | 0.38 |
| W2 | 46.040 | 0.34 |
| WB2 | 46.820 | 0.34 |
| IREF | 47.555 | 0.50 |
| DUMP | 52.305 | 0.50 |
| C3 | 53.030 | 0.34 |
| CB3 | 53.810 | 0.34 |
| W4 | 58.210 | 0.34 |
| WB4 | 58.990 | 0.34 |
| IOUT | 60.780 | 0.50 |
| W3 | 65.950 | 0.34 |
| WB3 | 66.730 | 0.34 |
| W1 | 71.130 | 0.34 |
| WB1 | 71.910 | 0.34 |
| W0 | 76.310 | 0.34 |
| WB0 | 77.090 | 0.34 |
| C0 | 80.210 | 0.34 |
| CB0 | 80.990 | 0.34 |
| S1 | 85.355 | 0.38 |
| SB1 | 86.135 | 0.38 |
| C2 | 91.875 | 0.34 |
| CB2 | 92.655 | 0.34 |
| LAW | 105.415 | 0.50 |
| VCAS | 113.485 | 0.50 |

Fine-trim `dac5` (run T):

| Pin | x (um) | Width (um) |
|---|---|---|
| VSS | 1.000 | 0.50 |
| C1 | 36.680 | 0.34 |
| CB1 | 37.460 | 0.34 |
| S0 | 41.860 | 0.38 |
| SB0 | 42.640 | 0.38 |
| W2 | 46.040 | 0.34 |
| WB2 | 46.820 | 0.34 |
| C4 | 53.030 | 0.34 |
| CB4 | 53.810 | 0.34 |
| W4 | 60.770 | 0.34 |
| WB4 | 61.550 | 0.34 |
| IOUT | 62.960 | 0.50 |
| IREF | 63.905 | 0.50 |
| W3 | 68.510 | 0.34 |
| WB3 | 69.290 | 0.34 |
| W1 | 73.690 | 0.34 |
| WB1 | 74.470 | 0.34 |
| W0 | 78.870 | 0.34 |
| WB0 | 79.650 | 0.34 |
| DUMP | 82.040 | 0.50 |
| C0 | 82.770 | 0.34 |
| CB0 | 83.550 | 0.34 |
| S1 | 86.670 | 0.38 |
| SB1 | 87.450 | 0.38 |
| C3 | 92.660 | 0.34 |
| CB3 | 93.440 | 0.34 |
| LAW | 106.200 | 0.50 |
| C2 | 127.250 | 0.34 |
| CB2 | 128.030 | 0.34 |
| VCAS | 133.350 | 0.50 |

`digimos5` (both configurations):

| Pin | x (um) | Width (um) |
|---|---|---|
| G | 0.955 | 0.50 |
| VSS | 1.760 | 0.50 |
| LAW | 40.060 | 0.50 |
| B2 | 43.490 | 0.34 |
| BB2 | 44.270 | 0.34 |
| T | 49.025 | 0.50 |
| B4 | 56.580 | 0.34 |
| BB4 | 57.360 | 0.34 |
| D | 58.775 | 0.50 |
| DUMP | 61.325 | 0.50 |
| B3 | 64.320 | 0.34 |
| BB3 | 65.100 | 0.34 |
| B1 | 69.670 | 0.34 |
| BB1 | 70.450 | 0.34 |
| B0 | 74.850 | 0.34 |
| BB0 | 75.630 | 0.34 |
| VCAS | 88.370 | 0.50 |

## Boundary and abutment

The cell's boundary (the `prBoundary` shape, and the LEF's SIZE) lies 0.135 um outside the guard ring's tap, and
the ring's P+ implant is drawn out to it. Every drawn layer lies inside the boundary, and every pin touches its
bottom edge. Two cells may therefore be abutted by their boundaries on any side: their implants meet and merge,
and their taps stand 0.27 um apart, the kit's tap spacing. `tests/test_pins.py` holds the layout's box to the
boundary and the tap to its 0.135 um, and `tests/test_lef.py` holds every pin to the bottom edge.

## The abstract

`make views` writes the LEF abstract of each signed-off cell with Magic's `lef write -hide` (`lef/lef.tcl`), after
setting each pin's direction and use with Magic's `port class` and `port use`:

| Pins | Direction | Use |
|---|---|---|
| `VSS` | inout | ground |
| `DUMP` | inout | power |
| `IOUT`, and `D` and `T` in `digimos5` | output | analog |
| `IREF` and `VCAS`, and `G` in `digimos5` | input | analog |
| the code, calibration and `LAW` pins | input | signal |

Magic's `-hide` obstructs each layer only over the extent of what is drawn on it, set back about 0.4 um from every
pin, and writes a pin's shape without the met3 over its via2. `python -m jestile.views.lef` therefore replaces both
from the layout: each pin becomes all of its net's met3 (the drop with its via2 landing, and `LAW`'s via3 pad),
and the obstructions cover li1, met1, met2, met4 and met5 over the whole cell and met3 over the whole cell but the
pin shapes, which they meet. Nothing is left open for routing over the cell, because a digital wire over nA gates and
ladder nodes couples straight into them, so no shield is drawn. The command refuses a layout that reaches outside
the boundary, a pin without a shape or listed twice, a size that is not positive, a pin with the wrong direction or
use, and any piece of metal on li1 to met5 that lies under no pin and no obstruction, measured by area.
`tests/test_lef.py` measures that area for every committed LEF against the drawn layout, since signoff's `lef`
check counts metal within two spacings of a pin or obstruction as covered (design review, case P7).

## The routed wrapper

`dac5_routed` (and `digimos5_routed` in the coarse run) shows that a router can reach every pin from outside,
against the committed abstract alone, and signoff holds the route against the real layout. `python -m
jestile.layout.routed route` writes a floorplan and a one-instance Verilog netlist, and `route/route.tcl` runs
OpenROAD on them with the kit's hd technology LEF and its standard tracks
(`libs.tech/openlane/sky130_fd_sc_hd/tracks.info`). The die leaves 10.12 um on either side of the cell, 12.8 um
below it and 12 um above it. Every signal port gets a met4 IO pin on the top edge, spread over the cell's width in the
order of the cell's pins, so that the short way to each runs over the cell. OpenROAD routes signal nets only, so
`VSS` and `DUMP` are special nets: each gets a 0.5 um special wire from an IO pin at a top corner, down the die's
side in met4, along the bottom in met3 on a track of its own, up in met4 to 1 um below its pin, and into the pin in
met3.

The global router's cells are 6.9 um square here (15 li1 pitches). The cell is placed with its bottom edge 1 um
below a cell boundary, because a pin whose global cell lies mostly over the obstructed block can only be left
across it; the script fails when that boundary is not where it should be. The detailed router runs one thread and at
most 16 iterations, and `route` refuses a route with any violation left. `make routed` then merges the route with the
cell's GDS in KLayout's LEF/DEF reader under the kit's `sky130A.map`: the technology LEF, the cell's LEF, and the
DEF with the cell taken from its GDS. KLayout places the foreign cell at the component's location, while LEF puts
the cell's own origin at the location plus the macro's ORIGIN (1.455, 15.275 um), so the merge moves the instance
there. `make check-route` refuses a wrapper whose placed cell differs from its GDS on any layer, whose route metal
lies inside the cell's boundary anywhere but on a pin of the cell, or that leaves a pin without a wire on it.
Signoff's DRC and LVS then hold the merged wrapper.

| Wrapper | Violations | Wire length (um) |
|---|---|---|
| `dac5_routed`, coarse (run W) | 0 | 2689 |
| `digimos5_routed` (run W) | 0 | 1693 |
| `dac5_routed`, fine-trim (run W) | 0 | 3120 |
| `dac5_routed`, coarse, with the series trim (run TW) | 0 | 3460 |
| `dac5_routed`, fine-trim, with the series trim (run TW) | 0 | 3677 |

Each route reaches its pins from below: a met3 stub into the pin from a jog in met1, met2 or met3 in the channel
under the cell, the nets running up the die's sides to the top edge.

## Drivers

Each branch has a switch pair (0.42 by 0.5 um) and a cascode of its weight in 0.5 um units, drawn as few wide
fingers. The driver row places each branch's group under its branch drain in the ladder rows, so that the vertical
from the ladder lands on the cascode's drain column.

| Branch | Cascode | Fingers |
|---|---|---|
| 16 | 8 um | four of 2 um |
| 8 | 4 um | two of 2 um |
| 4 | 2 um | two of 1 um |
| 2 | 1 um | two of 0.5 um |
| 1 and termination | 0.5 um | one of 0.5 um |

Each series element of the calibration ladder (and of the `digimos5` ladder) carries one option finger (1.28 um, and
1.92 um in `digimos5`), whose drain reaches the upper ladder node through a switch on `LAW` in the driver row. Each
series element of the `dac5` output ladder carries two trim fingers of 0.64 and 1.28 um instead, each with a switch
pair in the driver row: the switch on `S0` or `S1` joins the finger's drain to the upper ladder node, and the one on
`SB0` or `SB1` ties it to the lower node, to the finger's own source. The trim fingers take four more slots in the
output rows (two a row, 130.6 um long against 117.0 um, run T), and the switch pairs and the tracks of their nodes make the
driver row 1.1 um taller. Every switch gate has a pad of its own; the pads of one gate net are joined in met4 (Pins).

## Area

The specification's area row holds `dac5` to 2500 um2. Signoff's box is the cell's boundary, 0.135 um beyond the
ring's tap on each side, where the ring's implant ends (it was 0.13 um before run E, with the boundary on the tap).

| Cell | Ring box (um2, run R) | Cell box (um2, runs E and T) | Gate area (um2, runs R and T) | Gate density of the cell box (runs E and T) |
|---|---|---|---|---|
| `dac5`, coarse, before the trim | 1911 | 1947.5 | 975.8 | 0.501 |
| `dac5`, coarse, with the trim | | 2255.4 (133.03 by 16.95 um) | 978.3 | 0.434 |
| `digimos5` | 1337 | 1372.0 | 583.4 | 0.425 |
| `dac5`, fine-trim, before the trim | 2305 | 2348.6 | 1068.3 | 0.455 |
| `dac5`, fine-trim, with the trim | | 2444.3 (144.00 by 16.98 um) | 1070.9 | 0.438 |

The trim costs the coarse cell 308 um2, because its output rows set its width, and the fine-trim cell 96 um2 of
height only, because its calibration rows are longer than the trimmed output rows; fine-trim keeps 56 um2 under the
area row.

The coarse `dac5` by part (run R; the cell box of run E is 119.41 by 16.31 um):

| Part | Fingers | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|---|
| output rows | 36 | 117.0 | 2 x 3.00 | 700 |
| calibration rows | 36 | 116.5 | 2 x 2.00 | 465 |
| driver row with its gate contacts | 52 | 102.6 | 2.58 | 265 |
| combs, spine, contacts, gaps and ring | | | | 480 |
| ring box | 124 | 119.14 | 16.04 | 1911 |

The first digi-MOS took 2414.5 um2 for one ladder at a gate density of 0.20. Its pitches were above the kit's
minimum, its driver row had a channel of fifteen met2 tracks, and a met1 spine joined the rows.

## Fine-trim

The fine-trim calibration ladder has 6 bits: seven shunt units, five series elements and five option fingers, 39
fingers, plus four dummies. Both configurations were floorplanned with the same tiler before the fine-trim cell was
chosen. Kept in its own two rows and balanced by finger count (22 and 21 fingers with the dummies), the calibration
ladder makes those rows 141.6 um long, and the cell 143.7 um wide and 2347 um2 by signoff's box (runs R and F),
about 6 % under the area row. It is clean in DRC and LVS as drawn (run F). So neither way out of the plan is
needed: the calibration unit stays 4 um wide, which keeps the `cal_holds` stretch row at its 1.28 % ratio drift,
and the calibration fingers stay out of the output rows. Sharing the output rows at 20 slots a row remains the
fallback, at about 130 um of width and some 200 um2 less. The coarse layout is the same tiler and floorplan with
shorter calibration rows, so the two stay compatible. Both variants are now signed off in CI, where the fine-trim
`dac5` measures 2347.0 um2 as well (README, Figures).

## Gradient

The output ladder's series elements are drawn as their two units, placed in point symmetry about the centre of the
two output rows, so a linear threshold gradient in x or y cancels in every series element. The shunt units, whose
two fingers share a drain, are placed from the centre outwards by weight, the MSB in the middle of the upper row and
the next in the middle of the lower row. The ladder model gives the systematic change in DNL from the finger
positions of the placement, under the symmetric weak-inversion law with n = 1.636 at 27 C.

| Ladder | Gradient of 0.1 mV/um | Largest change (LSB) | At the step | Change at 15 to 16 (LSB) |
|---|---|---|---|---|
| first `digimos5`, one block per element in bit order (commit 11c6569) | along the rows | +0.891 | 15 to 16 | +0.891 |
| first `digimos5` (commit 11c6569) | across the rows | -0.084 | 7 to 8 | -0.034 |
| `digimos5`, and the `dac5` output ladder before the trim, LAW low (run D) | along the rows | +0.161 | 11 to 12 | -0.046 |
| the same (run D) | across the rows | -0.072 | 15 to 16 | -0.072 |
| the `dac5` output ladder before the trim, LAW high (run D) | along the rows | +0.171 | 3 to 4 | -0.090 |
| `dac5` output ladder with the trim, word 0 (run T) | along the rows | +0.172 | 11 to 12 | +0.091 |
| the same (run T) | across the rows | -0.072 | 15 to 16 | -0.072 |
| `dac5` output ladder with the trim, word 3 (run T, `--options`) | along the rows | +0.198 | 19 to 20 | +0.119 |
| `dac5` calibration ladder, LAW low (run D) | along the rows | +1.158 | 15 to 16 | +1.158 |

The first two rows are `python -m jestile.gradient configs/coarse.toml` on the tiler of commit 11c6569. The
`digimos5` now drawn has the same output ladder as `dac5`. The model is compared with a closed-form solve of a
two-bit ladder in `tests/test_gradient.py`. A plausible gradient is one to two orders of magnitude below 0.1 mV/um.
The calibration ladder keeps its elements in bit order, because it has no room for the extra tracks in its 2 um
rows; its gradient moves only the calibration steps.

## Faults of the layout

Signoff plants each of these in a copy of the project in every CI run. Run C caught the first five; the pins
blocked and abstract open faults are caught as listed since commit 6c5225c (run C5 of the README), and the trim
switch open fault since the commit that brings the series trim. With the trim, the pins blocked fault draws every
joined gate net in met2, because `LAW`'s pads alone no longer straddle a bit pin in the coarse cell.

| Fault | Patch | Caught by |
|---|---|---|
| branch short | the verticals of `out_d1` and `out_d2` joined by a met2 wire across the calibration comb zone | `lvs` |
| calibration switch open | the column of the branch-2 calibration switch to `IREF` left out | `lvs` |
| ring tap removed | the third tap segment of the ring left out | the ring check |
| ring implant gap | 1 um of the ring's P+ implant left out on its top side | the ring check |
| ring strap break | 1 um of the ring's li and met1 strap left out on its top side, with the contacts under it | the ring check |
| trim switch open | the column of the trim switch that joins the 1/3 finger of the second output series element to `out_n3` left out | `lvs` |
| pins blocked | every gate net with several pads drawn again as a met2 line at the height of the gate pads, over the bit pins' stubs | `lvs` of `dac5` |
| abstract open | the met3 to met5 obstructions of the committed `dac5` LEF cut back to the band of the pin drops, met4 to the joined gate-net lines | `make check-route`: the route crosses the cell |
