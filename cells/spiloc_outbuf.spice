* spiloc_outbuf: output buffer of SPILOC, tank to differential CMOS clock, with retimed enable.
*
* Ports (in order):
*   VDD    supply, {vdd} of the corner
*   VSS    ground
*   INP    in, tank TP: 4.0 GHz (3.6 to 4.4), 0 V DC, 0.6 to 1.4 V peak, swings below ground.
*          Only MIM and poly touch it (no n+ diffusion).
*   INN    in, tank TN, as INP in antiphase
*   OEN    in, 1.8 V CMOS, asynchronous output enable from the logic (1 = run)
*   CLR    in, 1.8 V CMOS, static clear (1 = gated, GATED = 1, no clock needed); raise it only
*          while GATED = 1 or with the oscillator stopped, release it with OEN = 0.
*   CLKP   out, CMOS clock, rail to rail, 100 fF load; gated state: LOW
*   CLKN   out, complement of CLKP; gated state: HIGH
*   GATED  out, 1.8 V CMOS, 1 when the retimed enable is off (output stopped), 0 when running
*   IB     in, 20 uA sourced by the bias cell, terminated here by a diode to VSS
*
* Chain: MIM coupling + res_high_po bias -> NMOS CML pair with poly loads -> MIM coupling ->
* three inverters a side (CML-to-CMOS; the first self-biased) -> CMOS clocks CP, CN -> gate
* (NAND2 of CP and EN for CLKP, NOR2 of CN and ENB for CLKN) -> three tapered inverters.
* Weak cross-coupled inverter pairs join the two sides at every stage from Y2 on: both sides
* carry the same rise/fall (common-mode) timing error, and holding them complementary pulls
* each single-ended duty back towards 50 %. The gated state is complementary too, so the
* cross-coupling never fights it.
* Enable: OEN -> two TSPC flops on CKF (phase of CN) rising, the synchroniser -> Q2B -> a master
* latch transparent while CP is high -> MQ, MQB -> two C2MOS latches transparent while CP is low
* (the retimer: a flop on CP's fall) -> EN, ENB. EN and ENB change only while
* CP is low and CN is high, when the NAND output is held high by CP and the NOR output low by
* CN, so every output pulse is whole. Gated state: CLKP LOW, CLKN HIGH.
* Race (review G1): a latch pull-up clocked by CP opens near CP = 1.35 V, while the NAND's CP nfet
* still conducts, so EN rising there could start a sliver of a pulse. Latch A's pull-up (the
* enabling edge of EN) is clocked by CND = not CN, the CN side's inverter, which falls one stage
* after CP: EN starts to rise only once CP is low. The pull-down (EN falling, the last pulse is
* already ending) keeps CPB. The flops' stage 3 carries no clear device in series (under CLR,
* flop 1's B1 is low whenever CKF is high, and XMB2R holds flop 2's B2 high), so Q2B arrives
* ~50 ps earlier (benches/cells/gate_retime.sp, 2026-12-24).
* GATED = not EN. CLR clears both flops and forces EN low and ENB high, statically
* (no clock needed).
*
* Junction areas (review L7): every device has ad/as/pd/ps from its drawn fingers. Diffusion length
* 0.29 um for an inner diffusion shared by two fingers, 0.58 um at a row's ends. A row of m unit
* fingers (m > 1) puts its drains on the inner diffusions (m even: m/2 inner drain strips, source
* m/2 - 1 inner and 2 ends; m odd: each side (m-1)/2 inner and one end), given per unit; a single
* device of minimum length and w >= 2 um is folded into nf = 2 (w > 6 um: nf = 2*ceil(w/12)) with
* its drain inner; longer devices (mirrors) keep the unit finger of their mirror. Area = finger
* width x diffusion length summed over the strips; perimeter = the gate edges (w) plus the strips'
* other sides (0.58 um an inner strip, finger width + 1.16 um an end strip).
* With the junctions the first sizes failed at ss with 0.6 V peak (docs/failures.md): the flops'
* stage-2 nfets are now 2 um and the Y2 cross pair minimum. Bench gate (2026-12-24) found the
* enable cut at tt: Q2B arrived 32 ps after CP fell (155 ps after CKF through the stacked clear
* devices), EN rose slowly during CP low and was caught at mid-rail when CP rose (a CLKN runt to
* 0.43 VDD): the stacks above, and latch A 1.5x with its pull-up on CND. A clamp of X1P/X1N under CLR
* (to end the 0.5 mA in power-down) cost the 0.6 V-peak case at ss and 4.1 GHz its duty (0.46/0.52,
* 20-80 % rise lost) and was taken out (docs/failures.md).
*
* Measured (schematic with junctions; deck benches/cells/outbuf_steady.sp, read from 7 to 10 ns, run
* with benches/cells/run_cell_decks.py at tt, ss and ff on 2026-12-24 with the master latch; tank =
* ideal antiphase sines at 0 V DC, 100 fF a side, OEN=1 CLR=0, IB an ideal 20 uA): duty CLKP/CLKN,
* high level, 20-80 % rise, power of all of VDD with IB's 20 uA
*   tt 4.0 GHz 1.0 Vpk: 0.466/0.466, 1.78 V, 49 ps, 8.22 mW; 4.4 GHz: 0.457/0.455, 8.69 mW
*   ss 4.0 GHz 1.0 Vpk: 0.478/0.465, 1.62 V (of 1.71), 57 ps, 7.03 mW; 3.9 GHz 0.6 Vpk:
*      0.495/0.454; 4.1 GHz 0.6 Vpk: 0.535/0.407 (0.472/0.485 with the two-latch retimer: the
*      master adds 4 um of gate to CP and none to CN; not balanced yet, signoff/pending);
*      4.4 GHz 1.0 Vpk: 0.489/0.420, 7.19 mW (beyond the core's reach at ss)
*   ff 4.0 GHz 1.0 Vpk: 0.453/0.443, 1.92 V, 42 ps, 9.29 mW; 4.4 GHz: 0.445/0.433, 9.94 mW
*   tank load at 4 GHz, inputs at rest (small signal): 10.5 fF a side at tt (12.3 ss, 8.9 ff), in
*   parallel with 459 kohm (524 ss, 398 ff)
*   retimer (benches/cells/gate_retime.sp, same tank, 2026-12-24): Q2B's enabling edge 101 / 140 /
*   78 ps after the capturing CKF edge (CP's fall) at tt / ss / ff; the master takes it while CP is
*   high (from about 125 ps on) and the latches pass it at the next fall of CP. The enable's first
*   pulse at 4.0 GHz: 0.896 / 0 / 0.886 of the half period (at ss and 4.0 GHz it peaks under 0.9 VDD:
*   the output's steady pulses reach only 0.95 VDD there; in development variants of the master the
*   first pulse from rest came out 8 to 10 ps shorter through the taper: docs/failures.md).
* Bench gate (benches/gate.py: the core's extraction, coil, bias, the logic's sequences and the
* retimer's phase sweep; signoff sim at tt, ss, ff, 2026-12-24, with the master latch): pulse_frac
* 0.854 / 0 / 0.869. The logic's sequences give 0.887 to 0.931 at tt, 0.819 to 0.952 at ss, 0.870
* to 0.882 at ff; the fine sweep (the latches' data switched from -60 to +10 ps of CP's fall) 0.854
* and 0.871 at tt, 0.878 at ff, and at ss every enable of the window cuts the first pulse (row
* no_runt missed at ss after three attempts: docs/failures.md). The synchroniser alone over a whole
* period cuts a pulse in 51 / 113 / 0 ps of it (the master's setup), 57 / 67 / 122 ps from the
* phase at which it really switches. No output pulse with CLR high, GATED at 0.996 VDD or more when
* CLR rises; 0.24 mA (tt) in power-down with the tank stopped; OEN to GATED at most 1.01 ns
* (enable) and 0.86 ns (disable) at tt, 1.51 and 1.35 ns at ss. Not run: mismatch, supply noise,
* layout parasitics.
.subckt spiloc_outbuf VDD VSS INP INN OEN CLR CLKP CLKN GATED IB

*** Bias: IB diode and CML tail mirror
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=1 m=1 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ diode terminating IB (20 uA); l=0.5 for mirror match, w=2 for ~0.15 V overdrive
XMB1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=17 m=17 ad=0.3412 as=0.3412 pd=2.4588 ps=2.4588 $ tail 17 x 20 uA = 0.34 mA
* gate bias of the CML pair, VG ~ 3/4 VDD from a poly divider (pair Vgs ~0.95 V + 0.4 V tail headroom), bypassed by MIM
XRG1 VDD VG VSS sky130_fd_pr__res_xhigh_po_0p35 l=3 $ ~21 kohm upper: VG about 1.35 V
XRG2 VG VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=9 $ ~62 kohm lower: 22 uA divider
XCG1 VG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF: quiet VG, corner 20 MHz with 20 kohm

*** Input coupling (no diffusion on INP/INN)
XCIP INP GP sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 $ 16 fF: with XCGP the gate gets 1/3 of the tank swing, tank sees ~11 fF
XCIN INN GN sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 $ 16 fF, as XCIP
XCGP GP VSS sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ 24 fF divider: +-0.2..0.47 V at the gate keeps the tail in saturation (duty)
XCGN GN VSS sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ 24 fF divider, as XCGP
XRIP GP VG VSS sky130_fd_pr__res_high_po_0p35 l=50 $ ~47 kohm: high-pass corner ~70 MHz with 47 fF
XRIN GN VG VSS sky130_fd_pr__res_high_po_0p35 l=50 $ ~47 kohm, as XRIP

*** CML stage: OP follows INP, ON follows INN
XMP1 ON GP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.29 as=1.16 pd=2.29 ps=5.16 $ 4 um: switches fully at 0.4 V peak, ~7 fF on GP
XMP2 OP GN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.29 as=1.16 pd=2.29 ps=5.16 $ 4 um, matched to XMP1
XRLP VDD OP VSS sky130_fd_pr__res_high_po_1p41 l=7.9 $ ~2.1 kohm load: 0.7 V swing at 0.34 mA, ~30 ps with 14 fF
XRLN VDD ON VSS sky130_fd_pr__res_high_po_1p41 l=7.9 $ ~2.1 kohm load, as XRLP

*** CML-to-CMOS: AC-coupled self-biased inverter, then two inverters a side
XCCP OP X1P sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF: 0.85 of the CML swing onto the inverter gate
XCCN ON X1N sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, as XCCP
XRFP X1P Y1P VSS sky130_fd_pr__res_xhigh_po_0p35 l=15 $ ~100 kohm feedback: input DC at the trip point, high-pass well below 3.6 GHz
XRFN X1N Y1N VSS sky130_fd_pr__res_xhigh_po_0p35 l=15 $ ~100 kohm feedback, as XRFP
XM1PN Y1P X1P VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.696 as=0.696 pd=3.56 ps=3.56 $ self-biased inverter: gain at 4 GHz with fan-out ~1.7, class-A current ~60 uA
XM1PP Y1P X1P VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=1.392 pd=2.98 ps=7.12 $ p/n 2 balances edges (nfet Vth ~0.15 V above pfet's)
XM1NN Y1N X1N VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.696 as=0.696 pd=3.56 ps=3.56 $ as XM1PN
XM1NP Y1N X1N VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=1.392 pd=2.98 ps=7.12 $ as XM1PP
XM2PN Y2P Y1P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ gain stage 2
XM2PP Y2P Y1P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ p/n 2
XM2NN Y2N Y1N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ as XM2PN
XM2NP Y2N Y1N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ as XM2PP
XMX2AN Y2N Y2P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ cross pair at Y2, minimum (1/5 of XM2): a 1/3 pair, with junctions, held Y2 against a 0.6 V input at ss
XMX2AP Y2N Y2P VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ cross pair at Y2
XMX2BN Y2P Y2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ cross pair at Y2
XMX2BP Y2P Y2N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ cross pair at Y2
* clock drivers: CP (phase of INP) from the INN side, CN (phase of INN) from the INP side
XM3PN CN Y2P VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ drives ~20 fF: NOR, dummy inverter, cross pair
XM3PP CN Y2P VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ p/n 2
XM3NN CP Y2N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ drives ~20 fF: NAND, latch clocks, CPB inverter, cross pair
XM3NP CP Y2N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ p/n 2
XMX3AN CN CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ cross pair at CP/CN, 1/3 of XM3
XMX3AP CN CP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ cross pair at CP/CN
XMX3BN CP CN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ cross pair at CP/CN
XMX3BP CP CN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ cross pair at CP/CN
* flop clock CKF (phase of CN: rises when CP falls) from its own inverter; a dummy twin keeps Y2P and Y2N loads equal
XM4NN CKF Y2P VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ drives the 8 clock gates of the two TSPC flops; on the CN side so Q2B moves half a period before the master closes
XM4NP CKF Y2P VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ p/n 2
XM4PN CKD Y2N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ dummy twin of XM4NN (load balance)
XM4PP CKD Y2N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ dummy twin of XM4NP
XCKD CKD VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 11 fF: about the flops' clock gate load

*** Control input
XMCLN CLRB CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.29 as=0.29 pd=2.16 ps=2.16 $ CLR inverter, static only
XMCLP CLRB CLR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ CLR inverter

*** Synchroniser flop 1 (TSPC, CKF rising): Q1B = not OEN; CLR forces Q1B high
XMA1P1 A1S OEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ TSPC stage 1, D pull-up
XMA1P2 A1 CKF A1S VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ TSPC stage 1, open while CKF low
XMA1N1 A1 OEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.29 as=0.29 pd=2.16 ps=2.16 $ TSPC stage 1, D pull-down
XMB1P B1 CKF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ TSPC stage 2 precharge while CKF low
XMB1N1 B1 A1 B1S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ TSPC stage 2 evaluate: 2 um so B falls before stage 3 opens (its pull-down glitched the output low at ss with junctions, L7)
XMB1N2 B1S CKF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ TSPC stage 2 foot: 2 um so B falls before stage 3 opens (its pull-down glitched the output low at ss with junctions, L7)
XMC1P Q1B B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ TSPC stage 3 pull-up
XMC1N1 Q1B CKF C1S VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ TSPC stage 3, open while CKF high
XMC1N2 C1S B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ TSPC stage 3 pull-down; no clear device in series: with OEN low, B1 falls whenever CKF is high
XMC1R Q1B CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ clear: holds Q1B high (disabled); the pull-down never conducts with OEN low

*** Synchroniser flop 2 (TSPC, CKF rising): Q2I = OEN two cycles late; CLR forces Q2I low
XMA2P1 A2S Q1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ TSPC stage 1, D pull-up
XMA2P2 A2 CKF A2S VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ TSPC stage 1, open while CKF low
XMA2N1 A2 Q1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.29 as=0.29 pd=2.16 ps=2.16 $ TSPC stage 1, D pull-down
XMB2P B2 CKF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ TSPC stage 2 precharge while CKF low
XMB2N1 B2 A2 B2S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ TSPC stage 2 evaluate: 2 um so B falls before stage 3 opens (its pull-down glitched the output low at ss with junctions, L7)
XMB2R B2 CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ clear: holds B2 high, so stage 3's pull-up stays off however long the clock stops (A2 is low under CLR: no fight)
XMB2N2 B2S CKF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ TSPC stage 2 foot: 2 um so B falls before stage 3 opens (its pull-down glitched the output low at ss with junctions, L7)
XMC2P1 Q2I B2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ TSPC stage 3 pull-up, alone: the 2-stack with the clear pfet made the enabling edge 50 ps late (G1); off under CLR (XMB2R)
XMC2N1 Q2I CKF C2T VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ TSPC stage 3, open while CKF high
XMC2N2 C2T B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ TSPC stage 3 pull-down
XMC2R Q2I CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.29 as=0.29 pd=2.16 ps=2.16 $ clear: holds Q2I low (disabled); XMB2R keeps the pull-up off
* static buffer: the dynamic TSPC node drives one inverter only
XMQBN Q2B Q2I VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ Q2B: drives the master latch's data (6 um)
XMQBP Q2B Q2I VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ Q2B inverter, p/n 2

*** Master latch, transparent while CP high: MQ = not Q2B, held while CP low (attempt 3 of no_runt)
* Q2B moves 78 to 139 ps after CP falls (flops on CKF, the CN phase: benches/cells/gate_retime.sp),
* so the master takes it during or before CP's high phase and has settled before it closes at CP's
* fall; the latches below then open on a settled MQ and MQB, so EN and ENB switch one stage after CP
* falls (the two-latch retimer let Q2B reach latch A 24 ps after it opened at ss, and EN was at 0.8
* VDD when CP rose). Its clocks are CP and the local CPB, as the latches'.
XMMP1 MMP Q2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ master data pull-up: MQ drives latch B's data and MQB (12 um)
XMMP2 MQ CPB MMP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ master, on while CP high
XMMN2 MQ CP MMN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ master, on while CP high
XMMN1 MMN Q2B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ master data pull-down
XMMBN MQB MQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ MQB = not MQ: drives latch A's data (6.75 um) and the keeper
XMMBP MQB MQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ MQB inverter, p/n 2
XMMKP1 MKP MQB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ master keeper from MQB: half the master's size
XMMKP2 MQ CP MKP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ keeper on while CP low
XMMKN2 MQ CPB MKN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ keeper on while CP low
XMMKN1 MKN MQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ keeper
XMRM MQ CLR VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ clear: MQ low (gated) with the clock stopped in either phase; beats the keeper's 2 um pfet stack

*** Retimer's slave: two C2MOS latches, transparent while CP low, give EN and ENB directly
* Their clocks are CP and a local CPB = not CP, never CN, so every latch is either transparent or
* kept even when CP and CN are not complementary (start-up, a stopping tank). A dummy inverter on CN keeps the CP/CN loads equal.
XMCBN CPB CP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ local complement of CP for the latches (~5 um load)
XMCBP CPB CP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ CPB inverter, p/n 2
XMCDN CND CN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ CND = not CN: CP one stage late, clocks latch A's pull-up (G1); twin of XMCBN, so CP and CN carry equal loads
XMCDP CND CN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ twin of XMCBP
* (EN from MQB, ENB from MQ), each held by a clocked keeper from the other while CP is high.
* CP fall -> EN/ENB is one stage, so it settles well inside the CP-low half period at ss.
XMLAP1 LAP MQB VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=2.61 pd=5.08 ps=11.32 $ latch A clocked inverter, data: 1.5x, as EN now starts one stage later (3 um rose in ~70 ps at tt)
XMLAP2 EN CND LAP VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=2.61 pd=5.08 ps=11.32 $ latch A, on while CND low: opens after CP is low (G1), closes ~20 ps after CP rises; MQB moves only while CP is high
XMLAN2 EN CPB LAN VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=2 ad=0.32625 as=1.305 pd=2.83 ps=6.82 $ latch A, on while CPB high; 1.5x with the pull-up
XMLAN1 LAN MQB VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=2 ad=0.32625 as=1.305 pd=2.83 ps=6.82 $ latch A clocked inverter, data
XMLBP1 LBP MQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ latch B clocked inverter, data: ENB into the NOR's 6 um pfet
XMLBP2 ENB CP LBP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ latch B, on while CP low
XMLBN2 ENB CPB LBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ latch B, on while CPB high
XMLBN1 LBN MQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ latch B clocked inverter, data
XMKAP1 KAP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ keeper of EN from ENB, minimum
XMKAP2 EN CPB KAP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ keeper on while CPB low
XMKAN2 EN CP KAN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ keeper on while CP high
XMKAN1 KAN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ keeper, minimum
XMKBP1 KBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ keeper of ENB from EN, minimum
XMKBP2 ENB CPB KBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ keeper on while CPB low
XMKBN2 ENB CP KBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ keeper on while CP high
XMKBN1 KBN EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ keeper, minimum
XMRA EN CLR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ clear: forces EN low statically, beats the 0.42 keeper
XMRB ENB CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ clear: forces ENB high statically, beats the 0.42 keeper
XMGTN GATED EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.29 as=0.29 pd=2.16 ps=2.16 $ GATED = not EN, small: the pin load stays off EN
XMGTP GATED EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ GATED flag inverter

*** Gates: GPO = nand(CP, EN) (high when gated), GNO = nor(CN, ENB) (low when gated): complementary
XMGPP1 GPO CP VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=2.03 pd=4.08 ps=9.32 $ NAND2 pull-up, clock; 3.5 sets CLKP duty equal to CLKN's
XMGPP2 GPO EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ NAND2 pull-up, enable: only holds GPO high when gated, minimum keeps EN light
XMGPN1 GPO CP GPS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ NAND2 stack, clock next to the output
XMGPN2 GPS EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ NAND2 stack, enable
XMGNP2 GNS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ NOR2 stack, enable
XMGNP1 GNO CN GNS VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ NOR2 stack, clock next to the output
XMGNN1 GNO CN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ NOR2 pull-down, clock
XMGNN2 GNO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ NOR2 pull-down, enable: only holds GNO low when gated, minimum

*** Drivers: three inverters a side into 100 fF, cross pairs between the sides
XMDP1N DPA GPO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ taper stage 1
XMDP1P DPA GPO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ taper stage 1, p/n 2
XMDN1N DNA GNO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ taper stage 1
XMDN1P DNA GNO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ taper stage 1, p/n 2
XMXAAN DNA DPA VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.406 as=0.406 pd=2.56 ps=2.56 $ cross pair at stage 1, 1/3
XMXAAP DNA DPA VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.812 as=0.812 pd=3.96 ps=3.96 $ cross pair at stage 1
XMXABN DPA DNA VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.406 as=0.406 pd=2.56 ps=2.56 $ cross pair at stage 1
XMXABP DPA DNA VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.812 as=0.812 pd=3.96 ps=3.96 $ cross pair at stage 1
XMDP2N DPB DPA VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=2.61 pd=5.08 ps=11.32 $ taper stage 2, fan-out 2 to the output stage
XMDP2P DPB DPA VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=5.22 pd=9.58 ps=20.32 $ taper stage 2, p/n 2
XMDN2N DNB DNA VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=2.61 pd=5.08 ps=11.32 $ taper stage 2, fan-out 2
XMDN2P DNB DNA VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=5.22 pd=9.58 ps=20.32 $ taper stage 2, p/n 2
XMXBAN DNB DPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ cross pair at stage 2, minimum (a 1/3 pair cost 0.4 mW)
XMXBAP DNB DPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ cross pair at stage 2
XMXBBN DPB DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ cross pair at stage 2
XMXBBP DPB DNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ cross pair at stage 2
XMDP3N CLKP DPB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 mult=2 m=2 ad=0.6525 as=2.61 pd=4.79 ps=10.16 $ 9 um: fast edges into 100 fF (49 ps 20-80 % at tt in outbuf_steady.sp)
XMDP3P CLKP DPB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 mult=2 m=2 nf=2 ad=1.305 as=5.22 pd=9.58 ps=20.32 $ 18 um, p/n 2
XMDN3N CLKN DNB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 mult=2 m=2 ad=0.6525 as=2.61 pd=4.79 ps=10.16 $ 9 um: fast edges into 100 fF (49 ps 20-80 % at tt in outbuf_steady.sp)
XMDN3P CLKN DNB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 mult=2 m=2 nf=2 ad=1.305 as=5.22 pd=9.58 ps=20.32 $ 18 um, p/n 2

.ends spiloc_outbuf
