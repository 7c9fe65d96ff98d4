# bench_check.tcl - every Liberty entry type of one cell against the bench (bench.tcl).
#
# Usage:
#   tclsh scripts/bench_check.tcl <lib> <cell> <bench.txt> <lef>
#
#   <lib>   a Liberty library, or a cell fragment as characterize.tcl writes it
#   <lef>   a LEF holding MACRO <cell>: the area must be its SIZE
#
# The bench simulates on its own; this script only reads both and compares, at every
# point the bench measured (Liberty tables interpolated bilinearly, as STA does):
#   cell_rise, cell_fall, rise_transition, fall_transition   within 5% or 3 ps
#   setup_rising/hold_rising rise and fall constraint        within 10% or 10 ps
#   capacitance, rise_ and fall_capacitance of each input     within 5%
#     (CLK against the bench's CLK with GATE high, as the Liberty's is measured)
#   leakage_power of each `when`                              within 5%
#   cell_leakage_power: what the file says it is (the mean or the max of the states,
#     in a comment "cell_leakage_power is the mean|max of the leakage_power states")
#                                                             within 5%
#   timing_sense of CLK->GCLK                                 equal to the simulated one
#   area                                                      equal to the LEF's (1e-4 um2)
# and the bench's own verdicts, which no Liberty entry carries: GCLK glitch-free with GATE
# toggling while CLK is high (both latched values), and the latch holding through the
# stated noise charge in a park (GATE low and high).
# The bench's other lines (energy, critical charge, variants, "resolution cons": the bracket
# its setup and hold are searched to) are not read.
# The bench must be under the primary model set, the Liberty's. The limits are of
# |liberty - bench| against the bench figure. Every bench state must have its `when`,
# every enable its setup and hold groups. One line per comparison, then a last line
# "bench_check: PASS ..." or "bench_check: FAIL ..."; the exit status is 0 only with PASS.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty_check.tcl]
source [file join $here kit.tcl]

namespace eval bc {
    variable n 0
    variable bad 0
}

proc bc::die {msg} {
    puts "bench_check: FAIL $msg"
    exit 1
}

# One comparison: record and print it.
proc bc::cmp {what lib sim tol_rel tol_abs unit scale} {
    variable n; variable bad
    incr n
    set lim [expr {max($tol_rel * abs($sim), $tol_abs)}]
    set d [expr {abs($lib - $sim)}]
    set ok [expr {$d <= $lim}]
    if {!$ok} { incr bad }
    puts [format "%-4s %-46s liberty %12.6g  bench %12.6g  %s (limit %.4g %s)" \
        [expr {$ok ? "ok" : "FAIL"}] $what [expr {$lib * $scale}] [expr {$sim * $scale}] $unit [expr {$lim * $scale}] $unit]
}

proc bc::verdict {ok what} {
    variable n; variable bad
    incr n
    if {!$ok} { incr bad }
    puts "[expr {$ok ? {ok  } : {FAIL}}] $what"
}

# Index values of a table group (its own index_1/index_2).
proc bc::indices {stmts} {
    set ix {}
    foreach s $stmts {
        if {[lindex $s 0] eq "complex" && [lindex $s 1] in {index_1 index_2}} {
            dict set ix [lindex $s 1] [lib::numbers [lindex $s 2 0]]
        }
    }
    if {![dict exists $ix index_1] || ![dict exists $ix index_2]} { return -code error "table without index_1/index_2" }
    return [list [dict get $ix index_1] [dict get $ix index_2]]
}

# Position of x in a sorted axis: {i frac} with axis[i] <= x <= axis[i+1].
proc bc::locate {axis x} {
    set n [llength $axis]
    if {$x < [lindex $axis 0] - 1e-12 || $x > [lindex $axis end] + 1e-12} { return -code error "outside the table" }
    for {set i 0} {$i < $n - 2 && $x > [lindex $axis $i+1]} {incr i} {}
    set a [lindex $axis $i]
    set b [lindex $axis $i+1]
    return [list $i [expr {($x - $a) / ($b - $a)}]]
}

proc bc::interp {stmts x y} {
    lassign [indices $stmts] i1 i2
    set rows [lib::table $stmts]
    lassign [locate $i1 $x] i fx
    lassign [locate $i2 $y] j fy
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    return [expr {(1 - $fx) * ((1 - $fy) * $v00 + $fy * $v01) + $fx * ((1 - $fy) * $v10 + $fy * $v11)}]
}

# A `when` as a canonical string: its literals sorted.
proc bc::canon {when} {
    return [join [lsort [split [string map {" " ""} $when] &]] &]
}

proc bc::groups {body name} {
    set out {}
    foreach s $body {
        if {[lindex $s 0] eq "group" && [lindex $s 1] eq $name} { lappend out $s }
    }
    return $out
}

