# bench_read.tcl - the one reader of a bench result (scripts/bench.tcl's <out.txt>), sourced by
# the scripts that read one (compare.tcl, bench_check.tcl): every line parsed to its fields,
# and the sections a bench result must hold required, so that a result cut short, emptied or
# with a garbled line stops its reader with one line instead of being read as fewer figures.
#
# bench_read::read <file> -> a dict:
#   cell, corner, models, latch_node: a word; vdd: a number; ports: the port list
#   leak <when> {pvpwr pvpb pin total}          vleak <variant> <when> {pvpwr pvpb pin total}
#   delay {<slew> <load>} {cell_rise cell_fall rise_transition fall_transition}
#   sense <positive_unate|negative_unate|non_unate>
#   cap <pin> <GATE0|GATE1|-> {rise fall}       resolution cons <s>
#   cons <pin> <setup|hold> <rise|fall> {<clk slew> <pin slew>} <s>
#   energy <enabled|gated> {supply clk}         glitch <0|1> {<pass|fail> deviation}
#   noise <0|1> {park charge <pass|fail> deviation}
#   qcrit <0|1> <charge, or ">charge" when none up to the bench's limit flips it>
# A line is one of these with all its fields (numbers where figures are), at most once; "#"
# lines and blank lines are skipped. Anything else is an error naming the file and line.
#
# bench_read::require <d> <file> <full> <dpts> <cpts>: the sections the result must hold (none
# is optional), or an error naming the cell, its corner and the first one missing:
#   the header: cell, corner, models, vdd, ports (CLK, GATE and GCLK among them), latch_node;
#   leak: the leakage of every state bench.tcl walks for the ports' enables (GATE, and SCE),
#     none other, each total above 0;
#   delay: at each point {slew load} of dpts (at least one point when dpts is empty);
#   cap: CLK with GATE low and with GATE high, and each enable;
#   resolution cons: the bracket setup and hold are searched to;
#   cons: setup and hold, rise and fall, of each enable at each point {clk slew, pin slew} of
#     cpts (when cpts is empty: at the points of GATE's setup rise, at least one);
#   with full (a whole bench under the primary model set): sense, energy enabled and gated,
#     glitch 0 and 1, noise 0 and 1, qcrit 0 and 1 (the last line a whole bench writes).
# Errors are returned (one line); the caller prints them with its own name and exits.

# the leakage states and their names are the bench's own
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval bench_read {}

# a figure: a finite number
proc bench_read::number {x} {
    expr {[string is double -strict $x] && ![catch {expr {abs($x) < Inf}} ok] && $ok}
}

