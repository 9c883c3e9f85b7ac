# dolay

dolay is a Tcl package of programmable delay cells for 2-phase bundled-data pipelines on
sky130A. The cells sit in the unithd row of sky130_fd_sc_hd, abut its cells and are drawn
in batch by Magic from a layout recipe per cell. Each cell delays a request A to X by an
amount set by a 4-bit code on S3 to S0.

## 1. Commands

The main job builds every drawn cell and its views under `build/`:

    make

The tests run the package's own tests, rebuild every drawn cell from source, run the
sign-off and print the open items:

    make test

`.ci/run` installs what it uses and calls `make test`. `make views` copies the freshly
built LEF files into the committed `lef/`.

## 2. Tools

The project needs Magic 8.3, ngspice 45, OpenROAD, GNU make, tclsh with tcllib, the
sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` and the
machine's `signoff` command. `signoff` is the project's sign-off. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in
`signoff/pending` with its reason.

In Magic, started with
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`,
a cell is built with:

    source dolay.tcl
    dolay::build dlcs1_1

## 3. Cells

The cells drawn so far are listed in the following table. The width and area come from
`make cells` and `signoff run signoff/dolay.toml` at commit ec92e34.

| Cell | Function | Width (um) | Area (um2) | Sign-off |
|---|---|---|---|---|
| dlcs1_1 | one current-starved inverter (CSI) on N1, shunt capacitors, completion path and a restoring inverter | 27.14 | 73.82 | drc, abutment, lvs, pex, lef, original, logic, dlcs1_1_settle |

The pins of the programmable cells are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| A | input | request in |
| X | output | delayed request, X = A for every legal code |
| S3 to S0 | input | code, S3 most significant |
| VPWR, VGND, VPB, VNB | supply | rails and wells |

Code 0 is the fastest and the delay rises with the code. Code 15 turns every source off
and is illegal. The cells are tapless and rely on the row's `tapvpwrvgnd_1` cells.

N1 of dlcs1_1 carries an NMOS and a PMOS capacitor, because without them N1 takes most
of its swing at once from the virtual rails and the code hardly changes the delay. The
step from code 7 to 8 still lowers the delay. It is described in `doc/design_review.rst`
and stands in `signoff/pending`.

## 4. Completion path

Once an edge of N1 has passed the restoring inverter, a hold device drives N1 the rest of
the way to its rail and keeps it there until A moves again. A request that follows the
previous X closely therefore starts from the same node state as one from rest. The path
is drawn by the package's `completion` recipe command, which later CSI cells reuse, and
is made of the devices in the following table.

| Devices | Function | Sizes (W/L um) |
|---|---|---|
| AB inverter | AB = !A | P 0.45/0.15, N 0.69/0.15 |
| NAND2 | G = !(AB & N1), low threshold on N1 | P 2 x 0.45/0.15, N 2 x 0.69/0.15 in series |
| NOR2 | H = !(AB \| N1), high threshold on N1 | P 2 x 0.95/0.15 in series, N 2 x 0.5/0.15 |
| PMOS hold | N1 to VPWR while G is low | 2 x 0.95/0.15 |
| NMOS hold | N1 to VGND while H is high | 2 x 0.5/0.15 |

The hold devices let go one inverter and one gate delay after A moves, so the next edge
is held for that time. Because an edge from rest is held for the same time, the settled
and the next delay agree. The plan's series pairs on A and X were tried first and are
compared in `doc/design_review.rst`, section 5.

The settle bench runs every legal code of a cell at the corner's supply in one ngspice
session, with A driven through `sky130_fd_sc_hd__buf_1` and X loaded by four
`sky130_fd_sc_hd__inv_1`. For each code it measures the rise and fall delay from rest,
then places the next A edge 0.5 ns after X and measures that edge. It prints a table per
code and `settle_short_pct`, the largest shortfall of a next delay against the settled
one over codes and edge orders. signoff runs it on the extracted cell as the bench
`settle_dlcs1_1`, and the project's row `dlcs1_1_settle` holds the figure to at most 2%
at tt and ss:

    tclsh benches/settle.tcl dlcs1_1

The bench gave the figures below at commit ec92e34 (`signoff run signoff/dolay.toml`).

| Corner | settle_short_pct | Worst code and order | Code 0 rise/fall (ns) | Code 7 rise/fall (ns) | Code 14 rise/fall (ns) |
|---|---|---|---|---|---|
| tt | 0.099 | 8, fall-first | 0.717/1.917 | 0.986/2.963 | 3.526/15.761 |
| ss | 0.156 | 8, fall-first | 1.260/3.297 | 1.769/4.970 | 6.334/26.048 |

