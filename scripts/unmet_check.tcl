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
# What each file must hold (none optional; a missing, empty or cut file or a garbled line
# fails with one line that names it, before any entry is matched):
#   compare.md: "## The user's limits" with a "### `<rival>` against" heading per rival, its
#     lists "Limits missed" and "Limits undecided", then "## The user's limits under both
#     model sets" with "Limits that hold under one model set only" and "Limits undecided
#     under either model set", and its last line "Plots: " after them. Each list: its
#     heading, a blank line, then "- none" or entries "- `<rival>`: <limit> (<figures>)"
#     (a rival the table judges, a limit of the table), closed by a blank line; any other
#     line there is garbled.
#   UNMET.md: its title "# Unmet figures", one table whose header is "| figure | cell or
#     step | where it stands | issue |", every row of it four columns between '|'s; no
#     table row elsewhere; its last line "End of the list.".

proc uc_fail {msg} { puts "unmet_check: FAIL $msg"; exit 1 }
if {[llength $argv] != 2} { uc_fail "usage: tclsh unmet_check.tcl <compare.md> <UNMET.md>" }
lassign $argv fc fu
foreach f [list $fc $fu] { if {![file readable $f]} { uc_fail "no file $f" } }
proc lines {f} { set h [open $f]; set t [read $h]; close $h; return [split $t \n] }

