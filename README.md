# dolay

dolay is a Tcl package of programmable delay cells for 2-phase bundled-data pipelines on
sky130A. The cells sit in the unithd row of sky130_fd_sc_hd, abut its cells and are drawn
in batch by Magic from a layout recipe per cell. Each cell delays a request A to X by an
amount set by a 4-bit code on S3 to S0.

## 1. Commands

The main job builds every drawn cell and its views under `build/`:

    make

The tests rebuild every drawn cell from source and the routed block, run the package's
own tests and the sign-off, and print the open items:

    make test

`.ci/run` installs what it uses and calls `make test`, which also builds the routed
block of section 13 with `make block` before the sign-off. `make views` copies the
freshly built LEF files into the committed `lef/`. `make sweep` extracts every drawn cell with
`signoff extract` and runs the code sweep of section 12 on it at tt and ss.

## 2. Tools

The project needs Magic 8.3, ngspice 45, OpenROAD, Yosys, KLayout, GNU make, tclsh with tcllib, the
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

The cells drawn so far are listed in the following table. The widths and areas come
from `make cells` and `signoff run signoff/dolay.toml`, dlcs1_1 at commit f4c71da and
dldc4_1 at commit 6eac2cb.

| Cell | Function | Width (um) | Area (um2) | Sign-off |
|---|---|---|---|---|
| dlcs1_1 | one current-starved inverter (CSI) on N1, shunt capacitors, completion path and a restoring inverter | 27.14 | 73.82 | drc, abutment, lvs, pex, lef, original, logic, dlcs1_1_settle, dlcs1_1_near, dlcs1_1_order |
| dldc4_1 | two CSIs in series (N1 and N2), each with shunt capacitors, completion path and virtual rail clamps, own well ties | 71.76 | 195.19 | drc, abutment, lvs, pex, lef, original, logic, dldc4_1_settle, dldc4_1_slow, dldc4_1_range, dldc4_1_rf, dldc4_1_vsdr_rf, dldc4_1_near, dldc4_1_order |

The measured delay range of each drawn cell is listed in the following table, as the
mean of rise and fall on the extracted cell with the study's driver and load (section
12), from the sweep benches of `signoff run signoff/dolay.toml`, dlcs1_1 at commit
a59e8df and dldc4_1 at commit 6eac2cb.

| Cell | Corner | Fastest code (ns) | Slowest code (ns) | Slowest over fastest |
|---|---|---|---|---|
| dlcs1_1 | tt | 1.317 | 9.644 | 7.32 |
| dlcs1_1 | ss | 2.279 | 16.191 | 7.11 |
| dldc4_1 | tt | 1.437 | 8.188 | 5.70 |
| dldc4_1 | ss | 2.497 | 14.354 | 5.75 |

The pins of the programmable cells are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| A | input | request in |
| X | output | delayed request, X = A for every legal code |
| S3 to S0 | input | code, S3 most significant |
| VPWR, VGND | supply | rails |
| VPB, VNB | supply | wells, on the tapless cells only |

Code 0 is the fastest and the delay rises with the code. Code 15 turns every source off
and is illegal. dlcs1_1 is tapless and relies on the row's `tapvpwrvgnd_1` cells.
dldc4_1 is wider than the tap gap and ties its own wells (section 10), so, like the
kit's tap cells, it has no VPB or VNB pin and its devices have their bodies on the rails.

N1 of dlcs1_1 carries an NMOS and a PMOS capacitor, because without them N1 takes most
of its swing at once from the virtual rails and the code hardly changes the delay. The
step from code 7 to 8 still lowers the delay. It is described in `doc/design_review.rst`
and stands in `signoff/pending`.

## 4. dldc4_1

dldc4_1 is the series pair of directly controlled CSIs of the delay-element paper
(Sec. III, Fig. 3a): A, IV1, CSI1, N1, IV0, IV2, CSI2, N2, IV3, X. Each edge of X passes
one PMOS-limited and one NMOS-limited CSI, so rise and fall balance without a
restoring stage of their own. Each CSI has its own eight sources, and four code
inverters serve both. Its devices are listed in the following table.

| Devices | Function | Sizes (W/L um) |
|---|---|---|
| PMOS sources | S3 to S0, per CSI | 0.45/0.60, 0.45/1.20, 0.45/2.40, 0.45/4.80 |
| NMOS sources | SB3 to SB0, per CSI | 0.42/0.60, 0.42/1.20, 0.42/2.40, 0.42/4.80 |
| Code inverters | SB = !S | P 0.45/0.15, N 0.42/0.15 |
| CSI switches | A1 on CSI1, C1 on CSI2 | P 2 x 0.45/0.15, N 2 x 0.42/0.15 |
| IV1, IV2 | drivers of the switches | P 2 x 0.65/0.15 on IV1 (trim), 2 x 0.95/0.15 on IV2, N 0.45/0.15 |
| IV0, IV3 | loads of N1 and N2 | P 2 x 0.95/0.15, N 0.55/0.15 |
| Shunt capacitors | on N1 and on N2 | P 0.95/0.60, N 0.55/0.50 |
| Rail clamps | VP1 and VN1 on A, VP2 and VN2 on B1 | P 0.95/0.15, N 0.45/0.15 |
| Completion paths | on N1 and on N2 (section 5) | gates and NOR 0.45, holds 2 x 0.45 |