The fault `weak_hold_gate` (`tests/faults/weak_hold_gate.patch`) draws the NMOS of the
A inverter and of the G decoder at 0.42 um in both layout and schematic. drc and lvs
still pass, and signoff's fault run shows the row failing, because the late PMOS hold
gave 2.66% at ss (0.26% at tt). `reports/spacing.md` gives the shortfall against the
spacing of A edges on the schematic at code 11, with and without the completion path.

## 5. Schematic bench

A cell's schematic is sized with the schematic bench before its layout is drawn. The
bench converts `cells/CELL.cdl` into an ngspice netlist and runs every legal code at
tt and ss, one ngspice session per corner, with the driver and load of the settle
bench. For each code it measures the rise and fall delay from A to X, 50% to 50%, from
rest:

    tclsh benches/schematic.tcl CELL

A transient starts with a 40 ns window and grows it fourfold at most three times, so an
edge that has not arrived within 2.56 us fails the bench and names its code. The bench
prints a table per corner, each figure as a `corner.name = value` line and a PASS or
FAIL line per target, and it exits non-zero when a target fails. Its run folders are
placed under `build/schematic/`.

The figures and their targets are listed in the following table. The mismatch target
is half the limit of the specification's rf row, because layout adds its own
imbalance.

| Figure | Meaning | Target | Corners |
|---|---|---|---|
| tpd_min_ns | fastest code, mean of rise and fall | at most 1.0 ns | tt |
| tpd_max_ns | slowest legal code, mean of rise and fall | at least 4.0 ns | tt |
| range_ratio | slowest over fastest | at least 4 | tt, ss |
| rf_code0_pct | \|rise - fall\| over their mean at code 0 | at most 1.5% | tt, ss |
| weight_order | 1 when the delays of codes 8, 4, 2, 1 and 0 fall in that order | reported | tt, ss |
| nonmono_steps, falling_steps | steps to the next code whose delay falls | reported | tt, ss |

The sized dldc4_1 schematic gave the figures in the following table
(`tclsh benches/schematic.tcl dldc4_1`, and `benches/settle.tcl` on the converted
schematic for the settle figure).

| Corner | Code 0 rise/fall (ns) | rf_code0_pct | Code 14 (ns) | range_ratio | Falling steps | settle_short_pct |
|---|---|---|---|---|---|---|
| tt | 0.892/0.884 | 0.83 | 5.104 | 5.75 | 1-2, 3-4, 5-6, 7-8, 11-12 | 0.091 |
| ss | 1.530/1.524 | 0.36 | 8.731 | 5.72 | 1-2, 3-4, 5-6, 7-8, 11-12 | 0.203 |

Every target passes, and the single-bit order does not hold, because code 2 is 12 ps
faster than code 1 at tt. Charge held in the channels of the long sources reaches N1
and N2 when a switch closes, and only a larger shunt capacitor outweighs it, at the
cost of the fastest delay. `doc/design_review.rst`, section 6, gives the trade-off.

## 6. Pins

Every signal pin is a vertical li1 strip at least 0.17 um wide, centred on an li1 x
track of the sky130hd platform (x = 0.23 + 0.46k um in cell coordinates) and long
enough to hold the router's li1 to met1 via on at least three met1 tracks
(y = 0.17 + 0.34k um). The grid is the same in every flip of the row. A recipe draws a
pin with `pin NAME X Y1 Y2`, which refuses a strip off the x tracks or one that holds
fewer than three vias. An access point counts only where no met1 of the cell comes
within 0.255 um in y or 0.285 um in x of it, so virtual rails that cross a pin column are
drawn with `rail X1 X2 Y1 Y2`, which narrows them beside the points of the pins drawn
before it.

The pin access bench places every drawn cell in an N and an FS row in OpenROAD, runs
the detailed router's pin access on the committed LEF files and prints the on-grid
access points of each signal pin and their fewest, `min_access_points`:

    openroad -exit -no_init -threads 1 benches/pins.tcl

It writes its report and the OpenROAD log to `$SIGNOFF_DIR`, or else to a new folder
under `build/pins/`. A point is on the grid when it lies on an li1 x track and on a met1
y track. signoff runs it as the bench `pins` but voids its figure, because the bench
reads no netlist, so `tests/pins.test` holds the figure to the specification's
`pin_access` row. The bench gave the access points below for dlcs1_1 at commit ec92e34,
the same in N and FS rows.

