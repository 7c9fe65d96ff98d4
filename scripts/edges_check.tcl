# edges_check.tcl - the parked leakage of a cell and of its bin-edge variants, as
# bin_edges.tcl simulates it (one .op per state), against the bench (bench.tcl -variants:
# a settling transient per state): each figure within 5%. Also a cell alone as
# device_leak.tcl simulates it under a model set, against the bench under that set.
#
# Usage:
#   tclsh scripts/edges_check.tcl <edges.txt> <bench.txt>
#
# Every "parked <subckt> <when> <W>" line of edges.txt is compared with the bench's total
# of that state: "leak <when> ..." for the cell itself, "vleak <subckt> <when> ..." for a
# variant. The bench must hold every variant edges.txt names and no other, and both files
# must name the same model set ("models <set>"); the bench's other lines (delays,
# constraints and their resolution, ...) are not read. One line per comparison, then
# "edges_check: PASS ..." or "edges_check: FAIL ..."; exit 0 only with PASS.

proc ec_die {msg} { puts "edges_check: FAIL $msg"; exit 1 }

if {[llength $argv] != 2} { ec_die "usage: tclsh edges_check.tcl <edges.txt> <bench.txt>" }
lassign $argv efile bfile
foreach f [list $efile $bfile] {
    if {![file readable $f]} { ec_die "no file $f" }
}
set tol 0.05

set fh [open $efile]; set elines [split [read $fh] \n]; close $fh
set cell ""
set want {}
set variants {}
set emodels ""
foreach line $elines {
    if {[regexp {^\s*(#|$)} $line]} continue
    switch -- [lindex $line 0] {
        models  { if {[llength $line] != 2} { ec_die "$efile: bad line '$line'" }; set emodels [lindex $line 1] }
        edge    { if {[llength $line] != 9} { ec_die "$efile: bad line '$line'" } }
        variant { if {[llength $line] != 5} { ec_die "$efile: bad line '$line'" }; lappend variants [lindex $line 1] }
        parked  {
            if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} { ec_die "$efile: bad line '$line'" }
            lassign $line - sub when p
            if {$cell eq ""} { set cell $sub }
            dict set want $sub $when $p
        }
        default { ec_die "$efile: unknown line '$line'" }
    }
}
if {$cell eq ""} { ec_die "$efile holds no parked figure" }

set fh [open $bfile]; set blines [split [read $fh] \n]; close $fh
set got {}
set bcell ""
set bmodels ""
foreach line $blines {
    if {[regexp {^\s*(#|$)} $line]} continue
    switch -- [lindex $line 0] {
        cell  { set bcell [lindex $line 1] }
        models { set bmodels [lindex $line 1] }
        leak  {
            if {[llength $line] != 6 || ![string is double -strict [lindex $line 5]]} { ec_die "$bfile: bad line '$line'" }
            dict set got "" [lindex $line 1] [lindex $line 5]
        }
        vleak {
            if {[llength $line] != 7 || ![string is double -strict [lindex $line 6]]} { ec_die "$bfile: bad line '$line'" }
            dict set got [lindex $line 1] [lindex $line 2] [lindex $line 6]
        }
    }
}
if {$bcell ne $cell} { ec_die "$bfile is the bench of '$bcell', $efile of '$cell'" }
if {$emodels eq "" || $bmodels eq ""} { ec_die "[expr {$emodels eq {} ? $efile : $bfile}] names no model set" }
if {$emodels ne $bmodels} { ec_die "$efile is under the $emodels model set, the bench $bfile under $bmodels" }

set n 0
set bad 0
set worst 0.0
foreach sub [dict keys $want] {
    set key [expr {$sub eq $cell ? "" : $sub}]
    dict for {when p} [dict get $want $sub] {
        incr n
        if {![dict exists $got $key $when]} {
            incr bad
            puts "FAIL $sub $when: no bench figure"
            continue
        }
        set b [dict get $got $key $when]
        set d [expr {abs($p - $b) / abs($b)}]
        set worst [expr {max($worst, $d)}]
        set ok [expr {$d <= $tol}]
        if {!$ok} { incr bad }
        puts [format "%-4s %s %s: op %.6g W  bench %.6g W  (%.2f%%, limit %.0f%%)" \
            [expr {$ok ? "ok" : "FAIL"}] $sub $when $p $b [expr {100 * $d}] [expr {100 * $tol}]]
    }
}
foreach key [dict keys $got] {
    if {$key eq ""} continue
    if {$key ni $variants} { incr bad; puts "FAIL $key: a bench variant that bin_edges did not make" }
}
foreach v $variants {
    if {![dict exists $want $v]} { incr bad; puts "FAIL $v: a variant without parked figures in $efile" }
}
if {$bad} { ec_die "$bad of $n parked figures of $cell and its [llength $variants] variants off the bench (limit [expr {int(100 * $tol)}]%)" }
puts "edges_check: PASS $cell: $n parked figures of the cell and its [llength $variants] variants within [format %.2f [expr {100 * $worst}]]% of the bench (limit [expr {int(100 * $tol)}]%)"
