# Characterisation corners: name {model-section temperature-C supply-V}.
# The name follows the kit's <process>_<temp>C_<v>v<mv> form.
set corners {
  tt_025C_1v80 {tt 25 1.80}
  ss_100C_1v60 {ss 100 1.60}
  ff_100C_1v95 {ff 100 1.95}
}
# The kit's two transistor model sets for ngspice: name {role library}, the library under
# $PDK_ROOT/$PDK. A corner is its model section of a set. The primary set (the continuous
# models, which the kit's xschem set-up selects) gives every figure and Liberty file; the
# study's bench runs every gate again under the second set (the original micro-binned
# models), at fewer points (bench.tcl), so that a verdict that holds under one set only
# shows.
set model_sets {
  combined {primary libs.tech/combined/sky130.lib.spice}
  original {second libs.tech/ngspice/sky130.lib.spice}
}
