# arc_check.tcl - re-simulate one Liberty arc and compare it with its table entry.
#
# Usage:
#   tclsh scripts/arc_check.tcl <cell> <corner> <rc.spice> <lib> <outdir> ?-point I J? ?-def F?
#
# Arc: CLK -> GCLK cell_rise of <cell> in <lib>, at table point (I, J) = (input-slew index,
# load index), 0-based; default the middle of both axes. A fresh ngspice run (its own deck
# in <outdir>, a PWL ramp for CLK with a 1 ps step, not the characterisation deck) measures
# CLK 50% -> GCLK 50% with GATE held high; the result must lie within max(5%, 2 ps) of
# the table value. Exits 1 with a one-line message otherwise; the last line printed is the
# verdict ("arc_check: PASS|FAIL ...").
# Before ngspice runs, each input is read whole and a bad one stops the check with one line
# naming it: the R+C netlist by scripts/spice_read.tcl, its ports in the definition's order
# (characterize.tcl's definition reader); the Liberty by liberty_check.tcl's reader, with
# what a library of this project holds (lib::missing), the cell's CLK -> GCLK cell_rise
# table with its two indices, every entry a number, one row per index_1 entry and one
# column per index_2 entry (a garbled entry off the point checked fails too).

set here [file dirname [file normalize [info script]]]
source [file join $here characterize.tcl]
source [file join $here liberty_check.tcl]
source [file join $here spice_read.tcl]
set lib::who arc_check

proc ac_die {msg} {
    puts "arc_check: FAIL $msg"
    exit 1
}

lassign [char::options $argv {-def "" -point ""}] opts pos
set deffile [dict get $opts -def]; set point [dict get $opts -point]
if {[llength $pos] != 5} {
    ac_die "usage: tclsh arc_check.tcl <cell> <corner> <rc.spice> <lib> <outdir> ?-point I J? ?-def F?"
}
lassign $pos cell corner spice libfile outdir
if {[catch {spice::check $spice $cell} err]} { ac_die $err }
set deffile [char::load_def $cell $deffile]
set order {}
foreach {n d u} $def(ports) { lappend order $n }
set ports [char::subckt_ports $spice $cell]
if {$ports ne $order} { ac_die "the R+C netlist $spice's .subckt lists ports '$ports', not the definition $deffile's '$order' in its order" }
lassign [char::corner $corner] section temp vdd

