# Counts a KLayout DRC report (lyrdb) per rule.  Usage:
#   tclsh lyrdb_count.tcl REPORT.lyrdb CONTEXT [CELL.lef]
# Prints "CONTEXT: total" and one line per rule with hits.  li.6 hits (li1 minimum area)
# that lie on a li1 pin shape of the LEF are listed again in their own section: they still
# count.  The report must show that the FEOL, BEOL and off-grid checks ran.
# Exit 1 on any hit or on a report that is missing or incomplete.
lassign $argv rdb ctx lef
if {$rdb eq "" || $ctx eq ""} { puts stderr "usage: lyrdb_count.tcl REPORT.lyrdb CONTEXT \[CELL.lef\]"; exit 2 }
if {![file readable $rdb]} { puts stderr "lyrdb_count: no report $rdb (did the deck run?)"; exit 1 }
set f [open $rdb]; set xml [read $f]; close $f

# The deck names one category per rule it ran; FEOL, BEOL and off-grid must all be there.
set ran [regexp -all -inline {<name>([^<]*)</name>} $xml]
foreach {- n} $ran { set rule($n) 1 }
foreach need {poly.1a licon.1 m1.1 via.1a poly_OFFGRID} {
  if {![info exists rule($need)]} { puts stderr "lyrdb_count: $rdb has no $need: the deck did not run with feol/beol/offgrid on"; exit 1 }
}

# li1 pin rectangles of the LEF (um, cell frame)
set pins {}
set macro ""
if {$lef ne ""} {
  set f [open $lef]; set text [read $f]; close $f
  regexp {MACRO (\S+)} $text - macro
  foreach {- pin body} [regexp -all -inline {PIN (\S+)(.*?)END \1} $text] {
    foreach {- layer shapes} [regexp -all -inline {LAYER (\S+) ;((?:\s*RECT[^;]*;)*)} $body] {
      if {$layer ne "li1"} continue
      foreach {- x1 y1 x2 y2} [regexp -all -inline {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $shapes] {
        lappend pins [list $pin $x1 $y1 $x2 $y2]
      }
    }
  }
}

set total 0
array set count {}
set onpin {}
foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $xml] {
  if {![regexp {<category>'?([^<']*)'?</category>} $item - cat]} continue
  regexp {<cell>([^<]*)</cell>} $item - cell
  incr count($cat)
  incr total
  # pin shapes are in the cell's frame: items in the cell, or anything when it stands alone
  if {$cat ne "li.6" || ($ctx ne "alone" && $cell ne $macro)} continue
  # li.6 values are polygons: compare their bounding box with the pin rectangles
  if {![regexp {<value>[^:]*: \(([^)]*)\)} $item - pts]} continue
  set xs {}; set ys {}
  foreach p [split $pts ";"] { lassign [split $p ,] x y; lappend xs $x; lappend ys $y }
  set bx1 [tcl::mathfunc::min {*}$xs]; set bx2 [tcl::mathfunc::max {*}$xs]
  set by1 [tcl::mathfunc::min {*}$ys]; set by2 [tcl::mathfunc::max {*}$ys]
  foreach r $pins {
    lassign $r pin x1 y1 x2 y2
    if {$bx1 < $x2 && $bx2 > $x1 && $by1 < $y2 && $by2 > $y1} {
      lappend onpin "    $pin: li.6 polygon ($bx1,$by1)-($bx2,$by2) in $cell"
      break
    }
  }
}
puts "$ctx: $total"
foreach cat [lsort [array names count]] { puts [format "  %-30s %d" $cat $count($cat)] }
puts "  li.6 on LEF pins: [llength $onpin]"
foreach l $onpin { puts $l }
exit [expr {$total ? 1 : 0}]
