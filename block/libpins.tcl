# libpins.tcl - clock-gate pin roles of a cell, read from Liberty text.
# Sourced by gen_bank.tcl and block_sta.tcl.
namespace eval libpins {}

# Return {role pin ...} for cell $name from Liberty text, or "" if the cell is absent.
# A small brace-counting scan: enough for Liberty as the kit and the project write it.
proc libpins::cell_pins {text name} {
  set re {cell\s*\(\s*"?NAME"?\s*\)\s*\{}
  set re [string map [list NAME [string map {. \\.} $name]] $re]
  if {![regexp -indices $re $text m]} { return "" }
  set i [lindex $m 1]
  set depth 1
  set n [string length $text]
  set start [expr {$i + 1}]
  for {incr i} {$i < $n && $depth > 0} {incr i} {
    switch -- [string index $text $i] {
      "\{" { incr depth }
      "\}" { incr depth -1 }
    }
  }
  set body [string range $text $start $i]
  # Walk the pin groups at depth 1 of the cell body.
  set roles {}
  set pos 0
  while {[regexp -indices -start $pos {(?:^|[^_a-z])pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{} $body m pn]} {
    set pin [string range $body {*}$pn]
    set j [lindex $m 1]
    set d 1
    set s [expr {$j + 1}]
    for {incr j} {$j < [string length $body] && $d > 0} {incr j} {
      switch -- [string index $body $j] {
        "\{" { incr d }
        "\}" { incr d -1 }
      }
    }
    set pbody [string range $body $s $j]
    # Attributes of the pin itself, not of nested groups: strip nested groups first.
    set flat $pbody
    while {[regsub -all {\{[^{}]*\}} $flat "" flat]} {}
    foreach role {clock_gate_clock_pin clock_gate_enable_pin clock_gate_out_pin clock_gate_test_pin} {
      if {[regexp "$role\\s*:\\s*\"?true\"?" $flat]} { lappend roles $role $pin }
    }
    set pos $j
  }
  return $roles
}


# Roles of cell $name looked up in the Liberty files $libs (first file holding it wins).
# Returns a dict role -> list of pins, or "" if no file defines the cell with those pins.
proc libpins::roles {libs name} {
  foreach lib $libs {
    set f [open $lib]
    set text [read $f]
    close $f
    set r [libpins::cell_pins $text $name]
    if {$r ne ""} {
      set d {}
      foreach {role pin} $r { dict lappend d $role $pin }
      return $d
    }
  }
  return ""
}
