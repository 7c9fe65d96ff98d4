# Writes the test cells of tests/cases/drc_limits/cases.txt as Magic .mag files:
#   tclsh cells.tcl CASES.txt CELLROOT   ->  CELLROOT/<base>/sky130_fcg_sc_hd__<base>_1.mag
# The frame is the kit template (tech/template.tcl): 2.72 um row, 6 sites (2.76 um) wide,
# met1 rails 0.48 um on y=0 and y=2.72, nwell y 1.305-2.91 reaching 0.19 um past each edge,
# pwell below, and the full-width implant strips and areaid.sc as .mag properties.  The .mag is written
# as text: properties set from Magic Tcl did not save reliably (shared NOTES), as lines
# they round-trip.  Units: Magic internal units, 5 nm (magscale 1 2).
lassign $argv cases root
if {$cases eq "" || $root eq ""} { puts stderr "usage: cells.tcl CASES.txt CELLROOT"; exit 2 }
set W 552   ;# 6 x 92 (0.46 um sites)
# two shapes 0.5 um wide, the left one ending at x=1.38 um, the right one <gap> after it;
# both stay 0.6 um or more inside the cell so neighbours in a row do not reach them
set x0 276
set shapew 100
# y band of each layer: n diffusion inside the pwell and under template(ndiff_top_max)
# 0.89 um, clear of the nwell (difftap.9); the others between the rails
array set band {locali {300 420} metal1 {300 420} poly {300 420} ndiff {68 168}}

set f [open $cases]
set n 0
foreach line [split [read $f] \n] {
  if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
  lassign $line base layer gap
  set paint {}
  if {$layer ne "-"} {
    # gap in um to internal units; it must fall on the 5 nm grid
    set g [expr {round($gap * 200)}]
    if {abs($g - $gap * 200) > 1e-6} { puts stderr "cells.tcl: $base: gap $gap is off the 5 nm grid"; exit 1 }
    lassign $band($layer) y1 y2
    set paint [list $layer [list [expr {$x0 - $shapew}] $y1 $x0 $y2] \
                           [list [expr {$x0 + $g}] $y1 [expr {$x0 + $g + $shapew}] $y2]]
  }
  set cell sky130_fcg_sc_hd__${base}_1
  file mkdir $root/$base
  set o [open $root/$base/$cell.mag w]
  puts $o "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
  puts $o "<< nwell >>\nrect -38 261 [expr {$W + 38}] 582"
  puts $o "<< pwell >>\nrect 0 0 $W 200"
  foreach {l r1 r2} $paint {
    puts $o "<< $l >>\nrect $r1\nrect $r2"
  }
  puts $o "<< metal1 >>\nrect 0 -48 $W 48\nrect 0 496 $W 592"
  puts $o "<< properties >>"
  puts $o "string FIXED_BBOX 0 0 $W 544"
  puts $o "string LEFclass CORE"
  puts $o "string MASKHINTS_NSDM 0 -38 $W 203"
  puts $o "string MASKHINTS_PSDM 0 271 $W 582"
  puts $o "string MASKHINTS_HVTP 0 250 $W 544"
  # areaid.sc (81/4): Magic bloats it from transistors, which these cells have none of
  puts $o "string MASKHINTS_STDCELL 0 0 $W 544"
  puts $o "string LEFsite unithd"
  puts $o "string LEFsymmetry X Y"
  puts $o "<< end >>"
  close $o
  incr n
}
close $f
puts "cells.tcl: $n cells in $root"
