* a small extracted netlist for tests/test_extraction.py (written for the test): Magic's units
.subckt small A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=2 M=15
X1 A B sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85
C0 A B 1.5f
C1 A VSS 0.5f $ **FLOATING
C2 B VSS 2e-15
C3 A B 0
.ends