Each virtual rail has a clamp that holds it at its supply while its switch is open. The
clamp is gated by the input of the driver of that switch, so it lets go one driver delay
before the switch closes. The charge that an opening switch leaves on a rail with one
long source on otherwise stays there until the next edge, and without clamps the next
edge at code 14 came 2.8% early at tt. With the code pin bank the recovery of VP2 after
an edge also coupled into VP1 once its clamp had let go, and the VP1 line was kept to
the supply side of its contacts. The completion paths take their inverse input
from their own inverter (AB1 = !A1, AB2 = !C1), as on dlcs1_1.

The cell is laid out as two halves that are mirror images about its middle. From the
left edge, the half of CSI1 holds the completion path of N1, the shunt capacitors, IV0,
pin A, IV1 beside the CSI1 clamps and the CSI1 switch. The side of CSI1 follows with
pins S3 and S1, their inverters and the sources of S3 and S1 for both CSIs. A tie column
in the middle of the cell parts it from the side of CSI2 (sources, inverters and pins of
S0 and S2) and from the half of CSI2, which is drawn as the mirror image of the half of
CSI1 with pin X in place of pin A. The IV1 strip is narrower than the IV2 strip by the
trim, and the clamps have strips of their own in both halves. Each switch has two
fingers with the node in the middle and its virtual rails on both ends.

Every PMOS source stands over the NMOS source of the same bit and length, and the two
sources of a bit, one for each CSI, share a supply column. Each virtual rail therefore
contacts two source columns on its own side and two on the other, so VP1 and VP2 have
the same columns and junction area, and so do VN1 and VN2. The short bits (S3 and S2)
are the outer ones of each side, which keeps the P rails and the N rails of the two CSIs
within 1.2 um of each other in length. VP1 and VN1 run on met1 over their contacts at
y 2.225 and 0.50 um, and VP2 and VN2 one track into the channel at 1.87 and 0.85 um.
B1 and the inverted code of each side's inner bit exchange the tracks at 1.53 and
1.195 um in the middle of the cell, so that VP2 and VN2 each run beside B1 over one side.

Each code line leaves its pin on poly, passes the other inverter of its side on met1 and
reaches its PMOS gates on a poly lane under the P strip. The inverted code of the outer
bit runs on a poly lane over the N strip, that of the inner bit on met1 to a contact
beside its gates. The rails and B1 pass the code pins in li1, VP above the strips and VN
and B1 below them, as N1, A1 and B1 pass pin A. No met1 of the cell but the VPWR and
VGND rails comes within 0.285 um in x of a pin track, so the router's via fits on every
point of a strip. The wiring capacitance of the nets of the two halves, from
`signoff extract`, is listed in the following table (the code pin bank at commit
b16fabc, the mirrored halves at commit 6eac2cb).

| Net | Pin bank (fF) | Mirrored (fF) | Net | Pin bank (fF) | Mirrored (fF) |
|---|---|---|---|---|---|
| VP1 | 10.10 | 7.66 | VP2 | 10.55 | 7.49 |
| VN1 | 15.15 | 7.66 | VN2 | 5.43 | 7.64 |
| N1 | 5.01 | 5.19 | N2 | 4.29 | 5.20 |
| A1 | 3.09 | 3.39 | C1 | 1.30 | 3.38 |

B1 runs from IV0 across both sides to IV2 and the CSI2 clamps and carries 11.13 fF
(14.65 fF with the pin bank). It is the one net that the halves do not share alike,
and it couples into VN2 and VP2 by 2.12 and 1.42 fF against 0.41 and 0.36 fF into VN1
and VP1. VP1 and VP2 couple by 1.92 fF, and VN1 and VN2 by 1.94 fF. The cell carries
seven tie columns, with left edges at 6.44, 16.10, 26.22, 32.66, 44.16, 55.20 and
64.86 um.

The schematic was sized with the schematic bench (section 6) before layout, against
the targets of the specification's dldc4_1_fast and dldc4_1_slow rows at tt. The
extracted cell is slower, because the schematic has no wiring and no junction
capacitance. The delays of both, from the schematic bench and from the settle bench on
the netlist that `signoff extract` writes, are listed in the following table (commit
f4c71da), with those of the extracted cell after the code pin bank (settle bench of
`signoff run`, commit e1e97fe) and with the mirrored halves (commit 6eac2cb).

