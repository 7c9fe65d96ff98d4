v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 70 -20 90 -20 {}
L 4 -30 -60 -30 -40 {}
L 4 -10 -60 -10 -40 {}
L 4 10 40 10 60 {}
L 4 30 40 30 60 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=CLK dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=GATE dir=in}
B 5 12.5 57.5 7.5 62.5 {name=VGND dir=inout}
B 5 32.5 57.5 27.5 62.5 {name=VNB dir=inout}
B 5 -7.5 -62.5 -12.5 -57.5 {name=VPB dir=inout}
B 5 -27.5 -62.5 -32.5 -57.5 {name=VPWR dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=GCLK dir=out}
T {@symname} 0 20 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -52 0 0 0.2 0.2 {}
T {CLK} -65 -26 0 0 0.2 0.2 {}
T {GATE} -65 -6 0 0 0.2 0.2 {}
T {GCLK} 65 -26 0 1 0.2 0.2 {}
T {VPWR} -30 -38 0 1 0.15 0.15 {}
T {VPB} -10 -38 0 0 0.15 0.15 {}
T {VGND} 10 28 0 1 0.15 0.15 {}
T {VNB} 30 28 0 0 0.15 0.15 {}
