# sky130_fd_sc_hd__sdlclkp: the kit's scan clock gate (test enable SCE), the study's
# reference for a scan rival. Nothing of the cell is in this tree: its layout is the
# kit's .mag under $PDK_ROOT, extracted into build/. This file only names its ports and
# its latch node for the bench and the characteriser, in the form of
# cells/<base>/definition.tcl.
set def(base)        sdlclkp
set def(drives)      {1}
set def(kind)        clock_gate
set def(ports) {
  CLK  input  clock
  GATE input  enable
  SCE  input  test
  VGND inout  ground
  VNB  inout  ground
  VPB  inout  power
  VPWR inout  power
  GCLK output gclk
}
# The node the latch's transmission gate (fed by NOR(GATE, SCE)) drives, as Magic names
# it when it extracts the kit's .mag (a_286_413# in the kit's own netlist).
set def(latch_node)  a_286_413
