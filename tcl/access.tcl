#-----------------------------------------------------------------------------
# access.tcl: OpenROAD access points written as a pin report
#-----------------------------------------------------------------------------

namespace eval dolay::access {
    variable orients {R0 N MX FS}
}

proc dolay::access::ids {block} {
    lmap point [$block getAccessPoints] { $point getId }
}

# Access points of each instance as inst -> {pin {{x y} ...}}.
#
# A pin keeps one list of points per pin access class, and the point is stored
# relative to the location of the class's instance in its orientation. The Tcl
# API returns those lists only as an opaque vector, so the classes of a master
# are cleared one at a time and the points that disappear are taken as that
# class's. Each of the given instances must have a class of its own. The
# database is not used after this.
proc dolay::access::read_points {block insts} {
    set points {}
    foreach point [$block getAccessPoints] {
        dict set points [$point getId] [list [$point getMPin] {*}[$point getPoint]]
    }

    set classes {}
    foreach inst $insts {
        set index [$inst getPinAccessIdx]
        if {$index < 0} {
            error "pins: pin_access left no access class on [$inst getName]"
        }
        set master [$inst getMaster]
        if {[dict exists $classes $master $index]} {
            error "pins: [$inst getName] shares its access class with\
                   [[dict get $classes $master $index] getName]"
        }
        dict set classes $master $index $inst
    }

    set result {}
    dict for {master byindex} $classes {
        foreach index [lsort -integer [dict keys $byindex]] {
            set inst [dict get $byindex $index]
            set before [ids $block]
            foreach mterm [$master getMTerms] {
                foreach mpin [$mterm getMPins] {
                    $mpin clearPinAccess $index
                }
            }
            set after [ids $block]
            set pins {}
            foreach id $before {
                if {$id in $after} continue
                lassign [dict get $points $id] mpin x y
                dict lappend pins [[$mpin getMTerm] getName] [list $x $y]
            }
            dict set result $inst $pins
        }
    }
    return $result
}

# Report of the given instances in the format that dolay::pins::read_report
# reads, with the block's li1 and met1 tracks
proc dolay::access::write_report {file block insts points} {
    variable orients
    set tech [[ord::get_db] getTech]
    set handle [open $file w]
    puts $handle "# pin access of the dolay cells"
    puts $handle "dbu [$block getDbUnitsPerMicron]"

    foreach {axis layer} {x li1 y met1} {
        set grid [$block findTrackGrid [$tech findLayer $layer]]
        if {$grid eq "NULL" || $grid eq ""} {
            error "pins: no $layer tracks"
        }
        set axis_name [string toupper $axis]
        for {set i 0} {$i < [$grid getNumGridPatterns$axis_name]} {incr i} {
            lassign [$grid getGridPattern$axis_name $i] origin count step
            puts $handle "track $axis $layer $origin $step $count"
        }
    }

    foreach inst $insts {
        set cell   [[$inst getMaster] getName]
        set orient [dict get $orients [$inst getOrient]]
        lassign [$inst getLocation] x y
        set master [$inst getMaster]
        puts $handle "inst $cell $orient $x $y [$master getWidth] [$master getHeight]"
        set pins [dict get $points $inst]
        foreach iterm [$inst getITerms] {
            set mterm [$iterm getMTerm]
            if {[$mterm getSigType] ne "SIGNAL"} continue
            set pin [$mterm getName]
            puts $handle "pin $cell $orient $pin"
            if {[dict exists $pins $pin]} {
                foreach point [dict get $pins $pin] {
                    puts $handle "point $cell $orient $pin [join $point { }]"
                }
            }
        }
    }
    close $handle
}