| Netlist | Corner | Code 0 rise/fall (ns) | Code 7 rise/fall (ns) | Code 14 rise/fall (ns) | Slowest over fastest |
|---|---|---|---|---|---|
| schematic | tt | 0.990/0.981 | 1.504/1.477 | 6.175/6.087 | 6.22 |
| schematic | ss | 1.702/1.696 | 2.553/2.519 | 10.531/10.421 | 6.16 |
| extracted | tt | 1.565/1.538 | 2.227/2.216 | 7.564/7.721 | 4.93 |
| extracted | ss | 2.737/2.696 | 3.872/3.859 | 13.521/14.035 | 5.07 |
| extracted, pin bank | tt | 1.602/1.579 | 2.242/2.233 | 6.927/6.921 | 4.35 |
| extracted, pin bank | ss | 2.801/2.768 | 3.915/3.917 | 12.652/12.660 | 4.54 |
| extracted, mirrored | tt | 1.448/1.426 | 2.153/2.145 | 8.235/8.142 | 5.70 |
| extracted, mirrored | ss | 2.515/2.480 | 3.695/3.688 | 14.325/14.382 | 5.75 |

The extracted code 0 is 1.44 ns at tt, over the 1.0 ns of the specification's
dldc4_1_fast row, and the sweep bench measures it so (section 12). The PMOS sources at
0.45 um and the junction and wiring capacitance of N1, N2, B1 and the virtual rails set
that delay, and the attempts to lower it are compared in `doc/design_review.rst`,
section 8. On the extracted cell the single-bit steps are ordered S3 > S2 > S1 > S0 > 0
at tt and ss, with code 2 at least 23 ps over code 1, and the steps from code 3 to 4 and
from 7 to 8 lower the delay. With the study's driver and load (section 12), rise and
fall lie within 1.54% of each other at every code at tt and within 1.42% at ss, and
their VSDRs within 1.42% at tt and 4.14% at ss (11.81% and 9.55% with the code pin
bank). At ss the rise has the larger VSDR at every code, by 2.6 to 4.1%, against at most
0.95% on the schematic. The IV1 trim sets this balance for four `inv_1` on X. With one
`dlrtp_1` D pin and no wire on X, as in the block, rise and fall lie more than 3% apart
at tt and ss and their VSDRs more than 5% apart. With sixteen `inv_1` on X, rise and
fall lie more than 3% apart at tt and ss.

Two planted faults change the layout recipe alone, and `lvs` catches both. Two more
change layout and schematic alike and are caught by the sweep (section 12).

| Fault | Patch | Change |
|---|---|---|
| swap_code_layout | `tests/faults/swap_code_layout.patch` | labels S0 and S3 exchanged |
| short_source_layout | `tests/faults/short_source_layout.patch` | S0 sources of both CSIs drawn 2.00 um long |

## 5. Completion path

Once an edge of N1 has passed the restoring inverter, a hold device drives N1 the rest of
the way to its rail and keeps it there until A moves again. A request that follows the
previous X closely therefore starts from the same node state as one from rest. The path
is drawn by the package's `completion` recipe command, which later CSI cells reuse, and
is made of the devices in the following table, with the sizes of dlcs1_1.

| Devices | Function | Sizes (W/L um) |
|---|---|---|
| AB inverter | AB = !A | P 0.45/0.15, N 0.69/0.15 |
| NAND2 | G = !(AB & N1), low threshold on N1 | P 2 x 0.45/0.15, N 2 x 0.69/0.15 in series |
| NOR2 | H = !(AB \| N1), high threshold on N1 | P 2 x 0.95/0.15 in series, N 2 x 0.5/0.15 |
| PMOS hold | N1 to VPWR while G is low | 2 x 0.95/0.15 |
| NMOS hold | N1 to VGND while H is high | 2 x 0.5/0.15 |

The command takes narrower widths per device group, keeping each diffusion's rail-side
edge. dldc4_1 uses it on N1 and N2 with the sizes of section 4, and draws the path on
N1 mirrored (recipe command `mirrored`), so that its input faces IV1.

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
`settle_CELL`, and the project's rows `dlcs1_1_settle` and `dldc4_1_settle` hold the
figure to at most 2% at tt and ss:

    tclsh benches/settle.tcl dlcs1_1

The bench gave the figures below (`signoff run signoff/dolay.toml`, dlcs1_1 at commit
ec92e34, dldc4_1 at commit 6eac2cb with its mirrored halves).

| Cell | Corner | settle_short_pct | Worst code and order | Code 0 rise/fall (ns) | Code 7 rise/fall (ns) | Code 14 rise/fall (ns) |
|---|---|---|---|---|---|---|
| dlcs1_1 | tt | 0.099 | 8, fall-first | 0.717/1.917 | 0.986/2.963 | 3.526/15.761 |
| dlcs1_1 | ss | 0.156 | 8, fall-first | 1.260/3.297 | 1.769/4.970 | 6.334/26.048 |
| dldc4_1 | tt | 0.606 | 14, fall-first | 1.448/1.426 | 2.153/2.145 | 8.235/8.142 |
| dldc4_1 | ss | 1.218 | 14, fall-first | 2.515/2.480 | 3.695/3.688 | 14.325/14.382 |

A virtual rail follows its node through the switch while the node rises, and its clamp
only takes over once the switch opens. With single switch fingers, VP2 was still 0.24 V
low 0.5 ns after X fell at code 14 and, coupled to VP1 by 1.92 fF, lifted VP1 during
the next rise, which came 2.35% early at ss. Switches of two fingers recharge the rail
sooner through the node and its hold (`doc/design_review.rst`, section 8).

