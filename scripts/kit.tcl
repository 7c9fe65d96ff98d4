# kit.tcl - what the characteriser, the bench and their checks may share: the corner
# table (tech/corners.tcl), the kit's model library, the mode ngspice runs the kit's models
# in, and a cell's area in a LEF. Each proc returns an error whose message is one line;
# the caller prefixes its own name and exits.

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

# The command-line flags of every ngspice run of the project: the variables the kit's own
# init file (libs.tech/ngspice/spinit) sets, given with -D because every run also passes
# -n (no init file, so no user's ~/.spiceinit moves a figure). ngbehavior=hsa picks a
# binned model card by wmin <= W/nf < wmax; without it ngspice takes the first card whose
# closed range holds W, so a device exactly on a bin edge (the kit's HVT pFETs of W 1.0 um)
# gets the card below the edge. ng_nomodcheck only skips the model-parameter checks.
proc kit::ngspice_flags {} {
    return {-D ngbehavior=hsa -D ng_nomodcheck}
}

# The area (um2) of MACRO <cell>: the SIZE in the first of the LEF files that holds it.
proc kit::lef_area {lefs cell} {
    foreach lef $lefs {
        if {![file readable $lef]} { return -code error "no LEF $lef" }
        set fh [open $lef]
        set txt [read $fh]
        close $fh
        set in 0
        foreach line [split $txt \n] {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> m]} { set in [expr {$m eq $cell}] }
            if {$in && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $line -> w h]} { return [expr {$w * $h}] }
        }
    }
    return -code error "no SIZE of MACRO $cell in [join $lefs {, }]"
}
