# kit.tcl - what the characteriser and the bench may share: the corner table
# (tech/corners.tcl) and the kit's model library. Each proc returns an error whose
# message is one line; the caller prefixes its own name and exits.

namespace eval kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Corner name -> {model-section temperature-C supply-V}.
proc kit::corner {name} {
    variable root
    set corners [apply {{f} { set corners {}; source $f; return $corners }} [file join $root tech corners.tcl]]
    if {![dict exists $corners $name]} {
        return -code error "unknown corner '$name' (tech/corners.tcl has [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# The kit's combined model library (loads several times faster than libs.tech/ngspice).
proc kit::model_lib {} {
    foreach v {PDK_ROOT PDK} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { return -code error "nokit: $v is not set" }
    }
    set f [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    if {![file readable $f]} { return -code error "nokit: no model library $f" }
    return $f
}
