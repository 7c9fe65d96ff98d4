# Deliberate test bug (tests/no_writes.sh): the R+C extraction of a kit gate writes its .ext
# beside the kit's .mag, in the kit's install, instead of in its run folder. Our cells are
# extracted as the scripts do it. (The test runs it on a kit of links whose gate folder is
# its own, so the real kit is not written.)
perl -0pi -e 's/^extract path \[pwd\]$/if {\$env(MODE) eq "rc" && [string match *\/libs.ref\/* \$mag]} { extract path [file dirname \$mag] } else { extract path [pwd] }/m or die' scripts/magic_extract.tcl
