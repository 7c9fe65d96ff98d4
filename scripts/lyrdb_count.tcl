# Counts a KLayout DRC report (lyrdb) per rule.  Usage:
#   tclsh lyrdb_count.tcl REPORT.lyrdb CONTEXT [CELL.lef]
# (a cell's reports come with its LEF, always: klayout_drc.sh; the routed block's without)
# Prints "CONTEXT: total" and one line per rule with hits.  li.6 hits (li1 minimum area)
# that lie on a li1 pin shape of the LEF are listed again in their own section: they still
# count.  The report must show that the FEOL, BEOL and off-grid checks ran.
# Exit 1 on any hit.  Exit 2 with one line on a report that cannot be counted whole, none of
# it optional: missing or empty; not ending with </report-database> (cut short); without
# its categories, cells or items section; an item without a category that is one of the
# report's rules, without a cell that is one of its cells, or without values; anything
# but whole items in the items section; a li.6 item whose polygon cannot be read; a LEF
# that cannot be read whole (scripts/lef_read.tcl).
source [file join [file dirname [file normalize [info script]]] lef_read.tcl]
proc bad {msg} { puts stderr "lyrdb_count: $msg"; exit 2 }
lassign $argv rdb ctx lef
if {$rdb eq "" || $ctx eq "" || [llength $argv] > 3} { bad "usage: lyrdb_count.tcl REPORT.lyrdb CONTEXT \[CELL.lef\]" }
if {![file exists $rdb]} { bad "no report $rdb (did the deck run?)" }
if {[catch {open $rdb} f]} { bad "cannot open $rdb: $f" }
set xml [read $f]; close $f
if {[string trim $xml] eq ""} { bad "$rdb is empty" }
if {![regexp {</report-database>\s*$} $xml]} { bad "$rdb does not end with </report-database> (cut short?)" }

# one section of the report: its text between <tag> and </tag>, which must be there once
# (the categories section nests empty categories sections: the outermost is taken)
proc section {xml tag} {
  global rdb
  set depth 0
  set body ""
  set n 0
  foreach m [regexp -all -inline -indices "</?$tag>" $xml] {
    if {[string index $xml [expr {[lindex $m 0] + 1}]] eq "/"} {
      if {[incr depth -1] < 0} { bad "$rdb: a </$tag> without its <$tag>" }
      if {$depth == 0} { set body [string range $xml $start [expr {[lindex $m 0] - 1}]] }
    } elseif {[incr depth] == 1} {
      incr n
      set start [expr {[lindex $m 1] + 1}]
    }
  }
  if {!$n} { bad "$rdb has no <$tag> section" }
  if {$depth} { bad "$rdb: its <$tag> section is not closed" }
  if {$n > 1} { bad "$rdb has $n <$tag> sections" }
  return $body
}
set cats [section $xml categories]
set cellsec [section $xml cells]
set items [section $xml items]

# The deck names one category per rule it ran; FEOL, BEOL and off-grid must all be there.
foreach {- n} [regexp -all -inline {<name>([^<]*)</name>} $cats] { set rule($n) 1 }
foreach need {poly.1a licon.1 m1.1 via.1a poly_OFFGRID} {
  if {![info exists rule($need)]} { bad "$rdb has no $need: the deck did not run with feol/beol/offgrid on" }
}
foreach {- n} [regexp -all -inline {<cell>\s*<name>([^<]*)</name>} $cellsec] { set incell($n) 1 }
if {![array size incell]} { bad "$rdb names no cell in its cells section" }

# li1 pin rectangles of the LEF (um, cell frame)
set pins {}
set macro ""
if {$lef ne ""} {
  if {[catch {lef::read $lef} l]} { bad $l }
  set macro [dict get $l macro]
  dict for {pin p} [dict get $l pins] {
    if {![dict exists $p layers li1]} continue
    foreach r [dict get $p layers li1] { lappend pins [concat $pin $r] }
  }
}

set total 0
array set count {}
set onpin {}
set k 0
foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $items] {
  incr k
  if {[string first <item> $item] >= 0} { bad "$rdb item $k is not closed by </item>" }
  set cs [regexp -all -inline {<category>([^<]*)</category>} $item]
  if {[llength $cs] != 2 || ![regexp {^(?:'([^']+)'|([^']+))$} [lindex $cs 1] - q u]} {
    bad "$rdb item $k: its category cannot be read: [string range [regsub -all {\s+} [string trim $item] { }] 0 80]"
  }
  set cat $q$u
  if {![info exists rule($cat)]} { bad "$rdb item $k: category '$cat' is not a rule of the report" }
  if {![regexp {<cell>([^<]*)</cell>} $item - cell] || ![info exists incell($cell)]} {
    bad "$rdb item $k ($cat): no cell of the report"
  }
  if {![regexp {<values>.*</values>} $item]} { bad "$rdb item $k ($cat): no values" }
  incr count($cat)
  incr total
  if {$cat ne "li.6"} continue
  # li.6 values are polygons: compare their bounding box with the pin rectangles
  if {![regexp {<value>polygon: \(([-0-9.eE,;]+)\)</value>} $item - pts]} {
    bad "$rdb item $k (li.6): its polygon cannot be read"
  }
  # pin shapes are in the cell's frame: items in the cell, or anything when it stands alone
  if {$ctx ne "alone" && $cell ne $macro} continue
  set xs {}; set ys {}
  foreach p [split $pts ";"] {
    lassign [split $p ,] x y
    if {![string is double -strict $x] || ![string is double -strict $y]} { bad "$rdb item $k (li.6): point '$p'" }
    lappend xs $x; lappend ys $y
  }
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
# nothing but whole items in the items section
if {[string trim [regsub -all {<item>.*?</item>} $items ""]] ne ""} {
  bad "$rdb: its items section holds something else than whole items: [string range [regsub -all {\s+} [string trim [regsub -all {<item>.*?</item>} $items ""]] { }] 0 80]"
}
puts "$ctx: $total"
foreach cat [lsort [array names count]] { puts [format "  %-30s %d" $cat $count($cat)] }
puts "  li.6 on LEF pins: [llength $onpin]"
foreach l $onpin { puts $l }
exit [expr {$total ? 1 : 0}]
