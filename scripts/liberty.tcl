# liberty.tcl - assemble a Liberty library from cell fragments.
#
# Usage:
#   tclsh scripts/liberty.tcl <corner> <out.lib> <frag>...
#
# Writes the library header for <corner> (library sky130_fcg_sc_hd__<corner>; units;
# operating conditions, nom_voltage/nom_temperature from tech/corners.tcl; the table
# templates with the index values characterize.tcl uses; voltage_map for VPWR VGND VPB
# VNB) and appends each fragment written by characterize.tcl, in the order given.
# Exits non-zero with a one-line message if a fragment is missing or not a cell group.

source [file join [file dirname [file normalize [info script]]] characterize.tcl]

proc lib_die {msg} {
    puts "liberty: FAIL $msg"
    exit 1
}

if {[llength $argv] < 3} {
    lib_die "usage: tclsh liberty.tcl <corner> <out.lib> <frag>..."
}
set corner [lindex $argv 0]
set out [lindex $argv 1]
set frags [lrange $argv 2 end]
lassign [char::corner $corner] section temp vdd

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

set body {}
foreach f $frags {
    if {![file exists $f]} { lib_die "fragment not found: $f" }
    set fh [open $f]
    set t [read $fh]
    close $fh
    if {![regexp {^\s*(/\*.*?\*/\s*)?cell \("[^"]+"\) \{} $t]} { lib_die "$f is not a cell fragment" }
    # a fragment of another corner would carry the wrong figures
    if {![regexp "at $corner," $t]} { lib_die "$f was not characterised at $corner" }
    lappend body [string trimright $t]
}

file mkdir [file dirname [file normalize $out]]
set fh [open $out w]
puts $fh [join $H \n]
puts $fh [join $body \n]
puts $fh "}"
close $fh
puts "liberty: PASS wrote $out ([llength $frags] cell(s))"
