#-----------------------------------------------------------------------------
# sweep.tcl: ngspice decks and runs of the delay cells
#-----------------------------------------------------------------------------

namespace eval dolay::sweep {
    variable count 0
    variable number {([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)}

    # Bench cells of the kit
    variable driver     sky130_fd_sc_hd__buf_1
    variable load       sky130_fd_sc_hd__inv_1
    variable fanout     4

    # Input source: first edge and transition (s)
    variable start      1e-9
    variable ramp       50e-12

    # Transient window: first stop (s), extensions, growth and points
    variable window     40e-9
    variable extensions 3
    variable growth     4
    variable points     300

    # Settle bench: A edge after X and its tolerance (s)
    variable spacing    0.5e-9
    variable tolerance  5e-12

    # Schematic targets: name, figure, bound, limit and corners. The mismatch
    # limit is half the specification's, because layout adds its own imbalance.
    variable targets {
        fast   tpd_min_ns    max  1.0  tt
        slow   tpd_max_ns    min  4.0  tt
        range  range_ratio   min  4.0  {tt ss}
        rf     rf_code0_pct  max  1.5  {tt ss}
    }
}

#-----------------------------------------------------------------------------
# Kit and tools
#-----------------------------------------------------------------------------

proc dolay::sweep::kit {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc dolay::sweep::program {} {
    foreach folder [split [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}] :] {
        if {$folder eq ""} {
            continue
        }
        set path [file join $folder ngspice]
        if {[file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    error "dolay: ngspice not found on PATH, so nothing can be simulated"
}

proc dolay::sweep::library {} {
    set library [file join [kit] sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "dolay: model library $library not found"
    }
    return $library
}

proc dolay::sweep::cells {} {
    set cells [file join [kit] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $cells]} {
        error "dolay: standard cell netlist $cells not found"
    }
    return $cells
}

# A fresh run folder under parent, named by the process and a counter
proc dolay::sweep::folder {parent name} {
    variable count
    while 1 {
        set folder [file join $parent $name-[pid]-[incr count]]
        if {![file exists $folder]} {
            file mkdir $folder
            return $folder
        }
    }
}

#-----------------------------------------------------------------------------
# Netlists
#-----------------------------------------------------------------------------

# Contents of a file, or an error naming what is missing
proc dolay::sweep::contents {path what} {
    if {![file readable $path]} {
        error "dolay: $what $path not found"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Ports of a subcircuit, from its .subckt line and continuations
proc dolay::sweep::ports {netlist cell} {
    set text [contents $netlist netlist]

    set ports {}
    set inside 0
    foreach line [split $text \n] {
        if {$inside} {
            if {![regexp {^\s*\+(.*)$} $line -> rest]} {
                break
            }
            lappend ports {*}[regexp -all -inline {\S+} $rest]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] &&
            [string equal -nocase [lindex $words 1] $cell]} {
            set ports [lrange $words 2 end]
            set inside 1
        }
    }
    if {!$inside} {
        error "dolay: $netlist has no subcircuit $cell"
    }
    set ports [lsearch -all -inline -not -glob $ports *=*]
    if {$ports eq ""} {
        error "dolay: subcircuit $cell in $netlist has no ports"
    }
    return $ports
}

# Instance line with the nodes given by port name, in the port order of
# the subcircuit
proc dolay::sweep::instance {name cell ports nodes} {
    set line [list $name]
    foreach port $ports {
        set key [lsearch -inline -nocase [dict keys $nodes] $port]
        if {$key eq ""} {
            error "dolay: port $port of $cell has no node in the testbench"
        }
        lappend line [dict get $nodes $key]
    }
    foreach key [dict keys $nodes] {
        if {[lsearch -nocase $ports $key] < 0} {
            error "dolay: $cell has no port $key"
        }
    }
    lappend line $cell
    return [join $line]
}

# Code pins S0 upwards, S0 least significant
proc dolay::sweep::bits {ports} {
    set bits {}
    foreach port $ports {
        if {[regexp -nocase {^S(\d+)$} $port -> index]} {
            lappend bits [scan $index %d]
        }
    }
    set bits [lsort -integer $bits]
    for {set index 0} {$index < [llength $bits]} {incr index} {
        if {[lindex $bits $index] != $index} {
            error "dolay: code pins [join [lmap bit $bits {string cat S $bit}] {, }] are not S0 upwards"
        }
    }
    return [lmap bit $bits {string cat S $bit}]
}

# Codes for which a legal expression such as "!(S3 & S2 & S1 & S0)" holds
proc dolay::sweep::legal {expression bits} {
    set test [string map {& && | ||} $expression]
    if {![regexp {^[\sS0-9!&|()]*$} $test]} {
        error "dolay: cannot read the legal expression '$expression'"
    }
    set codes {}
    for {set code 0} {$code < (1 << [llength $bits])} {incr code} {
        set values {}
        foreach bit $bits {
            set index [string range $bit 1 end]
            lappend values $bit [expr {($code >> $index) & 1}]
        }
        set values [lsort -stride 2 -decreasing -dictionary $values]
        if {$expression eq "" || [expr [string map $values $test]]} {
            lappend codes $code
        }
    }
    return $codes
}

# Legal expression of a cell in the library configuration, "" when the cell
# gives none
proc dolay::sweep::legal_expression {file cell} {
    set text [contents $file "library configuration"]
    set section ""
    set name ""
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            set name ""
            set section [string trim $line]
            continue
        }
        if {$section ne {[[cell]]}} {
            continue
        }
        if {[regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name] && $name eq $cell} {
            set found 1
        }
        if {$name eq $cell && [regexp {^\s*legal\s*=\s*"([^"]*)"} $line -> expression]} {
            return $expression
        }
    }
    if {!$found} {
        error "dolay: $file has no \[\[cell\]\] $cell"
    }
    return ""
}

#-----------------------------------------------------------------------------
# Decks
#-----------------------------------------------------------------------------

# Models of a process corner, for runs outside signoff
proc dolay::sweep::header {corner temp} {
    return ".lib [library] $corner\n.temp $temp\n"
}

# Testbench deck. Each copy is {suffix source}, where source drives the
# buffer input in$suffix; the DUT takes a$suffix and drives x$suffix into the
# fan-out. The body runs once per code with the code pins already set.
proc dolay::sweep::deck {title header netlist cell vdd codes copies body} {
    variable driver
    variable load
    variable fanout

    set ports  [ports $netlist $cell]
    set bits   [bits $ports]
    set kit    [cells]
    set buffer [ports $kit $driver]
    set loaded [ports $kit $load]
    set rails  [list VPWR vdd VPB vdd VGND 0 VNB 0]

    # a cell that ties its own wells has the rails alone
    set supplies {}
    foreach {name node} $rails {
        if {[lsearch -nocase $ports $name] >= 0} {
            lappend supplies $name $node
        }
    }

    set lines [list $title \
        ".include $header" \
        ".include $kit" \
        ".include $netlist" \
        "" \
        "* The default chgtol is large against the node charges of the cells, so" \
        "* delays moved with the print step until it was tightened. At reltol 1e-4" \
        "* a 26 ns edge moved by 5 ps with the placement of a later source edge." \
        ".option reltol=1e-5 chgtol=1e-18" \
        "" \
        "* Supply and code" \
        "vdd vdd 0 $vdd"]
    foreach bit $bits {
        set node [string tolower $bit]
        lappend lines "v$node $node 0 0"
    }

    foreach copy $copies {
        lassign $copy suffix source
        lappend lines "" "* Testbench $suffix" "vin$suffix in$suffix 0 $source"
        lappend lines [instance xdriver$suffix $driver $buffer \
            [list A in$suffix X a$suffix {*}$rails]]
        set nodes [list A a$suffix X x$suffix {*}$supplies]
        foreach bit $bits {
            lappend nodes $bit [string tolower $bit]
        }
        lappend lines [instance xdut$suffix $cell $ports $nodes]
        for {set index 1} {$index <= $fanout} {incr index} {
            lappend lines [instance xload$suffix$index $load $loaded \
                [list A x$suffix Y y$suffix$index {*}$rails]]
        }
    }

    lappend lines "" .control "set num_threads=1" "foreach code [join $codes]"
    foreach bit $bits {
        set node [string tolower $bit]
        set index [string range $bit 1 end]
        lappend lines "  let $node = $vdd * (floor(\$code / [expr {1 << $index}]) % 2)"
        lappend lines "  alter v$node dc = \$&$node"
    }
    foreach line [split [string trim $body \n] \n] {
        lappend lines $line
    }
    lappend lines "  destroy all" end .endc .end
    return [join $lines \n]\n
}

#-----------------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------------

# Deck written into a fresh folder under parent; returns its path
proc dolay::sweep::stage {text parent name file} {
    set path [file join [file normalize [folder $parent $name]] $file]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Body evaluated in the caller's scope with folder as working directory
proc dolay::sweep::within {folder body} {
    set here [pwd]
    cd $folder
    try {
        uplevel 1 $body
    } finally {
        cd $here
    }
}

# Run one deck in a fresh folder under parent and return its output. ngspice
# runs inside the folder because it writes bsim4v5.out there, and -n keeps a
# user's .spiceinit out. A failure message quotes the last output line that
# matches marker, so a caller can tell where the run stopped.
proc dolay::sweep::run {text parent {marker ""}} {
    set program [program]
    set deck [stage $text $parent run deck.spice]
    set folder [file dirname $deck]
    within $folder {
        set status [catch {exec $program -n -b -D num_threads=1 $deck 2>@1} output options]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    set log [file join $folder ngspice.log]
    set handle [open $log w]
    puts $handle $output
    close $handle

    set problem ""
    set last ""
    foreach line [split $output \n] {
        if {$marker ne "" && [regexp -- $marker $line]} {
            set last [string trim $line]
        }
        if {[regexp {Error|Fatal} $line]} {
            set problem [string trim $line]
            break
        }
    }
    if {$problem eq "" && $status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set problem "exit status [lindex $code 2]"
        } else {
            set problem $output
        }
    }
    if {$problem ne ""} {
        set where [expr {$last eq "" ? "" : " after '$last'"}]
        error "dolay: ngspice failed$where: $problem ($log)"
    }
    return $output
}

#-----------------------------------------------------------------------------
# Settle bench
#-----------------------------------------------------------------------------

# Transient lines that extend the window until every test holds, then
# report the edges that are still missing and go to the next code. Values
# that outlive a tran are kept in shell variables, because a new tran makes
# a new current plot and the vectors of the last one drop out of reach.
proc dolay::sweep::window {bench run tests} {
    variable extensions
    variable growth
    variable points
    set lines [list \
        "  repeat [expr {$extensions + 1}]" \
        "    let step = \$stop / $points" \
        "    tran \$&step \$stop"]
    set names {}
    foreach {order test} $tests {
        lappend lines "    let $order = $test"
        lappend names $order
    }
    lappend lines \
        "    let arrived = [join $names { and }]" \
        "    let window = \$stop * 1e9" \
        "    if arrived" \
        "      break" \
        "    end" \
        "    let stop = \$stop * $growth" \
        "    set stop = \"\$&stop\"" \
        "  end"
    foreach order $names {
        lappend lines \
            "  if $order eq 0" \
            "    echo $bench code \$code missing [string trim "$order $run"] within \$&window" \
            "  end"
    }
    lappend lines \
        "  if arrived eq 0" \
        "    destroy all" \
        "    continue" \
        "  end"
    return [join $lines \n]
}

# Control body of the settle deck. Each code runs three times: edges from
# rest in both copies, a second A edge placed the bench's spacing after X
# from the settled buffer delays, and the same run with the placement
# corrected by the spacing it gave. The correction removes the few ps by
# which the buffer delay depends on the state of the DUT input.
proc dolay::sweep::settle_body {vdd} {
    variable start
    variable ramp
    variable spacing
    variable window

    set half [expr {$vdd / 2.0}]
    set map [list @VDD@ $vdd @HALF@ $half @START@ $start @RAMP@ $ramp \
                 @LEAD@ [expr {$start + 1.5 * $ramp}] @MID@ [expr {$start + 0.5 * $ramp}] \
                 @SPACING@ $spacing @WINDOW@ $window]
    set last "\[length(v(%s)) - 1\]"
    set settled [window settle settled [list \
        rise_first "v(xr)[format $last xr] gt $half" \
        fall_first "v(xf)[format $last xf] lt $half"]]
    set next [window settle next [list \
        rise_first "(vecmax(v(xr)) gt $half) and (v(xr)[format $last xr] lt $half)" \
        fall_first "(vecmin(v(xf)) lt $half) and (v(xf)[format $last xf] gt $half)"]]

    set placed [join [list \
        "  meas tran txr1 when v(xr)=$half rise=1" \
        "  meas tran tar2 when v(ar)=$half fall=1" \
        "  meas tran txf1 when v(xf)=$half fall=1" \
        "  meas tran taf2 when v(af)=$half rise=1"] \n]

    return [string map [list @SETTLED@ $settled @NEXT@ $next @PLACED@ $placed \
                            @EDGES@ [edge_delays $half] {*}$map] {
  echo settle code $code start

  * Settled edges
  alter @vinr[pulse] = [ 0 @VDD@ @START@ @RAMP@ @RAMP@ 1 2 ]
  alter @vinf[pulse] = [ @VDD@ 0 @START@ @RAMP@ @RAMP@ 1 2 ]
  set stop = @WINDOW@
@SETTLED@
@EDGES@
  echo settle code $code settled rise $&rise fall $&fall

  * Second edges from the settled buffer delays
  let widthr = txr + @SPACING@ - (taf - @MID@) - @LEAD@
  let widthf = txf + @SPACING@ - (tar - @MID@) - @LEAD@
  let stop = txr + txf + @SPACING@ + 2e-9 * (rise + fall)
  set widthr = "$&widthr"
  set widthf = "$&widthf"
  set stop = "$&stop"
  alter @vinr[pulse] = [ 0 @VDD@ @START@ @RAMP@ @RAMP@ $widthr 1 ]
  alter @vinf[pulse] = [ @VDD@ 0 @START@ @RAMP@ @RAMP@ $widthf 1 ]
@NEXT@
@PLACED@

  * Placement corrected
  let widthr = $widthr - (tar2 - txr1 - @SPACING@)
  let widthf = $widthf - (taf2 - txf1 - @SPACING@)
  alter @vinr[pulse] = [ 0 @VDD@ @START@ @RAMP@ @RAMP@ $&widthr 1 ]
  alter @vinf[pulse] = [ @VDD@ 0 @START@ @RAMP@ @RAMP@ $&widthf 1 ]
@NEXT@
@PLACED@
  meas tran txr2 when v(xr)=@HALF@ fall=1
  meas tran txf2 when v(xf)=@HALF@ rise=1
  let gapr = (tar2 - txr1) * 1e9
  let gapf = (taf2 - txf1) * 1e9
  let nextr = (txr2 - tar2) * 1e9
  let nextf = (txf2 - taf2) * 1e9
  echo settle code $code rise_first spacing $&gapr next $&nextr
  echo settle code $code fall_first spacing $&gapf next $&nextf
}]
}

# Lines of a bench's output that start with its prefix, without the line
# that starts each code
proc dolay::sweep::bench_lines {output prefix} {
    set result {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![regexp "^$prefix\\M" $line] || [regexp "^$prefix code \\d+ start\$" $line]} {
            continue
        }
        lappend result $line
    }
    return $result
}

# Table of the settle run, a dict by code of rise, fall, next_rise,
# next_fall, spacing_rise_first and spacing_fall_first (ns). Any line of the
# bench that does not parse, an edge that did not arrive and a code without
# every figure fail.
proc dolay::sweep::settle_read {output codes} {
    variable number
    set table [dict create]
    set missing {}
    foreach line [bench_lines $output settle] {
        if {[regexp "^settle code (\\d+) settled rise $number fall $number\$" $line \
                 -> code rise fall]} {
            set values [list rise $rise fall $fall]
        } elseif {[regexp "^settle code (\\d+) rise_first spacing $number next $number\$" \
                       $line -> code spacing next]} {
            set values [list spacing_rise_first $spacing next_fall $next]
        } elseif {[regexp "^settle code (\\d+) fall_first spacing $number next $number\$" \
                       $line -> code spacing next]} {
            set values [list spacing_fall_first $spacing next_rise $next]
        } elseif {[regexp "^settle code (\\d+) missing (rise_first|fall_first) (settled|next) within $number\$" \
                       $line -> code order run window]} {
            set edge [expr {($order eq "rise_first") == ($run eq "settled") ? "rise" : "fall"}]
            set order [string map {_ -} $order]
            lappend missing "code $code, $order: the [expr {$run eq "settled" ? "settled" : "next"}] $edge of X did not arrive within $window ns"
            continue
        } else {
            error "dolay: cannot parse settle line '$line'"
        }
        set code [scan $code %d]
        foreach {key value} $values {
            if {[dict exists $table $code $key]} {
                error "dolay: code $code gives $key twice"
            }
            dict set table $code $key [expr {double($value)}]
        }
    }
    if {[llength $missing]} {
        error "dolay: [join $missing "\ndolay: "]"
    }

    return [complete $table $codes \
                {rise fall next_rise next_fall spacing_rise_first spacing_fall_first} \
                figures "a settled %s of %s ns"]
}

# A run's table in the order of codes, every code asked for and no other,
# with each key present and a positive rise and fall delay
proc dolay::sweep::complete {table codes keys what positive} {
    foreach code [dict keys $table] {
        if {$code ni $codes} {
            error "dolay: the run gives code $code, which was not asked for"
        }
    }
    set result [dict create]
    foreach code $codes {
        if {![dict exists $table $code]} {
            error "dolay: the run gives no $what for code $code"
        }
        foreach key $keys {
            if {![dict exists $table $code $key]} {
                error "dolay: code $code has no $key in the run"
            }
        }
        foreach key {rise fall} {
            set value [dict get $table $code $key]
            if {$value <= 0} {
                error "dolay: code $code has [format $positive $key $value]"
            }
        }
        dict set result $code [dict get $table $code]
    }
    return $result
}

# Spacing of every code and order within the tolerance of the set value
proc dolay::sweep::settle_check {table} {
    variable spacing
    variable tolerance
    set target [expr {$spacing * 1e9}]
    set limit  [expr {$tolerance * 1e9}]
    dict for {code values} $table {
        foreach order {rise_first fall_first} {
            set measured [dict get $values spacing_$order]
            if {abs($measured - $target) > $limit} {
                error [format "dolay: code %d, %s: A followed X by %.4f ns, not %.4f ns within %.4f ns" \
                           $code [string map {_ -} $order] $measured $target $limit]
            }
        }
    }
}

proc dolay::sweep::shortfall {settled next} {
    return [expr {100.0 * ($settled - $next) / $settled}]
}

# Shortfall of each order: rise-first compares the next fall with the settled
# fall, fall-first the next rise with the settled rise
proc dolay::sweep::settle_shortfalls {values} {
    return [list \
        rise_first [shortfall [dict get $values fall] [dict get $values next_fall]] \
        fall_first [shortfall [dict get $values rise] [dict get $values next_rise]]]
}

# Largest signed shortfall as {percent code order}
proc dolay::sweep::settle_worst {table} {
    set worst {}
    dict for {code values} $table {
        foreach {order value} [settle_shortfalls $values] {
            if {$worst eq "" || $value > [lindex $worst 0]} {
                set worst [list $value $code $order]
            }
        }
    }
    if {$worst eq ""} {
        error "dolay: no code to judge"
    }
    return $worst
}

proc dolay::sweep::settle_format {table} {
    set format "%-5s %9s %9s %9s %9s %10s %10s %10s %10s"
    set lines [list \
        [format $format code rise fall next next short short spacing spacing] \
        [format $format "" ns ns "rise ns" "fall ns" "rise %" "fall %" "rise ns" "fall ns"]]
    dict for {code values} $table {
        set shortfalls [settle_shortfalls $values]
        lappend lines [format "%-5d %9.4f %9.4f %9.4f %9.4f %10.2f %10.2f %10.4f %10.4f" \
            $code [dict get $values rise] [dict get $values fall] \
            [dict get $values next_rise] [dict get $values next_fall] \
            [dict get $shortfalls fall_first] [dict get $shortfalls rise_first] \
            [dict get $values spacing_fall_first] [dict get $values spacing_rise_first]]
    }
    return [join $lines \n]
}

# Report of a settle run: the table, the worst case and the figure last
proc dolay::sweep::settle_report {output codes} {
    set table [settle_read $output $codes]
    settle_check $table
    lassign [settle_worst $table] value code order
    return [join [list \
        [settle_format $table] \
        "" \
        [format "worst: code %d, %s" $code [string map {_ -} $order]] \
        [format "settle_short_pct = %.3f" $value]] \n]
}

#-----------------------------------------------------------------------------
# Delay bench
#-----------------------------------------------------------------------------

# Source of each testbench copy: one edge from rest, rising in r and falling
# in f
proc dolay::sweep::edges {vdd} {
    variable start
    variable ramp
    set edge "$start $ramp $ramp 1 2"
    return [list [list r "pulse(0 $vdd $edge)"] [list f "pulse($vdd 0 $edge)"]]
}

# Deck lines that give rise and fall (ns) of the r and f copies from rest
proc dolay::sweep::edge_delays {half} {
    return [string trim [string map [list @HALF@ $half] {
  meas tran tar when v(ar)=@HALF@ rise=1
  meas tran txr when v(xr)=@HALF@ rise=1
  meas tran taf when v(af)=@HALF@ fall=1
  meas tran txf when v(xf)=@HALF@ fall=1
  let rise = (txr - tar) * 1e9
  let fall = (txf - taf) * 1e9}] \n]
}

# Control body of the delay deck: rise and fall from rest of each code
proc dolay::sweep::delay_body {vdd} {
    variable window
    set half [expr {$vdd / 2.0}]
    set last "\[length(v(%s)) - 1\]"
    set wait [window delay "" [list \
        rise "v(xr)[format $last xr] gt $half" \
        fall "v(xf)[format $last xf] lt $half"]]

    return [string map [list @WAIT@ $wait @EDGES@ [edge_delays $half] @HALF@ $half \
                            @WINDOW@ $window] {
  echo delay code $code start
  set stop = @WINDOW@
@WAIT@
@EDGES@
  echo delay code $code rise $&rise fall $&fall
}]
}

# Table of a delay run, a dict by code of rise and fall (ns). A line that
# does not parse, an edge that did not arrive and a missing code fail.
proc dolay::sweep::delay_read {output codes} {
    variable number
    set table [dict create]
    set missing {}
    foreach line [bench_lines $output delay] {
        if {[regexp "^delay code (\\d+) missing (rise|fall) within $number\$" \
                 $line -> code edge window]} {
            lappend missing "code [scan $code %d]: the $edge of X did not arrive within $window ns"
            continue
        }
        if {![regexp "^delay code (\\d+) rise $number fall $number\$" $line -> code rise fall]} {
            error "dolay: cannot parse delay line '$line'"
        }
        set code [scan $code %d]
        if {[dict exists $table $code]} {
            error "dolay: the run gives code $code twice"
        }
        dict set table $code [dict create rise [expr {double($rise)}] fall [expr {double($fall)}]]
    }
    if {[llength $missing]} {
        error "dolay: [join $missing "\ndolay: "]"
    }

    return [complete $table $codes {rise fall} delays "a %s delay of %s ns"]
}

proc dolay::sweep::mean {values} {
    return [expr {([dict get $values rise] + [dict get $values fall]) / 2.0}]
}

# |rise - fall| over their mean (%)
proc dolay::sweep::mismatch {values} {
    return [expr {100.0 * abs([dict get $values rise] - [dict get $values fall]) /
                  [mean $values]}]
}

# Figures of a delay table. The order holds when each single-bit code is
# slower than the next lower one and the lowest bit is slower than code 0.
# A falling step is one between neighbouring codes of the table.
proc dolay::sweep::delay_figures {table bits} {
    if {[dict size $table] == 0} {
        error "dolay: no code to judge"
    }
    set codes [lsort -integer [dict keys $table]]
    set singles {}
    for {set index [expr {[llength $bits] - 1}]} {$index >= 0} {incr index -1} {
        lappend singles [expr {1 << $index}]
    }
    foreach code [list {*}$singles 0] {
        if {$code ni $codes} {
            error "dolay: code $code was not run, so the single-bit order is unknown"
        }
    }

    set least {}
    set most {}
    foreach code $codes {
        set delay [mean [dict get $table $code]]
        if {$least eq "" || $delay < [lindex $least 0]} {
            set least [list $delay $code]
        }
        if {$most eq "" || $delay > [lindex $most 0]} {
            set most [list $delay $code]
        }
    }

    set order 1
    foreach higher $singles lower [list {*}[lrange $singles 1 end] 0] {
        if {[mean [dict get $table $higher]] <= [mean [dict get $table $lower]]} {
            set order 0
        }
    }

    set falling {}
    foreach from [lrange $codes 0 end-1] to [lrange $codes 1 end] {
        if {[mean [dict get $table $to]] < [mean [dict get $table $from]]} {
            lappend falling $from-$to
        }
    }

    return [dict create \
        tpd_min_ns    [lindex $least 0] \
        tpd_min_code  [lindex $least 1] \
        tpd_max_ns    [lindex $most 0] \
        tpd_max_code  [lindex $most 1] \
        range_ratio   [expr {[lindex $most 0] / [lindex $least 0]}] \
        rf_code0_pct  [mismatch [dict get $table 0]] \
        weight_order  $order \
        nonmono_steps [llength $falling] \
        falling_steps $falling]
}

proc dolay::sweep::delay_format {table} {
    set format "%-5s %9s %9s %9s %8s"
    set lines [list \
        [format $format code rise fall mean rf] \
        [format $format "" ns ns ns %]]
    foreach code [lsort -integer [dict keys $table]] {
        set values [dict get $table $code]
        lappend lines [format "%-5d %9.4f %9.4f %9.4f %8.2f" $code \
            [dict get $values rise] [dict get $values fall] [mean $values] [mismatch $values]]
    }
    return [join $lines \n]
}

# Figure lines of one corner, each as corner.name = value
proc dolay::sweep::figure_lines {corner figures} {
    set lines {}
    dict for {name value} $figures {
        switch -- $name {
            tpd_min_ns - tpd_max_ns - range_ratio {
                set value [format %.4f $value]
            }
            rf_code0_pct {
                set value [format %.3f $value]
            }
            falling_steps {
                set value [expr {$value eq "" ? "none" : [join $value]}]
            }
        }
        lappend lines "$corner.$name = $value"
    }
    return [join $lines \n]
}

# PASS or FAIL line of every target at each of its corners. figures is a
# dict by corner; a corner without figures fails.
proc dolay::sweep::verdicts {figures} {
    variable targets
    set lines {}
    foreach {name figure bound limit corners} $targets {
        foreach corner $corners {
            if {![dict exists $figures $corner $figure]} {
                lappend lines "FAIL $name $corner: $figure was not measured"
                continue
            }
            set value [dict get $figures $corner $figure]
            if {$bound eq "max"} {
                set pass [expr {$value <= $limit}]
                set rule "at most $limit"
            } else {
                set pass [expr {$value >= $limit}]
                set rule "at least $limit"
            }
            lappend lines [format "%s %s %s: %s = %.4f, %s" \
                [expr {$pass ? "PASS" : "FAIL"}] $name $corner $figure $value $rule]
        }
    }
    return $lines
}
