# sky130_fcg_sc_hd__icgtg: latch-based integrated clock gate.
# Transmission-gate negative-level latch (transparent while CLK is low) feeding
# NAND2(CLK, latch) and an inverter: GCLK = CLK & GATE latched while CLK low.
# The one port definition of the cell: the Verilog model, the LEF pin uses and the
# characterisation all read it.
set def(base)        icgtg
set def(drives)      {1}
set def(kind)        clock_gate          ;# Liberty: clock_gating_integrated_cell latch_posedge
# name direction use (order = subckt port order, as the kit's dlclkp)
set def(ports) {
  CLK  input  clock
  GATE input  enable
  VGND inout  ground
  VNB  inout  ground
  VPB  inout  power
  VPWR inout  power
  GCLK output gclk
}
# Internal nodes named in the schematic and labelled in the layout.
set def(latch_node)    M    ;# latch storage node: the bench injects its noise pulse here
set def(feedback_node) FB   ;# latch feedback node (feedback inverter output)
