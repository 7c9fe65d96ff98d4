# block_lvs.tcl GDS FINAL_V TOP OUTDIR - block LVS of the routed bank.
#
# Layout: Magic extraction of the merged GDS (connectivity only, `extract unique`).
# Reference: the flow's final Verilog, each instance written with its cell's .subckt
# (port order from the cell's SPICE: kit cells from the kit's SPICE, project cells from their
# schematic netlists, given in BANK_SPICE). VPWR/VPB go to the power net, VGND/VNB to ground,
# escaped names are stripped and an unconnected pin gets a net of its own.
# Netgen with the kit's setup. Pass only on a unique match with no property error, no pin
# matching failure, no include error and no port error: every subcircuit the block uses must
# have pin lists netgen finds equivalent (it alters pin lists that differ and still reports
# a unique match).
# Environment: PDK_ROOT, PDK, BANK_SPICE; optional BLOCK_POWER (VDD), BLOCK_GROUND (VSS).
# A reference netlist can be forced with LVS_REF_OVERRIDE (used by the damage tests): the
# report and its verdict then name it. Requires a whole GDS (block/inputs.tcl), a whole
# Verilog netlist and cell netlists (vnet.tcl), and of Magic's netlist and of netgen's
# report and log the sections listed below.
# Report: OUTDIR/lvs.rpt (last line the verdict).
set here [file dirname [file normalize [info script]]]
source $here/vnet.tcl
source $here/report.tcl
source $here/inputs.tcl
set report_step "block lvs"
if {[llength $argv] != 4} { fail "usage: block_lvs.tcl GDS FINAL_V TOP OUTDIR" }
lassign $argv gds finalv top out
file mkdir $out
report_start $out/lvs.rpt
foreach v {PDK_ROOT BANK_SPICE} { if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set" } }
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set pwr [expr {[info exists env(BLOCK_POWER)] ? $env(BLOCK_POWER) : "VDD"}]
set gnd [expr {[info exists env(BLOCK_GROUND)] ? $env(BLOCK_GROUND) : "VSS"}]
set rc $env(PDK_ROOT)/$pdk/libs.tech/magic/$pdk.magicrc
set setup $env(PDK_ROOT)/$pdk/libs.tech/netgen/${pdk}_setup.tcl
set spices {}
foreach s $env(BANK_SPICE) { lappend spices [file normalize $s] }
gds_check $gds $top
foreach f [list $rc $setup] { if {![file readable $f]} { fail "no kit file $f" } }
file mkdir $out
set out [file normalize $out]
set gds [file normalize $gds]
set finalv [file normalize $finalv]

# --- reference netlist from the final Verilog -------------------------------------------
if {[catch {vnet::read_verilog $finalv} nl]} { fail $nl }
if {[dict get $nl top] ne $top} { fail "final netlist top is [dict get $nl top], expected $top" }
if {[catch {vnet::read_subckts $spices} subckts]} { fail $subckts }
# Net aliases from assign statements.
set alias {}
proc canon {n} {
  global alias
  while {[dict exists $alias $n]} { set n [dict get $alias $n] }
  return $n
}
foreach a [dict get $nl assigns] {
  lassign $a l r
  set l [canon $l]; set r [canon $r]
  if {$l ne $r} { dict set alias $l $r }
}
set lines {}
lappend lines "* Reference for $top from [file tail $finalv] (block/block_lvs.tcl)"
foreach s $spices { lappend lines ".include $s" }
set ports {}
foreach {p d} [dict get $nl ports] { lappend ports $p }
lappend lines ".subckt $top [join $ports] $pwr $gnd"
set used {}
foreach i [dict get $nl insts] {
  lassign $i inst master pins
  if {![dict exists $subckts $master]} { fail "no .subckt for $master (instance $inst) in: $spices" }
  dict incr used $master
  set nets {}
  foreach p [dict get $subckts $master] {
    switch -- $p {
      VPWR - VPB { lappend nets $pwr }
      VGND - VNB { lappend nets $gnd }
      default {
        if {[dict exists $pins $p] && [dict get $pins $p] ne ""} {
          lappend nets [canon [dict get $pins $p]]
        } else {
          lappend nets "${inst}__${p}_nc"
        }
      }
    }
  }
  foreach p [dict keys $pins] {
    if {$p ni [dict get $subckts $master]} { fail "$inst ($master) pin $p is not a port of its .subckt" }
  }
  lappend lines "X$inst [join $nets] $master"
}
lappend lines ".ends $top" ".end"
set ref $out/reference.spice
if {[report_override LVS_REF_OVERRIDE "the reference netlist is that file, not the one built from [file tail $finalv]"]} {
  set ref [file normalize $env(LVS_REF_OVERRIDE)]
  if {![file readable $ref]} { fail "no reference netlist $ref (LVS_REF_OVERRIDE)" }
} else {
  set f [open $ref w]; puts $f [join $lines \n]; close $f
}

# --- layout netlist from Magic ------------------------------------------------------------
set lay $out/layout.spice
file delete -force $lay
set env(MAGIC_GDS) $gds
set env(MAGIC_TOP) $top
set env(MAGIC_OUT) $lay
set ext $out/ext
file delete -force $ext
file mkdir $ext
cd $ext
catch {exec magic -dnull -noconsole -rcfile $rc $here/magic_ext_run.tcl < /dev/null > $out/extract.log 2>@1}
if {![file exists $lay]} { fail "Magic wrote no layout netlist $lay (see $out/extract.log)" }
# Magic's netlist: the top's .subckt, each .subckt closed by .ends, transistors.
set laytext [input_text $lay "layout netlist"]
require_sections $laytext $lay "layout netlist" [list ".subckt $top" "^\\.subckt [string map {. \\.} $top] "]
set nsub [regexp -all -line -nocase {^\.subckt\s} $laytext]
set nends [regexp -all -line -nocase {^\.ends\M} $laytext]
if {$nsub != $nends} { fail "layout netlist $lay is cut short or garbled: $nsub .subckt lines, $nends .ends" }
set ndev [regexp -all -line {^X\S*\s.*sky130_fd_pr__} $laytext]
if {$ndev == 0} { fail "layout netlist $lay has no transistors (GDS layer map?)" }

# --- netgen -------------------------------------------------------------------------------
set rep $out/netgen.out
file delete -force $rep
cd $out
catch {exec netgen -batch lvs "$lay $top" "$ref $top" $setup $rep < /dev/null > $out/netgen.log 2>@1}
if {![file exists $rep]} { fail "netgen wrote no report $rep (see $out/netgen.log)" }
set r [input_text $rep "netgen report"]
set log [input_text $out/netgen.log "netgen log"]
set all "$log\n$r"
if {[regexp -nocase {error in spice file include|could not find file|cannot open} $all m]} {
  fail "netgen include error: $m (see $out/netgen.log)"
}
# Netgen still ends "Circuits match uniquely" after property errors ("Property errors were
# found", "match uniquely with property errors", "The following cells had property errors").
foreach m [dict keys $used] {
  if {[regexp "Call to undefined subcircuit $m\\M" $log]} { fail "netgen found no definition of $m (see $out/netgen.log)" }
}
if {[regexp -nocase {property error} $all]} {
  set cells ""
  regexp {following cells had property errors:\s*\n((?:\s+\S+\n?)+)} $r -> cells
  fail "property errors (device sizes differ)[expr {$cells ne "" ? " in [join $cells {, }]" : ""}] ($rep)"
}
if {[regexp -nocase {failed pin matching} $all]} { fail "pin matching failed in $rep" }
if {[regexp {Netlists do not match} $all]} { fail "netlists do not match ($rep)" }
# Port errors: a subcircuit whose pins differ between the two netlists still "match[es]
# uniquely with port errors" once netgen has "altered [its pin lists] to match" (a pin of
# one side is "(no pin, node is ...)" on the other). A line is about the cell that heads
# its section ("Circuit 1: <layout cell> |Circuit 2: <reference cell>").
set cell ""
set bad {}
set equivalent {}
foreach line [split $r \n] {
  if {[regexp {^Circuit 1: (\S+) +\|Circuit 2: \S+} $line -> cell]} continue
  if {$line eq "Cell pin lists are equivalent."} { dict set equivalent $cell 1; continue }
  if {[regexp {^Cell pin lists for (\S+) and \S+ altered to match} $line -> c]} {
    dict set bad $c altered 1
  } elseif {[regexp {^(\S+) +\|\(no [^)]*\)} $line -> p]} {
    dict set bad $cell layout $p 1
  } elseif {[regexp {^\(no [^)]*\) +\|(\S+)} $line -> p]} {
    dict set bad $cell reference $p 1
  } elseif {[regexp -nocase {port error} $line]} {
    dict set bad $cell errors 1
  }
}
if {[dict size $bad]} {
  set why {}
  dict for {c d} $bad {
    set l {}
    foreach k {layout reference} {
      if {[dict exists $d $k]} { lappend l "pins of the $k only: [join [dict keys [dict get $d $k]] {, }]" }
    }
    if {[dict exists $d altered]} { lappend l "netgen altered the pin lists to match" }
    if {![llength $l]} { lappend l "port errors" }
    lappend why "[expr {$c eq "" ? "a cell the report does not name" : $c}] ([join $l {; }])"
  }
  fail "port errors in [join $why {, }] ($rep)"
}
# netgen's log: both netlists and the kit's setup read, and its end.
require_sections $log $out/netgen.log "netgen log" [list \
  "line reading the layout netlist" "^Reading netlist file [string map {. \\.} $lay] " \
  "line reading the reference netlist" "^Reading netlist file [string map {. \\.} $ref] " \
  "line reading the kit's setup $setup" "^Reading setup file [string map {. \\.} $setup]\$" \
  "final line 'LVS Done.'" {^LVS Done\.$}]
