# device_leak.tcl - the kit's model sets device by device, at one corner under one set:
# the off current of every transistor size that occurs in the gates' extractions, and each
# gate's parked states with the power each of its transistors dissipates.
#
# Usage:
#   tclsh scripts/device_leak.tcl <corner> <set> <outdir> <cell>=<rc.spice>...
#
#   <corner>  a corner of tech/corners.tcl; <set> one of its model sets
#   <cell>    a clock gate (ports CLK GATE [SCE] GCLK VPWR VGND VPB VNB) in <rc.spice>
#
# One deck (the characteriser's batch launcher, in the kit's mode; gmin = abstol = 1e-18)
# holds a probe transistor of every size (device, W, L) and every gate, each with sources
# of its own:
#   off current  the probe off at full Vds: gate, source and body at the rail its
#                channel would conduct to (0 for an nFET, VDD for a pFET), drain at the
#                other; the current its drain source delivers (channel, GIDL and drain
#                junction alike), in A
#   parked       each gate with CLK low and every level of its enables, by `op` (the
#                latch is transparent, so the state has one DC solution): the power VPWR,
#                VPB and the enables deliver, in W, as bin_edges.tcl writes it
#   dissipation  in the same solution, per transistor, the power its channel, its two
#                junctions, GIDL, GISL and impact ionisation take (ngspice `show`), in W, in
#                three terms and their sum:
#                  channel   |id vds|
#                  junction  |ibd vbd| + |ibs vbs|
#                  GIDL      |(igidl + isub) vdb| + |igisl vsb| (impact ionisation, isub,
#                            flows drain to body as GIDL does, so it is counted with it)
#                  total     channel + junction + GIDL
#                The power the gate draws is what its devices dissipate (its resistors take
#                none at these currents): the sum of the totals must come within $balance of
#                the parked power, or the attribution is not trusted and the run fails.
#   GIDL off     the probe's |igidl| + |igisl| in the off-current state, in A: off at full
#                Vds is where GIDL is greatest, so 0 there means that size's model card at
#                the corner has no GIDL term (the kit's nFET cards set agidl = 0). `show`
#                prints igidl and igisl for every BSIM4 device; a device without them is an
#                error, never a zero.
# `show` writes into a file of its own per state (show.<gate level><sce level>.txt): in the
# log ngspice's notes on stderr land mid-line, as stdout is block-buffered.
# Writes into <outdir>: devices.txt (its first line names the columns; "corner", "models",
# "vdd"; "device <model> <w> <l> <off A> <GIDL off A> <cell>..." per size; "parked <cell>
# <when> <W>"; "dev <cell> <when> <instance> <model> <w> <l> d=<net> g=<net> s=<net>
# <channel W> <junction W> <GIDL W> <total W>") and <cell>.parked.txt ("models <set>" and
# that gate's parked lines, which edges_check.tcl compares with the bench under the set).
# Exits 1 with a one-line message on bad input or a failed run; nothing is written then.

source [file join [file dirname [file normalize [info script]]] characterize.tcl]

namespace eval devleak {
    variable balance 0.05   ;# the devices' dissipation against the gate's parked power
}

proc devleak::die {msg} { puts "device_leak: FAIL $msg"; exit 1 }

# The library of a model set of tech/corners.tcl.
proc devleak::models {mset} {
    if {[catch {kit::model_lib $mset} lib]} { die $lib }
    return $lib
}

