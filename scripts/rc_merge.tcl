# rc_merge.tcl - one R+C netlist in which every capacitance is counted once.
#
# Magic's extresist adds each coupling capacitance to the substrate capacitance of both
# nodes, and ext2spice still writes the original coupling capacitor when a resistor
# subnode keeps the net's name, which it does for labelled nets (a known fault of Magic
# 8.3). So a labelled internal net (ours) is counted about twice and an unlabelled one (the kit's)
# loses its coupling, while ports are counted about twice in both. The bench would then
# compare cells that were not extracted alike.
#
# rc_merge::merge <res.spice> <cap.spice> <out.spice>: devices and resistors from the
# resistance extraction (res.spice), capacitors from the capacitance-only extraction of the
# same layout (cap.spice: every coupling and substrate capacitance once). Each capacitor of
# net N is attached to N's subnode that carries the most capacitance in res.spice (N
# itself when it is a node there). Returns "<n> capacitors, <total> fF"; errors (one line)
# when a net of cap.spice has no node in res.spice, or when either netlist is not whole.
# What each must hold (none optional): one ".subckt <cell> <ports>" line and one ".ends"
# after it, and between them only devices (X, at least one), resistors (R: two nodes and a
# value) and capacitors (C: two nodes and a value in fF), "*" comments and blank lines (a
# "$" comment may end a line);
# res.spice at least one resistor, cap.spice at least one capacitor; both the same subckt
# line and the same number of devices. Nothing is written unless both are.

namespace eval rc_merge {}

# The lines of a netlist (continuations joined), checked whole: {subckt-line lines}.
proc rc_merge::lines {f what} {
    if {![file exists $f]} { return -code error "no $what $f" }
    set h [open $f]; set t [string map {"\n+" " "} [read $h]]; close $h
    if {[string trim $t] eq ""} { return -code error "the $what $f is empty" }
    # a "$" comment ends a line (ext2spice marks a floating node "$ **FLOATING")
    set L [lmap line [split $t \n] { regsub {\s*\$.*$} $line {} }]
    set sub ""; set ends 0; set n 0
    set count [dict create X 0 R 0 C 0]
    foreach line $L {
        incr n
        if {[regexp {^\s*(\*|$)} $line]} continue
        set at "the $what $f line $n"
        if {$ends} { return -code error "$at: '$line' after .ends" }
        if {[regexp -nocase {^\.subckt\s+\S+} $line]} {
            if {$sub ne ""} { return -code error "$at: a second .subckt line" }
            set sub [regexp -all -inline {\S+} $line]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {$sub eq ""} { return -code error "$at: .ends before any .subckt" }
            set ends 1
            continue
        }
        if {$sub eq ""} { return -code error "$at: '$line' before the .subckt line" }
        switch -regexp -- $line {
            {^X} { set ok [expr {[llength [regexp -all -inline {\S+} [lindex [split $line =] 0]]] >= 6}] }
            {^R} { set ok [expr {[regexp {^R\S*\s+\S+\s+\S+\s+(\S+)$} $line -> v] && [string is double -strict $v]}] }
            {^C} { set ok [expr {[regexp {^C\S*\s+\S+\s+\S+\s+(\S+?)f?$} $line -> v] && [string is double -strict $v]}] }
            default { return -code error "$at: an unknown line '$line'" }
        }
        if {!$ok} { return -code error "$at: a garbled line '$line'" }
        dict incr count [string index $line 0]
    }
    if {$sub eq ""} { return -code error "the $what $f has no .subckt line" }
    if {!$ends} { return -code error "the $what $f has no .ends line (cut short?)" }
    if {![dict get $count X]} { return -code error "the $what $f holds no device" }
    return [list $sub $count $L]
}

proc rc_merge::merge {res cap out} {
    lassign [lines $res "resistance netlist"] rsub rcount R
    lassign [lines $cap "capacitance netlist"] csub ccount C
    if {![dict get $rcount R]} { return -code error "the resistance netlist $res holds no resistor" }
    if {![dict get $ccount C]} { return -code error "the capacitance netlist $cap holds no capacitor" }
    if {$rsub ne $csub} { return -code error "the two netlists are of other subckts: '$rsub' in $res, '$csub' in $cap" }
    if {[dict get $rcount X] != [dict get $ccount X]} {
        return -code error "$res holds [dict get $rcount X] devices, $cap [dict get $ccount X]: not extractions of one layout"
    }
    # the nodes of res.spice, and each net's subnode with the most capacitance
    set nodes {}
    set weight {}
    foreach line $R {
        if {[regexp {^[XR]\S*\s} $line]} {
            foreach n [lrange $line 1 end] {
                if {[string first = $n] >= 0} break
                dict set nodes $n 1
            }
        }
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?$} $line -> a b v]} {
            foreach n [list $a $b] {
                dict set nodes $n 1
                if {![dict exists $weight $n]} { dict set weight $n 0.0 }
                dict set weight $n [expr {[dict get $weight $n] + $v}]
            }
        }
    }
    set best {}
    dict for {n -} $nodes {
        set base [lindex [split $n .] 0]
        set w [expr {[dict exists $weight $n] ? [dict get $weight $n] : 0}]
        if {$n eq $base} { set w 1e9 }
        if {![dict exists $best $base] || $w > [lindex [dict get $best $base] 1]} { dict set best $base [list $n $w] }
    }
    set o {}
    set k 0; set total 0.0
    foreach line $R {
        if {[regexp {^C\S*\s} $line]} continue
        if {[regexp -nocase {^\.ends} $line]} {
            # Magic lists the capacitors in an order of its own that changes from run to
            # run: written sorted, the merged netlist is the same every time.
            set caps {}
            foreach c $C {
                if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?$} $c -> a b v]} continue
                set ab {}
                foreach n [list $a $b] {
                    set base [string trimright $n #]
                    if {![dict exists $best $base]} { return -code error "net $n of $cap has no node in $res" }
                    lappend ab [lindex [dict get $best $base] 0]
                }
                if {[lindex $ab 0] eq [lindex $ab 1]} continue
                lappend caps [list {*}[lsort $ab] $v]
            }
            foreach c [lsort $caps] {
                lassign $c a b v
                lappend o "Cm[incr k] $a $b ${v}f"
                set total [expr {$total + $v}]
            }
        }
        lappend o $line
    }
    set h [open $out w]; puts $h [join $o \n]; close $h
    return "$k capacitors, [format %.3f $total] fF"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} { puts "rc_merge: FAIL usage: tclsh rc_merge.tcl <res.spice> <cap.spice> <out.spice>"; exit 1 }
    if {[catch {rc_merge::merge {*}$argv} r]} { puts "rc_merge: FAIL $r"; exit 1 }
    puts "rc_merge: PASS $r"
}
