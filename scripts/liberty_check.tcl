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
# Each file must be whole and hold what a library of this project holds (none optional; a
# missing, empty or cut file or a garbled line fails with one line that names it): every
# group closed, every attribute ended by ';'; one library group, with time_unit,
# leakage_power_unit and capacitive_load_unit and at least one cell; each cell with its
# area, cell_leakage_power, leakage_power groups and pins, and a timing group in a pin.
#
# Sourced by other scripts (verilog_model.tcl, arc_check.tcl, bench_check.tcl, ...) for
# lib::parse and lib::find; `main` runs only when this file is the script tclsh was given.
# lib::who: the name the errors are printed under (a sourcing check sets its own).

namespace eval lib {
    variable who liberty_check
}

proc lib::die {msg} {
    variable who
    puts "$who: FAIL $msg"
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
# A file that is not whole (a group not closed, an attribute not ended by ';', a stray
# token) stops with one line naming the file and what is wrong.
proc lib::parse {file} {
    if {![file exists $file]} { die "no such file: $file" }
    set fh [open $file]
    set t [read $fh]
    close $fh
    variable T [tokens $t]
    variable P 0
    if {[catch {stmts ""} body]} { die "$file: $body" }
    return $body
}

proc lib::peek {} { variable T; variable P; lindex $T $P }
proc lib::next {} { variable T; variable P; set t [lindex $T $P]; incr P; return $t }
proc lib::at_end {} { variable T; variable P; expr {$P >= [llength $T]} }
proc lib::cut {what in} { return -code error "$what[expr {$in ne {} ? " in $in" : {}}]: the file ends first (cut short?)" }

# The statements up to the '}' that closes the group <in> ("" at the top level).
proc lib::stmts {in} {
    set out {}
    while {1} {
        if {[at_end]} {
            if {$in ne ""} { return -code error "the group $in is not closed: the file ends first (cut short?)" }
            return $out
        }
        if {[peek] eq "\}"} {
            if {$in eq ""} { return -code error "a '\}' that closes no group" }
            return $out
        }
        set name [next]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} { return -code error "'$name' where an attribute or group name is due[expr {$in ne {} ? " (in $in)" : {}}]" }
        if {[at_end]} { cut "'$name'" $in }
        set t [next]
        if {$t eq ":"} {
            if {[at_end]} { cut "the attribute $name" $in }
            set v [next]
            if {$v in {; \{ \} ( ) : ,}} { return -code error "the attribute $name has no value (got '$v')" }
            if {[at_end]} { cut "the attribute $name" $in }
            if {[peek] ne ";"} { return -code error "the attribute '$name : $v' is not ended by ';' (got '[peek]')" }
            next
            lappend out [list simple $name $v]
        } elseif {$t eq "("} {
            set args {}
            set cur {}
            while {[peek] ne ")"} {
                if {[at_end]} { cut "'$name (' is not closed" $in }
                set x [next]
                if {$x in {( \{ \} : ;}} { return -code error "'$x' inside '$name (...)'" }
                if {$x eq ","} { lappend args [join $cur { }]; set cur {} } else { lappend cur $x }
            }
            next
            if {[llength $cur] || [llength $args]} { lappend args [join $cur { }] }
            if {[at_end]} { cut "'$name ([join $args ,])'" $in }
            if {[peek] eq "\{"} {
                next
                set g "$name ([join $args ,])"
                set b [stmts [expr {$in eq "" ? $g : "$g in $in"}]]
                next
                lappend out [list group $name $args $b]
            } elseif {[peek] eq ";"} {
                next
                lappend out [list complex $name $args]
            } else {
                return -code error "'$name ([join $args ,])' is followed by '[peek]', not ';' or a group"
            }
        } else {
            return -code error "'$t' after '$name'[expr {$in ne {} ? " (in $in)" : {}}]"
        }
    }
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
    if {[llength $nx] && ![llength $ny]} { die "$where: the regenerated '$y' is not numbers (committed '$x')" }
    if {![llength $nx] && [llength $ny]} { die "$where: the committed '$x' is not numbers (regenerated '$y')" }
    if {![llength $nx]} {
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

# What a library of this project must hold (none optional): the first missing, or "".
proc lib::missing {tree} {
    set libs [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $tree group] library]
    if {[llength $tree] != 1 || [llength $libs] != 1} { return "a library group as the only statement at its top" }
    set lb [lindex $libs 0 3]
    foreach a {time_unit leakage_power_unit} {
        if {[attr $lb $a] eq ""} { return "the library's $a" }
    }
    if {![llength [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $lb complex] capacitive_load_unit]]} {
        return "the library's capacitive_load_unit"
    }
    set cells [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $lb group] cell]
    if {![llength $cells]} { return "a cell group" }
    foreach c $cells {
        set name "cell [lindex $c 2 0]"
        set cb [lindex $c 3]
        foreach a {area cell_leakage_power} {
            if {[attr $cb $a] eq ""} { return "the $a of $name" }
        }
        set groups [lsearch -all -inline -index 0 $cb group]
        foreach g {leakage_power pin} {
            if {![llength [lsearch -all -index 1 $groups $g]]} { return "a $g group of $name" }
        }
        set timed 0
        foreach pg [lsearch -all -inline -index 1 $groups pin] {
            if {[llength [lsearch -all -index 1 [lsearch -all -inline -index 0 [lindex $pg 3] group] timing]]} { set timed 1 }
        }
        if {!$timed} { return "a timing group in a pin of $name" }
    }
    return ""
}

proc lib::main {argv} {
    if {[llength $argv] != 2} { die "usage: tclsh liberty_check.tcl <committed.lib> <regenerated.lib>" }
    lassign $argv a b
    foreach f [list $a $b] role {committed regenerated} {
        set t [parse $f]
        if {![llength $t]} { die "the $role $f is empty" }
        set m [missing $t]
        if {$m ne ""} { die "the $role $f lacks $m" }
        set tree($role) $t
    }
    variable nfig 0
    compare $tree(committed) $tree(regenerated) "/" 0
    if {!$nfig} { die "$a: no figures compared" }
    puts "liberty_check: PASS $a matches $b ($nfig figures within 1% or 0.5 ps)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lib::main $argv
}
