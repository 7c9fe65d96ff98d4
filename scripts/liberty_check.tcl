# liberty_check.tcl - a committed Liberty file against a regenerated one.
#
# Usage:
#   tclsh scripts/liberty_check.tcl <committed.lib> <regenerated.lib>
#
# Both files are parsed into groups, simple attributes (name : value;) and complex
# attributes (name (args);). The structure must be identical: the same statements in the
# same order, the same group names and arguments, the same non-numeric values. Every
# numeric figure (simple values, and each number inside complex-attribute strings such as
# index_1/values) must agree:
#   - times (anything inside cell_rise, cell_fall, rise_transition, fall_transition,
#     rise_constraint, fall_constraint; ns): within 1% or 0.0005 ns (0.5 ps), whichever
#     is larger;
#   - every other figure (area, capacitance, leakage, voltages, ...): within 1%.
# Exits 1 with the first differing figure (its path in the file), 0 when all agree; the
# last line printed is the verdict ("liberty_check: PASS|FAIL ...").
#
# Sourced by other scripts (verilog_model.tcl, arc_check.tcl) for lib::parse and
# lib::find; `main` runs only when this file is the script tclsh was given.

namespace eval lib {}

proc lib::die {msg} {
    puts "liberty_check: FAIL $msg"
    exit 1
}

# Tokens: strings, punctuation and words (backslash-newline continuations and comments removed).
proc lib::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    regsub -all {\\\n} $text { } text
    set toks {}
    foreach {m} [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text] {
        lappend toks $m
    }
    return $toks
}

# Parse -> list of statements:
#   {group NAME ARGS BODY}  {simple NAME VALUE}  {complex NAME ARGS}
proc lib::parse {file} {
    if {![file exists $file]} { die "no such file: $file" }
    set fh [open $file]
    set t [read $fh]
    close $fh
    variable T [tokens $t]
    variable P 0
    set body [stmts]
    if {$P < [llength $T]} { die "$file: unexpected '[lindex $T $P]' at token $P" }
    return $body
}

proc lib::peek {} { variable T; variable P; lindex $T $P }
proc lib::next {} { variable T; variable P; set t [lindex $T $P]; incr P; return $t }
proc lib::expect {x} {
    set t [next]
    if {$t ne $x} { die "parse error: expected '$x', got '$t'" }
}

proc lib::stmts {} {
    variable T; variable P
    set out {}
    while {$P < [llength $T] && [peek] ne "\}"} {
        set name [next]
        set t [next]
        if {$t eq ":"} {
            set v {}
            while {[peek] ne ";" && [peek] ne "\}" && [peek] ne ""} { lappend v [next] }
            if {[peek] eq ";"} { next }
            lappend out [list simple $name [join $v { }]]
        } elseif {$t eq "("} {
            set args {}
            set cur {}
            while {[peek] ne ")"} {
                if {[peek] eq ""} { die "parse error: unterminated ( after $name" }
                set x [next]
                if {$x eq ","} { lappend args [join $cur { }]; set cur {} } else { lappend cur $x }
            }
            next
            if {[llength $cur] || [llength $args]} { lappend args [join $cur { }] }
            if {[peek] eq "\{"} {
                next
                set b [stmts]
                expect "\}"
                lappend out [list group $name $args $b]
            } else {
                if {[peek] eq ";"} { next }
                lappend out [list complex $name $args]
            }
        } else {
            die "parse error after '$name': '$t'"
        }
    }
    return $out
}

# Numbers of a value or argument: a quoted comma list or a bare number; {} if not numeric.
proc lib::numbers {s} {
    set s [string trim $s {"}]
    set out {}
    foreach x [split $s ,] {
        set x [string trim $x]
        if {![string is double -strict $x]} { return {} }
        lappend out $x
    }
    return $out
}

# Find a group by path of {name arg} pairs (arg "" matches any); returns its body.
proc lib::find {stmts args} {
    foreach {name arg} $args {
        set found 0
        foreach s $stmts {
            if {[lindex $s 0] eq "group" && [lindex $s 1] eq $name &&
                ($arg eq "" || [string trim [lindex $s 2 0] {"}] eq $arg)} {
                set stmts [lindex $s 3]
                set found 1
                break
            }
        }
        if {!$found} { return -code error "no group $name ($arg)" }
    }
    return $stmts
}

# Value of a simple attribute in a body, or "" if absent.
proc lib::attr {stmts name} {
    foreach s $stmts {
        if {[lindex $s 0] eq "simple" && [lindex $s 1] eq $name} { return [string trim [lindex $s 2] {"}] }
    }
    return ""
}

# The values table of a timing sub-group as a list of rows of numbers.
proc lib::table {stmts} {
    foreach s $stmts {
        if {[lindex $s 0] eq "complex" && [lindex $s 1] eq "values"} {
            set rows {}
            foreach a [lindex $s 2] { lappend rows [numbers $a] }
            return $rows
        }
    }
    return -code error "no values"
}

proc lib::within {a b time} {
    set d [expr {abs($a - $b)}]
    if {$d <= 0.01 * abs($b)} { return 1 }
    if {$time && $d <= 0.0005} { return 1 }
    return 0
}

proc lib::compare {sa sb path time} {
    if {[llength $sa] != [llength $sb]} {
        die "structure differs in $path: [llength $sa] vs [llength $sb] statements"
    }
    foreach a $sa b $sb {
        lassign $a ka na
        lassign $b kb nb
        if {$ka ne $kb || $na ne $nb} { die "structure differs in $path: '$ka $na' vs '$kb $nb'" }
        switch -- $ka {
            group {
                set ga [lindex $a 2]
                if {$ga ne [lindex $b 2]} { die "group args differ in $path: $na ($ga) vs ([lindex $b 2])" }
                set t [expr {$time || $na in {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}}]
                compare [lindex $a 3] [lindex $b 3] "[string trimright $path /]/$na\([join $ga ,]\)" $t
            }
            simple {
                cmpval [lindex $a 2] [lindex $b 2] "[string trimright $path /]/$na" $time
            }
            complex {
                set aa [lindex $a 2]
                set ab [lindex $b 2]
                if {[llength $aa] != [llength $ab]} { die "[string trimright $path /]/$na: [llength $aa] vs [llength $ab] arguments" }
                set i 0
                foreach x $aa y $ab {
                    cmpval $x $y "[string trimright $path /]/$na\[$i\]" [expr {$time && $na eq "values"}]
                    incr i
                }
            }
        }
    }
}

proc lib::cmpval {x y where time} {
    variable nfig
    set nx [numbers $x]
    set ny [numbers $y]
    if {![llength $nx] || ![llength $ny]} {
        if {$x ne $y} { die "$where: '$x' vs '$y'" }
        return
    }
    if {[llength $nx] != [llength $ny]} { die "$where: [llength $nx] vs [llength $ny] numbers" }
    set i 0
    foreach a $nx b $ny {
        if {![within $a $b $time]} {
            die "$where item $i: committed $a, regenerated $b (limit [expr {$time ? {1% or 0.0005} : {1%}}])"
        }
        incr i
        incr nfig
    }
}

proc lib::main {argv} {
    if {[llength $argv] != 2} { die "usage: tclsh liberty_check.tcl <committed.lib> <regenerated.lib>" }
    lassign $argv a b
    set ta [parse $a]
    set tb [parse $b]
    if {![llength $ta]} { die "$a: empty" }
    variable nfig 0
    compare $ta $tb "/" 0
    if {!$nfig} { die "$a: no figures compared" }
    puts "liberty_check: PASS $a matches $b ($nfig figures within 1% or 0.5 ps)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lib::main $argv
}
