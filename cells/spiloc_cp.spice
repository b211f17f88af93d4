* spiloc_cp -- current-steering charge pump with a dummy-node servo, hold and preset
*
* Ports (in order):
*   VDD    supply, {vdd} of the corner
*   VSS    ground
*   UP     in   from spiloc_pfd: 1 = source Icp into VCTRL
*   UPB    in   complement of UP (its skew to UP needs no alignment: see Drivers)
*   DN     in   from spiloc_pfd: 1 = sink Icp from VCTRL
*   DNB    in   complement of DN (the same)
*   VCTRL  out  control voltage into spiloc_lf and the oscillator; compliance 0.4..1.4 V
*   IB     in   bias current, 20 uA tt SOURCED into this pin by spiloc_bias (k VDD/R); ended here by
*               a diode-connected nfet to VSS
*   ICP1 ICP0  in  Icp = 100 uA x (1 + ICP[1:0]): 0 -> 100 uA, 1 -> 200 uA (nominal), 2 -> 300, 3 -> 400
*   HOLD   in   1 = both currents steered to the dummy node, VCTRL left to the filter
*   PRESET in   1 = pump steered to the dummy as in HOLD, and VCTRL driven to VPRE by the buffer
*   VPRE   in   preset level, 0.9 V from spiloc_bias (source impedance up to 10 kohm, no load here:
*               only a buffer gate)
*
* Structure:
*   Mirrors: IB ends in MNB (4 units). NMOS sink = 20 units per 100 uA (base + ICP0 x20 + ICP1 x40),
*     segment gates switched between IB and VSS by the code (no switch in the current path, so the
*     segments stay alike and the headroom is one device). PMOS source segments alike, from VBP.
*   Steering: sink node ND and source node NU each feed a pair of switches, one to VCTRL and one to
*     the dummy node VDUM. The sources never switch off; the switches, at VCTRL's level on both
*     sides, see no drain-source voltage when off, so the held VCTRL leaks almost nothing.
*   A1 (buffer): rail-to-rail unity-gain OTA (NMOS-input and PMOS-input five-transistor OTAs with
*     their outputs tied at VA1) holds VDUM near VCTRL through RS while one-sided pulses (frequency
*     acquisition) load the dummy node; in PRESET its input is switched to VPRE and a transmission
*     gate joins VA1 to VCTRL, so the buffer drives the filter. A1's output resistance does not set
*     the pump's match, but its offset does: with VDUM held at VCTRL by the servo, the offset across
*     RS is a current that the servo supplies as a difference of UP and DN (measured below;
*     signoff/pending, cp-a1_offset).
*   A2 (servo, no replica): a slow rail-to-rail OTA compares VDUM with VCTRL and moves the PMOS
*     gate VBP (through the second stage MSV into the diode MPD) until no DC current flows in RS.
*     Between pulses every source and sink current flows into VDUM, so the servo sets the PMOS
*     sources equal to the NMOS sinks at VCTRL's voltage, with the very devices that switch: UP
*     equals DN whatever the mirrors' mismatch, and VDUM sits at VCTRL within A2's offset, so the
*     make-before-break overlap moves no charge between VCTRL and VDUM. (The first cut's replica
*     servo left the main-to-replica mismatch, and A1's output resistance turned that current
*     difference into a VDUM offset of some mV, which the overlap turned into static phase error:
*     sigma 30.8 ps over 20 samples, docs/failures.md.) The servo is sized to
*     cross over well under 1 MHz, slow against the loop's 3 MHz, so it tracks only the DC match;
*     RZ puts a zero under CB so the loop stays stable when A1 slews and VDUM is a bare capacitor.
*   Drivers: each switch pair has a first stage that gates it with HOLD/PRESET and a cross-coupled
*     pair of equal gates (NOR2 for the PMOS pair, NAND2 for the NMOS pair): a switch is let go
*     only once its partner's gate has crossed the feedback input's threshold, so each pair makes
*     before it breaks by itself, whatever the skew of the detector's complementary outputs. The
*     two halves of a pair are one circuit with one load, so the delay from a detector edge to the
*     moment the current changes sides is the same on both edges of a pulse and drops out of the
*     width the pump delivers, at every VCTRL; both pairs are turned on by the complement's
*     falling edge and off by the true output's falling edge, so the detector's complement lags
*     cancel between them. (The first cut's single NAND/NOR drivers, fast on and slow off, depended
*     on the detector's UP-to-UPB crossing and on where each switch's threshold fell in its gate
*     ramp, i.e. on VCTRL: docs/failures.md.) HOLD or PRESET parks both pairs with the pump current
*     in the dummy.
*
* Measured with the junction areas, runs of 2026-12-22 (benches/cells/run_cell_decks.py at tt, ss
* and ff; no mismatch unless said; IB_CP from spiloc_bias: 20.5 / 16.3 / 25.7 uA tt / ss / ff, so
* Icp follows VDD/R by design, R1):
*   Currents into a forced VCTRL (benches/cells/cp_dc.sp: DN alone, and UP with DN, each 40 ns
*     from the servo's idle point), code 1, VCTRL 0.4 / 0.9 / 1.4 V: tt Iup 189.9 / 203.6 / 207.5 uA,
*     (Iup-Idn)/Idn -0.62 / +0.18 / +1.43 %; ss 150.9 / 160.8 / 163.2 uA, -0.56 / +0.16 / +1.22 %;
*     ff 237.3 / 256.8 / 262.2 uA, -0.70 / +0.17 / +1.25 %; code 3 within -0.38 to +0.70 %. The
*     spread follows A1's offset (VA1 - VCTRL, below): the servo holds VDUM at VCTRL, so A1's offset
*     across RS is a current that the servo supplies as a difference of UP and DN (-7.9 mV over
*     2 kohm is about 4 uA at 1.4 V, tt).
*   Servo offset VDUM - VCTRL, pump idle (cp_dc.sp), 0.4 / 0.9 / 1.4 V: tt -1.46 / -0.77 / -0.68 mV,
*     ss -0.95 / -0.61 / -0.62 mV, ff -1.82 / -0.85 / -0.78 mV; A1's own offset (VA1 - VCTRL) +1.2
*     to -7.9 mV at tt.
*   Settled static phase error in the loop (bench pump: spiloc_pfd, this pump, spiloc_lf, the
*     core's VCTRL load fitted from its .ac, a behavioural oscillator with the fitted gain; + = FB
*     late), VCTRL 0.4 / 0.9 / 1.4 V, with the tri-state spiloc_pfd (review M2): tt +5.2 / +4.3 /
*     +5.8 ps, ss +1.1 / +2.8 / +1.2 ps, ff +7.7 / +4.8 / +7.7 ps (signoff run of the CI check of
*     commit 50fd0c5, ci-50fd). With the earlier detector tt +5.8 / +4.8 / +6.4 ps, ss +1.9 /
*     +3.3 / +1.9 ps, ff +8.7 / +5.0 / +8.2 ps (the CI check of commit 1089c0b, ci-1089; before
*     the junction areas +1.2 / +0.4 / +3.6, -3.8 / -1.6 / -1.3, +3.5 / +1.0 / +5.3 ps, bench
*     pump as committed in 1089c0b on the cells of commit 748d2e0, signoff sim signoff/spiloc.toml
*     pump).
*   The same offset with VCTRL held by an ideal source (benches/cells/cp_offset.sp: the pump's own
*     timing, without the VCTRL movement of the loop), 0.4 / 0.9 / 1.4 V: tt +3.7 / +3.4 / +7.4 ps,
*     ss +1.1 / +3.6 / +6.6 ps, ff +5.0 / +2.5 / +6.9 ps (without the junction areas -0.2 / -0.6 /
*     +5.0, -3.6 / -0.2 / +4.1, +1.3 / -1.1 / +4.3 ps: they moved it by +2.4 to +4.7 ps,
*     docs/failures.md); its slope dQ/dt (the pump's gain): tt 197 / 219 / 212 uA, ss 147 / 162 /
*     155 uA, ff 253 / 282 / 278 uA.
*   HOLD with the detector running (benches/cells/cp_hold.sp, FB 1 ns late so UP pulses 1.2 ns a
*     cycle): charge into VCTRL per cycle 137 to 249 fC before HOLD, within -0.7 to +1.5 fC in
*     HOLD at tt, ss and ff (both VCTRL switches parked off, the current in the dummy).
*   Servo loop: sized (RZ, CB) with a development deck that opened the loop at A2's VDUM input
*     (not kept: it edits the cell), so no margin figure is quoted here; the kept runs in which it
*     works are benches pump and loop at tt, ss and ff.
*   Why the switches are 12 / 4 um (L1): spiloc_lf's C2 is 0.21 pF, so the on-time's current
*     pulses move VCTRL by tens of mV, comparable with the triode drop across a 24 um UP switch at
*     200 uA; in the make-before-break overlap the VCTRL and dummy switches split the current by
*     their drain voltages, and the error swung from + at 0.4 V to - at 1.4 V. Halving the
*     switches doubles the drop (trials in docs/failures.md).
* Junction areas (review L7): every MOS device has ad/as/pd/ps from its drawn fingers, the rule of
*   spiloc_div_cml: diffusion 0.29 um for an inner strip shared by two fingers, 0.58 um at a row's
*   ends; a row of m unit fingers (the mirrors, m > 1) puts its drains on the inner strips, given per
*   unit; a single device of minimum length and w >= 2 um is folded into nf = 2 (w > 6 um:
*   nf = 2 ceil(w/12)) with its drain inner; the others are one finger. The switch nodes NU and ND
*   carry the junctions of 80 source (sink) units and two switches: some tens of fF.
* PRESET settling (review M6; benches/cells/cp_preset.sp, C1 and VCTRL started at either rail,
*   spiloc_lf on VCTRL, runs of 2026-12-23): the last time C1 is 9 mV from its level 4.6 / 4.8 us
*   at ss (from 0 V / from VDD), 3.5 / 3.7 us at tt, 2.5 / 2.6 us at ff; at 2.498 us (PRE_SETTLE,
*   160 REF/2 cycles at 128.1 MHz) C1 is -70 / +80 mV off at ss, -32 / +42 tt, -9 / +11 ff, and
*   VCTRL -19 / +23, -9 / +13, -2 / +3 mV. The preset's level sits +5 / -10 / -17 mV from
*   VPRE at ss / tt / ff (not traced to a device).
* Not re-measured with a kept deck (first-cut figures withdrawn, review L5): held-VCTRL leakage,
* supply current. Not run: noise of A2 on its own, layout.
* Mismatch (bench pump's 20 samples at tt, ci-50fd, the tri-state detector): the signed error at
*   each sample's worst point, mean +8.1 ps, sigma 2.5 ps, 3 sigma +0.7 to +15.5 ps, the row
*   static_phase_mismatch met (with the earlier detector, ci-1089: mean +5.8, sigma 3.5, -4.6 to
*   +16.2 ps, attempt 3; attempt 2: -39.8 to +40.8 ps).
*
.subckt spiloc_cp VDD VSS UP UPB DN DNB VCTRL IB ICP1 ICP0 HOLD PRESET VPRE

* ---- control logic: ENP = pump runs (not HOLD and not PRESET), code complements
XMLG1 lg1 HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NOR series PMOS, static control, near minimum
XMLG2 ENP PRESET lg1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NOR series PMOS
XMLG3 ENP HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ NOR pull-down, minimum
XMLG4 ENP PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ NOR pull-down, minimum
XMLG5 HP ENP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ inverter: HP = HOLD or PRESET, drives 8 gates
XMLG6 HP ENP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ inverter
XMLG7 PRB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ inverter: PRESET complement for its gates
XMLG8 PRB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ inverter
XMLG9 IC0B ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ inverter: ICP0 complement, static
XMLG10 IC0B ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ inverter
XMLG11 IC1B ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ inverter: ICP1 complement, static
XMLG12 IC1B ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ inverter

* ---- NMOS mirror: unit w=1 l=0.5, 5 uA (Vov about 0.2 V tt: headroom at VCTRL 0.4 V with the switch)
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.145 as=0.3625 pd=1.29 ps=2.225 $ diode ending IB: 4 units at 20 uA
XMN0 ND IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=20 m=20 ad=0.145 as=0.1885 pd=1.29 ps=1.477 $ base sink segment, 100 uA, always on
XMN1 ND gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=20 m=20 ad=0.145 as=0.1885 pd=1.29 ps=1.477 $ ICP0 sink segment, 100 uA
XMN2 ND gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=40 m=40 ad=0.145 as=0.1668 pd=1.29 ps=1.3835 $ ICP1 sink segment, 200 uA
XMG1A gn1 ICP0 IB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ segment gate switch NMOS, static: minimum
XMG1B gn1 IC0B IB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ segment gate switch PMOS, static: minimum
XMG1C gn1 IC0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ parks the off segment gate at VSS
XMG2A gn2 ICP1 IB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ segment gate switch NMOS, static: minimum
XMG2B gn2 IC1B IB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ segment gate switch PMOS, static: minimum
XMG2C gn2 IC1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ parks the off segment gate at VSS

* ---- PMOS sources: unit w=3 l=0.5, 5 uA at the servoed VBP
XMP0 NU VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=20 m=20 ad=0.435 as=0.5655 pd=3.29 ps=3.677 $ base source segment, 100 uA, always on
XMP1 NU gp1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=20 m=20 ad=0.435 as=0.5655 pd=3.29 ps=3.677 $ ICP0 source segment, 100 uA
XMP2 NU gp2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=40 m=40 ad=0.435 as=0.5002 pd=3.29 ps=3.4835 $ ICP1 source segment, 200 uA
XMH1A gp1 ICP0 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ segment gate switch NMOS, static: minimum
XMH1B gp1 IC0B VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ segment gate switch PMOS, static: minimum
XMH1C gp1 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ parks the off segment gate at VDD
XMH2A gp2 ICP1 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ segment gate switch NMOS, static: minimum
XMH2B gp2 IC1B VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ segment gate switch PMOS, static: minimum
XMH2C gp2 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ parks the off segment gate at VDD

* ---- steering switches (sized for 400 uA: drop about 50 mV in triode at the compliance ends)
XMSUV VCTRL gupv NU VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=6.96 pd=12.58 ps=26.32 $ UP switch to VCTRL, minimum L for speed; 12 um (not 24): twice the drop in triode, so VCTRL glitches on the small C2 steer less of the current (L1, bench pump)
XMSUD VDUM gupd NU VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=6.96 pd=12.58 ps=26.32 $ UP switch to dummy, equal to MSUV
XMSDV VCTRL gdnv ND VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ DN switch to VCTRL, minimum L for speed; 4 um, 1/3 of the UP switch (its gate charge 1/3), halved like it
XMSDD VDUM gdnd ND VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ DN switch to dummy, equal to MSDV

* ---- switch-gate drivers: each switch pair is driven by a cross-coupled pair of equal gates, so it
*      makes before it breaks by itself, whatever the skew of the detector's complementary outputs:
*      a switch is let go only once its partner's gate has crossed the feedback gate's threshold.
*      The two halves of a pair are the same circuit with the same load, so the delay from a
*      detector edge to the moment the current changes sides is the same on both edges of a pulse
*      and cancels from the width the pump delivers; what stays is the detector's own UP-to-UPB
*      (DN-to-DNB) timing. The UP pair's gates are active low, the DN pair's active high:
*        upg  = NOR(UPB, HP)   upbg = NOR(UP, HP)      (= UP and UPB while the pump runs; both low in HP)
*        gupv = NOR(upg, gupd)      gupd = NOR(upbg, gupv), pulled low by HP (parks the dummy on)
*        dnbh = DNB or HP      dnh  = DN or HP         (= DNB and DN while the pump runs; both high in HP)
*        gdnv = NAND(dnbh, gdnd)    gdnd = NAND(dnh, gdnv), pulled high by HP (parks the dummy on)
*      In HP both first-stage outputs are inactive, so a pair holds its state; a parking device on
*      the dummy's gate then turns the pair over. Each parking device has an always-off twin on the
*      partner's gate: the two halves stay alike.
* UP pair, first stage: two equal NOR2
XMIA1 ia1 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ NOR2 series PMOS, 4 um: drives the pair's 6 um + 3 um input in about 60 ps; rising upg starts the UP switch's turn-on
XMIA2 upg HP ia1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ NOR2 series PMOS
XMIA3 upg UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ NOR2 pull-down
XMIA4 upg HP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ NOR2 pull-down
XMIB1 ib1 UP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ equal to XMIA1
XMIB2 upbg HP ib1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ equal to XMIA2
XMIB3 upbg UP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ equal to XMIA3
XMIB4 upbg HP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ equal to XMIA4
* UP pair, cross-coupled NOR2: pull-down on the input = fast turn-on; the two-PMOS stack = the
* turn-off, which starts only when the partner's gate falls below VDD - |Vtp|. Both edges must be
* over well inside the detector's shortest pulse (about 170 ps at ff): a NOR3 with the gating in
* its stack let the dummy go only 230 ps after UPB, past the end of the pulse (cp_offset.sp: +26 ps)
XMGA1 ga1 upg VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ stack PMOS, input; 6 um x2 in series: the switch's 20 fF in about 50 ps
XMGA2 gupv gupd ga1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ stack PMOS, feedback (the later input, next to the output)
XMGA3 gupv upg VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ pull-down on the input: fast turn-on of the UP switch
XMGA4 gupv gupd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ pull-down on the feedback: holds the gate low (not timed)
XMGA5 gupv VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ always off: the twin of the parking device XMGB5, so both gates see the same load
XMGB1 gb1 upbg VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ equal to XMGA1
XMGB2 gupd gupv gb1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ equal to XMGA2
XMGB3 gupd upbg VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ equal to XMGA3: fast turn-on of the dummy switch
XMGB4 gupd gupv VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ equal to XMGA4
XMGB5 gupd HP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ parking: HP pulls the dummy's gate low (it outdrives the 6 um stack, equal to a 3 um PMOS), then the pair latches with the dummy on; no current once latched
* DN pair, first stage: two equal OR2 (NOR2 + inverter), so that, as in the UP pair, the VCTRL
* switch is turned on by the complement's falling edge (DNB) and off by the true output's falling
* edge (DN): the detector's UP and DN output paths are alike, so their complement lags cancel
* between the two pairs (cp_offset.sp with NAND2 here, driven from DN's rising edge: +33 to +37 ps)
XMIC1 ic1 DNB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ NOR2 series PMOS, equal to XMIA1: the detector's four outputs see the same load (with DN's lighter, UP came 11 ps later, cp_offset.sp)
XMIC2 dnx HP ic1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ NOR2 series PMOS
XMIC3 dnx DNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ NOR2 pull-down
XMIC4 dnx HP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ NOR2 pull-down
XMIC5 dnbh dnx VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ inverter: dnbh = DNB or HP; its fall starts the DN switch's turn-on
XMIC6 dnbh dnx VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ inverter, NMOS strong: the falling edge is the timed one
XMID1 id1 DN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ equal to XMIC1
XMID2 dpx HP id1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ equal to XMIC2
XMID3 dpx DN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ equal to XMIC3
XMID4 dpx HP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ equal to XMIC4
XMID5 dnh dpx VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ equal to XMIC5: dnh = DN or HP
XMID6 dnh dpx VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ equal to XMIC6
* DN pair, cross-coupled NAND2: pull-up on the input = fast turn-on; the two-NMOS stack = the
* turn-off, which starts only when the partner's gate rises above Vtn
XMGC1 gdnv dnbh VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ pull-up on the input: fast turn-on of the DN switch (4 um NMOS, about 8 fF)
XMGC2 gdnv gdnd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ pull-up on the feedback: holds the gate high (not timed)
XMGC3 gdnv VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ always off: the twin of the parking device XMGD3
XMGC4 gdnv gdnd gc4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ stack NMOS, feedback (the later input, next to the output)
XMGC5 gc4 dnbh VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ stack NMOS, input; 2 um x2 in series
XMGD1 gdnd dnh VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ equal to XMGC1: fast turn-on of the dummy switch
XMGD2 gdnd gdnv VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ equal to XMGC2
XMGD3 gdnd ENP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ parking: ENP low pulls the dummy's gate high (6 um outdrives the two 2 um NMOS in series, about a 1 um NMOS or a 2 to 3 um PMOS), then the pair latches with the dummy on; no current once latched (benches/cells/cp_hold.sp)
XMGD4 gdnd gdnv gd4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ equal to XMGC4
XMGD5 gd4 dnh VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ equal to XMGC5

* ---- RS: A1's output VA1 to the dummy node; the servo nulls the DC current in it
XRS VA1 VDUM VSS sky130_fd_pr__res_high_po_1p41 l=9 $ about 2 kohm: with A1's own 3 kohm it holds VDUM through acquisition, and keeps VDUM apart from VA1 in PRESET so the servo still sees the pump's currents

* ---- PMOS tail bias for the OTAs
XMNT VBPT IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.145 as=0.3625 pd=1.29 ps=2.225 $ 20 uA into the PMOS diode
XMPT VBPT VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=4 m=4 ad=0.435 as=1.0875 pd=3.29 ps=5.225 $ PMOS diode, 4 units of 5 uA

* ---- A1: rail-to-rail unity-gain buffer, VA1 follows A1P (VCTRL, or VPRE in preset); RS to VDUM
XM1T a1t IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=8 m=8 ad=0.145 as=0.2537 pd=1.29 ps=1.7575 $ NMOS-pair tail, 40 uA: slews the filter in preset
XM1A a1 A1P a1t VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=6.96 as=6.96 pd=25.16 ps=25.16 $ NMOS pair, + input
XM1B VA1 VA1 a1t VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=6.96 as=6.96 pd=25.16 ps=25.16 $ NMOS pair, - input tied to the output
XM1L1 a1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=9.28 as=9.28 pd=33.16 ps=33.16 $ PMOS mirror diode, wide (low Vov): VA1 follows up to 1.4 V at 1.71 V ss
XM1L2 VA1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=9.28 as=9.28 pd=33.16 ps=33.16 $ PMOS mirror output, wide like XM1L1
XM1U b1t VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=8 m=8 ad=0.435 as=0.7612 pd=3.29 ps=4.2575 $ PMOS-pair tail, 40 uA
XM1C b1 A1P b1t VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=13.92 as=13.92 pd=49.16 ps=49.16 $ PMOS pair, + input (works at low VCTRL)
XM1D VA1 VA1 b1t VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=13.92 as=13.92 pd=49.16 ps=49.16 $ PMOS pair, - input tied to the output
XM1M1 b1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=3.48 as=3.48 pd=13.16 ps=13.16 $ NMOS mirror diode, wide (low Vov): VA1 follows down to 0.4 V
XM1M2 VA1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=3.48 as=3.48 pd=13.16 ps=13.16 $ NMOS mirror output, wide like XM1M1
XCA1 VA1 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF: A1's dominant pole, now that RS parts A1 from CDUM
XCDUM VDUM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF: holds VDUM within 0.1 V through a 1 ns one-sided pulse
XMXA1 A1P PRB VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ input mux: VCTRL in normal use (gate only, minimum)
XMXA2 A1P PRESET VCTRL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ input mux PMOS half
XMXB1 A1P PRESET VPRE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ input mux: VPRE in preset
XMXB2 A1P PRB VPRE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ input mux PMOS half
XMXC1 VCTRL PRESET VA1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ preset gate VA1 to VCTRL, about 300 ohm: 17 pF in 5 ns
XMXC2 VCTRL PRB VA1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=4.64 pd=8.58 ps=18.32 $ preset gate PMOS half

* ---- A2: servo OTA, VDUM against VCTRL, output S2 integrated on CB (with the zero RZ); MSV sinks
*      the current of the diode MPD, whose gate is VBP. VDUM low -> S2 up -> more current in MPD ->
*      VBP down -> more UP current -> VDUM up. Rail-to-rail: an NMOS half (works from VCTRL 0.7 V up)
*      and a PMOS half (up to about 1 V at ss), each a symmetrical OTA whose output currents reach
*      S2 through mirrors, so S2 (about 1.1 V) is free of both pairs' headroom. LVT pairs and first
*      mirrors: the standard PMOS needs 1.2 to 1.3 V of VSG at these currents, which would crush the
*      NMOS pair at VCTRL 1.4 V and 1.71 V supply. Offset by Pelgrom: large pairs in weak inversion
*      (high gm), long mirrors in strong inversion (low gm): VDUM - VCTRL over 16 samples at tt,
*      VCTRL 0.4 / 0.9 / 1.4 V, mean -1.93 / -1.15 / -1.06 mV, sigma 1.10 / 0.85 / 0.92 mV
*      (benches/cells/cp_dc.sp --seeds 1-16, 2026-12-22; the pulsed UP/DN match at 0.9 V over the same
*      samples +0.09 to +1.15 %).
* NMOS half, 2 uA tail: pair into two LVT PMOS diodes; pa (VCTRL side) mirrored to source into S2,
* pb (VDUM side) mirrored into the NMOS diode qb, whose mirror sinks from S2.
XM2T a2t IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NMOS-pair tail, about 2 uA: low current sets a slow servo
XM2A pa VCTRL a2t VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=9.28 as=9.28 pd=33.16 ps=33.16 $ NMOS pair, VCTRL side (gate only: no load on the filter); 128 um2 in weak inversion for offset
XM2B pb VDUM a2t VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=9.28 as=9.28 pd=33.16 ps=33.16 $ NMOS pair, VDUM side, equal to XM2A
XM2PA pa pa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ LVT PMOS diode: VSG about 0.7 V leaves the pair 0.18 V at VCTRL 1.4 V, ss; long for low gm (offset)
XM2PB pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ LVT PMOS diode, equal to XM2PA
XM2PC S2 pa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ mirror of pa: sources into S2
XM2PD qb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ mirror of pb into qb
XM2QB qb qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ NMOS diode, long (low gm: offset)
XM2QS S2 qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ mirror of qb: sinks from S2
* PMOS half, 0.5 uA tail: pair into two LVT NMOS diodes; m2d (VDUM side) mirrored into the PMOS
* diode qd, whose mirror sources into S2; m2c (VCTRL side) mirrored to sink from S2.
XM2U b2t VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2.5 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ PMOS-pair tail, about 0.5 uA
XM2C m2c VCTRL b2t VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=18.56 as=18.56 pd=65.16 ps=65.16 $ PMOS pair, VCTRL side; LVT so it works up to about 1 V at ss; 128 um2 for offset
XM2D m2d VDUM b2t VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=18.56 as=18.56 pd=65.16 ps=65.16 $ PMOS pair, VDUM side, equal to XM2C
XM2NC m2c m2c VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ LVT NMOS diode: 0.5 V, under the pair's drain at VCTRL 0.4 V
XM2ND m2d m2d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ LVT NMOS diode, equal to XM2NC
XM2NS S2 m2c VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ mirror of m2c: sinks from S2
XM2NQ qd m2d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ mirror of m2d into qd
XM2QD qd qd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ PMOS diode, long (low gm: offset)
XM2QT S2 qd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ mirror of qd: sources into S2
XRZ S2 s2z VSS sky130_fd_pr__res_high_po_0p35 l=9.2 $ RZ, about 10 kohm: zero at about 0.7 MHz, for margin when A1 slews (VDUM then a bare capacitor)
XCB VSS s2z VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 mult=32 m=32 ad=1.45 as=1.7219 pd=10.29 ps=10.9694 $ CB, about 20 pF MOS capacitor (gate at s2z, about 1.1 V: inverted): the servo's integrator
XMSV VBP S2 svs VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ second stage, about 10 uA: sets S2 near 1.1 V, where both halves' mirrors have headroom
XRD svs VSS VSS sky130_fd_pr__res_high_po_0p35 l=18 $ RD, about 19 kohm: degenerates MSV so the servo's gain (and crossover) hardly moves over the corners
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=2 m=2 ad=0.435 as=1.74 pd=3.29 ps=7.16 $ PMOS diode of two source units: VBP at a low impedance (its pole far above the crossover)
* start: in PRESET (WAKE and calibration) S2 is held at S2R, the level at which a copy of MSV and RD
* sinks the current of two PMOS source units, i.e. the servo's own operating point within the
* copy's mismatch; CB at 20 pF would otherwise take about 10 us to slew from 0 V on A2's 2.5 uA
XMSRP s2r VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=2 m=2 ad=0.435 as=1.74 pd=3.29 ps=7.16 $ two source units from VBPT: 10 uA, MPD's current at balance (code-independent: MPD is 2 of the 40 or 80 units' per-unit current)
XMSR s2r s2r svr VSS sky130_fd_pr__nfet_01v8 w=1.7 l=2 ad=0.986 as=0.986 pd=4.56 ps=4.56 $ diode copy of MSV, 1.7 um (not 2): the copy's drain sits higher than MSV's, so a narrower copy lands nearer the servo's S2 at VCTRL 0.9 V (set with development decks, not kept; the servo settles the rest after PRESET)
XRDR svr VSS VSS sky130_fd_pr__res_high_po_0p35 l=18 $ copy of RD
XMPS1 S2 PRESET s2r VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ PRESET holds S2 at S2R (NMOS half of the gate)
XMPS2 S2 PRB s2r VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ PMOS half: S2 near 1.1 V, where the PMOS conducts best

.ends spiloc_cp
