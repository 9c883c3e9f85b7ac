#-----------------------------------------------------------------------------
# models.tcl: device model checks at the corners
#-----------------------------------------------------------------------------

namespace eval dolay::models {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Smallest drain current (A)
    variable floor   1e-9
    variable runs
}

if {[info commands ::dolay::sweep::run] eq ""} {
    source [file join [file dirname [file normalize [info script]]] sweep.tcl]
}

#-----------------------------------------------------------------------------
# CDL sizes
#-----------------------------------------------------------------------------

# Statements of a CDL file as {line text} pairs, continuations joined.
proc dolay::models::statements {cdl} {
    set text [dolay::sweep::contents $cdl "CDL file"]

    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "dolay: $cdl line $number: continuation with nothing to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Distinct {model w l} of the MOS devices of a CDL file, sorted
proc dolay::models::sizes {cdl} {
    set found {}
    dict for {name device} [devices $cdl] {
        lappend found [list [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    set found [lsort -unique $found]
    set found [lsort -real -index 2 $found]
    set found [lsort -real -index 1 $found]
    return [lsort -index 0 $found]
}

# MOS devices of a CDL file as a dict by name of drain, gate, source, bulk,
# model, w, l and m (m is 1 where not given)
proc dolay::models::devices {cdl} {
    set devices [dict create]
    foreach statement [statements $cdl] {
        lassign $statement number line
        if {![string match -nocase m* $line]} {
            continue
        }
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        lassign $words name drain gate source bulk model
        if {[llength $words] < 6 || [string match *=* [join [lrange $words 1 5]]]} {
            error "dolay: $cdl line $number: device $name has no model"
        }
        if {[dict exists $devices $name]} {
            error "dolay: $cdl line $number: device $name appears twice"
        }
        set device [dict create drain $drain gate $gate source $source bulk $bulk \
                        model $model m 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
                error "dolay: $cdl line $number: device $name has '$word', not a key=value"
            }
            set key [string tolower $key]
            if {$key in {w l m}} {
                if {![string is double -strict $value] || $value <= 0} {
                    error "dolay: $cdl line $number: device $name has $key '$value', not a positive number"
                }
                dict set device $key [expr {double($value)}]
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                error "dolay: $cdl line $number: device $name has no $key"
            }
        }
        dict set devices $name $device
    }
    if {[dict size $devices] == 0} {
        error "dolay: CDL file $cdl holds no MOS devices"
    }
    return $devices
}

#-----------------------------------------------------------------------------
# Halves of a series cell
#-----------------------------------------------------------------------------

namespace eval dolay::models {
    # Nodes of the first half and their counterparts in the second. A device
    # on a node of the first list but B1 belongs to the first half. Trims may
    # not touch the nodes of the node side.
    variable halves {
        dldc4_1 {
            map {
                A    B1    A1   C1    AB1  AB2   VP1  VP2   VN1  VN2
                N1   N2    G1   G2    GM1  GM2   H1   H2    HM1  HM2
                B1   X
            }
            node_side {N1 N2 VP1 VP2 VN1 VN2 G1 G2 GM1 GM2 H1 H2 HM1 HM2 AB1 AB2}
        }
    }
}

# Devices that a CDL names as trims on *.TRIM lines
proc dolay::models::trims {cdl} {
    set names {}
    foreach line [split [dolay::sweep::contents $cdl "CDL file"] \n] {
        if {[regexp -nocase {^\s*\*\.TRIM\s+(.*)$} $line -> rest]} {
            lappend names {*}$rest
        }
    }
    return $names
}

# Terminals of a device as a key that ignores the order of drain and source
proc dolay::models::terminals {device map} {
    set nodes {}
    foreach key {drain gate source bulk} {
        set node [dict get $device $key]
        if {[dict exists $map $node]} {
            set node [dict get $map $node]
        }
        lappend nodes $node
    }
    lassign $nodes drain gate source bulk
    return [list [dict get $device model] $gate $bulk [lsort [list $drain $source]]]
}

# Differences between the halves of a series cell, one line each; none when
# every device of one half has its counterpart of the same model and size in
# the other, but the named trims, which may differ in size only and must keep
# off the node side
proc dolay::models::halves {cell cdl} {
    variable halves
    if {![dict exists $halves $cell]} {
        error "dolay: $cell has no halves to compare"
    }
    set map [dict get $halves $cell map]
    set node_side [dict get $halves $cell node_side]
    set first [lsearch -all -inline -not -exact [dict keys $map] B1]
    set second [dict values $map]
    set devices [devices $cdl]
    set trims [trims $cdl]

    set problems {}
    foreach name $trims {
        if {![dict exists $devices $name]} {
            lappend problems "trim $name names no device"
            continue
        }
        foreach key {drain gate source} {
            if {[dict get $devices $name $key] in $node_side} {
                lappend problems "trim $name is on [dict get $devices $name $key], on the node side"
            }
        }
    }

    # Devices of each half by their terminals in the second half's names
    set sides {first {} second {}}
    dict for {name device} $devices {
        set nodes [list [dict get $device drain] [dict get $device gate] [dict get $device source]]
        set one [expr {[llength [lmap node $nodes {expr {$node in $first ? 1 : [continue]}}]] > 0}]
        set two [expr {[llength [lmap node $nodes {expr {$node in $second && $node ne "B1" ? 1 : [continue]}}]] > 0}]
        if {$one && $two} {
            lappend problems "$name joins both halves"
        } elseif {$one} {
            dict lappend sides first [list [terminals $device $map] $name]
        } elseif {$two} {
            dict lappend sides second [list [terminals $device {}] $name]
        }
    }

    set unmatched [dict get $sides second]
    foreach entry [lsort -index 1 [dict get $sides first]] {
        lassign $entry key name
        set index [lsearch -exact -index 0 $unmatched $key]
        if {$index < 0} {
            lappend problems "$name has no counterpart in the second half"
            continue
        }
        set other [lindex $unmatched $index 1]
        set unmatched [lreplace $unmatched $index $index]
        if {$name in $trims || $other in $trims} {
            continue
        }
        foreach key {w l m} {
            set here [dict get $devices $name $key]
            set there [dict get $devices $other $key]
            if {$here != $there} {
                lappend problems "$name has $key $here, $other $there"
            }
        }
    }
    foreach entry $unmatched {
        lappend problems "[lindex $entry 1] has no counterpart in the first half"
    }
    return $problems
}

#-----------------------------------------------------------------------------
# Code sources
#-----------------------------------------------------------------------------

namespace eval dolay::models {
    # Length of the sources of each code bit (4, 8, 16 and 32 times the
    # 0.15 um minimum) and width of each kind (um)
    variable source_lengths {S3 0.60 S2 1.20 S1 2.40 S0 4.80}
    variable source_widths  {nfet_01v8 0.42 pfet_01v8_hvt 0.45}
}

# Sizes of the code sources of a cell that selects its sources by length,
# one line per device that departs; none when all agree. A source is gated
# by a code pin or by its inverse and is not part of the code inverter.
proc dolay::models::sources {cdl} {
    variable source_lengths
    variable source_widths
    set devices [devices $cdl]

    # Inverse of each code bit: the output of a PMOS from VPWR and an NMOS
    # from VGND that it gates
    set bits [dict create]
    dict for {bit length} $source_lengths {
        dict set bits $bit $bit
    }
    set pulls [dict create]
    dict for {name device} $devices {
        set gate [dict get $device gate]
        if {![dict exists $source_lengths $gate]} {
            continue
        }
        foreach {one other} {drain source source drain} {
            set rail [dict get $device $one]
            if {$rail in {VPWR VGND}} {
                dict lappend pulls [list $gate [dict get $device $other]] $rail
            }
        }
    }
    set inverses {}
    dict for {key rails} $pulls {
        lassign $key bit node
        if {"VPWR" in $rails && "VGND" in $rails} {
            dict set bits $node $bit
            lappend inverses $node
        }
    }

    set problems {}
    set found [dict create]
    dict for {name device} $devices {
        set gate [dict get $device gate]
        if {![dict exists $bits $gate]} {
            continue
        }
        set drives [lsearch -all -inline -not -regexp \
                        [list [dict get $device drain] [dict get $device source]] {^(VPWR|VGND)$}]
        if {[llength $drives] != 1 || [lindex $drives 0] in $inverses} {
            continue
        }
        set bit [dict get $bits $gate]
        set model [dict get $device model]
        dict incr found $bit,$model
        set length [dict get $source_lengths $bit]
        if {[dict get $device l] != $length} {
            lappend problems "$name of $bit has l [dict get $device l], not $length"
        }
        if {![dict exists $source_widths $model]} {
            lappend problems "$name of $bit is a $model, not a known source kind"
        } elseif {[dict get $device w] != [dict get $source_widths $model]} {
            lappend problems "$name of $bit has w [dict get $device w], not [dict get $source_widths $model]"
        }
    }
    dict for {bit length} $source_lengths {
        dict for {model width} $source_widths {
            if {![dict exists $found $bit,$model]} {
                lappend problems "no $model source of $bit"
            }
        }
    }
    return $problems
}

# ngspice netlist of a CDL schematic: M devices become calls of the kit's
# sky130_fd_pr__ subcircuits.
proc dolay::models::netlist {cdl} {
    set lines {}
    foreach statement [statements $cdl] {
        lassign $statement number line
        if {[string match -nocase m* $line]} {
            set words [regexp -all -inline {\S+} $line]
            set model [lindex $words 5]
            if {[llength $words] < 6 || [string match *=* $model]} {
                error "dolay: $cdl line $number: device [lindex $words 0] has no model"
            }
            regsub {^sky130_fd_pr__} $model {} model
            set line [join [list X[string range [lindex $words 0] 1 end] \
                {*}[lrange $words 1 4] sky130_fd_pr__$model {*}[lrange $words 6 end]]]
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------------
# ngspice runs
#-----------------------------------------------------------------------------

proc dolay::models::label {device} {
    lassign $device model w l
    return "$model W $w L $l"
}

# One deck for a list of {model w l} devices. Every device conducts with its
# gate at the rail and its drain current read through its own source Vd<n>.
proc dolay::models::deck {devices corner} {
    variable ::dolay::sweep::corners
    if {![dict exists $corners $corner]} {
        error "dolay: unknown corner '$corner' (known: [dict keys $corners])"
    }
    set vdd  [dict get $corners $corner vdd]
    set temp [dict get $corners $corner temp]

    set lines {}
    set probes {}
    set index 0
    foreach device $devices {
        lassign $device model w l
        regsub {^sky130_fd_pr__} $model {} model
        foreach value [list $w $l] {
            if {![string is double -strict $value] || $value <= 0} {
                error "dolay: [label $device] has a size that is not a positive number"
            }
        }
        incr index
        switch -glob -- $model {
            nfet* {
                lappend lines "Vd$index d$index 0 $vdd"
                lappend lines "Xd$index d$index vdd 0 0 sky130_fd_pr__$model w=$w l=$l"
            }
            pfet* {
                lappend lines "Vd$index d$index 0 0"
                lappend lines "Xd$index d$index 0 vdd vdd sky130_fd_pr__$model w=$w l=$l"
            }
            default {
                error "dolay: [label $device] is neither an nfet nor a pfet"
            }
        }
        lappend probes "print i(vd$index)"
    }
    if {$index == 0} {
        error "dolay: no devices to check at $corner"
    }

    set title "* dolay model check at $corner"
    if {[llength $devices] == 1} {
        set title "* dolay model check: [label [lindex $devices 0]] at $corner"
    }
    return [join [list \
        $title \
        ".lib [dolay::sweep::library] $corner" \
        ".temp $temp" \
        "Vdd vdd 0 $vdd" \
        {*}$lines \
        .control \
        "set num_threads=1" \
        op \
        {*}$probes \
        .endc \
        .end] \n]\n
}

# Launch ngspice on one deck in the background and return the run folder.
proc dolay::models::start {devices corner} {
    variable runs
    variable root
    set text [deck $devices $corner]
    set program [dolay::sweep::program]

    set path [dolay::sweep::stage $text [file join $root build models] $corner check.spice]
    set folder [file dirname $path]

    # -n keeps a user's .spiceinit out, because ng_nomodcheck there would hide
    # the fatal model checks this run is looking for. ngspice runs in the run
    # folder because it writes bsim4v5.out into its working directory.
    dolay::sweep::within $folder {
        set channel [open |[list $program -n -b -D num_threads=1 $path 2>@1] r]
    }
    chan configure $channel -blocking 0
    set runs($folder) [dict create devices $devices corner $corner channel $channel \
                           output "" status "" done 0]
    chan event $channel readable [list [namespace current]::collect $folder]
    return $folder
}

proc dolay::models::collect {run} {
    variable runs
    set channel [dict get $runs($run) channel]
    dict append runs($run) output [read $channel]
    if {![eof $channel]} {
        return
    }
    chan configure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    dict set runs($run) status $status
    dict set runs($run) done 1
}

# Wait for a run and return its failures as {index message} pairs, index 0
# when the failure belongs to no single device.
proc dolay::models::failures {run} {
    variable runs
    variable floor
    if {![info exists runs($run)]} {
        error "dolay: no model run $run"
    }
    while {![dict get $runs($run) done]} {
        vwait [namespace current]::runs($run)
    }
    set output [dict get $runs($run) output]
    set status [dict get $runs($run) status]
    set devices [dict get $runs($run) devices]

    set log [open [file join $run ngspice.log] w]
    puts -nonewline $log $output
    close $log

    # fatal messages
    foreach line [split $output \n] {
        if {[regexp {Fatal|Error|not positive} $line]} {
            set index 0
            regexp -nocase {device instance m\.xd(\d+)\.} $output -> index
            return [list [list $index [string trim $line]]]
        }
    }

    # drain currents
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*i\(vd(\d+)\)\s*=\s*(\S+)} $line -> index value]} {
            dict set found $index $value
        }
    }
    set result {}
    for {set index 1} {$index <= [llength $devices]} {incr index} {
        if {![dict exists $found $index]} {
            lappend result [list $index "no drain current printed"]
        } elseif {![string is double -strict [dict get $found $index]] ||
                  abs([dict get $found $index]) < $floor} {
            lappend result [list $index "drain current [dict get $found $index] A"]
        }
    }
    if {$status ne "0"} {
        lappend result [list 0 "ngspice exit status $status"]
    }
    return $result
}

proc dolay::models::describe {run failure} {
    variable runs
    lassign $failure index message
    set corner [dict get $runs($run) corner]
    if {$index == 0} {
        return "$corner: $message ([file join $run ngspice.log])"
    }
    set device [lindex [dict get $runs($run) devices] $index-1]
    return "[label $device] at $corner: $message ([file join $run ngspice.log])"
}

proc dolay::models::finish {run} {
    variable runs
    set messages {}
    foreach failure [failures $run] {
        lappend messages [describe $run $failure]
    }
    unset runs($run)
    if {[llength $messages]} {
        error "dolay: [join $messages "\ndolay: "]"
    }
}

#-----------------------------------------------------------------------------
# Checks
#-----------------------------------------------------------------------------

proc dolay::models::op {model w l corner} {
    finish [start [list [list $model $w $l]] $corner]
}

# Every device at every corner, one deck per corner run side by side.
# ngspice stops at the first fatal device, so a corner names at most one.
proc dolay::models::check {devices corners} {
    variable runs
    set started {}
    foreach corner $corners {
        lappend started [start $devices $corner]
    }

    set result {}
    foreach run $started {
        foreach failure [failures $run] {
            lappend result [describe $run $failure]
        }
        unset runs($run)
    }
    return $result
}
