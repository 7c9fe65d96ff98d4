# liberty_edit.tcl - damage a Liberty file the way a characteriser bug would (tests only).
#
# Usage: tclsh tests/liberty_edit.tcl <file.lib> ?-cell <cell>? <edit> ?args?
#   -cell <cell>                             the edit reaches only the group of cell <cell>
#   scale <table> <factor> ?<timing_type>?  every number of every `values` of the <table>
#                                            groups (in timing groups of <timing_type>) times <factor>
#   scale-first <table> <factor>             the first number of the first <table> group's
#                                            `values` times <factor>
#   swap <a> <b>                             the group names <a> and <b> exchanged everywhere
#   sense                                    positive_unate <-> negative_unate
#   leak-worst-as-best                       the largest leakage_power value written as the smallest
# Rewrites the file in place; exits 1 when the edit finds nothing to change.

proc le_die {msg} { puts stderr "liberty_edit: $msg"; exit 1 }
set cell ""
if {[lindex $argv 1] eq "-cell"} {
    set cell [lindex $argv 2]
    set argv [lreplace $argv 1 2]
}
lassign $argv file edit
if {![file readable $file]} { le_die "no file $file" }
set h [open $file]; set t [read $h]; close $h

# The end (index of the closing brace) of the group whose `{` is at <open>.
proc group_end {t open} {
    set d 0
    for {set i $open} {$i < [string length $t]} {incr i} {
        switch -- [string index $t $i] {
            "\{" { incr d }
            "\}" { incr d -1; if {$d == 0} { return $i } }
        }
    }
    le_die "unbalanced braces"
}

# Spans {start end} of the groups named <name>, optionally only inside timing groups whose
# timing_type is <tt>.
proc spans {t name {tt ""}} {
    set out {}
    # (\x7b: a literal brace here would count in Tcl's brace matching of this proc)
    foreach m [regexp -all -inline -indices "\\m${name}\\s*\\(\[^)\]*\\)\\s*\\\x7b" $t] {
        set s [lindex $m 0]
        set e [group_end $t [lindex $m 1]]
        if {$tt ne ""} {
            # the enclosing timing group
            set ts [string last "timing ()" [string range $t 0 $s]]
            if {$ts < 0} continue
            set te [group_end $t [string first "\{" $t $ts]]
            if {$te < $e || ![regexp "timing_type\\s*:\\s*\"?$tt\"?\\s*;" [string range $t $ts $te]]} continue
        }
        lappend out [list $s $e]
    }
    return $out
}

# with -cell, the edit works on that cell's group alone
set whole $t
if {$cell ne ""} {
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\x7b" $whole m]} { le_die "no cell $cell" }
    set from [lindex $m 0]; set to [group_end $whole [lindex $m 1]]
    set t [string range $whole $from $to]
}
set before $t

switch -- $edit {
    scale {
        lassign [lrange $argv 2 end] table factor tt
        set sp [spans $t $table $tt]
        if {![llength $sp]} { le_die "no $table group" }
        foreach s [lreverse $sp] {
            lassign $s a b
            set g [string range $t $a $b]
            regexp -indices {values\s*\((.*?)\)\s*;} $g - vi
            set v [string range $g {*}$vi]
            set nv [regsub -all {[-0-9.eE+]+} $v {[format %.6g [expr {\0 * $factor}]]}]
            set nv [subst -novariables -nobackslashes $nv]
            set g [string replace $g {*}$vi $nv]
            set t [string replace $t $a $b $g]
        }
    }
    swap {
        lassign [lrange $argv 2 end] a b
        if {![regexp "\\m$a\\s*\\(" $t] || ![regexp "\\m$b\\s*\\(" $t]} { le_die "no $a or no $b" }
        set t [string map [list "$a (" "@@A (" "$b (" "$a ("] $t]
        set t [string map [list "@@A (" "$b ("] $t]
    }
    sense {
        if {![regexp {positive_unate|negative_unate} $t]} { le_die "no timing_sense" }
        set t [string map {positive_unate @@P negative_unate positive_unate} $t]
        set t [string map {@@P negative_unate} $t]
    }
    scale-first {
        lassign [lrange $argv 2 end] table factor
        set sp [spans $t $table]
        if {![llength $sp]} { le_die "no $table group" }
        lassign [lindex $sp 0] a b
        if {![regexp -indices -start $a {values\s*\(\s*"\s*([-0-9.eE+]+)} $t - vi] || [lindex $vi 1] > $b} {
            le_die "no values in the first $table group"
        }
        set v [string range $t {*}$vi]
        set t [string replace $t {*}$vi [format %.6g [expr {$v * $factor}]]]
    }
    leak-worst-as-best {
        set vals {}
        foreach {m g} [regexp -all -inline -indices {leakage_power\s*\(\s*\)\s*\{[^\}]*?value\s*:\s*([-0-9.eE+]+)} $t] {
            lappend vals [list [string range $t {*}$g] $g]
        }
        if {[llength $vals] < 2} { le_die "fewer than two leakage states" }
        set worst [lindex [lsort -real -index 0 $vals] end]
        set best [lindex [lsort -real -index 0 $vals] 0]
        set t [string replace $t {*}[lindex $worst 1] [lindex $best 0]]
    }
    default { le_die "unknown edit '$edit'" }
}
if {$t eq $before} { le_die "$edit changed nothing[expr {$cell ne {} ? " in cell $cell" : {}}]" }
if {$cell ne ""} { set t [string replace $whole $from $to $t] }
set h [open $file w]; puts -nonewline $h $t; close $h
