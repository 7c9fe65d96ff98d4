# price_check.tcl - a point of a price list against a drawn layout of the same sizing: the
# rewritten extraction (scripts/resize.tcl) must predict the drawn layout on the bench.
#
# Usage:
#   tclsh scripts/price_check.tcl <cell> <point> <price_list.tcl> <cell sch.spice> <drawn sch.spice> \
#       <corner> <point bench.txt> <drawn bench.txt> ?<corner> <point bench> <drawn bench> ...?
#
# The sizes: every transistor of <cell>'s schematic with the point's W and L applied must be
# in the drawn cell's schematic under its name, on the same nets, with the same model, W and
# L, and the drawn one has no other. The figures, at each corner: the leakage of every state
# (the total) within $price(leak_rel) of the drawn layout's, and every CLK->GCLK delay and
# transition and every setup and hold within $price(time_abs) (tech/price.tcl). Both bench
# files must be of that corner under the primary model set and hold the same states, points
# and constraints.
# Report: a line per figure class and corner with its worst difference, a FAIL line per
# figure past its limit, and the verdict last: "price_check: PASS ..." or "price_check:
# FAIL ...". Exits 1 on a FAIL.

source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]

proc die {msg} { puts "price_check: FAIL $msg"; exit 1 }

proc read_text {f what} {
    if {![file readable $f]} { die "no $what $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

proc num {x where} {
    if {![string is double -strict $x]} { die "$where: '$x' is not a number" }
    return $x
}

# The transistors of subckt <cell> of a schematic netlist: name -> {d g s b model w l}.
proc sch_devices {f cell} {
    if {[catch {sizes::devices [read_text $f "schematic netlist"] $cell 0} d]} { die "$f: $d" }
    return [dict map {k v} $d { lrange $v 0 6 }]
}

# The point's sizes from the price list: {<device> <W> <L> ...} and its drawn cell.
proc point_of {file name} {
    if {[catch {sizes::point $file $name} p]} { die $p }
    if {[dict get $p drawn] eq ""} { die "point '$name' of $file names no drawn cell" }
    return [list [dict get $p sizes] [dict get $p drawn]]
}

# A bench file's leak totals, delays and constraints: {leak {when W} delay {"slew load" {4 s}} cons {key s}}.
proc bench {f corner} {
    set r [dict create leak {} delay {} cons {}]
    set n 0
    set head {}
    foreach line [split [read_text $f "bench file"] \n] {
        incr n
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            corner - models { dict set head [lindex $w 0] [lindex $w 1] }
            leak {
                if {[llength $w] != 6} { die "$f line $n: a leak line has 6 fields" }
                dict set r leak [lindex $w 1] [num [lindex $w 5] "$f line $n"]
            }
            delay {
                if {[llength $w] != 7} { die "$f line $n: a delay line has 7 fields" }
                set v {}
                foreach x [lrange $w 3 6] { lappend v [num $x "$f line $n"] }
                dict set r delay "[lindex $w 1] [lindex $w 2]" $v
            }
            cons {
                if {[llength $w] != 7} { die "$f line $n: a cons line has 7 fields" }
                dict set r cons [join [lrange $w 1 5]] [num [lindex $w 6] "$f line $n"]
            }
        }
    }
    if {![dict exists $head corner] || [dict get $head corner] ne $corner} { die "$f is not a bench at $corner" }
    set primary [kit::model_set primary]
    if {![dict exists $head models] || [dict get $head models] ne $primary} { die "$f is not a bench under the primary model set $primary" }
    foreach k {leak delay cons} {
        if {![dict size [dict get $r $k]]} { die "$f has no $k line" }
    }
    return $r
}

if {[llength $argv] < 8 || ([llength $argv] - 5) % 3 != 0} {
    die "usage: tclsh price_check.tcl <cell> <point> <price_list.tcl> <cell sch.spice> <drawn sch.spice> <corner> <point bench> <drawn bench> ..."
}
lassign $argv cell point plist cellsch drawnsch
apply {{} {
    source [file join $::kit::root tech price.tcl]
    foreach k {leak_rel time_abs} { set ::lim($k) $price($k) }
}}
lassign [point_of $plist $point] sizes drawn

# ---- the sizes --------------------------------------------------------------------------
set mine [sch_devices $cellsch $cell]
foreach {dev w l} $sizes {
    if {![dict exists $mine $dev]} { die "point '$point' sizes $dev, which $cell's schematic does not have" }
    dict set mine $dev [lreplace [dict get $mine $dev] 5 6 [num $w "point $point $dev W"] [num $l "point $point $dev L"]]
}
set theirs [sch_devices $drawnsch $drawn]
set bad {}
dict for {dev v} $mine {
    if {![dict exists $theirs $dev]} { lappend bad "$dev missing"; continue }
    set t [dict get $theirs $dev]
    if {[lrange $v 0 4] ne [lrange $t 0 4]} { lappend bad "$dev [lrange $t 0 4] against [lrange $v 0 4]"; continue }
    if {abs([lindex $v 5] - [lindex $t 5]) > 1e-6 || abs([lindex $v 6] - [lindex $t 6]) > 1e-6} {
        lappend bad "$dev W/L [lindex $t 5]/[lindex $t 6] against [lindex $v 5]/[lindex $v 6]"
    }
}
dict for {dev v} $theirs { if {![dict exists $mine $dev]} { lappend bad "$dev extra" } }
if {[llength $bad]} { die "$drawn is not point '$point' of $cell: [join $bad {; }]" }
puts "sizes: $drawn is point '$point' of $cell ([dict size $mine] transistors, [expr {[llength $sizes] / 3}] resized)"

# ---- the figures --------------------------------------------------------------------------
set fails {}
foreach {corner pf df} [lrange $argv 5 end] {
    if {[catch {kit::corner $corner} err]} { die $err }
    set p [bench $pf $corner]
    set d [bench $df $corner]
    foreach k {leak delay cons} {
        if {[lsort [dict keys [dict get $p $k]]] ne [lsort [dict keys [dict get $d $k]]]} {
            die "$pf and $df do not hold the same $k entries at $corner"
        }
    }
    # leakage: relative, the worst state
    set worst -1; set at ""
    dict for {when x} [dict get $p leak] {
        set y [dict get $d leak $when]
        if {$y <= 0} { die "$df: leakage of $when at $corner is not above 0" }
        set rel [expr {abs($x - $y) / $y}]
        if {$rel > $worst} { set worst $rel; set at $when }
        if {$rel > $lim(leak_rel)} {
            lappend fails [format "FAIL leak %s at %s: %.4g W predicted against %.4g W drawn (%.2f%%, limit %.2f%%)" $when $corner $x $y [expr {100 * $rel}] [expr {100 * $lim(leak_rel)}]]
        }
    }
    puts [format "leak %s: worst %.2f%% (%s)" $corner [expr {100 * $worst}] $at]
    # times: absolute
    set worst -1; set at ""
    set names {cell_rise cell_fall rise_transition fall_transition}
    dict for {pt v} [dict get $p delay] {
        foreach x $v y [dict get $d delay $pt] name $names {
            set df_ [expr {abs($x - $y)}]
            if {$df_ > $worst} { set worst $df_; set at "delay $name $pt" }
            if {$df_ > $lim(time_abs)} {
                lappend fails [format "FAIL delay %s %s at %s: %.2f ps predicted against %.2f ps drawn (limit %.2f ps)" $name $pt $corner [expr {$x * 1e12}] [expr {$y * 1e12}] [expr {$lim(time_abs) * 1e12}]]
            }
        }
    }
    dict for {key x} [dict get $p cons] {
        set y [dict get $d cons $key]
        set df_ [expr {abs($x - $y)}]
        if {$df_ > $worst} { set worst $df_; set at "cons $key" }
        if {$df_ > $lim(time_abs)} {
            lappend fails [format "FAIL cons %s at %s: %.2f ps predicted against %.2f ps drawn (limit %.2f ps)" $key $corner [expr {$x * 1e12}] [expr {$y * 1e12}] [expr {$lim(time_abs) * 1e12}]]
        }
    }
    puts [format "times %s: worst %.2f ps (%s)" $corner [expr {$worst * 1e12}] $at]
}
foreach f $fails { puts $f }
if {[llength $fails]} {
    puts "price_check: FAIL point '$point' of $cell does not predict $drawn: [llength $fails] figures past the limits"
    exit 1
}
puts "price_check: PASS point '$point' of $cell predicts $drawn within [expr {100 * $lim(leak_rel)}]% of leakage and [expr {$lim(time_abs) * 1e12}] ps at [expr {([llength $argv] - 5) / 3}] corners"
