# bin_edges.tcl - the devices of a cell whose W or L sits on an edge between two of the
# kit's binned model cards, a variant of the cell with each such device one grid step
# either side, and the parked leakage of the cell and of every variant.
#
# Usage:
#   tclsh scripts/bin_edges.tcl <cell> <corner> <rc.spice> <outdir>
#
# The kit's transistor models are binned: each device name holds model cards, each for a
# W and L range, and the figures jump where two cards meet (at ff the HVT pFET by 25-29% at
# W = 1.0 um). A device exactly on such an edge takes the card above it in the kit's mode
# (ngbehavior=hsa: wmin <= W < wmax), so its figure rests on which side of the edge it was
# drawn. An edge is a value where, for the device's other dimension, one card ends and
# another begins; the ends of a device's whole range are not (one grid step beyond them is
# another device or below the minimum length).
#
# The cards are read from the kit's model library for the corner's section (its .include
# files followed). Writes into <outdir>:
#   variants.spice  one subckt <cell>__e<n>m / <cell>__e<n>p per edge device <n>: the cell
#                   with that device's W (or L) one 5 nm grid step below / above the edge
#                   (only the channel changes; its junction areas stay as drawn)
#   edges.txt       "models <set>" (the primary set of tech/corners.tcl, whose cards these are),
#                   "edge <n> <instance> <device> <w|l> <value> d=<net> g=<net> s=<net>" per
#                   edge device, "variant <subckt> <n> <-|+> <new value>" per variant, and
#                   "parked <subckt> <when> <W>" for the cell and every variant in every
#                   parked state (CLK low, each enable level): the power VPWR, VPB and the
#                   enables deliver, from one `.op` per state of a deck holding the cell and
#                   all its variants, each with sources of its own (the characteriser's
#                   batch launcher, in the kit's mode; gmin = abstol = 1e-18).
# The bench measures the same variants its own way (bench.tcl -variants) and
# edges_check.tcl compares the two. Exits 1 with a one-line message on bad input or a
# failed run; nothing is written then.

source [file join [file dirname [file normalize [info script]]] characterize.tcl]

namespace eval edges {
    variable grid 0.005   ;# um: the layout grid
}

proc edges::die {msg} { puts "bin_edges: FAIL $msg"; exit 1 }

# The model set whose cards and figures these are (the primary set) and its library:
# {set library}.
proc edges::models {} {
    if {[catch {kit::model_set primary} mset]} { die $mset }
    if {[catch {kit::model_lib $mset} lib]} { die $lib }
    return [list $mset $lib]
}

# The model cards of every device subckt in the section: dict name -> list of
# {wmin wmax lmin lmax} in um.
proc edges::cards {libfile section} {
    set fh [open $libfile]; set text [read $fh]; close $fh
    set in 0
    set files {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> s]} { set in [expr {$s eq $section}]; continue }
        if {[regexp -nocase {^\s*\.endl} $line]} { set in 0; continue }
        if {$in && [regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> f]} {
            lappend files [file join [file dirname $libfile] $f]
        }
    }
    if {![llength $files]} { die "no section '$section' with .include lines in $libfile" }
    set cards {}
    set seen {}
    while {[llength $files]} {
        set files [lassign $files f]
        set f [file normalize $f]
        if {[dict exists $seen $f]} continue
        dict set seen $f 1
        if {![file readable $f]} { die "the model library includes $f, which is not there" }
        set fh [open $f]; set text [read $fh]; close $fh
        set sub ""; set card ""
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> g]} {
                lappend files [file join [file dirname $f] $g]; continue
            }
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> sub]} { set card ""; continue }
            if {[regexp -nocase {^\s*\.ends} $line]} { set sub ""; set card ""; continue }
            if {[regexp -nocase {^\s*\.model\s+(\S+)} $line -> m]} {
                if {$sub ne ""} { set card "$sub $m"; dict set bins $card {} }
                continue
            }
            if {$card ne "" && [regexp {^\s*\+} $line]} {
                foreach {- k v} [regexp -all -nocase -inline {\m(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)} $line] {
                    dict set bins $card [string tolower $k] [expr {$v * 1e6}]
                }
            } elseif {![regexp {^\s*(\*|$)} $line]} {
                set card ""
            }
        }
    }
    if {![info exists bins]} { die "no binned model card in the section '$section' of $libfile" }
    dict for {card b} $bins {
        if {[llength [dict keys $b]] != 4} continue
        dict lappend cards [lindex $card 0] [list [dict get $b wmin] [dict get $b wmax] [dict get $b lmin] [dict get $b lmax]]
    }
    return $cards
}