# table
if {![file exists $libfile]} { ac_die "the Liberty $libfile is missing" }
set fh [open $libfile]; set text [read $fh]; close $fh
set lib::T [lib::tokens $text]; set lib::P 0
if {[catch {lib::stmts ""} tree]} { ac_die "the Liberty $libfile cannot be read: $tree" }
if {![llength $tree]} { ac_die "the Liberty $libfile is empty" }
set m [lib::missing $tree]
if {$m ne ""} { ac_die "the Liberty $libfile lacks $m" }
if {[catch {lib::find $tree library "" cell $cell pin GCLK} pinb]} { ac_die "the Liberty $libfile has no cell $cell with a pin GCLK" }
set tb ""
foreach s $pinb {
    if {[lindex $s 0] eq "group" && [lindex $s 1] eq "timing" &&
        [lib::attr [lindex $s 3] related_pin] eq "CLK"} { set tb [lindex $s 3] }
}
if {$tb eq ""} { ac_die "the Liberty $libfile has no CLK -> GCLK timing of $cell" }
if {[catch {lib::find $tb cell_rise ""} cr]} { ac_die "the Liberty $libfile: $cell's CLK -> GCLK timing has no cell_rise table" }
set idx {}
foreach s $cr {
    if {[lindex $s 0] eq "complex" && [lindex $s 1] in {index_1 index_2}} {
        dict set idx [lindex $s 1] [lib::numbers [lindex $s 2 0]]
    }
}
if {![dict exists $idx index_1] || ![dict exists $idx index_2]} {
    ac_die "the Liberty $libfile: $cell's CLK -> GCLK cell_rise has no index_1 and index_2"
}
set s1 [dict get $idx index_1]
set s2 [dict get $idx index_2]
foreach k {index_1 index_2} {
    if {![llength [dict get $idx $k]]} { ac_die "the Liberty $libfile: $cell's CLK -> GCLK cell_rise $k is not numbers" }
}
set raw [lsearch -inline -index 1 [lsearch -all -inline -index 0 $cr complex] values]
if {$raw eq ""} { ac_die "the Liberty $libfile: $cell's CLK -> GCLK cell_rise has no values" }
set rows {}
foreach a [lindex $raw 2] {
    set row {}
    foreach x [split [string trim $a {"}] ,] {
        set x [string trim $x]
        if {![string is double -strict $x]} {
            ac_die "the Liberty $libfile: $cell's CLK -> GCLK cell_rise values entry '$x' (row [llength $rows]) is not a number"
        }
        lappend row $x
    }
    if {[llength $row] != [llength $s2]} {
        ac_die "the Liberty $libfile: $cell's CLK -> GCLK cell_rise values row [llength $rows] has [llength $row] entries, index_2 [llength $s2]"
    }
    lappend rows $row
}
if {[llength $rows] != [llength $s1]} {
    ac_die "the Liberty $libfile: $cell's CLK -> GCLK cell_rise has [llength $rows] rows of values, index_1 [llength $s1] entries"
}
if {![llength $point]} { set point [list [expr {[llength $s1] / 2}] [expr {[llength $s2] / 2}]] }
lassign $point I J
if {$I < 0 || $I >= [llength $s1] || $J < 0 || $J >= [llength $s2]} { ac_die "point $I $J outside the table" }
set slew [lindex $s1 $I]
set load [lindex $s2 $J]
set want [lindex $rows $I $J]
if {![string is double -strict $want]} { ac_die "no table value at $I $J" }

# deck
file mkdir $outdir
set tr [expr {$slew * 1e-9 / 0.6}]
set t0 0.5e-9
set tstop [expr {$t0 + $tr + 5e-9}]
set D {}
lappend D "* arc check: $cell $corner CLK->GCLK rise at slew $slew ns, load $load pF"
lappend D [char::models $section]
lappend D ".include [file normalize $spice]"
lappend D ".temp $temp"
lappend D "vsup vdd 0 $vdd"
lappend D "vclk clk 0 pwl(0 0 $t0 0 [expr {$t0 + $tr}] $vdd)"
lappend D "vgate gate 0 $vdd"
lappend D "cl gclk 0 [expr {$load * 1e-12}]"
lappend D "x1 [char::portmap $ports {CLK clk GATE gate VGND 0 VNB 0 VPB vdd VPWR vdd GCLK gclk}] $cell"
lappend D ".control" "set num_threads=1"
lappend D "tran 1p $tstop"
lappend D "meas tran dr trig v(clk) val=[expr {$vdd / 2}] rise=1 targ v(gclk) val=[expr {$vdd / 2}] rise=1"
lappend D "echo ARC \$&dr" "quit" ".endc" ".end"
set log [file join $outdir arc_check.log]
set out [char::run_ngspice $outdir arc_check $D]
if {![regexp {\nARC (\S+)} $out -> got] || ![string is double -strict $got]} { ac_die "no delay measured (see $log)" }
set got [expr {$got * 1e9}]
set lim [expr {max(0.05 * abs($want), 0.002)}]
set d [expr {abs($got - $want)}]
set msg "$cell $corner CLK->GCLK rise at slew $slew ns, load $load pF: table [format %.4f $want] ns, simulated [format %.4f $got] ns (limit [format %.4f $lim])"
if {$d > $lim} { ac_die "MISMATCH $msg" }
puts "arc_check: PASS $msg"
