# model_sets.tcl - does one kind of ngspice deck of the project run under the model set it
# must? The kit's two model sets part by more than 2x on an HVT pFET off at ff_100C_1v95
# (W 0.42 um, L 0.15 um: tens of pA under the continuous models, hundreds under the
# original ones). One deck holds that device, off (gate = source = body = VDD, drain 0);
# each kind builds it with the model library its script picks and runs it with its
# script's launcher; its current must be the reference of the set the kind must use
# within 1%. The references come from the repository's own spec (tech/corners.tcl beside
# these tests, not the scripts' copy), read here, each library run by ngspice directly.
#
# Usage: tclsh tests/model_sets.tcl <scripts-folder> <run-folder> <kind>
#        tclsh tests/model_sets.tcl - <reference.txt> reference
#   primary-set kinds:
#     batch     char::models and char::run_ngspice (the function test, the arc check)
#     char      char::models and the characteriser's pipe session
#     bench     bench::models with no -models, and the bench's pipe session
#     edges     edges::models (bin_edges.tcl) and the batch launcher
#     devices   devleak::models of the spec's primary set (device_leak.tcl) and the batch launcher
#   second-set kinds:
#     bench2    bench::models of the spec's second set (the Makefile's -models)
#     devices2  devleak::models of the spec's second set
#   reference   writes both sets' currents to <reference.txt> (tests/model_sets.sh runs it
#               first; every kind reads it from build/tests/model_sets.ref.txt)
# Last line: "model_sets: PASS <kind> ..." or "model_sets: FAIL <kind>: ...".
set root [file dirname [file dirname [file normalize [info script]]]]
set kinds {batch char bench edges devices bench2 devices2}
proc fail {msg} { puts "model_sets: FAIL $msg"; exit 1 }
if {[llength $argv] != 3} { fail "usage: tclsh model_sets.tcl <scripts> <run> <kind>" }
lassign $argv scripts run kind
if {$kind ni [list {*}$kinds reference]} { fail "unknown kind '$kind' ([join $kinds {, }] or reference)" }
foreach v {PDK_ROOT PDK} {
    if {![info exists env($v)] || $env($v) eq ""} { fail "$kind: nokit: $v is not set" }
}
set section ff
set temp 100
set vdd 1.95
set probe [list "* model set probe: pfet_01v8_hvt W 0.42 L 0.15 off" ".temp $temp" "vs s 0 $vdd" "vd d 0 0" \
    "xm d s s s sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" ".option gmin=1e-18 abstol=1e-18"]
# the current of i(vd) in ngspice output lines
proc current {lines} {
    foreach line $lines {
        if {[regexp {^\s*i\(vd\)\s*=\s*(\S+)} $line -> v] && [string is double -strict $v] && $v != 0} { return [expr {abs($v)}] }
    }
    return ""
}

set reffile [file join $root build tests model_sets.ref.txt]
if {$kind eq "reference"} {
    # the spec's two sets, read here (not through scripts/kit.tcl)
    set spec [interp create -safe]
    set fh [open [file join $root tech corners.tcl]]; $spec eval [read $fh]; close $fh
    set sets [$spec eval {set model_sets}]
    interp delete $spec
    file mkdir [file dirname $run]
    set out {}
    foreach role {primary second} {
        set lib [lindex [dict values [dict filter $sets script {n d} {expr {[lindex $d 0] eq $role}}]] 0 1]
        if {$lib eq ""} { fail "reference: the spec names no $role model set" }
        set f [file join $env(PDK_ROOT) $env(PDK) $lib]
        set dir [file join [file dirname $run] model_sets.ref.$role]
        file mkdir $dir
        set fh [open [file join $dir probe.sp] w]
        puts $fh [join [list [lindex $probe 0] ".lib $f $section" {*}[lrange $probe 1 end] ".control" "op" "print i(vd)" ".endc" ".end"] \n]
        close $fh
        catch {exec sh -c "cd '$dir' && HOME='$dir' ngspice -n -D ngbehavior=hsa -D ng_nomodcheck -b probe.sp" 2>@1} log
        set i [current [split $log \n]]
        if {$i eq ""} { fail "reference: no current under the $role set ($f)" }
        dict set out $role $i
    }
    set a [dict get $out primary]; set b [dict get $out second]
    if {max($a, $b) < 2 * min($a, $b)} {
        fail "reference: the two sets give [format %.1f [expr {$a * 1e12}]] and [format %.1f [expr {$b * 1e12}]] pA, within 2x: this test would prove nothing"
    }
    set fh [open $run w]; puts $fh $out; close $fh
    puts "model_sets: PASS reference: primary [format %.1f [expr {$a * 1e12}]] pA, second [format %.1f [expr {$b * 1e12}]] pA"
    exit 0
}

if {![file readable $reffile]} { fail "$kind: no reference $reffile (tests/model_sets.sh writes it first)" }
set fh [open $reffile]; set ref [read $fh]; close $fh
foreach f {kit.tcl characterize.tcl bench.tcl bin_edges.tcl device_leak.tcl} {
    if {![file readable [file join $scripts $f]]} { fail "$kind: no $scripts/$f" }
}
foreach f {characterize.tcl bench.tcl bin_edges.tcl device_leak.tcl} { source [file join $scripts $f] }
set role [expr {$kind in {bench2 devices2} ? "second" : "primary"}]
switch -- $kind {
    batch - char { set libline [char::models $section] }
    bench        { set libline ".lib [lindex [bench::models {}] 1] $section" }
    bench2       { set libline ".lib [lindex [bench::models [kit::model_set second]] 1] $section" }
    edges        { set libline ".lib [lindex [edges::models] 1] $section" }
    devices      { set libline ".lib [devleak::models [kit::model_set primary]] $section" }
    devices2     { set libline ".lib [devleak::models [kit::model_set second]] $section" }
}
set D [list [lindex $probe 0] $libline {*}[lrange $probe 1 end]]
file delete -force $run
file mkdir $run
switch -- $kind {
    char {
        char::sim_open $run [list {*}$D ".end"]
        char::sim "op"
        set out [char::sim "print i(vd)"]
        char::sim_close
    }
    bench - bench2 {
        set fh [open [file join $run probe.sp] w]; puts $fh [join [list {*}$D ".end"] \n]; close $fh
        bench::start $run
        bench::send "source [file join $run probe.sp]"
        bench::send "op"
        set out [bench::send "print i(vd)"]
        bench::finish
    }
    default {
        set out [split [char::run_ngspice $run probe [list {*}$D ".control" "op" "print i(vd)" "echo PROBE_DONE" ".endc" ".end"]] \n]
        if {[lsearch $out PROBE_DONE] < 0} { fail "$kind: ngspice did not finish (see $run/probe.log)" }
    }
}
set i [current $out]
if {$i eq ""} { fail "$kind: no current i(vd) in the output" }
set want [dict get $ref $role]
set other [dict get $ref [expr {$role eq "primary" ? "second" : "primary"}]]
set fmt {[format %.1f [expr {$i * 1e12}]] pA; the $role set [format %.1f [expr {$want * 1e12}]], the other [format %.1f [expr {$other * 1e12}]]}
if {abs($i - $want) > 0.01 * $want} { fail "$kind: not under the $role model set: [subst $fmt]" }
puts "model_sets: PASS $kind: [subst $fmt]"
