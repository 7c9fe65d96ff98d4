# bench.tcl - the study's bench: one latch-based clock gate on its Magic R+C extraction,
# measured in ngspice sessions that this script drives command by command through a pipe
# (`ngspice -p`), one per deck (a second deck read into one session loads the models
# several times slower than the first): the transient deck (the KLU solver), then the
# leakage deck (Sparse) and the bin-edge variants' deck (-variants; Sparse). It is
# written apart from characterize.tcl: its decks, waveforms, measurements and port
# mapping share no code with it (only tech/corners.tcl, from scripts/kit.tcl the kit's
# model path and ngspice's mode, and the netlist reader scripts/spice_read.tcl, which only
# checks the netlist before a deck includes it), so a characteriser error shows as a
# disagreement instead of being committed twice.
#
# Usage:
#   tclsh scripts/bench.tcl <cell> <corner> <rc.spice> <out.txt> -def <definition.tcl>
#       ?-variants <variants.spice>? ?-models <set>?
#
#   <cell>      subckt name in <rc.spice>; ports by name: CLK GATE [SCE] GCLK VPWR VGND VPB VNB
#   <corner>    a corner of tech/corners.tcl
#   -def F      the cell's definition: only def(latch_node) is read (the node the noise
#               pulse goes into; after R-extraction any piece <node>.t<n>/.n<n> of it)
#   -variants F a netlist of variants of the cell (bin_edges.tcl: one device one grid step
#               off a model-bin edge), each a subckt with the cell's ports: the leakage of
#               each in every parked state (CLK low), by the DC solution from the cell's
#               walk of that state ("vleak" lines)
#   -models S   a model set of tech/corners.tcl (default: the primary set). Under the
#               second set the bench measures what the study's table compares under both:
#               leak, delay and transition at $second_pts, cap, and cons at
#               $second_cons_pts; no load sweep, sense, energy, glitch, noise or variants.
#               The result's "models" line names the set.
#
# What it measures (conditions stated here are the ones docs/compare.md quotes):
#   delay    CLK->GCLK cell_rise/cell_fall (50%->50%) and GCLK rise/fall transition
#            (20-80%) with GATE high, SCE low, at $pts (slew ns, load pF) and CLK->GCLK
#            delay at slew $sweep_slew against $sweep_loads. Input ramps are linear; a
#            slew is their 20-80% time.
#   sense    from the middle point: GCLK follows CLK up and down -> positive_unate.
#   cap      charge a pin's source delivers over a $cap_slew ns ramp and $cap_win ns of
#            settling, over VDD: CLK with GATE low and with GATE high (SCE low); GATE and
#            SCE with CLK low, the other enable low. Rise and fall.
#   cons     setup/hold of each enable (the other low) against CLK rising, rise and fall,
#            at $cons_pts (CLK slew, enable slew), load $cons_load pF. An enable edge
#            that must let the pulse through passes when GCLK crosses 90% VDD no later
#            than 1.1 x the settled CLK(50%)->GCLK(90%) time (the enable risen $xhi ns
#            before) and stays above 90% until CLK falls; one that must gate it passes
#            when GCLK stays below 10% VDD throughout. A trial starts from the DC state, its
#            first ramp $cons_lead s in, and ends at its first failing time point. Each
#            constraint: a passing and a failing offset found around a guess (at the first
#            point 0 for the setup rise, then what the constraints before it give; after it
#            the point before), within [$xlo, $xhi] ns, then the bracket narrowed to
#            $cons_tol ns by regula falsi on GCLK's level at the bound (a setup rise) or
#            by splitting it $cons_split of the way from the failing end (the others).
#            The reported value is the passing end of the bracket, so it lies within
#            $cons_tol ns of the constraint; the line "resolution cons <s>" before the
#            cons lines states that bracket in seconds (under either model set).
#   leak     every input and latch state: a $leak_walk s transient walks the cell into
#            it (CLK ramps to its level with the enables at the latching value, then the
#            enables ramp to their final levels; GCLK must hold its level; gear, gmin
#            1e-18, abstol 1e-15), then the DC solution from there in the leakage deck
#            (`op` with the latch node's .nodeset at its walked voltage, gmin = abstol =
#            1e-18; it must stay in the walked state). The walk, not a DC sweep: in the
#            kit's mode (hsa) a DC sweep does not continue from its last point. Each
#            variant in the parked states by the DC solution from the cell's walk, in a deck
#            of its own.
#            Power delivered by VPWR, by VPB, by the input sources (CLK, GATE,
#            SCE), and their total, in W. States are named as Liberty `when`s, IQ being
#            the latched GATE | SCE.
#   energy   per CLK cycle (period $e_period ns, slews $e_slew ns, GCLK into $e_load pF),
#            third cycle, with GATE high (GCLK toggles) and GATE low (gated): what VPWR
#            and VPB deliver, and VDD x the charge the CLK source delivers while rising.
#   glitch   CLK high for $gl_high ns after latching q; GATE (and SCE) toggle with
#            $e_slew ns slews; GCLK must stay within 10% VDD of q's rail.
#   noise    for GATE g: the transient starts from the DC state with CLK low (parked),
#            stays parked $park ns, a charge $qnoise C is injected into the latch node
#            half-way through the park and again after CLK rose and GATE turned to !g,
#            each pushing it towards the other rail ($q_edge ps edges, $q_flat ps top).
#            GCLK must stay low while parked and at g's rail while CLK is high.
#   qcrit    the smallest charge, injected the same way after CLK rose and GATE turned,
#            that flips GCLK: from $q_first C by factors of 2 (at most $qmax C) to a
#            charge that does not flip it and one that does, then bisection to $q_tol of
#            the charge; each run ends at its first failing time point.
#
# Writes <out.txt> (one figure per line, SI units) only when every step succeeded; the
# session logs go to <out.txt minus .txt>.run/ (bench.log, leak.log, variants.log).
# Exits 1 with a one-line message on a cell that is not a clock gate, an unknown corner,
# a missing netlist, definition or variants netlist, variants whose ports are not the
# cell's, or any measurement that fails; an existing <out.txt> is then left as it was.
# Before ngspice runs, the netlist and each variant are read whole by spice_read.tcl
# (missing, empty, cut short, a line that does not read: one line naming it), and the
# definition must read (not empty, no Tcl error) and give def(latch_node), a node of the
# cell's subckt.

# the corner table, the kit's model path and ngspice's mode, and the netlist reader: the
# only code shared with characterize.tcl
source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] spice_read.tcl]