# Is value v of dimension dim (w or l) an edge between two cards of the device, given
# its other dimension o?
proc edges::on_edge {cards dim v o} {
    set eps 1e-6
    set below 0; set above 0
    foreach c $cards {
        lassign $c wmin wmax lmin lmax
        if {$dim eq "w"} { lassign [list $wmin $wmax $lmin $lmax] lo hi olo ohi } else { lassign [list $lmin $lmax $wmin $wmax] lo hi olo ohi }
        if {$o < $olo - $eps || $o > $ohi + $eps} continue
        if {abs($hi - $v) < $eps} { set below 1 }
        if {abs($lo - $v) < $eps} { set above 1 }
    }
    return [expr {$below && $above}]
}

proc edges::main {argv} {
    variable grid
    if {[llength $argv] != 4} { die "usage: tclsh bin_edges.tcl <cell> <corner> <rc.spice> <outdir>" }
    lassign $argv cell cname spice outdir
    if {[catch {kit::corner $cname} c]} { die $c }
    lassign $c section temp vdd
    lassign [models] mset models
    if {![file readable $spice]} { die "no netlist $spice" }
    if {[catch {spice::check $spice $cell} err]} { die $err }
    set cards [cards $models $section]

    # the cell's subckt, continuation lines joined
    lassign [char::subckt_body $spice $cell] ports body
    if {![llength $ports]} { die "no .subckt $cell in $spice" }
    foreach p {CLK GATE GCLK VPWR VGND VPB VNB} {
        if {$p ni $ports} { die "$cell has no $p port: not a clock gate (ports: $ports)" }
    }
    set enables [expr {"SCE" in $ports ? {GATE SCE} : {GATE}}]

    # the edge devices and their variants
    set lines {}
    set variants {}
    set n 0
    set devices 0
    for {set i 0} {$i < [llength $body]} {incr i} {
        set w [regexp -all -inline {\S+} [lindex $body $i]]
        if {![string match -nocase x* [lindex $w 0]] || [llength $w] < 6} continue
        set dev [lindex $w 5]
        if {![dict exists $cards $dev]} continue
        incr devices
        set par {}
        foreach t [lrange $w 6 end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $t -> k v]} { dict set par [string tolower $k] $v }
        }
        foreach k {w l} {
            if {![dict exists $par $k] || ![string is double -strict [dict get $par $k]]} {
                die "[lindex $w 0] ($dev) has no numeric $k"
            }
        }
        set nets [lmap x [lrange $w 1 3] {regsub {\.[tn][0-9]+$} $x {}}]
        foreach dim {w l} other {l w} {
            set v [dict get $par $dim]
            if {![on_edge [dict get $cards $dev] $dim $v [dict get $par $other]]} continue
            incr n
            lappend lines "edge $n [lindex $w 0] $dev $dim $v d=[lindex $nets 0] g=[lindex $nets 1] s=[lindex $nets 2]"
            foreach side {- +} tag {m p} {
                set nv [format %.4g [expr {$v + ($side eq "-" ? -$grid : $grid)}]]
                set name ${cell}__e$n$tag
                set vb $body
                lset vb $i [regsub -nocase "(\\s)$dim=\\S+" [lindex $body $i] "\\1$dim=$nv"]
                lappend variants $name $vb
                lappend lines "variant $name $n $side $nv"
            }
        }
    }
    if {!$devices} { die "no transistor of the kit's binned models in $cell ($spice)" }

    # every subckt: the cell and its variants, each with sources of its own
    file mkdir $outdir
    set V {}
    foreach {name vb} $variants { lappend V ".subckt $name [join $ports]" {*}$vb ".ends $name" "" }
    set vfile [file join $outdir variants.spice.tmp]
    set fh [open $vfile w]; puts $fh "* bin_edges.tcl: $cell, each device on a model-bin edge one grid step either side"; puts $fh [join $V \n]; close $fh
    set D [list "* bin_edges: parked leakage of $cell and its variants at $cname" ".lib $models $section" \
               ".include [file normalize $spice]" ".include [file normalize $vfile]" ".temp $temp"]
    lappend D ".param vdd=$vdd [join [lmap e $enables {string cat g_[string tolower $e]=0}]]"
    set subs [list $cell {*}[dict keys $variants]]
    set k 0
    foreach s $subs {
        incr k
        lappend D "vpwr$k pwr$k 0 $vdd" "vpb$k pb$k 0 $vdd" "vclk$k clk$k 0 0"
        foreach e $enables { set l [string tolower $e]; lappend D "v$l$k $l$k 0 {vdd*g_$l}" }
        set map [dict create CLK clk$k GATE gate$k SCE sce$k GCLK gclk$k VPWR pwr$k VPB pb$k VGND 0 VNB 0]
        lappend D "x$k [join [lmap p $ports {dict get $map $p}]] $s"
    }
    lappend D ".option gmin=1e-18 abstol=1e-18" ".control"
    set states {}
    set ne [llength $enables]
    for {set code 0} {$code < (1 << $ne)} {incr code} {
        set lv {}
        for {set j 0} {$j < $ne} {incr j} { lappend lv [expr {($code >> ($ne - 1 - $j)) & 1}] }
        set when "!CLK"
        foreach e $enables f $lv { append when & [expr {$f ? "" : "!"}] $e }
        lappend states $when $lv
        foreach e $enables f $lv { lappend D "alterparam g_[string tolower $e]=$f" }
        lappend D "reset" "op" "echo STATE $code"
        set k 0
        foreach s $subs {
            incr k
            lappend D "print v(gclk$k) i(vpwr$k) i(vpb$k) [join [lmap e $enables {string cat i(v [string tolower $e] $k )}]]"
        }
    }
    lappend D "echo EDGES_DONE" ".endc" ".end"
    set out [char::run_ngspice $outdir edges $D]
    if {[string first "\nEDGES_DONE" $out] < 0} { die "ngspice did not finish (see [file join $outdir edges.log])" }
    set val {}
    set st ""
    foreach line [split $out \n] {
        if {[regexp {^STATE (\S+)} $line -> st]} continue
        if {$st ne "" && [regexp {^\s*([vi]\([a-z0-9]+\))\s*=\s*(\S+)} $line -> vec v]} { dict set val $st $vec $v }
    }
    set code -1
    foreach {when lv} $states {
        incr code
        set k 0
        foreach s $subs {
            incr k
            foreach vec [list v(gclk$k) i(vpwr$k) i(vpb$k) {*}[lmap e $enables {string cat i(v [string tolower $e] $k )}]] {
                if {![dict exists $val $code $vec] || ![string is double -strict [dict get $val $code $vec]]} {
                    die "no $vec of $s in state $when (see [file join $outdir edges.log])"
                }
                dict set val $when $vec [dict get $val $code $vec]
            }
            set g [dict get $val $when v(gclk$k)]
            if {abs($g) > 0.1 * $vdd} { die "$s: GCLK at [format %.3f $g] V with CLK low ($when)" }
            set p [expr {-$vdd * ([dict get $val $when i(vpwr$k)] + [dict get $val $when i(vpb$k)])}]
            foreach e $enables f $lv { set p [expr {$p - $f * $vdd * [dict get $val $when i(v[string tolower $e]$k)]}] }
            if {$p <= 0} { die "$s: non-positive parked power [format %.3g $p] W ($when)" }
            lappend lines "parked $s $when [format %.6g $p]"
        }
    }
    file rename -force $vfile [file join $outdir variants.spice]
    set fh [open [file join $outdir edges.txt.tmp] w]
    puts $fh "# bin_edges.tcl: $cell at $cname on [file tail $spice]; $devices devices, $n on a model-bin edge; W in um, power in W"
    puts $fh "models $mset"
    puts $fh [join $lines \n]
    close $fh
    file rename -force [file join $outdir edges.txt.tmp] [file join $outdir edges.txt]
    puts "bin_edges: PASS $cell $cname: $n of $devices devices on a model-bin edge, [expr {[llength $subs] - 1}] variants"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    edges::main $argv
}
