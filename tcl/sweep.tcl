#-----------------------------------------------------------------------------
# sweep.tcl: ngspice decks and runs of the delay cells
#-----------------------------------------------------------------------------

namespace eval dolay::sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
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

    # Corner   supply   temperature
    variable corners {
        tt     {vdd 1.8  temp 25}
        ss     {vdd 1.6  temp 100}
    }

    # Code sweep: near-threshold supply (V), share of the swing that counts
    # as arrived, slower edge to first window of the next supply, and the CSV
    # columns
    variable near       1.0
    variable swing      0.9
    variable reach      100
    variable columns {
        code supply vdd_v window_ns rise_arrived fall_arrived rise_ns fall_ns
        a_rise_ns a_fall_ns charge_rise_fc charge_fall_fc load_charge_fc
        idle_low_nw idle_high_nw
    }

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

    # Balance bench: rise and fall at the nominal supply and their VSDRs
    # (%), at every code, with margin under the rows' 3% and 5% for layout
    variable balance {
        rf_pct       1.5
        vsdr_rf_pct  2.0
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

# Header of a corner written to folder/CORNER.spice; returns its path
proc dolay::sweep::header_file {folder corner} {
    variable corners
    set path [file join $folder $corner.spice]
    set handle [open $path w]
    puts -nonewline $handle [header $corner [dict get $corners $corner temp]]
    close $handle
    return $path
}

# Lines that set the code sources to the bits of $code at a supply level
proc dolay::sweep::code_levels {bits level} {
    set lines {}
    foreach bit $bits {
        set node [string tolower $bit]
        set index [string range $bit 1 end]
        lappend lines "  let $node = $level * (floor(\$code / [expr {1 << $index}]) % 2)"
        lappend lines "  alter v$node dc = \$&$node"
    }
    return $lines
}

# Testbench deck. Each copy is {suffix source}, where source drives the
# buffer input in$suffix; the DUT takes a$suffix and drives x$suffix into the
# fan-out. The body runs once per code with the code pins already set. A
# metered deck feeds each DUT through vsup$suffix and its fan-out through
# vload$suffix, both 0 V sources, so that their currents can be integrated.
proc dolay::sweep::deck {title header netlist cell vdd codes copies body {metered 0}} {
    variable driver
    variable load
    variable fanout

    set ports  [ports $netlist $cell]
    set bits   [bits $ports]
    set kit    [cells]
    set buffer [ports $kit $driver]
    set loaded [ports $kit $load]
    set rails  [list VPWR vdd VPB vdd VGND 0 VNB 0]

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
        set supply vdd
        set output x$suffix
        lappend lines "" "* Testbench $suffix" "vin$suffix in$suffix 0 $source"
        if {$metered} {
            set supply vpwr$suffix
            set output xl$suffix
            lappend lines "vsup$suffix vdd $supply 0" "vload$suffix x$suffix $output 0"
        }
        lappend lines [instance xdriver$suffix $driver $buffer \
            [list A in$suffix X a$suffix {*}$rails]]

        # a cell that ties its own wells has the rails alone
        set nodes [list A a$suffix X x$suffix]
        foreach {name node} [list VPWR $supply VPB $supply VGND 0 VNB 0] {
            if {[lsearch -nocase $ports $name] >= 0} {
                lappend nodes $name $node
            }
        }
        foreach bit $bits {
            lappend nodes $bit [string tolower $bit]
        }
        lappend lines [instance xdut$suffix $cell $ports $nodes]
        for {set index 1} {$index <= $fanout} {incr index} {
            lappend lines [instance xload$suffix$index $load $loaded \
                [list A $output Y y$suffix$index {*}$rails]]
        }
    }

    lappend lines "" .control "set num_threads=1" "foreach code [join $codes]"
    lappend lines {*}[code_levels $bits $vdd]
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
# matches marker, so a caller can tell where the run stopped. Each line of
# output is passed to the command prefix report as it arrives, and stdbuf
# keeps ngspice from holding its lines back in a pipe.
proc dolay::sweep::run {text parent {marker ""} {report ""}} {
    set program [program]
    set deck [stage $text $parent run deck.spice]
    set folder [file dirname $deck]
    set log [file join $folder ngspice.log]
    set command [list $program -n -b -D num_threads=1 $deck]
    if {[auto_execok stdbuf] ne ""} {
        set command [list stdbuf -oL {*}$command]
    }

    within $folder {
        set channel [open |[concat $command [list 2>@1]] r]
    }
    set output ""
    set handle [open $log w]
    while {[gets $channel line] >= 0} {
        append output $line\n
        puts $handle $line
        if {$report ne ""} {
            {*}$report $line
        }
    }
    set status [catch {close $channel} message options]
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
            set problem $message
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
# A falling step is one between neighbouring codes of the table. A table
# that lacks a single-bit code fails, unless partial is set, which leaves
# the order and the code 0 mismatch empty.
proc dolay::sweep::delay_figures {table bits {partial 0}} {
    if {[dict size $table] == 0} {
        error "dolay: no code to judge"
    }
    set codes [lsort -integer [dict keys $table]]
    set singles {}
    for {set index [expr {[llength $bits] - 1}]} {$index >= 0} {incr index -1} {
        lappend singles [expr {1 << $index}]
    }
    set order [expr {[llength $singles] ? 1 : ""}]
    foreach code [list {*}$singles 0] {
        if {$code ni $codes} {
            if {!$partial} {
                error "dolay: code $code was not run, so the single-bit order is unknown"
            }
            set order ""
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

    if {$order ne ""} {
        foreach higher $singles lower [list {*}[lrange $singles 1 end] 0] {
            if {[mean [dict get $table $higher]] <= [mean [dict get $table $lower]]} {
                set order 0
            }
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
        rf_code0_pct  [expr {[dict exists $table 0] ? [mismatch [dict get $table 0]] : ""}] \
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

#-----------------------------------------------------------------------------
# Code sweep
#-----------------------------------------------------------------------------

# A window longer than this is the last extension from the first window.
# It lies between the last two windows, clear of the rounding of either.
proc dolay::sweep::last_window {} {
    variable window
    variable extensions
    variable growth
    return [expr {1.5 * $window * $growth ** ($extensions - 1)}]
}

# Transient lines that extend the window until both edges of X have passed
# the swing share, or the window has reached its last extension from the
# first one. Unlike the settle window the code goes on, because a late edge
# at vnear is a result.
proc dolay::sweep::ladder {level} {
    variable extensions
    variable growth
    variable points
    variable swing
    set high [expr {$swing * $level}]
    set low  [expr {(1.0 - $swing) * $level}]
    set last "\[length(v(%s)) - 1\]"
    return [join [list \
        "  repeat [expr {$extensions + 1}]" \
        "    let step = \$stop / $points" \
        "    tran \$&step \$stop" \
        "    let rise_ok = v(xr)[format $last xr] gt $high" \
        "    let fall_ok = v(xf)[format $last xf] lt $low" \
        "    let window = \$stop * 1e9" \
        "    if rise_ok and fall_ok" \
        "      break" \
        "    end" \
        "    if \$stop gt [last_window]" \
        "      break" \
        "    end" \
        "    let stop = \$stop * $growth" \
        "    set stop = \"\$&stop\"" \
        "  end"] \n]
}

# Lines that set the shell variable first to the window from which a later
# supply starts: the first one that holds reach times the slower edge of
# the supply just run, so that a slow supply rarely needs an extension
proc dolay::sweep::reach_lines {} {
    variable window
    variable growth
    variable reach
    return [join [list \
        "  let span = 0" \
        "  if rise_ok" \
        "    let span = txr - tar" \
        "  end" \
        "  if fall_ok" \
        "    if txf - taf gt span" \
        "      let span = txf - taf" \
        "    end" \
        "  end" \
        "  let first = $window" \
        "  while (first lt span * $reach * 1e-9) and (first lt [last_window])" \
        "    let first = first * $growth" \
        "  end" \
        "  set first = \"\$&first\""] \n]
}

# Deck lines of one edge: the A and X crossings (ns), the DUT's supply
# charge and, on the rising edge, the charge into the fan-out (fC)
proc dolay::sweep::edge_lines {name edge half} {
    set suffix [string index $edge 0]
    return [string map [list @S@ $suffix @E@ $edge @N@ $name @H@ $half] {
  if @E@_ok
    meas tran ta@S@ when v(a@S@)=@H@ @E@=1
    meas tran tx@S@ when v(x@S@)=@H@ @E@=1
    meas tran q@S@ integ i(vsup@S@) from=0 to=$stop
    meas tran l@S@ integ i(vload@S@) from=0 to=$stop
    let ta@S@ = ta@S@ * 1e9
    let tx@S@ = tx@S@ * 1e9
    let q@S@ = q@S@ * 1e15
    let l@S@ = l@S@ * 1e15
    echo sweep code $code @N@ @E@ a $&ta@S@ x $&tx@S@ charge $&q@S@ load $&l@S@ within $&window
  else
    echo sweep code $code @N@ @E@ missing within $&window
  end}]
}

# Control body of the sweep deck. At each supply in turn the code and input
# sources are set to its level, an operating point gives the idle power at
# A = 0 (copy r) and A = 1 (copy f), and one transient carries the rising
# edge in copy r and the falling edge in copy f.
proc dolay::sweep::sweep_body {bits supplies} {
    variable start
    variable ramp
    variable window
    set lines [list "  echo sweep code \$code start" "  set first = $window"]
    set last [lindex $supplies end-1]
    foreach {name level} $supplies {
        set half [expr {$level / 2.0}]
        lappend lines "" "  * Supply $name" "  alter vdd dc = $level"
        lappend lines {*}[code_levels $bits $level]
        lappend lines \
            "  alter @vinr\[pulse\] = \[ 0 $level $start $ramp $ramp 1 2 \]" \
            "  alter @vinf\[pulse\] = \[ $level 0 $start $ramp $ramp 1 2 \]" \
            "  op" \
            "  let idle_low = $level * i(vsupr) * 1e9" \
            "  let idle_high = $level * i(vsupf) * 1e9" \
            "  echo sweep code \$code $name idle low \$&idle_low high \$&idle_high" \
            "  destroy all" \
            "  set stop = \$first" \
            [ladder $level] \
            [edge_lines $name rise $half] \
            [edge_lines $name fall $half]
        if {$name ne $last} {
            lappend lines [reach_lines]
        }
        lappend lines "  destroy all"
    }
    return [join $lines \n]
}

# Rows of a sweep run, one dict per code and supply with the keys of the CSV
# columns. levels is a dict of supply name and level. A line that does not
# parse, a value given twice and a code or supply without its lines fail; an
# edge that did not arrive is kept as such.
proc dolay::sweep::sweep_read {output codes levels} {
    variable number
    set table [dict create]
    foreach line [bench_lines $output sweep] {
        if {[regexp "^sweep code (\\d+) (\\w+) idle low $number high $number\$" $line \
                 -> code name low high]} {
            set values [list idle_low_nw $low idle_high_nw $high]
        } elseif {[regexp "^sweep code (\\d+) (\\w+) (rise|fall) a $number x $number charge $number load $number within $number\$" \
                       $line -> code name edge at cross charge load window]} {
            set values [list ${edge}_arrived 1 ${edge}_ns [format %.6f [expr {$cross - $at}]] \
                            a_${edge}_ns $at charge_${edge}_fc $charge window_ns $window]
            if {$edge eq "rise"} {
                lappend values load_charge_fc $load
            }
        } elseif {[regexp "^sweep code (\\d+) (\\w+) (rise|fall) missing within $number\$" \
                       $line -> code name edge window]} {
            set values [list ${edge}_arrived 0 window_ns $window]
        } else {
            error "dolay: cannot parse sweep line '$line'"
        }
        set code [scan $code %d]
        if {$code ni $codes} {
            error "dolay: the run gives code $code, which was not asked for"
        }
        if {![dict exists $levels $name]} {
            error "dolay: the run gives supply $name, which was not asked for"
        }
        foreach {key value} $values {
            if {[dict exists $table $code $name $key]} {
                set known [dict get $table $code $name $key]
                if {$key ne "window_ns" || $known != $value} {
                    error "dolay: code $code at the $name supply gives $key twice"
                }
            }
            dict set table $code $name $key $value
        }
    }

    set rows {}
    foreach code $codes {
        dict for {name level} $levels {
            if {![dict exists $table $code $name]} {
                error "dolay: the run gives no $name supply figures for code $code"
            }
            set row [dict create code $code supply $name vdd_v $level]
            set values [dict get $table $code $name]
            foreach key {idle_low_nw rise_arrived fall_arrived} {
                if {![dict exists $values $key]} {
                    error "dolay: code $code at the $name supply has no $key in the run"
                }
            }
            lappend rows [dict merge $row $values]
        }
    }
    return [lmap row $rows {row_complete $row}]
}

# Row with every CSV column, empty where an edge did not arrive
proc dolay::sweep::row_complete {row} {
    variable columns
    set result [dict create]
    foreach column $columns {
        dict set result $column [expr {[dict exists $row $column] ? [dict get $row $column] : ""}]
    }
    return $result
}

#-----------------------------------------------------------------------------
# Sweep CSV
#-----------------------------------------------------------------------------

proc dolay::sweep::csv_write {path rows} {
    variable columns
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $columns ,]
    foreach row $rows {
        puts $handle [join [lmap column $columns {dict get $row $column}] ,]
    }
    close $handle
    return $path
}

# Rows of a sweep CSV. The header must give the columns in order, every
# number must read as one, and an edge that arrived must have its figures.
proc dolay::sweep::csv_read {path} {
    variable columns
    set lines [split [string trim [contents $path "sweep CSV"]] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "dolay: $path does not start with the sweep columns"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $columns]} {
            error "dolay: $path line $number has [llength $fields] fields, not [llength $columns]"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        set needed {code vdd_v window_ns rise_arrived fall_arrived idle_low_nw idle_high_nw}
        foreach edge {rise fall} {
            if {[dict get $row ${edge}_arrived] eq "1"} {
                lappend needed ${edge}_ns a_${edge}_ns charge_${edge}_fc
                if {$edge eq "rise"} {
                    lappend needed load_charge_fc
                }
            } elseif {[dict get $row ${edge}_arrived] ne "0"} {
                error "dolay: $path line $number: ${edge}_arrived is '[dict get $row ${edge}_arrived]', not 0 or 1"
            }
        }
        foreach column $needed {
            if {![string is double -strict [dict get $row $column]]} {
                error "dolay: $path line $number: $column is '[dict get $row $column]', not a number"
            }
        }
        if {[dict get $row supply] ni {nom near}} {
            error "dolay: $path line $number: supply is '[dict get $row supply]', not nom or near"
        }
        lappend rows $row
    }
    return $rows
}

#-----------------------------------------------------------------------------
# Sweep figures
#-----------------------------------------------------------------------------

# Supply energy of one edge less the idle power over the window and, on the
# rising edge, the charge into the fan-out (fJ). The idle power of the input
# level before the A crossing counts up to it, that of the new level after.
proc dolay::sweep::edge_energy {row edge} {
    set vdd    [dict get $row vdd_v]
    set window [dict get $row window_ns]
    set at     [dict get $row a_${edge}_ns]
    set before [dict get $row [expr {$edge eq "rise" ? "idle_low_nw" : "idle_high_nw"}]]
    set after  [dict get $row [expr {$edge eq "rise" ? "idle_high_nw" : "idle_low_nw"}]]
    set energy [expr {$vdd * [dict get $row charge_${edge}_fc] -
                      1e-3 * ($before * $at + $after * ($window - $at))}]
    if {$edge eq "rise"} {
        set energy [expr {$energy - $vdd * [dict get $row load_charge_fc]}]
    }
    return $energy
}

# Figures of a sweep from its CSV rows. Every code must have both edges at
# the nominal supply. The VSDR figures need every code at vnear too, and
# are left out, with near_ok 0, when an edge there did not arrive.
proc dolay::sweep::sweep_figures {rows bits} {
    set supplies [dict create nom {} near {}]
    foreach row $rows {
        set code [dict get $row code]
        set supply [dict get $row supply]
        if {[dict exists $supplies $supply $code]} {
            error "dolay: code $code appears twice at the $supply supply"
        }
        dict set supplies $supply $code $row
    }
    set nominal [dict get $supplies nom]
    set near [dict get $supplies near]
    if {[dict size $nominal] == 0} {
        error "dolay: the sweep has no code at the nominal supply"
    }
    set table [dict create]
    dict for {code row} $nominal {
        foreach edge {rise fall} {
            if {![dict get $row ${edge}_arrived]} {
                error "dolay: code $code: the $edge of X did not arrive within [dict get $row window_ns] ns at the nominal supply"
            }
        }
        dict set table $code [dict create rise [dict get $row rise_ns] fall [dict get $row fall_ns]]
    }
    set table [complete $table [lsort -integer [dict keys $nominal]] {rise fall} \
                   delays "a %s delay of %s ns"]

    set delays [delay_figures $table $bits 1]
    set figures [dict create]
    foreach name {tpd_min_ns tpd_max_ns range_ratio} {
        dict set figures $name [dict get $delays $name]
    }
    if {[dict get $delays weight_order] ne ""} {
        dict set figures weight_order [dict get $delays weight_order]
    }

    # Steps to the next legal code whose rise or fall falls
    set codes [lsort -integer [dict keys $table]]
    set falling {}
    foreach from [lrange $codes 0 end-1] to [lrange $codes 1 end] {
        foreach edge {rise fall} {
            if {[dict get $table $to $edge] < [dict get $table $from $edge]} {
                lappend falling $from-$to
                break
            }
        }
    }
    dict set figures nonmono_steps [llength $falling]
    dict set figures falling_steps $falling

    set worst 0.0
    dict for {code values} $table {
        set worst [expr {max($worst, [mismatch $values])}]
    }
    dict set figures rf_mismatch_pct $worst

    # Idle power and energy at the nominal supply
    set idle 0.0
    set energy 0.0
    dict for {code row} $nominal {
        set idle [expr {$idle + ([dict get $row idle_low_nw] + [dict get $row idle_high_nw]) / 2.0}]
        set energy [expr {$energy + ([edge_energy $row rise] + [edge_energy $row fall]) / 2.0}]
    }
    dict set figures idle_nw [expr {$idle / [dict size $nominal]}]
    dict set figures ept_fj [expr {$energy / [dict size $nominal]}]

    # Every code at vnear
    if {[dict size $near] == 0} {
        return $figures
    }
    set late {}
    foreach code $codes {
        if {![dict exists $near $code]} {
            error "dolay: code $code has no row at vnear"
        }
        set row [dict get $near $code]
        foreach edge {rise fall} {
            if {![dict get $row ${edge}_arrived]} {
                lappend late "$code $edge"
            }
        }
    }
    dict set figures near_ok [expr {[llength $late] == 0}]
    dict set figures late_edges $late
    if {[llength $late]} {
        return $figures
    }

    set ratios [dict create]
    dict for {code values} $table {
        set row [dict get $near $code]
        dict set ratios $code [dict create \
            rise [expr {[dict get $row rise_ns] / [dict get $values rise]}] \
            fall [expr {[dict get $row fall_ns] / [dict get $values fall]}]]
    }
    dict set figures vsdr $ratios
    foreach {name value} [vsdr_figures $ratios] {
        dict set figures $name $value
    }
    return $figures
}

# VSDR mismatch and margins of a dict by code of rise and fall VSDR. The
# margin of a code is the largest VSDR of any code and edge over the smaller
# VSDR of that code, less one.
proc dolay::sweep::vsdr_figures {ratios} {
    if {[dict size $ratios] == 0} {
        error "dolay: no code to judge"
    }
    set top 0.0
    set worst 0.0
    dict for {code values} $ratios {
        set top [expr {max($top, [dict get $values rise], [dict get $values fall])}]
        set worst [expr {max($worst, [mismatch $values])}]
    }
    set margins {}
    dict for {code values} $ratios {
        lappend margins [expr {100.0 * ($top / min([dict get $values rise], [dict get $values fall]) - 1.0)}]
    }
    return [dict create \
        vsdr_rf_mismatch_pct $worst \
        margin_worst_pct     [tcl::mathfunc::max {*}$margins] \
        margin_avg_pct       [expr {[tcl::mathop::+ {*}$margins] / [llength $margins]}]]
}

# Table of a sweep, one line per code and supply
proc dolay::sweep::sweep_format {rows} {
    set format "%-5s %-6s %6s %10s %10s %10s %10s %10s"
    set lines [list \
        [format $format code supply vdd rise fall energy energy idle] \
        [format $format "" "" V ns ns "rise fJ" "fall fJ" nW]]
    foreach row $rows {
        set values [list [dict get $row code] [dict get $row supply] [dict get $row vdd_v]]
        foreach edge {rise fall} {
            lappend values [expr {[dict get $row ${edge}_arrived] ?
                                  [format %.4f [dict get $row ${edge}_ns]] : "late"}]
        }
        foreach edge {rise fall} {
            lappend values [expr {[dict get $row ${edge}_arrived] ?
                                  [format %.2f [edge_energy $row $edge]] : "-"}]
        }
        lappend values [format %.3f [expr {([dict get $row idle_low_nw] + [dict get $row idle_high_nw]) / 2.0}]]
        lappend lines [format $format {*}$values]
    }
    return [join $lines \n]
}

# VSDR of rise and fall per code and their mismatch, "" when the figures
# have no VSDR because an edge at vnear was late
proc dolay::sweep::vsdr_format {figures} {
    if {![dict exists $figures vsdr]} {
        return ""
    }
    set format "%-5s %9s %9s %9s"
    set lines [list [format $format code "VSDR" "VSDR" "rf"] [format $format "" rise fall %]]
    foreach code [lsort -integer [dict keys [dict get $figures vsdr]]] {
        set values [dict get $figures vsdr $code]
        lappend lines [format "%-5d %9.3f %9.3f %9.2f" $code \
            [dict get $values rise] [dict get $values fall] [mismatch $values]]
    }
    return [join $lines \n]
}

# Figure lines as name = value, with a plain line for what is left out
proc dolay::sweep::sweep_lines {figures} {
    set lines {}
    foreach name {tpd_min_ns tpd_max_ns range_ratio rf_mismatch_pct
                  vsdr_rf_mismatch_pct margin_avg_pct margin_worst_pct
                  nonmono_steps weight_order near_ok idle_nw ept_fj} {
        if {![dict exists $figures $name]} {
            continue
        }
        set value [dict get $figures $name]
        if {$name ni {nonmono_steps weight_order near_ok}} {
            set value [format %.4f $value]
        }
        lappend lines "$name = $value"
    }
    if {[dict exists $figures falling_steps] && [llength [dict get $figures falling_steps]]} {
        lappend lines "falling steps: [join [dict get $figures falling_steps] {, }]"
    }
    if {[dict exists $figures late_edges] && [llength [dict get $figures late_edges]]} {
        lappend lines "late at vnear, so no VSDR figure: [join [dict get $figures late_edges] {, }]"
    }
    return [join $lines \n]
}

# Progress line of each code and supply, printed once its fall line arrives
proc dolay::sweep::progress {label line} {
    variable number
    variable pending
    if {[regexp "^sweep code (\\d+) (\\w+) rise (?:a $number x $number|missing)" \
             [string trim $line] -> code name at cross]} {
        set pending [expr {$at eq "" ? "late" : [format "%.4f ns" [expr {$cross - $at}]]}]
    } elseif {[regexp "^sweep code (\\d+) (\\w+) fall (?:a $number x $number .* within|missing within) $number" \
                   [string trim $line] -> code name at cross window]} {
        set fall [expr {$at eq "" ? "late" : [format "%.4f ns" [expr {$cross - $at}]]}]
        set rise [expr {[info exists pending] ? $pending : "?"}]
        puts "$label code $code $name: rise $rise, fall $fall, window [format %g $window] ns"
        flush stdout
        unset -nocomplain pending
    }
}

# Rows of one corner: one deck and one ngspice run over every code, at each
# supply of levels in turn
proc dolay::sweep::measure {cell corner header netlist codes levels folder} {
    set header  [file normalize $header]
    set netlist [file normalize $netlist]
    set bits [bits [ports $netlist $cell]]
    set nominal [lindex [dict values $levels] 0]
    set deck [deck "$cell code sweep at $corner" $header $netlist $cell $nominal $codes \
                  [edges $nominal] [sweep_body $bits $levels] 1]
    set output [run $deck $folder {^sweep code \d+ start$} \
                    [list [namespace current]::progress "$cell $corner"]]
    return [sweep_read $output $codes $levels]
}

#-----------------------------------------------------------------------------
# Balance of a schematic
#-----------------------------------------------------------------------------

# Code and value of the largest entry of a dict by code, the lower code on a tie
proc dolay::sweep::worst {values} {
    if {[dict size $values] == 0} {
        error "dolay: no code to judge"
    }
    set result {}
    foreach code [lsort -integer [dict keys $values]] {
        set value [dict get $values $code]
        if {![string is double -strict $value]} {
            error "dolay: code $code gives '$value', not a number"
        }
        if {$result eq "" || $value > [lindex $result 1]} {
            set result [list $code $value]
        }
    }
    return $result
}

# Per code from the rows of a sweep at nom and near: both edges at each
# supply (ns), their VSDRs and the two mismatches (%). A code needs both
# edges at both supplies, because a late edge has no VSDR.
proc dolay::sweep::balance_table {rows} {
    set edges [dict create]
    foreach row $rows {
        set code [dict get $row code]
        set supply [dict get $row supply]
        if {[dict exists $edges $code $supply]} {
            error "dolay: code $code appears twice at the $supply supply"
        }
        foreach edge {rise fall} {
            if {![dict get $row ${edge}_arrived]} {
                error "dolay: code $code: the $edge of X did not arrive at the $supply supply, so it has no VSDR"
            }
            dict set edges $code $supply $edge [dict get $row ${edge}_ns]
        }
    }
    if {[dict size $edges] == 0} {
        error "dolay: no code to judge"
    }

    set table [dict create]
    foreach code [lsort -integer [dict keys $edges]] {
        foreach supply {nom near} {
            if {![dict exists $edges $code $supply]} {
                error "dolay: code $code has no row at the $supply supply"
            }
        }
        set nominal [dict get $edges $code nom]
        set near [dict get $edges $code near]
        set ratio [dict create \
            rise [expr {[dict get $near rise] / [dict get $nominal rise]}] \
            fall [expr {[dict get $near fall] / [dict get $nominal fall]}]]
        dict set table $code [dict create \
            rise_ns      [dict get $nominal rise] \
            fall_ns      [dict get $nominal fall] \
            near_rise_ns [dict get $near rise] \
            near_fall_ns [dict get $near fall] \
            vsdr_rise    [dict get $ratio rise] \
            vsdr_fall    [dict get $ratio fall] \
            rf_pct       [mismatch $nominal] \
            vsdr_rf_pct  [mismatch $ratio]]
    }
    return $table
}

proc dolay::sweep::balance_format {table} {
    set format "%-5s %9s %9s %9s %9s %8s %8s %7s %7s"
    set lines [list \
        [format $format code rise fall rise fall VSDR VSDR rf VSDR] \
        [format $format "" "ns nom" "ns nom" "ns near" "ns near" rise fall % "rf %"]]
    dict for {code values} $table {
        dict with values {
            lappend lines [format "%-5d %9.4f %9.4f %9.3f %9.3f %8.3f %8.3f %7.2f %7.2f" \
                $code $rise_ns $fall_ns $near_rise_ns $near_fall_ns $vsdr_rise $vsdr_fall \
                $rf_pct $vsdr_rf_pct]
        }
    }
    return [join $lines \n]
}

# PASS or FAIL line of each balance limit at one corner, naming the worst code
proc dolay::sweep::balance_verdicts {corner table} {
    variable balance
    set lines {}
    dict for {figure limit} $balance {
        set values [dict create]
        dict for {code row} $table {
            dict set values $code [dict get $row $figure]
        }
        lassign [worst $values] code value
        lappend lines [format "%s %s %s: worst code %d at %.3f%%, at most %s%%" \
            [expr {$value <= $limit ? "PASS" : "FAIL"}] $figure $corner $code $value $limit]
    }
    return $lines
}

#-----------------------------------------------------------------------------
# Decoder thresholds
#-----------------------------------------------------------------------------

namespace eval dolay::sweep {
    # Completion decoders of each CSI node: the inverter that reads the node,
    # the NAND that drives the PMOS hold, the NOR that drives the NMOS hold,
    # and the nodes that hold AB high for the NAND and low for the NOR (1 is
    # the supply). Each node is forced by a source named after it.
    variable decoders {
        dldc4_1 {
            N1 {reader B1 nand G1 nor H1 nand_set {A 1}  nor_set {A 0}}
            N2 {reader X  nand G2 nor H2 nand_set {N1 0} nor_set {N1 1}}
        }
    }
}

# Control lines of one DC sweep of a forced node at one supply: the input at
# which the reader and one decoder cross half the supply, as a line
# "decoders NODE KIND SUPPLY reader V decoder V"
proc dolay::sweep::decoder_lines {node kind supply level reader decoder set} {
    set half [expr {$level / 2.0}]
    set lines [list "  alter vvpwr dc = $level"]
    foreach {name value} $set {
        lappend lines "  alter v[string tolower $name] dc = [expr {$value * $level}]"
    }
    set source v[string tolower $node]
    lappend lines \
        "  dc $source 0 $level [expr {$level / 1000.0}]" \
        "  meas dc reader when v([string tolower $reader])=$half" \
        "  meas dc decoder when v([string tolower $decoder])=$half" \
        "  echo decoders $node $kind $supply reader \$&reader decoder \$&decoder" \
        "  destroy all"
    return $lines
}

# Deck of every decoder of a cell at the supplies of levels, on the cell's
# devices flattened to the top with its code at 0 and its nodes forced
proc dolay::sweep::decoder_deck {title header netlist cell levels} {
    variable decoders
    set body {}
    set ports {}
    foreach line [split [contents $netlist netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            continue
        }
        lappend body $line
    }
    if {$ports eq ""} {
        error "dolay: $netlist holds no subcircuit"
    }
    set forced {}
    dict for {node setting} [dict get $decoders $cell] {
        lappend forced $node
        foreach {name value} [concat [dict get $setting nand_set] [dict get $setting nor_set]] {
            if {$name ni $forced} {
                lappend forced $name
            }
        }
    }
    set lines [list $title ".include $header" {*}$body "" "* Supplies, code 0 and forced nodes"]
    foreach port $ports {
        switch -glob -- $port {
            VPWR - VGND - S[0-9] { lappend lines "v[string tolower $port] $port 0 0" }
            VPB                  { lappend lines "vvpb VPB VPWR 0" }
            VNB                  { lappend lines "vvnb VNB VGND 0" }
        }
    }
    foreach node $forced {
        lappend lines "v[string tolower $node] $node 0 0"
    }
    lappend lines "" .control
    dict for {supply level} $levels {
        dict for {node setting} [dict get $decoders $cell] {
            foreach kind {nand nor} {
                set decoder [dict get $setting $kind]
                lappend lines {*}[decoder_lines $node $kind $supply $level \
                    [dict get $setting reader] $decoder [dict get $setting ${kind}_set]]
            }
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Thresholds of a decoder run as a dict by node, kind and supply of reader
# and decoder in % of that supply. A line that does not parse, a missing
# case and a case given twice fail.
proc dolay::sweep::decoder_read {output cell levels} {
    variable decoders
    variable number
    set table [dict create]
    foreach line [bench_lines $output decoders] {
        if {![regexp "^decoders (\\w+) (nand|nor) (\\w+) reader $number decoder $number\$" \
                  $line -> node kind supply reader decoder]} {
            error "dolay: cannot parse decoder line '$line'"
        }
        if {![dict exists $levels $supply] || ![dict exists $decoders $cell $node]} {
            error "dolay: the run gives $node at the $supply supply, which was not asked for"
        }
        if {[dict exists $table $node $kind $supply]} {
            error "dolay: the run gives the $kind of $node at the $supply supply twice"
        }
        set level [dict get $levels $supply]
        dict set table $node $kind $supply [list \
            [expr {100.0 * $reader / $level}] [expr {100.0 * $decoder / $level}]]
    }
    dict for {node setting} [dict get $decoders $cell] {
        foreach kind {nand nor} {
            foreach supply [dict keys $levels] {
                if {![dict exists $table $node $kind $supply]} {
                    error "dolay: the run gives no $kind threshold of $node at the $supply supply"
                }
            }
        }
    }
    return $table
}

# PASS or FAIL line of each decoder: its threshold must lie on one side of
# the reader's at every supply, never on it
proc dolay::sweep::decoder_verdicts {corner table} {
    set lines {}
    dict for {node kinds} $table {
        dict for {kind supplies} $kinds {
            set sides {}
            set parts {}
            dict for {supply pair} $supplies {
                lassign $pair reader decoder
                set difference [expr {$decoder - $reader}]
                lappend sides [expr {$difference > 0 ? "above" : $difference < 0 ? "below" : "on"}]
                lappend parts [format "%s %.1f%% against %.1f%%" $supply $decoder $reader]
            }
            set sides [lsort -unique $sides]
            set pass [expr {[llength $sides] == 1 && $sides ne "on"}]
            lappend lines [format "%s %s %s %s: %s, %s the reader" \
                [expr {$pass ? "PASS" : "FAIL"}] $corner $node $kind [join $parts ", "] \
                [expr {[llength $sides] == 1 ? $sides : "on both sides of"}]]
        }
    }
    return $lines
}

#-----------------------------------------------------------------------------
# Benches under signoff
#-----------------------------------------------------------------------------

# Setting that signoff gives a command bench
proc dolay::sweep::setting {bench name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$bench: $name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

# Header, netlist, folder, corner and supply of a bench run, checked
proc dolay::sweep::bench_setup {bench} {
    set run [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR
                        vdd SIGNOFF_VDD corner SIGNOFF_CORNER} {
        dict set run $key [setting $bench $name]
    }
    foreach key {header netlist} {
        if {![file readable [dict get $run $key]]} {
            error "$bench: [dict get $run $key] not found"
        }
    }
    if {![string is double -strict [dict get $run vdd]] || [dict get $run vdd] <= 0} {
        error "$bench: SIGNOFF_VDD '[dict get $run vdd]' is not a supply"
    }
    file mkdir [dict get $run folder]
    return $run
}

# Legal codes of a cell, or the given ones where each is legal
proc dolay::sweep::bench_codes {bench cell netlist config codes} {
    set legal [legal [legal_expression $config $cell] [bits [ports $netlist $cell]]]
    if {$codes eq ""} {
        return $legal
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code ni $legal} {
            error "$bench: code $code is not a legal code of $cell"
        }
    }
    return $codes
}

# Arguments CELL ?-codes {CODE ...}? of a bench as {cell codes}, "" when
# they do not read
proc dolay::sweep::bench_arguments {arguments} {
    if {[llength $arguments] ni {1 3}} {
        return ""
    }
    set codes ""
    if {[llength $arguments] == 3} {
        set codes [lindex $arguments 2]
        if {[lindex $arguments 1] ne "-codes" || [catch {llength $codes}]} {
            return ""
        }
    }
    return [list [lindex $arguments 0] $codes]
}

#-----------------------------------------------------------------------------
# Sweep command
#-----------------------------------------------------------------------------

# Every code of a cell at each corner and supply, on the netlist that
# signoff extract wrote. Writes build/sweep/CELL/CORNER.csv and returns the
# figures by corner.
proc dolay::sweep {cell args} {
    variable sweep::root
    variable sweep::corners
    set opts [options $args [list -corners {tt ss} -vdd {nom near} -codes all \
        -netlist [file join $root build extracted $cell.spice] \
        -out [file join $root build sweep]]]

    set netlist [dict get $opts -netlist]
    if {![file readable $netlist]} {
        error "dolay: no netlist $netlist; run 'signoff extract signoff/dolay.toml $cell' first"
    }
    set supplies [dict get $opts -vdd]
    foreach supply $supplies {
        if {$supply ni {nom near}} {
            error "dolay: unknown supply '$supply' (known: nom near)"
        }
    }
    if {"nom" ni $supplies} {
        error "dolay: -vdd must hold nom, because every figure rests on the nominal supply"
    }
    foreach corner [dict get $opts -corners] {
        if {![dict exists $corners $corner]} {
            error "dolay: unknown corner '$corner' (known: [dict keys $corners])"
        }
    }
    set codes [dict get $opts -codes]
    if {$codes eq "all"} {
        set codes ""
    }
    set codes [sweep::bench_codes dolay::sweep $cell $netlist \
                   [file join $root signoff dolay.toml] $codes]

    set folder [file join [dict get $opts -out] $cell]
    file mkdir $folder
    set result [dict create]
    foreach corner [dict get $opts -corners] {
        set vdd [dict get $corners $corner vdd]
        set levels [dict create nom $vdd]
        if {"near" in $supplies} {
            dict set levels near $sweep::near
        }
        set header [sweep::header_file $folder $corner]

        set rows [sweep::measure $cell $corner $header $netlist $codes $levels $folder]
        set rows [sweep::csv_read [sweep::csv_write [file join $folder $corner.csv] $rows]]
        set figures [sweep::sweep_figures $rows [sweep::bits [sweep::ports $netlist $cell]]]
        puts "\n[sweep::sweep_format $rows]\n"
        if {[dict exists $figures vsdr]} {
            puts "[sweep::vsdr_format $figures]\n"
        }
        puts [sweep::sweep_lines $figures]
        dict set result $corner $figures
    }
    return $result
}
