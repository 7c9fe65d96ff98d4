# liberty_table.tcl - the figures the cell views are made of, read whole from a parsed
# Liberty cell (sourced by verilog_model.tcl and datasheet.tcl, after liberty_check.tcl for
# lib::parse).  Each returns an error naming what is missing or not a number; nothing is
# skipped or filled in.
namespace eval lut {}

# lut::table STMTS WHAT -> {rows index_1 index_2}: a table group's index_1, index_2 and
# values, each values row holding a number for every index_2 entry, a row for every
# index_1 entry.
proc lut::table {stmts what} {
    set t [dict create]
    foreach s $stmts {
        if {[lindex $s 0] eq "complex" && [lindex $s 1] in {index_1 index_2 values}} {
            if {[dict exists $t [lindex $s 1]]} { error "$what has [lindex $s 1] twice" }
            set rows {}
            foreach a [lindex $s 2] {
                set row {}
                foreach x [split [string trim $a {"}] ,] {
                    set x [string trim $x]
                    if {![string is double -strict $x]} { error "$what: [lindex $s 1] entry '$x' is not a number" }
                    lappend row $x
                }
                lappend rows $row
            }
            dict set t [lindex $s 1] $rows
        }
    }
    foreach k {index_1 index_2 values} {
        if {![dict exists $t $k]} { error "$what has no $k" }
    }
    foreach k {index_1 index_2} {
        if {[llength [dict get $t $k]] != 1} { error "$what: $k is not one list" }
    }
    set i1 [lindex [dict get $t index_1] 0]
    set i2 [lindex [dict get $t index_2] 0]
    set rows [dict get $t values]
    if {[llength $rows] != [llength $i1]} {
        error "$what has [llength $rows] values rows for [llength $i1] index_1 entries"
    }
    set r 0
    foreach row $rows {
        incr r
        if {[llength $row] != [llength $i2]} {
            error "$what: values row $r has [llength $row] entries for [llength $i2] index_2 entries"
        }
    }
    return [list $rows $i1 $i2]
}

# lut::number STMTS NAME WHAT -> the value of a simple attribute, which must be a number.
proc lut::number {stmts name what} {
    set v [lib::attr $stmts $name]
    if {$v eq ""} { error "$what has no $name" }
    if {![string is double -strict $v]} { error "$what: $name '$v' is not a number" }
    return $v
}
