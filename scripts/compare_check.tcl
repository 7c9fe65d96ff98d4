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

proc cc_fail {msg} { puts "compare_check: FAIL $msg"; exit 1 }
if {[llength $argv] != 2} { cc_fail "usage: tclsh compare_check.tcl <committed.md> <regenerated.md>" }
lassign $argv fa fb
foreach f [list $fa $fb] { if {![file readable $f]} { cc_fail "no file $f" } }
proc lines {f} { set h [open $f]; set t [read $h]; close $h; return [split [string trimright $t \n] \n] }
set la [lines $fa]
set lb [lines $fb]
if {[llength $la] != [llength $lb]} { cc_fail "[llength $la] lines committed, [llength $lb] regenerated" }
if {![llength [lsearch -all -glob $la "Run: *"]]} { cc_fail "$fa names no run (no 'Run: ' line)" }

set num {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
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
puts "compare_check: PASS $n figures within 1% (or 0.5 ps)"