# A gate's subckt: {ports transistors}, a transistor {instance model w l d g s}; nets
# without their R-extraction piece suffix.
proc devleak::read_gate {spice cell} {
    if {![file readable $spice]} { die "no netlist $spice" }
    if {[catch {spice::check $spice $cell} err]} { die $err }
    lassign [char::subckt_body $spice $cell] ports body
    if {![llength $ports]} { die "no .subckt $cell in $spice" }
    foreach p {CLK GATE GCLK VPWR VGND VPB VNB} {
        if {$p ni $ports} { die "$cell has no $p port: not a clock gate (ports: $ports)" }
    }
    set devs {}
    foreach line $body {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $w 0]] || ![string match sky130_fd_pr__*fet* [lindex $w 5]]} continue
        set par {}
        foreach t [lrange $w 6 end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $t -> k v]} { dict set par [string tolower $k] $v }
        }
        foreach k {w l} {
            if {![dict exists $par $k] || ![string is double -strict [dict get $par $k]]} { die "[lindex $w 0] of $cell has no numeric $k" }
        }
        set nets [lmap x [lrange $w 1 3] {regsub {\.[tn][0-9]+$} $x {}}]
        lappend devs [list [lindex $w 0] [lindex $w 5] [dict get $par w] [dict get $par l] {*}$nets]
    }
    if {![llength $devs]} { die "no transistor of the kit in $cell ($spice)" }
    return [list $ports $devs]
}

# `show` output -> dict device-name -> dict parameter -> value.
proc devleak::parse_show {lines} {
    set res {}
    set names {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq "device"} { set names [lrange $w 1 end]; continue }
        if {![llength $names] || [llength $w] != [llength $names] + 1} continue
        foreach n $names v [lrange $w 1 end] {
            if {[string is double -strict $v]} { dict set res $n [lindex $w 0] $v }
        }
    }
    return $res
}

# The power a transistor dissipates, from its `show` parameters (W): {channel junction GIDL}.
proc devleak::terms {p} {
    foreach k {id ibd ibs igidl igisl isub vgs vds vbs} {
        if {![dict exists $p $k]} { return -code error "no $k" }
    }
    dict with p {
        set vdb [expr {$vds - $vbs}]
        return [list [expr {abs($id * $vds)}] [expr {abs($ibd * $vdb) + abs($ibs * $vbs)}] \
            [expr {abs(($igidl + $isub) * $vdb) + abs($igisl * $vbs)}]]
    }
}
# ... and their sum (W).
proc devleak::dissipation {p} {
    lassign [terms $p] c j g
    return [expr {$c + $j + $g}]
}
# A probe's GIDL and GISL current (A).
proc devleak::gidl_current {p} {
    foreach k {igidl igisl} {
        if {![dict exists $p $k]} { return -code error "no $k" }
    }
    return [expr {abs([dict get $p igidl]) + abs([dict get $p igisl])}]
}

# Do the transistors' dissipations (sum, W) account for the gate's parked power p (W)?
proc devleak::balanced {sum p} {
    variable balance
    expr {abs($sum - $p) <= $balance * $p}
}