The fault `weak_hold_gate` (`tests/faults/weak_hold_gate.patch`) draws the NMOS of the
A inverter and of the G decoder at 0.42 um in both layout and schematic. drc and lvs
still pass, and signoff's fault run shows the row failing, because the late PMOS hold
gave 2.66% at ss (0.26% at tt). `reports/spacing.md` gives the shortfall against the
spacing of A edges on the schematic at code 11, with and without the completion path.

## 6. Schematic bench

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
(`tclsh benches/schematic.tcl dldc4_1` at commit 6eac2cb).

| Corner | Code 0 rise/fall (ns) | rf_code0_pct | Code 14 (ns) | range_ratio | weight_order | Falling steps |
|---|---|---|---|---|---|---|
| tt | 0.851/0.847 | 0.50 | 6.316 | 7.44 | 1 | 3-4, 7-8 |
| ss | 1.454/1.452 | 0.08 | 10.598 | 7.29 | 1 | 3-4, 7-8 |

Every target passes, and the fastest code lies 15% under its limit. Charge held in the
channels of the long sources reaches N1 and N2 when a switch closes and shortens the
codes with more source channel on. With the minimum switches of the earlier schematic
code 2 came 0.4 ps under code 1 at tt, and the switches of two fingers give the sources
more of the delay, so code 2 now lies 8 ps over code 1. `doc/design_review.rst`,
sections 6 and 8, gives the trade-offs.

The series cells are also sized for balance at vnear before layout. The balance bench
runs the schematic through the code sweep deck of section 12 at each corner's supply
and at vnear, and holds every legal code to rise and fall within 1.5% of each other at
the nominal supply and VSDR rise and fall within 2%, half the limits of the
specification's rf and vsdr_rf rows:

    tclsh benches/balance.tcl CELL

It prints a table per corner and a PASS or FAIL line per limit and corner that names the
worst code, and exits non-zero when one fails. The dldc4_1 schematic gave the figures in
the following table (`tclsh benches/balance.tcl dldc4_1` at commit 6eac2cb, about four
minutes on one core). The worst code is 14 at tt (1.06% and 0.70%) and at ss for rise and
fall (0.57%), and 0 at ss for the VSDRs (0.95%).

| Code | tt rise/fall (ns) | tt VSDR rise/fall | tt rf, VSDR (%) | ss rise/fall (ns) | ss VSDR rise/fall | ss rf, VSDR (%) |
|---|---|---|---|---|---|---|
| 0 | 0.8510/0.8468 | 33.776/33.618 | 0.50, 0.47 | 1.4535/1.4523 | 9.632/9.541 | 0.08, 0.95 |
| 1 | 0.9442/0.9396 | 32.087/31.940 | 0.48, 0.46 | 1.5993/1.5974 | 9.326/9.244 | 0.12, 0.89 |
| 2 | 0.9525/0.9473 | 33.780/33.660 | 0.55, 0.36 | 1.6184/1.6161 | 9.765/9.685 | 0.14, 0.82 |
| 3 | 1.0507/1.0450 | 32.401/32.291 | 0.54, 0.34 | 1.7727/1.7695 | 9.504/9.431 | 0.18, 0.77 |
| 4 | 1.0157/1.0093 | 35.899/35.830 | 0.64, 0.19 | 1.7332/1.7296 | 10.158/10.088 | 0.20, 0.69 |
| 5 | 1.1617/1.1545 | 33.596/33.536 | 0.63, 0.18 | 1.9630/1.9581 | 9.738/9.678 | 0.25, 0.62 |
| 6 | 1.2017/1.1935 | 35.358/35.335 | 0.69, 0.07 | 2.0307/2.0252 | 10.300/10.244 | 0.28, 0.54 |
| 7 | 1.3706/1.3613 | 33.532/33.515 | 0.68, 0.05 | 2.2990/2.2917 | 9.976/9.928 | 0.32, 0.48 |
| 8 | 1.2610/1.2510 | 48.599/48.680 | 0.80, 0.17 | 2.1852/2.1782 | 11.680/11.631 | 0.32, 0.42 |
| 9 | 1.5635/1.5516 | 44.524/44.596 | 0.76, 0.16 | 2.6810/2.6712 | 10.950/10.914 | 0.37, 0.34 |
| 10 | 1.6877/1.6737 | 49.402/49.548 | 0.84, 0.30 | 2.8896/2.8785 | 12.076/12.046 | 0.38, 0.25 |
| 11 | 2.1720/2.1541 | 45.923/46.068 | 0.83, 0.31 | 3.6919/3.6756 | 11.433/11.414 | 0.44, 0.16 |
| 12 | 2.3323/2.3099 | 57.915/58.219 | 0.97, 0.52 | 4.0332/4.0155 | 12.917/12.909 | 0.44, 0.06 |
| 13 | 3.7087/3.6733 | 50.862/51.144 | 0.96, 0.55 | 6.3890/6.3569 | 11.444/11.450 | 0.50, 0.05 |
| 14 | 6.3500/6.2828 | 64.082/64.532 | 1.06, 0.70 | 10.6281/10.5680 | 14.431/14.468 | 0.57, 0.25 |

