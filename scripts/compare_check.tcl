# compare_check.tcl - the committed study table against a regenerated one.
#
# Usage:
#   tclsh scripts/compare_check.tcl <committed.md> <regenerated.md>
#
# The two files must have the same lines with the same words; every number may move by
# 1% of the regenerated figure, or by 0.5 when it is a time in ps (a number followed by
# "ps", or any number in a row whose label says "(ps)"). The line that names the run that
# made a table ("Run: ...": its commit and date) must be in both at the same place; what it
# says is not compared. One line per differing figure, then "compare_check: PASS ..." or
# "compare_check: FAIL ..."; exit status 0 only on PASS.
# Each page, committed and regenerated, must be whole (none of its sections is optional; a
# missing, empty or cut page fails with one line naming the first section it lacks): its
# title names its kind, and its lines that start as below follow in this order (the study's
# table: a section per corner of tech/corners.tcl, then the rest; "Plots: " its last line),
# and at least one figure is compared.

set sections {
    "# The study's table: " {
        "Run: " "## <corner> (" "## Under both of the kit's model sets" "### <corner> (" "## Devices on a model-bin edge"
        "## The user's limits" "Limits missed (" "Limits undecided (" "## The user's limits under both model sets"
        "Limits that hold under one model set only (" "Limits undecided under either model set (" "Plots: "
    }
    "# The kit's two model sets, device by device" {
        "Run: " "## Off current at full Vds of every transistor size in the gates" "## Where each gate's parked power goes"
        "## The transistors that set each gate's parked figure"
    }
}

proc cc_fail {msg} { puts "compare_check: FAIL $msg"; exit 1 }
if {[llength $argv] != 2} { cc_fail "usage: tclsh compare_check.tcl <committed.md> <regenerated.md>" }
lassign $argv fa fb
foreach f [list $fa $fb] { if {![file readable $f]} { cc_fail "no file $f" } }
source [file join [file dirname [file normalize [info script]]] kit.tcl]
if {[catch {dict keys [kit::spec corners]} corners]} { cc_fail $corners }
proc lines {f} { set h [open $f]; set t [read $h]; close $h; return [split [string trimright $t \n] \n] }
# The page's sections in order, or a failure naming the first it lacks.
proc whole {f role L} {
    global sections corners
    if {![llength [lsearch -all -regexp $L {\S}]]} { cc_fail "the $role page $f is empty" }
    set kind ""
    dict for {title -} $sections { if {[string match "$title*" [lindex $L 0]]} { set kind $title } }
    if {$kind eq ""} { cc_fail "the $role page $f is of no known kind (its first line: '[lindex $L 0]')" }
    set want {}
    foreach w [dict get $sections $kind] {
        if {[string match *<corner>* $w]} {
            foreach k $corners { lappend want [string map [list <corner> $k] $w] }
        } else {
            lappend want $w
        }
    }
    set i 1
    foreach w $want {
        while {$i < [llength $L] && ![string match "$w*" [lindex $L $i]]} { incr i }
        if {$i >= [llength $L]} { cc_fail "the $role page $f has no line '$w...' where it is due (cut short?)" }
        incr i
    }
    if {[string match "Plots: *" [lindex $want end]] && ![string match "Plots: *" [lindex $L end]]} {
        cc_fail "the $role page $f does not end with its 'Plots: ' line (cut short?)"
    }
}
set la [lines $fa]
set lb [lines $fb]
whole $fa committed $la
whole $fb regenerated $lb
if {![llength [lsearch -all -glob $la "Run: *"]]} { cc_fail "$fa names no run (no 'Run: ' line)" }

set num {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
# pages of unequal length: where they part (the shorter one's last line: cut short)
if {[llength $la] != [llength $lb]} {
    set m [expr {min([llength $la], [llength $lb])}]
    for {set i 0} {$i < $m} {incr i} {
        regsub -all -- $num [lindex $la $i] {#} sa
        regsub -all -- $num [lindex $lb $i] {#} sb
        if {$sa ne $sb} break
    }
    set short [expr {[llength $la] < [llength $lb] ? "committed page $fa" : "regenerated page $fb"}]
    if {$i >= $m - 1} {
        cc_fail "the $short ends at line $m, the other at line [expr {max([llength $la], [llength $lb])}] (cut short?)"
    }
    cc_fail "[llength $la] lines committed, [llength $lb] regenerated; they part at line [expr {$i + 1}]: committed '[string range [lindex $la $i] 0 60]', regenerated '[string range [lindex $lb $i] 0 60]'"
}
set n 0
set bad 0
for {set i 0} {$i < [llength $la]} {incr i} {
    set a [lindex $la $i]
    set b [lindex $lb $i]
    if {[string match "Run: *" $a] && [string match "Run: *" $b]} continue
    # the words around the numbers must agree
    regsub -all -- $num $a {#} sa
    regsub -all -- $num $b {#} sb
    if {$sa ne $sb} {
        puts "line [expr {$i + 1}]: the text differs:\n  committed:   $a\n  regenerated: $b"
        incr bad
        continue
    }
    set row_ps [expr {[string first "(ps)" [lindex [split $a |] 1]] >= 0}]
    set pa [regexp -all -inline -indices -- $num $a]
    set pb [regexp -all -inline -indices -- $num $b]
    foreach ia $pa ib $pb {
        set x [string range $a {*}$ia]
        set y [string range $b {*}$ib]
        incr n
        set after [string range $b [expr {[lindex $ib 1] + 1}] [expr {[lindex $ib 1] + 3}]]
        set is_ps [expr {$row_ps || [regexp {^ ?ps} $after]}]
        set lim [expr {max(0.01 * abs($y), $is_ps ? 0.5 : 0)}]
        if {abs($x - $y) > $lim + 1e-12} {
            puts "line [expr {$i + 1}]: committed $x, regenerated $y (limit [format %.4g $lim]): [string range $b 0 70]"
            incr bad
        }
    }
}
if {$bad} { cc_fail "$bad of $n figures or lines differ beyond their limits" }
if {!$n} { cc_fail "no figure compared in $fa" }
puts "compare_check: PASS $n figures within 1% (or 0.5 ps)"
