* A resistance extraction written for tests/rc_merge.sh: net A split by a resistor into
* A.t0 and A.n1 (A.n1 carries more capacitance), net B unsplit, one device.
.subckt t A B VSS
X0 A.t0 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 A.t0 A.n1 20
C0 A.t0 VSS 0.1f
C1 A.n1 VSS 0.5f
C2 A.n1 B 0.3f
.ends