proc bc::unit_scale {text attr default} {
    # "1nW" -> 1e-9
    if {![regexp "$attr\\s*:\\s*\"?(\[0-9.\]+)(\[a-zA-Z\]+)\"?" $text -> k u]} { return $default }
    set m {fW 1e-15 pW 1e-12 nW 1e-9 uW 1e-6 mW 1e-3 W 1 ps 1e-12 ns 1e-9 us 1e-6}
    if {![dict exists $m $u]} { die "unknown unit $u in $attr" }
    return [expr {$k * [dict get $m $u]}]
}

proc bc::main {argv} {
    if {[llength $argv] != 4} { die "usage: tclsh bench_check.tcl <lib> <cell> <bench.txt> <lef>" }
    lassign $argv libfile cell benchfile lef
    foreach f [list $libfile $benchfile $lef] {
        if {![file readable $f]} { die "no file $f" }
    }

    # -- the bench's figures ---------------------------------------------------------
    set fh [open $benchfile]
    set B {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend B $line
    }
    close $fh
    set bcell ""
    set bmodels ""
    foreach l $B {
        if {[lindex $l 0] eq "cell"} { set bcell [lindex $l 1] }
        if {[lindex $l 0] eq "models"} { set bmodels [lindex $l 1] }
    }
    if {$bcell ne $cell} { die "$benchfile is a bench of '$bcell', not of $cell" }
    # the Liberty is the primary model set's
    if {[catch {kit::model_set primary} primary]} { die $primary }
    if {$bmodels ne $primary} { die "$benchfile is a bench under the model set '$bmodels', not the primary set $primary the Liberty is made under" }

    # -- the Liberty -----------------------------------------------------------------
    set fh [open $libfile]; set text [read $fh]; close $fh
    set tree [lib::parse $libfile]
    set cb ""
    foreach top $tree {
        if {[lindex $top 0] eq "group" && [lindex $top 1] eq "cell" && [string trim [lindex $top 2 0] {"}] eq $cell} {
            set cb [lindex $top 3]
        }
        if {[lindex $top 0] eq "group" && [lindex $top 1] eq "library"} {
            if {![catch {lib::find [lindex $top 3] cell $cell} b]} { set cb $b }
        }
    }
    if {$cb eq ""} { die "no cell $cell in $libfile" }
    set tscale [unit_scale $text time_unit 1e-9]
    set pscale [unit_scale $text leakage_power_unit 1e-9]
    set cscale 1e-12
    if {[regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)} $text -> k u]} {
        set cscale [expr {$k * [dict get {ff 1e-15 pf 1e-12 nf 1e-9} [string tolower $u]]}]
    }
    puts "bench_check: $cell in [file tail $libfile] against [file tail $benchfile]"

    # -- area --------------------------------------------------------------------------
    if {[catch {kit::lef_area [list $lef] $cell} lefarea]} { die $lefarea }
    set area [lib::attr $cb area]
    if {![string is double -strict $area]} { die "$cell has no area" }
    cmp "area" $area $lefarea 0 1e-4 um2 1

    # -- CLK -> GCLK ------------------------------------------------------------------
    set tg ""
    foreach p [groups $cb pin] {
        if {[string trim [lindex $p 2 0] {"}] ne "GCLK"} continue
        foreach t [groups [lindex $p 3] timing] {
            if {[lib::attr [lindex $t 3] related_pin] eq "CLK"} { set tg [lindex $t 3] }
        }
    }
    if {$tg eq ""} { die "no CLK -> GCLK timing for $cell" }
    foreach l $B {
        switch -- [lindex $l 0] {
            delay {
                lassign $l - s c cr cf rt ft
                foreach k {cell_rise cell_fall rise_transition fall_transition} sim [list $cr $cf $rt $ft] {
                    if {[catch {lib::find $tg $k ""} tb]} { die "no $k table" }
                    if {[catch {interp $tb [expr {$s * 1e-9 / $tscale}] [expr {$c * 1e-12 / $cscale}]} v]} {
                        die "$k at $s ns / $c pF: $v"
                    }
                    cmp "$k $s ns / [expr {$c * 1000}] fF" [expr {$v * $tscale}] $sim 0.05 3e-12 ps 1e12
                }
            }
            sense {
                set ts [lib::attr $tg timing_sense]
                verdict [expr {$ts eq [lindex $l 1]}] "timing_sense: liberty '$ts', simulated '[lindex $l 1]'"
            }
        }
    }

    # -- pins: capacitance and constraints -----------------------------------------------
    set pins {}
    foreach p [groups $cb pin] { dict set pins [string trim [lindex $p 2 0] {"}] [lindex $p 3] }
    foreach l $B {
        if {[lindex $l 0] ne "cap"} continue
        lassign $l - pin cond cr cf
        if {$pin eq "CLK" && $cond ne "GATE1"} continue
        if {![dict exists $pins $pin]} { die "no pin $pin" }
        set pb [dict get $pins $pin]
        foreach a {rise_capacitance fall_capacitance capacitance} sim [list $cr $cf [expr {($cr + $cf) / 2}]] {
            set v [lib::attr $pb $a]
            if {![string is double -strict $v]} { die "$pin has no $a" }
            cmp "$pin $a" [expr {$v * $cscale}] $sim 0.05 0 fF 1e15
        }
    }
    foreach l $B {
        if {[lindex $l 0] ne "cons"} continue
        lassign $l - pin kind edge sc sp sim
        if {![dict exists $pins $pin]} { die "no pin $pin" }
        set tb ""
        foreach t [groups [dict get $pins $pin] timing] {
            if {[lib::attr [lindex $t 3] related_pin] eq "CLK" && [lib::attr [lindex $t 3] timing_type] eq "${kind}_rising"} {
                set tb [lindex $t 3]
            }
        }
        if {$tb eq ""} { die "$pin has no ${kind}_rising timing against CLK" }
        if {[catch {lib::find $tb ${edge}_constraint ""} ct]} { die "$pin ${kind}_rising has no ${edge}_constraint" }
        if {[catch {interp $ct [expr {$sc * 1e-9 / $tscale}] [expr {$sp * 1e-9 / $tscale}]} v]} { die "$pin $kind $edge: $v" }
        cmp "$pin $kind $edge $sc/$sp ns" [expr {$v * $tscale}] $sim 0.10 10e-12 ps 1e12
    }

    # -- leakage -------------------------------------------------------------------------
    set lw {}
    foreach g [groups $cb leakage_power] {
        set w [lib::attr [lindex $g 3] when]
        set v [lib::attr [lindex $g 3] value]
        if {![string is double -strict $v]} { die "leakage_power '$w' has no value" }
        if {[dict exists $lw [canon $w]]} { die "leakage_power '$w' twice" }
        dict set lw [canon $w] [expr {$v * $pscale}]
    }
    set totals {}
    foreach l $B {
        if {[lindex $l 0] ne "leak"} continue
        lassign $l - when pvpwr pvpb pin total
        lappend totals $total
        if {![dict exists $lw [canon $when]]} {
            verdict 0 "leakage_power when \"$when\": not in the Liberty"
            continue
        }
        cmp "leakage_power $when" [dict get $lw [canon $when]] $total 0.05 0 pW 1e12
        dict unset lw [canon $when]
    }
    foreach w [dict keys $lw] { verdict 0 "leakage_power when \"$w\": no such state on the bench" }
    if {![llength $totals]} { die "no leakage states in $benchfile" }
    set said [lsort -unique [regexp -all -inline {cell_leakage_power is the (?:mean|max) of} $text]]
    if {[llength $said] != 1} { die "the file must say once whether cell_leakage_power is the mean or the max of the states (found: $said)" }
    if {[string match *mean* $said]} {
        set sim [expr {[tcl::mathop::+ {*}$totals] / [llength $totals]}]
        set how mean
    } else {
        set sim [tcl::mathfunc::max {*}$totals]
        set how max
    }
    set v [lib::attr $cb cell_leakage_power]
    if {![string is double -strict $v]} { die "$cell has no cell_leakage_power" }
    cmp "cell_leakage_power ($how of the states)" [expr {$v * $pscale}] $sim 0.05 0 pW 1e12

    # -- the bench's verdicts -----------------------------------------------------------
    set seen {}
    foreach l $B {
        switch -- [lindex $l 0] {
            glitch {
                lassign $l - q verdict dev
                verdict [expr {$verdict eq "pass"}] "GCLK glitch-free with GATE toggling, latched $q: $verdict (deviation [format %.3f $dev] V)"
                dict set seen glitch$q 1
            }
            noise {
                lassign $l - g park q verdict dev
                verdict [expr {$verdict eq "pass"}] "[format %.3g [expr {$q * 1e15}]] fC through a $park ns park, GATE $g: $verdict"
                dict set seen noise$g 1
            }
        }
    }
    foreach k {glitch0 glitch1 noise0 noise1} {
        if {![dict exists $seen $k]} { die "$benchfile has no $k verdict" }
    }

    variable n; variable bad
    if {$bad} {
        puts "bench_check: FAIL $cell: $bad of $n entries outside their limits"
        exit 1
    }
    puts "bench_check: PASS $cell: $n entries within their limits"
}

bc::main $argv
