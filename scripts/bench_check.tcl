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
# its setup and hold are searched to) are not compared.
# The bench must be under the primary model set, the Liberty's. The limits are of
# |liberty - bench| against the bench figure. Every bench state must have its `when`,
# every enable its setup and hold groups. One line per comparison, then a last line
# "bench_check: PASS ..." or "bench_check: FAIL ..."; the exit status is 0 only with PASS.
# What each input must hold (none is optional; a miss, an empty or cut file or a garbled
# line stops the check with one line that names it, before any comparison):
#   the bench result: a whole bench under the primary set (scripts/bench_read.tcl: header,
#     every leakage state, delays, sense, capacitances, setup and hold of each enable,
#     energy, glitch, noise and critical-charge lines, each line with its fields);
#   the Liberty: a whole file (every group closed, each attribute ended by ';'); the cell,
#     its area, cell_leakage_power and a leakage_power per bench state, the input pins'
#     capacitances, CLK->GCLK's timing_sense and four tables, each enable's setup_rising and
#     hold_rising rise and fall constraints (tables of numbers on their index_1 x index_2),
#     the line saying what cell_leakage_power is; in a library (not a cell fragment) its
#     time_unit, leakage_power_unit and capacitive_load_unit;
#   the LEF: MACRO <cell> with one "SIZE <w> BY <h> ;" line, closed by "END <cell>", and the
#     file closed by "END LIBRARY".

set here [file dirname [file normalize [info script]]]
source [file join $here liberty_check.tcl]
source [file join $here kit.tcl]
source [file join $here bench_read.tcl]
# the Liberty reader's errors are this check's
set lib::who bench_check

namespace eval bc {
    variable n 0
    variable bad 0
    variable lines {}   ;# the comparison lines, printed once every input has been read whole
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
    variable lines
    lappend lines [format "%-4s %-46s liberty %12.6g  bench %12.6g  %s (limit %.4g %s)" \
        [expr {$ok ? "ok" : "FAIL"}] $what [expr {$lib * $scale}] [expr {$sim * $scale}] $unit [expr {$lim * $scale}] $unit]
}

proc bc::verdict {ok what} {
    variable n; variable bad
    incr n
    if {!$ok} { incr bad }
    variable lines
    lappend lines "[expr {$ok ? {ok  } : {FAIL}}] $what"
}

# Index values of a table group (its own index_1/index_2), each a rising list of numbers.
proc bc::indices {stmts} {
    set ix {}
    foreach s $stmts {
        if {[lindex $s 0] eq "complex" && [lindex $s 1] in {index_1 index_2}} {
            set v [lib::numbers [lindex $s 2 0]]
            if {![llength $v] || [lsort -real -unique $v] ne $v} { return -code error "[lindex $s 1] '[lindex $s 2 0]' is not a rising list of numbers" }
            dict set ix [lindex $s 1] $v
        }
    }
    if {![dict exists $ix index_1] || ![dict exists $ix index_2]} { return -code error "table without index_1/index_2" }
    return [list [dict get $ix index_1] [dict get $ix index_2]]
}

# Position of x in a sorted axis: {i frac} with axis[i] <= x <= axis[i+1].
proc bc::locate {axis x} {
    set n [llength $axis]
    if {$n < 2} { return -code error "an axis of one point" }
    if {$x < [lindex $axis 0] - 1e-12 || $x > [lindex $axis end] + 1e-12} { return -code error "outside the table" }
    for {set i 0} {$i < $n - 2 && $x > [lindex $axis $i+1]} {incr i} {}
    set a [lindex $axis $i]
    set b [lindex $axis $i+1]
    return [list $i [expr {($x - $a) / ($b - $a)}]]
}

