# datasheet.tcl - the one-page datasheet of a cell, every figure read from its Liberty files.
#
# Usage:
#   tclsh scripts/datasheet.tcl <cell> <out.md> <corner.lib>...
#
# Function and pins from the cell definition (cells/<base>/definition.tcl); area, pin
# capacitance, CLK->GCLK delay and transition at three table points, GATE setup and hold
# at the middle slews and the leakage of every state, one column per Liberty file; the
# footprint in rows and sites of tech/template.tcl.
# Written by `make update`; the libcheck step regenerates it and requires it unchanged.
# Exits non-zero with one line on a Liberty file it cannot read whole
# (scripts/liberty_table.tcl); required of each, none optional: the corner in its name,
# the cell with its area, CLK's and GATE's capacitance, GCLK's arc from CLK with its
# cell_rise, cell_fall, rise_transition and fall_transition tables, GATE's setup_rising
# and hold_rising arcs with their rise and fall constraint tables (each table with its
# indices, the first file's, and all its values), and the leakage of each state (a value
# for every state of the first file, the same states in every file).

set here [file dirname [file normalize [info script]]]
source [file join $here liberty_check.tcl]
source [file join $here characterize.tcl]
source [file join $here liberty_table.tcl]
source [file join [file dirname $here] tech template.tcl]

proc ds_die {msg} { puts stderr "datasheet: $msg"; exit 1 }
if {[llength $argv] < 3} { ds_die "usage: tclsh datasheet.tcl <cell> <out.md> <corner.lib>..." }
set argv [lassign $argv cell out]
char::load_def $cell ""
set roles [char::roles $def(ports)]
set CLK [dict get $roles clock]; set GATE [dict get $roles enable]; set GCLK [dict get $roles gclk]

# a group of a body by the value of one attribute; an error naming it when there is none
proc group_with {body name attr value what} {
    foreach s $body {
        if {[lindex $s 0] eq "group" && [lindex $s 1] eq $name && [lib::attr [lindex $s 3] $attr] eq $value} {
            return [lindex $s 3]
        }
    }
    error "$what has no $name group with $attr $value"
}
proc pin_of {cb pin} {
    if {[catch {lib::find $cb pin $pin} b]} { error "$::cell has no pin $pin" }
    return $b
}
proc table_of {body k what} {
    if {[catch {lib::find $body $k ""} b]} { error "$what has no $k" }
    return [lut::table $b "$k of $what"]
}

# Per corner (in the order given): the figures of its Liberty file, read whole.
#   area; cap,<pin>; <k> (the GCLK arc's tables); <type>,<k> (GATE's constraint tables);
#   leak (a list of when value)
set corners {}
foreach f $argv {
    if {![regexp {__([a-z]+_[0-9n]+C_[0-9]v[0-9]+)\.lib$} $f -> corner]} { ds_die "$f: no corner in the name" }
    set tree [lib::parse $f]
    if {[catch {
        if {[catch {lib::find $tree library "" cell $cell} cb]} { error "no cell $cell" }
        set c [dict create area [lut::number $cb area $cell]]
        foreach pin [list $CLK $GATE] {
            dict set c cap,$pin [lut::number [pin_of $cb $pin] capacitance "pin $pin"]
        }
        set tg [group_with [pin_of $cb $GCLK] timing related_pin $CLK "pin $GCLK"]
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            dict set c $k [table_of $tg $k "$CLK->$GCLK"]
        }
        foreach type {setup_rising hold_rising} {
            set tb [group_with [pin_of $cb $GATE] timing timing_type $type "pin $GATE"]
            foreach k {rise_constraint fall_constraint} {
                dict set c $type,$k [table_of $tb $k "$GATE $type"]
            }
        }
        set leak {}
        foreach s $cb {
            if {[lindex $s 0] eq "group" && [lindex $s 1] eq "leakage_power"} {
                set w [lib::attr [lindex $s 3] when]
                if {$w eq ""} { error "a leakage_power group of $cell has no when" }
                lappend leak $w [lut::number [lindex $s 3] value "leakage_power when $w"]
            }
        }
        if {![llength $leak]} { error "$cell has no leakage_power" }
        dict set c leak $leak
    } err]} { ds_die "$f: $err" }
    if {[dict size $corners]} {
        # every file's tables at the first file's points, and its leakage states
        set c0 [lindex [dict values $corners] 0]
        dict for {k v} $c {
            if {$k in {area leak} || [string match cap,* $k]} continue
            if {[lrange $v 1 2] ne [lrange [dict get $c0 $k] 1 2]} {
                ds_die "$f: the indices of $k are not those of [lindex $argv 0]"
            }
        }
        if {[dict keys [dict get $c leak]] ne [dict keys [dict get $c0 leak]]} {
            ds_die "$f: its leakage states are not those of [lindex $argv 0]"
        }
    }
    dict set corners $corner $c
}
set first [lindex [dict values $corners] 0]