namespace eval bench {
    variable step       4e-12        ;# transient step and max internal step (s)
    variable pts        {{0.05 0.005} {0.2 0.02} {1.5 0.1} {0.15 0.008}}
    variable mid_pt     {0.15 0.008} ;# the timing-sense run
    variable sweep_slew 0.05
    variable sweep_loads {0.0005 0.002 0.005 0.01 0.02 0.05 0.1}
    variable cap_slew   0.05
    variable cap_win    3.0
    variable cons_pts   {{0.05 0.05} {0.15 0.15}}
    variable second_pts {{0.05 0.005} {0.2 0.02}} ;# under the second model set: the table's two delay points
    variable second_cons_pts {{0.05 0.05}}        ;#   and its first constraint point
    variable cons_load  0.008        ;# pF on GCLK in setup/hold trials: the Liberty's (characterize.tcl)
    variable xlo        -1.5
    variable xhi        2.0
    variable cons_wide  0.25         ;# setup/hold: the first bracket at the first point (ns)
    variable cons_guess 0.15         ;#   and around a guess from the constraints before (ns)
    variable cons_near  0.02         ;#   and around the point before (ns)
    variable cons_tol   2.5e-4       ;#   the final bracket (ns)
    variable cons_split 0.3          ;#   a verdict-only trial this far from the failing end
    variable cons_trials 40          ;#   trials per constraint at most
    variable cons_lead  0.05e-9      ;#   the first ramp starts this far into a trial (s)
    variable tc_high    2.5e-9       ;# CLK high after its ramp (s)
    variable settled    0.01         ;# delay runs: GCLK within this of a rail (x VDD) before each CLK edge
    variable settle_tries 3          ;#   the wait doubled at most this often until it is
    variable e_period   10.0
    variable e_slew     0.05
    variable e_load     0.005
    variable gl_high    6.0
    variable park       100.0
    variable qnoise     5e-15
    variable q_edge     20
    variable q_flat     100
    variable qmax       500e-15
    variable q_first    8e-15        ;# qcrit: the first charge tried (C)
    variable q_tol      0.005        ;#   and the final bracket, relative
    variable leak_walk  50e-9        ;# the transient that walks the cell into a leakage state (s)
    variable chan       ""
    variable log        ""
}

proc bench::die {msg} {
    variable chan
    if {$chan ne ""} { catch {puts $chan quit; flush $chan}; catch {close $chan} }
    puts "bench: FAIL $msg"
    exit 1
}

# ---- inputs ------------------------------------------------------------------------

proc bench::corner {name} {
    if {[catch {kit::corner $name} c]} { die $c }
    return $c
}

# The model set of a role (primary, second).
proc bench::model_set {role} {
    if {[catch {kit::model_set $role} s]} { die $s }
    return $s
}

# The model set the bench runs under (-models; "": the primary set) and its library:
# {set library}.
proc bench::models {mset} {
    if {$mset eq ""} { set mset [model_set primary] }
    if {[catch {kit::model_lib $mset} f]} { die $f }
    return [list $mset $f]
}

# The subckt of <cell>: {ports nodes}, continuation lines joined.
proc bench::read_subckt {spice cell} {
    set fh [open $spice]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set ports {}
    set nodes {}
    set inside 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $w 1] eq $cell}]
            if {$inside} { set ports [lsearch -all -inline -not [lrange $w 2 end] *=*] }
            continue
        }
        if {$head eq ".ends"} { set inside 0; continue }
        if {!$inside} continue
        switch -glob -- $head {
            x* { foreach n [lrange $w 1 4] { dict set nodes $n 1 } }
            r* - c* { foreach n [lrange $w 1 2] { dict set nodes $n 1 } }
        }
    }
    if {![llength $ports]} { die "no .subckt $cell in $spice" }
    return [list $ports [dict keys $nodes]]
}

# One simulator node of a labelled internal net (R-extraction splits it into pieces);
# <what> names where the label comes from and the netlist, for the message.
proc bench::latch_piece {nodes label what} {
    if {$label in $nodes} { return $label }
    set pieces [lsort -dictionary [lsearch -all -inline -regexp $nodes "^[string map {. \\.} $label]\\.\[nt\]\[0-9\]+\$"]]
    if {![llength $pieces]} { die "latch node '$label' $what" }
    return [lindex $pieces 0]
}

proc bench::latch_label {deffile} {
    if {$deffile eq ""} { die "no definition given (-def <definition.tcl>)" }
    if {![file readable $deffile]} { die "no definition file $deffile" }
    set fh [open $deffile]
    set text [read $fh]
    close $fh
    if {[string trim $text] eq ""} { die "the definition $deffile is empty" }
    set i [interp create -safe]
    if {[catch {$i eval $text} err]} { interp delete $i; die "the definition $deffile cannot be read: [lindex [split $err \n] 0]" }
    if {[catch {$i eval {set def(latch_node)}} label]} { interp delete $i; die "the definition $deffile sets no def(latch_node)" }
    interp delete $i
    if {[string trim $label] eq ""} { die "the definition $deffile gives an empty def(latch_node)" }
    return $label
}

# ---- the ngspice session -----------------------------------------------------------

proc bench::start {dir {name bench.log}} {
    variable chan; variable log
    file mkdir $dir
    set log [open [file join $dir $name] w]
    set cwd [pwd]
    cd $dir
    # HOME: the run folder. Interactive ngspice writes every command to ~/.ngspice_history
    # as it exits.
    set chan [open "|env HOME=[pwd] stdbuf -oL -eL ngspice -p -n [kit::ngspice_flags] 2>@1" r+]
    cd $cwd
    fconfigure $chan -buffering line
    send "set num_threads=1"
}

# End the session: ngspice quits, its goodbye goes to the log.
proc bench::finish {} {
    variable chan; variable log
    puts $chan quit
    flush $chan
    # let ngspice finish its exit before the pipe closes (at most 100 lines of goodbye)
    for {set n 0} {$n < 100 && [gets $chan line] >= 0} {incr n} { puts $log $line }
    catch {close $chan}
    close $log
    set chan ""
}

# Send one command, return its output lines (up to the echoed marker).
proc bench::send {command} {
    variable chan; variable log
    puts $log "> $command"
    puts $chan $command
    puts $chan "echo @@bench@@"
    set out {}
    while {1} {
        if {[gets $chan line] < 0} { die "ngspice ended during '$command' (see [file normalize bench.log])" }
        if {$line eq "@@bench@@"} break
        lappend out $line
        puts $log $line
    }
    foreach line $out {
        if {[regexp {Timestep too small|simulation\(s\) aborted|Error: no such vector|singular matrix|Error on line|could not find} $line]} {
            die "ngspice: '$line' after '$command'"
        }
    }
    return $out
}

