# characterize.tcl - Liberty characterisation of one clock-gate cell at one corner.
#
# Usage:
#   tclsh scripts/characterize.tcl <cell> <corner> <rc.spice> <out.lib.frag> ?-lef F? ?-def F?
#
#   <cell>     subckt name, e.g. sky130_fcg_sc_hd__icgtg_1 (or a kit cell for comparison)
#   <corner>   a corner name from tech/corners.tcl, e.g. tt_025C_1v80
#   <rc.spice> R+C extracted netlist holding `.subckt <cell> CLK GATE VGND VNB VPB VPWR GCLK`
#              (a scan gate: `CLK GATE SCE VGND VNB VPB VPWR GCLK`, SCE its test enable)
#              and the latch storage node labelled M (as M or M.t<n>/M.n<n> after R-extraction)
#   -lef F     LEF file holding `MACRO <cell>`; its SIZE gives the Liberty area.
#              Default: build/<cell>/cell.lef, or for a kit cell (sky130_fd_sc_hd__*)
#              the kit's merged LEF under $PDK_ROOT/$PDK/libs.ref.
#   -def F     cell definition (ports, kind, latch node). Default:
#              cells/<base>/definition.tcl with <base> from sky130_fcg_sc_hd__<base>_<drive>.
#              A kit cell has none: pass the definition of the cell it is compared with.
#
# Writes one ngspice deck (<out.lib.frag minus .lib>.run/char.sp) and runs ONE ngspice session on it (models
# loaded once, everything else by `alter` in the control block), log char.log beside it,
# then writes the Liberty `cell (...) {...}` fragment to <out.lib.frag>.
#
# What is measured (all thresholds: delay 50%, slew 20-80%, like the kit):
#   - CLK->GCLK cell_rise/cell_fall/rise_transition/fall_transition over
#     $char(slews) x $char(loads) (GATE held high, SCE low, latch transparent before CLK rises).
#   - pin capacitance of CLK (GATE high, SCE low) and of GATE and SCE (CLK low, the other
#     enable low): charge drawn from the source over the ramp plus settling, divided by the
#     supply; rise, fall and their mean.
#   - GATE (and SCE) setup_rising and hold_rising against CLK, the other enable held low,
#     for rise and fall of the enable, over
#     $char(cslews) (CLK) x $char(cslews) (GATE) at load $char(cload), each by bisection with
#     a fixed $char(bisect) steps between a passing and a failing bracket end that are checked.
#     Pass when GCLK must pulse: GCLK reaches 90% VDD no later than
#     1.1 x the nominal CLK(50%)->GCLK(90%) time (GATE long settled; the kit's 10%
#     degradation) and stays above 90% until CLK falls. Pass when GCLK must stay gated:
#     GCLK stays below 10% VDD for the whole run (no glitch). Anything in between fails, so
#     the reported constraint is the passing bracket end (conservative by < one step).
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
#   - tran step 5 ps, max internal step 5 ps: against 1 ps, delays within 0.3 ps and setup
#     within 2.5 ps on the kit dlclkp_1; a 20 ps max step put fast slews 15% off.
#   - runtime (dlclkp_1 R+C, one core): about 205 s per corner, ~610 transients.
#
# Exits non-zero with a one-line message on any failure (missing data, unbracketed
# bisection, latch not bistable, non-monotonic or absurd figures).

source [file join [file dirname [file normalize [info script]]] kit.tcl]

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
    variable bisect 14
    variable step   5p
    variable tmax   5p  ;# max internal step: 20p put fast slews 15% off against 1p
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

# Cell name -> definition file; sources it into array def (caller's).
proc char::load_def {cell deffile} {
    variable root
    if {$deffile eq ""} {
        if {![regexp {^sky130_fcg_sc_hd__(.+)_([0-9]+)$} $cell -> base drive]} {
            die "cannot derive a definition for '$cell': pass -def <definition.tcl>"
        }
        set deffile [file join $root cells $base definition.tcl]
    }
    if {![file exists $deffile]} { die "definition not found: $deffile" }
    uplevel 1 [list source $deffile]
    return $deffile
}

