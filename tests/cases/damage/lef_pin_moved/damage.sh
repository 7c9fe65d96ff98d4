# The GATE pin rectangle of the committed LEF moved 0.5 um off its li1 shape.
f=cells/icgtg/sky130_fcg_sc_hd__icgtg_1.lef
awk '/PIN GATE/{p=1} p && /RECT/ && !done {$2=sprintf("%.3f",$2+0.5); $4=sprintf("%.3f",$4+0.5); done=1; $0="        "$0} /END GATE/{p=0} {print}' $f > $f.new && mv $f.new $f
grep -q "PIN GATE" $f
