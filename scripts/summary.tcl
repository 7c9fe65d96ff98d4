# summary.tcl - the sign-off summary of every cell, as a Markdown table on stdout.
#
# Usage:
#   tclsh scripts/summary.tcl <build> "<cells>" "<corners>"
#
# Reads what the sign-off steps left in <build>/<cell>/ (drc_magic.rpt, drc_klayout.rpt,
# lvs.rpt, xor.rpt) and the regenerated Liberty <build>/lib/<lib>__<corner>.lib: DRC counts
# per context, LVS verdict with device count, area, CLK->GCLK delay at the middle table
# point and the parked (CLK low) leakage at each corner; then the routed block's verdicts
# (<build>/block/signoff.txt). It sums up passed steps: each report must end with its
# step's PASS verdict, and every figure taken from it must be there; otherwise it stops with
# one line naming the report (exit 1).

set here [file dirname [file normalize [info script]]]
source [file join $here liberty_check.tcl]

proc sm_die {msg} { puts stderr "summary: $msg"; exit 1 }
# the Liberty reader's errors come back here, to name the file (it would exit on its own)
proc lib::die {msg} { error $msg }
# a figure that is a number, or one line naming where it came from
proc num {v what} {
    if {![string is double -strict $v]} { sm_die "$what: '$v' is not a number" }
    return $v
}
proc slurp {f} {
    if {![file readable $f]} { sm_die "no report $f (run its sign-off step)" }
    set h [open $f]; set t [read $h]; close $h; return $t
}
# the text of a report whose last line is "<step>: PASS ..."; that line in ::verdict
proc passed {f step} {
    set t [slurp $f]
    set lines [split [string trimright $t \n] \n]
    set last [lindex $lines end]
    if {![string match "$step: PASS *" $last]} { sm_die "$f does not end with a '$step: PASS' verdict (last line: '[string range $last 0 80]')" }
    set ::verdict $last
    return $t
}
if {[llength $argv] != 3} { sm_die {usage: tclsh summary.tcl <build> "<cells>" "<corners>"} }
lassign $argv B cells corners

# the middle entry of a timing table and its index values
proc mid {stmts} {
    set rows [lib::table $stmts]
    set i [expr {[llength $rows] / 2}]
    set j [expr {[llength [lindex $rows $i]] / 2}]
    set ix {}
    foreach s $stmts {
        if {[lindex $s 0] eq "complex" && [lindex $s 1] in {index_1 index_2}} {
            dict set ix [lindex $s 1] [lib::numbers [lindex $s 2 0]]
        }
    }
    list [lindex $rows $i $j] [lindex [dict get $ix index_1] $i] [lindex [dict get $ix index_2] $j]
}

set libs {}
foreach corner $corners {
    set f $B/lib/sky130_fcg_sc_hd__$corner.lib
    if {[string trim [slurp $f]] eq ""} { sm_die "the Liberty $f is empty" }
    if {[catch {lib::parse $f} l]} { sm_die "the Liberty $f cannot be read: [lindex [split $l \n] 0]" }
    dict set libs $corner $l
}

