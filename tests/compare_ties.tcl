# compare_ties.tcl - the check of tests/cases/compare_ties (run by tests/limits.sh): the
# study's table (scripts/compare.tcl) of one kit gate and one gate of ours at tt, from bench
# files a case has edited, and the verdict of each of the user's limits as the table gives
# it, so a case can name the verdict it wants (met, missed, undecided) and how it is listed.
#
# Usage:
#   tclsh tests/compare_ties.tcl <run> <dir>
#
# <run> holds the edited bench files kit.txt, kit.original.txt, gate.txt, gate.original.txt
# (the kit gate's and ours, under the primary and the second model set); <dir> the case
# folder with cells.lef (both areas) and edges.txt (the bin-edge list of either). They are
# laid out as a build folder under <run>/build and compare.tcl writes <run>/out/compare.md.
# One line per limit of our gate: "ok <limit>: met" when it is met in the section of the
# user's limits and under both model sets and no list names it; otherwise
#   FAIL <limit>: <verdict>, under <set1>/<set2> <verdict>/<verdict>; lists agree; listed as <list>: <entry>...
# ("the lists disagree with the verdicts (want: ...)" when they do). Then the verdict
# line; exit 0 only on PASS. compare.tcl stopping is a FAIL with its message.

set root [file dirname [file dirname [file normalize [info script]]]]
proc ct_fail {msg} { puts "compare_ties: FAIL $msg"; exit 1 }
if {[llength $argv] != 2} { ct_fail "usage: tclsh tests/compare_ties.tcl <run> <dir>" }
lassign $argv run dir
source [file join $root scripts kit.tcl]
set corner tt_025C_1v80
set kit sky130_fd_sc_hd__dlclkp_1
set gate sky130_fcg_sc_hd__icgx_1
foreach role {primary second} {
    if {[catch {kit::model_set $role} s]} { ct_fail $s }
    set mset($role) $s
}

# the build folder compare.tcl reads
set build [file join $run build]
file delete -force $build [file join $run out]
foreach {c name} [list $kit kit $gate gate] {
    file mkdir [file join $build $c edges.$corner]
    foreach {from to} [list $name.txt bench.$corner.txt $name.$mset(second).txt bench.$corner.$mset(second).txt] {
        if {![file readable [file join $run $from]]} { ct_fail "no bench file [file join $run $from]" }
        file copy [file join $run $from] [file join $build $c $to]
    }
    file copy [file join $dir edges.txt] [file join $build $c edges.$corner edges.txt]
}
if {[catch {exec tclsh [file join $root scripts compare.tcl] $build [file join $run out] "$kit $gate" $corner \
                [file join $dir cells.lef] 2>@1} out]} {
    # its one-line message (exec appends its own note on the exit status)
    set msg [lindex [lsearch -all -inline [split $out \n] "compare: *"] end]
    ct_fail "compare.tcl: [expr {$msg eq {} ? [string trim $out] : $msg}]"
}

# the two sections of the user's limits: each limit's verdicts, each list's entries
set fh [open [file join $run out compare.md]]; set lines [split [read $fh] \n]; close $fh
set sect ""; set list ""
set verdict {}; set listed {}; set stated {}
foreach line $lines {
    if {$line eq "## The user's limits"} { set sect one; set list ""; continue }
    if {$line eq "## The user's limits under both model sets"} { set sect both; set list ""; continue }
    if {[string match "## *" $line] || [string match "Plots:*" $line]} { set sect ""; continue }
    if {$sect eq ""} continue
    if {[regexp {^Setup and hold are resolved to (.+?) ps} $line -> r]} { dict set stated $sect $r }
    foreach {head name} {
        "Limits missed" missed
        "Limits undecided under either model set" "undecided under a set"
        "Limits undecided" undecided
        "Limits that hold under one model set only" "one set only"
    } {
        if {[string match "$head*" $line]} { set list $name; break }
    }
    if {[regexp {^- `([^`]+)`: (.+)$} $line -> c rest]} {
        if {$list eq ""} { ct_fail "an entry outside any list: $line" }
        if {$c eq [string range $gate [string first __ $gate]+2 end]} { dict lappend listed $list $rest }
        continue
    }
    if {![regexp {^\| (.+) \|$} $line -> body]} continue
    set cols [lmap x [split $body |] {string trim $x}]
    set label [lindex $cols 0]
    if {$label eq "limit" || [string match -* $label]} continue
    set name [string trim [lindex [split $label ,(] 0]]
    dict set verdict $sect $name [lrange $cols [expr {$sect eq "one" ? "end" : "end-1"}] end]
}
foreach s {one both} {
    if {![dict exists $verdict $s]} { ct_fail "compare.md has no section of the user's limits ([expr {$s eq {one} ? {the first} : {under both model sets}}])" }
    if {![dict exists $stated $s]} { ct_fail "compare.md does not state the resolution of setup and hold in the section [expr {$s eq {one} ? {of the user's limits} : {under both model sets}}]" }
}

set word {yes met no missed undecided undecided - stated}
set n 0; set bad 0
dict for {name v} [dict get $verdict one] {
    set v1 [dict get $word [lindex $v 0]]
    if {$v1 eq "stated"} continue
    incr n
    set v2 {}
    if {[dict exists $verdict both $name]} { set v2 [lmap x [dict get $verdict both $name] {dict get $word $x}] }
    # the lists the verdicts want, and the lists that name the limit
    set want {}
    if {$v1 eq "missed"} { lappend want missed }
    if {$v1 eq "undecided"} { lappend want undecided }
    if {[lsort $v2] eq {met missed}} { lappend want "one set only" }
    if {"undecided" in $v2} { lappend want "undecided under a set" }
    set got {}; set entries {}
    dict for {l es} $listed {
        foreach e $es {
            if {[string match "$name *" $e]} { lappend got $l; lappend entries "listed as $l: $e" }
        }
    }
    set agree [expr {[lsort $want] eq [lsort -unique $got] && [llength $got] == [llength [lsort -unique $got]]}]
    set all_met [expr {$v1 eq "met" && [lsort -unique $v2] in {met {}}}]
    if {$all_met && $agree} { puts "ok   $name: met"; continue }
    incr bad
    set out "FAIL $name: $v1"
    if {[llength $v2]} { append out ", under $mset(primary)/$mset(second) [join $v2 /]" }
    # before the entries, so a case that names an entry also pins that the lists agree
    append out [expr {$agree ? "; lists agree" : "; the lists disagree with the verdicts (want: [expr {[llength $want] ? [join $want {, }] : {none}}])"}]
    if {[llength $entries]} { append out "; [join $entries {; }]" }
    puts $out
}
if {!$n} { ct_fail "compare.md judges no limit of $gate" }
set res "setup and hold resolved to [dict get $stated one] ps"
if {$bad} { ct_fail "$bad of $n limits of $gate not met, or listed otherwise ($res)" }
puts "compare_ties: PASS the $n limits of $gate met under both model sets and listed nowhere ($res)"
