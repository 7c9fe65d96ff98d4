# sky130_fd_sc_hd__inv_1: the kit's inverter, which tests/smoke_inv1.sh runs through our
# LVS step. Only its ports, in the order of the kit's own netlist (spice/sky130_fd_sc_hd.spice),
# in the form of cells/<base>/definition.tcl.
set def(ports) {
  A    input  signal
  VGND inout  ground
  VNB  inout  ground
  VPB  inout  power
  VPWR inout  power
  Y    output signal
}
