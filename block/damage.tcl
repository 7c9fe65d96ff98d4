# damage.tcl - every block check must reject a damaged copy of its input, and accept an
# input just inside a limit. Each case makes a copy in DAMAGE_OUT, runs the real check script
# on it and reads the verdict from the check's own report (scripts/verdict.sh): a damaged
# case must end FAIL for the damage (the verdict line matches a pattern), a near-limit
# passing case must end PASS. A misjudged case fails this script.
# Report: DAMAGE_OUT/damage.rpt (one line a case, last line the verdict).
# Environment (from block/Makefile): BANK_GDS BANK_FINAL_V BANK_SDC BANK_SPEF_DIR BANK_DECK
# DAMAGE_OUT BANK_TOP BANK_LIBS BANK_SPICE GATE_CELLS GATES_PER_CELL FLOPS_PER_GATE FLOP_CELL
# BLOCK_SPEC and STA_LIBS_<corner> for every corner of the spec.
set here [file dirname [file normalize [info script]]]
source $here/libpins.tcl
source $here/report.tcl
set report_step "block damage"
foreach v {BANK_GDS BANK_FINAL_V BANK_SDC BANK_SPEF_DIR BANK_DECK DAMAGE_OUT BANK_TOP BANK_LIBS BANK_SPICE
           GATE_CELLS GATES_PER_CELL FLOPS_PER_GATE FLOP_CELL BLOCK_SPEC} {
  if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set" }
}
set out [file normalize $env(DAMAGE_OUT)]
file mkdir $out
report_start $out/damage.rpt
source $env(BLOCK_SPEC)
set verdict [file join [file dirname $here] scripts verdict.sh]
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set top $env(BANK_TOP)
set cg0 cg_0_0
set ff0 ff_0_0_0
set ff1 ff_0_0_1

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# Span {start end} of the brace group that opens at or after index $i in $text.
proc group_span {text i} {
  set i [string first "\{" $text $i]
  if {$i < 0} { return "" }
  set d 0
  for {set j $i} {$j < [string length $text]} {incr j} {
    switch -- [string index $text $j] {
      "\{" { incr d }
      "\}" { incr d -1; if {$d == 0} { return [list $i $j] } }
    }
  }
  return ""
}

set cases 0
set caught 0
set passed 0
# Run a check and return {ok line}: the verdict of REPORT (its last line, read by
# verdict.sh), which the check's exit status must agree with.
proc judge {report args} {
  global verdict
  file delete -force $report
  file mkdir [file dirname $report]
  set rc [catch {exec {*}$args > $report.log 2>@1}]
  set ok [expr {![catch {exec sh $verdict $report} line]}]
  regsub {\n?child process exited abnormally$} $line "" line
  if {$ok == $rc} { fail "[lindex $args 1]: exit status [expr {$rc ? "non-zero" : 0}] but report says: $line" }
  return [list $ok [string trim $line]]
}
# expect NAME PATTERN REPORT CMD...: CMD's report must end FAIL with a line matching PATTERN.
proc expect {name pattern report args} {
  global cases caught
  incr cases
  lassign [judge $report {*}$args] ok line
  if {$ok} { fail "$name: the damaged input was accepted ($line)" }
  if {![regexp -- $pattern $line]} { fail "$name: rejected, but not for the damage (wanted /$pattern/): $line" }
  incr caught
  report_line "  caught $name: $line"
}
# expect_pass NAME REPORT CMD...: CMD's report must end PASS (an input just inside a limit).
proc expect_pass {name report args} {
  global cases passed
  incr cases
  lassign [judge $report {*}$args] ok line
  if {!$ok} { fail "$name: the input just inside the limit was rejected ($line)" }
  incr passed
  report_line "  passed $name: $line"
}

# Run a command with some environment variables set, restoring them after (key by key:
# unsetting the whole env array would detach it from the process environment).
proc with_env {pairs args} {
  global env
  set saved {}
  foreach {k v} $pairs {
    if {[info exists env($k)]} { lappend saved $k 1 $env($k) } else { lappend saved $k 0 "" }
    set env($k) $v
  }
  set rc [catch {uplevel 1 $args} r]
  foreach {k had v} $saved {
    if {$had} { set env($k) $v } else { unset -nocomplain env($k) }
  }
  if {$rc} { return -code error $r }
  return $r
}