# Area from a LEF macro SIZE.
proc char::lef_area {cell lef} {
    variable root
    if {$lef eq ""} {
        if {[string match sky130_fd_sc_hd__* $cell]} {
            set lef [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
        } else {
            set lef [file join $root build $cell cell.lef]
        }
    }
    if {![file exists $lef]} { die "LEF not found: $lef (pass -lef <file>)" }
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

# SPICE number with unit suffix -> float (for the step string).
proc char::num {s} {
    set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-0-9.eE+]+)([fpnum]?)$} $s -> v u]} {
        if {$u eq ""} { return [expr {double($v)}] }
        return [expr {$v * [dict get $m $u]}]
    }
    die "bad number $s"
}

# ---------------------------------------------------------------------------
# Deck generation
# ---------------------------------------------------------------------------

# Common deck head: models, netlist, one instance x1 with sources vsup (VPWR), vpb (VPB),
# vclk, vgate (and vsce for a scan gate) and load cl. The latch node carries `.nodeset` to parameter nsv, which the
# leakage step sets to 0 and to VDD (alterparam + reset: the circuit is rebuilt from the
# deck already in memory, the model files are not read again).
proc char::deck_head {cell corner spice ports latch} {
    lassign [corner $corner] section temp vdd
    set lines {}
    lappend lines "* characterisation deck: $cell $corner (generated by characterize.tcl)"
    lappend lines [models $section]
    lappend lines ".include [file normalize $spice]"
    lappend lines ".temp $temp"
    lappend lines ".param nsv=0"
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
proc char::main {argv} {
    variable slews; variable loads; variable cslews; variable cload; variable bisect; variable step; variable tmax
    lassign [options $argv {-lef "" -def ""}] opts pos
    set lef [dict get $opts -lef]; set deffile [dict get $opts -def]
    if {[llength $pos] != 4} {
        die "usage: tclsh characterize.tcl <cell> <corner> <rc.spice> <out.lib.frag> ?-lef F? ?-def F?"
    }
    lassign $pos cell cornername spice frag
    if {![file exists $spice]} { die "netlist not found: $spice" }
    lassign [corner $cornername] section temp vdd
    load_def $cell $deffile
    if {$def(kind) ne "clock_gate"} { die "kind '$def(kind)' not supported (clock_gate only)" }
    set want {}
    foreach {n d u} $def(ports) { lappend want $n }
    set ports [subckt_ports $spice $cell]
    if {$ports ne $want} { die "subckt ports '$ports' differ from definition '$want'" }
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

    set L [deck_head $cell $cornername $spice $ports $latch]
    lappend L ".control" "set num_threads=1" "setplot const"
    # loop variables live in the const plot (created here: `let const.x` cannot create)
    foreach v {r tb xl xh k okl okh x tdg ok} { lappend L "let $v = 0" }

    # -- leakage ------------------------------------------------------------
    # a: nodeset latch node 0, b: nodeset VDD. Every state in both; with CLK low the
    # latch is transparent and both must agree, with CLK high they must differ.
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
    # transients: back to the default-sized gmin/abstol (1e-18 stalls the time step)
    lappend L "option gmin=1e-12 abstol=1e-12"

    # -- pin capacitance ------------------------------------------------------
    # slew: the second table slew; window: ramp plus 1 ns settling.
    set cs [lindex $slews 1]
    set tr [ramp $cs]
    set t0 1e-9
    set tw [expr {$t0 + $tr + 1e-9}]
    set tstop [expr {2 * $tw + 1e-9}]
    lappend L "alter cl = [expr {$cload * 1e-12}]"
    # CLK: GATE high (SCE low); each enable: CLK low (latch transparent), the others low
    foreach pin [list CLK {*}$ens] {
        foreach other [list CLK {*}$ens] {
            if {$other eq $pin} {
                lappend L "alter @v[string tolower $pin]\[pulse\] = \[ 0 $vdd $t0 $tr $tr [expr {$tw - $t0 - $tr}] 1 \]"
            } else {
                set v [expr {$pin eq "CLK" && $other eq "GATE" ? $vdd : 0}]
                lappend L "alter @v[string tolower $other]\[pulse\] = \[ $v $v 0 10p 10p 1 2 \]"
            }
        }
        set src v[string tolower $pin]
        lappend L "tran $step $tstop 0 $tmax"
        lappend L "meas tran qr integ i($src) from=$t0 to=$tw"
        lappend L "meas tran qf integ i($src) from=[expr {$tw}] to=[expr {2*$tw - $t0}]"
        lappend L "echo CAP $pin \$&qr \$&qf" "destroy \$curplot" "setplot const"
    }

    # -- CLK -> GCLK delay tables (GATE high, SCE low) ------------------------
    lappend L "alter @vgate\[pulse\] = \[ $vdd $vdd 0 10p 10p 1 2 \]"
    if {$nen > 1} { lappend L "alter @vsce\[pulse\] = \[ 0 0 0 10p 10p 1 2 \]" }
    foreach s $slews {
        set tr [ramp $s]
        set td 0.2e-9
        set pw [expr {$tr + 4e-9}]
        set tstop [expr {$td + 2 * $tr + $pw + 4e-9}]
        lappend L "alter @vclk\[pulse\] = \[ 0 $vdd $td $tr $tr $pw 1 \]"
        foreach c $loads {
            lappend L "alter cl = [expr {$c * 1e-12}]"
            lappend L "tran $step $tstop 0 $tmax"
            lappend L "meas tran dr trig v(clk) val=$mid rise=1 targ v(gclk) val=$mid rise=1"
            lappend L "meas tran df trig v(clk) val=$mid fall=1 targ v(gclk) val=$mid fall=1"
            lappend L "meas tran sr trig v(gclk) val=$p20 rise=1 targ v(gclk) val=$p80 rise=1"
            lappend L "meas tran sf trig v(gclk) val=$p80 fall=1 targ v(gclk) val=$p20 fall=1"
            lappend L "echo DELAY $s $c \$&dr \$&df \$&sr \$&sf"
            lappend L "destroy \$curplot" "setplot const"
        }
    }

    # -- setup / hold by bisection -------------------------------------------
    # CLK rises (50%) at tc and stays high for 1.5 ns after its ramp; GATE crosses 50% at tg.
    # setup: tg = tc - x; hold: tg = tc + x. The pass side is the larger x.
    # xlo reaches 3 ns: at ss with 1.5 ns slews on both pins, a GATE rise 1.5 ns before CLK
    # is neither captured nor a glitch, so the hold bracket must start earlier.
    set tc 4.5e-9
    set xlo -3.0e-9
    set xhi 2.5e-9
    lappend L "alter cl = [expr {$cload * 1e-12}]"
    # Each enable pin in turn (GATE, then SCE), the other enable held low.
    foreach pin $ens {
    set src v[string tolower $pin]
    foreach other $ens {
        if {$other ne $pin} { lappend L "alter @v[string tolower $other]\[pulse\] = \[ 0 0 0 10p 10p 1 2 \]" }
    }
    foreach sc $cslews {
        set trc [ramp $sc]
        set tdc [expr {$tc - $trc / 2}]
        set tfall [expr {$tdc + $trc + 1.5e-9}]
        set tstop [expr {$tfall + 0.05e-9}]
        lappend L "alter @vclk\[pulse\] = \[ 0 $vdd $tdc $trc $trc 1.5e-9 1 \]"
        foreach sg $cslews {
            set trg [ramp $sg]
            # nominal: the enable rose long before (tg = tc - xhi): bound = 1.1 x CLK50->GCLK90
            set tdg [expr {$tc - $xhi - $trg / 2}]
            lappend L "alter @$src\[pulse\] = \[ 0 $vdd $tdg $trg $trg 1 2 \]"
            lappend L "tran $step $tstop 0 $tmax"
            lappend L "meas tran t90 trig v(clk) val=$mid rise=1 targ v(gclk) val=$hi rise=1"
            lappend L "let const.tb = $tc + 1.1 * t90"
            lappend L "echo NOMINAL $pin $sc $sg \$&t90"
            lappend L "destroy \$curplot" "setplot const"
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    # GATE levels: before -> after its transition
                    if {$edge eq "rise"} { set g0 0; set g1 $vdd } else { set g0 $vdd; set g1 0 }
                    # must GCLK pulse (1) or stay low (0) when the constraint is met?
                    if {$kind eq "setup"} {
                        set expect [expr {$edge eq "rise"}]
                        set sign -1
                    } else {
                        set expect [expr {$edge eq "fall"}]
                        set sign 1
                    }
                    lappend L "let const.xl = $xlo" "let const.xh = $xhi"
                    # endpoint checks then bisection: one block, run (2 + bisect) times
                    lappend L "let const.k = 0" "let const.okl = -1" "let const.okh = -1"
                    lappend L "repeat [expr {$bisect + 2}]"
                    lappend L "  if const.k = 0" "    let const.x = const.xh"
                    lappend L "  else" "    if const.k = 1" "      let const.x = const.xl"
                    lappend L "    else" "      let const.x = (const.xl + const.xh) / 2" "    end" "  end"
                    lappend L "  let const.tdg = $tc + ($sign) * const.x - [expr {$trg / 2}]"
                    lappend L "  alter @$src\[pulse\] = \[ $g0 $g1 \$&const.tdg $trg $trg 1 2 \]"
                    lappend L "  tran $step $tstop 0 $tmax"
                    if {$expect} {
                        # pass: GCLK reaches 90% within 1.1 x the nominal delay (an interpolated
                        # crossing: a window max takes the last time point before tb, up to one
                        # step early, which moved slow-slew constraints by tens of ps) and
                        # stays above 90% until CLK falls. td keeps 1 s when GCLK never rises.
                        lappend L "  let td = 1"
                        lappend L "  meas tran td trig v(clk) val=$mid rise=1 targ v(gclk) val=$hi rise=1"
                        lappend L "  meas tran gb min v(gclk) from=\$&const.tb to=$tfall"
                        lappend L "  let const.ok = 0"
                        lappend L "  if td <= const.tb - $tc" "    if gb > $hi" "      let const.ok = 1" "    end" "  end"
                    } else {
                        lappend L "  meas tran ga max v(gclk) from=0 to=$tstop"
                        lappend L "  let const.ok = 0"
                        lappend L "  if ga < $lo" "    let const.ok = 1" "  end"
                    }
                    lappend L "  destroy \$curplot" "  setplot const"
                    lappend L "  if const.k = 0" "    let const.okh = const.ok"
                    lappend L "  else" "    if const.k = 1" "      let const.okl = const.ok"
                    lappend L "    else" "      if const.ok = 1" "        let const.xh = const.x"
                    lappend L "      else" "        let const.xl = const.x" "      end" "    end" "  end"
                    lappend L "  let const.k = const.k + 1"
                    lappend L "end"
                    lappend L "echo CONS $pin $kind $edge $sc $sg \$&const.okh \$&const.okl \$&const.xh \$&const.xl"
                }
            }
        }
    }
    }
    lappend L "echo DONE" "quit" ".endc" ".end"

    set run [file normalize [file rootname $frag].run]
    set log [file join $run char.log]
    set t0 [clock milliseconds]
    set out [run_ngspice $run char $L]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {[string first "\nDONE" $out] < 0} { die "ngspice did not finish (see $log)" }

    # -- parse ------------------------------------------------------------------
    set leak {}; set cap {}; set del {}; set cons {}
    foreach line [split $out \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            LEAKV { dict set leak v [lindex $w 1] [lindex $w 2] [lindex $w 3] [lindex $w 4] }
            LEAKI { dict set leak i [lindex $w 1] [lindex $w 2] [lindex $w 3] [lindex $w 4] [lindex $w 5] }
            CAP   { dict set cap [lindex $w 1] [lrange $w 2 3] }
            DELAY { dict set del [lindex $w 1] [lindex $w 2] [lrange $w 3 6] }
            CONS  { dict set cons {*}[lrange $w 1 5] [lrange $w 6 9] }
        }
    }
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

    # constraints (ns)
    foreach pin $ens {
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set rows {}
            foreach sc $cslews {
                set row {}
                foreach sg $cslews {
                    if {![dict exists $cons $pin $kind $edge $sc $sg]} { die "no $pin $kind $edge result at $sc/$sg" }
                    lassign [dict get $cons $pin $kind $edge $sc $sg] okh okl xh xl
                    if {$okh != 1} { die "$pin $kind $edge at CLK slew $sc $pin slew $sg: passing end [expr {$xhi*1e9}] ns fails" }
                    if {$okl != 0} { die "$pin $kind $edge at CLK slew $sc $pin slew $sg: failing end [expr {$xlo*1e9}] ns passes" }
                    lappend row [expr {$xh * 1e9}]
                }
                lappend rows $row
            }
            dict set ctab $pin $kind $edge $rows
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
    puts "characterize: PASS $cell $cornername: fragment $frag (ngspice [format %.1f $secs] s)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::main $argv
}
