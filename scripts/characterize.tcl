# characterize.tcl - Liberty characterisation of one clock-gate cell at one corner.
#
# Usage:
#   tclsh scripts/characterize.tcl <cell> <corner> <rc.spice> <out.lib.frag> ?-lef F? ?-def F? ?-cslews L?
#
#   <cell>     subckt name, e.g. sky130_fcg_sc_hd__icgtg_1 (or a kit cell for comparison)
#   <corner>   a corner name from tech/corners.tcl, e.g. tt_025C_1v80
#   <rc.spice> R+C extracted netlist holding `.subckt <cell> CLK GATE VGND VNB VPB VPWR GCLK`
#              (a scan gate: `CLK GATE SCE VGND VNB VPB VPWR GCLK`, SCE its test enable)
#              and the latch storage node labelled M (as M or M.t<n>/M.n<n> after R-extraction)
#   -lef F     LEF file holding `MACRO <cell>`; its SIZE gives the Liberty area.
#              Default: build/<cell>/cell.lef, or for a kit cell (sky130_fd_sc_hd__*)
#              the kit's merged LEF under $PDK_ROOT/$PDK/libs.ref.
#   -cslews L  the constraint tables' slews (ns), at least two, rising; default $char(cslews).
#   -def F     cell definition (ports, kind, latch node). Default:
#              cells/<base>/definition.tcl with <base> from sky130_fcg_sc_hd__<base>_<drive>.
#              A kit cell has none: pass the definition of the cell it is compared with.
#
# Before anything is simulated every input is read whole, none optional, and a bad one
# stops the run with one line naming it: the netlist by scripts/spice_read.tcl (its ports
# in the definition's order, its latch node there); the definition with def(kind),
# def(latch_node) and def(ports) as name/direction/use triples; the LEF not empty, ending
# with END LIBRARY, with a SIZE of the cell that reads; the corner one of tech/corners.tcl.
# A fragment already at <out.lib.frag> stays as it was unless the run passes.
#
# In <out.lib.frag minus .lib>.run/: the leakage states in one batch run of their own
# (leak.sp, leak.log; ngspice's Sparse solver), then every transient in ONE ngspice session
# (char.sp; the KLU solver) driven command by command through a pipe (`ngspice -p`;
# models loaded once, everything else by `alter`), so that each setup/hold trial is chosen
# from the ones before; every command and its answer go to char.log. Then writes the
# Liberty `cell (...) {...}` fragment to <out.lib.frag>.
#
# What is measured (all thresholds: delay 50%, slew 20-80%, like the kit):
#   - CLK->GCLK cell_rise/cell_fall/rise_transition/fall_transition over
#     $char(slews) x $char(loads) (GATE held high, SCE low, latch transparent before CLK rises).
#   - pin capacitance of CLK (GATE high, SCE low) and of GATE and SCE (CLK low, the other
#     enable low): charge drawn from the source over the ramp plus settling, divided by the
#     supply; rise, fall and their mean.
#   - GATE (and SCE) setup_rising and hold_rising against CLK, the other enable held low,
#     for rise and fall of the enable, over $char(cslews) (CLK) x $char(cslews) (GATE) at
#     load $char(cload). Pass when GCLK must pulse: GCLK reaches 90% VDD no later than
#     1.1 x the nominal CLK(50%)->GCLK(90%) time (the enable risen 2.5 ns before; the kit's
#     10% degradation) and stays above 90% until CLK falls (1.5 ns after its ramp). Pass
#     when GCLK must stay gated: GCLK stays below 10% VDD for the whole run (no glitch).
#     Anything in between fails. Each trial starts from the DC state with the inputs at
#     their starting levels, the first ramp 20 ps in, and stops at the first time point
#     that fails it. Each constraint is searched between a passing and a failing offset,
#     both simulated (from the neighbouring table points' results outwards, or around 0 at
#     the first point), then narrowed to a bracket of $char(xtol) ns (the old 14-step
#     bisection's 0.34 ps): by Brent's method on the margin where it is smooth (GCLK's
#     late rise: a setup rise), by bisection on the verdict where it is a latch decision
#     (each trial $char(split) of the way from the failing end: failing trials stop early).
#     The reported constraint is the bracket's passing end (conservative by < $char(xtol)).
#     SCE's tables follow GATE's: GATE's result at the point, moved by the difference the
#     two had at the point before.
#   - leakage for every input and latch state (.op, gmin=abstol=1e-18): CLK low with
#     each GATE (x SCE) level, CLK high with each GATE (x SCE) level x latch 0/1. The
#     latch node carries
#     `.nodeset` v(x1.<M>)={nsv}; every state is solved with nsv=0 and again with nsv=VDD
#     (alterparam + reset: the circuit is rebuilt from the deck in memory, the model files
#     are read once). With CLK high the two must give opposite GCLK (bistable), and each is
#     classified by its GCLK, so the polarity of M does not matter; with CLK low (latch
#     transparent) they must agree within 5%. Power is the sum of V*I over the sources
#     (VPWR, VPB, CLK, GATE, SCE), in nW. The latch state is named in `when` by the internal
#     pin IQ of the statetable (IQ = GATE | SCE as latched, GCLK = CLK & IQ).
#     cell_leakage_power is the mean of the states (said in the fragment's comment).
#   - delay runs: GCLK settles for 1 ns + 70 ns/pF x load (at most 4 ns) after each CLK
#     ramp; if it is not then within $settled x VDD of a rail (before CLK falls and at the
#     end), the wait is doubled, at most $settle_tries times, or the run fails.
#   - tran step 5 ps, max internal step 5 ps: against 1 ps, delays within 0.3 ps and setup
#     within 2.5 ps on the kit dlclkp_1; a 20 ps max step put fast slews 15% off.
#   - runtime (dlclkp_1 R+C, one core): about 40 s per corner, 325-350 transients
#     (make bench-speed compares it with the earlier fixed bisection).
#
# Exits non-zero with a one-line message on any failure (missing data, a range end on the
# wrong side of a constraint, a search past $char(maxtrials) trials, latch not bistable,
# non-monotonic or absurd figures, ngspice reporting an error).

source [file join [file dirname [file normalize [info script]]] kit.tcl]
source [file join [file dirname [file normalize [info script]]] spice_read.tcl]
source [file join [file dirname [file normalize [info script]]] def_read.tcl]

namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # Index values (ns, pF). The middle entries are what verilog_model.tcl reads.
    variable slews  {0.01 0.05 0.15 0.5 1.5}
    variable loads  {0.0005 0.002 0.008 0.03 0.1}
    # Constraint slews: from 0.05 ns, where the bench judges the gates. With 0.01 ns as the
    # first entry, hold (rise) at 0.05/0.05 ns interpolated 10.8 ps below what icgtg_1
    # simulates there (bench_check.tcl): the constraint is not linear below 0.05 ns.
    variable cslews {0.05 0.15 1.5}
    variable cload  0.008
    variable step   5p
    variable tmax   5p  ;# max internal step: 20p put fast slews 15% off against 1p
    # setup/hold trials: the range searched (ns), the final bracket (ns), the first
    # bracket around a neighbour's result (ns), CLK's high time (s) and the run before
    # the first edge (s)
    variable xlo   -3.0
    variable xhi    2.5
    variable xtol   3.3e-4
    variable xstep  0.001
    variable chigh  1.5e-9
    variable settled 0.01        ;# delay runs: GCLK within this of a rail (x VDD) before each CLK edge
    variable settle_tries 3      ;#   the wait doubled at most this often until it is
    variable lead   0.02e-9
    variable split  0.35    ;# where a bisection step tries, from the failing end
    variable maxtrials 40   ;# trials per constraint at most
    variable sim    ""      ;# the ngspice session's pipe
    variable simlog ""      ;# and its log
    variable simpath ""     ;# (the log's path)
    variable trans  0       ;# transients run
}

proc char::die {msg} {
    puts "characterize: FAIL $msg"
    exit 1
}

# Corner name -> {section temp vdd}
proc char::corner {name} {
    if {[catch {kit::corner $name} c]} { die $c }
    return $c
}

# Model include line for a corner section.
proc char::models {section} {
    if {[catch {kit::model_lib} f]} { die $f }
    return ".lib $f $section"
}

# The lines of a spice file with continuation lines joined.
proc char::spice_lines {spice} {
    set fh [open $spice]
    set txt [read $fh]
    close $fh
    regsub -all {\n\+} $txt { } txt
    return [split $txt \n]
}

# Read the .subckt line of <cell> from a spice file: returns its port list.
proc char::subckt_ports {spice cell} {
    foreach line [spice_lines $spice] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            if {$name eq $cell} {
                set ports {}
                foreach p $rest {
                    if {[string first = $p] >= 0} break
                    lappend ports $p
                }
                return $ports
            }
        }
    }
    die "no .subckt $cell in $spice"
}

# The subckt of <cell>: {ports body}, its lines with continuation lines joined (no ports
# when the file holds no such subckt).
proc char::subckt_body {spice cell} {
    set body {}; set ports {}; set inside 0
    foreach line [spice_lines $spice] {
        set w [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $w 1] eq $cell}]
            if {$inside} { set ports [lsearch -all -inline -not [lrange $w 2 end] *=*] }
            continue
        }
        if {$head eq ".ends"} { set inside 0; continue }
        if {$inside} { lappend body $line }
    }
    return [list $ports $body]
}

# All node names used inside the subckt body of <cell>.
proc char::subckt_nodes {spice cell} {
    set in 0
    set nodes {}
    foreach line [spice_lines $spice] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set in [expr {$name eq $cell}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0; continue }
        if {!$in} continue
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        switch -regexp -- [string tolower [string index [lindex $w 0] 0]] {
            {[rc]} { lappend nodes [lindex $w 1] [lindex $w 2] }
            {x} {
                foreach t [lrange $w 1 end-1] {
                    if {[string first = $t] >= 0} break
                    lappend nodes $t
                }
            }
        }
    }
    return [lsort -unique $nodes]
}

# The simulator name of a labelled internal node: <label> itself if present, otherwise
# the first of its R-extraction pieces (<label>.t<n>, <label>.n<n>): all pieces are one
# net joined by small resistors. Returns the name as used inside the subckt.
proc char::internal_node {spice cell label} {
    set nodes [subckt_nodes $spice $cell]
    if {$label in $nodes} { return $label }
    set pieces [lsort -dictionary [lsearch -all -inline -regexp $nodes "^[string map {. \\.} $label]\\.\[tn\]\[0-9\]+\$"]]
    if {![llength $pieces]} {
        die "latch node '$label' not found in $spice (label it in the layout)"
    }
    return [lindex $pieces 0]
}

# Cell name -> definition file; its def array set in the caller's array def. The file is
# read in a safe interpreter (it only sets def()) and must give, none optional, def(kind),
# def(latch_node) and def(ports) as name/direction/use triples (directions input, output,
# inout; each name once); else one line naming the file and what is wrong.
proc char::load_def {cell deffile} {
    variable root
    if {$deffile eq ""} {
        if {![regexp {^sky130_fcg_sc_hd__(.+)_([0-9]+)$} $cell -> base drive]} {
            die "cannot derive a definition for '$cell': pass -def <definition.tcl>"
        }
        set deffile [file join $root cells $base definition.tcl]
    }
    if {[catch {defn::read $deffile {kind latch_node ports}} d]} { die $d }
    upvar 1 def def
    array set def $d
    return $deffile
}

