# inputs.tcl - what the block checks require of the files they read (sourced after
# report.tcl). Each proc fails the check with one line that names the file and what it
# lacks: a missing, empty, cut-short or garbled input is never read as a pass.

# The text of FILE (WHAT says what it is); fails when it is missing or empty.
proc input_text {file what} {
  if {![file exists $file]} { fail "no $what $file" }
  if {![file readable $file]} { fail "cannot read $what $file" }
  if {[file size $file] == 0} { fail "$what $file is empty" }
  set f [open $file]; set t [read $f]; close $f
  return $t
}

# Every section of NEEDS ({label regexp ...}, each regexp matched line by line) must be in
# TEXT, the text of FILE (WHAT says what it is).
proc require_sections {text file what needs} {
  foreach {label re} $needs {
    if {![regexp -line -- $re $text]} { fail "$what $file has no $label (cut short or garbled?)" }
  }
}

# The merged GDS: whole records from HEADER to ENDLIB, a structure TOP, and every structure
# that a structure places (SREF/AREF) defined in the file (a reader would make an undefined
# one an empty cell). Returns the number of structures.
proc gds_check {file top} {
  if {![file exists $file]} { fail "no GDS $file" }
  if {[file size $file] == 0} { fail "GDS $file is empty" }
  set f [open $file rb]; set d [read $f]; close $f
  set n [string length $d]
  set pos 0
  set ended 0
  set defined {}
  set placed {}
  set str ""
  while {$pos + 4 <= $n} {
    binary scan $d @${pos}Sucu len type
    if {$pos == 0 && $type != 0} { fail "GDS $file does not start with a HEADER record" }
    if {$len < 4 || $len % 2 || $pos + $len > $n} {
      fail "GDS $file is cut short or garbled: the record at byte $pos (length $len) runs past its end ($n bytes)"
    }
    # Record types of GDSII stream format release 6 end at 0x3B.
    if {$type > 0x3b} { fail "GDS $file is garbled: unknown record type $type at byte $pos" }
    if {$type == 4} { set ended 1; break }
    # STRNAME (6) opens a structure; SNAME (18) names the one an SREF or AREF places.
    if {$type == 6 || $type == 18} {
      set name [string trimright [string range $d [expr {$pos + 4}] [expr {$pos + $len - 1}]] "\0"]
      if {$type == 6} { set str $name; dict set defined $name 1 } else { dict set placed $name $str }
    }
    incr pos $len
  }
  if {!$ended} { fail "GDS $file is cut short: no ENDLIB record in its $n bytes" }
  if {![dict exists $defined $top]} { fail "GDS $file has no structure $top" }
  dict for {name by} $placed {
    if {![dict exists $defined $name]} { fail "GDS $file: $by places $name, which the file does not define" }
  }
  return [dict size $defined]
}

# The SPEF of design TOP: its header, name map and ports, and every *D_NET closed by *END.
proc spef_check {file top} {
  set t [input_text $file SPEF]
  require_sections $t $file SPEF [list "*SPEF header" {^\*SPEF } "*DESIGN \"$top\"" "^\\*DESIGN \"$top\"\$" \
    "*T_UNIT" {^\*T_UNIT } "*C_UNIT" {^\*C_UNIT } "*R_UNIT" {^\*R_UNIT } "*NAME_MAP" {^\*NAME_MAP} \
    "*PORTS" {^\*PORTS} "*D_NET" {^\*D_NET }]
  set net ""
  set lineno 0
  foreach line [split $t \n] {
    incr lineno
    if {[regexp {^\*D_NET (\S+)} $line -> n]} {
      if {$net ne ""} { fail "SPEF $file is garbled: *D_NET $net has no *END before line $lineno" }
      set net $n
    } elseif {[string trim $line] eq "*END"} {
      if {$net eq ""} { fail "SPEF $file is garbled: *END outside a *D_NET at line $lineno" }
      set net ""
    }
  }
  if {$net ne ""} { fail "SPEF $file is cut short: *D_NET $net has no *END" }
}

# Sources the spec FILE (block/spec.tcl) into the global spec array: it must evaluate, state
# each of KEYS, and state each of NUMERIC as a number.
proc spec_load {file keys numeric} {
  if {![file exists $file]} { fail "no spec $file" }
  if {[catch {uplevel #0 [list source $file]} err]} { fail "spec $file does not evaluate: $err" }
  global spec
  foreach k [concat $keys $numeric] {
    if {![info exists spec($k)] || [string trim $spec($k)] eq ""} { fail "spec $file states no spec($k)" }
  }
  foreach k $numeric {
    if {![string is double -strict $spec($k)]} { fail "spec $file: spec($k) '$spec($k)' is not a number" }
  }
}
