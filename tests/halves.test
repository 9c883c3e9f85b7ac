#-----------------------------------------------------------------------------
# halves.test: equal halves, code sources and the balance bench
#-----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests halves-[pid]]
file delete -force $scratch
file mkdir $scratch
namespace eval dolay {}
source [file join $root tcl models.tcl]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Copy of a cell's CDL with each regsub applied once; a pattern that no
# longer matches fails, so a copy never equals the drawn file by accident
proc changed {cell name args} {
    global root scratch
    set text [read_file [file join $root cells $cell.cdl]]
    foreach {pattern replacement} $args {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "test copy $name: '$pattern' matches nothing in $cell.cdl"
        }
    }
    set path [file join $scratch $name.cdl]
    write $path $text
    return $path
}

proc drawn {cell} {
    file join $::root cells $cell.cdl
}

# exec adds its own line when a program exits non-zero
proc exited {output} {
    regsub {\nchild process exited abnormally$} $output {} output
    return $output
}

# A folder holding an ngspice that prints the given text
proc stub {name text} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder output.txt] $text
    set program [file join $folder ngspice]
    write $program "#!/bin/sh\n/bin/cat '[file join $folder output.txt]'\n"
    file attributes $program -permissions 0755
    return $folder
}

# The balance bench in a tclsh of its own with a canned ngspice first on PATH
proc bench {name text args} {
    global root env
    set saved $env(PATH)
    set env(PATH) [stub $name $text]:$saved
    try {
        set here [pwd]
        cd $root
        set status [catch {exec [info nameofexecutable] benches/balance.tcl {*}$args 2>@1} output]
        cd $here
    } finally {
        set env(PATH) $saved
    }
    list $status [exited $output]
}

proc verdicts {output} {
    lsearch -all -inline -regexp [split $output \n] {^(PASS|FAIL) }
}

# Sweep rows of one code at nom and near from {rise fall} pairs (ns)
proc rows {code nominal near} {
    set result {}
    foreach supply {nom near} pair [list $nominal $near] {
        lassign $pair rise fall
        lappend result [dict create code $code supply $supply \
            rise_arrived [expr {$rise ne ""}] fall_arrived [expr {$fall ne ""}] \
            rise_ns $rise fall_ns $fall]
    }
    return $result
}

#-----------------------------------------------------------------------------
# Halves of dldc4_1
#-----------------------------------------------------------------------------

test halves-1 {the drawn dldc4_1 has equal halves but its named trim} -body {
    list [dolay::models::halves dldc4_1 [drawn dldc4_1]] [dolay::models::trims [drawn dldc4_1]]
} -result {{} MMPV1}

test halves-2 {a hold of N1 wider than its counterpart on N2 fails} -body {
    dolay::models::halves dldc4_1 [changed dldc4_1 hold_n1 \
        {^(MMPC1 .* )w=0\.45} {\1w=0.95}]
} -result {{MMPC1 has w 0.95, MMPC2 0.45}}

test halves-3 {the NMOS hold of N1 with one finger fails} -body {
    dolay::models::halves dldc4_1 [changed dldc4_1 hold_m \
        {^(MMNC1 .* )m=2} {\1m=1}]
} -result {{MMNC1 has m 1.0, MMNC2 2.0}}

test halves-4 {a clamp of CSI2 longer than its counterpart fails} -body {
    dolay::models::halves dldc4_1 [changed dldc4_1 clamp_l \
        {^(MMRN2 .* )l=0\.15} {\1l=0.18}]
} -result {{MMRN1 has l 0.15, MMRN2 0.18}}

test halves-5 {the trim of IV1 without its name fails} -body {
    dolay::models::halves dldc4_1 [changed dldc4_1 no_trim {^\*\.TRIM MMPV1\n} {}]
} -result {{MMPV1 has w 0.65, MMPV2 0.95}}

test halves-6 {a trim on the node side fails} -body {
    dolay::models::halves dldc4_1 [changed dldc4_1 node_trim \
        {^\*\.TRIM MMPV1$} {*.TRIM MMPV1 MMCN2}]
} -result {{trim MMCN2 is on N2, on the node side}}

test halves-7 {a trim that names no device fails} -body {
    dolay::models::halves dldc4_1 [changed dldc4_1 lost_trim \
        {^\*\.TRIM MMPV1$} {*.TRIM MMPV1 MMPV9}]
} -result {{trim MMPV9 names no device}}

test halves-8 {a switch of CSI2 on the rail of CSI1 fails} -body {
    dolay::models::halves dldc4_1 [changed dldc4_1 crossed \
        {^MMNS2 N2 C1 VN2} {MMNS2 N2 C1 VN1}]
} -result {{MMNS2 joins both halves} {MMNS1 has no counterpart in the second half}}

