* A cell for tests/resize.sh: an inverter on a two-high nFET stack whose middle net (X) the
* layout does not label, and a pFET.
.subckt sky130_fcg_sc_hd__rtest_1 A Y VGND VNB VPB VPWR
XMN0 Y A X VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
.ends