require_sections $r $rep "netgen report" [list "final result" {^Final result:}]
if {![regexp {Final result:\s*Circuits match uniquely\.} $r]} {
  regexp {Final result:[^\n]*} $r fr
  fail "$fr ($rep)"
}
# The top must have been compared as a whole, with the devices on both sides: its summary
# (the lines up to its closing rule of dashes), device counts, match and device classes.
set t [string map {. \\.} $top]
if {![regexp -indices "Subcircuit summary:\nCircuit 1: $t +\\|Circuit 2: $t *\n" $r m]} {
  fail "netgen report $rep has no subcircuit summary of $top (cut short or garbled?)"
}
set summary ""
foreach line [lrange [split [string range $r [expr {[lindex $m 1] + 1}] end] \n] 1 end] {
  if {[regexp {^-+$} $line]} break
  append summary $line \n
}
if {![regexp -line {^Number of devices: (\d+) +\|Number of devices: (\d+) *$} $summary -> n1 n2]} {
  fail "netgen report $rep: the summary of $top has no device counts (garbled?)"
}
require_sections $r $rep "netgen report" [list "'Device classes $top and $top are equivalent.'" "^Device classes $t and $t are equivalent\\.\$"]
set ninst [llength [dict get $nl insts]]
if {$n1 != $n2 || $n2 != $ninst} {
  fail "top compared $n1 layout against $n2 reference instances, final netlist has $ninst"
}
foreach m [dict keys $used] {
  if {![dict exists $equivalent $m]} { fail "netgen report $rep does not say that the pin lists of $m are equivalent (cut short or garbled?)" }
}
set summary {}
dict for {m n} $used { lappend summary "$n $m" }
pass "unique match, no property, pin or port errors ($ndev transistors in the extracted cell types); instances: [join $summary {, }]"
