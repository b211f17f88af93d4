* spiloc_pfd -- REF receiver with hysteresis and fast-reset tri-state phase-frequency detector
*
* Ports (in order):
*   VDD  supply, {vdd} of the corner
*   VSS  ground
*   REF  in   reference from the 50 ohm pad, 0..VDD square, 125 MHz, 300 ps edges
*   FB   in   feedback from spiloc_div_cmos, CMOS rail to rail, 125 MHz; loads FB with about
*             57 fF (charge of a rising edge over VDD, benches/cells/div_cmos_alone.sp)
*   EN   in   1 = detector runs; 0 = held in reset: UP = DN = 0, UPB = DNB = 1
*   UP   out  1 while REF leads (pump sources into VCTRL), rail to rail
*   UPB  out  complement of UP, one inverter after it (crosses 15 to 27 ps after UP)
*   DN   out  1 while FB leads (pump sinks from VCTRL)
*   DNB  out  complement of DN, one inverter after it
*   REFO out  the received REF (after the hysteresis receiver), rail to rail, for the logic's
*             REF/2 domain (review L4); buffered so the logic's load does not touch the PFD path
*
* Structure: each input passes one identical Schmitt trigger and an inverter (the FB copy is
* a dummy that matches the REF receiver's delay, so REF-to-UP equals FB-to-DN). REF's 300 ps
* ramp delays its Schmitt's output; a poly resistor (XRFB) between the FB Schmitt and its
* inverter adds that delay to FB, and tracks it over corners better than a gate load on the
* Schmitt did (docs/failures.md). Each side of the detector is a true-single-phase rising-edge
* flop with asynchronous reset: node A precharged while clock and reset are low and discharged by
* reset; output node B (= not Q) pulled up by A low and pulled down by the clock and A both high.
* B is never precharged by the clock, so each output holds from its clock's edge until reset,
* whatever its clock does in between: a tri-state detector with frequency memory (review M2; the
* first cut precharged B while the clock was low and forgot the state, docs/failures.md). B
* floats while the clock is low and A while it is high, so each has a weak keeper (long
* current-limiting devices behind minimum gates, so the timed edges fight only a few uA).
* Reset = NOR(BU, BD), i.e. both Q high, gated with EN, through inverters and a NAND (NOR, three
* inverters, NAND): the delay from the later edge to the end of both pulses sets the on-time with
* coincident edges (no kit flip-flop; see design review R4). B drives UP (DN) through one
* inverter, and UPB (DNB) is UP (DN) inverted once more; no cross-coupled pair, so UPB's crossing
* lags UP's by one inverter. After a reset, A must be precharged again before the next clock edge
* counts: the reset pulse and that recovery are the detector's blind time near 2 pi.
* Power-up: the flops hold any state, and the operating point of a deck can even sit mid-rail
* (the reset loop's unstable point); the first edge of either input, or EN low, clears it. The
* decks hold EN low for the first 0.5 ns.
* Sizing for UP/DN timing match: the kit's Vth mismatch is about 3.4 mV um (NMOS) and
* 5.9 mV um (PMOS) over sqrt(W L), and more for small devices (the kit's width and length
* factors: 97 mV for a 0.42/0.15 PMOS). Every device that moves a timed edge (REF and FB
* rising, the reset of A and B, UP/DN both ways, DNB) is wide at minimum length, and is driven by
* a sharp edge, since a gate's threshold error costs its input's transition time; area
* (8/0.3) only on the receivers' NMOS stacks, which sit on REF's ramp. The reset chain is common to
* both pulses and stays small. The keepers are minimum devices, but their currents are a few uA
* against the mA of the evaluate and reset devices, so their mismatch moves the edges little.
* The kit's sigma is given beside the devices that set the match.
* Junction areas: every MOS device has ad/as/pd/ps from its drawn fingers, the rule of
* spiloc_outbuf and spiloc_div_cml (review L7): a device of minimum length and w >= 2 um is
* folded into nf = 2 (w > 6 um: nf = 2*ceil(w/12)) with its drain inner; the others are one
* finger with 0.58 um end diffusions. Shared (series) diffusions are counted on both devices.
*
* Measured (benches/cells/run_cell_decks.py, runs of 2026-12-23; REF from 50 ohm with 300 ps
* 10-90 % edges, FB from an ideal source with 80 ps edges, their VDD/2 crossings at the pins
* coincident; 15 fF on each output, 20 fF on REFO):                 tt        ss        ff
*   benches/cells/pfd_ontime.sp:
*     on-time with coincident edges, UP / DN (ps, R4)             242/242   321/321   186/186
*     REF->UP / FB->DN (ps)                                       208/208   258/259   165/164
*     skew REF->UP - FB->DN (ps)                                  +0.1      -0.4      +0.5
*   benches/cells/pfd_mismatch.sp, no mismatch:
*     UP width - DN width, dw_ps (ps)                             -0.1      +0.5      -0.4
*     the widths spiloc_cp's switch pairs deliver, dwp_ps (ps)    -0.1      +0.5      -0.4
*     UPB after UP on UP's rising / falling edge (ps)             20.0/21.0 27.4/25.5 15.1/16.1
*     DNB after DN: the same within 0.1 ps
*     supply current at 125 MHz with the loads above (uA)         161       160       164
*   benches/cells/pfd_mismatch.sp, 20 mismatch samples (--seeds 1-20), mean / sigma (ps):
*     dw_ps                                                       not run yet with this cell
*   benches/cells/pfd_freq.sp (REF 125 MHz; mean duty over two cycle slips, 20 to 340 ns):
*     UP - DN, FB 5 % slow (by hand, ideal tri-state: +0.525; less one cycle lost a slip: +0.475)
*                                                                 +0.450    +0.400    +0.450
*     UP - DN, FB 5 % fast                                        -0.453    -0.406    -0.453
*       (the first cut, the same deck at tt: +0.076 and -0.050)
*     REF 40 % / 60 % duty, FB 5 ns late: UP width (ns)           5.24/5.24 5.31/5.31 5.18/5.18
*       UP width - DN width - offset (ps)                         +9.1/+9.2 +12.1/+12.2 +6.4/+6.6
*       (the first cut at tt: UP 0.24 ns with DN 3.24 ns at 40 %, and 5.15 ns at 60 %, where REF
*       falls only 0.2 ns before FB rises; its B's slow precharge had not yet cleared UP)
*       The 6 to 12 ps: A of the early side, kicked down by B's fall, is back near VDD when the
*       late edge resets, and so starts its discharge higher (next entry); near lock both A are
*       kicked alike.
*   benches/cells/pfd_hold.sp, at 125 C whatever the corner; each state held 16 ns with the
*   clock idle (both clocks low; UP held with REF high and with REF low; DN the same; the state
*   after a reset with the late clock left high):
*     worst output distance from its rail (mV)                    0.14      0.08      0.54
*     EN low, both inputs at 125 MHz: highest UP / DN (mV)        0.05/0.07 0.02/0.03 0.25/0.28
*     dynamic nodes: B at most 129 mV (ss, waiting for an edge: B shares its charge with the
*     evaluate stack's middle node when A is precharged, then the keeper restores it); A kicked
*     0.28 to 0.32 V below VDD by B's fall on the clock edge, and pulled back only slowly by its
*     keeper while the clock stays high (the first cut left A floating there)
* REF thresholds rising / falling (benches/cells/pfd_schmitt.sp, same runs, 50 ns ramps):
*   tt 0.93 / 0.62 V, ss 0.90 / 0.63 V, ff 0.97 / 0.65 V (hysteresis 313 / 269 / 316 mV)
* In the loop with spiloc_cp and spiloc_lf: not rerun with this cell (bench pump, benches/cells/
* cp_offset.sp: runs of 2026-12-22 were with the first cut).
* Not re-measured with a kept deck (first-cut figure withdrawn, review L5): the power at 125 MHz
* in the loop.
* Not run: runt-pulse burst on REF, noise, layout, mismatch at ff. Not measured with a kept deck:
* the skew with FB edges other than the decks' 80 ps (the FB Schmitt's delay depends on FB's slope).
*
.subckt spiloc_pfd VDD VSS REF FB EN UP UPB DN DNB REFO

* ---- REF receiver: 6-transistor Schmitt trigger + inverter. Only REF's rising edge is timed, so
*      the devices that move it (NMOS stack, restoring PMOS) carry the area; the rest set the
*      thresholds.
XMRP1 rp1 REF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=4.64 pd=8.58 ps=18.32 $ upper PMOS of stack; 8 um against the 8/0.3 NMOS stack keeps the rising threshold near 0.93 V (tt, pfd_schmitt.sp)
XMRP2 rs REF rp1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=4.64 pd=8.58 ps=18.32 $ lower PMOS of stack, same size as MRP1
XMRPF rp1 rs VSS VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=2 ad=0.3915 as=1.566 pd=3.28 ps=7.72 $ hysteresis feedback: sets the falling threshold (0.62 V tt, pfd_schmitt.sp)
XMRN1 rn1 REF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ lower NMOS of stack: its threshold sets REF's timed edge on a 300 ps ramp (4.8 mV/ps), so area: kit Vth sigma 2.7 mV; l 0.3 and a strong stack switch rs fast, which keeps the REF/FB skew flat over corners
XMRN2 rs REF rn1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ upper NMOS of stack, same as MRN1
XMRNF VDD rs rn1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ hysteresis feedback, long: lifts the rising threshold to 0.93 V (tt, pfd_schmitt.sp)
XMRIP refi rs VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=5.8 pd=17.16 ps=26.9 $ restoring inverter PMOS: makes refi's rising (timed) edge into the flop's clock gates; 16 um for 5.4 mV sigma on the slow rs edge
XMRIN refi rs VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ restoring inverter NMOS: only REF's falling edge (untimed), small to keep rs light

* ---- FB receiver: identical copy, so FB-to-DN delay matches REF-to-UP, plus XRFB
XMFP1 fp1 FB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=4.64 pd=8.58 ps=18.32 $ copy of MRP1
XMFP2 fs FB fp1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=4.64 pd=8.58 ps=18.32 $ copy of MRP2
XMFPF fp1 fs VSS VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=2 ad=0.3915 as=1.566 pd=3.28 ps=7.72 $ copy of MRPF
XMFN1 fn1 FB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ copy of MRN1
XMFN2 fs FB fn1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ copy of MRN2
XMFNF VDD fs fn1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ copy of MRNF
XRFB fs fsr VSS sky130_fd_pr__res_high_po_1p41 l=12.58 $ about 3.2 kohm into the inverter's gates: the delay REF's slow ramp costs its receiver (skew within 1 ps at tt, ss, ff, pfd_ontime.sp)
XMFIP fbi fsr VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=5.8 pd=17.16 ps=26.9 $ copy of MRIP
XMFIN fbi fsr VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ copy of MRIN

* ---- REFO: the received REF for the logic (L4), two inverters; the same first inverter loads fbi
XMOA1 refob refi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ first REFO inverter, minimum: loads refi with about 1 fF
XMOA2 refob refi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ first REFO inverter NMOS, minimum
XMOB1 REFO refob VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ REFO driver: a few logic gates and wire, about 20 fF
XMOB2 REFO refob VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ REFO driver NMOS
XMOC1 fbob fbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ dummy of XMOA1 on fbi: keeps REF-to-UP equal to FB-to-DN
XMOC2 fbob fbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ dummy of XMOA2 on fbi

* ---- UP flop: clock refi, reset rst, output bu (low from a REF edge until reset). A (ua) is
*      precharged while the clock and reset are low and discharged by reset; B (bu) is pulled up
*      by A low and pulled down by the clock and A both high. Nothing precharges B on the clock,
*      so B holds its state until reset whatever REF does (review M2). B floats while the clock is
*      low (high waiting for an edge, low holding UP), and A floats while the clock is high (high
*      after an edge, low after a reset); in both of A's floating states A = not B. Each gets a
*      weak keeper: B from UP (a minimum inverter with long current-limiting devices, so UP sees
*      only about 1 fF and the evaluate and reset edges fight a few uA), A from B (the same, its
*      pull-down also gated by the clock, so it does not fight A's precharge while the clock is low).
XMUP1 ua1 rst VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ precharge of A blocked in reset; 4 um (2 um before): A must be high again soon after reset or the next edge is lost (blind time; pfd_freq.sp)
XMUP2 ua refi ua1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ precharge of A while clock low; 4 um as MUP1 (6 um gained nothing more, only load on refi and rst)
XMUN3 ua rst VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=5.8 pd=10.58 ps=22.32 $ reset discharges A: starts UP's falling edge, so wide (4.0 mV sigma) and fast against MUP7's and MUN5's gates
XMUP7 bu ua VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=6.525 pd=19.16 ps=29.9 $ reset pulls B high: UP's falling edge; 18 um for 5.0 mV sigma and a sharp bu edge into the UP driver
XMUN5 bu ua ub1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=5.8 pd=10.58 ps=22.32 $ evaluate: B falls on the clock edge; UP's rising edge, 10 um against bu's 27 um of driver gates
XMUN6 ub1 refi VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=5.8 pd=10.58 ps=22.32 $ evaluate foot, clocked; same as MUN5
XMUK1 uk1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.2436 as=0.2436 pd=2 ps=2 $ B keeper's pull-up limiter, always on, long: a few uA, against leakage of MUN5/MUN6 at 125 C
XMUK2 bu UP uk1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ B keeper pull-up (UP low holds B high), minimum: about 0.5 fF on UP
XMUK3 bu UP uk3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ B keeper pull-down (UP high holds B low), minimum
XMUK4 uk3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.2436 as=0.2436 pd=2 ps=2 $ B keeper's pull-down limiter, long: holds B against MUP7's 18 um of leakage at ff, 125 C (pfd_hold.sp)
XMUK5 uk5 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.2436 as=0.2436 pd=2 ps=2 $ A keeper's pull-up limiter, long: holds A high against MUN3's leakage while the clock is high
XMUK6 ua bu uk5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ A keeper pull-up (B low: A high), minimum
XMUK7 ua bu uk7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ A keeper pull-down (B high: A low), minimum
XMUK8 uk7 refi uk8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ A keeper pull-down only while the clock is high (A floats only then); minimum: 0.5 fF on refi
XMUK9 uk8 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.2436 as=0.2436 pd=2 ps=2 $ A keeper's pull-down limiter, long: A droops only mV in the few tens of ps before B falls on a clock edge

* ---- DN flop: identical, clock fbi
XMDP1 da1 rst VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ copy of MUP1
XMDP2 da fbi da1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ copy of MUP2
XMDN3 da rst VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=5.8 pd=10.58 ps=22.32 $ copy of MUN3
XMDP7 bd da VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=6.525 pd=19.16 ps=29.9 $ copy of MUP7
XMDN5 bd da db1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=5.8 pd=10.58 ps=22.32 $ copy of MUN5
XMDN6 db1 fbi VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=5.8 pd=10.58 ps=22.32 $ copy of MUN6
XMDK1 dk1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.2436 as=0.2436 pd=2 ps=2 $ copy of MUK1
XMDK2 bd DN dk1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ copy of MUK2
XMDK3 bd DN dk3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ copy of MUK3
XMDK4 dk3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.2436 as=0.2436 pd=2 ps=2 $ copy of MUK4
XMDK5 dk5 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.2436 as=0.2436 pd=2 ps=2 $ copy of MUK5
XMDK6 da bd dk5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ copy of MUK6
XMDK7 da bd dk7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ copy of MUK7
XMDK8 dk7 fbi dk8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ copy of MUK8
XMDK9 dk8 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.2436 as=0.2436 pd=2 ps=2 $ copy of MUK9

* ---- reset: rst = NOR(bu, bd) or not EN  (NOR -> 3 INV -> NAND with EN). Common to both
*      pulses, so its mismatch moves both widths alike and its devices stay small; its delay from
*      the later edge sets the on-time with coincident edges (R4).
XMRS1 rs1 bu VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ NOR series PMOS, 2x for the stack
XMRS2 rn bd rs1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=1.16 pd=2.58 ps=6.32 $ NOR series PMOS
XMRS3 rn bu VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.29 as=0.29 pd=2.16 ps=2.16 $ NOR pull-down, small: only the rising edge of rn is timed
XMRS4 rn bd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.29 as=0.29 pd=2.16 ps=2.16 $ NOR pull-down
XMRD1 rd1 rn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 $ reset delay inverter 1, small: light load on rn
XMRD2 rd1 rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2436 as=0.2436 pd=2 ps=2 $ reset delay inverter 1
XMRD3 rd2 rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ reset delay inverter 2: with inverter 1 sets the on-time (235 ps tt, 312 ps ss, pfd_ontime.sp)
XMRD4 rd2 rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.435 as=0.435 pd=2.66 ps=2.66 $ reset delay inverter 2
XMRS5 rnb rd2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ inverter into the NAND's 18 um of gates
XMRS6 rnb rd2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=1.74 pd=3.58 ps=8.32 $ inverter, NMOS strong: its falling edge starts the reset
XMRS7 rst rnb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=6.96 pd=12.58 ps=26.32 $ NAND PMOS: rst rises when rnb falls; drives MUN3, MDN3, MUP1, MDP1 (24 um of gates) with a sharp edge
XMRS8 rst EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ NAND PMOS: EN low holds reset
XMRS9 rst rnb rs9 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ NAND series NMOS: ends the reset
XMRS10 rs9 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ NAND series NMOS

* ---- UP outputs: UP = not bu (one inverter), UPB = not UP
XMUT7 UP bu VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=6.525 pd=19.16 ps=29.9 $ UP driver PMOS: UP's rising edge into the pump's gate and UPB's inverter; 18 um for 5.0 mV sigma and a sharp edge
XMUT8 UP bu VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=5.22 pd=9.58 ps=20.32 $ UP driver NMOS: UP's falling edge; 4.2 mV sigma
XMUT3 UPB UP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=6.96 pd=12.58 ps=26.32 $ UPB inverter on UP: UPB crosses 15 to 27 ps after UP (tt, ss, ff, pfd_mismatch.sp); fed from UP's sharp edges so its mismatch adds little
XMUT4 UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ UPB inverter NMOS

* ---- DN outputs: identical
XMDT7 DN bd VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=6.525 pd=19.16 ps=29.9 $ copy of MUT7
XMDT8 DN bd VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=5.22 pd=9.58 ps=20.32 $ copy of MUT8
XMDT3 DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=6.96 pd=12.58 ps=26.32 $ copy of MUT3
XMDT4 DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ copy of MUT4

.ends spiloc_pfd