proc bc::interp {stmts x y} {
    lassign [indices $stmts] i1 i2
    set rows [lib::table $stmts]
    if {[llength $rows] != [llength $i1]} { return -code error "[llength $rows] rows of values on [llength $i1] index_1 points" }
    foreach r $rows {
        if {[llength $r] != [llength $i2]} { return -code error "a row of values that is not [llength $i2] numbers" }
    }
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

# A library's unit attribute of a kind (s, W or F): "1nW" -> 1e-9 (a cell fragment as
# characterize.tcl writes it has no units: ns, nW and pF are its units).
proc bc::unit {v attr kind} {
    set m [dict get {s {ps 1e-12 ns 1e-9 us 1e-6} W {fW 1e-15 pW 1e-12 nW 1e-9 uW 1e-6 mW 1e-3 W 1} F {ff 1e-15 pf 1e-12 nf 1e-9}} $kind]
    if {$v eq ""} { die "the library has no $attr" }
    if {![regexp {^([0-9.]+)([a-zA-Z]+)$} $v -> k u] || ![string is double -strict $k] || ![dict exists $m $u]} {
        die "the library's $attr '$v' is no unit of [dict get {s time W power F capacitance} $kind]"
    }
    return [expr {$k * [dict get $m $u]}]
}

# The LEF's MACRO <cell> must be whole: one "SIZE <w> BY <h> ;" line, closed by "END <cell>",
# and the file closed by "END LIBRARY" (the area itself is kit::lef_area's).
proc bc::lef_whole {lef cell} {
    if {![file readable $lef]} { die "no LEF $lef" }
    set fh [open $lef]; set lines [split [read $fh] \n]; close $fh
    if {![llength [lsearch -all -regexp $lines {\S}]]} { die "the LEF $lef is empty" }
    set in 0; set seen 0; set size 0; set closed 0; set n 0
    foreach line $lines {
        incr n
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> m]} {
            set in [expr {$m eq $cell}]
            if {$in && $seen} { die "$lef has MACRO $cell twice" }
            if {$in} { set seen 1 }
            continue
        }
        if {!$in} continue
        if {[regexp {^\s*SIZE\M} $line]} {
            if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> w h] || ![string is double -strict $w] || ![string is double -strict $h] || !($w > 0 && $h > 0)} {
                die "$lef line $n: a garbled SIZE line of MACRO $cell: '[string trim $line]'"
            }
            if {[incr size] > 1} { die "$lef: MACRO $cell has two SIZE lines" }
        }
        if {[regexp {^\s*END\s+(\S+)\s*$} $line -> e] && $e eq $cell} { set in 0; set closed 1 }
    }
    if {!$seen} { die "$lef has no MACRO $cell" }
    if {!$size} { die "$lef: MACRO $cell has no SIZE line" }
    if {!$closed} { die "$lef: MACRO $cell is not closed by 'END $cell' (cut short?)" }
    if {[string trim [lindex [lsearch -all -inline -regexp $lines {\S}] end]] ne "END LIBRARY"} {
        die "$lef does not end with 'END LIBRARY' (cut short?)"
    }
}