# Area from a LEF macro SIZE. The LEF must be whole (not empty, its last line END
# LIBRARY: a LEF cut short keeps its SIZE line) and give MACRO <cell> a SIZE that reads.
proc char::lef_area {cell lef} {
    variable root
    if {$lef eq ""} {
        if {[string match sky130_fd_sc_hd__* $cell]} {
            set lef [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
        } else {
            set lef [file join $root build $cell cell.lef]
        }
    }
    if {![file exists $lef]} { die "the LEF $lef is missing (pass -lef <file>)" }
    if {[catch {open $lef} fh]} { die "the LEF $lef cannot be read" }
    set text [read $fh]; close $fh
    if {[string trim $text] eq ""} { die "the LEF $lef is empty" }
    set last [lindex [split [string trimright $text] \n] end]
    if {[string trim $last] ne "END LIBRARY"} {
        die "the LEF $lef does not end with END LIBRARY (cut short?): last line '[string trim $last]'"
    }
    if {[catch {kit::lef_area [list $lef] $cell} a]} { die $a }
    return $a
}

# Port names by role, from def(ports): returns dict clock enable gclk (and test, the
# scan gate's test enable, when the cell has one).
proc char::roles {portsdef} {
    set r {}
    foreach {name dir use} $portsdef {
        switch -- $use {
            clock  { dict set r clock $name }
            enable { dict set r enable $name }
            test   { dict set r test $name }
            gclk   { dict set r gclk $name }
        }
    }
    foreach k {clock enable gclk} {
        if {![dict exists $r $k]} { die "definition has no '$k' port" }
    }
    return $r
}

# ---------------------------------------------------------------------------
# Deck generation
# ---------------------------------------------------------------------------

# Common deck head: models, netlist, one instance x1 with sources vsup (VPWR), vpb (VPB),
# vclk, vgate (and vsce for a scan gate) and load cl. The latch node carries `.nodeset` to
# parameter nsv (default nsv), which the leakage step sets to 0 and to VDD (alterparam +
# reset: the circuit is rebuilt from the deck already in memory, the model files are not
# read again). solver: sparse (ngspice's default) or klu.
proc char::deck_head {cell corner spice ports latch {nsv 0} {solver sparse}} {
    lassign [corner $corner] section temp vdd
    set lines {}
    lappend lines "* characterisation deck: $cell $corner (generated by characterize.tcl)"
    lappend lines [models $section]
    lappend lines ".include [file normalize $spice]"
    lappend lines ".temp $temp"
    if {$solver eq "klu"} { lappend lines ".options klu" }
    lappend lines ".param nsv=$nsv"
    lappend lines "vsup vdd 0 $vdd"
    lappend lines "vpb vpb 0 $vdd"
    lappend lines "vclk clk 0 pulse(0 $vdd 1n 10p 10p 2n 100n)"
    lappend lines "vgate gate 0 pulse($vdd $vdd 1n 10p 10p 2n 100n)"
    set save {v(clk) v(gate) v(gclk) i(vclk) i(vgate) i(vsup) i(vpb)}
    if {"SCE" in $ports} {
        lappend lines "vsce sce 0 pulse(0 0 1n 10p 10p 2n 100n)"
        lappend save v(sce) i(vsce)
    }
    lappend lines "cl gclk 0 8f"
    lappend lines "x1 [portmap $ports {CLK clk GATE gate SCE sce VGND 0 VNB 0 VPB vpb VPWR vdd GCLK gclk}] $cell"
    lappend lines ".nodeset v(x1.[string tolower $latch])={nsv}"
    lappend lines ".save [join $save]"
    return $lines
}

# The nets of the instance in the subckt's own port order: <nets> maps each port name
# (CLK GATE SCE VGND VNB VPB VPWR GCLK) to the net it is tied to.
proc char::portmap {ports nets} {
    set out {}
    foreach p $ports {
        if {![dict exists $nets $p]} { die "unexpected port $p" }
        lappend out [dict get $nets $p]
    }
    return $out
}

# The enable pins of a clock gate with their sources: GATE, and SCE on a scan gate.
proc char::enables {ports} {
    return [expr {"SCE" in $ports ? {GATE SCE} : {GATE}}]
}

# Every combination of enable levels as a list of 0/1 per enable pin.
proc char::combos {n} {
    set out {{}}
    for {set i 0} {$i < $n} {incr i} {
        set next {}
        foreach c $out { lappend next [linsert $c end 0] [linsert $c end 1] }
        set out $next
    }
    return $out
}

# A Liberty `when` literal: pin name, negated when its level is 0.
proc char::lit {name level} { return "[expr {$level ? {} : {!}}]$name" }

# Ramp time 0-100% (s) for a 20-80% slew given in ns.
proc char::ramp {slew} { return [expr {$slew * 1e-9 / 0.6}] }

# Command line: options with one value each (from the dict `opts` of name -> default;
# -point takes two) and positional arguments. Returns {options positional}.
proc char::options {argv opts} {
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[dict exists $opts $a]} {
            set n [expr {$a eq "-point" ? 2 : 1}]
            dict set opts $a [lrange $argv [expr {$i + 1}] [expr {$i + $n}]]
            incr i $n
        } else {
            lappend pos $a
        }
    }
    return [list $opts $pos]
}

# Write a deck (list of lines) as <dir>/<name>.sp, run one ngspice batch session on it in
# <dir> (ngspice drops model-check files such as bsim4v5.out in its cwd: one folder per
# run) and return the text of its log <dir>/<name>.log. ngspice's exit status is not used:
# each caller checks for its own end marker. -n: no ~/.spiceinit or ./.spiceinit (a user's
# options would change the figures); the kit's mode comes from kit::ngspice_flags, the rest
# is set by the deck.
proc char::run_ngspice {dir name lines} {
    file mkdir $dir
    set fh [open [file join $dir $name.sp] w]
    puts $fh [join $lines \n]
    close $fh
    set cwd [pwd]
    cd $dir
    catch {exec ngspice -n {*}[kit::ngspice_flags] -b $name.sp > $name.log 2>@1}
    cd $cwd
    set fh [open [file join $dir $name.log]]
    set out [read $fh]
    close $fh
    return $out
}


# ---------------------------------------------------------------------------
# The ngspice session: one interactive process (`ngspice -p`) fed one command at a time,
# so that each setup/hold trial is chosen from the results of the ones before. The models
# are loaded once (the deck is sourced once); every command and ngspice's answer go to
# <run>/char.log.
# ---------------------------------------------------------------------------

proc char::sim_open {dir deck} {
    variable sim; variable simlog; variable simpath; variable trans
    file mkdir $dir
    set fh [open [file join $dir char.sp] w]
    puts $fh [join $deck \n]
    close $fh
    set simpath [file normalize [file join $dir char.log]]
    set simlog [open $simpath w]
    set cwd [pwd]
    cd $dir
    # HOME: the run folder (ngspice -p keeps its command history in HOME). -n: no
    # ~/.spiceinit or ./.spiceinit (a user's options would change the figures); the kit's
    # mode comes from kit::ngspice_flags, the rest is set by the deck and the commands.
    set sim [open "|env HOME=[pwd] stdbuf -oL -eL ngspice -p -n [kit::ngspice_flags] 2>@1" r+]
    cd $cwd
    fconfigure $sim -buffering line
    set trans 0
    sim "set num_threads=1"
    sim "source [file join [file normalize $dir] char.sp]"
}

# One command: returns ngspice's output lines. Dies when ngspice ends, reports an error
# or a transient stops short.
proc char::sim {command} {
    variable sim; variable simlog; variable simpath
    puts $simlog "> $command"
    puts $sim $command
    puts $sim "echo CHAR_DONE"
    set out {}
    while {1} {
        if {[gets $sim line] < 0} { die "ngspice ended during '$command' (see $simpath)" }
        if {$line eq "CHAR_DONE"} break
        puts $simlog $line
        lappend out $line
    }
    foreach line $out {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted|singular matrix|no such vector|error on line|could not find|unknown command} $line]} {
            die "ngspice: '[string trim $line]' after '$command'"
        }
    }
    return $out
}

proc char::sim_close {} {
    variable sim; variable simlog
    puts $sim quit
    flush $sim
    # ngspice's goodbye, then the pipe closes
    for {set n 0} {$n < 100 && [gets $sim line] >= 0} {incr n} { puts $simlog $line }
    catch {close $sim}
    close $simlog
    set sim ""
}

# A transient of tstop seconds, the old one's vectors destroyed first; stop: the
# conditions (`stop when ...`) that end it early.
proc char::tran {tstop {stop ""}} {
    variable step; variable tmax; variable trans
    sim "destroy all"
    if {$stop ne ""} { sim "stop $stop" }
    sim "tran $step $tstop 0 $tmax"
    if {$stop ne ""} { sim "delete all" }
    incr trans
}