# the limits the table judges, and its misses
set limits {{CLK->GCLK delay} {GATE setup} {GATE hold} {CLK capacitance} area {parked leakage} {latch holds}}
set oneset "Holds under one model set only: "
set undec "Undecided: "
# the lists, in the table's order: heading -> kind (both sections' undecided lists are of
# one kind), and the section each is in
set lists {
    "Limits missed" {miss one}
    "Limits undecided" {undecided one}
    "Limits that hold under one model set only" {split both}
    "Limits undecided under either model set" {undecided both}
}
set Lc [lines $fc]
if {![llength [lsearch -all -regexp $Lc {\S}]]} { uc_fail "the table $fc is empty" }
# the lists: kind -> list of {rival limit figures}
set entries [dict create miss {} split {} undecided {}]
set seen {}
set rivals {}
set section ""
set in ""        ;# the list being read: its heading
set state ""     ;# head (its blank line due), items (an entry or "- none" due), more
set n 0
foreach line $Lc {
    incr n
    set at "$fc line $n"
    if {$in ne ""} {
        switch -- $state {
            head {
                if {$line ne ""} { uc_fail "$at: the list '$in' wants a blank line after its heading, not '$line'" }
                set state items
                continue
            }
            items - more {
                if {$line eq ""} {
                    if {$state eq "items"} { uc_fail "$at: the list '$in' is empty (not even '- none')" }
                    set in ""
                    continue
                }
                if {$line eq "- none"} {
                    if {$state ne "items"} { uc_fail "$at: '- none' after an entry in the list '$in'" }
                    set state none
                    continue
                }
                if {![regexp {^- `([^`]+)`: (.+)$} $line -> r rest]} { uc_fail "$at: a garbled line in the list '$in': '$line'" }
                if {$r ni $rivals} { uc_fail "$at: an entry of `$r`, which the table judges nowhere: '$line'" }
                set lim ""
                foreach l $limits { if {[string match "$l *" $rest]} { set lim $l } }
                if {$lim eq ""} { uc_fail "$at: an entry of no known limit: '$line'" }
                set kind [lindex [dict get $lists $in] 0]
                # a limit undecided in both lists is one entry (it wants one row)
                set i [lsearch -exact [lmap m [dict get $entries $kind] {lrange $m 0 1}] [list $r $lim]]
                if {$i >= 0} {
                    set m [lindex [dict get $entries $kind] $i]
                    dict set entries $kind [lreplace [dict get $entries $kind] $i $i [list $r $lim "[lindex $m 2]; $rest"]]
                } else {
                    dict lappend entries $kind [list $r $lim $rest]
                }
                set state more
                continue
            }
            none {
                if {$line ne ""} { uc_fail "$at: a line after '- none' in the list '$in': '$line'" }
                set in ""
                continue
            }
        }
    }
    if {$line eq "## The user's limits"} { set section one; lappend seen section-one; continue }
    if {$line eq "## The user's limits under both model sets"} { set section both; lappend seen section-both; continue }
    if {[string match "## *" $line]} { set section ""; continue }
    if {[regexp {^### `([^`]+)` against} $line -> r] && $section ne "" && $r ni $rivals} { lappend rivals $r }
    foreach {head ks} $lists {
        if {[string match "$head (*" $line]} {
            if {[lindex $ks 1] ne $section} { uc_fail "$at: the list '$head' outside its section" }
            if {$head in $seen} { uc_fail "$at: the list '$head' twice" }
            lappend seen $head
            set in $head
            set state head
            break
        }
    }
    if {$in eq "" && [string match "- *" $line]} { uc_fail "$at: an entry outside any list: '$line'" }
}
if {$in ne ""} { uc_fail "$fc ends inside the list '$in' (cut short?)" }
if {"section-one" ni $seen} { uc_fail "$fc has no section \"## The user's limits\" (regenerate it with make compare)" }
if {"section-both" ni $seen} { uc_fail "$fc has no section \"## The user's limits under both model sets\" (regenerate it with make compare)" }
foreach {head -} $lists {
    if {$head ni $seen} { uc_fail "$fc has no '$head' list (regenerate it with make compare)" }
}
if {![llength $rivals]} { uc_fail "$fc judges no rival" }
if {![string match "Plots: *" [lindex [lsearch -all -inline -regexp $Lc {\S}] end]]} {
    uc_fail "$fc does not end with its 'Plots: ' line (cut short?)"
}

# the rows of UNMET.md: | figure | cell or step | where it stands | issue |
set Lu [lines $fu]
if {![llength [lsearch -all -regexp $Lu {\S}]]} { uc_fail "$fu is empty" }
if {![string match "# Unmet figures*" [lindex $Lu 0]]} { uc_fail "$fu does not start with its title '# Unmet figures'" }
set header [lsearch -exact $Lu "| figure | cell or step | where it stands | issue |"]
if {$header < 0} { uc_fail "$fu has no table of unmet figures (no '| figure | cell or step | where it stands | issue |' line)" }
if {![regexp {^\|(-+\|){4}$} [lindex $Lu $header+1]]} { uc_fail "$fu line [expr {$header + 2}]: the table's header is not followed by its '|---|' line" }
set rows {}
set n 0
set intable 0
foreach line $Lu {
    incr n
    if {$n == $header + 1} { set intable 1; continue }
    if {$n == $header + 2} continue
    if {[string match "|*" $line]} {
        if {!$intable} { uc_fail "$fu line $n: a table row outside the table of unmet figures: '[string range $line 0 60]'" }
        if {![regexp {^\|(.*)\|\s*$} $line -> body]} { uc_fail "$fu line $n: a row that does not end with '|' (cut short?): '[string range $line 0 60]...'" }
        set cols [lmap c [split $body |] {string trim $c}]
        if {[llength $cols] != 4} { uc_fail "$fu line $n: a row of [llength $cols] columns, not 4: '[string range $line 0 60]...'" }
        if {[lindex $cols 0] eq "" || [lindex $cols 1] eq ""} { uc_fail "$fu line $n: a row without its figure or its cell: '[string range $line 0 60]...'" }
        lappend rows $cols
    } else {
        set intable 0
    }
}
if {![llength $rows]} { uc_fail "$fu: the table of unmet figures has no row" }
# Its last line says the list ends there: a copy cut at a row's end lacks it.
set last [lsearch -all -regexp $Lu {\S}]
if {[lindex $Lu [lindex $last end]] ne "End of the list."} {
    uc_fail "$fu does not end with its line 'End of the list.' (cut short?)"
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
