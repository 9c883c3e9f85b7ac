#-----------------------------------------------------------------------------
# grid.test: signal pin strips and rails on the routing grid
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval dolay {}
source [file join $root tcl row.tcl]
source [file join $root tcl wire.tcl]

#-----------------------------------------------------------------------------
# Tracks under a strip
#-----------------------------------------------------------------------------

test grid-covered-1 {strip of the plan covers three tracks} -body {
    dolay::wire::covered 1.105 1.955
} -result {1.19 1.53 1.87}

test grid-covered-2 {channel strip covers four tracks} -body {
    dolay::wire::covered 0.765 1.955
} -result {0.85 1.19 1.53 1.87}

test grid-covered-3 {one grid step short of a via footprint drops the track} -body {
    list [dolay::wire::covered 1.105 1.950] [dolay::wire::covered 1.110 1.955]
} -result {{1.19 1.53} {1.53 1.87}}

#-----------------------------------------------------------------------------
# Pin strips
#-----------------------------------------------------------------------------

test grid-strip-1 {strip on an x track over three tracks is drawn} -body {
    dolay::wire::strip A 1.15 1.105 1.955
} -result {1.065 1.105 1.235 1.955}

test grid-strip-2 {strip one grid step right of a track fails} -body {
    dolay::wire::strip A 1.155 1.105 1.955
} -returnCodes error -result {pin A at x 1.155 um is off the x tracks (0.23 + 0.46k um)}

test grid-strip-3 {strip one grid step left of a track fails} -body {
    dolay::wire::strip A 1.145 1.105 1.955
} -returnCodes error -match glob -result {pin A at x 1.145 um is off the x tracks*}

test grid-strip-4 {strip over two tracks fails} -body {
    dolay::wire::strip S0 1.15 1.105 1.950
} -returnCodes error -match glob -result {pin S0 from y 1.105 to 1.950 um covers 2 met1 tracks (1.19, 1.53)*must cover 3}

test grid-strip-5 {strip under the minimum width fails} -body {
    dolay::wire::strip X 1.15 0.765 1.955 0.165
} -returnCodes error -match glob -result {pin X is 0.165 um wide, under the 0.17 um minimum}

test grid-strip-6 {wider strip keeps its centre} -body {
    dolay::wire::strip X 1.15 0.765 1.955 0.23
} -result {1.035 0.765 1.265 1.955}

test grid-strip-7 {garbled place fails} -body {
    dolay::wire::strip A 1.15x 1.105 1.955
} -returnCodes error -result {pin A has '1.15x' where a number in um belongs}

test grid-strip-8 {strip given upside down fails} -body {
    dolay::wire::strip A 1.15 1.955 1.105
} -returnCodes error -match glob -result {pin A runs from y 1.955 to 1.105 um, which is empty}

test grid-points-1 {access points of two strips} -body {
    dolay::wire::points {{0.145 1.105 0.315 1.955} {1.065 0.765 1.235 1.615}}
} -result {{0.23 1.19} {0.23 1.53} {0.23 1.87} {1.15 0.85} {1.15 1.19} {1.15 1.53}}

#-----------------------------------------------------------------------------
# Rails beside pins
#-----------------------------------------------------------------------------

test grid-rail-1 {rail clear of every point is one piece} -body {
    dolay::wire::rail_pieces 0.5 3.0 0.385 0.595 {{1.15 0.85}}
} -result {{0.5 0.385 3.0 0.595}}

test grid-rail-2 {rail one grid step inside the y clearance is narrowed} -body {
    dolay::wire::rail_pieces 0.5 3.0 0.385 0.600 {{1.15 0.85}}
} -result {{0.5 0.385 0.865 0.6} {0.865 0.385 1.435 0.595} {1.435 0.385 3.0 0.6}}

test grid-rail-3 {rail ending at the x clearance is untouched} -body {
    dolay::wire::rail_pieces 0.0 0.865 0.385 0.615 {{1.15 0.85}}
} -result {{0.0 0.385 0.865 0.615}}

test grid-rail-4 {rail one grid step inside the x clearance is narrowed} -body {
    dolay::wire::rail_pieces 0.0 0.870 0.385 0.615 {{1.15 0.85}}
} -result {{0.0 0.385 0.865 0.615} {0.865 0.385 0.87 0.595}}

test grid-rail-5 {wider free band above the point is kept} -body {
    dolay::wire::rail_pieces 0.0 3.0 1.0 2.2 {{1.15 1.53}}
} -result {{0.0 1.0 0.865 2.2} {0.865 1.785 1.435 2.2} {1.435 1.0 3.0 2.2}}

test grid-rail-6 {wider free band below the point is kept} -body {
    dolay::wire::rail_pieces 0.0 3.0 1.0 2.2 {{1.15 1.87}}
} -result {{0.0 1.0 0.865 2.2} {0.865 1.0 1.435 1.615} {1.435 1.0 3.0 2.2}}

test grid-rail-7 {rail with no room beside a point fails} -body {
    dolay::wire::rail_pieces 0.0 3.0 1.085 1.315 {{1.15 1.19}}
} -returnCodes error -match glob -result {rail at y 1.085 to 1.315 um has no room for 0.14 um of met1*}

test grid-rail-8 {rail split by two pins at different heights fails} -body {
    dolay::wire::rail_pieces 0.0 3.0 1.0 2.2 {{1.15 1.87} {1.61 1.53}}
} -returnCodes error -match glob -result {rail at y 1.0 to 2.2 um is cut by the pins*}

test grid-rail-9 {garbled rail fails} -body {
    dolay::wire::rail_pieces 0.0 3.0 0.385 top {}
} -returnCodes error -result {rail has 'top' where a number in um belongs}

#-----------------------------------------------------------------------------
# Tracks for placement
#-----------------------------------------------------------------------------

test grid-track-1 {track at or right of a place} -body {
    lmap x {0 0.23 0.235 11.5 11.73} { dolay::wire::track $x }
} -result {0.23 0.23 0.69 11.73 11.73}

#-----------------------------------------------------------------------------
# Mirrored drawing
#-----------------------------------------------------------------------------

test grid-flip-1 {outside a mirrored body x stays} -body {
    dolay::wire::flip 0.5
} -result 0.5

test grid-flip-2 {inside a mirrored body x is reflected about the axis} -body {
    dolay::wire::mirrored 2.0 {
        set inside [list [dolay::wire::flip 0.5] [dolay::wire::flip 3.115]]
    }
    list $inside [dolay::wire::flip 0.5]
} -result {{3.5 0.885} 0.5}

test grid-flip-3 {mirrored bodies do not nest} -body {
    dolay::wire::mirrored 2.0 { dolay::wire::mirrored 1.0 {} }
} -returnCodes error -result {mirrored drawing does not nest}

test grid-flip-4 {a body that fails leaves no axis behind} -body {
    catch {dolay::wire::mirrored 2.0 { error stop }}
    dolay::wire::flip 0.5
} -result 0.5

cleanupTests
