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

A build fails and removes the views of its cell when gencell draws a device other than
the recipe asks, or when the LEF just written lacks a port of the schematic. gencell
raises a width or length under the minimum to the minimum with no more than a printed
warning, and it draws widths and lengths on a 10 nm grid, so W 0.425 um is refused too.

The pin access bench places every drawn cell in an N and an FS row in OpenROAD, runs
the detailed router's pin access on the committed LEF files and prints the on-grid
access points of each signal pin and their fewest, `min_access_points`:

    openroad -exit -no_init -threads 1 benches/pins.tcl

It writes its report and the OpenROAD log to `$SIGNOFF_DIR`, or else to a new folder
under `build/pins/`. A point is on the grid when it lies on an li1 x track and on a
met1 y track of the sky130hd platform. signoff runs it as the bench `pins` but voids
its figure, because the bench reads no netlist, so `tests/pins.test` holds the figure
to the specification's `pin_access` row.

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
`make cells` and `signoff run signoff/dolay.toml` at commit d312a25.

| Cell | Function | Width (um) | Area (um2) | Sign-off |
|---|---|---|---|---|
| dlcs1_1 | one current-starved inverter (CSI), shunt capacitors and a restoring inverter | 19.78 | 53.80 | drc, abutment, lvs, pex, lef, original, logic |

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

## 4. Departures from minimum size

The PMOS current sources of the CSI are 0.45 um wide rather than the minimum 0.42 um.
The ss model of `sky130_fd_pr__pfet_01v8_hvt` stops ngspice with "Pclm is not positive"
at W 0.42 um for L 0.45 to 0.60 um, which would abort every ss run of the cell. The test
`tests/models.test` runs `op` on every device size a drawn cell uses at tt and ss, and
shows the failing size.

## 5. Open items

`signoff/pending` holds every open item, one row with its reason. It holds the cells,
views, benches, faults and specification rows that are not built yet. No release is cut
while it holds a row.
