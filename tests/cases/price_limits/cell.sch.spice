.subckt sky130_fcg_sc_hd__plim_1 CLK GATE VGND VNB VPB VPWR GCLK
XMN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.45 nf=1 m=1
XMP1 VPWR CKB CK VPB sky130_fd_pr__pfet_01v8_hvt L=0.18 W=1 nf=1 m=1
XMP9 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8_hvt L=0.175 W=1 nf=1 m=1
.ends