# The value of one `meas tran` (spec: its name, then what it measures); dies when the
# measurement fails.
proc char::measure {spec} {
    set name [lindex $spec 0]
    foreach line [sim "meas tran $spec"] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> v] && [string is double -strict $v]} { return $v }
    }
    die "measurement failed: meas tran $spec"
}

# The value of one vector of the current plot (after `op`).
proc char::vec {name} {
    set pat [string map {( \\( ) \\)} $name]
    foreach line [sim "print $name"] {
        if {[regexp "^\\s*$pat\\s*=\\s*(\\S+)" $line -> v] && [string is double -strict $v]} { return $v }
    }
    die "no value of $name"
}

# ---------------------------------------------------------------------------
# Setup and hold: trials and the root search
# ---------------------------------------------------------------------------

# CLK (and an enable edge) laid out for one trial: CLK's 50% is at time 0 before the shift,
# and everything is shifted so that the first edge starts $lead s into the run (the run
# starts from the DC solution with every input at its initial level: what a long wait
# before the edges gives). Returns {tc tdc tdg tfall tstop}: CLK's 50%, the ramp starts of
# CLK and of the enable, CLK's fall and the end of the run (s).
proc char::layout {trc tg trg} {
    variable lead; variable chigh
    set tdc [expr {-$trc / 2}]
    set tdg [expr {$tg - $trg / 2}]
    set s [expr {min($tdc, $tdg) - $lead}]
    set tdc [expr {$tdc - $s}]
    set tfall [expr {$tdc + $trc + $chigh}]
    return [list [expr {-$s}] $tdc [expr {$tdg - $s}] $tfall [expr {$tfall + 0.05e-9}]]
}

# How long (s) GCLK is given to settle after a CLK ramp in a delay run with load c (pF):
# 4 ns at the largest load, less at small loads (1 ns + 70 ns/pF; at ss a 0.03 pF load
# leaves GCLK within 0.02% of its rail after 3.1 ns).
proc char::settle {c} { expr {min(4e-9, 1e-9 + 70e-9 * $c)} }

# How far a GCLK level v (V) is from its nearer rail, as a fraction of VDD: settled when
# it is at most $settled.
proc char::off_rail {v vdd} { expr {min(abs($v), abs($v - $vdd)) / $vdd} }

# The settled CLK(50%) -> GCLK(90%) time (s) at CLK slew sc, the enable src having risen
# $xhi ns before CLK with slew sg (the others low): 1.1 x this bounds GCLK's 90% crossing
# in a passing trial (the kit's 10% degradation).
proc char::nominal {vdd src sc sg} {
    variable xhi
    set trc [ramp $sc]
    set trg [ramp $sg]
    lassign [layout $trc [expr {-$xhi * 1e-9}] $trg] tc tdc tdg tfall tstop
    sim "alter @$src\[pulse\] = \[ 0 $vdd $tdg $trg $trg 1 2 \]"
    sim "alter @vclk\[pulse\] = \[ 0 $vdd $tdc $trc $trc [expr {$tfall - $tdc - $trc}] 1 \]"
    tran $tstop
    set t90 [measure "t90 trig v(clk) val=[expr {$vdd / 2}] rise=1 targ v(gclk) val=[expr {0.9 * $vdd}] rise=1"]
    if {$t90 <= 0} { die "$src at CLK slew $sc: GCLK reaches 90% before CLK's 50% ($t90 s)" }
    return $t90
}

# One trial: the enable src makes edge (rise|fall) x ns before (setup) or after (hold)
# CLK's 50%. Returns its margin (V), > 0 when it passes. When GCLK must pulse (a setup
# rise, a hold fall): GCLK at CLK(50%) + 1.1 x t90 less 90% VDD, or GCLK's lowest from then
# until CLK falls less 90% VDD, whichever is less (it passes when GCLK crossed 90% by then
# and stayed above). When GCLK must stay gated: 10% VDD less GCLK's highest over the run.
# A run stops at the first time point that fails it (`stop when`): what it measured up to
# there gives the same verdict, and for a late GCLK rise the same margin.
proc char::trial {vdd src kind edge sc sg t90 x} {
    set trc [ramp $sc]
    set trg [ramp $sg]
    set tg [expr {($kind eq "setup" ? -$x : $x) * 1e-9}]
    lassign [layout $trc $tg $trg] tc tdc tdg tfall tstop
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] g0 g1
    sim "alter @vclk\[pulse\] = \[ 0 $vdd $tdc $trc $trc [expr {$tfall - $tdc - $trc}] 1 \]"
    sim "alter @$src\[pulse\] = \[ $g0 $g1 $tdg $trg $trg 1 2 \]"
    if {[pulses $kind $edge]} {
        set tb [expr {$tc + 1.1 * $t90}]
        tran $tstop "when time > $tb when v(gclk) < [expr {0.9 * $vdd}]"
        set vb [measure "vb find v(gclk) at=$tb"]
        set vm [measure "vm min v(gclk) from=$tb to=$tfall"]
        return [expr {min($vb, $vm) - 0.9 * $vdd}]
    }
    tran $tstop "when v(gclk) > [expr {0.1 * $vdd}]"
    return [expr {0.1 * $vdd - [measure "va max v(gclk) from=0 to=$tstop"]}]
}

# Must GCLK pulse when the constraint is met (a setup rise, a hold fall)?
proc char::pulses {kind edge} { expr {($kind eq "setup") == ($edge eq "rise")} }

# Where to look for constraint w at table point (i, j) of the slews sl (ns), from the
# results found so far and how far each was from where it was looked for (miss):
# {seed step} (ns). Inside the table the neighbours' plane (the point before in the row,
# the row above, and the one before both), the step twice the larger miss of those
# neighbours that are inside the table too, at least $xstep; on the first row or column
# the point before, moved on by half the change the two before it give per ns of ramp (the
# constraint grows less than linearly with slew), the step a quarter of that move, or
# without two points before, the point before with 0.1 x the change of ramp as the step;
# at the first point 0 and 0.25 ns.
proc char::neighbours {found miss w sl i j} {
    variable xstep
    if {$i == 0 && $j == 0} { return {0.0 0.25} }
    set f [dict get $found $w]
    set m [dict get $miss $w]
    if {$i > 0 && $j > 0} {
        set a [list [expr {$i-1}] $j]
        set b [list $i [expr {$j-1}]]
        set v [expr {[dict get $f {*}$a] + [dict get $f {*}$b] - [dict get $f [expr {$i-1}] [expr {$j-1}]]}]
        # the step: twice the larger miss of the neighbours that were looked for the same way
        set d $xstep
        foreach p [list $a $b] {
            if {[lindex $p 0] > 0 && [lindex $p 1] > 0} { set d [expr {max($d, 2 * [dict get $m {*}$p])}] }
        }
        return [list $v $d]
    }
    # along the row (j) or down the column (i)
    set k [expr {$i + $j}]
    set at [lmap n [list [expr {$k-2}] [expr {$k-1}]] { expr {$n < 0 ? "" : ($i > 0 ? [list $n 0] : [list 0 $n])} }]
    set r [lmap n [list [expr {$k-2}] [expr {$k-1}] $k] { expr {$n < 0 ? "" : [ramp [lindex $sl $n]] * 1e9} }]
    set prev [dict get $f {*}[lindex $at 1]]
    if {$k == 1} {
        return [list $prev [expr {0.1 * ([lindex $r 2] - [lindex $r 1])}]]
    }
    set slope [expr {($prev - [dict get $f {*}[lindex $at 0]]) / ([lindex $r 1] - [lindex $r 0])}]
    set move [expr {0.5 * $slope * ([lindex $r 2] - [lindex $r 1])}]
    return [list [expr {$prev + $move}] [expr {abs($move) / 4}]]
}

