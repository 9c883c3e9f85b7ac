#-----------------------------------------------------------------------------
# dolay.tcl: programmable delay cells for 2-phase bundled data
#-----------------------------------------------------------------------------

namespace eval dolay {
    variable root [file dirname [file normalize [info script]]]
    variable kits {sky130A}
}

foreach part {row place wire complete views sweep models} {
    source [file join $dolay::root tcl $part.tcl]
}

#-----------------------------------------------------------------------------
# Recipe commands
#-----------------------------------------------------------------------------

namespace eval dolay::recipe {
    variable width ""
    variable pins {}
    variable ties {}
    variable strips_alone 0
}

# The tap gap budget and the tie rules are checked once the recipe has run
proc dolay::recipe::width {value} {
    variable width
    dolay::row::sites $value
    set width $value
}

# Well tie column with its left edge at x. Returns the span of x that device
# diffusion must keep out of. Inside a mirrored body the column is recorded
# where it is drawn, and the span stays in the body's own frame.
proc dolay::recipe::tie {x} {
    variable ties
    set left $x
    if {$dolay::wire::axis ne ""} {
        set left [expr {[dolay::wire::flip $x] - $dolay::row::site}]
    }
    dolay::row::columns [concat $ties [list $left]]
    lappend ties $left
    dolay::row::tie $x
    return [dolay::row::keepout $x]
}

# Signal pin as a li1 strip on an x track
proc dolay::recipe::pin {name x y1 y2 {width ""}} {
    variable pins
    set box [dolay::wire::strip $name $x $y1 $y2 $width]
    dolay::wire::rect locali {*}$box
    if {$dolay::wire::axis ne ""} {
        lassign $box x1 y1 x2 y2
        set box [list [dolay::wire::flip $x2] $y1 [dolay::wire::flip $x1] $y2]
    }
    dict lappend pins $name [list locali {*}$box]
}

# LEF pins of the drawn strips alone. The rest of each signal net goes out
# as obstruction, so that a router reaches a pin only on its strip.
proc dolay::recipe::strips_alone {} {
    variable strips_alone
    set strips_alone 1
}

# met1 rail, narrowed beside the access points of the pins drawn so far
proc dolay::recipe::rail {x1 x2 y1 y2} {
    variable pins
    set strips {}
    dict for {name shapes} $pins {
        foreach shape $shapes { lappend strips [lrange $shape 1 end] }
    }
    foreach box [dolay::wire::rail_pieces $x1 $x2 $y1 $y2 [dolay::wire::points $strips]] {
        dolay::wire::rect metal1 {*}$box
    }
}

proc dolay::recipe::track   {args} { dolay::wire::track {*}$args }
proc dolay::recipe::mos     {args} { dolay::place::mos {*}$args }
proc dolay::recipe::strip   {args} { dolay::place::strip {*}$args }
proc dolay::recipe::rect    {args} { dolay::wire::rect {*}$args }
proc dolay::recipe::polycon {args} { dolay::wire::polycon {*}$args }
proc dolay::recipe::mcon    {args} { dolay::wire::mcon {*}$args }
proc dolay::recipe::completion {args} { dolay::complete::gates {*}$args }
proc dolay::recipe::completion_after {args} { dolay::complete::after_switch {*}$args }

# Body drawn as its mirror image about x = at
proc dolay::recipe::mirrored {at body} {
    tailcall dolay::wire::mirrored $at $body
}

#-----------------------------------------------------------------------------
# Build
#-----------------------------------------------------------------------------

proc dolay::kit {name} {
    variable kits
    if {$name ni $kits} {
        error "dolay: kit '$name' is not supported; dolay draws on [join $kits {, }]"
    }
    return $name
}

proc dolay::options {given defaults} {
    if {[llength $given] % 2} {
        error "dolay: options must come in pairs: $given"
    }
    foreach {key value} $given {
        if {![dict exists $defaults $key]} {
            error "dolay: unknown option $key (known: [dict keys $defaults])"
        }
        dict set defaults $key $value
    }
    return $defaults
}

proc dolay::build {cell args} {
    variable root
    set kit sky130A
    if {[info exists ::env(PDK)]} { set kit $::env(PDK) }
    set opts [options $args [list -cells [file join $root cells] \
                                  -out [file join $root build] -kit $kit]]
    kit [dict get $opts -kit]
    kit [tech name]

    set recipe [file join [dict get $opts -cells] $cell.tcl]
    set cdl    [file join [dict get $opts -cells] $cell.cdl]
    set out    [dict get $opts -out]
    set views [list [file join $out mag $cell.mag] [file join $out gds $cell.gds] \
                    [file join $out lef $cell.lef]]
    file delete -force {*}$views
    if {![file readable $recipe]} {
        error "dolay: unknown cell $cell (no recipe $recipe)"
    }

    if {[catch {draw $cell $recipe $cdl $out} message]} {
        file delete -force {*}$views
        catch {cellname delete ${cell}__draw}
        catch {cellname delete $cell}
        error "dolay: build of $cell failed: $message"
    }
    return $views
}

proc dolay::draw {cell recipe cdl out} {
    set ports [views::ports $cdl $cell]
    set recipe::width ""
    set recipe::pins {}
    set recipe::ties {}
    set recipe::strips_alone 0
    wire::reset [dict keys $ports]

    catch {cellname delete $cell}
    catch {cellname delete ${cell}__draw}
    load ${cell}__draw -force -quiet
    snap internal

    # each recipe runs in a fresh namespace, so no variable outlives its build
    catch {namespace delete recipe::run}
    namespace eval recipe::run { namespace path ::dolay::recipe }
    if {[catch {namespace eval recipe::run [list source $recipe]} message]} {
        set line ?
        regexp {\(file "[^"]*" line (\d+)\)} $::errorInfo -> line
        error "[file tail $recipe] line $line: $message"
    }
    if {$recipe::width eq ""} {
        error "[file tail $recipe] sets no width"
    }
    row::check_width $recipe::width [expr {![llength $recipe::ties]}]
    row::check_ties $recipe::width $recipe::ties

    # flatten so that one GDS structure holds the whole cell
    select top cell
    flatten $cell
    load $cell -quiet
    cellname delete ${cell}__draw
    snap internal

    row::check_clear $recipe::ties
    row::check_supplies [dict keys $ports] $recipe::ties
    row::draw $recipe::width $recipe::ties
    views::pins $ports $recipe::pins
    views::write $cell $out $recipe::strips_alone
    views::check_lef $cell [file join $out lef $cell.lef] $ports
}

# Output and status of signoff's drawn checks, as signoff gives them. signoff
# selects no single cell, so the run covers every cell of the library.
proc dolay::check {cell} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec signoff run signoff/dolay.toml \
                          --only drc,abutment,lvs,pex,lef,original 2>@1} output]
    cd $here
    return [list $status $output]
}

package provide dolay 0.1