# The value a `meas` or `print` reported for <name>, or "" when it failed.
proc bench::value {lines name} {
    foreach line $lines {
        if {[regexp "^\\s*[string map {( \\( ) \\) [ \\[ ] \\]} $name]\\s*=\\s*(\\S+)" $line -> v] &&
            [string is double -strict $v]} { return $v }
    }
    return ""
}

proc bench::meas {spec} {
    set name [lindex $spec 0]
    return [value [send "meas tran $spec"] $name]
}

proc bench::must {v what} {
    if {![string is double -strict $v]} { die "no $what measured" }
    return $v
}

# A PWL source: list of {t v} pairs (s, V) -> alter command.
proc bench::pwl {src pairs} {
    set flat {}
    foreach {t v} $pairs { lappend flat [format %.6g $t] [format %.6g $v] }
    send "alter @$src\[pwl\] = \[ [join $flat] \]"
}

proc bench::level {src v} { pwl $src [list 0 $v 1 $v] }

proc bench::tran {tstop {tmax ""}} {
    variable step
    if {$tmax eq ""} { set tmax $step }
    send "destroy all"
    send "tran $step $tstop 0 $tmax"
}

# Full ramp time (s) for a 20-80% slew in ns.
proc bench::ramp {slew} { expr {$slew * 1e-9 / 0.6} }

# ---- measurements --------------------------------------------------------------------

# The leakage deck: one instance x1<sfx> per {sfx subckt} of <instances>, each with sources
# of its own (names ending in sfx), all at the levels of the same parameters (CLK vdd*c,
# each enable vdd*f_<e>). The latch node of each instance has a .nodeset at nsv<sfx>.
proc bench::leak_deck {file title includes temp vdd enables ports net latch instances} {
    set D [list "* $title" {*}$includes ".temp $temp"]
    set P [list "vdd=$vdd" c=0]
    foreach e $enables { lappend P f_[string tolower $e]=0 }
    foreach {sfx sub} $instances { lappend P nsv$sfx=0 }
    lappend D ".param [join $P]"
    foreach {sfx sub} $instances {
        set x x1$sfx
        set vnet [dict map {p n} $net { expr {$n eq "0" ? 0 : "$n$sfx"} }]
        lappend D "vpwr$sfx vpwr$sfx 0 $vdd" "vpb$sfx vpb$sfx 0 $vdd" "vclk$sfx clk$sfx 0 {vdd*c}"
        foreach e $enables {
            set l [string tolower $e]
            lappend D "v$l$sfx $l$sfx 0 {vdd*f_$l}"
        }
        lappend D "cl$sfx gclk$sfx 0 5f" "$x [lmap p $ports {dict get $vnet $p}] $sub" ".nodeset v($x.$latch)={nsv$sfx}"
    }
    lappend D ".option gmin=1e-18 abstol=1e-18" ".end"
    set fh [open $file w]; puts $fh [join $D \n]; close $fh
}

# Every input and latch state: {clk final q} with final the enables' levels and q the
# latched level (- with CLK low), CLK low first.
proc bench::states {enables} {
    set out {}
    set n [llength $enables]
    foreach clk {0 1} {
        for {set code 0} {$code < (1 << $n)} {incr code} {
            set final {}
            for {set k 0} {$k < $n} {incr k} { lappend final [expr {($code >> ($n - 1 - $k)) & 1}] }
            foreach q [expr {$clk ? {0 1} : {-}}] { lappend out [list $clk $final $q] }
        }
    }
    return $out
}

# The levels of a state: CLK's, and each enable's latching (a) and final (f) level: GATE
# latches q and SCE 0 with CLK high; with CLK low the final levels themselves.
proc bench::levels {enables final q} {
    set out {}
    foreach e $enables f $final {
        lappend out $e [expr {$q eq "-" ? $f : ($e eq "GATE" ? $q : 0)}] $f
    }
    return $out
}

# The walk into every state (in the transient deck's session; the integration and
# tolerances of the leakage deck): CLK ramps to its level at 1-2 ns with the enables at
# their latching levels, then the enables ramp to their final levels at 3-4 ns, for
# $leak_walk s; GCLK must stay at the latched level from 5 ns on (the latch held).
# Returns a dict state -> the latch node's voltage at the end of the walk.
proc bench::walks {vdd enables latch} {
    variable leak_walk
    set walked {}
    send "option method=gear gmin=1e-18 abstol=1e-15"
    foreach s [states $enables] {
        lassign $s clk final q
        set what "state CLK=$clk $enables=$final latched=$q"
        set c [expr {$clk * $vdd}]
        pwl vclk [list 0 0 1e-9 0 2e-9 $c 1 $c]
        foreach {e a f} [levels $enables $final $q] {
            set va [expr {$a * $vdd}]
            set vf [expr {$f * $vdd}]
            pwl v[string tolower $e] [list 0 $va 3e-9 $va 4e-9 $vf 1 $vf]
        }
        send "destroy all"
        send "tran [expr {$leak_walk / 500}] $leak_walk"
        set want [expr {$clk && $q eq "1" ? $vdd : 0}]
        set lo [must [meas "glo min v(gclk) from=5e-9 to=$leak_walk"] "GCLK minimum in $what"]
        set hi [must [meas "ghi max v(gclk) from=5e-9 to=$leak_walk"] "GCLK maximum in $what"]
        if {abs($lo - $want) > 0.1 * $vdd || abs($hi - $want) > 0.1 * $vdd} {
            die "leakage: GCLK between [format %.3f $lo] and [format %.3f $hi] V in $what (latch did not hold)"
        }
        dict set walked $s [must [meas "vl find v(x1.$latch) at=$leak_walk"] "latch node at the end of the walk in $what"]
    }
    send "option method=trap gmin=1e-12 abstol=1e-12"
    return $walked
}

