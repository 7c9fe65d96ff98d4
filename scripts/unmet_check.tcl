# unmet_check.tcl - every limit the study's table says a rival misses is a row of UNMET.md,
# and so is every limit it says holds under one model set only, and every limit it says is
# undecided (its verdict rests on a difference within the bench's resolution); UNMET.md
# holds no row for a rival limit the table says is met (under both sets), or decided.
#
# Usage:
#   tclsh scripts/unmet_check.tcl <compare.md> <UNMET.md>
#
# compare.md (scripts/compare.tcl) closes its limits section with "Limits missed", one line
# per miss: "- `<rival>`: <limit> (<figures>)", and the section on both model sets with
# "Limits that hold under one model set only", lines of the same form; each section lists
# its undecided limits after those ("Limits undecided", "Limits undecided under either
# model set"). A row of UNMET.md answers a miss when its first column starts with the
# limit's name, a limit of one set only when it starts with "Holds under one model set
# only: " and the limit's name, an undecided limit (of either list) when it starts with
# "Undecided: " and the limit's name; its second column names the rival in backquotes. A
# row of any kind whose second column names a rival of the table, without such an entry in
# the table, is stale. One "FAIL" line per entry without a row or stale row, then the
# verdict; exit status 0 only on PASS.

proc uc_fail {msg} { puts "unmet_check: FAIL $msg"; exit 1 }
if {[llength $argv] != 2} { uc_fail "usage: tclsh unmet_check.tcl <compare.md> <UNMET.md>" }
lassign $argv fc fu
foreach f [list $fc $fu] { if {![file readable $f]} { uc_fail "no file $f" } }
proc lines {f} { set h [open $f]; set t [read $h]; close $h; return [split $t \n] }

# the limits the table judges, and its misses
set limits {{CLK->GCLK delay} {GATE setup} {GATE hold} {CLK capacitance} area {parked leakage} {latch holds}}
set oneset "Holds under one model set only: "
set undec "Undecided: "
# the lists: kind -> list of {rival limit figures}
set entries [dict create miss {} split {} undecided {}]
set seen {}
set rivals {}
set in ""
foreach line [lines $fc] {
    if {[regexp {^### `([^`]+)` against} $line -> r] && $r ni $rivals} { lappend rivals $r }
    if {[string match "Limits missed*" $line]} { set in miss; lappend seen miss; continue }
    if {[string match "Limits that hold under one model set only*" $line]} { set in split; lappend seen split; continue }
    # both sections' undecided lists are of one kind; each list must be there
    if {[string match "Limits undecided under either model set*" $line]} { set in undecided; lappend seen undecided2; continue }
    if {[string match "Limits undecided*" $line]} { set in undecided; lappend seen undecided; continue }
    if {[string match "#*" $line]} { set in "" }
    if {$in eq ""} continue
    if {[regexp {^- `([^`]+)`: (.+)$} $line -> r rest]} {
        set lim ""
        foreach l $limits { if {[string match "$l*" $rest]} { set lim $l } }
        if {$lim eq ""} { uc_fail "$fc: an entry of no known limit: $line" }
        # a limit undecided in both lists is one entry (it wants one row)
        set i [lsearch -exact [lmap m [dict get $entries $in] {lrange $m 0 1}] [list $r $lim]]
        if {$i >= 0} {
            set m [lindex [dict get $entries $in] $i]
            dict set entries $in [lreplace [dict get $entries $in] $i $i [list $r $lim "[lindex $m 2]; $rest"]]
        } else {
            dict lappend entries $in [list $r $lim $rest]
        }
    }
}
if {"miss" ni $seen} { uc_fail "$fc has no 'Limits missed' list (regenerate it with make compare)" }
if {"split" ni $seen} { uc_fail "$fc has no 'Limits that hold under one model set only' list (regenerate it with make compare)" }
if {"undecided" ni $seen} { uc_fail "$fc has no 'Limits undecided' list (regenerate it with make compare)" }
if {"undecided2" ni $seen} { uc_fail "$fc has no 'Limits undecided under either model set' list (regenerate it with make compare)" }
if {![llength $rivals]} { uc_fail "$fc judges no rival" }

# the rows of UNMET.md: | figure | cell or step | where it stands | issue |
set rows {}
foreach line [lines $fu] {
    if {![regexp {^\|(.*)\|\s*$} $line -> body]} continue
    set cols [lmap c [split $body |] {string trim $c}]
    if {[llength $cols] < 2 || [string match -* [lindex $cols 0]] || [lindex $cols 0] eq "figure"} continue
    lappend rows $cols
}
# a row's kind and limit by its first column: {miss <limit>}, {split <limit>},
# {undecided <limit>} or {}
proc row_limit {first} {
    global limits oneset undec
    set kind miss
    if {[string match "$oneset*" $first]} { set kind split; set first [string range $first [string length $oneset] end] }
    if {[string match "$undec*" $first]} { set kind undecided; set first [string range $first [string length $undec] end] }
    foreach l $limits { if {[string match "$l*" $first]} { return [list $kind $l] } }
    return {}
}
set bad 0
set what {miss "missed in the table" split "holds under one model set only in the table" undecided "undecided in the table"}
set stale {miss "the limit is met" split "it holds under both model sets or neither" undecided "the limit is decided (met or missed under each set)"}
dict for {kind list} $entries {
    foreach m $list {
        lassign $m r lim rest
        set found 0
        foreach cols $rows {
            if {[row_limit [lindex $cols 0]] eq [list $kind $lim] && [string first "`$r`" [lindex $cols 1]] >= 0} { set found 1 }
        }
        if {!$found} { puts "FAIL `$r` $lim: [dict get $what $kind] ($rest) but no row in UNMET.md"; incr bad }
    }
}
foreach cols $rows {
    set kl [row_limit [lindex $cols 0]]
    if {$kl eq ""} continue
    lassign $kl kind lim
    foreach r $rivals {
        if {[string first "`$r`" [lindex $cols 1]] < 0} continue
        set has [lsearch -all -inline -exact [lmap m [lsearch -index 0 -all -inline [dict get $entries $kind] $r] {lindex $m 1}] $lim]
        if {![llength $has]} {
            puts "FAIL `$r` $lim: a row in UNMET.md, but the table says [dict get $stale $kind]"
            incr bad
        }
    }
}
set nm [llength [dict get $entries miss]]
set ns [llength [dict get $entries split]]
set nu [llength [dict get $entries undecided]]
if {$bad} { uc_fail "$bad of $nm misses, $ns limits of one model set, $nu undecided and [llength $rows] rows disagree" }
puts "unmet_check: PASS the $nm limits the table says are missed, the $ns it says hold under one model set only and the $nu it says are undecided are the rows of UNMET.md about them"
