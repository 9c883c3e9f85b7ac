<!-- ------------------------------------------------------------------------
  spacing.md: dlcs1_1 second-edge delay against A spacing
------------------------------------------------------------------------- -->

# dlcs1_1 edge spacing

## 1. Conditions

Two schematics of dlcs1_1 were simulated at code 11. The first is the cell as drawn
before its completion path, kept as `tests/cases/dlcs1_1_open.cdl`. The second is
`cells/dlcs1_1.cdl` at commit ec92e34, whose completion path holds N1 at its rail from
shortly after each edge until A moves again. The corner is tt at 1.8 V and 25 C. A is
driven by `sky130_fd_sc_hd__buf_1` from a 50 ps ramp, X is loaded by four
`sky130_fd_sc_hd__inv_1` and the code pins are DC sources. Delays run from A to X at
50 % of the supply. Settled delays are taken from edges that start at the DC operating
point.

The deck holds two copies of the bench. The rise-first copy takes a rising A edge and then
a falling one a time T after X has risen. The fall-first copy is the mirror. The second
buffer input edge is placed from the settled run, and the measured T is within 3 ps of the
set value down to T = 0.2 ns.

The results were produced at commit ec92e34 by the following commands (ngspice-45, one
thread, no maximum step, `reltol=1e-4` and `chgtol=1e-18` as set in the deck):

    tclsh benches/cdl2spice.tcl tests/cases/dlcs1_1_open.cdl build/spacing/dlcs1_1.spice
    ngspice -n -b -D num_threads=1 -D code=11 benches/spacing.sp
    tclsh benches/cdl2spice.tcl cells/dlcs1_1.cdl build/spacing/dlcs1_1.spice
    ngspice -n -b -D num_threads=1 -D code=11 benches/spacing.sp

## 2. Settled delay

The settled delays at code 11 are given below.

| Schematic | Rise (ns) | Fall (ns) |
|---|---:|---:|
| Without completion path | 0.975 | 3.539 |
| With completion path | 1.099 | 4.063 |

The completion path adds its gate and drain capacitance to N1, which lengthens the rise by 13 %
and the fall by 15 %.

## 3. Second-edge delay

The shortfall of the second edge against the settled delay of the same edge is given below
for each spacing T from the previous X edge. A negative shortfall is a second edge that
came later than the settled one.

| T (ns) | Rise-first, without (%) | Rise-first, with (%) | Fall-first, without (%) | Fall-first, with (%) |
|-------:|------------------------:|---------------------:|------------------------:|---------------------:|
| 0.2    | 36.0                    | -0.09                | 58.8                    | 0.65                 |
| 0.5    | 19.6                    | -0.10                | 45.0                    | -0.05                |
| 0.6    | 15.8                    | -0.10                | 42.9                    | -0.05                |
| 1      | 6.6                     | -0.10                | 35.2                    | -0.06                |
| 2      | 0.7                     | -0.10                | 19.9                    | -0.06                |
| 4      | 0.0                     | -0.10                | 5.5                     | -0.06                |

At T = 0.5 ns, the spacing that the settle bench uses, the cell without the completion
path gave its falling edge 19.6 % early and its rising edge 45.0 % early. With the
completion path both lie within 0.1 % of the settled delay.

## 4. Minimum spacing

The smallest spacing that keeps the second delay within 2 % of settled was found by
bisection between the last failing and the first passing value of T, and is given below.

| Case | Without, from X (ns) | Without, from A (ns) | With, from X (ns) | With, from A (ns) |
|------------|-----:|-----:|------:|-----:|
| Rise-first | 1.54 | 2.52 | 0.001 | 1.10 |
| Fall-first | 5.50 | 9.04 | 0.125 | 4.19 |

Without the completion path the fall-first case set the limit, and A edges at code 11 had
to be 9.04 ns apart. With it, the second edge may follow X by 0.125 ns in the fall-first
case and by the smallest spacing the bisection tried (under 1 ps) in the rise-first case, so the A
edges need only be as far apart as the delay of the first edge.
