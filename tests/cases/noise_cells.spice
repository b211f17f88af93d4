* Test netlist for tests/test_budget.py: a two-inverter buffer whose second stage is a nested
* subcircuit, a NAND-style stack (inner node x), a coupling MIM and a continuation line.
.subckt noise_inv VDD VSS A Y
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ pull-up
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8
+ w=1 l=0.15 $ pull-down, continued
.ends noise_inv
.subckt noise_buf VDD VSS IN OUT EN
* first stage: NAND(IN, EN) with an inner stack node x
XMP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 mid EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN1 mid IN x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMN2 x EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 VDD VSS mid OUT noise_inv
XC1 mid VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ load
RB OUT VSS 1meg
.ends noise_buf
