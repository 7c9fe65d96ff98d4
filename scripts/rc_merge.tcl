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
# itself when it is a node there). Returns "<n> capacitors, <total> fF";
# errors (one line) when a net of cap.spice has no node in res.spice.

namespace eval rc_merge {}

proc rc_merge::lines {f} {
    set h [open $f]; set t [string map {"\n+" " "} [read $h]]; close $h
    return [split $t \n]
}

proc rc_merge::merge {res cap out} {
    set R [lines $res]
    set C [lines $cap]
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
            foreach c $C {
                if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?$} $c -> a b v]} continue
                set ab {}
                foreach n [list $a $b] {
                    set base [string trimright $n #]
                    if {![dict exists $best $base]} { return -code error "net $n of $cap has no node in $res" }
                    lappend ab [lindex [dict get $best $base] 0]
                }
                if {[lindex $ab 0] eq [lindex $ab 1]} continue
                lappend o "Cm[incr k] [lindex $ab 0] [lindex $ab 1] ${v}f"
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
