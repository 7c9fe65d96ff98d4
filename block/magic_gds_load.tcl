# Shared head of the Magic-side block scripts: reads MAGIC_GDS with DRC off and loads
# MAGIC_TOP; sets gds, top and out (MAGIC_OUT). A missing top quits with no output
# written, which the calling script reads as a miss.
set gds $env(MAGIC_GDS)
set top $env(MAGIC_TOP)
set out $env(MAGIC_OUT)
drc off
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} {
  puts "[file tail [info script]]: no cell $top in $gds"
  quit -noprompt
}
load $top