test halves-9 {a second-half device without a counterpart fails} -body {
    dolay::models::halves dldc4_1 [changed dldc4_1 extra \
        {^(\.ENDS)} "MMXN2 N2 X VGND VGND nfet_01v8 m=1 w=0.42 l=0.15\n\\1"]
} -result {{MMXN2 has no counterpart in the first half}}

test halves-10 {a garbled width fails} -body {
    dolay::models::halves dldc4_1 [file join $cases garbled_size.cdl]
} -returnCodes error -match glob -result {dolay: *garbled_size.cdl line 6: device MN1 has w 'abc', not a positive number}

test halves-11 {a missing CDL fails} -body {
    dolay::models::halves dldc4_1 [file join $scratch none.cdl]
} -returnCodes error -match glob -result {*none.cdl*}

test halves-12 {a cell without halves fails} -body {
    dolay::models::halves dlcs1_1 [drawn dlcs1_1]
} -returnCodes error -result {dolay: dlcs1_1 has no halves to compare}

#-----------------------------------------------------------------------------
# Code sources
#-----------------------------------------------------------------------------

test sources-1 {the drawn cells give their sources the lengths and widths of the code} -body {
    list [dolay::models::sources [drawn dlcs1_1]] [dolay::models::sources [drawn dldc4_1]]
} -result {{} {}}

test sources-2 {S1 sources of dldc4_1 at 2.16 um fail} -body {
    dolay::models::sources [changed dldc4_1 short_s1 \
        {^(MMP1S1 .* )l=2\.40} {\1l=2.16} {^(MMN1S1 .* )l=2\.40} {\1l=2.16}]
} -result {{MMP1S1 of S1 has l 2.16, not 2.40} {MMN1S1 of S1 has l 2.16, not 2.40}}

test sources-3 {S2 sources of dldc4_1 at 0.99 um fail} -body {
    dolay::models::sources [changed dldc4_1 short_s2 \
        {^(MMP2S2 .* )l=1\.20} {\1l=0.99} {^(MMN2S2 .* )l=1\.20} {\1l=0.99}]
} -result {{MMP2S2 of S2 has l 0.99, not 1.20} {MMN2S2 of S2 has l 0.99, not 1.20}}

test sources-4 {S1 sources of dlcs1_1 at 1.26 um fail} -body {
    dolay::models::sources [changed dlcs1_1 short_s1_single \
        {^(MMP1 .* )l=2\.40} {\1l=1.26} {^(MMN1 .* )l=2\.40} {\1l=1.26}]
} -result {{MMP1 of S1 has l 1.26, not 2.40} {MMN1 of S1 has l 1.26, not 2.40}}

test sources-5 {an S0 source just past its length fails} -body {
    dolay::models::sources [changed dlcs1_1 long_s0 {^(MMN0 .* )l=4\.80} {\1l=4.81}]
} -result {{MMN0 of S0 has l 4.81, not 4.80}}

test sources-6 {a PMOS source at the minimum width fails} -body {
    dolay::models::sources [changed dldc4_1 narrow_s3 {^(MMP2S3 .* )w=0\.45} {\1w=0.42}]
} -result {{MMP2S3 of S3 has w 0.42, not 0.45}}

test sources-7 {a bit without its NMOS source fails} -body {
    dolay::models::sources [changed dlcs1_1 no_s0 {^MMN0 .*\n} {}]
} -result {{no nfet_01v8 source of S0}}

test sources-8 {a garbled CDL fails} -body {
    dolay::models::sources [file join $cases no_model.cdl]
} -returnCodes error -match glob -result {dolay: *no_model.cdl line 5: device MN1 has no model}

#-----------------------------------------------------------------------------
# Worst code
#-----------------------------------------------------------------------------

test worst-1 {the larger value wins in either order} -body {
    list [dolay::sweep::worst {0 1.0 1 2.0}] [dolay::sweep::worst {0 2.0 1 1.0}] \
         [dolay::sweep::worst {3 0.5 1 0.7}]
} -result {{1 2.0} {0 2.0} {1 0.7}}

test worst-2 {the lower code wins a tie} -body {
    list [dolay::sweep::worst {4 1.5 2 1.5}] [dolay::sweep::worst {2 1.5 4 1.5}]
} -result {{2 1.5} {2 1.5}}

test worst-3 {no code fails} -body {
    dolay::sweep::worst {}
} -returnCodes error -result {dolay: no code to judge}

test worst-4 {a value that is not a number fails} -body {
    dolay::sweep::worst {0 1.0 1 x}
} -returnCodes error -result {dolay: code 1 gives 'x', not a number}

#-----------------------------------------------------------------------------
# Balance table and verdicts
#-----------------------------------------------------------------------------

