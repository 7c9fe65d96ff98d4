# liberty.tcl - assemble a Liberty library from cell fragments.
#
# Usage:
#   tclsh scripts/liberty.tcl <corner> <out.lib> <frag>...
#
# Writes the library header for <corner> (library sky130_fcg_sc_hd__<corner>; units;
# operating conditions, nom_voltage/nom_temperature from tech/corners.tcl; the table
# templates with the index values characterize.tcl uses; voltage_map for VPWR VGND VPB
# VNB) and appends each fragment written by characterize.tcl, in the order given.
# Each fragment is read whole first (liberty_check.tcl's reader), none of this optional: one
# cell group, of a cell no other fragment gives, characterised at <corner>, holding what a
# cell of this project's Liberty holds (lib::missing: area, cell_leakage_power,
# leakage_power groups, pins, a timing group), every figure a number (area,
# cell_leakage_power, each value and capacitance, max_capacitance, index_1, index_2 and
# values, each values table one row per index_1 entry and one column per index_2 entry).
# Exits non-zero with a one-line message naming the fragment otherwise (or an unknown
# corner); <out.lib> is written only when every fragment reads, so a library already
# there stays as it was.

set here [file dirname [file normalize [info script]]]
source [file join $here characterize.tcl]
source [file join $here liberty_check.tcl]
set lib::who liberty

proc lib_die {msg} {
    puts "liberty: FAIL $msg"
    exit 1
}

# The figures of a fragment's statements: the first that is not a number (or a table of
# the wrong shape) as a message, "" when every one is.
proc lib_figures {stmts path} {
    set idx {}
    foreach s $stmts {
        lassign $s kind name
        switch -- $kind {
            group {
                set m [lib_figures [lindex $s 3] "$path/$name ([join [lindex $s 2] ,])"]
                if {$m ne ""} { return $m }
            }
            simple {
                set v [lindex $s 2]
                if {$name in {area cell_leakage_power value capacitance rise_capacitance fall_capacitance max_capacitance}
                    && ![string is double -strict $v]} {
                    return "$path: $name '$v' is not a number"
                }
            }
            complex {
                if {$name in {index_1 index_2 values}} {
                    set rows {}
                    foreach a [lindex $s 2] {
                        set n [lib::numbers $a]
                        if {![llength $n]} { return "$path: $name entry '[string trim $a {"}]' is not numbers" }
                        lappend rows $n
                    }
                    if {$name eq "values"} { set vals $rows } else { dict set idx $name [lindex $rows 0] }
                }
            }
        }
    }
    if {[info exists vals]} {
        foreach k {index_1 index_2} {
            if {![dict exists $idx $k]} { return "$path: values without $k" }
        }
        if {[llength $vals] != [llength [dict get $idx index_1]]} {
            return "$path: [llength $vals] rows of values, index_1 [llength [dict get $idx index_1]] entries"
        }
        foreach r $vals {
            if {[llength $r] != [llength [dict get $idx index_2]]} {
                return "$path: a values row of [llength $r] numbers, index_2 [llength [dict get $idx index_2]] entries"
            }
        }
    }
    return ""
}

if {[llength $argv] < 3} {
    lib_die "usage: tclsh liberty.tcl <corner> <out.lib> <frag>..."
}
set corner [lindex $argv 0]
set out [lindex $argv 1]
set frags [lrange $argv 2 end]
if {[catch {kit::corner $corner} c]} { lib_die $c }
lassign $c section temp vdd

proc idx {l} {
    set o {}
    foreach x $l { lappend o [format %.6g $x] }
    return "\"[join $o {, }]\""
}

