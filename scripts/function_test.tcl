# function_test.tcl - extracted netlist (ngspice) against the Verilog model (iverilog).
#
# Usage:
#   tclsh scripts/function_test.tcl <cell> <corner> <rc.spice> <outdir> ?-v model.v? ?-def F?
#         ?-vectors F?
#
#   -v model.v  the cell's Verilog model (default cells/<base>/<cell>.v); run with
#               -DFUNCTIONAL, so no specify delays are involved.
#   -def F      cell definition, as for characterize.tcl (default cells/<base>/definition.tcl;
#               needed for kit cells).
#   -vectors F  the vectors (default tests/cases/<kind>/vectors.txt; format described in
#               that file).
# The make rule passes all three. Each is required, defaulted or not: before anything is
# simulated, the definition must give def(base), def(kind), def(latch_node) and def(ports)
# as name/direction/use triples; the model must hold `module <cell>` closed by
# `endmodule`; the R+C netlist must read whole by scripts/spice_read.tcl (`.subckt <cell>`
# once, closed by `.ends`, every line inside a comment, a kit transistor, a resistor or
# capacitor or a behavioural source, at least one transistor), its ports in the
# definition's order; the vectors must not be empty and must end with an END line.
#
# Both simulators get the same sequence; GCLK is sampled 0.1 ns before every next line and
# compared sample by sample (SPICE: above 90% VDD is 1, below 10% is 0, between is a
# mismatch).
#
# Further checks, all on the SPICE waveform:
#   - steady windows: between two lines GCLK must stay within 10% VDD of the rail the
#     model gives, from the line (or 1 ns after the last CLK edge, whichever is later) to the
#     sample. Lines that toggle GATE while CLK is high are the glitch-free GCLK check.
#   - noise: each `NOISE +|-` line injects a trapezoid current pulse into (+) or out of (-)
#     the latch node (0.1 ns ramps, 2 ns at 4 uA: charge 8.4 fC). On the kit dlclkp_1 an
#     intact latch held against 20 uA (40 fC); with its feedback cut, 2 uA (4 fC) flipped
#     it. Both signs are injected, so whichever polarity the node has, one pulse pushes
#     it towards flipping. GCLK must stay correct (samples and steady windows).
#   - coverage of the vector file: GATE toggles while CLK low and while CLK high (with
#     the latch at 0 and at 1), at least 3 enable and 3 disable cycles, a CLK-low
#     interval of at least 100 ns, noise of both signs while CLK is high with GATE opposite
#     to the latched value, for a latch holding 0 and 1.
# Exits non-zero with a one-line message on the first failure; the last line printed is the
# verdict ("function_test: PASS|FAIL ...").

set here [file dirname [file normalize [info script]]]
source [file join $here characterize.tcl]
source [file join $here spice_read.tcl]

namespace eval ft {
    variable ramp   0.05      ;# ns, input ramps in SPICE
    variable before 0.1       ;# ns, sample this long before the next line
    variable settle 1.0       ;# ns after a CLK edge before GCLK must be steady
    variable inoise 4e-6      ;# A, noise plateau
    variable wnoise 2.0       ;# ns, noise plateau
    variable rnoise 0.1       ;# ns, noise ramps
    variable cload  5e-15     ;# F on GCLK
    variable step   5p
}

proc ft::die {msg} {
    puts "function_test: FAIL $msg"
    exit 1
}

# The definition, read whole by def_read.tcl (shared with the characteriser and LVS): its def array as
# a list for `array set`.
proc ft::read_def {cell deffile} {
    if {$deffile eq ""} {
        if {![regexp {^sky130_fcg_sc_hd__(.+)_([0-9]+)$} $cell -> base]} {
            die "cannot derive a definition for '$cell': pass -def <definition.tcl>"
        }
        set deffile [file join $char::root cells $base definition.tcl]
    }
    if {[catch {defn::read $deffile {base kind latch_node ports}} d]} { die $d }
    return $d
}

# The Verilog model: `module <cell>` ... `endmodule` (iverilog then reads the rest).
proc ft::check_model {model cell} {
    if {![file exists $model]} { die "the Verilog model $model is missing" }
    if {[catch {open $model} fh]} { die "the Verilog model $model cannot be read" }
    set text [read $fh]; close $fh
    if {[string trim $text] eq ""} { die "the Verilog model $model is empty" }
    if {![regexp "(^|\\s)module\\s+$cell\\M" $text]} { die "the Verilog model $model has no module $cell" }
    if {![regexp "(^|\\s)module\\s+$cell\\M.*\\mendmodule\\M" $text]} {
        die "the Verilog model $model has no endmodule after module $cell (cut short)"
    }
}

