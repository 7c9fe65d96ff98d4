# Deliberate test bug: tests/damage.sh applies it to a copy, and the named step must catch it.
# The kit's sky130_fd_sc_hd__dlclkp_1 saved under our name: our drawing erased (select
# area leaves the device types scnmos/scpmoshvt behind, hence erase *), the kit cell placed
# at its own origin and flattened in, its boundary (1288 internal units = 6.44 um) taken
# over.  The kit's GDS_FILE properties do not come along (a copier strips them, or
# magic_gds.tcl would refuse the cell before the XOR ever sees it).
# Other cases source this one and may set kit_orient / kit_dx (internal units) first.
if {![info exists kit_orient]} { set kit_orient 0 }
if {![info exists kit_dx]} { set kit_dx 0 }
box -10um -10um 20um 20um
select area
delete
erase *
addpath $env(PDK_ROOT)/$env(PDK)/libs.ref/sky130_fd_sc_hd/mag
box 0 0 0 0
getcell sky130_fd_sc_hd__dlclkp_1 $kit_orient child 0 0 parent 0 0
# the instance is selected: move it before flattening it into our cell
if {$kit_dx != 0} { move e ${kit_dx}i }
flatten -doinplace
foreach p {MASKHINTS_NSDM MASKHINTS_PSDM MASKHINTS_HVTP} { property $p "" }
# given in lambda (0.01 um): Magic scales it to 1288 544 internal units
property FIXED_BBOX "0 0 644 272"
