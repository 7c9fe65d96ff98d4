# Magic side of block/block_lvs.tcl (run by magic -dnull -noconsole -rcfile <kit magicrc>
# in the output folder). Environment: MAGIC_GDS, MAGIC_TOP, MAGIC_OUT (SPICE to write).
# Connectivity only (no R/C): LVS needs none and it is ~40x faster on a routed block.
# `extract unique` keeps a cut wire whose pieces share a label from being rejoined by name.
source [file join [file dirname [file normalize [info script]]] magic_gds_load.tcl]
select top cell
# .ext files into this run folder (Magic's default is each cell's own .mag folder; cells
# read from GDS have none, and the current folder is taken)
extract path [pwd]
extract no capacitance
extract no coupling
extract no resistance
extract unique
extract all
ext2spice lvs
ext2spice -o $out
quit -noprompt
