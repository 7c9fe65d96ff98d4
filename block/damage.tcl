# damage.tcl - every block check must reject a damaged copy of its input.
# Each case makes a damaged copy in DAMAGE_OUT, runs the real check script on it and
# expects a non-zero exit with a message naming the fault. A damaged input that passes
# fails this script.
# Environment (from block/Makefile): BANK_GDS BANK_FINAL_V BANK_SDC BANK_SPEF BANK_DECK
# DAMAGE_OUT BANK_TOP BANK_LIBS BANK_SPICE GATE_CELLS GATES_PER_CELL FLOPS_PER_GATE FLOP_CELL.
source [file join [file dirname [file normalize [info script]]] libpins.tcl]
proc fail {msg} { puts "block damage: FAIL $msg"; exit 1 }
foreach v {BANK_GDS BANK_FINAL_V BANK_SDC BANK_DECK DAMAGE_OUT BANK_TOP BANK_LIBS BANK_SPICE
           GATE_CELLS GATES_PER_CELL FLOPS_PER_GATE FLOP_CELL} {
  if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set" }
}
if {![info exists env(BANK_SPEF)]} { set env(BANK_SPEF) "" }
set here [file dirname [file normalize [info script]]]
set out [file normalize $env(DAMAGE_OUT)]
file mkdir $out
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
# expect NAME PATTERN CMD...: CMD must exit non-zero and print something matching PATTERN.
proc expect {name pattern args} {
  global out cases
  incr cases
  set rc [catch {exec {*}$args 2>@1} msg]
  regsub {\n?child process exited abnormally$} $msg "" msg
  set line [lindex [split [string trim $msg] \n] end]
  if {$rc == 0} { fail "$name: the damaged input was accepted ($line)" }
  if {![regexp -- $pattern $msg]} { fail "$name: rejected, but not for the damage (wanted /$pattern/): $line" }
  puts "  caught $name: $line"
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

# 1. DRC: two met2 bars 0.10 um apart (m2.2 needs 0.14), in both DRC tools.
if {[catch {exec $py $here/damage_gds.py spacing $env(BANK_GDS) $out/spacing.gds $top} m]} { fail "spacing copy: $m" }
expect drc_spacing_klayout {m2\.2} tclsh $here/klayout_drc.tcl $out/spacing.gds $top $env(BANK_DECK) $out/drc_spacing
expect drc_spacing_magic {(?i)metal2 spacing} tclsh $here/magic_drc.tcl $out/spacing.gds $top $out/drc_spacing

# 1b. The same cut inside the first gate cell's definition (every placed copy carries it).
set gcell [lindex $env(GATE_CELLS) 0]
if {[catch {exec $py $here/damage_gds.py incell $env(BANK_GDS) $out/incell.gds $gcell} m]} { fail "incell copy: $m" }
expect drc_in_cell_klayout {m2\.2} tclsh $here/klayout_drc.tcl $out/incell.gds $top $env(BANK_DECK) $out/drc_incell
expect drc_in_cell_magic {(?i)metal2 spacing} tclsh $here/magic_drc.tcl $out/incell.gds $top $out/drc_incell

# 2. LVS, layout side: a met1-met2 via removed (a signal wire cut).
if {[catch {exec $py $here/damage_gds.py cutvia $env(BANK_GDS) $out/cutvia.gds $top} m]} { fail "cutvia copy: $m" }
expect lvs_cut_via {block lvs: FAIL} tclsh $here/block_lvs.tcl $out/cutvia.gds $env(BANK_FINAL_V) $top $out/lvs_cutvia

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
expect lvs_wrong_netlist {block lvs: FAIL} tclsh $here/block_lvs.tcl $env(BANK_GDS) $out/swapped_d.v $top $out/lvs_swapped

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
expect lvs_clk_gate_swapped {block lvs: FAIL} tclsh $here/block_lvs.tcl $env(BANK_GDS) $out/swapped_clk_gate.v $top $out/lvs_clkgate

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
  expect lvs_property {(?i)property errors} tclsh $here/block_lvs.tcl $env(BANK_GDS) $env(BANK_FINAL_V) $top $out/lvs_property

# 5. LVS, include error: the reference includes a file that does not exist.
set ref [slurp $out/lvs_property/reference.spice]
regsub -line {^\.include .*$} $ref ".include $out/no_such_cells.spice" ref
spit $out/bad_include.spice $ref
with_env [list LVS_REF_OVERRIDE $out/bad_include.spice] \
  expect lvs_include {netgen include error} tclsh $here/block_lvs.tcl $env(BANK_GDS) $env(BANK_FINAL_V) $top $out/lvs_include

# 6. STA: enable inputs left without an input delay (gate enable unconstrained).
set sdc [slurp $env(BANK_SDC)]
set n [regsub -all -line {^set_input_delay .*\{en\[\d+\]\}.*$} $sdc "" sdc]
if {$n == 0} { fail "no en input delays in $env(BANK_SDC)" }
spit $out/no_en_delay.sdc $sdc
set sta_env [list STA_LIBS $env(BANK_LIBS) STA_VERILOG $env(BANK_FINAL_V) STA_TOP $top \
  STA_SDC $out/no_en_delay.sdc STA_SPEF $env(BANK_SPEF) STA_OUT $out/sta_unconstrained]
with_env $sta_env expect sta_unconstrained_enable {block sta: FAIL} tclsh $here/block_sta.tcl

# 7. STA: the gate's setup arc deleted from its Liberty.
set cell [lindex $env(GATE_CELLS) 0]
set libs {}
set done 0
foreach lib $env(BANK_LIBS) {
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
    set lib $out/no_setup_arc.lib
    spit $lib $t
    set done 1
  }
  lappend libs $lib
}
if {!$done} { fail "$cell not found in $env(BANK_LIBS)" }
set sta_env [list STA_LIBS $libs STA_VERILOG $env(BANK_FINAL_V) STA_TOP $top \
  STA_SDC $env(BANK_SDC) STA_SPEF $env(BANK_SPEF) STA_OUT $out/sta_noarc]
with_env $sta_env expect sta_missing_setup_arc {no Liberty setup arc} tclsh $here/block_sta.tcl

# 8. Final netlist: a flop of another size slipped in.
set v [slurp $env(BANK_FINAL_V)]
set alt [regsub {_1$} $env(FLOP_CELL) _2]
set n [regsub "$env(FLOP_CELL) $ff0 " $v "$alt $ff0 " v]
if {$n != 1} { fail "cannot retype $ff0" }
spit $out/retyped.v $v
with_env [list FINAL_V $out/retyped.v] \
  expect netlist_retyped_flop "$ff0 is $alt" tclsh $here/check_netlist.tcl

puts "block damage: PASS all $cases damaged inputs rejected"