# Code 0: VSDRs 30 and 30.3/1.01 = 30 (0%), rise and fall 1.0 and 1.01 ns,
# 0.01/1.005 = 0.995%. Code 1: VSDRs 36/1.2 = 30 and 36.6/1.2 = 30.5,
# 0.5/30.25 = 1.653%.
test balance-1 {VSDRs and mismatches worked by hand} -body {
    set table [dolay::sweep::balance_table [concat \
        [rows 0 {1.0 1.01} {30.0 30.3}] [rows 1 {1.2 1.2} {36.0 36.6}]]]
    lmap code {0 1} {
        lmap key {vsdr_rise vsdr_fall rf_pct vsdr_rf_pct} {
            format %.3f [dict get $table $code $key]
        }
    }
} -result {{30.000 30.000 0.995 0.000} {30.000 30.500 0.000 1.653}}

test balance-2 {a late edge at vnear fails} -body {
    dolay::sweep::balance_table [rows 8 {3.0 3.0} {90.0 ""}]
} -returnCodes error -result {dolay: code 8: the fall of X did not arrive at the near supply, so it has no VSDR}

test balance-3 {a code without its vnear row fails} -body {
    dolay::sweep::balance_table [lrange [rows 2 {1.5 1.5} {45 45}] 0 0]
} -returnCodes error -result {dolay: code 2 has no row at the near supply}

test balance-4 {a code twice at one supply fails} -body {
    dolay::sweep::balance_table [concat [rows 2 {1.5 1.5} {45 45}] [lrange [rows 2 {1.5 1.5} {45 45}] 0 0]]
} -returnCodes error -result {dolay: code 2 appears twice at the nom supply}

test balance-5 {no rows fail} -body {
    dolay::sweep::balance_table {}
} -returnCodes error -result {dolay: no code to judge}

# rf: |1.0 - 1.0151| / 1.00755 = 1.4987% and |1.0 - 1.0152| / 1.0076 =
# 1.5085%. VSDR: fall 30 and rise 30 * 1.0202 / 1.0 gives 2.0000%, and
# 1.0203 gives 2.0098%.
test balance-6 {each limit passes at its value and fails just past it} -body {
    set under [concat [rows 0 {1.0 1.0151} {30.0 30.4530}] [rows 1 {1.0 1.0} {30.606 30.0}]]
    set over  [concat [rows 0 {1.0 1.0152} {30.0 30.4560}] [rows 1 {1.0 1.0} {30.609 30.0}]]
    list [dolay::sweep::balance_verdicts tt [dolay::sweep::balance_table $under]] \
         [dolay::sweep::balance_verdicts tt [dolay::sweep::balance_table $over]]
} -result {{{PASS rf_pct tt: worst code 0 at 1.499%, at most 1.5%} {PASS vsdr_rf_pct tt: worst code 1 at 2.000%, at most 2.0%}} {{FAIL rf_pct tt: worst code 0 at 1.509%, at most 1.5%} {FAIL vsdr_rf_pct tt: worst code 1 at 2.010%, at most 2.0%}}}

test balance-7 {the verdict names the worst code in either order} -body {
    set first  [concat [rows 0 {1.0 1.02} {30 30.6}] [rows 1 {1.0 1.0} {30 30}]]
    set second [concat [rows 0 {1.0 1.0} {30 30}] [rows 1 {1.0 1.02} {30 30.6}]]
    list [lindex [dolay::sweep::balance_verdicts ss [dolay::sweep::balance_table $first]] 0] \
         [lindex [dolay::sweep::balance_verdicts ss [dolay::sweep::balance_table $second]] 0]
} -result {{FAIL rf_pct ss: worst code 0 at 1.980%, at most 1.5%} {FAIL rf_pct ss: worst code 1 at 1.980%, at most 1.5%}}

#-----------------------------------------------------------------------------
# Bench with a canned ngspice
#-----------------------------------------------------------------------------

test balance-bench-1 {a balanced run passes at both corners} -body {
    lassign [bench good [read_file [file join $cases balance_run_good.txt]] \
                 dldc4_1 -codes {0 1 2 4 8}] status output
    list $status [verdicts $output]
} -result {0 {{PASS rf_pct tt: worst code 0 at 0.995%, at most 1.5%} {PASS vsdr_rf_pct tt: worst code 1 at 1.653%, at most 2.0%} {PASS rf_pct ss: worst code 0 at 0.995%, at most 1.5%} {PASS vsdr_rf_pct ss: worst code 1 at 1.653%, at most 2.0%}}}

test balance-bench-2 {rise 0.1 ns faster than fall fails and names code 0} -body {
    lassign [bench unequal [read_file [file join $cases sweep_run_good.txt]] \
                 dldc4_1 -codes {0 1 2 4 8}] status output
    list $status [lindex [verdicts $output] 0]
} -result {1 {FAIL rf_pct tt: worst code 0 at 9.524%, at most 1.5%}}

