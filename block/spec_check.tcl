# spec_check.tcl STA_OUT OUTDIR - what OpenSTA applied on the routed block, against the spec
# (env BLOCK_SPEC, block/spec.tcl): the constraints it held after read_sdc (STA_OUT/applied.sdc,
# its own write_sdc), the Liberty and SPEF it read per corner (RESULT lines of STA_OUT/sta.log)
# and their annotation (STA_OUT/annotation.<corner>.txt). Every value must be the spec's and
# nothing the spec does not state may be applied. Each input is required whole: the spec
# states every value below, the applied SDC is whole Tcl, the log has the RESULT lines read
# below and its end, each annotation report its three lines. An STA run made with an
# override (a "RESULT override" line of the log) is named in the report and its verdict.
# Report: OUTDIR/spec.rpt (last line the verdict).
set here [file dirname [file normalize [info script]]]
source $here/report.tcl
source $here/inputs.tcl
set report_step "block spec"
if {[llength $argv] != 2} { fail "usage: spec_check.tcl STA_OUT OUTDIR" }
lassign [lmap d $argv {file normalize $d}] sta out
report_start $out/spec.rpt
if {![info exists env(BLOCK_SPEC)]} { fail "no spec (BLOCK_SPEC not set)" }
spec_load $env(BLOCK_SPEC) {clock clock_port driving_cell driving_pin rc_corners corners} \
  {period input_delay output_delay uncertainty load derate_early derate_late max_transition max_capacitance max_fanout}
