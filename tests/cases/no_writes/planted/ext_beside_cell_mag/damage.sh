# Deliberate test bug (tests/no_writes.sh): the LVS extraction of one of our cells writes its
# .ext beside the cell's .mag, in the cells/ folder, instead of in its run folder. The kit's
# gates are extracted as the scripts do it.
perl -0pi -e 's/^extract path \[pwd\]$/if {\$env(MODE) eq "lvs" && ![string match *\/libs.ref\/* \$mag]} { extract path [file dirname \$mag] } else { extract path [pwd] }/m or die' scripts/magic_extract.tcl
