# kit.tcl - what the characteriser, the bench and their checks may share: the corner
# table and the model sets (tech/corners.tcl), the kit's model libraries, the mode ngspice
# runs the kit's models in, and a cell's area in a LEF. Each proc returns an error whose
# message is one line; the caller prefixes its own name and exits.

namespace eval kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The spec tech/corners.tcl: the value of its variable <var>.
proc kit::spec {var} {
    variable root
    return [apply {{f var} { source $f; return [set $var] }} [file join $root tech corners.tcl] $var]
}

# Corner name -> {model-section temperature-C supply-V}.
proc kit::corner {name} {
    set corners [spec corners]
    if {![dict exists $corners $name]} {
        return -code error "unknown corner '$name' (tech/corners.tcl has [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# The name of the model set of a role (primary or second) in tech/corners.tcl.
proc kit::model_set {role} {
    set names [dict keys [dict filter [spec model_sets] script {n d} {expr {[lindex $d 0] eq $role}}]]
    if {[llength $names] != 1} {
        return -code error "tech/corners.tcl names [llength $names] model sets of role '$role', not one"
    }
    return [lindex $names 0]
}

# The kit's model library of a model set of tech/corners.tcl (the primary set when none
# is named).
proc kit::model_lib {{set ""}} {
    foreach v {PDK_ROOT PDK} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { return -code error "nokit: $v is not set" }
    }
    set sets [spec model_sets]
    if {$set eq ""} { set set [model_set primary] }
    if {![dict exists $sets $set]} {
        return -code error "unknown model set '$set' (tech/corners.tcl has [dict keys $sets])"
    }
    set f [file join $::env(PDK_ROOT) $::env(PDK) [lindex [dict get $sets $set] 1]]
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
            if {$in && [regexp {^\s*SIZE\s} $line]} {
                if {![regexp {^\s*SIZE\s+([0-9]+\.?[0-9]*)\s+BY\s+([0-9]+\.?[0-9]*)\s*;\s*$} $line -> w h]} {
                    return -code error "a garbled SIZE line of MACRO $cell in $lef: '[string trim $line]'"
                }
                return [expr {$w * $h}]
            }
        }
    }
    return -code error "no SIZE of MACRO $cell in [join $lefs {, }]"
}

# The run that makes a generated table, as its "Run:" line gives it: the command, the
# commit of the tree (said when the sources differ from it) and the date.
proc kit::run_name {command} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit "no commit (not a git tree)"
    } elseif {![catch {exec git -C $root status --porcelain -- scripts tech cells kitcells Makefile} st] && $st ne ""} {
        append commit " with uncommitted changes to its sources"
    }
    return "`$command` at commit $commit, [clock format [clock seconds] -format %Y-%m-%d]"
}
