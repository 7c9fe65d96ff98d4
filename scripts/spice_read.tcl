# spice_read.tcl - one cell's netlist read line by line before a deck includes it or netgen
# reads it (sourced by function_test.tcl, characterize.tcl, arc_check.tcl, bench.tcl,
# bin_edges.tcl, device_leak.tcl and netgen_lvs.tcl). ngspice reads a
# garbled number such as 44O.067 as its leading digits without a word, and stops on a
# netlist cut short without naming what is missing; so every script checks the netlist
# itself first.
#
# spice::check FILE CELL ?WHAT?: the .subckt's port names, or an error of one line that
# names WHAT (default "the R+C netlist FILE") and what is wrong. Required, none optional:
# `.subckt <cell>` once, closed by `.ends`; every line inside it a comment, a kit
# transistor (four terminals, the model, numeric key=value properties with one w and one
# l), a resistor or capacitor (two nodes and a number) or a behavioural source (two nodes,
# v= or i=); at least one transistor; every .include there. Continuation lines (+) are
# joined first.
# spice::netlist FILE CELL WHAT KINDS: {ports transistors}, KINDS the element letters allowed
# besides comments (an LVS netlist: x alone).
namespace eval spice {}

proc spice::check {file cell {what ""}} {
    if {$what eq ""} { set what "the R+C netlist $file" }
    return [lindex [netlist $file $cell $what {r c b x}] 0]
}

proc spice::netlist {file cell what kinds} {
    if {![file exists $file]} { error "$what is missing" }
    if {[catch {open $file} fh]} { error "$what cannot be read" }
    set text [read $fh]; close $fh
    if {[string trim $text] eq ""} { error "$what is empty" }
    foreach {- inc} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)} $text] {
        if {![file readable [file join [file dirname $file] $inc]]} { error "$what includes $inc, which does not exist" }
    }
    set lines {}; set n 0
    foreach line [split $text \n] {
        incr n
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else { lappend lines [list $n $line] }
    }
    # the .subckt and its .ends first: a netlist cut short says so whatever line it ends in
    set start -1; set end -1; set ports {}
    for {set k 0} {$k < [llength $lines]} {incr k} {
        lassign [lindex $lines $k] n line
        set w [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt" && [lindex $w 1] eq $cell} {
            if {$start >= 0} { error "$what defines .subckt $cell twice (line $n)" }
            set start $k; set ports [lrange $w 2 end]
        } elseif {$start >= 0 && $end < 0 && $head in {.ends .subckt}} {
            set end [expr {$head eq ".ends" ? $k : -2}]
        }
    }
    if {$start < 0} { error "$what has no .subckt $cell" }
    if {$end < 0} { error "$what has no .ends after .subckt $cell (cut short)" }
    set num {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?(meg|mil|[tgkmunpfa])?$}
    set ndev 0
    foreach entry [lrange $lines $start+1 $end-1] {
        lassign $entry n line
        set w [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq "" || [string index $head 0] eq "*"} continue
        set short [string range [string trim $line] 0 79]
        set where "$what line $n '$short'"
        set kind [string index $head 0]
        if {$kind ni $kinds} {
            error "$where is not a comment[join [lmap k $kinds {dict get {r ", resistor" c ", capacitor" b ", source" x " or transistor"} $k}] {}]"
        }
        switch -- $kind {
            r - c {
                if {[llength $w] != 4 || ![regexp -nocase $num [lindex $w 3]]} {
                    error "$where: a resistor or capacitor is two nodes and a number"
                }
            }
            b {
                if {![regexp -nocase {^\S+\s+\S+\s+\S+\s+[vi]\s*=\s*\S} [string trim $line]]} {
                    error "$where: a behavioural source is two nodes and v= or i="
                }
            }
            x {
                set pos {}; set props {}
                foreach t [lrange $w 1 end] {
                    if {[string first = $t] < 0} {
                        if {[llength $props]} { error "$where: '$t' follows the properties" }
                        lappend pos $t
                    } elseif {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $t - key value]} {
                        error "$where: property '$t' cannot be read"
                    } elseif {![regexp -nocase $num $value]} {
                        error "$where: property $key '$value' is not a number"
                    } else { lappend props [string tolower $key] }
                }
                if {[llength $pos] != 5} {
                    error "$where: a transistor has four terminals and a model, not [llength $pos] words"
                }
                if {![regexp {^sky130_fd_pr__(special_)?[np]fet_[a-z0-9_]+$} [lindex $pos 4]]} {
                    error "$where: '[lindex $pos 4]' is not a kit transistor"
                }
                foreach key {w l} {
                    if {[llength [lsearch -all -exact $props $key]] != 1} { error "$where: no single $key" }
                }
                incr ndev
            }
            default { error "$where is not a comment, transistor, resistor, capacitor or source" }
        }
    }
    if {!$ndev} { error "$what holds no transistor in .subckt $cell" }
    return [list $ports $ndev]
}