# The DC solution of the states with CLK at a level of clks, for the instances sfxs of a
# leakage deck (sourced): the sources at their final levels, every latch node's .nodeset at
# the cell's walked voltage of the state, `op` with gmin = abstol = 1e-18; GCLK and the
# latch node must still be where the walk left them. Returns a dict sfx -> list of {when
# pvpwr pvpb pin ptotal}.
proc bench::leak_ops {vdd enables latch walked sfxs clks} {
    set res {}
    foreach s [states $enables] {
        lassign $s clk final q
        if {$clk ni $clks} continue
        set what "state CLK=$clk $enables=$final latched=$q"
        set params [list c=$clk]
        foreach {e a f} [levels $enables $final $q] { lappend params f_[string tolower $e]=$f }
        set w [dict get $walked $s]
        foreach sfx $sfxs { lappend params nsv$sfx=[format %.6g $w] }
        foreach p $params { send "alterparam $p" }
        send "reset"
        send "option gmin=1e-18 abstol=1e-18"
        send "destroy all"
        send "op"
        set want [expr {$clk && $q eq "1" ? $vdd : 0}]
        foreach sfx $sfxs {
            set x x1$sfx
            set got {}
            foreach vec [list v(gclk$sfx) v($x.$latch) i(vpwr$sfx) i(vpb$sfx) i(vclk$sfx) {*}[lmap e $enables {string cat "i(v" [string tolower $e] $sfx ")"}]] {
                set v [value [send "print $vec"] $vec]
                if {$v eq ""} { die "leakage: no $vec in $what" }
                dict set got $vec $v
            }
            set g [dict get $got v(gclk$sfx)]
            set l [dict get $got v($x.$latch)]
            if {abs($g - $want) > 0.1 * $vdd || abs($l - $w) > 0.1 * $vdd} {
                die "leakage: the DC solution left the walked state in $what (GCLK$sfx [format %.3f $g] V, latch node [format %.3f $l] V, walked to [format %.3f $w] V)"
            }
            set pvpwr [expr {-$vdd * [dict get $got i(vpwr$sfx)]}]
            set pvpb  [expr {-$vdd * [dict get $got i(vpb$sfx)]}]
            set pin   [expr {-$clk * $vdd * [dict get $got i(vclk$sfx)]}]
            foreach e $enables f $final {
                set pin [expr {$pin - $f * $vdd * [dict get $got i(v[string tolower $e]$sfx)]}]
            }
            set when [expr {$clk ? "CLK" : "!CLK"}]
            foreach e $enables f $final { append when & [expr {$f ? "" : "!"}] $e }
            if {$q ne "-"} { append when & [expr {$q ? "" : "!"}] IQ }
            dict lappend res $sfx [list $when $pvpwr $pvpb $pin [expr {$pvpwr + $pvpb + $pin}]]
        }
    }
    return $res
}

# Whether a GCLK level v (V) has settled: within $settled x VDD of a rail.
proc bench::at_rail {v vdd} {
    variable settled
    expr {min(abs($v), abs($v - $vdd)) <= $settled * $vdd}
}

# CLK pulse at slew s (ns) into load c (pF), GATE high: {rise fall rtr ftr v_before v_high v_after}.
# GCLK must have settled (within $settled x VDD of a rail) before CLK falls and at the end,
# or the fall is timed from a level short of the rail: a slow GCLK gets the wait doubled, at
# most $settle_tries times.
proc bench::delay_run {vdd slew load} {
    variable settle_tries
    set r [ramp $slew]
    set t0 0.05e-9
    # after each CLK ramp GCLK gets 4 ns at loads from 0.05 pF, less below (1 ns at 0)
    set wait [expr {4e-9 * min(1.0, 0.25 + 15 * $load)}]
    for {set try 0} {1} {incr try} {
        set width [expr {$r + $wait}]
        set tf [expr {$t0 + $r + $width}]
        set tstop [expr {$tf + $r + $wait}]
        send "alter cl = [expr {$load * 1e-12}]"
        pwl vclk [list 0 0 $t0 0 [expr {$t0 + $r}] $vdd $tf $vdd [expr {$tf + $r}] 0 $tstop 0]
        tran $tstop
        set vh [must [meas "vh find v(gclk) at=[expr {$tf - 0.1e-9}]"] "GCLK level before CLK falls"]
        set va [must [meas "va find v(gclk) at=[expr {$tstop - 0.1e-9}]"] "GCLK level at the end"]
        if {[at_rail $vh $vdd] && [at_rail $va $vdd]} break
        if {$try == $settle_tries} {
            die [format "GCLK has not settled at %s ns / %s pF after %.3g ns (%.3f V before CLK falls, %.3f V at the end)" $slew $load [expr {$wait * 1e9}] $vh $va]
        }
        set wait [expr {2 * $wait}]
    }
    set h [expr {$vdd / 2}]
    set out {}
    lappend out [meas "cr trig v(clk) val=$h rise=1 targ v(gclk) val=$h rise=1"]
    lappend out [meas "cf trig v(clk) val=$h fall=1 targ v(gclk) val=$h fall=1"]
    lappend out [meas "rt trig v(gclk) val=[expr {0.2 * $vdd}] rise=1 targ v(gclk) val=[expr {0.8 * $vdd}] rise=1"]
    lappend out [meas "ft trig v(gclk) val=[expr {0.8 * $vdd}] fall=1 targ v(gclk) val=[expr {0.2 * $vdd}] fall=1"]
    lappend out [meas "vb find v(gclk) at=[expr {$t0 * 0.5}]"]
    lappend out $vh $va
    return $out
}

# Charge of a pin's source over a rise and a fall: {Crise Cfall} (F).
proc bench::pin_cap {vdd src} {
    variable cap_slew; variable cap_win
    set r [ramp $cap_slew]
    set t1 0.15e-9
    set t2 [expr {$t1 + $r + $cap_win * 1e-9}]
    set tstop [expr {$t2 + $r + $cap_win * 1e-9}]
    pwl $src [list 0 0 $t1 0 [expr {$t1 + $r}] $vdd $t2 $vdd [expr {$t2 + $r}] 0 $tstop 0]
    tran $tstop
    set qr [must [meas "qr integ i($src) from=[expr {$t1 - 0.1e-9}] to=[expr {$t2 - 0.1e-9}]"] "charge of $src"]
    set qf [must [meas "qf integ i($src) from=[expr {$t2 - 0.1e-9}] to=$tstop"] "charge of $src"]
    # the source delivers -i: rising it gives charge (qr < 0), falling it takes it back
    return [list [expr {-$qr / $vdd}] [expr {$qf / $vdd}]]
}

