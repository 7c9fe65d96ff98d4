# sky130_fd_sc_hd__dlclkp: the kit's latch-based clock gate, the study's reference.
# Nothing of the cell is in this tree: its layout is the kit's .mag under $PDK_ROOT,
# extracted into build/. This file only names its ports and its latch node for the
# bench and the characteriser, in the form of cells/<base>/definition.tcl.
set def(base)        dlclkp
set def(drives)      {1}
set def(kind)        clock_gate
set def(ports) {
  CLK  input  clock
  GATE input  enable
  VGND inout  ground
  VNB  inout  ground
  VPB  inout  power
  VPWR inout  power
  GCLK output gclk
}
# The node the latch's input stage (a clocked inverter from GATE) drives, as Magic names
# it when it extracts the kit's .mag (a_476_413# in the kit's own netlist).
set def(latch_node)  a_476_413