The completion decoders of a series cell must switch on one side of the threshold of
the inverter that reads the node at both supplies, so that a hold that speeds an edge at
1.8 V does not slow it at vnear. The decoder bench forces each CSI node with a source,
sweeps it at both supplies and corners, and compares the input at which the reader, the
NAND that drives G and the NOR that drives H cross half the supply:

    tclsh benches/decoders.tcl CELL

On dldc4_1 every decoder of N1 and N2 switches below IV0 or IV3, the NAND at 43.6% and
46.1% of the supply against 46.4% and 47.8% at tt (1.8 V and 1.0 V), 45.0% and 47.4%
against 48.1% and 50.2% at ss, and the NOR at 42.5%, 46.1%, 44.3% and 47.4%
(commit 0da1f93, and the same at 6eac2cb, whose holds and switches leave the decoders
unchanged).

## 7. Pins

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
`pin_access` row. The bench gave the access points below, dlcs1_1 at commit ec92e34 and
dldc4_1 at commit 93e533f, the same in N and FS rows.

| Pin | dlcs1_1 points | dlcs1_1 strip (um) | dldc4_1 points | dldc4_1 strip (um) |
|---|---|---|---|---|
| A | 4 | x 15.41, y 0.765 to 1.955 | 3 | x 10.81, y 1.105 to 1.955 |
| S0 | 4 | x 11.73, y 0.765 to 1.955 | 3 | x 53.13, y 1.105 to 1.955 |
| S1 | 4 | x 6.67, y 0.765 to 1.955 | 3 | x 18.63, y 1.105 to 1.955 |
| S2 | 4 | x 3.45, y 0.765 to 1.955 | 3 | x 54.05, y 1.105 to 1.955 |
| S3 | 6 | x 0.23, y 0.425 to 2.295 | 3 | x 17.71, y 1.105 to 1.955 |
| X | 6 | x 26.45, y 0.255 to 2.465 | 4 | x 60.95, y 0.755 to 1.955 |

On dlcs1_1 the strips of S2, S1 and S0 run over the middle of their long PMOS and NMOS
source gates. The 0.60 um S3 gate leaves no room beside the strip for the SB poly
contact, so S3 has its own column at the left edge, and A has its own column before the
switch pair.

A counted point is not yet a routed pin. A via on the strip must clear every met1 of
the cell at whatever y the router puts it, so `dolay::pins::column_clear FILE` lists each
met1 rectangle of a LEF, the supply pins excepted, that comes within 0.285 um in x of a
signal pin's track. It lists none on dldc4_1. On dlcs1_1 it lists the VP and VN lines,
which cross S2, S1, S0 and A narrowed beside the points (`tests/misses`). The dldc4_1
recipe calls `strips_alone`, so that Magic writes its LEF with `-pinonly`: each pin is
its strip and the rest of the net, such as the code lines across the inverters, goes
into OBS. X stands where A stands in the other half, and the li1 at y 0.84 um that joins
it to the output of IV3 abuts it as OBS. The LEF count takes li1 that touches a pin as the pin's own node, as
OpenROAD does.

## 8. Build checks

A build fails and removes the views of its cell when gencell draws a device other than
the recipe asks, or when the LEF just written lacks a port of the schematic. gencell
raises a width or length under the minimum to the minimum with no more than a printed
warning, and it draws widths and lengths on a 10 nm grid, so W 0.425 um is refused too.
Magic's LEF writer leaves out a port whose label lies on no li1, again without an
error. A build also fails when the supply ports of the schematic do not fit the cell:
VGND, VNB, VPB and VPWR for a tapless cell, VGND and VPWR alone for a cell with ties.

## 9. Departures from minimum size

The PMOS current sources of the CSI are 0.45 um wide rather than the minimum 0.42 um.
The ss model of `sky130_fd_pr__pfet_01v8_hvt` stops ngspice with "Pclm is not positive"
at W 0.42 um for L 0.45 to 0.60 um, which would abort every ss run of the cell. The test
`tests/models.test` runs `op` on every device size a drawn cell uses at tt and ss, and
shows the failing size.

The CSI switches of dldc4_1 have two minimum fingers each, where the plan keeps them at
minimum size. With single fingers the extracted cell missed the settle row at ss (2.35%
at code 14), and the two fingers also lowered code 0 from 1.58 to 1.44 ns and doubled
the order margin between codes 1 and 2 (`doc/design_review.rst`, section 8). The
sources still set the current at every code.

## 10. Well ties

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
VGND. A cell with ties therefore has the rails alone as supply pins, like the kit's
`tapvpwrvgnd_1`, and its schematic puts the device bodies on VPWR and VGND. signoff's
LVS refuses two ports on one net, and Magic's LEF writer would give them a single PIN.

