#-----------------------------------------------------------------------------
# place.tcl: MOS placement through magic::gencell
#-----------------------------------------------------------------------------

namespace eval dolay::place {
    # Kind   model                         gate layer
    variable models {
        nfet {sky130_fd_pr__nfet_01v8      nfet}
        pfet {sky130_fd_pr__pfet_01v8_hvt  pfethvt}
    }
    # Contact column centre to gate edge, as gencell draws it
    variable reach 0.145
}

# One device centred at x y. Poly stops at the gate extension, contacts carry li1 only.
proc dolay::place::mos {name kind w l x y} {
    variable models
    if {![dict exists $models $kind]} {
        error "dolay: device $name has unknown kind '$kind' (nfet or pfet)"
    }
    foreach value [list $w $l $x $y] {
        if {![string is double -strict $value]} {
            error "dolay: device $name has a non-numeric size or place '$value'"
        }
    }
    lassign [dict get $models $kind] model layer

    # gencell edits an instance that already carries the name, so a second
    # device of that name would silently resize the first
    if {[instance list exists $name] ne ""} {
        error "device $name is placed twice"
    }

    set asked [list w $w l $l m 1 nf 1 guard 0 topc 0 botc 0 full_metal 0 \
                    viasrc 0 viadrn 0 viagate 0]
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$asked
    set def [instance list celldef $name]
    if {$def eq ""} {
        error "device $name ($model): gencell placed no instance"
    }
    check $name $model $def $asked $layer

    set um dolay::row::um
    set x [dolay::wire::flip $x]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[$um $x] - ($x2 - $x1) / 2}] [expr {[$um $y] - ($y2 - $y1) / 2}]
    select clear
    return $name
}

#-----------------------------------------------------------------------------
# Generated device against the request
#-----------------------------------------------------------------------------

# Numbers are equal when they fall on the same 5 nm grid point
proc dolay::place::same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {[dolay::row::um $a] == [dolay::row::um $b]}]
    }
    return [expr {$a eq $b}]
}

# gencell clamps a parameter out of range to its limit and only prints a
# warning, so the parameters it stores and the gate it draws are compared
# with the request. The drawn gate also catches sizes that gencell keeps in
# its parameters but rounds to 10 nm when it draws (w 0.425 draws 0.43).
proc dolay::place::check {name model def asked layer} {
    set held [cellname list property $def parameters]
    set changes {}
    foreach {key value} $asked {
        if {![dict exists $held $key]} {
            lappend changes "dropped $key"
            continue
        }
        set stored [dict get $held $key]
        if {[same $value $stored]} continue
        set change "changed $key from $value to $stored"
        if {$key in {w l}} {
            append change " um"
            if {[dict exists $held ${key}min]} {
                append change " (minimum [dict get $held ${key}min] um)"
            }
        }
        lappend changes $change
    }
    if {[llength $changes]} {
        error "device $name ($model): gencell [join $changes {, }]"
    }

    lassign [gate $def $layer] length width
    foreach {key drawn} [list w $width l $length] {
        set value [dict get $asked $key]
        if {![same $value $drawn]} {
            lappend changes "drew $key $drawn um where $value um was asked"
        }
    }
    if {[llength $changes]} {
        error "device $name ($model): gencell [join $changes {, }]"
    }
}

# Gate of a generated cell as {length width} in um. Every device is drawn
# with nf 1, so the gate layer holds one rectangle.
proc dolay::place::gate {def layer} {
    pushstack $def
    set saved [units]
    units internal
    set status [catch {
        select top cell
        select area $layer
        set found [lindex [what -list] 0]
        set bbox [select bbox]
        select clear
    } message]
    units {*}$saved
    popstack
    if {$status} {
        error "gate of $def could not be measured: $message"
    }
    if {$found eq ""} {
        error "$def holds no $layer gate"
    }
    lassign $bbox x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# Devices in one diffusion strip that share contact columns, left to right.
# The strip's left contact column is centred at x; y is the diffusion centre.
# Returns the contact column centres followed by the gate centres.
proc dolay::place::strip {kind w x y devices} {
    variable reach
    set columns [list $x]
    set gates {}
    foreach {name l} $devices {
        set gate [expr {$x + $reach + $l / 2.0}]
        mos $name $kind $w $l $gate $y
        lappend gates $gate
        set x [expr {$gate + $l / 2.0 + $reach}]
        lappend columns $x
    }
    return [list $columns $gates]
}
