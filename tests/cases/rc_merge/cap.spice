* The capacitance-only extraction of the same cell (written for tests/rc_merge.sh).
.subckt t A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A B 0.2f
C1 A VSS 0.4f
C2 B VSS 0.15f
.ends
