* sky130_fcg_sc_hd__rtest_1: an extraction as Magic writes one (resistor pieces .t<n>, the
* unlabelled middle net a_110_47), its devices in another order than the schematic's.
.subckt sky130_fcg_sc_hd__rtest_1 A Y VGND VNB VPB VPWR
X0 VGND.t0 A.t1 a_110_47.t1 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.06 ps=0.7 w=0.42 l=0.15
X1 Y.t1 A.t2 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.5 as=0.26 ps=2.5 w=1 l=0.15
X2 a_110_47.t0 A.t0 Y.t0 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.1 ps=1.3 w=0.42 l=0.15
R0 A.t0 A.t1 12.5
R1 A.t1 A.t2 20.1
C0 Y.t0 VGND.t0 0.21f
.ends