| Pin | On-grid access points | Strip (um) |
|---|---|---|
| A | 4 | x 15.41, y 0.765 to 1.955 |
| S0 | 4 | x 11.73, y 0.765 to 1.955 |
| S1 | 4 | x 6.67, y 0.765 to 1.955 |
| S2 | 4 | x 3.45, y 0.765 to 1.955 |
| S3 | 6 | x 0.23, y 0.425 to 2.295 |
| X | 6 | x 26.45, y 0.255 to 2.465 |

The strips of S2, S1 and S0 run over the middle of their long PMOS and NMOS source
gates. The 0.60 um S3 gate leaves no room beside the strip for the SB poly contact, so
S3 has its own column at the left edge, and A has its own column before the switch pair.

## 7. Build checks

A build fails and removes the views of its cell when gencell draws a device other than
the recipe asks, or when the LEF just written lacks a port of the schematic. gencell
raises a width or length under the minimum to the minimum with no more than a printed
warning, and it draws widths and lengths on a 10 nm grid, so W 0.425 um is refused too.
Magic's LEF writer leaves out a port whose label lies on no li1, again without an
error.

## 8. Departures from minimum size

The PMOS current sources of the CSI are 0.45 um wide rather than the minimum 0.42 um.
The ss model of `sky130_fd_pr__pfet_01v8_hvt` stops ngspice with "Pclm is not positive"
at W 0.42 um for L 0.45 to 0.60 um, which would abort every ss run of the cell. The test
`tests/models.test` runs `op` on every device size a drawn cell uses at tt and ss, and
shows the failing size.

## 8. Well ties

A cell wider than 27.14 um (59 sites) carries its own well ties, since the block's tap
cells can't reach its middle. The recipe command `tie X` draws a tie column in the site
whose left edge is at X, on the 0.46 um site grid, at either cell edge or anywhere
between. The column holds an ntap with li1 up to the VPWR rail and a ptap with li1 down
to the VGND rail. The row's psdm and nsdm bands are drawn in pieces around each column,
and the column carries nsdm over its ntap and psdm over its ptap. Along the top and
bottom edges the column keeps the row's own implant in the 0.19 um strips that the
flipped row beyond shares, and hvtp runs on over the column, as in the kit's tap cells.
The cell edges therefore stay as the row table gives them.

The shapes of a column are listed in the following table, with x from its left edge.

| Shape | x (um) | y (um) |
|---|---|---|
| nsdm | 0 to 0.46 | -0.19 to 0.19 and 1.395 to 2.53 |
| psdm | 0 to 0.46 | 0.19 to 0.975 and 2.53 to 2.91 |
| ntap | 0.145 to 0.315 | 1.52 to 2.40 |
| ntap contacts | 0.145 to 0.315 | 1.64 to 1.81 and 2.11 to 2.28 |
| li1 to VPWR | 0.145 to 0.315 | 1.56 to 2.72 |
| ptap | 0.145 to 0.315 | 0.32 to 0.85 |
| ptap contact | 0.145 to 0.315 | 0.50 to 0.67 |
| li1 to VGND | 0.145 to 0.315 | 0 to 0.75 |

An li1 wire may cross the column between y 0.92 and 1.39 um. The build checks the ties
of a cell against the rules in the following table and fails with the rule named.

| Rule | Limit |
|---|---|
| Width of a cell without ties | at most 27.14 um |
| Tie centre to tie centre | at most 14 um (13.80 um on the site grid) |
| Cell edge to the nearest tie centre | at most 7 um (6.67 um on the site grid) |
| Device diffusion to a tie column | at least 0.13 um (`dolay::row::tie_clear`) |
| Tie column | on the site grid, inside the cell, clear of every other column |

The clearance comes from n/psd.7, which keeps an implant 0.13 um from diffusion of the
opposite kind. Neither Magic's rules nor the KLayout deck check it, so the build looks
for device diffusion in the span that `tie` returns. A tie joins VPB to VPWR and VNB to
VGND, and Magic's LEF writer gives ports on one net a single PIN. The LEF is therefore
written with the tie contacts lifted, and keeps all four supply pins. LVS sees the same
joins, so the schematic of a tied cell must make them too.

## 9. Open items

`signoff/pending` holds every open item, one row with its reason. It holds the cells,
views, benches, faults and specification rows that are not built yet. No release is cut
while it holds a row.
