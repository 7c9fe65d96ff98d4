# resize.tcl - a cell's R+C extraction with some of its transistors given another W or L,
# every resistor and capacitor kept: the sizings of a price list, benched on the parasitics
# of the drawn layout. Each transistor of the schematic is found in the extraction by its
# model and its gate, drain and source nets (drain and source either way round); a net the
# layout does not label is bound to the schematic's net by the first transistor that can
# only be that one, until every transistor is bound.
#
# Usage:
#   tclsh scripts/resize.tcl <cell> <sch.spice> <rc.spice> <out.spice> ?<device> <W> <L> ...?
#   tclsh scripts/resize.tcl <cell> <sch.spice> <rc.spice> <out.spice> -point <price_list.tcl> <name>
#
#   <device>  a transistor of the schematic (its name without the X: MP1), W and L in um
#   -point    the sizes of point <name> of a cell's price list (cells/<base>/price_list.tcl)
#
# Writes <out.spice>: <rc.spice> with those transistors' w= and l= replaced (their junction
# areas and perimeters as drawn). Exits 1 with a one-line message on a missing file, a
# transistor not in the schematic, one the extraction does not hold or holds ambiguously.

proc die {msg} { puts stderr "resize.tcl: $msg"; exit 1 }

source [file join [file dirname [file normalize [info script]]] sizes.tcl]

proc read_text {f} {
    if {![file readable $f]} { die "no netlist $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    # SPICE continuation lines joined, as sizes::devices counts its lines
    return [regsub -all {\n\+} $t { }]
}
proc devices {text cell strip} {
    if {[catch {sizes::devices $text $cell $strip} d]} { die $d }
    return $d
}

lassign $argv cell schf rcf outf
set usage "usage: tclsh resize.tcl <cell> <sch.spice> <rc.spice> <out.spice> ?<device> <W> <L> ...? | -point <price_list.tcl> <name>"
if {[llength $argv] < 4} { die $usage }
set sizes [lrange $argv 4 end]
if {[lindex $sizes 0] eq "-point"} {
    if {[llength $sizes] != 3} { die $usage }
    if {[catch {sizes::point [lindex $sizes 1] [lindex $sizes 2]} p]} { die $p }
    set sizes [dict get $p sizes]
}
if {[llength $sizes] % 3 != 0} { die "sizes must be <device> <W> <L> triples (got '$sizes')" }
set sch [devices [read_text $schf] $cell 0]
set rctext [read_text $rcf]
set ext [devices $rctext $cell 1]
set ports {}
regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $rctext -> ports
if {[llength $sch] / 2 != [dict size $ext]} {
    die "the schematic has [dict size $sch] transistors, the extraction [dict size $ext]"
}

# A net name the layout gave (a port or a label) is the schematic's; Magic's own names
# (a_<x>_<y>) are bound as transistors are matched.
set labelled {}
dict for {k v} $ext { foreach x [lrange $v 0 2] { if {![string match a_* $x]} { dict set labelled $x 1 } } }
set bind {}     ;# schematic net -> extracted net
set taken {}    ;# extracted nets bound
proc fits {sn en} {
    global bind taken labelled
    if {[dict exists $bind $sn]} { return [expr {[dict get $bind $sn] eq $en}] }
    if {[dict exists $labelled $en] || [dict exists $labelled $sn]} { return [expr {$en eq $sn}] }
    return [expr {![dict exists $taken $en]}]
}
set match {}    ;# schematic device -> extracted device
set left [dict keys $sch]
while {[llength $left]} {
    set progress 0
    foreach s $left {
        lassign [dict get $sch $s] sd sg ss - smodel sw sl
        set cands {}
        dict for {e v} $ext {
            if {[lsearch -exact [dict values $match] $e] >= 0} { continue }
            lassign $v ed eg es - emodel ew el
            if {$emodel ne $smodel || abs($ew - $sw) > 1e-6 || abs($el - $sl) > 1e-6 || ![fits $sg $eg]} { continue }
            if {([fits $sd $ed] && [fits $ss $es]) || ([fits $sd $es] && [fits $ss $ed])} { lappend cands $e }
        }
        if {[llength $cands] == 0} { die "transistor $s of the schematic ($smodel W $sw L $sl, gate $sg) has no match in the extraction" }
        if {[llength $cands] > 1} { continue }
        set e [lindex $cands 0]
        dict set match $s $e
        lassign [dict get $ext $e] ed eg es
        if {![fits $sd $ed] || ![fits $ss $es]} { lassign [list $ed $es] es ed }
        foreach {sn en} [list $sg $eg $sd $ed $ss $es] { dict set bind $sn $en; dict set taken $en 1 }
        set left [lsearch -all -inline -not -exact $left $s]
        set progress 1
    }
    if {!$progress} { die "transistors [join $left {, }] match more than one of the extraction's" }
}

set lines [split $rctext \n]
foreach {dev w l} $sizes {
    if {![dict exists $match $dev]} { die "no transistor $dev in the schematic of $cell" }
    if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} { die "$dev: W and L must be numbers above 0 (got '$w' '$l')" }
    set n [lindex [dict get $ext [dict get $match $dev]] 7]
    set line [lindex $lines $n]
    regsub -nocase {(^|\s)w=[0-9.e+-]+} $line "\\1w=$w" line
    regsub -nocase {(^|\s)l=[0-9.e+-]+} $line "\\1l=$l" line
    lset lines $n $line
}
set fh [open $outf w]
puts $fh "* $cell resized by scripts/resize.tcl from [file tail $rcf]: $sizes"
puts -nonewline $fh [join $lines \n]
close $fh