proc bench_read::read {f} {
    if {![file exists $f]} { return -code error "no bench result $f" }
    if {[catch {open $f} fh]} { return -code error "bench result $f cannot be read: $fh" }
    set text [::read $fh]
    close $fh
    if {[string trim $text] eq ""} { return -code error "bench result $f is empty" }
    set d {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*(#|$)} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        set a [lrange $w 1 end]
        set at "$f line $n"
        # the fields of a line: a word per field; nums: the indices that are figures
        set spec {
            cell {1 {}} corner {1 {}} models {1 {}} latch_node {1 {}} vdd {1 0}
            leak {5 {1 2 3 4}} vleak {6 {2 3 4 5}} delay {6 {0 1 2 3 4 5}} sense {1 {}}
            cap {4 {2 3}} cons {6 {3 4 5}} energy {3 {1 2}} glitch {3 2} noise {5 {1 2 4}} qcrit {2 {}}
        }
        set k [lindex $w 0]
        if {$k eq "ports"} {
            if {![llength $a]} { return -code error "$at: a ports line naming no port" }
            foreach p $a {
                if {$p ni {CLK GATE SCE GCLK VPWR VGND VPB VNB}} { return -code error "$at: '$p' is no port of a clock gate" }
            }
            if {[dict exists $d ports]} { return -code error "$at: a second ports line" }
            dict set d ports $a
            continue
        }
        if {$k eq "resolution"} {
            # the bracket setup and hold are searched to: a difference within it is a tie
            lassign $a kind r
            if {[llength $a] != 2 || $kind ne "cons" || ![number $r] || !($r > 0)} {
                return -code error "$f: a garbled resolution line '$line' (not 'resolution cons <seconds>')"
            }
            if {[dict exists $d resolution cons]} { return -code error "$f states its constraint resolution twice" }
            dict set d resolution cons $r
            continue
        }
        if {![dict exists $spec $k]} { return -code error "$at: an unknown line '$line'" }
        lassign [dict get $spec $k] count nums
        if {[llength $a] != $count} { return -code error "$at: '$line' has [llength $a] fields after '$k', not $count" }
        foreach i $nums {
            if {![number [lindex $a $i]]} { return -code error "$at: '$line': '[lindex $a $i]' is not a number" }
        }
        switch -- $k {
            leak   { set key [list leak [lindex $a 0]]; set v [lrange $a 1 4] }
            vleak  { set key [list vleak [lindex $a 0] [lindex $a 1]]; set v [lrange $a 2 5] }
            delay  { set key [list delay [lrange $a 0 1]]; set v [lrange $a 2 5] }
            sense  {
                if {[lindex $a 0] ni {positive_unate negative_unate non_unate}} { return -code error "$at: '[lindex $a 0]' is no timing sense" }
                set key sense; set v [lindex $a 0]
            }
            cap    {
                lassign $a pin cond
                if {!($pin eq "CLK" && $cond in {GATE0 GATE1}) && !($pin in {GATE SCE} && $cond eq "-")} {
                    return -code error "$at: '$line' is no pin capacitance the bench measures"
                }
                set key [list cap $pin $cond]; set v [lrange $a 2 3]
            }
            cons   {
                lassign $a pin kind edge
                if {$pin ni {GATE SCE} || $kind ni {setup hold} || $edge ni {rise fall}} {
                    return -code error "$at: '$line' is no constraint the bench measures"
                }
                set key [list cons $pin $kind $edge [lrange $a 3 4]]; set v [lindex $a 5]
            }
            energy {
                if {[lindex $a 0] ni {enabled gated}} { return -code error "$at: '[lindex $a 0]' is no energy run" }
                set key [list energy [lindex $a 0]]; set v [lrange $a 1 2]
            }
            glitch {
                if {[lindex $a 0] ni {0 1} || [lindex $a 1] ni {pass fail}} { return -code error "$at: '$line' is no glitch verdict" }
                set key [list glitch [lindex $a 0]]; set v [lrange $a 1 2]
            }
            noise  {
                if {[lindex $a 0] ni {0 1} || [lindex $a 3] ni {pass fail}} { return -code error "$at: '$line' is no noise verdict" }
                set key [list noise [lindex $a 0]]; set v [lrange $a 1 4]
            }
            qcrit  {
                lassign $a g q
                if {$g ni {0 1} || ![number [string trimleft $q >]] || [string first > [string range $q 1 end]] >= 0} {
                    return -code error "$at: '$line' is no critical charge"
                }
                set key [list qcrit $g]; set v $q
            }
            vdd    { set key vdd; set v [lindex $a 0] }
            default { set key $k; set v [lindex $a 0] }
        }
        if {[dict exists $d {*}$key]} { return -code error "$at: a second '[join $key]' line" }
        dict set d {*}$key $v
    }
    return $d
}

# The enables of a bench result's ports, in the bench's order.
proc bench_read::enables {d} {
    set ports [dict get $d ports]
    lmap e {GATE SCE} { if {$e ni $ports} continue; set e }
}

# The leakage states bench.tcl walks for enables, named as its leak lines name them.
proc bench_read::states {enables} {
    lmap s [bench::states $enables] {
        lassign $s clk final q
        set when [expr {$clk ? "CLK" : "!CLK"}]
        foreach e $enables f $final { append when & [expr {$f ? "" : "!"}] $e }
        if {$q ne "-"} { append when & [expr {$q ? "" : "!"}] IQ }
        set when
    }
}

proc bench_read::require {d f full dpts cpts} {
    foreach k {cell corner models vdd ports latch_node} {
        if {![dict exists $d $k]} { return -code error "$f has no '$k' line (not a whole bench result)" }
    }
    set who "the bench of [dict get $d cell] at [dict get $d corner] ($f)"
    foreach p {CLK GATE GCLK} {
        if {$p ni [dict get $d ports]} { return -code error "$who: its ports ([dict get $d ports]) lack $p" }
    }
    set enables [enables $d]
    set states [states $enables]
    foreach w $states {
        if {![dict exists $d leak $w]} { return -code error "$who has no leakage of the state $w" }
        if {!([lindex [dict get $d leak $w] 3] > 0)} { return -code error "$who: the leakage of the state $w is not above 0" }
    }
    if {[dict exists $d leak]} {
        foreach w [dict keys [dict get $d leak]] {
            if {$w ni $states} { return -code error "$who has the leakage of a state $w that its ports do not have" }
        }
    }
    if {![llength $dpts]} {
        if {![dict exists $d delay]} { return -code error "$who has no CLK->GCLK delay" }
        set dpts [dict keys [dict get $d delay]]
    }
    foreach p $dpts {
        if {![dict exists $d delay $p]} { return -code error "$who has no CLK->GCLK delay at [lindex $p 0] ns / [lindex $p 1] pF" }
        foreach v [dict get $d delay $p] {
            if {!($v > 0)} { return -code error "$who: a CLK->GCLK figure at [lindex $p 0] ns / [lindex $p 1] pF is not above 0" }
        }
    }
    set caps {{CLK GATE0} {CLK GATE1}}
    foreach e $enables { lappend caps [list $e -] }
    foreach c $caps {
        if {![dict exists $d cap {*}$c]} { return -code error "$who has no capacitance of [join $c]" }
        foreach v [dict get $d cap {*}$c] {
            if {!($v > 0)} { return -code error "$who: the capacitance of [join $c] is not above 0" }
        }
    }
    if {![dict exists $d resolution cons]} {
        return -code error "$who states no constraint resolution (no 'resolution cons <seconds>' line: rerun the bench)"
    }
    if {![llength $cpts]} {
        if {![dict exists $d cons GATE setup rise]} { return -code error "$who has no setup or hold" }
        set cpts [dict keys [dict get $d cons GATE setup rise]]
    }
    foreach e $enables {
        foreach p $cpts {
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    if {![dict exists $d cons $e $kind $edge $p]} {
                        return -code error "$who has no $e $kind ($edge) at [join $p /] ns"
                    }
                }
            }
        }
    }
    if {$full} {
        foreach k {sense {energy enabled} {energy gated} {glitch 0} {glitch 1} {noise 0} {noise 1} {qcrit 0} {qcrit 1}} {
            if {![dict exists $d {*}$k]} { return -code error "$who has no '[join $k]' line" }
        }
    }
}
