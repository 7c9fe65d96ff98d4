# summary.tcl - the sign-off summary of every cell, as a Markdown table on stdout.
#
# Usage:
#   tclsh scripts/summary.tcl <build> "<cells>" "<corners>"
#
# Reads what the sign-off steps left in <build>/<cell>/ (drc_magic.rpt, drc_klayout.rpt,
# lvs.rpt, xor.rpt) and the regenerated Liberty <build>/lib/<lib>__<corner>.lib: DRC counts
# per context, LVS verdict with device count, area, CLK->GCLK delay at the middle table
# point and the parked (CLK low) leakage at each corner; then the routed block's verdicts
# (<build>/block/signoff.txt). Exits 1 when a report is missing.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty_check.tcl]

proc sm_die {msg} { puts stderr "summary: $msg"; exit 1 }
proc slurp {f} {
    if {![file readable $f]} { sm_die "no report $f (run its sign-off step)" }
    set h [open $f]; set t [read $h]; close $h; return $t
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
    slurp $f
    dict set libs $corner [lib::parse $f]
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
    set t [slurp $d/drc_magic.rpt]
    set magic {}
    foreach ctx {tapped array} {
        if {![regexp -line "^$ctx: (\\d+)" $t -> n]} { sm_die "$d/drc_magic.rpt has no $ctx count" }
        lappend magic $n
    }
    set t [slurp $d/drc_klayout.rpt]
    set kl {}
    set li6 0
    foreach ctx {alone tapped array} {
        if {![regexp -line "^$ctx: (\\d+)" $t -> n]} { sm_die "$d/drc_klayout.rpt has no $ctx count" }
        lappend kl $n
    }
    foreach {- n} [regexp -all -inline -line {^  li\.6 on LEF pins: (\d+)} $t] { incr li6 $n }
    set t [slurp $d/lvs.rpt]
    if {[regexp {Final result: Circuits match uniquely\.} $t] && ![regexp {Property errors} $t]} {
        regexp {Number of devices: *(\d+)} $t -> ndev
        set lvs "unique match, $ndev devices"
    } else {
        set lvs "MISMATCH"
    }
    set t [slurp $d/xor.rpt]
    # its verdict line: PASS "... closest <kit cell> (<orientation>) XOR <x> ..." or FAIL
    if {[regexp -line {^klayout_xor: PASS .*closest sky130_fd_sc_hd__(\S+) \(\S+\) XOR ([0-9.]+)} $t -> kc x]} {
        set xor "differs (closest $kc, $x)"
    } elseif {[regexp -line {^klayout_xor: FAIL .*matches kit cell sky130_fd_sc_hd__(\S+)} $t -> kc]} {
        set xor "EQUALS $kc"
    } else { set xor "no verdict" }
    set cols ""
    foreach corner $corners {
        if {[catch {lib::find [dict get $libs $corner] library "" cell $cell} cb]} {
            sm_die "$cell is not in the $corner Liberty"
        }
        set area [lib::attr $cb area]
        set tg [lib::find $cb pin GCLK timing ""]
        lassign [mid [lib::find $tg cell_rise ""]] r
        lassign [mid [lib::find $tg cell_fall ""]] f
        set park {}
        foreach w {!CLK&!GATE !CLK&GATE} {
            set v ""
            foreach s $cb {
                if {[lindex $s 0] eq "group" && [lindex $s 1] eq "leakage_power" &&
                    [lib::attr [lindex $s 3] when] eq $w} { set v [lib::attr [lindex $s 3] value] }
            }
            if {$v eq ""} { sm_die "$cell at $corner has no leakage for $w" }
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
