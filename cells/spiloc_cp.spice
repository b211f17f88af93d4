* spiloc_cp -- current-steering charge pump with replica servo, hold and preset
*
* Ports (in order):
*   VDD    supply, {vdd} of the corner
*   VSS    ground
*   UP     in   from spiloc_pfd: 1 = source Icp into VCTRL
*   UPB    in   complement of UP (aligned)
*   DN     in   from spiloc_pfd: 1 = sink Icp from VCTRL
*   DNB    in   complement of DN (aligned)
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
*     their outputs tied) holds VDUM at VCTRL; in PRESET its input is switched to VPRE and a
*     transmission gate joins VDUM to VCTRL, so the buffer drives the filter.
*   A2 (servo): replica branch (5-unit PMOS source and 5-unit NMOS sink, each with an always-on
*     switch, now 1/4 of the main one since L1 halved those) meets at VREP; A2, the same OTA, drives the PMOS
*     gate VBP so that VREP = VCTRL: the PMOS unit then carries the NMOS unit's current at VCTRL's
*     drain voltage, so UP equals DN over the compliance range. The servo is a two-stage loop (A2,
*     then the replica PMOS as second stage) with Miller cap CC from VBP to VREP.
*   Drivers: each switch gate has its own NAND/NOR driver (the gating by HOLD/PRESET), sized
*     make-before-break: the switch turning on conducts before its partner lets go, on both edges
*     (XMGD3/4 weakened for the DN dummy, which let go first); HOLD or PRESET parks all four with
*     the pump current in the dummy. The drive strengths were set by the settled error of bench
*     pump, not by a gate-charge rule: scaling the UP drivers by the 3x gate charge of its switch
*     made the error +17 ps at 0.4 V and -22 ps at 1.4 V (tt) with the present filter.
*
* Measured, run 2026-12-22 (no mismatch unless said; IB_CP from spiloc_bias: 20.5 / 16.3 /
* 25.7 uA tt / ss / ff, so Icp follows VDD/R by design, R1):
*   DC currents into a forced VCTRL, UP alone / DN alone (benches/cells/cp_dc.sp), code 1, VCTRL
*     0.4 / 0.9 / 1.4 V: tt 190.5 / 202.7 / 204.8 uA, (Iup-Idn)/Idn -0.29 / -0.41 / -0.09 %;
*     ss 151.5 / 160.3 / 161.4 uA, -0.16 / -0.33 / -0.16 %; ff 238.1 / 255.7 / 259.2 uA, -0.45 /
*     -0.48 / -0.32 %. Code 3: tt 376 / 400 / 402 uA, ss 300 / 317 / 311 uA (Iup -2.5 % at 1.4 V:
*     the halved UP switch costs headroom there), ff 470 / 504 / 510 uA.
*   Settled static phase error in the loop (bench pump: spiloc_pfd, this pump, spiloc_lf, the
*     core's VCTRL load fitted from its .ac, a behavioural oscillator with the fitted gain; + = FB
*     late), VCTRL 0.4 / 0.9 / 1.4 V: tt +5.9 / +8.3 / -0.6 ps, ss +0.2 / +8.5 / -9.1 ps,
*     ff +8.0 / +9.4 / -6.2 ps (signoff sim signoff/spiloc.toml pump --samples 0).
*   The same offset with VCTRL held by an ideal source (benches/cells/cp_offset.sp: the pump's own
*     timing, without the VCTRL movement of the loop), 0.4 / 0.9 / 1.4 V: tt +0.0 / +8.2 / +5.8 ps,
*     ss -8.9 / +0.9 / -1.3 ps, ff -1.6 / +5.8 / +3.6 ps; its slope dQ/dt (the pump's gain): tt
*     207 / 222 / 209 uA, ss 177 / 187 / 171 uA, ff 258 / 280 / 269 uA.
*   Why the switches are 12 / 4 um (L1): spiloc_lf's C2 is 0.21 pF, so the on-time's current
*     pulses move VCTRL by tens of mV, comparable with the triode drop across a 24 um UP switch at
*     200 uA; in the make-before-break overlap the VCTRL and dummy switches split the current by
*     their drain voltages, and the error swung from + at 0.4 V to - at 1.4 V. Halving the
*     switches doubles the drop (trials in docs/failures.md).
*   A1's offset VDUM - VCTRL is not removed (see docs/failures.md); benches/cells/cp_dc.sp prints it.
* Not re-measured with a kept deck (first-cut figures withdrawn, review L5): held-VCTRL leakage,
* PRESET settling, HOLD with pulses running, supply current. Not run: drain/source areas (L7),
* noise, preset at ff, layout.
* Mismatch (bench pump at tt, signoff sim ... --samples 8, then --samples 4 --seed 2, 2026-12-22):
*   spe_signed_ps +65.7, +18.0, +48.2, -55.7, -24.7, +12.6, -14.0, -26.1, -61.7 ps (three more
*   samples stopped on the bench's tail check): sigma 44 ps, mean -4 ps; row static_phase_mismatch
*   (3 sigma within +-30 ps) NOT met (signoff/pending).
*
.subckt spiloc_cp VDD VSS UP UPB DN DNB VCTRL IB ICP1 ICP0 HOLD PRESET VPRE

* ---- control logic: ENP = pump runs (not HOLD and not PRESET), code complements
XMLG1 lg1 HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NOR series PMOS, static control, near minimum
XMLG2 ENP PRESET lg1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NOR series PMOS
XMLG3 ENP HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ NOR pull-down, minimum
XMLG4 ENP PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ NOR pull-down, minimum
XMLG5 HP ENP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ inverter: HP = HOLD or PRESET, drives 8 gates
XMLG6 HP ENP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ inverter
XMLG7 PRB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ inverter: PRESET complement for its gates
XMLG8 PRB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ inverter
XMLG9 IC0B ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ inverter: ICP0 complement, static
XMLG10 IC0B ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ inverter
XMLG11 IC1B ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ inverter: ICP1 complement, static
XMLG12 IC1B ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ inverter

* ---- NMOS mirror: unit w=1 l=0.5, 5 uA (Vov about 0.2 V tt: headroom at VCTRL 0.4 V with the switch)
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 $ diode ending IB: 4 units at 20 uA
XMN0 ND IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=20 m=20 $ base sink segment, 100 uA, always on
XMN1 ND gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=20 m=20 $ ICP0 sink segment, 100 uA
XMN2 ND gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=40 m=40 $ ICP1 sink segment, 200 uA
XMG1A gn1 ICP0 IB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ segment gate switch NMOS, static: minimum
XMG1B gn1 IC0B IB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ segment gate switch PMOS, static: minimum
XMG1C gn1 IC0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parks the off segment gate at VSS
XMG2A gn2 ICP1 IB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ segment gate switch NMOS, static: minimum
XMG2B gn2 IC1B IB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ segment gate switch PMOS, static: minimum
XMG2C gn2 IC1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parks the off segment gate at VSS

* ---- PMOS sources: unit w=3 l=0.5, 5 uA at the servoed VBP
XMP0 NU VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=20 m=20 $ base source segment, 100 uA, always on
XMP1 NU gp1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=20 m=20 $ ICP0 source segment, 100 uA
XMP2 NU gp2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=40 m=40 $ ICP1 source segment, 200 uA
XMH1A gp1 ICP0 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ segment gate switch NMOS, static: minimum
XMH1B gp1 IC0B VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ segment gate switch PMOS, static: minimum
XMH1C gp1 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ parks the off segment gate at VDD
XMH2A gp2 ICP1 VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ segment gate switch NMOS, static: minimum
XMH2B gp2 IC1B VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ segment gate switch PMOS, static: minimum
XMH2C gp2 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ parks the off segment gate at VDD

* ---- steering switches (sized for 400 uA: drop about 50 mV in triode at the compliance ends)
XMSUV VCTRL gupv NU VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 $ UP switch to VCTRL, minimum L for speed; 12 um (not 24): twice the drop in triode, so VCTRL glitches on the small C2 steer less of the current (L1, bench pump)
XMSUD VDUM gupd NU VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 $ UP switch to dummy, equal to MSUV
XMSDV VCTRL gdnv ND VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ DN switch to VCTRL, minimum L for speed; 4 um, 1/3 of the UP switch (its gate charge 1/3), halved like it
XMSDD VDUM gdnd ND VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ DN switch to dummy, equal to MSDV

* ---- switch-gate drivers, with HOLD/PRESET gating. Make-before-break: every driver falls fast and
*      rises slowly on the PMOS pair, rises fast and falls slowly on the NMOS pair, so the switch
*      turning on conducts before its partner lets go and NU/ND never float (no charge dumped).
*      gupv = NAND(UP,ENP)  gupd = NOR(UPB,HP)  gdnv = NOR(DNB,HP)  gdnd = NAND(DN,ENP)
XMGA1 gupv UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 $ NAND pull-up, weak: slow turn-off of the UP switch
XMGA2 gupv ENP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 $ NAND pull-up (ENP low parks the UP switch off)
XMGA3 gupv UP ga3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ NAND pull-down, strong: fast turn-on of the UP switch
XMGA4 ga3 ENP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ NAND pull-down series device
XMGB1 gb1 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 $ NOR pull-up, weak series pair: slow turn-off of the UP dummy switch
XMGB2 gupd HP gb1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 $ NOR pull-up series device
XMGB3 gupd UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ NOR pull-down, strong: fast turn-on of the UP dummy switch
XMGB4 gupd HP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ NOR pull-down (HP parks the dummy switch on)
XMGC1 gc1 DNB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 $ NOR pull-up, strong series pair: fast turn-on of the DN switch
XMGC2 gdnv HP gc1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 $ NOR pull-up series device
XMGC3 gdnv DNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NOR pull-down, weak: slow turn-off of the DN switch
XMGC4 gdnv HP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NOR pull-down (HP parks the DN switch off)
XMGD1 gdnd DN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 $ NAND pull-up, strong: fast turn-on of the DN dummy switch
XMGD2 gdnd ENP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 $ NAND pull-up (ENP low parks the dummy switch on)
XMGD3 gdnd DN gd3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 $ NAND pull-down, weak series pair: slow turn-off of the DN dummy switch; 0.6 um lets it go after MSDV takes over (at 1.5 um it let go first: break before make, L1)
XMGD4 gd3 ENP VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 $ NAND pull-down series device, equal to XMGD3

* ---- replica branch: 1/4 of the base segment; switches 1/4 of the main ones since L1 halved those (left as
*      they were: half the main switch's drop; cp_dc.sp holds the DC match within 0.5 % at code 1)
XMPR RP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=5 m=5 $ replica source, 25 uA
XMSPR VREP VSS RP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 $ replica UP switch, always on
XMSNR VREP VDD RN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ replica DN switch, always on
XMNR RN IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=5 m=5 $ replica sink, 25 uA
XCC VREP VBP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Miller cap, 1 pF: splits the poles at VBP and VREP (servo stable in every transient run; no AC margin run yet)

* ---- PMOS tail bias for the OTAs
XMNT VBPT IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 $ 20 uA into the PMOS diode
XMPT VBPT VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=4 m=4 $ PMOS diode, 4 units of 5 uA

* ---- A1: rail-to-rail unity-gain buffer, VDUM follows A1P (VCTRL, or VPRE in preset)
XM1T a1t IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=8 m=8 $ NMOS-pair tail, 40 uA: slews 0.8 pF dummy and the filter in preset
XM1A a1 A1P a1t VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 $ NMOS pair, + input; L 0.5 for offset
XM1B VDUM VDUM a1t VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 $ NMOS pair, - input tied to the output
XM1L1 a1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 $ PMOS mirror diode, wide (low Vov): VDUM follows VCTRL up to 1.4 V at 1.71 V ss
XM1L2 VDUM a1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 $ PMOS mirror output, wide like XM1L1
XM1U b1t VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=8 m=8 $ PMOS-pair tail, 40 uA
XM1C b1 A1P b1t VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 $ PMOS pair, + input (works at low VCTRL)
XM1D VDUM VDUM b1t VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 $ PMOS pair, - input tied to the output
XM1M1 b1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 $ NMOS mirror diode, wide (low Vov): VDUM follows VCTRL down to 0.4 V
XM1M2 VDUM b1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 $ NMOS mirror output, wide like XM1M1
XCDUM VDUM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF: holds VDUM within 0.1 V through a 1 ns one-sided pulse; A1's dominant pole
XMXA1 A1P PRB VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ input mux: VCTRL in normal use (gate only, minimum)
XMXA2 A1P PRESET VCTRL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ input mux PMOS half
XMXB1 A1P PRESET VPRE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ input mux: VPRE in preset
XMXB2 A1P PRB VPRE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ input mux PMOS half
XMXC1 VCTRL PRESET VDUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ preset gate VDUM to VCTRL, about 300 ohm: 17 pF in 5 ns
XMXC2 VCTRL PRB VDUM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 $ preset gate PMOS half

* ---- A2: servo OTA, VBP moves so that VREP = VCTRL (+ input VREP, - input VCTRL)
XM2T a2t IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=1 m=1 $ NMOS-pair tail, 5 uA: low gm keeps the servo slow
XM2A a2 VREP a2t VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 $ NMOS pair, + input; narrow and long: gm about 10 uS sets the servo's GBW with CC
XM2B VBP VCTRL a2t VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 $ NMOS pair, - input (VCTRL: gate only, no leakage)
XM2L1 a2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 $ PMOS mirror diode
XM2L2 VBP a2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 $ PMOS mirror output
XM2U b2t VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 mult=1 m=1 $ PMOS-pair tail, 5 uA
XM2C b2 VREP b2t VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 $ PMOS pair, + input; long for low gm like MA2A
XM2D VBP VCTRL b2t VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 $ PMOS pair, - input
XM2M1 b2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 $ NMOS mirror diode
XM2M2 VBP b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 $ NMOS mirror output

.ends spiloc_cp