set log [input_text $sta/sta.log "OpenSTA log"]
require_sections $log $sta/sta.log "OpenSTA log" {
  "RESULT inputs line" {^RESULT inputs( |$)}
  "RESULT outputs line" {^RESULT outputs( |$)}
  "RESULT liberty line" {^RESULT liberty }
  "RESULT spef line" {^RESULT spef }
  "RESULT done line (its end)" {^RESULT done$}
}
foreach {- name file} [regexp -all -inline -line {^RESULT override (\S+) (\S+)$} $log] {
  lappend report_overrides "$name=$file (in the STA run read)"
  report_line "override: the STA run read ran with $name=$file"
}
set text [input_text $sta/applied.sdc "applied SDC"]
if {![info complete $text]} { fail "applied SDC $sta/applied.sdc is cut short: its last command is not complete" }
# The header and sections OpenSTA's write_sdc writes (a file cut short lacks its last).
require_sections $text $sta/applied.sdc "applied SDC" {
  "'Created by write_sdc' header" {^# Created by write_sdc$}
  "current_design line" {^current_design \S+$}
  "'Timing Constraints' section" {^# Timing Constraints$}
  "'Environment' section" {^# Environment$}
  "'Design Rules' section (its last)" {^# Design Rules$}
}

set misses {}
set nchecked 0
proc miss {what} { global misses; lappend misses $what; report_line "  MISS $what" }
proc get {d k} { if {[dict exists $d $k]} { return [dict get $d $k] }; return none }
proc same {a b} { expr {[string is double -strict $a] && abs($a - $b) <= 1e-6 * (1 + abs($b))} }
# One spec value against what was applied.
proc value {what got want} {
  global nchecked
  incr nchecked
  if {[string is double -strict $want] ? [same $got $want] : $got eq $want} {
    report_line "  ok   $what $got"
  } else {
    miss "$what is '$got', spec $want"
  }
}

# --- the applied SDC, evaluated as Tcl (as OpenSTA reads it) with recording commands ------
set calls {}
set sdc [interp create -safe]
proc record {cmd args} { global calls; lappend calls [list $cmd $args]; return "" }
foreach cmd {create_clock set_clock_uncertainty set_propagated_clock set_input_delay
             set_output_delay set_load set_driving_cell set_timing_derate set_max_transition
             set_max_capacitance set_max_fanout current_design} {
  $sdc alias $cmd record $cmd
}
foreach {cmd kind} {get_ports port get_clocks clock} { $sdc alias $cmd list $kind }
$sdc alias unknown record unknown
if {[catch {$sdc eval $text} err]} { fail "applied SDC $sta/applied.sdc does not evaluate: $err" }
interp delete $sdc

# Options of one call: {flags {-flag value ...} positional {...}}; `valued` names the options
# that take a value.
proc opts {args valued} {
  set o {}; set pos {}
  for {set i 0} {$i < [llength $args]} {incr i} {
    set a [lindex $args $i]
    if {[string match -* $a] && ![string is double -strict $a]} {
      if {$a in $valued} { dict set o $a [lindex $args [incr i]] } else { dict set o $a 1 }
    } else { lappend pos $a }
  }
  return [list $o $pos]
}
# Port names of an object argument {port {names}}.
proc ports {obj} { expr {[lindex $obj 0] eq "port" ? [lindex $obj 1] : ""} }

set inputs {}; set outputs {}
regexp -line {^RESULT inputs (.*)$} $log -> inputs
regexp -line {^RESULT outputs (.*)$} $log -> outputs
set data_inputs [lsearch -all -inline -exact -not $inputs $spec(clock_port)]
if {$data_inputs eq "" || $outputs eq ""} { fail "no port lists in $sta/sta.log" }

set seen {}
foreach c $calls {
  lassign $c cmd args
  dict incr seen $cmd
  switch -- $cmd {
    current_design {}
    create_clock {
      lassign [opts $args {-name -period -waveform}] o pos
      value "clock name" [get $o -name] $spec(clock)
      value "clock source" [ports [lindex $pos 0]] $spec(clock_port)
      value "clock period" [get $o -period] $spec(period)
      if {[dict exists $o -waveform]} {
        value "clock waveform" [dict get $o -waveform] [list 0.000000 [format %.6f [expr {$spec(period) / 2.0}]]]
      }
      foreach k [dict keys $o] { if {$k ni {-name -period -waveform}} { miss "create_clock $k" } }
    }
    set_clock_uncertainty {
      lassign [opts $args {}] o pos
      lassign $pos v obj
      if {[lindex $obj 0] eq "clock"} { set obj [lindex $obj 1] }
      value "clock uncertainty on" $obj $spec(clock)
      set sides [expr {[dict size $o] ? [dict keys $o] : {-setup -hold}}]
      foreach s $sides {
        if {$s ni {-setup -hold}} { miss "clock uncertainty $s"; continue }
        dict set unc $s 1
        value "clock uncertainty ([string range $s 1 end])" $v $spec(uncertainty)
      }
    }
    set_propagated_clock {
      # A routed block is timed through its built clock tree.
      set propagated [lindex $args 0]
    }
    set_input_delay - set_output_delay {
      lassign [opts $args {-clock}] o pos
      lassign $pos v obj
      set dir [expr {$cmd eq "set_input_delay" ? "input" : "output"}]
      foreach k [dict keys $o] { if {$k ni {-clock -add_delay}} { miss "$dir delay given with $k" } }
      foreach p [ports $obj] {
        dict lappend delay_ports $dir $p
        value "$dir delay of $p" $v $spec(${dir}_delay)
        value "$dir delay clock of $p" [lindex [get $o -clock] end] $spec(clock)
      }
    }
    set_load {
      lassign [opts $args {-pin_load}] o pos
      foreach k [dict keys $o] { if {$k ne "-pin_load"} { miss "load given with $k" } }
      foreach p [ports [lindex $pos 0]] {
        dict lappend load_ports $p 1
        value "load on $p" [expr {[dict exists $o -pin_load] ? [dict get $o -pin_load] : "none"}] $spec(load)
      }
    }
    set_driving_cell {
      lassign [opts $args {-lib_cell -pin -input_transition_rise -input_transition_fall}] o pos
      foreach k [dict keys $o] {
        if {$k ni {-lib_cell -pin -input_transition_rise -input_transition_fall}} { miss "driving cell given with $k" }
      }
      foreach p [ports [lindex $pos 0]] {
        dict lappend drive_ports $p 1
        value "driving cell of $p" [get $o -lib_cell] $spec(driving_cell)
        value "driving pin of $p" [get $o -pin] $spec(driving_pin)
        # The spec states no input transition: the driving cell's own input is ideal.
        foreach k {-input_transition_rise -input_transition_fall} {
          if {[dict exists $o $k] && ![same [dict get $o $k] 0]} { miss "$p driving cell $k [dict get $o $k]" }
        }
      }
    }
    set_timing_derate {
      # One derate for cell and net delays, data and clock paths, rise and fall: any split
      # (-cell_delay, -data, ...) or object is not the spec's derate.
      lassign [opts $args {}] o pos
      set side [lsearch -inline -regexp [dict keys $o] {^-(early|late)$}]
      if {[dict size $o] != 1 || $side eq "" || [llength $pos] != 1} { miss "timing derate [join $args]"; continue }
      dict set derate $side 1
      value "timing derate $side" [lindex $pos 0] $spec(derate_[string range $side 1 end])
    }
    set_max_transition - set_max_capacitance - set_max_fanout {
      lassign [opts $args {}] o pos
      set what [string range $cmd 4 end]
      if {[dict size $o] || [lindex $pos 1] ne ""} { miss "$what [join $args] (not for the whole design)"; continue }
      value $what [lindex $pos 0] $spec($what)
    }
    default {
      if {$cmd eq "unknown"} { set args [lassign $args cmd] }
      miss "applied SDC holds $cmd [join $args], which the spec does not state"
    }
  }
}
# Stated once, and for every port it concerns.
foreach cmd {create_clock set_propagated_clock set_max_transition set_max_capacitance set_max_fanout} {
  if {![dict exists $seen $cmd]} { miss "no $cmd applied" } elseif {[dict get $seen $cmd] != 1} { miss "$cmd applied [dict get $seen $cmd] times" }
}
if {[info exists propagated] && $propagated ne [list clock $spec(clock)]} { miss "propagated clock is $propagated" }
foreach s {-setup -hold} { if {![info exists unc] || ![dict exists $unc $s]} { miss "no clock uncertainty ([string range $s 1 end])" } }
foreach s {-early -late} { if {![info exists derate] || ![dict exists $derate $s]} { miss "no timing derate $s" } }
foreach {what want} [list input $data_inputs output $outputs] {
  set got [expr {[info exists delay_ports] && [dict exists $delay_ports $what] ? [dict get $delay_ports $what] : {}}]
  if {[lsort $got] ne [lsort $want]} { miss "$what delay on {[lsort $got]}, wanted once on each of {[lsort $want]}" }
}
foreach {var what want} [list load_ports load $outputs drive_ports "driving cell" $data_inputs] {
  set got [expr {[info exists $var] ? [dict keys [set $var]] : {}}]
  set twice [expr {[info exists $var] ? [dict keys [dict filter [set $var] script {k v} {expr {[llength $v] > 1}}]] : {}}]
  if {[lsort $got] ne [lsort $want] || $twice ne ""} { miss "$what on {[lsort $got]} (twice: {$twice}), wanted once on each of {[lsort $want]}" }
}

# --- corners: the Liberty and SPEF OpenSTA read for each ----------------------------------
set read {}
foreach line [split $log \n] {
  if {[regexp {^RESULT (liberty|spef) (\S+) (\S+)$} $line -> kind c file]} { dict lappend read $c $kind $file }
}
set want [dict keys $spec(corners)]
value "corners timed" [lsort [dict keys $read]] [lsort $want]
foreach {c rc} $spec(corners) {
  if {![dict exists $read $c]} continue
  set libs {}; set spefs {}
  foreach {kind file} [dict get $read $c] { if {$kind eq "liberty"} { lappend libs $file } else { lappend spefs $file } }
  # Kit and project name a Liberty file <library>__<corner>.lib.
  set other [lsearch -all -inline -not -glob $libs "*__$c.lib"]
  incr nchecked
  if {$libs eq "" || $other ne ""} { miss "$c timed with Liberty {[lmap l $libs {file tail $l}]}" } else {
    report_line "  ok   Liberty of $c: [join [lmap l $libs {file tail $l}] {, }]"
  }
  value "SPEF of $c (RC corner $rc)" [lmap s $spefs {file tail $s}] [dict get $spec(rc_corners) $rc]
  set af $sta/annotation.$c.txt
  set ann [input_text $af "annotation report"]
  require_sections $ann $af "annotation report" {
    "'Found N unannotated drivers of a net' line" {^Found \d+ unannotated drivers of a net\.}
    "'Found N partially unannotated drivers' line" {^Found \d+ partially unannotated drivers\.}
    "'Drivers of no net' line" {^Drivers of no net \(nothing to annotate\):}
  }
  incr nchecked
  if {![regexp {(?n)^Found 0 unannotated drivers of a net} $ann] || ![regexp {(?n)^Found 0 partially unannotated drivers} $ann]} {
    miss "$c: not every driver annotated by its SPEF ($sta/annotation.$c.txt)"
  } else { report_line "  ok   every driver annotated in $c" }
}

if {[llength $misses]} { fail "[llength $misses] of the applied values differ from [file tail $env(BLOCK_SPEC)]: [join [lrange $misses 0 2] {; }]" }
pass "$nchecked applied values as [file tail $env(BLOCK_SPEC)] (period $spec(period) ns, derates $spec(derate_early)/$spec(derate_late), [dict size $spec(corners)] corners with SPEF)"
