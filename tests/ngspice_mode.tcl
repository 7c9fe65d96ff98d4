# ngspice_mode.tcl - is ngspice in the kit's mode (ngbehavior=hsa) in one kind of deck?
# The kit's models are binned; an HVT pFET of W exactly 1.0 um sits on the edge between the
# 0.55-1.0 um and 1-3 um cards. In the kit's mode (wmin <= W < wmax) it takes the 1-3 um
# card; in ngspice's own mode it takes the card below. One deck holds three such devices,
# off (gate = source = body = VDD, drain 0) at ff_100C_1v95, L 0.15 um, W 0.99, 0.995,
# 1.0, 1.005 and 1.01 um. Each card's current at 1.0 um is extrapolated from its two
# devices (2 I(1.005) - I(1.01) above the edge, 2 I(0.995) - I(0.99) below): the device
# of 1.0 um must leak the card above's within 1%, and the two cards must differ by more
# than 10%, or the test proves nothing.
#
# Usage: tclsh tests/ngspice_mode.tcl <scripts-folder> <run-folder> batch|char|bench
#   batch  char::run_ngspice of characterize.tcl: the function test, the arc check and the
#          bin-edge leakage run their decks with it
#   char   the characteriser's pipe session (char::sim_open, char::sim)
#   bench  bench.tcl's pipe session (bench::start, bench::send)
# Last line: "ngspice_mode: PASS <kind> ..." or "ngspice_mode: FAIL <kind> ...".
proc fail {msg} { puts "ngspice_mode: FAIL $msg"; exit 1 }
if {[llength $argv] != 3} { fail "usage: tclsh ngspice_mode.tcl <scripts> <run> batch|char|bench" }
lassign $argv scripts run kind
if {$kind ni {batch char bench}} { fail "unknown kind '$kind' (batch, char or bench)" }
foreach f {kit.tcl characterize.tcl bench.tcl} {
    if {![file readable [file join $scripts $f]]} { fail "$kind: no $scripts/$f" }
}
source [file join $scripts characterize.tcl]
source [file join $scripts bench.tcl]
if {[catch {kit::corner ff_100C_1v95} c]} { fail "$kind: $c" }
lassign $c section temp vdd
if {[catch {kit::model_lib} models]} { fail "$kind: $models" }
set widths {0.99 0.995 1.0 1.005 1.01}
set D [list "* ngspice mode probe: pfet_01v8_hvt W on the 1.0 um bin edge, off" ".lib $models $section" ".temp $temp" "vs s 0 $vdd"]
set k 0
foreach w $widths {
    incr k
    lappend D "vd$k d$k 0 0" "xm$k d$k s s s sky130_fd_pr__pfet_01v8_hvt w=$w l=0.15"
}
set prints [lmap k {1 2 3 4 5} {string cat "i(vd$k)"}]
file delete -force $run
file mkdir $run
if {$kind eq "batch"} {
    set out [split [char::run_ngspice $run probe [list {*}$D ".control" "op" "print [join $prints]" "echo PROBE_DONE" ".endc" ".end"]] \n]
    if {[lsearch $out PROBE_DONE] < 0} { fail "batch: ngspice did not finish (see $run/probe.log)" }
} elseif {$kind eq "char"} {
    char::sim_open $run [list {*}$D ".end"]
    char::sim "op"
    set out [char::sim "print [join $prints]"]
    char::sim_close
} else {
    set fh [open [file join $run probe.sp] w]; puts $fh [join [list {*}$D ".end"] \n]; close $fh
    bench::start $run
    bench::send "source [file join $run probe.sp]"
    bench::send "op"
    set out [bench::send "print [join $prints]"]
    catch {puts $bench::chan quit; flush $bench::chan; while {[gets $bench::chan line] >= 0} {}; close $bench::chan}
}
set cur {}
foreach p $prints w $widths {
    set v ""
    foreach line $out {
        if {[regexp "^\\s*[string map {( \\( ) \\)} $p]\\s*=\\s*(\\S+)" $line -> v]} break
    }
    if {![string is double -strict $v] || $v == 0} { fail "$kind: no current $p in the output" }
    lappend cur [expr {abs($v)}]
}
lassign $cur i990 i995 on i1005 i1010
set below [expr {2 * $i995 - $i990}]
set above [expr {2 * $i1005 - $i1010}]
set fmt {[format %.1f [expr {$on * 1e12}]] pA at W 1.0 um; the 1-3 um card [format %.1f [expr {$above * 1e12}]], the 0.55-1.0 um card [format %.1f [expr {$below * 1e12}]]}
if {abs($below - $above) <= 0.1 * $above} {
    fail "$kind: the two cards leak alike ([subst $fmt]): this test would prove nothing"
}
if {abs($on - $above) > 0.01 * $above} {
    fail "$kind: not in the kit's mode: [subst $fmt]"
}
puts "ngspice_mode: PASS $kind: [subst $fmt]"