# One setup/hold trial. src: the enable's source; kind setup|hold; edge rise|fall of the
# enable; x (ns): setup -> its 50% x before CLK's 50%, hold -> x after; bound (s): how late
# after CLK's 50% GCLK may cross 90%. Returns {verdict margin}: 1 on pass, and how far
# GCLK was from failing (V; > 0 on pass). The trial starts from the DC state
# with the inputs at their starting levels, the first ramp $cons_lead s in; it ends at
# the first time point that fails it (`stop when`), which the verdict then reads.
proc bench::cons_trial {vdd src kind edge sc sp bound x} {
    variable tc_high; variable cons_lead
    set rc [ramp $sc]
    set rp [ramp $sp]
    set dx [expr {($kind eq "setup" ? -$x : $x) * 1e-9}]
    set tc [expr {$cons_lead + max($rc / 2, $rp / 2 - $dx)}]
    set tcfall [expr {$tc + $rc / 2 + $tc_high}]
    set tstop [expr {$tcfall + $rc + 0.3e-9}]
    pwl vclk [list 0 0 [expr {$tc - $rc / 2}] 0 [expr {$tc + $rc / 2}] $vdd $tcfall $vdd [expr {$tcfall + $rc}] 0 [expr {$tstop + 1e-9}] 0]
    set tp [expr {$tc + $dx}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] p0 p1
    pwl $src [list 0 $p0 [expr {$tp - $rp / 2}] $p0 [expr {$tp + $rp / 2}] $p1 [expr {$tstop + 1e-9}] $p1]
    set hi [expr {0.9 * $vdd}]
    set lo [expr {0.1 * $vdd}]
    if {($kind eq "setup") == ($edge eq "rise")} {
        # GCLK must pulse: it fails once below 90% later than the bound. The margin: GCLK
        # at the bound less 90%, of the sign of the verdict.
        send "stop when time > [expr {$tc + $bound}] when v(gclk) < $hi"
        tran $tstop
        send "delete all"
        set vb [must [meas "vb find v(gclk) at=[expr {$tc + $bound}]"] "GCLK at the bound"]
        set tx [meas "tx when v(gclk)=$hi rise=1"]
        set ok 0
        if {$tx ne "" && $tx <= $tc + $bound} {
            set vmin [must [meas "vmin min v(gclk) from=$tx to=[expr {$tcfall + $rc / 2}]"] "GCLK minimum"]
            set ok [expr {$vmin >= $hi}]
        }
        return [list $ok [expr {$ok ? max($vb - $hi, 1e-9) : min($vb - $hi, -1e-9)}]]
    }
    # GCLK must stay gated: it fails once at or above 10%
    send "stop when v(gclk) >= $lo"
    tran $tstop
    send "delete all"
    set vmax [must [meas "vmax max v(gclk) from=0 to=$tstop"] "GCLK maximum"]
    return [list [expr {$vmax < $lo}] [expr {$lo - $vmax}]]
}

# The settled CLK(50%) -> GCLK(90%) time (s) at CLK slew sc: the enable src rose $xhi ns
# before CLK, GCLK must pulse.
proc bench::cons_nominal {vdd pin src sc sp} {
    variable xhi; variable cons_lead; variable tc_high
    set rc [ramp $sc]
    set rp [ramp $sp]
    set te [expr {$cons_lead + $rp / 2}]
    set tc [expr {$te + $xhi * 1e-9}]
    set tcfall [expr {$tc + $rc / 2 + $tc_high}]
    set tstop [expr {$tcfall + $rc + 0.3e-9}]
    pwl vclk [list 0 0 [expr {$tc - $rc / 2}] 0 [expr {$tc + $rc / 2}] $vdd $tcfall $vdd [expr {$tcfall + $rc}] 0 [expr {$tstop + 1e-9}] 0]
    pwl $src [list 0 0 [expr {$te - $rp / 2}] 0 [expr {$te + $rp / 2}] $vdd [expr {$tstop + 1e-9}] $vdd]
    tran $tstop
    set tn [meas "tn when v(gclk)=[expr {0.9 * $vdd}] rise=1"]
    if {$tn eq ""} { die "$pin at $sc/$sp: GCLK does not pulse with $pin settled high" }
    return [expr {$tn - $tc}]
}

# One constraint (ns) from the trial's verdicts (try: a command prefix called with x,
# returning {verdict margin}). The bracket: around c by w ns either side; a side that is
# not what it must be moves out four times as far, within [$xlo, $xhi] (a range end on
# the wrong side is an error). Then the bracket narrows to $cons_tol ns: where the margin is smooth
# (smooth 1: GCLK's late rise) by regula falsi (Illinois), otherwise on the verdict alone,
# each trial $cons_split of the way from the failing end (a failing trial ends early, so
# one nearer the failing end costs less per halving on average). At most $cons_trials
# trials. Returns the passing end.
proc bench::cons_search {try c w smooth what} {
    variable xlo; variable xhi; variable cons_tol; variable cons_split; variable cons_count 0
    set t [list bench::cons_counted $try]
    set up [expr {min($c + $w, $xhi)}]
    lassign [{*}$t $up $what] ok m
    if {$ok} {
        # a passing end: look below for a failing one
        lassign [list $up $m] pass_end pm
        set fail_end [expr {max($c - $w, $xlo)}]
        while {1} {
            lassign [{*}$t $fail_end $what] ok fm
            if {!$ok} break
            if {$fail_end <= $xlo} { die "$what: the failing end $xlo ns passes" }
            lassign [list $fail_end $fm] pass_end pm
            set w [expr {4 * $w}]
            set fail_end [expr {max($c - $w, $xlo)}]
        }
    } else {
        # a failing end: look above for a passing one
        lassign [list $up $m] fail_end fm
        while {1} {
            if {$fail_end >= $xhi} { die "$what: the passing end $xhi ns fails" }
            set w [expr {4 * $w}]
            set pass_end [expr {min($c + $w, $xhi)}]
            lassign [{*}$t $pass_end $what] ok pm
            if {$ok} break
            lassign [list $pass_end $pm] fail_end fm
        }
    }
    set last ""
    while {$pass_end - $fail_end > $cons_tol} {
        set width [expr {$pass_end - $fail_end}]
        if {$smooth} {
            # the secant through the ends, kept a tenth of the tolerance inside them
            set x [expr {$pass_end - $pm * $width / ($pm - $fm)}]
            set x [expr {min(max($x, $fail_end + 0.1 * $cons_tol), $pass_end - 0.1 * $cons_tol)}]
        } else {
            set x [expr {$fail_end + $cons_split * $width}]
        }
        lassign [{*}$t $x $what] ok m
        if {$ok} {
            lassign [list $x $m] pass_end pm
            # Illinois: the same end moved twice, the other end's margin counts half
            if {$last eq "pass"} { set fm [expr {$fm / 2}] }
            set last pass
        } else {
            lassign [list $x $m] fail_end fm
            if {$last eq "fail"} { set pm [expr {$pm / 2}] }
            set last fail
        }
    }
    variable log
    variable cons_count
    puts $log "# $what: [format %.6g $pass_end] ns after $cons_count trials"
    return $pass_end
}

# One trial of a search, counted: more than $cons_trials is an error.
proc bench::cons_counted {try x what} {
    variable cons_count; variable cons_trials
    if {[incr cons_count] > $cons_trials} { die "$what: no bracket of the tolerance in $cons_trials trials" }
    return [{*}$try $x]
}