proc bc::main {argv} {
    if {[llength $argv] != 4} { die "usage: tclsh bench_check.tcl <lib> <cell> <bench.txt> <lef>" }
    lassign $argv libfile cell benchfile lef
    foreach f [list $libfile $benchfile $lef] {
        if {![file readable $f]} { die "no file $f" }
    }

    # -- the bench's figures: a whole bench of this cell under the primary set -----------
    if {[catch {bench_read::read $benchfile} B]} { die $B }
    if {[dict exists $B cell] && [dict get $B cell] ne $cell} { die "$benchfile is a bench of '[dict get $B cell]', not of $cell" }
    # the Liberty is the primary model set's
    if {[catch {kit::model_set primary} primary]} { die $primary }
    if {[dict exists $B models] && [dict get $B models] ne $primary} {
        die "$benchfile is a bench under the model set '[dict get $B models]', not the primary set $primary the Liberty is made under"
    }
    if {[catch {bench_read::require $B $benchfile 1 {} {}} e]} { die $e }

    # -- the Liberty -----------------------------------------------------------------
    set fh [open $libfile]; set text [read $fh]; close $fh
    set tree [lib::parse $libfile]
    if {![llength $tree]} { die "$libfile is empty" }
    set cb ""
    set library ""
    foreach top $tree {
        if {[lindex $top 0] eq "group" && [lindex $top 1] eq "cell" && [string trim [lindex $top 2 0] {"}] eq $cell} {
            set cb [lindex $top 3]
        }
        if {[lindex $top 0] eq "group" && [lindex $top 1] eq "library"} {
            set library [lindex $top 3]
            if {![catch {lib::find $library cell $cell} b]} { set cb $b }
        }
    }
    if {$cb eq ""} { die "no cell $cell in $libfile" }
    set tscale 1e-9; set pscale 1e-9; set cscale 1e-12
    if {$library ne ""} {
        set tscale [unit [lib::attr $library time_unit] time_unit s]
        set pscale [unit [lib::attr $library leakage_power_unit] leakage_power_unit W]
        set cu ""
        foreach st $library {
            if {[lindex $st 0] eq "complex" && [lindex $st 1] eq "capacitive_load_unit"} { set cu [join [lindex $st 2] ""] }
        }
        set cscale [unit [string tolower $cu] capacitive_load_unit F]
    }

    # -- area --------------------------------------------------------------------------
    lef_whole $lef $cell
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
    dict for {p figs} [dict get $B delay] {
        lassign $p s c
        foreach k {cell_rise cell_fall rise_transition fall_transition} sim $figs {
            if {[catch {lib::find $tg $k ""} tb]} { die "no $k table" }
            if {[catch {interp $tb [expr {$s * 1e-9 / $tscale}] [expr {$c * 1e-12 / $cscale}]} v]} {
                die "$k at $s ns / $c pF: $v"
            }
            cmp "$k $s ns / [expr {$c * 1000}] fF" [expr {$v * $tscale}] $sim 0.05 3e-12 ps 1e12
        }
    }
    set ts [lib::attr $tg timing_sense]
    if {$ts eq ""} { die "CLK -> GCLK of $cell has no timing_sense" }
    verdict [expr {$ts eq [dict get $B sense]}] "timing_sense: liberty '$ts', simulated '[dict get $B sense]'"

    # -- pins: capacitance and constraints -----------------------------------------------
    set pins {}
    foreach p [groups $cb pin] { dict set pins [string trim [lindex $p 2 0] {"}] [lindex $p 3] }
    dict for {pin conds} [dict get $B cap] {
        dict for {cond figs} $conds {
            if {$pin eq "CLK" && $cond ne "GATE1"} continue
            lassign $figs cr cf
            if {![dict exists $pins $pin]} { die "no pin $pin" }
            set pb [dict get $pins $pin]
            foreach a {rise_capacitance fall_capacitance capacitance} sim [list $cr $cf [expr {($cr + $cf) / 2}]] {
                set v [lib::attr $pb $a]
                if {![string is double -strict $v]} { die "$pin has no $a" }
                cmp "$pin $a" [expr {$v * $cscale}] $sim 0.05 0 fF 1e15
            }
        }
    }
    dict for {pin kinds} [dict get $B cons] {
        dict for {kind edges} $kinds {
            dict for {edge points} $edges {
                dict for {pt sim} $points {
                    lassign $pt sc sp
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
            }
        }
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
    dict for {when figs} [dict get $B leak] {
        set total [lindex $figs 3]
        lappend totals $total
        if {![dict exists $lw [canon $when]]} {
            verdict 0 "leakage_power when \"$when\": not in the Liberty"
            continue
        }
        cmp "leakage_power $when" [dict get $lw [canon $when]] $total 0.05 0 pW 1e12
        dict unset lw [canon $when]
    }
    foreach w [dict keys $lw] { verdict 0 "leakage_power when \"$w\": no such state on the bench" }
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
    foreach q {0 1} {
        lassign [dict get $B glitch $q] verdict dev
        verdict [expr {$verdict eq "pass"}] "GCLK glitch-free with GATE toggling, latched $q: $verdict (deviation [format %.3f $dev] V)"
    }
    foreach g {0 1} {
        lassign [dict get $B noise $g] park q verdict dev
        verdict [expr {$verdict eq "pass"}] "[format %.3g [expr {$q * 1e15}]] fC through a $park ns park, GATE $g: $verdict"
    }

    # every input read whole: the comparisons, then the verdict
    variable n; variable bad; variable lines
    puts "bench_check: $cell in [file tail $libfile] against [file tail $benchfile]"
    foreach l $lines { puts $l }
    if {$bad} {
        puts "bench_check: FAIL $cell: $bad of $n entries outside their limits"
        exit 1
    }
    puts "bench_check: PASS $cell: $n entries within their limits"
}

bc::main $argv
