* spiloc_ampdet: SPILOC amplitude detector for the header trim.
*   - TP and TN (0 V DC, swinging below ground) are AC-coupled by 10 fF MIM into a 10:25 capacitive
*     divider, biased at VBD through res_high_po: only MIM top plates touch the tank (no diffusion);
*   - two nfet source followers share VPK (1.5 pF): VPK follows the larger of the two gate peaks;
*     a 20 uA sink lets VPK follow a falling amplitude;
*   - a replica follower with no swing gives VZ, the level VPK extrapolates to at zero amplitude,
*     so VPK - VZ is close to proportional to the tank amplitude;
*   - SAMPLE = 1 joins VPK to the hold capacitor VH (0.75 pF) through a transmission gate;
*   - a divider from VPK to VZ gives VPKD = VPK - SDET (VPK - VZ), SDET = 2.66 %;
*   - a static preamplifier and a StrongARM latch clocked by CLK compare VPKD with VH on every
*     rising CLK edge; a NOR latch holds the verdict. RISING = 1 when the present peak's
*     VPK - VZ exceeds the held one by more than the share SDET / (1 - SDET): the decision is on
*     a SHARE of the amplitude, s = 2.5 % nominal (review L6: the trim keeps a code while its
*     amplitude step is above half its current step; the header is to add 5 % a code, so half
*     of it; benches/spiloc_trim.py's RISE_THRESHOLD is the same 2.5 %).
*
* Ports (in order):
*   VDD VSS  supply and ground
*   TP TN    in, tank nodes, 0 V DC, 0.5 to 1.5 V peak a side at 3.6 to 4.4 GHz
*   CLK      in, 1.8 V CMOS comparator clock (REF/2, 62.5 MHz): decides on its rising edge
*   SAMPLE   in, 1.8 V CMOS, 1 = copy the present peak onto the hold capacitor (a few CLK cycles)
*   RISING   out, 1.8 V CMOS, valid from about 1 ns after a rising CLK edge until the next one
*   IB       in, 20 uA sourced by spiloc_bias; the pin sits at VBD (about 1.33 V tt), above the
*            usual 0.5..0.9 V. IB = 0 turns the detector off (its only static current).
* Use: SAMPLE 4 CLK cycles; read RISING from an edge at least 40 ns after an AMP step (VPKD
* follows VPK with tau about 10 ns) and not from an edge where SAMPLE changes.
*
* Measured (ngspice-45, run 2026-12-22, benches/cells/ampdet_step.sp through
* benches/cells/run_cell_decks.py; ideal 4 GHz differential sines on TP/TN, ideal 20 uA IB,
* SAMPLE for 4 cycles before each step; "base" = the same amplitude read after SAMPLE, every one 0):
*   RISING after each amplitude step (peak a side, V)     tt  ss  ff
*     0.500 -> 0.508 (+1.5 %)                             0   0   0
*     0.508 -> 0.518 (+2.0 %)                             0   0   1
*     0.518 -> 0.533 (+3.0 %)                             1   0   1
*     0.533 -> 0.552 (+3.5 %)                             1   1   1
*     0.552 -> 0.552 (0),  0.552 -> 0.90                  0/1 0/1 0/1
*     0.900 -> 0.914 (+1.5 %), 0.914 -> 0.932 (+2.0 %)    0,0 0,0 0,0
*     0.932 -> 0.960 (+3.0 %)                             1   0   1
*     0.960 -> 0.993 (+3.5 %)                             1   1   1
*     0.993 -> 0.85 (falling),  0.85 -> 1.36              0/1 0/1 0/1
*     1.360 -> 1.380 (+1.5 %), 1.380 -> 1.408 (+2.0 %)    0,0 0,0 0,0
*     1.408 -> 1.450 (+3.0 %)                             1   0   1
*     1.450 -> 1.501 (+3.5 %)                             1   1   1
*     1.501 -> 1.45 (-3.4 %),  1.45 -> 0.50               0,0 0,0 0,0
*   so the share at which RISING turns 1 lies in 2.0..3.0 % at tt (all three amplitudes),
*   3.0..3.5 % at ss, 1.5..2.0 % at ff at 0.5 V and 2.0..3.0 % at ff at 0.9 and 1.4 V.
*   The decision at VPKD is SDET (VPK - VZ); VPK - VZ and the offset's share of s are not yet
*   printed by a committed deck (development runs: about 4 mV at 0.5 V a side, so a 1 mV offset
*   is about a quarter of s there).
* Not rerun on this cell (figures of the first cut dropped): tap load, supply current, latch
*   delay, Monte Carlo (kit mismatch gives about 1 mV sigma at the preamplifier), a real
*   oscillator on TP/TN, gate stress (the follower gates peak near 1.97 V at 1.5 V a side).
.subckt spiloc_ampdet VDD VSS TP TN CLK SAMPLE RISING IB
* --- bias: IB through RBD and a wide diode makes VBD = VGS + 20 uA x RBD, the followers' gate bias
XRBD IB NIB VSS sky130_fd_pr__res_high_po_1p41 l=134 $ 31 kohm: VBD 1.33 V, so VPK sits at 0.65..1 V (hold gate conducts, preamp tail has room)
XMIB NIB NIB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 $ IB termination diode, 20 uA, wide for a low VGS
XCBD IB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: quiet VBD for the gate-bias resistors
XMDIS VPK NIB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 $ 1:1 of the diode = 20 uA: the hold settles with tau about 10 ns
* --- coupling and attenuation: gate swing about 1/3 of the tank swing, tank load below 8 fF a side
XCCP TP GP sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF coupling, top plate on the tank
XCCN TN GN sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF coupling, top plate on the tank
XCSP GP VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF shunt: with the gates, divides the swing by 3
XCSN GN VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF shunt, same
XRGP IB GP VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 95 kohm gate bias: tau 3 ns, far above a 0.25 ns cycle
XRGN IB GN VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 95 kohm gate bias, same
* --- present-peak detector: two followers share VPK, which follows the larger gate peak
XMFP VDD GP VPK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ follower, 3 fF of gate on GP
XMFN VDD GN VPK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ follower, same
XCPK VPK VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF peak capacitor: 1.7 mV ripple from the 20 uA sink between peaks
* --- hold: while SAMPLE = 1 a transmission gate joins VH to VPK (VPK 0.65 to 1 V; the
*     transmission gate conducts at every corner); the followers then carry the same 20 uA as with VPK alone,
*     so VH takes the level VPK has, and a stale VH falls at 9 mV/ns (20 uA on 2.25 pF); VH and
*     VPKD (the preamplifier's inputs) carry equal capacitance so that its kickback is common-mode
XMSW VPK SG VH VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ hold switch, nfet half: conducts at the low end of VPK
XMSWP VPK SB VH VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ hold switch, pfet half: conducts at the high end of VPK
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ 0.75 pF hold, equal to VPKD's: the preamp's kickback is common-mode
XMSI1 SB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ SAMPLE buffer, inverter 1
XMSI2 SB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ SAMPLE buffer, inverter 1
XMSI3 SG SB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ SAMPLE buffer, inverter 2
XMSI4 SG SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ SAMPLE buffer, inverter 2
* --- threshold as a share of the amplitude: VZ is the level VPK extrapolates to with no swing
*     (a replica follower, DC gate at VBD), so VPK - VZ grows in proportion to the tank
*     amplitude; the preamplifier compares VPKD = VPK - SDET (VPK - VZ) with VH, so that
*     RISING = 1 when VPK - VZ > (VH - VZ) / (1 - SDET): a share of the amplitude, whatever it is.
*     The followers conduct only near the peak, so they need more VGS than at their mean current:
*     the replica runs at twice their mean density, which puts VZ where VPK - VZ extrapolates to 0
*     with no swing (within 20 mV at tt, ss, ff), so VPK - VZ is close to proportional to the amplitude
XMZ VDD IB VZ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ replica follower, gate at VBD (no swing), 2x the followers' mean density
XMZS VZ NIB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ 10 uA, half the IB diode (the followers share 20 uA on 4 um)
XCZ VZ VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: keeps VZ quiet against the divider and the supply
XRS1 VPK VPKD VSS sky130_fd_pr__res_high_po_0p35 l=10 $ upper leg of the share divider, 10.9 kohm tt
XRS2 VPKD VZ VSS sky130_fd_pr__res_high_po_0p35 l=400 $ lower leg, 398 kohm tt: SDET = RS1/(RS1+RS2) = 2.66 %; about 1 uA from VPK
XCD VPKD VSS sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ 0.75 pF, equal to the hold: equal kickback on both preamp inputs; tau 10 ns with RS1
* --- preamplifier: static pair with res_high_po loads (gain about 7); it keeps the latch's clocked
*     kickback off VPKD and VH (VPKD is driven through RS1, VH floats, so it would not cancel), divides
*     the latch's offset by its gain, and sets the latch inputs near 1.5 V for a fast decision
XMPA1 PA1 VPKD NPT VSS sky130_fd_pr__nfet_01v8 w=32 l=1 $ input pair, large: 0.6 mV sigma each (kit mismatch)
XMPA2 PA2 VH NPT VSS sky130_fd_pr__nfet_01v8 w=32 l=1 $ input pair, same
XMPT NPT NIB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 $ tail, 1:1 of the IB diode = 20 uA
XRL1 VDD PA1 VSS sky130_fd_pr__res_high_po_1p41 l=130 $ load 30 kohm: 0.3 V drop at 10 uA
XRL2 VDD PA2 VSS sky130_fd_pr__res_high_po_1p41 l=130 $ load 30 kohm, same
* --- StrongARM latch: INP = PA2, INN = PA1; OP falls when PA2 > PA1, i.e. when VPK > VH
XMT NT CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ tail switch
XMIP XP PA2 NT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 $ latch input pair: its offset is divided by the preamp gain
XMIN XN PA1 NT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 $ latch input pair, same
XMLN1 OP ON XP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ cross-coupled NMOS
XMLN2 ON OP XN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ cross-coupled NMOS
XMLP1 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ cross-coupled PMOS
XMLP2 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ cross-coupled PMOS
XMR1 OP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ precharge while CLK is low
XMR2 ON CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ precharge
XMR3 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ precharge of the internal node
XMR4 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ precharge of the internal node
* --- equal inverters on OP and ON: the latch below loads OP and ON alike whatever its state
*     (a NAND latch on OP/ON made the comparator keep its last verdict)
XMQ1 S OP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ S = not OP, minimum inverter
XMQ2 S OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ S = not OP
XMQ3 R ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ R = not ON, same
XMQ4 R ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ R = not ON
* --- NOR set/reset latch: S sets Q, R resets it, both low (precharge) holds
XMA1 NA1 R VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ Q = NOR(R, QB), series pfet
XMA2 Q QB NA1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ Q = NOR(R, QB), series pfet
XMA3 Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ Q = NOR(R, QB)
XMA4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ Q = NOR(R, QB)
XMB1 NB1 S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ QB = NOR(S, Q), series pfet
XMB2 QB Q NB1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ QB = NOR(S, Q), series pfet
XMB3 QB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ QB = NOR(S, Q)
XMB4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ QB = NOR(S, Q)
XMO1 RISING QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ output driver: RISING = not QB = Q
XMO2 RISING QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ output driver
XMO3 QD Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ dummy load on Q, balances the latch
XMO4 QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ dummy load on Q
.ends spiloc_ampdet