set H {}
lappend H "/* sky130_fcg_sc_hd__$corner: clock-gate cells characterised from R+C extracted"
lappend H "   layouts with ngspice (scripts/characterize.tcl), assembled by scripts/liberty.tcl."
lappend H "   Models: sky130 combined library, section $section, $temp C, $vdd V. */"
lappend H "library (\"sky130_fcg_sc_hd__$corner\") {"
lappend H "  technology (cmos);"
lappend H "  delay_model : table_lookup;"
lappend H "  time_unit : \"1ns\";"
lappend H "  voltage_unit : \"1V\";"
lappend H "  current_unit : \"1mA\";"
lappend H "  pulling_resistance_unit : \"1kohm\";"
lappend H "  leakage_power_unit : \"1nW\";"
lappend H "  capacitive_load_unit (1, pf);"
lappend H "  nom_process : 1;"
lappend H "  nom_temperature : [format %g $temp];"
lappend H "  nom_voltage : [format %g $vdd];"
lappend H "  voltage_map (VPWR, [format %g $vdd]);"
lappend H "  voltage_map (VPB, [format %g $vdd]);"
lappend H "  voltage_map (VGND, 0);"
lappend H "  voltage_map (VNB, 0);"
lappend H "  operating_conditions (\"$corner\") {"
lappend H "    process : 1;"
lappend H "    temperature : [format %g $temp];"
lappend H "    voltage : [format %g $vdd];"
lappend H "  }"
lappend H "  default_operating_conditions : \"$corner\";"
lappend H "  /* cell_leakage_power is the mean of the leakage_power states. */"
foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
    lappend H "  $k : 50;"
}
foreach k {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} { lappend H "  $k : 20;" }
foreach k {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} { lappend H "  $k : 80;" }
lappend H "  slew_derate_from_library : 1;"
lappend H "  default_max_transition : [format %g [lindex $char::slews end]];"
lappend H "  default_input_pin_cap : 0;"
lappend H "  default_output_pin_cap : 0;"
lappend H "  default_inout_pin_cap : 0;"
lappend H "  default_fanout_load : 1;"
lappend H "  default_cell_leakage_power : 0;"
lappend H "  default_leakage_power_density : 0;"
lappend H "  lu_table_template (\"delay_template_[llength $char::slews]x[llength $char::loads]\") {"
lappend H "    variable_1 : input_net_transition;"
lappend H "    variable_2 : total_output_net_capacitance;"
lappend H "    index_1 ([idx $char::slews]);"
lappend H "    index_2 ([idx $char::loads]);"
lappend H "  }"
set n [llength $char::cslews]
lappend H "  lu_table_template (\"constraint_template_${n}x${n}\") {"
lappend H "    variable_1 : related_pin_transition;"
lappend H "    variable_2 : constrained_pin_transition;"
lappend H "    index_1 ([idx $char::cslews]);"
lappend H "    index_2 ([idx $char::cslews]);"
lappend H "  }"

# the header as the reader sees it: each fragment is judged inside it (lib::missing)
set lib::T [lib::tokens "[join $H \n]\n\}"]; set lib::P 0
if {[catch {lindex [lib::stmts ""] 0} head]} { lib_die "the library header cannot be read: $head" }
set body {}
set cells {}
foreach f $frags {
    if {![file exists $f]} { lib_die "the fragment $f is missing" }
    set fh [open $f]
    set t [read $fh]
    close $fh
    if {[string trim $t] eq ""} { lib_die "the fragment $f is empty" }
    set lib::T [lib::tokens $t]; set lib::P 0
    if {[catch {lib::stmts ""} tree]} { lib_die "the fragment $f cannot be read: $tree" }
    if {[llength $tree] != 1 || [lindex $tree 0 0] ne "group" || [lindex $tree 0 1] ne "cell" || [llength [lindex $tree 0 2]] != 1} {
        lib_die "the fragment $f is not one cell group"
    }
    if {![regexp {^\s*(/\*.*?\*/\s*)?cell \("[^"]+"\) \{} $t]} { lib_die "$f is not a cell fragment" }
    # a fragment of another corner would carry the wrong figures
    if {![regexp "at $corner," $t]} { lib_die "$f was not characterised at $corner" }
    set name [string trim [lindex $tree 0 2 0] {"}]
    if {$name in $cells} { lib_die "the fragment $f gives cell $name, as an earlier fragment did" }
    lappend cells $name
    set m [lib::missing [list [lreplace $head 3 3 [concat [lindex $head 3] $tree]]]]
    if {$m ne ""} { lib_die "the fragment $f lacks $m" }
    set m [lib_figures $tree ""]
    if {$m ne ""} { lib_die "the fragment $f: [string range $m 1 end]" }
    lappend body [string trimright $t]
}

file mkdir [file dirname [file normalize $out]]
set fh [open $out.tmp w]
puts $fh [join $H \n]
puts $fh [join $body \n]
puts $fh "}"
close $fh
file rename -force $out.tmp $out
puts "liberty: PASS wrote $out ([llength $frags] cell(s))"
