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
`make cells` and `signoff run signoff/dolay.toml` at commit 8cc457f.

| Cell | Function | Width (um) | Area (um2) | Sign-off |
|---|---|---|---|---|
| dlcs1_1 | one current-starved inverter (CSI), shunt capacitors and a restoring inverter | 21.62 | 58.81 | drc, abutment, lvs, pex, lef, original, logic |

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
of its swing at once from the virtual rails and the code hardly changes the delay. Two
code steps still lower the delay (3 to 4 and 7 to 8), and a request that follows the
previous one closely is delayed less than a settled one. Both are described in
`doc/design_review.rst` and stand in `signoff/pending`.

## 4. Pins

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
`pin_access` row. The bench gave the access points below for dlcs1_1 at commit 2ceb8e4,
the same in N and FS rows.

| Pin | On-grid access points | Strip (um) |
|---|---|---|
| A | 4 | x 15.41, y 0.765 to 1.955 |
| S0 | 4 | x 11.73, y 0.765 to 1.955 |
| S1 | 4 | x 6.67, y 0.765 to 1.955 |
| S2 | 4 | x 3.45, y 0.765 to 1.955 |
| S3 | 6 | x 0.23, y 0.425 to 2.295 |
| X | 6 | x 20.93, y 0.255 to 2.465 |

The strips of S2, S1 and S0 run over the middle of their long PMOS and NMOS source
gates. The 0.60 um S3 gate leaves no room beside the strip for the SB poly contact, so
S3 has its own column at the left edge, and A has its own column before the switch pair.

## 5. Build checks

A build fails and removes the views of its cell when gencell draws a device other than
the recipe asks, or when the LEF just written lacks a port of the schematic. gencell
raises a width or length under the minimum to the minimum with no more than a printed
warning, and it draws widths and lengths on a 10 nm grid, so W 0.425 um is refused too.
Magic's LEF writer leaves out a port whose label lies on no li1, again without an
error.

## 6. Departures from minimum size

The PMOS current sources of the CSI are 0.45 um wide rather than the minimum 0.42 um.
The ss model of `sky130_fd_pr__pfet_01v8_hvt` stops ngspice with "Pclm is not positive"
at W 0.42 um for L 0.45 to 0.60 um, which would abort every ss run of the cell. The test
`tests/models.test` runs `op` on every device size a drawn cell uses at tt and ss, and
shows the failing size.

## 7. Open items

`signoff/pending` holds every open item, one row with its reason. It holds the cells,
views, benches, faults and specification rows that are not built yet. No release is cut
while it holds a row.
