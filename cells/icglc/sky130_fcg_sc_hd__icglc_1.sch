v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0
L=0.15
W=0.45
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sim_pinnumber=1 lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sim_pinnumber=1 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 sim_pinnumber=1 lab=VGND}
C {lab_pin.sym} 20 0 0 0 {name=l4 sim_pinnumber=1 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 0 0 0 {name=MP0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sim_pinnumber=1 lab=CKB}
C {lab_pin.sym} 200 0 0 0 {name=l6 sim_pinnumber=1 lab=CLK}
C {lab_pin.sym} 240 30 0 0 {name=l7 sim_pinnumber=1 lab=VPWR}
C {lab_pin.sym} 240 0 0 0 {name=l8 sim_pinnumber=1 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 -30 0 0 {name=l9 sim_pinnumber=1 lab=CK}
C {lab_pin.sym} 420 0 0 0 {name=l10 sim_pinnumber=1 lab=CKB}
C {lab_pin.sym} 460 30 0 0 {name=l11 sim_pinnumber=1 lab=VGND}
C {lab_pin.sym} 460 0 0 0 {name=l12 sim_pinnumber=1 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 0 0 0 {name=MP1
L=0.18
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 680 -30 0 0 {name=l13 sim_pinnumber=1 lab=CK}
C {lab_pin.sym} 640 0 0 0 {name=l14 sim_pinnumber=1 lab=CKB}
C {lab_pin.sym} 680 30 0 0 {name=l15 sim_pinnumber=1 lab=VPWR}
C {lab_pin.sym} 680 0 0 0 {name=l16 sim_pinnumber=1 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -30 0 0 {name=l17 sim_pinnumber=1 lab=NI}
C {lab_pin.sym} 860 0 0 0 {name=l18 sim_pinnumber=1 lab=GATE}
C {lab_pin.sym} 900 30 0 0 {name=l19 sim_pinnumber=1 lab=VGND}
C {lab_pin.sym} 900 0 0 0 {name=l20 sim_pinnumber=1 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 0 0 0 {name=MP2
L=0.16
W=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 sim_pinnumber=1 lab=PI}
C {lab_pin.sym} 1080 0 0 0 {name=l22 sim_pinnumber=1 lab=GATE}
C {lab_pin.sym} 1120 30 0 0 {name=l23 sim_pinnumber=1 lab=VPWR}
C {lab_pin.sym} 1120 0 0 0 {name=l24 sim_pinnumber=1 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1340 -30 0 0 {name=l25 sim_pinnumber=1 lab=LB}
C {lab_pin.sym} 1300 0 0 0 {name=l26 sim_pinnumber=1 lab=CKB}
C {lab_pin.sym} 1340 30 0 0 {name=l27 sim_pinnumber=1 lab=NI}
C {lab_pin.sym} 1340 0 0 0 {name=l28 sim_pinnumber=1 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1540 0 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1560 -30 0 0 {name=l29 sim_pinnumber=1 lab=LB}
C {lab_pin.sym} 1520 0 0 0 {name=l30 sim_pinnumber=1 lab=CK}
C {lab_pin.sym} 1560 30 0 0 {name=l31 sim_pinnumber=1 lab=PI}
C {lab_pin.sym} 1560 0 0 0 {name=l32 sim_pinnumber=1 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MN4
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 -30 0 0 {name=l33 sim_pinnumber=1 lab=M}
C {lab_pin.sym} 1740 0 0 0 {name=l34 sim_pinnumber=1 lab=LB}
C {lab_pin.sym} 1780 30 0 0 {name=l35 sim_pinnumber=1 lab=VGND}
C {lab_pin.sym} 1780 0 0 0 {name=l36 sim_pinnumber=1 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1980 0 0 0 {name=MP4
L=0.155
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2000 -30 0 0 {name=l37 sim_pinnumber=1 lab=M}
C {lab_pin.sym} 1960 0 0 0 {name=l38 sim_pinnumber=1 lab=LB}
C {lab_pin.sym} 2000 30 0 0 {name=l39 sim_pinnumber=1 lab=VPWR}
C {lab_pin.sym} 2000 0 0 0 {name=l40 sim_pinnumber=1 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l41 sim_pinnumber=1 lab=NF}
C {lab_pin.sym} -20 200 0 0 {name=l42 sim_pinnumber=1 lab=M}
C {lab_pin.sym} 20 230 0 0 {name=l43 sim_pinnumber=1 lab=VGND}
C {lab_pin.sym} 20 200 0 0 {name=l44 sim_pinnumber=1 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 200 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 240 170 0 0 {name=l45 sim_pinnumber=1 lab=PF}
C {lab_pin.sym} 200 200 0 0 {name=l46 sim_pinnumber=1 lab=M}
C {lab_pin.sym} 240 230 0 0 {name=l47 sim_pinnumber=1 lab=VPWR}
C {lab_pin.sym} 240 200 0 0 {name=l48 sim_pinnumber=1 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 170 0 0 {name=l49 sim_pinnumber=1 lab=LB}
C {lab_pin.sym} 420 200 0 0 {name=l50 sim_pinnumber=1 lab=CK}
C {lab_pin.sym} 460 230 0 0 {name=l51 sim_pinnumber=1 lab=NF}
C {lab_pin.sym} 460 200 0 0 {name=l52 sim_pinnumber=1 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 200 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 680 170 0 0 {name=l53 sim_pinnumber=1 lab=LB}
C {lab_pin.sym} 640 200 0 0 {name=l54 sim_pinnumber=1 lab=CKB}
C {lab_pin.sym} 680 230 0 0 {name=l55 sim_pinnumber=1 lab=PF}
C {lab_pin.sym} 680 200 0 0 {name=l56 sim_pinnumber=1 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MN7
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 170 0 0 {name=l57 sim_pinnumber=1 lab=NB}
C {lab_pin.sym} 860 200 0 0 {name=l58 sim_pinnumber=1 lab=M}
C {lab_pin.sym} 900 230 0 0 {name=l59 sim_pinnumber=1 lab=X}
C {lab_pin.sym} 900 200 0 0 {name=l60 sim_pinnumber=1 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 200 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1120 170 0 0 {name=l61 sim_pinnumber=1 lab=NB}
C {lab_pin.sym} 1080 200 0 0 {name=l62 sim_pinnumber=1 lab=M}
C {lab_pin.sym} 1120 230 0 0 {name=l63 sim_pinnumber=1 lab=VPWR}
C {lab_pin.sym} 1120 200 0 0 {name=l64 sim_pinnumber=1 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1340 170 0 0 {name=l65 sim_pinnumber=1 lab=X}
C {lab_pin.sym} 1300 200 0 0 {name=l66 sim_pinnumber=1 lab=CLK}
C {lab_pin.sym} 1340 230 0 0 {name=l67 sim_pinnumber=1 lab=VGND}
C {lab_pin.sym} 1340 200 0 0 {name=l68 sim_pinnumber=1 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1540 200 0 0 {name=MP8
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1560 170 0 0 {name=l69 sim_pinnumber=1 lab=NB}
C {lab_pin.sym} 1520 200 0 0 {name=l70 sim_pinnumber=1 lab=CLK}
C {lab_pin.sym} 1560 230 0 0 {name=l71 sim_pinnumber=1 lab=VPWR}
C {lab_pin.sym} 1560 200 0 0 {name=l72 sim_pinnumber=1 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MN9
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 170 0 0 {name=l73 sim_pinnumber=1 lab=GCLK}
C {lab_pin.sym} 1740 200 0 0 {name=l74 sim_pinnumber=1 lab=NB}
C {lab_pin.sym} 1780 230 0 0 {name=l75 sim_pinnumber=1 lab=VGND}
C {lab_pin.sym} 1780 200 0 0 {name=l76 sim_pinnumber=1 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1980 200 0 0 {name=MP9
L=0.175
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2000 170 0 0 {name=l77 sim_pinnumber=1 lab=GCLK}
C {lab_pin.sym} 1960 200 0 0 {name=l78 sim_pinnumber=1 lab=NB}
C {lab_pin.sym} 2000 230 0 0 {name=l79 sim_pinnumber=1 lab=VPWR}
C {lab_pin.sym} 2000 200 0 0 {name=l80 sim_pinnumber=1 lab=VPB}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=CLK}
C {ipin.sym} 120 -200 0 0 {name=p2 lab=GATE}
C {iopin.sym} 240 -200 0 0 {name=p3 lab=VGND}
C {iopin.sym} 360 -200 0 0 {name=p4 lab=VNB}
C {iopin.sym} 480 -200 0 0 {name=p5 lab=VPB}
C {iopin.sym} 600 -200 0 0 {name=p6 lab=VPWR}
C {opin.sym} 720 -200 0 0 {name=p7 lab=GCLK}
