# def_read.tcl - a cell's definition.tcl read whole (sourced by characterize.tcl, and through
# it by function_test.tcl, and by netgen_lvs.tcl): one reader, so the checks agree on what a
# definition must give.
#
# defn::read FILE KEYS: the def array of FILE as a dict, the file run in a safe interpreter
# (it only sets def()). Each of KEYS must be set and not empty; def(ports), when it is one
# of them, is name/direction/use triples (names of letters, digits and _, each once;
# directions input, output, inout). Otherwise an error of one line naming the file.
namespace eval defn {}

proc defn::read {file keys} {
    if {![file exists $file]} { error "the definition $file is missing" }
    if {[catch {open $file} fh]} { error "the definition $file cannot be read" }
    set text [::read $fh]; close $fh
    if {[string trim $text] eq ""} { error "the definition $file is empty" }
    set i [interp create -safe]
    if {[catch {$i eval $text} err]} {
        interp delete $i
        error "the definition $file cannot be read: [lindex [split $err \n] 0]"
    }
    set d [$i eval {array get def}]
    interp delete $i
    foreach k $keys {
        if {![dict exists $d $k] || [string trim [dict get $d $k]] eq ""} { error "the definition $file has no def($k)" }
    }
    if {"ports" ni $keys} { return $d }
    set ports [dict get $d ports]
    if {[catch {llength $ports} n] || $n % 3} { error "def(ports) of $file is not name/direction/use triples" }
    set names {}
    foreach {name dir use} $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "def(ports) of $file: '$name' is not a port name" }
        if {$dir ni {input output inout}} { error "def(ports) of $file: $name's direction '$dir' is not input, output or inout" }
        if {$name in $names} { error "def(ports) of $file names $name twice" }
        lappend names $name
    }
    return $d
}