## 11. Threshold extraction

vnear is fixed by the specification from the thresholds of the minimum devices.
`benches/vt.sp` sweeps the gate of a `sky130_fd_pr__nfet_01v8` and a
`sky130_fd_pr__pfet_01v8_hvt`, each W 0.42 um and L 0.15 um, in 1 mV steps at
|Vds| = 50 mV, extrapolates the tangent at the maximum of gm to zero current and
subtracts Vds/2. vnear is the larger magnitude plus 150 mV, rounded up to 50 mV. The
deck gave the figures in the following table with the tt models at 25 C
(`tclsh tests/vt.test`, commit a59e8df).

| Figure | Value | Specification |
|---|---|---|
| vtn_v | 0.7436 V | 0.70 to 0.78 V |
| vtp_v | 0.8304 V | 0.79 to 0.86 V |
| vnear_v | 1.00 V | 1.00 V |

signoff refuses to run a deck that instantiates none of the library's cells, and the
deck measures kit devices alone, so the rows vtn, vtp and vnear stand in
`signoff/pending` with a 'tool:' reason. `tests/vt.test` holds the printed figures to
the rows in their place, repeats the extraction in Tcl from the same sweep and runs the
deck's own rounding on values on, just past and below a step.

## 12. Code sweep

`dolay::sweep` measures every legal code of a cell at the corner's supply and at vnear
on the netlist that `signoff extract` writes, in one ngspice session per cell and
corner:

    dolay::sweep dldc4_1 -corners {tt ss} -vdd {nom near} -codes all

It runs in Magic and in `tclsh` after `package require dolay`, reads
`build/extracted/CELL.spice` unless `-netlist` names another file, prints one progress
line per code and supply and writes `build/sweep/CELL/CORNER.csv`. Under signoff the
same procedure is the bench named after the cell (`tclsh benches/sweep.tcl CELL`), which
takes the netlist and models that signoff gives it and writes its CSV in its run folder.

The deck has the testbench of the settle bench: A is driven through
`sky130_fd_sc_hd__buf_1` and X drives four `sky130_fd_sc_hd__inv_1`. One copy carries a
rising edge and the other a falling edge. Each DUT is fed through a 0 V source of its
own, and a second 0 V source carries the current of X into its fan-out. The code pins
are DC sources set with `alter`. At each code and supply the deck sets the supply, the
code and the input levels, runs an operating point and then one transient. The
operating point gives the idle power at A = 0 from the rising copy and at A = 1 from the
falling copy.

A transient starts with a 40 ns window at the nominal supply. At vnear it starts with
the first window that holds 100 times the slower nominal edge. A window grows fourfold
until both edges of X have passed 90% of their swing, and never beyond 2.56 us, three
extensions from 40 ns. No maximum time step is set. An edge that has not arrived at
2.56 us is a late edge. At vnear it is a result, and the cell's `near_ok` is 0. At the
nominal supply it fails the bench. Any ngspice error, unparsed line or missing code
also fails the bench, which then prints no figure.

The energy of an edge is the DUT's supply charge times the supply, less the idle power
of the old input level up to the A crossing and that of the new level after it, and, on
the rising edge of X, less the supply times the charge into the fan-out. The CSV holds
one row per code and supply, with the columns in the following table.

| Column | Meaning |
|---|---|
| code, supply, vdd_v | code, nom or near, supply (V) |
| window_ns | last transient window |
| rise_arrived, fall_arrived | 1 when the edge of X arrived |
| rise_ns, fall_ns | delay from A to X, 50% to 50% |
| a_rise_ns, a_fall_ns | time of the A crossing |
| charge_rise_fc, charge_fall_fc | DUT supply charge over the window |
| load_charge_fc | charge into the fan-out on the rising edge |
| idle_low_nw, idle_high_nw | idle power at A = 0 and A = 1 |

The figures are computed from the CSV by one procedure, as in the following table. Delays
are taken at the nominal supply, and VSDR is the delay at vnear over the delay at the
nominal supply, for rise and fall apart.

| Figure | Definition |
|---|---|
| tpd_min_ns, tpd_max_ns | fastest and slowest code, mean of rise and fall |
| range_ratio | tpd_max_ns over tpd_min_ns |
| rf_mismatch_pct | worst code of \|rise - fall\| over their mean |
| vsdr_rf_mismatch_pct | worst code of \|VSDR rise - VSDR fall\| over their mean |
| margin_worst_pct, margin_avg_pct | worst and mean over codes of the largest VSDR of any code and edge over the smaller VSDR of the code, less one |
| nonmono_steps | steps to the next legal code whose rise or whose fall delay falls |
| weight_order | 1 when codes 8, 4, 2, 1 and 0 are each slower than the next, else 0 |
| near_ok | 1 when both edges of every code arrive at vnear, else 0 |
| idle_nw | idle power, mean over codes and both input levels |
| ept_fj | energy per edge, mean over codes and both edges |

When an edge is late at vnear, the VSDR figures are left out and the bench names the
late edges. A list of codes without every single-bit code gives no `weight_order`.

