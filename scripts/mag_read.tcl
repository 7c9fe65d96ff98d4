# mag_read.tcl - a cell's .mag read strictly before Magic loads it (sourced by magic_drc.tcl,
# magic_gds.tcl and magic_lef.tcl).  Magic reads a .mag cut short, with a misspelt layer or
# with a rect line short of a number with at most a warning in its log, and goes on with
# what it got: a cell missing half its shapes still passes DRC and is written out.  So
# every line must parse as Magic writes it, and the file must hold what the steps need:
#   - the header: magic, tech (the tech Magic runs), magscale, timestamp;
#   - at least one paint section (<< layer >>) with a rect, every layer one of the tech's;
#   - the properties section with FIXED_BBOX (the footprint the steps place the cell by);
#   - << end >> as the last line.
# Ports (the labels section) are not required here: a DRC test frame has none; the LEF
# check holds the pins to the cell's definition.
namespace eval mag {}

# Integer fields of a line: 1 when the n fields from index i are all integers.
proc mag::ints {f i n} {
  if {[llength $f] < $i + $n} { return 0 }
  foreach x [lrange $f $i [expr {$i + $n - 1}]] {
    if {![regexp {^-?[0-9]+$} $x]} { return 0 }
  }
  return 1
}

# mag::check PATH: reads the file and returns a dict: tech, the layers (each with the line
# that first names it) and the FIXED_BBOX; an error naming the file and the line otherwise.
proc mag::check {path} {
  if {![file exists $path]} { error "no layout $path" }
  if {[catch {open $path} f]} { error "cannot open $path: $f" }
  set text [read $f]; close $f
  if {[string trim $text] eq ""} { error "$path is empty" }
  set lines [split [string trimright $text \n] \n]
  set n [llength $lines]
  if {[string trim [lindex $lines end]] ne "<< end >>"} {
    error "$path does not end with << end >> (cut short?): last line '[lindex $lines end]'"
  }
  set head {}
  set tech ""
  set sect ""
  set inuse 0
  set layers {}
  set paint 0
  set bbox ""
  for {set i 0} {$i < $n} {incr i} {
    set l [lindex $lines $i]
    set no [expr {$i + 1}]
    if {[string trim $l] eq ""} continue
    set f [regexp -all -inline {\S+} $l]
    set k [lindex $f 0]
    set bad 0
    if {[regexp {^<< (\S+) >>$} $l -> s]} {
      if {$sect eq "end"} { error "$path line $no: after << end >>: '$l'" }
      set sect $s
      set inuse 0
      if {$s ni {checkpaint labels properties end}} {
        if {![dict exists $layers $s]} { dict set layers $s $no }
      }
      continue
    }
    if {$sect eq ""} {
      # the header, in Magic's order
      set want [lindex {magic tech magscale timestamp} [llength $head]]
      if {$want eq ""} { error "$path line $no: expected a section (<< ... >>): '$l'" }
      if {$k ne $want} { error "$path line $no: expected the header's '$want' line: '$l'" }
      switch $k {
        magic     { set bad [expr {[llength $f] != 1}] }
        tech      { set bad [expr {[llength $f] != 2}]; set tech [lindex $f 1] }
        magscale  { set bad [expr {[llength $f] != 3 || ![mag::ints $f 1 2]}] }
        timestamp { set bad [expr {[llength $f] != 2 || ![mag::ints $f 1 1]}] }
      }
      if {$bad} { error "$path line $no: bad header line '$l'" }
      lappend head $k
      continue
    }
    if {$k eq "use"} {
      # a subcell: use <cell> [<instance> [<path>]], then its timestamp, transform, box
      if {[llength $f] < 2 || [llength $f] > 4 || $sect in {labels properties}} {
        error "$path line $no: bad use line '$l'"
      }
      set inuse 1
      continue
    }
    if {$inuse && $k in {timestamp transform box array}} {
      set want [dict get {timestamp 1 transform 6 box 4 array 6} $k]
      if {[llength $f] != $want + 1 || ![mag::ints $f 1 $want]} { error "$path line $no: bad $k line '$l'" }
      continue
    }
    switch $sect {
      labels {
        # rlabel <layer> [s] x1 y1 x2 y2 <pos> <text>
        # flabel <layer> [s] x1 y1 x2 y2 <pos> <font> <size> <rot> <ox> <oy> <text>
        # port <index> <sides> [<use> [<direction> ...]]
        set j [expr {[lindex $f 2] eq "s" ? 3 : 2}]
        switch $k {
          rlabel { set bad [expr {[llength $f] < $j + 6 || ![mag::ints $f $j 5]}] }
          flabel {
            set bad [expr {[llength $f] < $j + 11 || ![mag::ints $f $j 5] || ![mag::ints $f [expr {$j + 6}] 4]}]
          }
          port { set bad [expr {[llength $f] < 3 || ![mag::ints $f 1 1] || ![regexp {^[nsew]+$} [lindex $f 2]]}] }
          default { set bad 1 }
        }
        if {$bad} { error "$path line $no: bad label line '$l'" }
        if {$k ne "port" && ![dict exists $layers [lindex $f 1]]} { dict set layers [lindex $f 1] $no }
      }
      properties {
        if {$k ne "string" || [llength $f] < 2} { error "$path line $no: bad property line '$l'" }
        if {[lindex $f 1] eq "FIXED_BBOX"} {
          if {[llength $f] != 6 || ![mag::ints $f 2 4]} { error "$path line $no: bad FIXED_BBOX '$l'" }
          set bbox [lrange $f 2 5]
        }
      }
      end { error "$path line $no: after << end >>: '$l'" }
      default {
        # checkpaint or a layer: rect x1 y1 x2 y2
        if {$k ne "rect" || [llength $f] != 5 || ![mag::ints $f 1 4]} {
          error "$path line $no: bad line in << $sect >>: '$l'"
        }
        if {$sect ne "checkpaint"} { incr paint }
      }
    }
  }
  if {[llength $head] < 4} { error "$path has no header line '[lindex {magic tech magscale timestamp} [llength $head]]'" }
  if {!$paint} { error "$path paints no layer" }
  if {$bbox eq ""} { error "$path has no FIXED_BBOX property (the footprint)" }
  return [dict create tech $tech layers $layers bbox $bbox]
}

# mag::load PATH (inside Magic): checks the file, its tech and every layer against the
# tech Magic runs, then loads it by its path (by name, a cell the kit's search path also
# holds would come from the kit).  An error with one line saying why otherwise.
proc mag::load {path} {
  set m [mag::check $path]
  if {[dict get $m tech] ne [tech name]} {
    error "$path is drawn in tech '[dict get $m tech]', not '[tech name]'"
  }
  dict for {layer no} [dict get $m layers] {
    if {[tech layers $layer] eq ""} { error "$path line $no: '$layer' is not a layer of [tech name]" }
  }
  if {[catch {uplevel #0 [list load [file rootname $path]]} err]} { error "cannot load $path: $err" }
  return $m
}