proc ft::read_vectors {file} {
    if {![file exists $file]} { die "the vector file $file is missing" }
    if {[catch {open $file} fh]} { die "the vector file $file cannot be read" }
    set text [read $fh]
    close $fh
    if {[string trim $text] eq ""} { die "the vector file $file is empty" }
    # its END line first: a file cut short says so whatever line it ends in
    if {![regexp -line {^\s*[0-9.eE+-]+\s+END\M} $text]} { die "$file: no END line (cut short)" }
    set lines [split $text \n]
    set ev {}
    set n 0
    set last -1
    foreach line $lines {
        incr n
        regsub {#.*$} $line {} line
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set t [lindex $w 0]
        if {![string is double -strict $t] || $t <= $last} {
            die "$file:$n: bad or non-increasing time '$t'"
        }
        set last $t
        switch -regexp -- [lindex $w 1] {
            {^[01]$} {
                if {[llength $w] != 3 || [lindex $w 2] ni {0 1}} { die "$file:$n: expected <t> <CLK> <GATE>" }
                lappend ev [list $t in [lindex $w 1] [lindex $w 2]]
            }
            {^NOISE$} {
                if {[lindex $w 2] ni {+ -}} { die "$file:$n: NOISE needs + or -" }
                lappend ev [list $t noise [lindex $w 2]]
            }
            {^END$} { lappend ev [list $t end]; break }
            default { die "$file:$n: cannot read '$line'" }
        }
    }
    if {[lindex $ev end 1] ne "end"} { die "$file: no END line (cut short)" }
    if {[lindex $ev 0 0] != 0 || [lindex $ev 0 1] ne "in"} { die "$file: must start with inputs at t=0" }
    return $ev
}

proc ft::main {argv} {
    variable ramp; variable before; variable settle; variable inoise; variable wnoise
    variable rnoise; variable cload; variable step
    lassign [char::options $argv {-v "" -def "" -vectors ""}] opts pos
    set model [dict get $opts -v]; set deffile [dict get $opts -def]
    set vecfile [dict get $opts -vectors]
    if {[llength $pos] != 4} {
        die "usage: tclsh function_test.tcl <cell> <corner> <rc.spice> <outdir> ?-v model.v? ?-def F? ?-vectors F?"
    }
    lassign $pos cell corner spice outdir
    array set def [read_def $cell $deffile]
    if {$def(kind) ne "clock_gate"} { die "kind '$def(kind)' not supported" }
    set root $char::root
    if {$model eq ""} { set model [file join $root cells $def(base) $cell.v] }
    check_model $model $cell
    if {[catch {spice::check $spice $cell} ports]} { die $ports }
    set want {}
    foreach {n d u} $def(ports) { lappend want $n }
    # the ports are connected by name (char::portmap); their order must still be the
    # definition's, the one every view of the cell lists them in
    if {$ports ne $want} { die "port order: the R+C netlist's .subckt lists [join $ports], the definition [join $want]" }
    set latch [string tolower [char::internal_node $spice $cell $def(latch_node)]]
    lassign [char::corner $corner] section temp vdd
    if {$vecfile eq ""} { set vecfile [file join $root tests cases $def(kind) vectors.txt] }
    set ev [read_vectors $vecfile]
    file mkdir $outdir

    # -- coverage of the vector file (the Verilog model, not this, gives the expected values)
    lassign [lindex $ev 0] - - clk gate
    set iq $gate
    set cov {gl 0 gh0 0 gh1 0 en 0 dis 0 park 0 n+1 0 n-1 0 n+0 0 n-0 0}
    set lastclkt 0
    foreach e [lrange $ev 1 end] {
        lassign $e t kind a b
        if {$kind eq "in"} {
            if {$b != $gate} {
                if {$a == 0 && $clk == 0} { dict set cov gl 1 }
                if {$a == 1 && $clk == 1} { dict set cov gh$iq 1 }
            }
            if {$a != $clk} {
                if {$a == 1} {
                    # rising edge: the value latched while CLK was low decides
                    if {$iq} { dict incr cov en } else { dict incr cov dis }
                    if {$t - $lastclkt >= 100} { dict set cov park 1 }
                }
                set lastclkt $t
            }
            set clk $a; set gate $b
            if {$clk == 0} { set iq $gate }
        } elseif {$kind eq "noise"} {
            if {$clk == 1 && $gate != $iq} { dict set cov "n$a$iq" 1 }
        } elseif {$clk == 0 && $t - $lastclkt >= 100} {
            dict set cov park 1
        }
    }
    foreach {k msg} {gl "GATE toggling while CLK low" gh0 "GATE toggling while CLK high, latch 0"
        gh1 "GATE toggling while CLK high, latch 1" park "a CLK-low interval of 100 ns or more"
        n+1 "NOISE + while CLK high, latch 1, GATE 0" n-1 "NOISE - while CLK high, latch 1, GATE 0"
        n+0 "NOISE + while CLK high, latch 0, GATE 1" n-0 "NOISE - while CLK high, latch 0, GATE 1"} {
        if {![dict get $cov $k]} { die "$vecfile lacks $msg" }
    }
    if {[dict get $cov en] < 3 || [dict get $cov dis] < 3} {
        die "$vecfile needs 3 enabled and 3 disabled CLK pulses (has [dict get $cov en]/[dict get $cov dis])"
    }

    # -- sample times: 0.1 ns before every next line ----------------------------------
    set samples {}
    for {set i 1} {$i < [llength $ev]} {incr i} {
        set t0 [lindex $ev [expr {$i-1}] 0]
        set t1 [lindex $ev $i 0]
        if {$t1 - $t0 < 2 * $before + $ramp} { die "$vecfile: lines at $t0 and $t1 ns too close" }
        lappend samples [expr {$t1 - $before}]
    }
    set tend [lindex $ev end 0]

    # -- Verilog ------------------------------------------------------------------------
    set tb [file join $outdir tb.v]
    set V {}
    lappend V "`timescale 1ns / 1ps" "module tb;" "    reg CLK, GATE;" "    wire GCLK;"
    set conn {}
    foreach {n d u} $def(ports) {
        if {$u in {power ground}} continue
        lappend conn ".$n\($n\)"
    }
    lappend V "    $cell dut ([join $conn {, }]);"
    # one process for inputs, one for samples
    lappend V "    initial begin"
    set now 0.0
    foreach e $ev {
        lassign $e t kind a b
        if {$kind ne "in"} continue
        if {$t > $now} { lappend V "        #[format %.4f [expr {$t - $now}]];"; set now $t }
        lappend V "        CLK = 1'b$a; GATE = 1'b$b;"
    }
    lappend V "    end"
    lappend V "    initial begin"
    set now 0.0
    set k 0
    foreach s $samples {
        lappend V "        #[format %.4f [expr {$s - $now}]] \$display(\"S $k %b\", GCLK);"
        set now $s
        incr k
    }
    lappend V "        \$display(\"TB_DONE\");" "        \$finish;" "    end"
    lappend V "endmodule"
    set fh [open $tb w]; puts $fh [join $V \n]; close $fh
    set vvp [file join $outdir tb.vvp]
    if {[catch {exec iverilog -DFUNCTIONAL -o $vvp $tb $model 2>@1} err]} {
        die "iverilog failed: [lindex [split $err \n] 0]"
    }
    if {[catch {exec vvp -n $vvp} vout]} { die "vvp failed: [lindex [split $vout \n] 0]" }
    if {[string first TB_DONE $vout] < 0} { die "Verilog testbench did not finish" }
    set vexp {}
    foreach line [split $vout \n] {
        if {[regexp {^S (\d+) (\S)$} $line -> i v]} { lappend vexp $v }
    }
    if {[llength $vexp] != [llength $samples]} { die "Verilog gave [llength $vexp] of [llength $samples] samples" }
    foreach v $vexp { if {$v ni {0 1}} { die "Verilog model output '$v' (not 0/1) at a sample" } }

    # -- SPICE --------------------------------------------------------------------------
    set clkp {0 0}; set gatep {}; set np {0 0}
    set cv 0; set gv 0
    set first 1
    foreach e $ev {
        lassign $e t kind a b
        if {$kind eq "in"} {
            if {$first} {
                set clkp [list 0 [expr {$a * $vdd}]]
                set gatep [list 0 [expr {$b * $vdd}]]
                set cv $a; set gv $b; set first 0
                continue
            }
            foreach sig {clk gate} new [list $a $b] {
                upvar 0 ${sig}p pts
                set old [expr {$sig eq "clk" ? $cv : $gv}]
                if {$new != $old} {
                    lappend pts "${t}n" [expr {$old * $vdd}] "[expr {$t + $ramp}]n" [expr {$new * $vdd}]
                }
            }
            set cv $a; set gv $b
        } elseif {$kind eq "noise"} {
            set i [expr {$a eq "+" ? $inoise : -$inoise}]
            lappend np "${t}n" 0 "[expr {$t + $rnoise}]n" $i "[expr {$t + $rnoise + $wnoise}]n" $i \
                "[expr {$t + 2 * $rnoise + $wnoise}]n" 0
        }
    }
    set data [file join $outdir gclk.txt]
    set D {}
    lappend D "* function test: $cell $corner (generated by function_test.tcl)"
    lappend D [char::models $section]
    lappend D ".include [file normalize $spice]"
    lappend D ".temp $temp"
    lappend D "vsup vdd 0 $vdd"
    lappend D "vclk clk 0 pwl([join $clkp { }])"
    lappend D "vgate gate 0 pwl([join $gatep { }])"
    lappend D "cl gclk 0 $cload"
    lappend D "x1 [char::portmap $ports {CLK clk GATE gate VGND 0 VNB 0 VPB vdd VPWR vdd GCLK gclk}] $cell"
    lappend D "* noise pulses into the latch node (charge per pulse [format %.2f [expr {$inoise * ($wnoise + $rnoise) * 1e6}]] fC)"
    lappend D "inoise 0 x1.$latch pwl([join $np { }])"
    lappend D ".save v(gclk)"
    lappend D ".control" "set num_threads=1" "set wr_singlescale"
    lappend D "tran $step ${tend}n 0 $step"
    lappend D "wrdata [file normalize $data] v(gclk)"
    lappend D "echo FT_DONE" "quit" ".endc" ".end"
    set log [file join $outdir function.log]
    set lt [char::run_ngspice $outdir function $D]
    if {[string first FT_DONE $lt] < 0 || ![file exists $data]} { die "ngspice did not finish (see $log)" }
    set fh [open $data]
    set T {}; set G {}
    foreach line [split [read $fh] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 2 || ![string is double -strict [lindex $w 0]]} continue
        lappend T [expr {[lindex $w 0] * 1e9}]
        lappend G [lindex $w 1]
    }
    close $fh
    if {[llength $T] < 100 || [lindex $T end] < $tend - 0.01} { die "SPICE waveform incomplete ($data)" }

    # value at time t (linear interpolation); index search is monotonic
    set hi [expr {0.9 * $vdd}]
    set lo [expr {0.1 * $vdd}]
    set n [llength $T]
    set p 0
    set k 0
    set nwin 0
    set clkedge 0.0
    set cprev [lindex $ev 0 2]
    for {set i 1} {$i < [llength $ev]} {incr i} {
        set e0 [lindex $ev [expr {$i-1}]]
        set t0 [lindex $e0 0]
        if {[lindex $e0 1] eq "in"} {
            if {[lindex $e0 2] != $cprev} { set clkedge $t0 }
            set cprev [lindex $e0 2]
        }
        set ts [lindex $samples $k]
        set exp [lindex $vexp $k]
        # window: from the line (or settle after the last CLK edge) to the sample
        set ws [expr {max($t0 + $ramp, $clkedge + $settle)}]
        if {$i == 1} { set ws [expr {max($ws, $settle)}] }
        set gmin 1e9; set gmax -1e9
        while {$p < $n - 1 && [lindex $T [expr {$p+1}]] <= $ts} {
            set tt [lindex $T $p]
            if {$tt >= $ws} {
                set g [lindex $G $p]
                if {$g < $gmin} { set gmin $g }
                if {$g > $gmax} { set gmax $g }
            }
            incr p
        }
        # sample by interpolation at ts
        set ta [lindex $T $p]; set tb2 [lindex $T [expr {min($p+1, $n-1)}]]
        set ga [lindex $G $p]; set gb [lindex $G [expr {min($p+1, $n-1)}]]
        set gs [expr {$tb2 > $ta ? $ga + ($gb - $ga) * ($ts - $ta) / ($tb2 - $ta) : $ga}]
        set sv [expr {$gs > $hi ? 1 : ($gs < $lo ? 0 : "X")}]
        if {$sv ne $exp} {
            die "sample $k at $ts ns: SPICE GCLK [format %.3f $gs] V ($sv), Verilog $exp"
        }
        if {$gmax > -1e9} {
            incr nwin
            if {$exp == 1 && $gmin < $hi} {
                die "GCLK dips to [format %.3f $gmin] V between $ws and $ts ns (must stay high)"
            }
            if {$exp == 0 && $gmax > $lo} {
                die "GCLK rises to [format %.3f $gmax] V between $ws and $ts ns (must stay low)"
            }
        }
        incr k
    }
    puts "function_test: PASS $cell $corner: [llength $samples] samples and $nwin steady windows match ([file tail $vecfile])"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ft::main $argv
}