signoff ran the sweep benches of dlcs1_1 with the figures in the following table
(`signoff run signoff/dolay.toml`, commit a59e8df).

| Figure | dlcs1_1 tt | dlcs1_1 ss |
|---|---|---|
| tpd_min_ns | 1.3167 | 2.2785 |
| tpd_max_ns | 9.6437 | 16.191 |
| range_ratio | 7.3241 | 7.1061 |
| rf_mismatch_pct | 126.87 | 121.76 |
| vsdr_rf_mismatch_pct | 169.45 | 115.72 |
| margin_worst_pct | 1111.4 | 274.59 |
| margin_avg_pct | 1053.9 | 246.84 |
| nonmono_steps | 1 | 1 |
| weight_order | 1 | 1 |
| near_ok | 1 | 1 |
| idle_nw | 0.0592 | 0.0616 |
| ept_fj | 105.30 | 81.092 |

dlcs1_1 rises through its NMOS sources and falls through its PMOS sources, so its VSDRs
differ several times over (code 14 at tt: 5.7 on the rise, 69 on the fall). Its falling
step is 7 to 8. The four sweep benches took 6.0 core-minutes together in the CI run on
two cores (`taskset -c 0,1 bash .ci/run`, commit a59e8df), against 20 in the budget.

The figures of dldc4_1 are listed in the following table, from the sweep bench of
`signoff run` at commit a59e8df (first layout), e1e97fe (code pin bank) and 6eac2cb
(mirrored halves, switches of two fingers).

| Figure | tt a59e8df | tt e1e97fe | tt 6eac2cb | ss a59e8df | ss e1e97fe | ss 6eac2cb |
|---|---|---|---|---|---|---|
| tpd_min_ns | 1.5517 | 1.5902 | 1.4371 | 2.7164 | 2.7847 | 2.4972 |
| tpd_max_ns | 7.6429 | 6.9243 | 8.1882 | 13.778 | 12.656 | 14.354 |
| range_ratio | 4.9255 | 4.3544 | 5.6977 | 5.0721 | 4.5448 | 5.7479 |
| rf_mismatch_pct | 2.0513 | 1.4508 | 1.5364 | 3.7265 | 1.1980 | 1.4176 |
| vsdr_rf_mismatch_pct | 7.3848 | 11.810 | 1.4212 | 8.9887 | 9.5537 | 4.1380 |
| margin_worst_pct | 167.45 | 179.23 | 113.83 | 91.063 | 92.720 | 66.493 |
| margin_avg_pct | 103.83 | 112.31 | 69.808 | 62.667 | 64.194 | 44.162 |
| nonmono_steps | 2 | 3 | 2 | 2 | 2 | 2 |
| weight_order | 1 | 1 | 1 | 1 | 1 | 1 |
| near_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| idle_nw | 0.1200 | 0.1200 | 0.1323 | 0.1139 | 0.1139 | 0.1180 |
| ept_fj | 180.88 | 195.39 | 197.59 | 141.06 | 152.43 | 153.78 |

The code pin bank parted the PMOS and NMOS sources, so that the rails of the rising
edge of X were short and those of the falling edge long, and the VSDRs lay up to 11.8%
apart. The mirrored halves give each CSI the same rails, and the switches of two
fingers give the sources a larger share of the delay, which widens the range and the
order. The sweep bench now prints the VSDR of both edges at every code. dldc4_1 falls
from 3 to 4 and from 7 to 8 at tt and ss, and the single-bit order holds by 23 ps
between codes 1 and 2 at tt and 48 ps at ss. The fastest code stands in
`signoff/pending`.

The sweep is held to decks of its own in `tests/sweep.test`, as listed in the following
table.

| Test | Comparison | Agreement |
|---|---|---|
| sweep-hand-1 | VSDR of dlcs1_1 code 1 (schematic, tt) against `tests/cases/sweep_hand.sp` at 1.8 V and 1.0 V | within 2% (0.03% seen) |
| sweep-hand-2 | idle power at both input levels and supplies against the operating-point current times the supply | within 1% |
| sweep-hand-3 | rising-edge energy of a two-inverter test buffer with 50 fF on X against C V^2 of the 50 fF and the fan-out measured by `tests/cases/sweep_fanout.sp` | within 20% (6% seen) |
| sweep-margin-1, sweep-energy-1 | margins, VSDR mismatch and edge energy of hand-made CSV files, worked by hand | exact |

Two planted faults exchange the pins S0 and S3, or shorten the S0 sources of both CSIs
of dldc4_1 to 2.00 um, in both the layout recipe and the schematic. `lvs` passes both,
and the `dldc4_1_order` row of the sweep fails.

| Fault | Patch | Caught by |
|---|---|---|
| swap_code_both | `tests/faults/swap_code_both.patch` | spec:dldc4_1_order |
| short_source_both | `tests/faults/short_source_both.patch` | spec:dldc4_1_order |

## 13. Block

