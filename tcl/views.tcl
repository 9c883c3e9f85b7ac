#-----------------------------------------------------------------------------
# views.tcl: schematic ports and the .mag, GDS and LEF writers
#-----------------------------------------------------------------------------

namespace eval dolay::views {}

# Ports of the schematic in order, with LEF directions from *.PININFO.
proc dolay::views::ports {cdl cell} {
    if {![file readable $cdl]} {
        error "cell $cell has no schematic $cdl"
    }
    set handle [open $cdl]
    set text [read $handle]
    close $handle

    set ports {}
    set info {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            set ports [regexp -all -inline {\S+} $rest]
        }
        if {[regexp {^\*\.PININFO\s+(.*)$} $line -> rest]} {
            foreach entry [regexp -all -inline {\S+} $rest] {
                lassign [split $entry :] pin kind
                dict set info $pin [dict get {I input O output B inout} $kind]
            }
        }
    }
    if {$ports eq ""} {
        error "schematic $cdl has no .SUBCKT $cell"
    }
    set result {}
    foreach pin $ports {
        if {![dict exists $info $pin]} {
            error "schematic $cdl gives no *.PININFO direction for $pin"
        }
        lappend result $pin [dict get $info $pin]
    }
    return $result
}

# Signal pins in schematic order, after the rail and well pins of the row.
proc dolay::views::pins {ports pins} {
    set supplies {VGND VPWR VNB VPB}
    foreach {name spec} $pins {
        if {![dict exists $ports $name] || $name in $supplies} {
            error "pin $name is not a signal port of the schematic"
        }
    }
    foreach {name direction} $ports {
        if {$name in $supplies} continue
        if {![dict exists $pins $name]} {
            error "schematic port $name has no pin in the layout"
        }
        foreach shape [dict get $pins $name] {
            lassign $shape layer x1 y1 x2 y2
            dolay::wire::pin $name $layer $x1 $y1 $x2 $y2 $direction signal
        }
    }
}

proc dolay::views::write {cell out {strips_alone 0}} {
    foreach kind {mag gds lef} {
        file mkdir [file join $out $kind]
    }
    gds write [file join $out gds $cell.gds]
    if {$strips_alone} {
        lef write [file join $out lef $cell.lef] -pinonly
    } else {
        lef write [file join $out lef $cell.lef]
    }
    # save renames the cell after a path it is given, so it saves from the folder
    set here [pwd]
    cd [file join $out mag]
    set status [catch {save $cell} message]
    cd $here
    if {$status} { error $message }
}

# Magic's LEF writer leaves out a port whose label lies on no paint of its
# layer and raises no error, so the written LEF is read back and its pins
# are matched with the ports of the schematic.
proc dolay::views::check_lef {cell path ports} {
    if {![file readable $path]} {
        error "LEF $path was not written"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set macro 0
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> name]} {
            if {$name ne $cell} {
                error "LEF [file tail $path] holds MACRO $name where $cell belongs"
            }
            set macro 1
        }
        if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> name]} {
            lappend pins $name
        }
    }
    if {!$macro} {
        error "LEF [file tail $path] holds no MACRO $cell"
    }

    set missing {}
    foreach {name direction} $ports {
        if {$name ni $pins} { lappend missing $name }
    }
    if {[llength $missing] == 1} {
        error "LEF [file tail $path] has no PIN for schematic port $missing"
    } elseif {[llength $missing]} {
        error "LEF [file tail $path] has no PIN for schematic ports [join $missing {, }]"
    }
    foreach name $pins {
        if {![dict exists $ports $name]} {
            error "LEF [file tail $path] has PIN $name, which is no port of the schematic"
        }
    }
    return $pins
}