# 1. DRC near the m2.2 rule (met2 spacing 0.14 um): two met2 bars 0.135 um apart must fail
# both DRC tools with that rule alone; 0.140 um apart must pass both. Once in the top cell,
# once inside the first gate cell's definition (every placed copy carries it). Only the bars
# differ from the routed GDS. The gate cell is the first of GATE_CELLS with a met2 spot free
# in every placed copy (the router may cover every spot of a cell).
set gcell ""
foreach c $env(GATE_CELLS) {
  if {![catch {exec $py $here/damage_gds.py incell 0.135 $env(BANK_GDS) $out/drc_probe.gds $top $c} m]} { set gcell $c; break }
}
if {$gcell eq ""} { fail "in_cell copy: no cell of GATE_CELLS has a met2 spot free in all its copies" }
foreach {where mode cellargs} [list top bars [list $top] in_cell incell [list $top $gcell]] {
  foreach gap {0.135 0.140} {
    set g $out/drc_${where}_$gap
    if {[catch {exec $py $here/damage_gds.py $mode $gap $env(BANK_GDS) $g.gds {*}$cellargs} m]} { fail "$where $gap copy: $m" }
    set kl [list tclsh $here/klayout_drc.tcl $g.gds $top $env(BANK_DECK) $g]
    set mg [list tclsh $here/magic_drc.tcl $g.gds $top $g]
    if {$gap < 0.14} {
      expect drc_m2_gap_${gap}_${where}_klayout {FAIL \d+ violations: \d+ 'm2\.2' \(} $g/klayout.rpt {*}$kl
      expect drc_m2_gap_${gap}_${where}_magic {FAIL \d+ errors: \d+ x Metal2 spacing[^;]*$} $g/magic.rpt {*}$mg
    } else {
      expect_pass drc_m2_gap_${gap}_${where}_klayout $g/klayout.rpt {*}$kl
      expect_pass drc_m2_gap_${gap}_${where}_magic $g/magic.rpt {*}$mg
    }
  }
}

# 2. LVS, layout side: a met1-met2 via removed (a signal wire cut).
if {[catch {exec $py $here/damage_gds.py cutvia $env(BANK_GDS) $out/cutvia.gds $top} m]} { fail "cutvia copy: $m" }
expect lvs_cut_via {block lvs: FAIL} $out/lvs_cutvia/lvs.rpt tclsh $here/block_lvs.tcl $out/cutvia.gds $env(BANK_FINAL_V) $top $out/lvs_cutvia

# 3. LVS, reference side: a wrong netlist (D of two flops swapped).
set v [slurp $env(BANK_FINAL_V)]
set a [string first " $ff0 (" $v]
set b [string first " $ff1 (" $v]
if {$a < 0 || $b < 0} { fail "no $ff0/$ff1 in $env(BANK_FINAL_V)" }
lassign [list [string first ".D(" $v $a] [string first ".D(" $v $b]] da db
set ea [string first ")" $v $da]
set eb [string first ")" $v $db]
set na [string range $v [expr {$da + 3}] [expr {$ea - 1}]]
set nb [string range $v [expr {$db + 3}] [expr {$eb - 1}]]
if {$na eq $nb} { fail "$ff0 and $ff1 share their D net" }
# Replace the later one first so that the earlier indices stay valid.
if {$da < $db} {
  set v [string replace $v [expr {$db + 3}] [expr {$eb - 1}] $na]
  set v [string replace $v [expr {$da + 3}] [expr {$ea - 1}] $nb]
} else {
  set v [string replace $v [expr {$da + 3}] [expr {$ea - 1}] $nb]
  set v [string replace $v [expr {$db + 3}] [expr {$eb - 1}] $na]
}
spit $out/swapped_d.v $v
expect lvs_wrong_netlist {block lvs: FAIL} $out/lvs_swapped/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $out/swapped_d.v $top $out/lvs_swapped

# 3b. LVS, reference side: clock and enable of the first gate swapped.
set r [libpins::roles $env(BANK_LIBS) [lindex $env(GATE_CELLS) 0]]
set ck [lindex [dict get $r clock_gate_clock_pin] 0]
set en [lindex [dict get $r clock_gate_enable_pin] 0]
set v [slurp $env(BANK_FINAL_V)]
set a [string first " $cg0 (" $v]
set e [string first ";" $v $a]
set stmt [string range $v $a $e]
set n [regsub -all "\\.($ck|$en)\\(" $stmt {.@\1@(} stmt]
if {$n != 2} { fail "cannot find .$ck and .$en of $cg0" }
set stmt [string map [list ".@$ck@(" ".$en\(" ".@$en@(" ".$ck\("] $stmt]
spit $out/swapped_clk_gate.v [string replace $v $a $e $stmt]
expect lvs_clk_gate_swapped {block lvs: FAIL} $out/lvs_clkgate/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $out/swapped_clk_gate.v $top $out/lvs_clkgate

# 4. LVS, device property: one transistor of the first gate cell 0.05 um wider in its
# reference SPICE.
set pcell [lindex $env(GATE_CELLS) 0]
set spices {}
set done 0
foreach s $env(BANK_SPICE) {
  set t [slurp $s]
  set i [string first ".subckt $pcell " $t]
  if {$i >= 0 && !$done} {
    # the kit writes w=650000u, xschem W=0.65
    if {[regexp -nocase -start $i -indices {w=(\d+)u} $t -> wi]} {
      set t [string replace $t {*}$wi [expr {[string range $t {*}$wi] + 50000}]]
    } elseif {[regexp -nocase -start $i -indices {w=([0-9.]+)\M} $t -> wi]} {
      set t [string replace $t {*}$wi [expr {[string range $t {*}$wi] + 0.05}]]
    } else { fail "no W= in $pcell" }
    set s $out/wider_w.spice
    spit $s $t
    set done 1
  }
  lappend spices $s
}
if {!$done} { fail "no .subckt $pcell in $env(BANK_SPICE)" }
with_env [list BANK_SPICE $spices] \
  expect lvs_property {(?i)property errors} $out/lvs_property/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $env(BANK_FINAL_V) $top $out/lvs_property

# 5. LVS, include error: the reference includes a file that does not exist.
set ref [slurp $out/lvs_property/reference.spice]
regsub -line {^\.include .*$} $ref ".include $out/no_such_cells.spice" ref
spit $out/bad_include.spice $ref
with_env [list LVS_REF_OVERRIDE $out/bad_include.spice] \
  expect lvs_include {netgen include error} $out/lvs_include/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $env(BANK_FINAL_V) $top $out/lvs_include

# 6. STA: enable inputs left without an input delay (gate enable unconstrained).
# The STA cases run block_sta.tcl on the routed block with one input changed.
proc sta_env {name args} {
  global env top out
  return [list STA_VERILOG $env(BANK_FINAL_V) STA_TOP $top STA_SDC $env(BANK_SDC) \
    STA_SPEF_DIR $env(BANK_SPEF_DIR) STA_OUT $out/$name {*}$args]
}
set sdc [slurp $env(BANK_SDC)]
set n [regsub -all -line {^set_input_delay .*\{en\[\d+\]\}.*$} $sdc "" sdc]
if {$n == 0} { fail "no en input delays in $env(BANK_SDC)" }
spit $out/no_en_delay.sdc $sdc
with_env [sta_env sta_unconstrained STA_SDC $out/no_en_delay.sdc] \
  expect sta_unconstrained_enable {block sta: FAIL} $out/sta_unconstrained/sta.rpt tclsh $here/block_sta.tcl

# 7. STA: the gate's setup arc deleted from its Liberty, in every corner (deleted in one
# corner only, OpenSTA already warns that the corners' arcs differ).
set cell [lindex $env(GATE_CELLS) 0]
set noarc_env {}
foreach corner [dict keys $spec(corners)] {
  set libs {}
  set done 0
  foreach lib $env(STA_LIBS_$corner) {
    set t [slurp $lib]
    set c [string first "cell (\"$cell\")" $t]
    if {$c < 0} { set c [string first "cell ($cell)" $t] }
    if {$c >= 0 && !$done} {
      lassign [group_span $t $c] cs ce
      set k [string first "setup_rising" $t $cs]
      if {$k < 0 || $k > $ce} { fail "$cell has no setup_rising arc to delete" }
      # The enclosing timing () group: last "timing" opener before the attribute.
      set ts [string last "timing ()" [string range $t 0 $k]]
      lassign [group_span $t $ts] gs ge
      set t [string replace $t $ts $ge ""]
      # Keep the file name: it names the corner.
      file mkdir $out/no_setup_arc
      set lib $out/no_setup_arc/[file tail $lib]
      spit $lib $t
      set done 1
    }
    lappend libs $lib
  }
  if {!$done} { fail "$cell not found in STA_LIBS_$corner" }
  lappend noarc_env STA_LIBS_$corner $libs
}
with_env [sta_env sta_noarc {*}$noarc_env] \
  expect sta_missing_setup_arc {no Liberty setup arc} $out/sta_noarc/sta.rpt tclsh $here/block_sta.tcl

# 7b. STA: the flow wrote no SPEF (an empty results folder): timing without parasitics fails.
file delete -force $out/no_spef
file mkdir $out/no_spef
with_env [sta_env sta_no_spef STA_SPEF_DIR $out/no_spef] \
  expect sta_no_spef {block sta: FAIL no SPEF} $out/sta_no_spef/sta.rpt tclsh $here/block_sta.tcl

# 7c. STA: the OpenSTA script stops half-way (an exit after read_sdc): no verdict from a
# run that did not finish.
set run [slurp $here/sta_run.tcl]
set n [regsub -line {^(read_sdc .*)$} $run "\\1\nexit" run]
if {$n != 1} { fail "no read_sdc line in sta_run.tcl" }
file mkdir $out/sta_exit
spit $out/sta_exit/sta_run.tcl $run
with_env [sta_env sta_exit STA_RUNNER $out/sta_exit/sta_run.tcl] \
  expect sta_exit_half_way {OpenSTA stopped early} $out/sta_exit/sta.rpt tclsh $here/block_sta.tcl

# 7d. Spec test: the final SDC with one value changed (the period; the late derate) fails
# the spec test on what OpenSTA applied, though the spec itself is unchanged.
foreach {name re to} {
  spec_period {^(create_clock .*-period )(\S+)} 10.5
  spec_derate {^(set_timing_derate -late )(\S+)} 1.06
} {
  set sdc [slurp $env(BANK_SDC)]
  if {[regsub -line $re $sdc "\\1$to" sdc] != 1} { fail "$name: no /$re/ in $env(BANK_SDC)" }
  spit $out/$name.sdc $sdc
  with_env [sta_env $name/sta STA_SDC $out/$name.sdc] judge $out/$name/sta/sta.rpt tclsh $here/block_sta.tcl
  expect $name {block spec: FAIL .*(period|derate)} $out/$name/spec.rpt tclsh $here/spec_check.tcl $out/$name/sta $out/$name
}

# 7e. STA near the setup limit: from the worst setup slack WNS at the spec period P, a
# period P - WNS - 1 ps must fail (-1 ps) and P - WNS + 1 ps pass (+1 ps). Every setup check
# is single-cycle on core_clock's rising edge and the I/O delays are absolute, so slack
# follows the period 1:1 and hold does not depend on it: both are checked on the results.
proc worst {report} {
  if {![regexp -line {^worst: setup (\S+) ns \(\S+\), hold (\S+) ns} [slurp $report] -> s h]} { fail "no worst slacks in $report" }
  return [list $s $h]
}
with_env [sta_env sta_base] expect_pass sta_spec_period $out/sta_base/sta.rpt tclsh $here/block_sta.tcl
lassign [worst $out/sta_base/sta.rpt] wns whs
foreach {name d} {sta_setup_minus_1ps -0.001 sta_setup_plus_1ps 0.001} {
  set period [format %.6f [expr {$spec(period) - $wns + $d}]]
  set sdc [slurp $env(BANK_SDC)]
  if {[regsub -line {^(create_clock .*-period )(\S+)} $sdc "\\1$period" sdc] != 1} { fail "no create_clock -period in $env(BANK_SDC)" }
  spit $out/$name.sdc $sdc
  set run [list tclsh $here/block_sta.tcl]
  if {$d < 0} {
    with_env [sta_env $name STA_SDC $out/$name.sdc] \
      expect "$name (period $period ns)" {block sta: FAIL .*setup slack -0\.00} $out/$name/sta.rpt {*}$run
  } else {
    with_env [sta_env $name STA_SDC $out/$name.sdc] \
      expect_pass "$name (period $period ns)" $out/$name/sta.rpt {*}$run
  }
  lassign [worst $out/$name/sta.rpt] s h
  if {abs($s - $d) > 0.0001} { fail "$name: setup slack $s ns at period $period, expected $d (slack does not follow the period 1:1)" }
  if {$h != $whs} { fail "$name: hold slack $h ns, $whs at the spec period (hold moved with the period)" }
}

# 8. Final netlist: a flop of another size slipped in.
set v [slurp $env(BANK_FINAL_V)]
set alt [regsub {_1$} $env(FLOP_CELL) _2]
set n [regsub "$env(FLOP_CELL) $ff0 " $v "$alt $ff0 " v]
if {$n != 1} { fail "cannot retype $ff0" }
spit $out/retyped.v $v
file mkdir $out/netlist_retyped
with_env [list FINAL_V $out/retyped.v NETLIST_RPT $out/netlist_retyped/netlist.rpt] \
  expect netlist_retyped_flop "$ff0 is $alt" $out/netlist_retyped/netlist.rpt tclsh $here/check_netlist.tcl

pass "all $cases cases judged right: $caught damaged inputs rejected, $passed near-limit inputs accepted"
