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

proc dolay::models::sizes {cdl} {
    set statements [statements $cdl]

    # MOS devices
    set found {}
    foreach statement $statements {
        lassign $statement number line
        if {![string match -nocase m* $line]} {
            continue
        }
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set model [lindex $words 5]
        if {$model eq "" || [string match *=* $model]} {
            error "dolay: $cdl line $number: device $name has no model"
        }
        set size [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set size [string tolower $key] $value
            }
        }
        set triple [list $model]
        foreach key {w l} {
            if {![dict exists $size $key]} {
                error "dolay: $cdl line $number: device $name has no $key"
            }
            set value [dict get $size $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "dolay: $cdl line $number: device $name has $key '$value', not a positive number"
            }
            lappend triple [expr {double($value)}]
        }
        lappend found $triple
    }
    if {[llength $found] == 0} {
        error "dolay: CDL file $cdl holds no MOS devices"
    }

    set found [lsort -unique $found]
    set found [lsort -real -index 2 $found]
    set found [lsort -real -index 1 $found]
    return [lsort -index 0 $found]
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