# Setup and hold of one enable at one point: dict {setup rise} ns ... near: the same
# constraints at the point before (seconds), searched around by $cons_near ns; or "": the
# setup rise around 0 by $cons_wide ns, then each around what the ones before give, by
# $cons_guess ns (a latch's setup for one edge and its hold for the other edge about
# cancel: setup fall near setup rise, hold rise near minus setup fall, hold fall near
# minus setup rise).
proc bench::constraints {vdd pin others sc sp near} {
    variable cons_load; variable cons_near; variable cons_wide; variable cons_guess
    set src v[string tolower $pin]
    foreach o $others { level v[string tolower $o] 0 }
    send "alter cl = [expr {$cons_load * 1e-12}]"
    set bound [expr {1.1 * [cons_nominal $vdd $pin $src $sc $sp]}]
    set res {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            if {$near ne ""} {
                lassign [list [expr {[dict get $near $kind $edge] * 1e9}] $cons_near] c w
            } elseif {$kind eq "setup" && $edge eq "rise"} {
                lassign [list 0.0 $cons_wide] c w
            } else {
                set c [dict get {setup {fall {setup rise 1}} hold {rise {setup fall -1} fall {setup rise -1}}} $kind $edge]
                lassign [list [expr {[lindex $c 2] * [dict get $res {*}[lrange $c 0 1]] * 1e9}] $cons_guess] c w
            }
            set x [cons_search [list bench::cons_trial $vdd $src $kind $edge $sc $sp $bound] $c $w \
                       [expr {$kind eq "setup" && $edge eq "rise"}] "$pin $kind $edge at $sc/$sp"]
            dict set res $kind $edge [expr {$x * 1e-9}]
        }
    }
    return $res
}

# Energy per cycle over the third cycle: {supply clk} (J).
proc bench::energy {vdd gate enables} {
    variable e_period; variable e_slew; variable e_load
    set r [ramp $e_slew]
    set T [expr {$e_period * 1e-9}]
    send "alter cl = [expr {$e_load * 1e-12}]"
    foreach e $enables { level v[string tolower $e] [expr {$e eq "GATE" ? $gate * $vdd : 0}] }
    set pairs {0 0}
    for {set k 0} {$k < 3} {incr k} {
        set tr [expr {1e-9 + $k * $T}]
        set tf [expr {$tr + $T / 2}]
        lappend pairs $tr 0 [expr {$tr + $r}] $vdd $tf $vdd [expr {$tf + $r}] 0
    }
    set tstop [expr {1e-9 + 3 * $T}]
    lappend pairs [expr {$tstop + 1e-9}] 0
    pwl vclk $pairs
    tran $tstop
    set a [expr {1e-9 + 2 * $T - 0.5e-9}]
    set b [expr {$a + $T}]
    set qp [must [meas "qp integ i(vpwr) from=$a to=$b"] "VPWR charge"]
    set qb [must [meas "qb integ i(vpb) from=$a to=$b"] "VPB charge"]
    set qc [must [meas "qc integ i(vclk) from=$a to=[expr {$a + $T / 2}]"] "CLK charge"]
    return [list [expr {-$vdd * ($qp + $qb)}] [expr {-$vdd * $qc}]]
}

# GATE (and SCE) toggling while CLK is high with q latched: {pass worst_deviation_V}.
proc bench::glitch {vdd q enables} {
    variable e_slew; variable gl_high
    set r [ramp $e_slew]
    set tr 1e-9
    set tf [expr {$tr + $r + $gl_high * 1e-9}]
    set tstop [expr {$tf + $r + 0.5e-9}]
    pwl vclk [list 0 0 $tr 0 [expr {$tr + $r}] $vdd $tf $vdd [expr {$tf + $r}] 0 [expr {$tstop + 1e-9}] 0]
    send "alter cl = 5e-15"
    foreach e $enables {
        set v0 [expr {$e eq "GATE" ? $q : 0}]
        set pairs [list 0 [expr {$v0 * $vdd}]]
        set v $v0
        # toggles every 1 ns from CLK + 1 ns (SCE 0.5 ns later)
        set off [expr {$e eq "GATE" ? 0 : 0.5e-9}]
        for {set t [expr {$tr + 1e-9 + $off}]} {$t < $tf - 0.5e-9} {set t [expr {$t + 1e-9}]} {
            lappend pairs $t [expr {$v * $vdd}]
            set v [expr {1 - $v}]
            lappend pairs [expr {$t + $r}] [expr {$v * $vdd}]
        }
        lappend pairs [expr {$tstop + 1e-9}] [expr {$v * $vdd}]
        pwl v[string tolower $e] $pairs
    }
    tran $tstop
    if {$q} {
        set v [must [meas "gmin min v(gclk) from=[expr {$tr + 1e-9}] to=$tf"] "GCLK minimum"]
        return [list [expr {$v >= 0.9 * $vdd}] [expr {$vdd - $v}]]
    }
    set v [must [meas "gmax max v(gclk) from=0 to=$tstop"] "GCLK maximum"]
    return [list [expr {$v < 0.1 * $vdd}] $v]
}

# The latch node's level with CLK low and GATE = g (SCE low): sign of a flipping pulse.
proc bench::flip_sign {vdd latch g enables} {
    level vclk 0
    foreach e $enables { level v[string tolower $e] [expr {$e eq "GATE" ? $g * $vdd : 0}] }
    level iinj 0
    send "destroy all"
    send "op"
    set v [must [value [send "print v(x1.$latch)"] "v(x1.$latch)"] "latch node voltage"]
    # push it towards the other rail
    return [expr {$v > $vdd / 2 ? -1 : 1}]
}

# A charge pulse at t (s) of q (C) with sign: PWL pairs.
proc bench::pulse_pairs {t q sign} {
    variable q_edge; variable q_flat
    set e [expr {$q_edge * 1e-12}]
    set f [expr {$q_flat * 1e-12}]
    set i [expr {$sign * $q / ($f + $e)}]
    return [list $t 0 [expr {$t + $e}] $i [expr {$t + $e + $f}] $i [expr {$t + 2 * $e + $f}] 0]
}