The library's routability is shown by a four-stage 2-phase bundled-data pipeline,
`block/pipeline.v`, placed and routed by OpenROAD-flow-scripts on the sky130hd platform.
Each stage adds the two bytes that it receives in an 8-bit adder of hd cells and latches
the sum and the first byte in hd `dlxtp_1` latches. A MOUSETRAP controller (an hd
`dlrtp_1` latch and an `xnor2_1`) opens and closes the latches, and a dolay cell on its
request covers the adder. The stages hold the cells listed in the following table.

| Stage | Cell | Code port |
|---|---|---|
| 1 | dldc4_1, in place of dlm4_1 until it is drawn | `code1` |
| 2 | dldc4_1 | `code2` |
| 3 | dlcs1_1, in place of dlcm4_1 until it is drawn | `code3` |
| 4 | dlcs1_1 | `code4` |

The dolay cell of each stage drives one `dlrtp_1` D pin, a lighter load than the
study's, so the dldc4_1 balance of section 4 does not hold in the block.

The block is built with:

    make block

It synthesises the RTL, sizes the core from the synthesised area and runs the rest of
the flow under `build/block/`. The steps that depart from the platform's defaults are
listed below.

- The dolay cells enter synthesis as black boxes (`SYNTH_BLACKBOXES`), because their
  functional models would otherwise be flattened into wires. Their LEF and GDS come
  from `build/`, so the block always holds the cells as the recipes now draw them.
- `DIE_AREA` and `CORE_AREA` are written to `build/block/floorplan.mk` from the
  synthesised area plus the LEF area of the dolay cells at 68%. The core is square,
  but at least four sites wider than the widest cell, and is snapped to whole sites and
  rows. The die adds 10.12 um in x and 10.88 um in y, so the platform's tracks fall on
  the cells' own grid. `PLACE_DENSITY` is 0.75.
- The dolay instances are marked do-not-touch in `PRE_FLOORPLAN_TCL`, because floorplan
  and placement would otherwise buffer, resize or remove them. The mark is lifted in
  `PRE_PDN_TCL` and set again in `POST_PDN_TCL`, because `global_connect` skips a marked
  instance and would leave its supplies on no net. The dolay cells are in
  `DONT_USE_CELLS`.
- Every dolay cell wider than the 27.14 um tapless budget is placed before `tapcell`
  with status FIRM, one to a row, spread evenly over the rows and centred. The platform's
  `tapcell` then leaves out the taps that such a cell covers and adds none beside it,
  so the block's own step (`block/tapcell.tcl`) adds a tap against each side of the
  cell where no tap of the row lies within 14 um and the site is free.
- `block/pipeline.sdc` has no clock. It cuts the request loops at each controller's
  XNOR, because their timing is set by the delay cells and not by STA.

After routing, `make block` prints the router's violation count, runs the pins bench of
section 7 and the block's own pin access (`block/access.tcl`) and fails unless every
dolay pin of the routed block has the same on-grid access points as the bench gives for
its master and orientation. It then prints the utilisation, the standard-cell area over
the core area with taps and without fill, from `benches/block.tcl`.

Until the Liberty issue lands, OpenROAD reads the dolay cells without Liberty. It warns
that their LEF masters have no Liberty cell (ORD-2011), that they are not found where
the flow names `DONT_USE_CELLS` (STA-0122), and that the input ports which drive them
can't be buffered because of the do-not-touch mark (RSZ). Their arcs are not timed.

signoff's `routed` check holds the final GDS to DRC in Magic's full rules and in the
kit's KLayout deck, and to LVS. Magic's full rules hold the latch-up rules LU.2 and
LU.3, which judge the tap reach, so the block writes no verdict of its own on it. A
probe block with no taps at all failed `routed` with 1,500 LU.2 and 1,631 LU.3 markers.

The block's figures from `make block` at commits 93e533f and 6eac2cb, which gave the same, are listed in the following
table, with the wall time of the same target at commit 683ea94 on two cores. The utilisation includes the 4 taps that the block's own step added, 2 beside
each dldc4_1, and the port buffers that the flow inserts.

| Figure | Value |
|---|---|
| Synthesised area, dolay cells included | 2224.63 um2 |
| Core | 10.12 to 83.72 um by 10.88 to 57.12 um (160 sites by 17 rows) |
| Wide cells placed FIRM | dldc4_1 of stage 1 in row 5 (FS), of stage 2 in row 11 (FS) |
| Detailed route | 0 violations after 3 iterations |
| Utilisation | 78.57% |
| Fewest on-grid access points of a dolay pin | 3, equal to the pins bench in N and FS |
| Wall time on two cores (`taskset -c 2,3`) | 1 min 41 s (2.4 min of CPU) |

signoff runs `benches/block.tcl` as the bench `block` but voids its figure, as it does
for the pins bench, because the bench reads no netlist. `tests/block.test`
(block-spec-1) therefore holds the figure to the specification's `utilisation` row, and
the row stands in `signoff/pending` as a tool item.

## 14. Open items

`signoff/pending` holds every open item, one row with its reason. It holds the cells,
views, benches, faults and specification rows that are not built yet. No release is cut
while it holds a row.