puts "# Sign-off summary: sky130_fcg_sc_hd"
puts ""
puts "DRC counts are per context (alone / between two tapvpwrvgnd_1 / three-row abutment array"
puts "beside dfxtp_1); Magic has no 'alone' context (a lone cell shows tap rules by design)."
puts "Delay: CLK->GCLK at the middle table point; parked leakage: CLK low, GATE 0 / GATE 1, pW."
puts ""
set head "| cell | Magic DRC (tapped/array) | KLayout DRC (alone/tapped/array) | li.6 on LEF pins | LVS | kit XOR | area um2 |"
set rule "|---|---|---|---|---|---|---|"
foreach corner $corners {
    append head " $corner rise/fall ns | $corner parked pW |"
    append rule "---|---|"
}
puts $head
puts $rule
foreach cell $cells {
    set d $B/$cell
    set t [passed $d/drc_magic.rpt magic_drc]
    set magic {}
    foreach ctx {tapped array} {
        if {![regexp -line "^$ctx: (\\d+)" $t -> n]} { sm_die "$d/drc_magic.rpt has no $ctx count" }
        lappend magic $n
    }
    set t [passed $d/drc_klayout.rpt klayout_drc]
    set kl {}
    set li6 0
    foreach ctx {alone tapped array} {
        if {![regexp -line "^$ctx: (\\d+)" $t -> n]} { sm_die "$d/drc_klayout.rpt has no $ctx count" }
        lappend kl $n
    }
    foreach {- n} [regexp -all -inline -line {^  li\.6 on LEF pins: (\d+)} $t] { incr li6 $n }
    set t [passed $d/lvs.rpt netgen_lvs]
    if {![regexp {^netgen_lvs: PASS \S+ matches uniquely \((\d+) devices\)} $::verdict -> ndev]} {
        sm_die "$d/lvs.rpt: its verdict gives no device count: '$::verdict'"
    }
    set lvs "unique match, $ndev devices"
    passed $d/xor.rpt klayout_xor
    # its verdict line: PASS "... closest <kit cell> (<orientation>) XOR <x> ..."
    if {![regexp {^klayout_xor: PASS .*closest sky130_fd_sc_hd__(\S+) \(\S+\) XOR ([0-9.]+)} $::verdict -> kc x]} {
        sm_die "$d/xor.rpt: its verdict names no closest kit cell and XOR: '[string range $::verdict 0 80]'"
    }
    set xor "differs (closest $kc, $x)"
    set cols ""
    foreach corner $corners {
        if {[catch {lib::find [dict get $libs $corner] library "" cell $cell} cb]} {
            sm_die "$cell is not in the $corner Liberty"
        }
        set lf $B/lib/sky130_fcg_sc_hd__$corner.lib
        if {[catch {
            set area [num [lib::attr $cb area] "$lf: the area of $cell"]
        set tg [lib::find $cb pin GCLK timing ""]
        lassign [mid [lib::find $tg cell_rise ""]] r
        lassign [mid [lib::find $tg cell_fall ""]] f
        } err]} { sm_die "$lf: $cell: [lindex [split $err \n] 0]" }
        num $r "$lf: $cell's cell_rise"; num $f "$lf: $cell's cell_fall"
        set park {}
        foreach w {!CLK&!GATE !CLK&GATE} {
            set v ""
            foreach s $cb {
                if {[lindex $s 0] eq "group" && [lindex $s 1] eq "leakage_power" &&
                    [lib::attr [lindex $s 3] when] eq $w} { set v [lib::attr [lindex $s 3] value] }
            }
            if {$v eq ""} { sm_die "$cell at $corner has no leakage for $w" }
            num $v "$lf: $cell's leakage for $w"
            lappend park [format %.3f [expr {$v * 1000}]]
        }
        append cols " [format %.4f $r]/[format %.4f $f] | [join $park { / }] |"
    }
    puts "| $cell | [join $magic /] | [join $kl /] | $li6 | $lvs | $xor | [format %.3f $area] |$cols"
}
if {[llength $corners]} {
    set cb [lib::find [dict get $libs [lindex $corners 0]] library "" cell [lindex $cells 0]]
    set tg [lib::find $cb pin GCLK timing ""]
    lassign [mid [lib::find $tg cell_rise ""]] - s c
    puts ""
    puts "Middle table point: CLK slew $s ns, GCLK load $c pF."
}

puts ""
puts "Routed block (OpenROAD sky130hd, clock-gated bank of dfxtp_1 using every cell):"
puts ""
foreach line [split [slurp $B/block/signoff.txt] \n] {
    if {[regexp {^block [a-z ]+: (PASS|FAIL|done)} $line]} { puts "- $line" }
}
