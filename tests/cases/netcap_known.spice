* netcap known answer: a to ground 2 fF, a to b 0.5 fF, b to ground 300 aF
.subckt known a b VSS
X0 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a VSS 2e-15
C1 a b 0.5f
C2 b VSS 300a
.ends known
