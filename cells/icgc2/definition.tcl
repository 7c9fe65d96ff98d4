# sky130_fcg_sc_hd__icgc2: latch-based integrated clock gate.
# Clocked-inverter (C2MOS) negative-level latch (transparent while CLK is low), an
# inverter, NAND2(CLK, latch) and an output inverter: GCLK = CLK & GATE latched while CLK
# low. Sized for the parked state (CLK low): the devices that are off there are nFETs of
# W 0.42-0.50 um or HVT pFETs at L 0.155-0.16 um, where the kit's models put little leakage.
# The one port definition of the cell: the Verilog model, the LEF pin uses and the
# characterisation all read it.
set def(base)        icgc2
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
# Internal nodes named in the schematic; the latch node is also labelled in the layout.
set def(latch_node)    LB   ;# latch storage node (the clocked inverters drive it): the bench injects its noise pulse here
set def(feedback_node) NF   ;# latch feedback node (between the feedback clocked inverter's nFETs; schematic name only)
