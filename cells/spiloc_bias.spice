* spiloc_bias: SPILOC bias generator.
*   - constant-gm (beta multiplier) core, 10 uA a branch, with a start-up that PD disables;
*   - four 20 uA PMOS mirror outputs (IB_CML1 IB_CML2 IB_DET IB_BUF), sourced from VDD;
*   - IB_CP = (VDD/2)/RB: an amplifier forces VDD/2 across RB = 4 unit res_high_po, so Icp x R of
*     the loop filter (2 of the same units) stays independent of the resistor corner (R1);
*   - VB_VAR = VGS of a wide diode-connected nfet_01v8 plus VDD/8 across matched resistors,
*     buffered by a two-stage amplifier that sources or sinks 20 uA;
*   - VPRE = VDD/2 from a resistor divider (source impedance 8 kohm at tt), also the IB_CP reference.
*
* Ports (in order):
*   VDD VSS  supply (VDD = {vdd} of the corner) and ground
*   PD       in, 1.8 V CMOS, 1 = power down: no current on any IB pin, VB_VAR low, VPRE floats to VDD
*   IB_CP    out, current sourced from VDD into the pump's NMOS diode, 20 uA at tt, = VDD/(2 RB)
*   IB_CML1 IB_CML2 IB_DET IB_BUF  out, 20 uA each sourced from VDD (constant-gm), pin 0.5..0.9 V
*   VB_VAR   out, varactor gate bias, about 0.9 V at tt, tracks the nfet_01v8 threshold
*   VPRE     out, loop-filter preset voltage, VDD/2
*
* Note: `mult` is ignored by the kit's subcircuits (used only in their mismatch terms):
* multiples are written with `m` (ngspice's subcircuit multiplier).
* Measured (ngspice-45, run 2026-12-22 with benches/cells/run_cell_decks.py at each corner's
* own supply, temperature and res/cap corner: tt 1.8 V 25 C, ss 1.71 V 125 C high, ff 1.89 V
* -40 C low). Deck benches/cells/bias_corner.sp (.op, NMOS diode w=4 l=1 on every IB pin):
*                              tt        ss        ff
*   IB_CML1/2, IB_DET, IB_BUF  20.0 uA   20.7 uA   20.7 uA
*   IB_CP                      20.5 uA   16.3 uA   25.7 uA   (= (VDD/2)/(4 x 11 kohm unit), by design)
*   R of spiloc_lf (2 units)   22.00 k   26.37 k   18.40 k
*   10 x IB_CP x R_lf          4.51 V    4.29 V    4.73 V    (-4.9 % / +4.9 %: the VDD term only)
*   VB_VAR                     0.894 V   0.836 V   0.936 V
*   VB_VAR, 20 uA in / out     +0.9/-0.6 +1.1/-0.8 +0.7/-0.5 mV (about 40 ohm)
*   VPRE                       0.902 V   0.857 V   0.946 V   (Thevenin 8.0 / 9.6 / 6.7 kohm)
*   supply current, PD = 0     257 uA    238 uA    291 uA    (IB pin currents included)
*   supply current, PD = 1     0.35 nA   6.5 nA    0.12 nA   (IB pins 0.02 nA)
* At ss and ff the process and resistor corners cancel the temperature's pull on the mirrors'
* current (the review's 24.9 and 16.4 uA are not what these corners give).
* Deck benches/cells/bias_start.sp, time after which every output (IB_CML1, IB_CP, VB_VAR, VPRE)
* stays within 1 % of its operating point, from t = 0:
*   supply ramp 1 us, PD = 0       1.13 us   1.21 us   1.05 us  (the logic's WAKE: 1.5 us)
*   supply ramp 10 ns, PD = 0      0.35 us   0.45 us   0.28 us
*   PD falling, supply on          0.54 us   0.68 us   0.44 us  (VB_VAR last; IB_CP 0.30/0.38/0.23)
* In the whole top (benches/cells/top_op_nonodeset.sp, every leaf, no .nodeset, 14 code and mode
* cases) the operating point has this cell at the figures above at tt, ss and ff.
* Not run: Monte Carlo mismatch, a loop-gain (.ac) margin of the two amplifiers (step responses only).
.subckt spiloc_bias VDD VSS PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE
* --- power-down inverter
XMI1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ static inverter, minimum size
XMI2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ static inverter, minimum size
* --- constant-gm core: I = 2/(un Cox (W/L)1 RS^2) (1 - 1/sqrt(K))^2, K = 4, 10 uA a branch
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 $ unit NMOS (W/L 2), long for matching and ro
XMN2 VP VN NR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 $ K = 4 copies of the unit
XRS NR VSS VSS sky130_fd_pr__res_high_po_1p41 l=35.7 $ RS 8.6 kohm sets the core current to 10 uA at tt
XMP1 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 $ PMOS mirror unit, 10 uA, long for ro
XMP2 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 $ PMOS diode, same unit
* --- start-up: ST high while the core is off pulls VP down; PD holds ST low
XMS1 VP ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 $ start-up kick into the PMOS gate line, weak to limit overshoot
XMS2 ST PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 $ weak pull-up, about 1 uA (l=20 has no ss model bin), off in PD
XMS3 ST VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 $ core current (10 uA) overrides the pull-up
XMS4 ST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ PD holds the start-up off
* --- power-down clamps
XMD1 VP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ PD: PMOS gate line to VDD, all mirrors off
XMD2 VN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ PD: NMOS gate line to VSS, tails off
* --- 20 uA outputs: 2 x the PMOS unit
XMO1 IB_CML1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 $ 2 units = 20 uA
XMO2 IB_CML2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 $ 2 units = 20 uA
XMO3 IB_DET VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 $ 2 units = 20 uA
XMO4 IB_BUF VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 $ 2 units = 20 uA
* --- VPRE = VDD/2 divider (2 x 16 kohm, Thevenin 8 kohm tt, 9.6 kohm ss); switched off in PD
XRP1 VDD VPRE VSS sky130_fd_pr__res_high_po_1p41 l=68 $ 16 kohm upper half
XRP2 VPRE NV VSS sky130_fd_pr__res_high_po_1p41 l=68 $ 16 kohm lower half, same geometry
XMSV NV PDB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 $ PD switch, 50 ohm: 0.3 % ratio error
* --- IB_CP = VPRE/RB: OTA (NMOS pair, PMOS mirror load) drives MPC so that V(X) = VPRE
XMCA NA X NT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ + input (X), 5 uA, W/L 4 for gm
XMCB OCP VPRE NT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ - input (VPRE)
XMCT NT VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 $ tail: one unit, 10 uA
XMCL1 NA NA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 $ load diode; its VGS matches MPC's gate level
XMCL2 OCP NA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 $ load mirror, output OCP
XCC OCP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF dominant pole, referred to VDD
XMPC X OCP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 $ feeds RB, 20 uA
XRB1 X RB1 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ RB unit 1 of 4, same unit as the filter
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ RB unit 2 of 4
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ RB unit 3 of 4
XRB4 RB3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ RB unit 4 of 4: RB = 44 kohm
XMPC2 IB_CP OCP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 $ copy of MPC: IB_CP = VPRE/RB
XMD3 OCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ PD: MPC and MPC2 off
* --- VB_VAR = VGS(MNV) + IV RV, buffered. IV is a half copy of IB_CP = VDD/(4 RB), so the
*     drop IV RV = VDD RV/(4 RB) = VDD/8 is a fixed fraction of VDD (matched units), and VGS of
*     the wide diode near threshold carries the nfet_01v8 threshold shift over corners.
XMPV VR OCP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 $ one unit on the IB_CP gate line: 10 uA = VDD/(4 RB)
XRV1 VR RV1 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ RV unit 1 of 2 (same unit as RB)
XRV2 RV1 VG VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ RV unit 2 of 2: drop = VDD/8 = 0.225 V
XMNV VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 $ wide diode near threshold: VGS - Vth small, follows Vth
* two-stage buffer: NMOS pair with PMOS mirror load, PMOS common-source output, Miller compensated
XMBA NB1 VB_VAR NBT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ inverting input (feedback), 5 uA
XMBB NB2 VR NBT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ noninverting input (reference)
XMBT NBT VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 $ tail: one unit, 10 uA
XMBL1 NB1 NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 $ load diode, 5 uA
XMBL2 NB2 NB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 $ load mirror, first-stage output NB2
XMB6 VB_VAR NB2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=6 $ output source, 6 x load = 30 uA balanced, sources more on demand
XMB7 VB_VAR VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=3 $ output sink, 30 uA: sinks 20 uA with margin
XRZ NB2 NZ VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ nulling resistor, about 1/gm of XMB6
XCCB NZ VB_VAR sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Miller cap 1 pF: unity gain near 15 MHz
XCB VB_VAR VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF on the output, holds VB_VAR against kicks
XMD4 VB_VAR PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ PD: VB_VAR to VSS
XMD5 NB2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ PD: output source XMB6 off, no current into XMD4
.ends spiloc_bias