# Where to look for constraint w at point (i, j) when constraint u of another pin is known
# at every point: u there, moved by w - u at the point before in the same column (the
# same enable slew) or, on the first row, in the same row; the first step 5% of how much u
# changes between the two points (10% along the first row), at least 2 ps; at the first
# point u and 20 ps. {seed step} (ns).
proc char::follow {found u w i j} {
    set here [dict get $found $u $i $j]
    if {$i == 0 && $j == 0} { return [list $here 0.02] }
    lassign [expr {$i > 0 ? [list [expr {$i - 1}] $j 0.05] : [list 0 [expr {$j - 1}] 0.1]}] pi pj k
    set d [expr {max(0.002, $k * abs($here - [dict get $found $u $pi $pj]))}]
    return [list [expr {$here + [dict get $found $w $pi $pj] - [dict get $found $u $pi $pj]}] $d]
}

# The constraint (ns) of one trial command prefix (called with x, returns the margin):
# a passing and a failing x first, found from the seed outwards by doubling steps (a range
# end on the wrong side is an error), then narrowed to a bracket of $xtol ns: by Brent's
# method on the margin when it is smooth (smooth: GCLK's late rise, the setup rise), by
# bisection on the verdict otherwise (a latch decision: the margin jumps). Returns the
# bracket's passing end.
proc char::search {trial seed d smooth what} {
    variable xlo; variable xhi
    variable ntrial 0
    set q [list char::counted $trial]
    set d0 $d
    set seed [expr {min(max($seed, $xlo), $xhi)}]
    set xp [expr {min($seed + $d, $xhi)}]; set qp [{*}$q $xp $what]
    if {$qp > 0} {
        set xf [expr {max($seed - $d, $xlo)}]; set qf [{*}$q $xf $what]
        while {$qf > 0} {
            if {$xf <= $xlo} { die "$what: failing end $xlo ns passes" }
            set xp $xf; set qp $qf
            set d [expr {2 * $d}]
            set xf [expr {max($xf - $d, $xlo)}]; set qf [{*}$q $xf $what]
        }
    } else {
        while {$qp <= 0} {
            if {$xp >= $xhi} { die "$what: passing end $xhi ns fails" }
            set xf $xp; set qf $qp
            set d [expr {2 * $d}]
            set xp [expr {min($xp + $d, $xhi)}]; set qp [{*}$q $xp $what]
        }
    }
    if {$smooth} {
        set x [brent $q $what $xf $qf $xp $qp]
    } else {
        set x [bisect $q $what $xf $xp]
    }
    variable simlog
    puts $simlog "# $what: $x ns after $ntrial trials (looked for at $seed ns, first step $d0 ns)"
    return $x
}

# Bisection between a failing xf and a passing xp to a bracket of $xtol ns: its passing
# end. Each trial is $split of the way from the failing end: a failing trial stops early,
# so trials that fail more often cost less per halving of the bracket on average.
proc char::bisect {q what xf xp} {
    variable xtol; variable split
    while {abs($xp - $xf) > $xtol} {
        set x [expr {$xf + $split * ($xp - $xf)}]
        if {[{*}$q $x $what] > 0} { set xp $x } else { set xf $x }
    }
    return $xp
}

# One trial of a search, counted: more than $maxtrials is an error.
proc char::counted {trial x what} {
    variable ntrial; variable maxtrials
    if {[incr ntrial] > $maxtrials} { die "$what: no result in $maxtrials trials" }
    return [{*}$trial $x]
}

# Brent's method (Brent 1973, zeroin) on a bracket: a fails (qa <= 0), b passes (qb > 0).
# Returns the passing end of the final bracket, once it is at most $xtol wide.
proc char::brent {q what a fa b fb} {
    variable xtol
    set c $a; set fc $fa
    set d [expr {$b - $a}]; set e $d
    while {1} {
        if {($fb > 0) == ($fc > 0)} {
            set c $a; set fc $fa
            set d [expr {$b - $a}]; set e $d
        }
        if {abs($fc) < abs($fb)} {
            set a $b; set b $c; set c $a
            set fa $fb; set fb $fc; set fc $fa
        }
        set tol1 [expr {0.5 * $xtol}]
        set m [expr {0.5 * ($c - $b)}]
        if {abs($m) <= $tol1} {
            return [expr {$fb > 0 ? $b : $c}]
        }
        if {abs($e) >= $tol1 && abs($fa) > abs($fb)} {
            set s [expr {double($fb) / $fa}]
            if {$a == $c} {
                set p [expr {2 * $m * $s}]
                set qq [expr {1 - $s}]
            } else {
                set qa [expr {double($fa) / $fc}]
                set r [expr {double($fb) / $fc}]
                set p [expr {$s * (2 * $m * $qa * ($qa - $r) - ($b - $a) * ($r - 1))}]
                set qq [expr {($qa - 1) * ($r - 1) * ($s - 1)}]
            }
            if {$p > 0} { set qq [expr {-$qq}] } else { set p [expr {-$p}] }
            if {2 * $p < min(3 * $m * $qq - abs($tol1 * $qq), abs($e * $qq))} {
                set e $d
                set d [expr {$p / $qq}]
            } else {
                set d $m; set e $m
            }
        } else {
            set d $m; set e $m
        }
        set a $b; set fa $fb
        set b [expr {$b + (abs($d) > $tol1 ? $d : ($m > 0 ? $tol1 : -$tol1))}]
        set fb [{*}$q $b $what]
    }
}

