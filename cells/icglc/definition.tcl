# sky130_fcg_sc_hd__icglc: latch-based integrated clock gate, the long-channel HVT rival.
# Clocked-inverter negative-level latch (transparent while CLK is low), an inverter,
# NAND2(CLK, latch) and an output inverter: GCLK = CLK & GATE latched while CLK low. The
# layout of icgc2 with the three HVT pull-ups that are off while CLK is parked and carry
# most of its parked current at ff made longer (the CK inverter's L 0.18 um, the output's
# L 0.175, the GATE input's L 0.16): the longest that keep CLK->GCLK within its limit. Its
# nFETs stay at L 0.15 um; price_list.tcl in this folder holds the sizings benched on this
# layout's extraction that show what longer devices buy and cost.
# The one port definition of the cell: the Verilog model, the LEF pin uses and the
# characterisation all read it.
set def(base)        icglc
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