# Park (CLK low from the DC state for tpark ns), then CLK rises and GATE turns to !g;
# charges qpark (during the park, may be 0) and qhold (after GATE turned).
# Returns {pass deviation_V}.
proc bench::noise_run {vdd g sign enables tpark qpark qhold tmax {early 0}} {
    variable e_slew
    set r [ramp $e_slew]
    set tr [expr {$tpark * 1e-9}]
    set tg [expr {$tr + 0.5e-9}]
    set tq [expr {$tr + 1.5e-9}]
    set tf [expr {$tr + 4e-9}]
    set tstop [expr {$tf + $r + 0.5e-9}]
    pwl vclk [list 0 0 $tr 0 [expr {$tr + $r}] $vdd $tf $vdd [expr {$tf + $r}] 0 [expr {$tstop + 1e-9}] 0]
    foreach e $enables {
        if {$e eq "GATE"} {
            pwl vgate [list 0 [expr {$g * $vdd}] $tg [expr {$g * $vdd}] [expr {$tg + $r}] [expr {(1 - $g) * $vdd}] [expr {$tstop + 1e-9}] [expr {(1 - $g) * $vdd}]]
        } else {
            level v[string tolower $e] 0
        }
    }
    set pairs {0 0}
    if {$qpark > 0} { lappend pairs {*}[pulse_pairs [expr {$tr / 2}] $qpark $sign] }
    if {$qhold > 0} { lappend pairs {*}[pulse_pairs $tq $qhold $sign] }
    lappend pairs [expr {$tstop + 1e-9}] 0
    pwl iinj $pairs
    send "alter cl = 5e-15"
    if {$early} {
        # end the run at the first time point that fails it (the verdict reads the same)
        if {$g} {
            send "stop when time > [expr {$tr + 1e-9}] when v(gclk) < [expr {0.9 * $vdd}]"
        } else {
            send "stop when v(gclk) >= [expr {0.1 * $vdd}]"
        }
    }
    tran $tstop $tmax
    if {$early} { send "delete all" }
    set parked [must [meas "pk max v(gclk) from=0 to=$tr"] "GCLK while parked"]
    set ok [expr {$parked < 0.1 * $vdd}]
    set dev $parked
    if {$g} {
        set v [must [meas "hi min v(gclk) from=[expr {$tr + 1e-9}] to=$tf"] "GCLK minimum"]
        set ok [expr {$ok && $v >= 0.9 * $vdd}]
        set dev [expr {max($dev, $vdd - $v)}]
    } else {
        set v [must [meas "lo max v(gclk) from=$tr to=$tstop"] "GCLK maximum"]
        set ok [expr {$ok && $v < 0.1 * $vdd}]
        set dev [expr {max($dev, $v)}]
    }
    return [list $ok $dev]
}

proc bench::qcrit {vdd g sign enables} {
    variable qmax; variable q_first; variable q_tol; variable step
    set short 0.05
    lassign [noise_run $vdd $g $sign $enables $short 0 0 $step] ok
    if {!$ok} { die "noise: GCLK wrong without any charge (GATE $g)" }
    # a charge that does not flip GCLK and one that does, from $q_first by factors of 2
    # (at most $qmax; at least $q_tol of it)
    set q $q_first
    if {[lindex [noise_run $vdd $g $sign $enables $short 0 $q $step 1] 0]} {
        set lo $q
        while {1} {
            if {$lo >= $qmax} { return [list 0 $qmax] }
            set hi [expr {min(2 * $lo, $qmax)}]
            if {![lindex [noise_run $vdd $g $sign $enables $short 0 $hi $step 1] 0]} break
            set lo $hi
        }
    } else {
        set hi $q
        while {1} {
            set lo [expr {$hi / 2}]
            if {$lo < $q_tol * $qmax} { set lo 0.0; break }
            if {[lindex [noise_run $vdd $g $sign $enables $short 0 $lo $step 1] 0]} break
            set hi $lo
        }
    }
    # then bisection to $q_tol of it
    while {$hi - $lo > $q_tol * $hi} {
        set q [expr {($lo + $hi) / 2}]
        lassign [noise_run $vdd $g $sign $enables $short 0 $q $step 1] ok
        if {$ok} { set lo $q } else { set hi $q }
    }
    return [list 1 $hi]
}

# ---- main ----------------------------------------------------------------------------