# table value at (i, j) with its index values; i/j may be mid or end
proc at {t i j} {
    lassign $t rows x1 x2
    if {$i eq "mid"} { set i [expr {[llength $rows] / 2}] }
    if {$j eq "mid"} { set j [expr {[llength [lindex $rows 0]] / 2}] }
    if {$i eq "end"} { set i [expr {[llength $rows] - 1}] }
    if {$j eq "end"} { set j [expr {[llength [lindex $rows 0]] - 1}] }
    list [lindex $rows $i $j] [lindex $x1 $i] [lindex $x2 $j]
}
proc ps {ns} { format %.1f [expr {$ns * 1000}] }
# one row of the figures table: label, then script applied to each corner's figures c
proc row {label script} {
    set r "| $label |"
    dict for {k c} $::corners { append r " [apply [list c $script] $c] |" }
    return $r
}

set D {}
lappend D "# $cell"
lappend D ""
lappend D "Generated by scripts/datasheet.tcl from [join [lmap f $argv {file tail $f}] {, }]; do not edit."
lappend D ""
lappend D "Latch-based integrated clock gate: a negative-level latch, transparent while $CLK is low,"
lappend D "holds $GATE; $GCLK = $CLK & latched $GATE. With $CLK parked low $GCLK is low and the latch"
lappend D "follows $GATE. Figures: ngspice on the R+C extraction of the Magic layout."
lappend D ""
lappend D "| pin | direction | role |"
lappend D "|---|---|---|"
foreach {n d u} $def(ports) { lappend D "| $n | $d | $u |" }
lappend D ""
set area [dict get $first area]
set H $template(row_height); set W $template(site_width)
lappend D "Area [format %.4f $area] um2: [format %.2f [expr {$area / $H}]] x $H um, [expr {round($area / $H / $W)}] sites of $W um."
lappend D ""
set head "| figure |"; set rule "|---|"
foreach c [dict keys $corners] { append head " $c |"; append rule "---|" }
lappend D $head $rule
foreach pin [list $CLK $GATE] {
    lappend D [row "$pin capacitance, fF" "format %.2f \[expr {\[dict get \$c cap,$pin\] * 1000}\]"]
}
foreach pt {{0 0} {mid mid} {end end}} {
    lassign [at [dict get $first cell_rise] {*}$pt] - s l
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        lappend D [row "$CLK->$GCLK $k, ps (slew $s ns, load $l pF)" "ps \[lindex \[at \[dict get \$c $k\] $pt\] 0\]"]
    }
}
foreach type {setup_rising hold_rising} {
    foreach k {rise_constraint fall_constraint} {
        lassign [at [dict get $first $type,$k] mid mid] - s1 s2
        lappend D [row "$GATE $type $k, ps ($CLK slew $s1, $GATE slew $s2 ns)" "ps \[lindex \[at \[dict get \$c $type,$k\] mid mid\] 0\]"]
    }
}
foreach w [dict keys [dict get $first leak]] {
    set park [expr {[string match !CLK* $w] ? " (parked)" : ""}]
    lappend D [row "leakage $w$park, pW" "format %.3f \[expr {\[dict get \$c leak {$w}\] * 1000}\]"]
}
lappend D ""
lappend D "Leakage is the power drawn from VPWR, VPB and the inputs in each DC state (IQ: the latched"
lappend D "$GATE). Setup and hold: $GCLK must reach 90% VDD within 1.1x its nominal delay when $GATE"
lappend D "is caught, and stay below 10% VDD (no glitch) when it is not."
set fh [open $out w]; puts $fh [join $D \n]; close $fh
puts "datasheet: wrote $out"