# ---------------------------------------------------------------------------
# -cslews: the constraint table's slews (ns) instead of $cslews, at least two, rising (a
# table that only backs the bench's own constraint points needs no more).
proc char::constraint_slews {list} {
    if {[llength $list] < 2} { die "-cslews '$list': at least two slews" }
    set prev 0
    foreach s $list {
        if {![string is double -strict $s] || $s <= $prev} { die "-cslews '$list': not rising positive numbers" }
        set prev $s
    }
    return $list
}

proc char::main {argv} {
    variable slews; variable loads; variable cslews; variable cload; variable trans; variable settled; variable settle_tries
    lassign [options $argv {-lef "" -def "" -cslews ""}] opts pos
    set lef [dict get $opts -lef]; set deffile [dict get $opts -def]
    if {[llength $pos] != 4} {
        die "usage: tclsh characterize.tcl <cell> <corner> <rc.spice> <out.lib.frag> ?-lef F? ?-def F? ?-cslews LIST?"
    }
    if {[dict get $opts -cslews] ne ""} { set cslews [constraint_slews [lindex [dict get $opts -cslews] 0]] }
    lassign $pos cell cornername spice frag
    if {[catch {spice::check $spice $cell} err]} { die $err }
    lassign [corner $cornername] section temp vdd
    set deffile [load_def $cell $deffile]
    if {$def(kind) ne "clock_gate"} { die "kind '$def(kind)' not supported (clock_gate only)" }
    set want {}
    foreach {n d u} $def(ports) { lappend want $n }
    set ports [subckt_ports $spice $cell]
    if {$ports ne $want} { die "the R+C netlist $spice's .subckt lists ports '$ports', not the definition $deffile's '$want' in its order" }
    if {$want ni {{CLK GATE VGND VNB VPB VPWR GCLK} {CLK GATE SCE VGND VNB VPB VPWR GCLK}}} {
        die "port names '$want' not the clock-gate set"
    }
    set ens [enables $ports]
    set nen [llength $ens]
    set latch [internal_node $spice $cell $def(latch_node)]
    set area [lef_area $cell $lef]

    set hi [expr {0.9 * $vdd}]
    set lo [expr {0.1 * $vdd}]
    set mid [expr {0.5 * $vdd}]
    set p20 [expr {0.2 * $vdd}]
    set p80 [expr {0.8 * $vdd}]

    set run [file normalize [file rootname $frag].run]
    set log [file join $run char.log]
    set t0 [clock milliseconds]

    # -- leakage: a batch run of its own (Sparse) ----------------------------
    # a: nodeset latch node 0, b: nodeset VDD. Every state in both; with CLK low the
    # latch is transparent and both must agree, with CLK high they must differ. The
    # transients below run with KLU, and a solver is chosen when a deck is read: with KLU
    # the DC solutions of the parked states split their picoamperes between VPWR and VPB
    # otherwise (a state's total within 0.8%).
    set L [deck_head $cell $cornername $spice $ports $latch]
    lappend L ".control" "set num_threads=1" "setplot const" "let r = 0"
    foreach i {a b} ns [list 0 $vdd] {
        lappend L "alterparam nsv=$ns" "reset" "option gmin=1e-18 abstol=1e-18"
        foreach c {0 1} {
            foreach e [combos $nen] {
                set vc [expr {$c * $vdd}]
                lappend L "alter @vclk\[pulse\] = \[ $vc $vc 0 10p 10p 1 2 \]"
                foreach pin $ens lv $e {
                    set v [expr {$lv * $vdd}]
                    lappend L "alter @v[string tolower $pin]\[pulse\] = \[ $v $v 0 10p 10p 1 2 \]"
                }
                set g [join $e {}]
                lappend L "op"
                lappend L "let const.r = v(gclk)" "echo LEAKV $c $g $i \$&const.r"
                foreach src [list vsup vpb vclk {*}[lmap pin $ens {string cat v [string tolower $pin]}]] {
                    lappend L "let const.r = i($src)" "echo LEAKI $c $g $i $src \$&const.r"
                }
                lappend L "destroy \$curplot" "setplot const"
            }
        }
    }
    lappend L "echo LEAK_DONE" "quit" ".endc" ".end"
    set out [run_ngspice $run leak $L]
    if {[string first "\nLEAK_DONE" $out] < 0} { die "the leakage run did not finish (see $run/leak.log)" }
    set leak {}
    foreach line [split $out \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            LEAKV { dict set leak v [lindex $w 1] [lindex $w 2] [lindex $w 3] [lindex $w 4] }
            LEAKI { dict set leak i [lindex $w 1] [lindex $w 2] [lindex $w 3] [lindex $w 4] [lindex $w 5] }
        }
    }

    # -- the transients: one session (KLU), the latch node's nodeset at VDD ------
    set L [deck_head $cell $cornername $spice $ports $latch $vdd klu]
    lappend L ".end"
    sim_open $run $L

    # the default-sized gmin and abstol (1e-18, as in the leakage run, stalls the time step)
    sim "option gmin=1e-12 abstol=1e-12"

    # -- pin capacitance ------------------------------------------------------
    # slew: the second table slew; window: ramp plus 1 ns settling.
    set cs [lindex $slews 1]
    set tr [ramp $cs]
    set t1 1e-9
    set tw [expr {$t1 + $tr + 1e-9}]
    set tstop [expr {2 * $tw + 1e-9}]
    sim "alter cl = [expr {$cload * 1e-12}]"
    set cap {}
    # CLK: GATE high (SCE low); each enable: CLK low (latch transparent), the others low
    foreach pin [list CLK {*}$ens] {
        foreach other [list CLK {*}$ens] {
            if {$other eq $pin} {
                sim "alter @v[string tolower $pin]\[pulse\] = \[ 0 $vdd $t1 $tr $tr [expr {$tw - $t1 - $tr}] 1 \]"
            } else {
                set v [expr {$pin eq "CLK" && $other eq "GATE" ? $vdd : 0}]
                sim "alter @v[string tolower $other]\[pulse\] = \[ $v $v 0 10p 10p 1 2 \]"
            }
        }
        set src v[string tolower $pin]
        tran $tstop
        dict set cap $pin [list [measure "qr integ i($src) from=$t1 to=$tw"] \
                                [measure "qf integ i($src) from=$tw to=[expr {2*$tw - $t1}]"]]
    }

    # -- CLK -> GCLK delay tables (GATE high, SCE low) ------------------------
    sim "alter @vgate\[pulse\] = \[ $vdd $vdd 0 10p 10p 1 2 \]"
    if {$nen > 1} { sim "alter @vsce\[pulse\] = \[ 0 0 0 10p 10p 1 2 \]" }
    set del {}
    foreach s $slews {
        set tr [ramp $s]
        set td 0.2e-9
        foreach c $loads {
            # GCLK settles for [settle] after each CLK ramp before the next edge or the end;
            # a GCLK still short of its rail would have its fall timed from below the rail
            set w [settle $c]
            for {set try 0} {1} {incr try} {
                set pw [expr {$tr + $w}]
                set tstop [expr {$td + 2 * $tr + $pw + $w}]
                sim "alter @vclk\[pulse\] = \[ 0 $vdd $td $tr $tr $pw 1 \]"
                sim "alter cl = [expr {$c * 1e-12}]"
                tran $tstop
                set off 0
                foreach at [list [expr {$td + $tr + $pw - 0.05e-9}] [expr {$tstop - 0.05e-9}]] {
                    set v [measure "vs find v(gclk) at=$at"]
                    set off [expr {max($off, [off_rail $v $vdd])}]
                }
                if {$off <= $settled} break
                if {$try == $settle_tries} {
                    die [format "GCLK has not settled at %s ns / %s pF after %.3g ns (%.1f%% of VDD off a rail)" $s $c [expr {$w * 1e9}] [expr {100 * $off}]]
                }
                set w [expr {2 * $w}]
            }
            set r {}
            lappend r [measure "dr trig v(clk) val=$mid rise=1 targ v(gclk) val=$mid rise=1"]
            lappend r [measure "df trig v(clk) val=$mid fall=1 targ v(gclk) val=$mid fall=1"]
            lappend r [measure "sr trig v(gclk) val=$p20 rise=1 targ v(gclk) val=$p80 rise=1"]
            lappend r [measure "sf trig v(gclk) val=$p80 fall=1 targ v(gclk) val=$p20 fall=1"]
            dict set del $s $c $r
        }
    }

    # -- setup / hold by root search ------------------------------------------
    # setup: the enable crosses 50% x ns before CLK's 50%; hold: x ns after. The pass side
    # is the larger x. Each constraint: a passing and a failing x, both simulated, found
    # from where the points before say to look (neighbours, follow), within [$xlo, $xhi];
    # then narrowed to $xtol ns (search); the reported constraint is the passing end of
    # the final bracket (conservative by less than $xtol).
    # xlo reaches 3 ns: at ss with 1.5 ns slews on both pins, a GATE rise 1.5 ns before CLK
    # is neither captured nor a glitch, so the hold bracket must start earlier.
    sim "alter cl = [expr {$cload * 1e-12}]"
    set ctab {}
    set found {}
    set miss {}
    set n [llength $cslews]
    # Each enable pin in turn (GATE, then SCE), the other enable held low.
    foreach pin $ens {
        set src v[string tolower $pin]
        foreach other $ens {
            if {$other ne $pin} { sim "alter @v[string tolower $other]\[pulse\] = \[ 0 0 0 10p 10p 1 2 \]" }
        }
        for {set i 0} {$i < $n} {incr i} {
            set sc [lindex $cslews $i]
            for {set j 0} {$j < $n} {incr j} {
                set sg [lindex $cslews $j]
                set t90 [nominal $vdd $src $sc $sg]
                foreach kind {setup hold} {
                    foreach edge {rise fall} {
                        set w [list $pin $kind $edge]
                        if {$pin eq [lindex $ens 0]} {
                            lassign [neighbours $found $miss $w $cslews $i $j] seed d
                        } else {
                            # the first enable's table at this point, moved by the two
                            # pins' difference at the point before
                            lassign [follow $found [list [lindex $ens 0] $kind $edge] $w $i $j] seed d
                        }
                        set trial [list char::trial $vdd $src $kind $edge $sc $sg $t90]
                        set x [search $trial $seed $d [expr {$kind eq "setup" && $edge eq "rise"}] \
                                   "$pin $kind $edge at CLK slew $sc $pin slew $sg"]
                        dict set found $w $i $j $x
                        dict set miss $w $i $j [expr {abs($x - $seed)}]
                    }
                }
            }
        }
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                set rows {}
                for {set i 0} {$i < $n} {incr i} {
                    set row {}
                    for {set j 0} {$j < $n} {incr j} { lappend row [dict get $found [list $pin $kind $edge] $i $j] }
                    lappend rows $row
                }
                dict set ctab $pin $kind $edge $rows
            }
        }
    }
    sim_close
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

    proc isnum {x} { string is double -strict $x }

    # leakage states
    set states {}
    foreach c {0 1} {
        foreach e [combos $nen] {
            set g [join $e {}]
            # the enables' literals of the state, e.g. GATE&!SCE
            set elits [join [lmap pin $ens lv $e {lit $pin $lv}] &]
            foreach i {a b} {
                if {![dict exists $leak v $c $g $i]} { die "leakage: no result for CLK=$c $elits ($log)" }
                set vg [dict get $leak v $c $g $i]
                if {![isnum $vg]} { die "leakage: no GCLK voltage for CLK=$c $elits ($log)" }
                set p 0.0
                set levels [list vsup 1 vpb 1 vclk $c]
                foreach pin $ens lv $e { lappend levels v[string tolower $pin] $lv }
                foreach {src lv} $levels {
                    set cur [dict get $leak i $c $g $i $src]
                    if {![isnum $cur]} { die "leakage: no current $src$i for CLK=$c $elits" }
                    set p [expr {$p - $lv * $vdd * $cur}]
                }
                set q [expr {$vg > $hi ? 1 : ($vg < $lo ? 0 : -1)}]
                if {$q < 0} { die "leakage: GCLK at [format %.3f $vg] V (not a rail) for CLK=$c $elits" }
                if {$p <= 0} { die "leakage: non-positive power [format %.3g $p] W for CLK=$c $elits" }
                if {!$c && $q} { die "leakage: GCLK high with CLK low ($elits)" }
                dict set lstate $c $g $i [list $q [expr {$p * 1e9}]]
            }
            if {$c} {
                set qa [lindex [dict get $lstate $c $g a] 0]
                set qb [lindex [dict get $lstate $c $g b] 0]
                if {$qa == $qb} { die "leakage: latch not bistable with CLK high, $elits (both states GCLK=$qa)" }
                foreach i {a b} {
                    lassign [dict get $lstate $c $g $i] q p
                    dict set states "CLK&$elits&[lit IQ $q]" $p
                }
            } else {
                # transparent: both instances must agree on one state
                set pa [lindex [dict get $lstate $c $g a] 1]
                set pb [lindex [dict get $lstate $c $g b] 1]
                if {abs($pa - $pb) > 0.05 * max($pa, $pb)} {
                    die "leakage: CLK low, $elits: instances disagree ([format %.4g $pa] vs [format %.4g $pb] nW)"
                }
                dict set states "!CLK&$elits" [expr {($pa + $pb) / 2}]
            }
        }
    }

    # capacitance (pF): Q from the source, sign: the source sinks -i
    foreach pin [list CLK {*}$ens] {
        if {![dict exists $cap $pin]} { die "no capacitance result for $pin" }
        lassign [dict get $cap $pin] qr qf
        if {![isnum $qr] || ![isnum $qf]} { die "capacitance of $pin not measured" }
        set cr [expr {-$qr / $vdd * 1e12}]
        set cf [expr {$qf / $vdd * 1e12}]
        if {$cr <= 0 || $cf <= 0 || $cr > 0.05 || $cf > 0.05} {
            die "capacitance of $pin out of range (rise $cr, fall $cf pF)"
        }
        dict set pincap $pin [list [expr {($cr + $cf) / 2}] $cr $cf]
    }

    # delay tables (ns)
    foreach k {cell_rise cell_fall rise_transition fall_transition} j {0 1 2 3} {
        set rows {}
        foreach s $slews {
            set row {}
            foreach c $loads {
                if {![dict exists $del $s $c]} { die "no delay result at slew $s load $c" }
                set v [lindex [dict get $del $s $c] $j]
                if {![isnum $v] || $v <= 0 || $v > 20e-9} { die "$k at slew $s load $c invalid: $v" }
                lappend row [expr {$v * 1e9}]
            }
            lappend rows $row
        }
        dict set tables $k $rows
    }
    # sanity: monotonic in load
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        foreach row [dict get $tables $k] s $slews {
            for {set j 1} {$j < [llength $row]} {incr j} {
                if {[lindex $row $j] < [lindex $row [expr {$j-1}]]} {
                    die "$k not increasing with load at slew $s: $row"
                }
            }
        }
    }

    # -- write fragment -------------------------------------------------------
    set F {}
    set fmt {%.6g}
    proc fl {l} { set o {}; foreach x $l { lappend o [format %.6g $x] }; return "\"[join $o {, }]\"" }
    proc tbl {rows} {
        set o {}
        foreach r $rows { lappend o [fl $r] }
        return [join $o ", \\\n                    "]
    }
    lappend F "  /* $cell at $cornername, characterised by scripts/characterize.tcl"
    lappend F "     from [file tail $spice] (R+C extraction); ngspice, one session."
    lappend F "     cell_leakage_power is the mean of the leakage_power states. */"
    lappend F "  cell (\"$cell\") {"
    lappend F "    area : [format %.4f $area];"
    lappend F "    clock_gating_integrated_cell : \"[expr {$nen > 1 ? {latch_posedge_precontrol} : {latch_posedge}}]\";"
    set sum 0.0
    foreach {w p} $states { set sum [expr {$sum + $p}] }
    lappend F "    cell_leakage_power : [format $fmt [expr {$sum / [dict size $states]}]];"
    foreach {w p} $states {
        lappend F "    leakage_power () {" "      when : \"$w\";" "      value : [format $fmt $p];" "    }"
    }
    foreach {pg type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend F "    pg_pin (\"$pg\") {" "      voltage_name : \"$pg\";" "      pg_type : \"$type\";"
        if {$type eq "primary_ground"} { lappend F "      related_bias_pin : \"VNB\";" }
        if {$type eq "primary_power"} { lappend F "      related_bias_pin : \"VPB\";" }
        if {$type in {pwell nwell}} { lappend F "      physical_connection : \"device_layer\";" }
        lappend F "    }"
    }
    lassign [dict get $pincap CLK] c cr cf
    lappend F "    pin (\"CLK\") {" "      direction : \"input\";" "      clock : true;" "      clock_gate_clock_pin : true;"
    lappend F "      related_power_pin : \"VPWR\";" "      related_ground_pin : \"VGND\";"
    lappend F "      capacitance : [format $fmt $c];" "      rise_capacitance : [format $fmt $cr];" "      fall_capacitance : [format $fmt $cf];"
    lappend F "    }"
    foreach pin $ens {
    lassign [dict get $pincap $pin] c cr cf
    lappend F "    pin (\"$pin\") {" "      direction : \"input\";" "      clock_gate_[expr {$pin eq {SCE} ? {test} : {enable}}]_pin : true;"
    lappend F "      related_power_pin : \"VPWR\";" "      related_ground_pin : \"VGND\";"
    lappend F "      capacitance : [format $fmt $c];" "      rise_capacitance : [format $fmt $cr];" "      fall_capacitance : [format $fmt $cf];"
    foreach kind {setup hold} {
        lappend F "      timing () {" "        related_pin : \"CLK\";" "        timing_type : ${kind}_rising;"
        foreach edge {rise fall} {
            lappend F "        ${edge}_constraint (\"constraint_template_3x3\") {"
            lappend F "          index_1 ([fl $cslews]);" "          index_2 ([fl $cslews]);"
            lappend F "          values ([tbl [dict get $ctab $pin $kind $edge]]);"
            lappend F "        }"
        }
        lappend F "      }"
    }
    lappend F "    }"
    }
    lappend F "    pin (\"GCLK\") {" "      direction : \"output\";" "      clock_gate_out_pin : true;"
    lappend F "      state_function : \"CLK & IQ\";" "      power_down_function : \"(!VPWR + VGND)\";"
    lappend F "      related_power_pin : \"VPWR\";" "      related_ground_pin : \"VGND\";"
    lappend F "      max_capacitance : [format $fmt [lindex $loads end]];"
    lappend F "      timing () {" "        related_pin : \"CLK\";" "        timing_sense : positive_unate;" "        timing_type : combinational;"
    foreach k {cell_rise rise_transition cell_fall fall_transition} {
        lappend F "        $k (\"delay_template_[llength $slews]x[llength $loads]\") {"
        lappend F "          index_1 ([fl $slews]);" "          index_2 ([fl $loads]);"
        lappend F "          values ([tbl [dict get $tables $k]]);"
        lappend F "        }"
    }
    lappend F "      }"
    lappend F "    }"
    lappend F "    pin (\"IQ\") {" "      direction : internal;" "      internal_node : \"IQ\";"
    lappend F "      related_power_pin : \"VPWR\";" "      related_ground_pin : \"VGND\";" "    }"
    if {$nen > 1} {
        # IQ latches GATE | SCE while CLK is low
        lappend F "    statetable (\"CLK GATE SCE\", \"IQ\") \{"
        lappend F "      table : \"L L L : - : L, L H - : - : H, L - H : - : H, H - - : - : N\";"
    } else {
        lappend F "    statetable (\"CLK GATE\", \"IQ\") \{"
        lappend F "      table : \"L L : - : L, L H : - : H, H - : - : N\";"
    }
    lappend F "    \}"
    lappend F "  }"
    set fh [open $frag.tmp w]
    puts $fh [join $F \n]
    close $fh
    file rename -force $frag.tmp $frag
    puts "characterize: PASS $cell $cornername: fragment $frag (ngspice [format %.1f $secs] s, $trans transients)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::main $argv
}