proc bench::main {argv} {
    variable pts; variable mid_pt; variable sweep_slew; variable sweep_loads; variable cons_pts
    variable second_pts; variable second_cons_pts; variable cons_tol
    variable park; variable qnoise; variable step
    set deffile ""
    set vfile ""
    set mset ""
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -def      { set deffile [lindex $argv [incr i]] }
            -variants { set vfile [lindex $argv [incr i]] }
            -models   { set mset [lindex $argv [incr i]] }
            default   { lappend pos [lindex $argv $i] }
        }
    }
    if {[llength $pos] != 4} { die "usage: tclsh bench.tcl <cell> <corner> <rc.spice> <out.txt> -def <definition.tcl> ?-variants <variants.spice>? ?-models <set>?" }
    lassign $pos cell cname spice out
    lassign [corner $cname] section temp vdd
    lassign [models $mset] mset models
    # the whole bench under the primary set; the table's points of comparison under another
    set full [expr {$mset eq [model_set primary]}]
    if {!$full && $vfile ne ""} { die "-variants: the bin-edge variants are the primary model set's, not '$mset''s" }
    if {![file exists $spice]} { die "no netlist $spice" }
    if {[catch {spice::check $spice $cell} err]} { die $err }
    lassign [read_subckt $spice $cell] ports nodes
    foreach need {CLK GATE GCLK} {
        if {$need ni $ports} { die "$cell has no $need port: not a clock gate (ports: $ports)" }
    }
    foreach p $ports {
        if {$p ni {CLK GATE SCE GCLK VPWR VGND VPB VNB}} { die "$cell has a port $p that a clock gate does not have" }
    }
    foreach p {VPWR VGND VPB VNB} {
        if {$p ni $ports} { die "$cell has no $p port" }
    }
    set enables [expr {"SCE" in $ports ? {GATE SCE} : {GATE}}]
    set variants {}
    if {$vfile ne ""} {
        if {![file readable $vfile]} { die "no variants netlist $vfile" }
        set fh [open $vfile]
        foreach line [split [read $fh] \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> v vp]} {
                if {[lsearch -all -inline -not $vp *=*] ne $ports} { die "variant $v of $vfile has ports '$vp', not the cell's '$ports'" }
                lappend variants $v
            }
        }
        close $fh
        foreach v $variants {
            if {[catch {spice::check $vfile $v "the variants netlist $vfile"} err]} { die $err }
        }
        set vfile [file normalize $vfile]
    }
    set latch [string tolower [latch_piece $nodes [latch_label $deffile] "(def(latch_node) of the definition $deffile) is not a node of .subckt $cell in $spice"]]
    set net {CLK clk GATE gate SCE sce GCLK gclk VPWR vpwr VGND 0 VPB vpb VNB 0}
    set inst "x1 [lmap p $ports {dict get $net $p}] $cell"
    set spice [file normalize $spice]
    set t0 [clock milliseconds]
    set run [file normalize [file rootname $out].run]
    file delete -force $run
    # -- transients: PWL drivers, the KLU solver (a third faster than Sparse here, alike to
    # 1e-9; the leakage deck keeps Sparse, whose DC solutions of a parked state split its
    # picoamperes between VPWR and VPB differently). First the walks into the leakage
    # states (gear, gmin 1e-18, abstol 1e-15: with abstol 1e-18 the walk stopped on
    # "Timestep too small") -----------------------------------------------------------------
    start $run
    set D [list "* bench transient deck: $cell $cname" ".lib $models $section" ".include $spice" ".temp $temp" ".options klu"]
    lappend D "vpwr vpwr 0 $vdd" "vpb vpb 0 $vdd" "vclk clk 0 pwl(0 0 1 0)"
    foreach e $enables { lappend D "v[string tolower $e] [string tolower $e] 0 pwl(0 0 1 0)" }
    lappend D "cl gclk 0 5f" "iinj 0 x1.$latch pwl(0 0 1 0)" $inst ".end"
    set fh [open [file join $run tran.sp] w]; puts $fh [join $D \n]; close $fh
    send "source [file join $run tran.sp]"
    send "option noinit"
    set walked [walks $vdd $enables $latch]

    set R {}

    # delay points and the load sweep: GATE high, SCE low
    level vgate $vdd
    if {"SCE" in $enables} { level vsce 0 }
    set runs $second_pts
    if {$full} {
        set runs $pts
        foreach c $sweep_loads {
            if {[list $sweep_slew $c] ni $runs} { lappend runs [list $sweep_slew $c] }
        }
    }
    foreach p $runs {
        lassign $p s c
        lassign [delay_run $vdd $s $c] cr cf rt ft vb vh va
        foreach v [list $cr $cf $rt $ft] n {cell_rise cell_fall rise_transition fall_transition} {
            must $v "$n at $s ns / $c pF"
        }
        lappend R "delay $s $c $cr $cf $rt $ft"
        if {$p eq $mid_pt} {
            foreach v [list $vb $vh $va] { must $v "GCLK level" }
            set lo [expr {0.1 * $vdd}]; set hi [expr {0.9 * $vdd}]
            if {$vb < $lo && $vh > $hi && $va < $lo} {
                set sense positive_unate
            } elseif {$vb > $hi && $vh < $lo && $va > $hi} {
                set sense negative_unate
            } else {
                set sense non_unate
            }
            lappend R "sense $sense"
        }
    }

    # pin capacitance
    level vclk 0
    foreach g {0 1} {
        level vgate [expr {$g * $vdd}]
        lassign [pin_cap $vdd vclk] cr cf
        lappend R "cap CLK GATE$g $cr $cf"
    }
    foreach e $enables {
        level vclk 0
        foreach o $enables { level v[string tolower $o] 0 }
        lassign [pin_cap $vdd v[string tolower $e]] cr cf
        lappend R "cap $e - $cr $cf"
    }

    # setup and hold, after the bracket they are resolved to (s): a reader can tell a
    # difference of two benches from the search's own step
    lappend R "resolution cons [format %g [expr {$cons_tol * 1e-9}]]"
    foreach e $enables {
        set others [lsearch -all -inline -not $enables $e]
        set res ""
        foreach p [expr {$full ? $cons_pts : $second_cons_pts}] {
            lassign $p sc sp
            set res [constraints $vdd $e $others $sc $sp $res]
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    lappend R "cons $e $kind $edge $sc $sp [dict get $res $kind $edge]"
                }
            }
        }
    }

    if {$full} {
        # energy per cycle
        foreach g {1 0} name {enabled gated} {
            lassign [energy $vdd $g $enables] es ec
            lappend R "energy $name $es $ec"
        }

        # glitch-free GCLK
        foreach q {0 1} {
            lassign [glitch $vdd $q $enables] ok dev
            lappend R "glitch $q [expr {$ok ? {pass} : {fail}}] $dev"
        }

        # noise: the stated charge through a park, and the critical charge
        foreach g {0 1} {
            set sign [flip_sign $vdd $latch $g $enables]
            lassign [noise_run $vdd $g $sign $enables $park $qnoise $qnoise 20e-12] ok dev
            lappend R "noise $g $park $qnoise [expr {$ok ? {pass} : {fail}}] $dev"
            lassign [qcrit $vdd $g $sign $enables] flips q
            lappend R "qcrit $g [expr {$flips ? {} : {>}}]$q"
        }
    }

    finish

    # -- leakage: the DC solutions of the walked states in a deck and a session of their own
    # (Sparse; gmin = 1e-18 so no conductance of the solver's adds to a pA leakage; a second
    # deck read into one session loads the models several times slower than the first) ----
    start $run leak.log
    set inc [list ".lib $models $section" ".include $spice"]
    leak_deck [file join $run leak.sp] "bench leakage deck: $cell $cname" $inc $temp $vdd $enables $ports $net $latch [list "" $cell]
    send "source [file join $run leak.sp]"
    set L [lmap l [dict get [leak_ops $vdd $enables $latch $walked {""} {0 1}] ""] { string cat "leak " [join $l] }]
    finish

    # -- variants (-variants F): their parked states, every variant in one deck with
    # sources of its own, in a session of its own (beside the cell in its deck, even
    # unpowered, they moved the cell's split between VPWR and VPB by up to 3%); the DC
    # solution from the cell's walk of the same state (parked, the latch is transparent) --
    if {[llength $variants]} {
        set inst_v {}
        set k 0
        foreach v $variants { lappend inst_v _v[incr k] $v }
        start $run variants.log
        leak_deck [file join $run variants.sp] "bench variants deck: $cell $cname" [list {*}$inc ".include $vfile"] \
            $temp $vdd $enables $ports $net $latch $inst_v
        send "source [file join $run variants.sp]"
        set vres [leak_ops $vdd $enables $latch $walked [dict keys $inst_v] 0]
        foreach {sfx v} $inst_v {
            foreach l [dict get $vres $sfx] { lappend L "vleak $v [join $l]" }
        }
        finish
    }
    set R [list "cell $cell" "corner $cname" "models $mset" "vdd $vdd" "ports [join $ports]" "latch_node $latch" {*}$L {*}$R]

    set tmp $out.tmp
    set fh [open $tmp w]
    puts $fh "# bench.tcl: $cell at $cname under the $mset model set on [file tail $spice]; SI units (s, F, W, J, C, V)"
    puts $fh [join $R \n]
    close $fh
    file rename -force $tmp $out
    puts "bench: PASS $cell $cname ($mset models): [llength $R] figures in $out ([expr {([clock milliseconds] - $t0) / 1000}] s)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main $argv
}