test balance-bench-3 {an edge late at vnear fails with its reason} -body {
    lassign [bench late [read_file [file join $cases sweep_run_near_late.txt]] \
                 dldc4_1 -codes {0 1 2 4 8}] status output
    list $status [lindex [split $output \n] end] [verdicts $output]
} -result {1 {dolay: code 8: the fall of X did not arrive at the near supply, so it has no VSDR} {}}

test balance-bench-4 {a garbled line fails} -body {
    lassign [bench garbled [read_file [file join $cases sweep_run_garbled.txt]] \
                 dldc4_1 -codes {0 1 2 4 8}] status output
    list $status [string match {*cannot parse sweep line*} $output] [verdicts $output]
} -result {1 1 {}}

test balance-bench-5 {an illegal code and a missing argument fail} -body {
    list [bench illegal "" dldc4_1 -codes {15}] [bench usage "" ]
} -result {{1 {balance: code 15 is not a legal code of dldc4_1}} {1 {usage: tclsh benches/balance.tcl CELL ?-codes {CODE ...}?}}}

#-----------------------------------------------------------------------------
# Decoder thresholds
#-----------------------------------------------------------------------------

# Lines of a decoder run of dldc4_1 with every case at the given reader and
# decoder voltages, or with the values of one case replaced
proc decoder_run {reader decoder {case ""} {values ""}} {
    set lines {}
    foreach node {N1 N2} {
        foreach kind {nand nor} {
            foreach {supply level} {nom 1.8 near 1.0} {
                set pair [list [expr {$reader * $level}] [expr {$decoder * $level}]]
                if {"$node $kind $supply" eq $case} {
                    set pair $values
                }
                if {$pair ne "skip"} {
                    lappend lines "decoders $node $kind $supply reader [lindex $pair 0] decoder [lindex $pair 1]"
                }
            }
        }
    }
    join $lines \n
}

proc decoder_verdicts {output} {
    dolay::sweep::decoder_verdicts tt [dolay::sweep::decoder_read $output dldc4_1 {nom 1.8 near 1.0}]
}

test decoders-1 {thresholds below the reader at both supplies pass} -body {
    lindex [decoder_verdicts [decoder_run 0.46 0.44]] 0
} -result {PASS tt N1 nand: nom 44.0% against 46.0%, near 44.0% against 46.0%, below the reader}

test decoders-2 {thresholds above the reader at both supplies pass} -body {
    lindex [decoder_verdicts [decoder_run 0.44 0.46]] 3
} -result {PASS tt N2 nor: nom 46.0% against 44.0%, near 46.0% against 44.0%, above the reader}

test decoders-3 {a decoder that crosses the reader between supplies fails, in either order} -body {
    list [lindex [decoder_verdicts [decoder_run 0.46 0.44 "N1 nor near" {0.46 0.4601}]] 1] \
         [lindex [decoder_verdicts [decoder_run 0.46 0.47 "N2 nand nom" {0.828 0.8279}]] 2]
} -result {{FAIL tt N1 nor: nom 44.0% against 46.0%, near 46.0% against 46.0%, on both sides of the reader} {FAIL tt N2 nand: nom 46.0% against 46.0%, near 47.0% against 46.0%, on both sides of the reader}}

test decoders-4 {a decoder on the reader's threshold fails} -body {
    lindex [decoder_verdicts [decoder_run 0.46 0.46]] 0
} -result {FAIL tt N1 nand: nom 46.0% against 46.0%, near 46.0% against 46.0%, on the reader}

test decoders-5 {a missing case fails} -body {
    decoder_verdicts [decoder_run 0.46 0.44 "N2 nor near" skip]
} -returnCodes error -result {dolay: the run gives no nor threshold of N2 at the near supply}

test decoders-6 {a garbled line fails} -body {
    decoder_verdicts "[decoder_run 0.46 0.44]\ndecoders N1 nand nom reader 0.8"
} -returnCodes error -result {dolay: cannot parse decoder line 'decoders N1 nand nom reader 0.8'}

test decoders-7 {a case given twice fails} -body {
    decoder_verdicts "[decoder_run 0.46 0.44]\ndecoders N1 nand nom reader 0.8 decoder 0.7"
} -returnCodes error -result {dolay: the run gives the nand of N1 at the nom supply twice}

test decoders-8 {a failed measurement fails} -body {
    decoder_verdicts [decoder_run 0.46 0.44 "N1 nand nom" {0.8 {}}]
} -returnCodes error -result {dolay: cannot parse decoder line 'decoders N1 nand nom reader 0.8 decoder'}

test decoders-9 {the drawn dldc4_1 keeps every decoder on one side at tt and ss} -body {
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] benches/decoders.tcl dldc4_1 2>@1} output]
    cd $here
    list $status [llength [verdicts $output]] [llength [lsearch -all [verdicts $output] PASS*]]
} -result {0 8 8}

file delete -force $scratch
cleanupTests