proc devleak::main {argv} {
    if {[llength $argv] < 4} { die "usage: tclsh device_leak.tcl <corner> <set> <outdir> <cell>=<rc.spice>..." }
    set argv [lassign $argv cname mset outdir]
    if {[catch {kit::corner $cname} c]} { die $c }
    lassign $c section temp vdd
    if {$mset eq ""} { die "no model set given" }
    set models [models $mset]

    # the gates and every transistor size in them
    set gates {}
    set sizes {}
    foreach a $argv {
        if {![regexp {^([^=]+)=(.+)$} $a -> cell spice]} { die "'$a' is not <cell>=<rc.spice>" }
        lassign [read_gate $spice $cell] ports devs
        dict set gates $cell [list [file normalize $spice] $ports $devs]
        foreach d $devs {
            lassign $d - model w l
            set key [list $model [format %g $w] [format %g $l]]
            if {![dict exists $sizes $key] || $cell ni [dict get $sizes $key]} { dict lappend sizes $key $cell }
        }
    }
    set sizes [dict create {*}[lsort -stride 2 -index 0 $sizes]]

    set D [list "* device_leak: every transistor size off, and the gates parked, at $cname under the $mset model set" \
        ".lib $models $section" {*}[lmap g [dict keys $gates] {string cat ".include " [lindex [dict get $gates $g] 0]}] ".temp $temp" \
        ".param vdd=$vdd g_gate=0 g_sce=0" "vhi hi 0 $vdd"]
    set k 0
    foreach key [dict keys $sizes] {
        lassign $key model w l
        incr k
        if {[string match *pfet* $model]} {
            lappend D "vd$k d$k 0 0" "xp$k d$k hi hi hi $model w=$w l=$l"
        } else {
            lappend D "vd$k d$k 0 $vdd" "xp$k d$k 0 0 0 $model w=$w l=$l"
        }
    }
    set j 0
    foreach cell [dict keys $gates] {
        lassign [dict get $gates $cell] - ports
        incr j
        lappend D "vpwr$j pwr$j 0 $vdd" "vpb$j pb$j 0 $vdd" "vclk$j clk$j 0 0" "vgate$j gate$j 0 {vdd*g_gate}" "vsce$j sce$j 0 {vdd*g_sce}"
        set map [dict create CLK clk$j GATE gate$j SCE sce$j GCLK gclk$j VPWR pwr$j VPB pb$j VGND 0 VNB 0]
        lappend D "xg$j [join [lmap p $ports {dict get $map $p}]] $cell"
    }
    lappend D ".option gmin=1e-18 abstol=1e-18" ".control" "set num_threads=1"
    set states {0 0 1 0 0 1 1 1}
    foreach {g s} $states {
        lappend D "alterparam g_gate=$g" "alterparam g_sce=$s" "reset" "op" "echo STATE $g $s"
        if {$g == 0 && $s == 0} {
            set probes {}
            for {set i 1} {$i <= [dict size $sizes]} {incr i} { lappend probes i(vd$i) }
            lappend D "print [join $probes]"
        }
        set j 0
        foreach cell [dict keys $gates] {
            incr j
            lappend D "print v(gclk$j) i(vpwr$j) i(vpb$j) i(vgate$j) i(vsce$j)"
        }
        lappend D "show m : id ibd ibs igidl igisl isub vgs vds vbs > show.$g$s.txt" "echo END_STATE"
    }
    lappend D "echo DEVICES_DONE" ".endc" ".end"
    foreach {g s} $states { file delete [file join $outdir show.$g$s.txt] }
    set out [split [char::run_ngspice $outdir devices $D] \n]
    if {[lsearch -exact $out DEVICES_DONE] < 0} { die "ngspice did not finish (see [file join $outdir devices.log])" }

    set lines [list "corner $cname" "models $mset" "vdd $vdd"]
    set val {}
    set st ""
    foreach line $out {
        if {[regexp {^STATE (\S+) (\S+)} $line -> g s]} { set st "$g $s"; continue }
        if {$line eq "END_STATE"} {
            set f [file join $outdir show.[join $st {}].txt]
            if {![file readable $f]} { die "ngspice wrote no $f" }
            set fh [open $f]; dict set val $st show [parse_show [split [read $fh] \n]]; close $fh
            set st ""
            continue
        }
        if {$st eq ""} continue
        if {[regexp {^\s*([vi]\([a-z0-9]+\))\s*=\s*(\S+)} $line -> vec v]} { dict set val $st $vec $v }
    }
    # off currents
    set k 0
    foreach key [dict keys $sizes] {
        incr k
        if {![dict exists $val {0 0} i(vd$k)] || ![string is double -strict [dict get $val {0 0} i(vd$k)]]} {
            die "no current of the probe [join $key] (see [file join $outdir devices.log])"
        }
        set i [expr {abs([dict get $val {0 0} i(vd$k)])}]
        if {$i <= 0} { die "the probe [join $key] draws no current" }
        set show [dict get $val {0 0} show]
        set name [lsearch -inline -glob [dict keys $show] "m.xp$k.*"]
        if {$name eq ""} { die "ngspice showed no probe [join $key] (see [file join $outdir show.00.txt])" }
        if {[catch {gidl_current [dict get $show $name]} ig]} { die "the probe [join $key]: $ig" }
        lappend lines "device [join $key] [format %.6g $i] [format %.6g $ig] [join [dict get $sizes $key]]"
    }
    # each gate, parked
    set j 0
    set parked {}
    foreach cell [dict keys $gates] {
        lassign [dict get $gates $cell] - ports devs
        incr j
        set enables [expr {"SCE" in $ports ? {GATE SCE} : {GATE}}]
        foreach {g s} $states {
            if {"SCE" ni $enables && $s} continue
            set when "!CLK&[expr {$g ? {} : {!}}]GATE"
            if {"SCE" in $enables} { append when "&[expr {$s ? {} : {!}}]SCE" }
            set st "$g $s"
            foreach vec [list v(gclk$j) i(vpwr$j) i(vpb$j) i(vgate$j) i(vsce$j)] {
                if {![dict exists $val $st $vec] || ![string is double -strict [dict get $val $st $vec]]} {
                    die "no $vec of $cell in state $when (see [file join $outdir devices.log])"
                }
            }
            set gc [dict get $val $st v(gclk$j)]
            if {abs($gc) > 0.1 * $vdd} { die "$cell: GCLK at [format %.3f $gc] V with CLK low ($when)" }
            set p [expr {-$vdd * ([dict get $val $st i(vpwr$j)] + [dict get $val $st i(vpb$j)] + $g * [dict get $val $st i(vgate$j)] + $s * [dict get $val $st i(vsce$j)])}]
            if {$p <= 0} { die "$cell: non-positive parked power [format %.3g $p] W ($when)" }
            lappend lines "parked $cell $when [format %.6g $p]"
            dict lappend parked $cell "parked $cell $when [format %.6g $p]"
            # the dissipation of each transistor; show names a device m.<instance path>.<model>
            set show [dict get $val $st show]
            set sum 0
            foreach d $devs {
                lassign $d inst model w l dn gn sn
                set name [lsearch -inline -glob [dict keys $show] "m.xg$j.[string tolower $inst].*"]
                if {$name eq ""} { die "$cell: ngspice showed no transistor $inst in state $when (see [file join $outdir show.$g$s.txt])" }
                if {[catch {terms [dict get $show $name]} tm] || [catch {dissipation [dict get $show $name]} pd]} {
                    die "$cell $inst in state $when: $tm"
                }
                set sum [expr {$sum + $pd}]
                lappend lines "dev $cell $when $inst $model $w $l d=$dn g=$gn s=$sn [join [lmap x $tm {format %.6g $x}]] [format %.6g $pd]"
            }
            if {![balanced $sum $p]} {
                die "$cell in state $when: its transistors dissipate [format %.4g $sum] W of the [format %.4g $p] W it draws"
            }
        }
    }
    file mkdir $outdir
    dict for {cell pl} $parked {
        set fh [open [file join $outdir $cell.parked.txt.tmp] w]
        puts $fh "# device_leak.tcl: $cell parked at $cname under the $mset model set; W"
        puts $fh "models $mset"
        puts $fh [join $pl \n]
        close $fh
    }
    set fh [open [file join $outdir devices.txt.tmp] w]
    puts $fh "# device_leak.tcl: [dict size $sizes] transistor sizes and [dict size $gates] gates at $cname under the $mset model set; W, L in um, A, W. Columns: device <model> <w> <l> <off A> <GIDL off A> <cell>...; parked <cell> <when> <W>; dev <cell> <when> <instance> <model> <w> <l> d=<net> g=<net> s=<net> <channel W> <junction W> <GIDL W> <total W>"
    puts $fh [join $lines \n]
    close $fh
    foreach cell [dict keys $parked] { file rename -force [file join $outdir $cell.parked.txt.tmp] [file join $outdir $cell.parked.txt] }
    file rename -force [file join $outdir devices.txt.tmp] [file join $outdir devices.txt]
    puts "device_leak: PASS $cname ($mset models): [dict size $sizes] transistor sizes, [dict size $gates] gates"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    devleak::main $argv
}
