* spiloc_ampdet: SPILOC amplitude detector for the header trim.
*   - TP and TN (0 V DC, swinging below ground) are AC-coupled by 10 fF MIM into a 10:25 capacitive
*     divider, biased at VBD through res_high_po: only MIM top plates touch the tank (no diffusion);
*   - two nfet source followers share VPK (1 pF): VPK follows the larger of the two gate peaks;
*     a 20 uA sink lets VPK follow a falling amplitude;
*   - SAMPLE = 1 joins VPK to the hold capacitor VH (1.5 pF, equal to VPK's) through a
*     transmission gate; when SAMPLE falls, a delayed edge kicks VH up through a small MIM: that kick is
*     the comparison threshold;
*   - a static preamplifier and a StrongARM latch clocked by CLK compare VPK with VH on every
*     rising CLK edge; a NOR latch holds the verdict: RISING = 1 when the present peak exceeds the held one plus the threshold.
*
* Ports (in order):
*   VDD VSS  supply and ground
*   TP TN    in, tank nodes, 0 V DC, 0.5 to 1.5 V peak a side at 3.6 to 4.4 GHz
*   CLK      in, 1.8 V CMOS comparator clock (REF/2, 62.5 MHz): decides on its rising edge
*   SAMPLE   in, 1.8 V CMOS, 1 = copy the present peak onto the hold capacitor (a few CLK cycles)
*   RISING   out, 1.8 V CMOS, valid from about 1 ns after a rising CLK edge until the next one
*   IB       in, 20 uA sourced by spiloc_bias; the pin sits at VBD = 1.33 V tt (1.43 ss, 1.26 ff),
*            above the usual 0.5..0.9 V: spiloc_bias still gives 19.8 / 19.7 / 20.5 uA there.
*            IB = 0 turns the detector off (its only static current).
* Use: SAMPLE at least 4 CLK cycles (the hold settles with tau about 10 ns; a stale hold, e.g. the
* first SAMPLE after power-up, needs the whole 4 cycles); read RISING from an edge at least 40 ns
* after an AMP step and not from an edge where SAMPLE changes. The threshold is fixed in volts at VPK
* (about 8 mV), so in per cent of the tank amplitude it falls as the amplitude grows.
*
* Measured (ngspice-45, /tmp/hdr headers, ideal 4 GHz differential sines on TP/TN, ideal 20 uA IB;
* decks /tmp/h_bias/ad_step_<c>.sp from ad_gen.py, table by ad_tab.py; tap load ad_ac_<c>.sp;
* latch alone cmp.sp; IB compliance comb_<c>.sp):
*   RISING after each amplitude step (peak a side, V)     tt  ss  ff
*     0.80 -> 0.85  (+6.3 %)                              1   1   1
*     0.85 -> 0.86  (+1.2 %)                              0   0   0
*     0.86 -> 0.88  (+2.3 %)                              0   0   0
*     0.88 -> 0.90  (+2.3 %)                              0   0   0
*     0.90 -> 0.90, 0.90 -> 0.89                          0   0   0
*     0.89 -> 0.95  (+6.7 %),  0.95 -> 1.00 (+5.3 %)      1   1   1
*     0.50 -> 0.53  (+6.0 %)                              1   0   1
*     0.53 -> 0.535 (+0.9 %)                              0   0   0
*     1.40 -> 1.48  (+5.7 %)                              1   1   1
*     1.48 -> 1.50  (+1.35 %)                             0   1   0
*     falling steps (1.0 -> 0.5, 1.5 -> 1.45)             0   0   0
*   threshold at VPK (kick): 8.1 mV tt, 8.5 ss, 7.5 ff; in tank amplitude about 2.5 % at 0.9 V,
*     1.4 % at 1.5 V, 6 % at 0.5 V (detector gain dVPK/dA 0.28 to 0.38)
*   VPK over 0.5..1.5 V peak: 0.65..0.98 V tt, 0.74..1.05 V ss, 0.60..0.93 V ff
*   tap load a side (3.6..4.4 GHz, small signal): 5.9 fF tt, 7.1 ss, 4.9 ff; parallel R 520 kohm or more
*   latch decision about 0.4 ns after the CLK edge; resolves 0.5 mV at VPK (tt)
*   supply current 61.7 uA tt (0.11 mW, IB included), 63.1 uA ss, 59.6 uA ff
* Not run: Monte Carlo (kit mismatch coefficients give about 1 mV sigma of threshold, mostly
*   the preamplifier pair), a real oscillator on TP/TN, gate stress (the follower gates peak at
*   about 1.97 V at 1.5 V a side, with the sources near 1 V).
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
XCPK VPK VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF peak capacitor, equal to the hold: latch kickback stays common-mode
* --- hold: while SAMPLE = 1 a transmission gate joins VH to VPK (VPK 0.65 to 1 V; the
*     transmission gate conducts at every corner); the followers then carry the same 20 uA as with VPK alone,
*     so VH takes the level VPK has, and a stale VH falls at 7 mV/ns (20 uA on 3 pF); VPK and VH
*     carry equal capacitance so that the latch kickback is common-mode
XMSW VPK SG VH VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ hold switch, nfet half: conducts at the low end of VPK
XMSWP VPK SB VH VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ hold switch, pfet half: conducts at the high end of VPK
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF hold, equal to VPK: droop well below 1 mV over 1 us
XMSI1 SB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ SAMPLE buffer, inverter 1
XMSI2 SB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ SAMPLE buffer, inverter 1
XMSI3 SG SB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ SAMPLE buffer, inverter 2
XMSI4 SG SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ SAMPLE buffer, inverter 2
* --- threshold: when SAMPLE falls, a delayed edge on K kicks VH up by VDD x CK/CH
XMKI1 K1 SG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 $ slow inverter: the kick comes after the hold is off
XMKI2 K1 SG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 $ slow inverter
XMKI3 K2 K1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 $ slow inverter
XMKI4 K2 K1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 $ slow inverter
XMKI5 K K2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 $ slow inverter: K = delayed, inverted SAMPLE
XMKI6 K K2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 $ slow inverter
XCK K VH sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ kick cap 7.6 fF: VDD x CK/CH = 8 mV, 2 % of a 1.1 V peak
* --- preamplifier: static pair with res_high_po loads (gain about 7); it keeps the latch's clocked
*     kickback off VPK and VH (VPK is driven, VH floats, so kickback would not cancel), divides
*     the latch's offset by its gain, and sets the latch inputs near 1.5 V for a fast decision
XMPA1 PA1 VPK NPT VSS sky130_fd_pr__nfet_01v8 w=32 l=1 $ input pair, large: 0.6 mV sigma each (kit mismatch)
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
