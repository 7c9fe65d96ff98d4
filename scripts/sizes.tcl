# sizes.tcl - what resize.tcl, price_check.tcl and compare.tcl's price list read alike: a
# gate's price list (cells/<base>/price_list.tcl) and the transistors of a SPICE subckt.
# Each proc returns an error whose message is one line; the caller prefixes its own name.

namespace eval sizes {}

# The points of a price list, in its order: each a dict {name sizes what drawn}, sizes a
# list of <device> <W> <L> triples (W and L numbers above 0), drawn the cell that draws the
# point or "".
proc sizes::points {file} {
    if {![file readable $file]} { return -code error "no price list $file" }
    set fh [open $file]; set txt [read $fh]; close $fh
    set i [interp create -safe]
    $i eval {set points {}; proc point {name sizes what args} { global points; lappend points [list $name $sizes $what $args] }}
    if {[catch {$i eval $txt} err]} { interp delete $i; return -code error "$file: $err" }
    set raw [$i eval {set points}]
    interp delete $i
    if {![llength $raw]} { return -code error "$file holds no point" }
    set out {}
    foreach p $raw {
        lassign $p name sizes what opts
        if {[llength $sizes] % 3} { return -code error "$file: point $name: sizes are not <device> <W> <L> triples" }
        foreach {dev w l} $sizes {
            if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
                return -code error "$file: point $name: $dev: W and L must be numbers above 0 (got '$w' '$l')"
            }
        }
        if {[llength $opts] % 2 || ([llength $opts] && [dict keys $opts] ne "drawn")} {
            return -code error "$file: point $name: after its sizing only 'drawn <cell>' may follow (got '$opts')"
        }
        lappend out [dict create name $name sizes $sizes what $what drawn [expr {[dict exists $opts drawn] ? [dict get $opts drawn] : ""}]]
    }
    return $out
}

# The point <name> of a price list (a dict as sizes::points gives it).
proc sizes::point {file name} {
    foreach p [points $file] { if {[dict get $p name] eq $name} { return $p } }
    return -code error "no point '$name' in $file (it has [lmap p [points $file] {dict get $p name}])"
}

# The transistors of subckt <cell> in a netlist's text: a dict name (without the X) ->
# {d g s b model w l line#}, line# counting the lines of the text with its continuation
# lines joined. With strip, an R-extracted net's pieces (<net>.t<n>, <net>.n<n>) are one net.
proc sizes::devices {text cell strip} {
    set out {}
    set in 0
    set n -1
    foreach line [split [regsub -all {\n\+} $text { }] \n] {
        incr n
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> c]} { set in [expr {$c eq $cell}]; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^\s*X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$} $line -> name d g s b model rest]} { continue }
        if {![regexp -nocase {(?:^|\s)w=(\S+)} $rest -> w] || ![regexp -nocase {(?:^|\s)l=(\S+)} $rest -> l]} {
            return -code error "transistor X$name of $cell has no W= or L="
        }
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            return -code error "transistor X$name of $cell: W '$w' or L '$l' is not a number"
        }
        set nets {}
        foreach x [list $d $g $s $b] {
            if {$strip} { regsub {\.[tn][0-9]+$} $x {} x }
            lappend nets $x
        }
        if {[dict exists $out $name]} { return -code error "transistor X$name of $cell twice" }
        dict set out $name [list {*}$nets $model $w $l $n]
    }
    if {![dict size $out]} { return -code error "no transistor of subckt $cell" }
    return $out
}
