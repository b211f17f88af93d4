* spiloc_pfd -- REF receiver with hysteresis and fast-reset tri-state phase-frequency detector
*
* Ports (in order):
*   VDD  supply, {vdd} of the corner
*   VSS  ground
*   REF  in   reference from the 50 ohm pad, 0..VDD square, 125 MHz, 300 ps edges
*   FB   in   feedback from spiloc_div_cmos, CMOS rail to rail, 125 MHz
*   EN   in   1 = detector runs; 0 = held in reset: UP = DN = 0, UPB = DNB = 1
*   UP   out  1 while REF leads (pump sources into VCTRL), rail to rail
*   UPB  out  complement of UP, crossing aligned with UP (current-steering switch pair)
*   DN   out  1 while FB leads (pump sinks from VCTRL)
*   DNB  out  complement of DN, aligned with DN
*   REFO out  the received REF (after the hysteresis receiver), rail to rail, for the logic's
*             REF/2 domain (review L4); buffered so the logic's load does not touch the PFD path
*
* Structure: each input passes one identical Schmitt trigger and an inverter (the FB copy is
* a dummy that matches the REF receiver's delay, so REF-to-UP equals FB-to-DN). Each side of the
* detector is a dynamic rising-edge flop with asynchronous reset (precharged node A, output node
* B = not Q). Reset = NOR(BU, BD), i.e. both Q high, gated with EN, through inverters and a
* NAND (NOR, five inverters, NAND): the delay from the later edge to the end of both pulses sets the on-time
* with coincident edges (no kit flip-flop; see design review R4). Each B drives a pair of
* output paths of equal delay (inverter + inverter / transmission gate + inverter), tied by weak
* cross-coupled inverters so that UP/UPB (DN/DNB) cross together.
*
* Measured (deck benches/cells/pfd_ontime.sp, run 2026-12-22 with benches/cells/run_cell_decks.py
* at tt, ss, ff; REF from 50 ohm with 300 ps 10-90 % edges, FB from an ideal source with 80 ps edges,
* their VDD/2 crossings at the pins coincident; 15 fF on each output, 20 fF on REFO):
*   on-time with coincident edges, UP / DN: tt 230 / 234 ps, ss 320 / 316 ps, ff 173 / 174 ps (R4)
*   REF->UP / FB->DN: tt 285 / 282 ps, ss 357 / 361 ps, ff 230 / 228 ps; skew +3.5 / -3.7 / +1.6 ps
* REF thresholds rising / falling (deck benches/cells/pfd_schmitt.sp, run 2026-12-22, 50 ns ramps):
*   tt 0.93 / 0.62 V, ss 0.91 / 0.64 V, ff 0.95 / 0.63 V (hysteresis 314 / 266 / 317 mV)
* In the loop with spiloc_cp and spiloc_lf: see spiloc_cp (benches/cells/cp_offset.sp, bench pump).
* Not re-measured with a kept deck (first-cut figure withdrawn, review L5): the power at 125 MHz.
* Not run: runt-pulse burst on REF, noise, layout.
*
.subckt spiloc_pfd VDD VSS REF FB EN UP UPB DN DNB REFO

* ---- REF receiver: 6-transistor Schmitt trigger + inverter
XMRP1 rp1 REF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ upper PMOS of stack; W sets falling threshold with MRPF
XMRP2 rs REF rp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ lower PMOS of stack, same size for a symmetric stack
XMRPF rp1 rs VSS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ hysteresis feedback, strong: puts the falling threshold 0.31 V below the rising one (0.62 V tt, pfd_schmitt.sp)
XMRN1 rn1 REF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ lower NMOS of stack; strong so the rising threshold stays near mid-rail
XMRN2 rs REF rn1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ upper NMOS of stack, same size as MRN1
XMRNF VDD rs rn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 $ hysteresis feedback, weak (long): keeps the rising threshold near mid-rail (0.93 V tt, pfd_schmitt.sp)
XMRIP refi rs VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ restoring inverter, 2:1 P/N for equal edges
XMRIN refi rs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ restoring inverter NMOS

* ---- FB receiver: identical copy, so FB-to-DN delay matches REF-to-UP
XMFP1 fp1 FB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ copy of MRP1 for delay match
XMFP2 fs FB fp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ copy of MRP2
XMFPF fp1 fs VSS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ copy of MRPF
XMFN1 fn1 FB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ copy of MRN1
XMFN2 fs FB fn1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ copy of MRN2
XMFNF VDD fs fn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 $ copy of MRNF
XMFIP fbi fs VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ copy of MRIP
XMFIN fbi fs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ copy of MRIN
XMFC VSS fs VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=1 $ gate-cap load: FB edges are sharper than REF's 300 ps; adds the delay REF's slow ramp costs (skew within 4 ps tt ss ff, pfd_ontime.sp)

* ---- REFO: the received REF for the logic (L4), two inverters; the same first inverter loads fbi
XMOA1 refob refi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ first REFO inverter, minimum: loads refi with about 1 fF
XMOA2 refob refi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ first REFO inverter NMOS, minimum
XMOB1 REFO refob VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ REFO driver: a few logic gates and wire, about 20 fF
XMOB2 REFO refob VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ REFO driver NMOS
XMOC1 fbob fbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ dummy of XMOA1 on fbi: keeps REF-to-UP equal to FB-to-DN
XMOC2 fbob fbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ dummy of XMOA2 on fbi

* ---- UP flop: clock refi, reset rst, output bu (low after a REF edge)
XMUP1 ua1 rst VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ precharge of A blocked in reset; minimum-ish, A has only 2 gates
XMUP2 ua refi ua1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ precharge of A while clock low
XMUN3 ua rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ reset discharges A: on the on-time path, 1 um for speed
XMUP4 bu refi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ precharge of B while clock low
XMUP7 bu ua VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ reset pulls B high: on the on-time path, 2 um for speed
XMUN5 bu ua ub1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ evaluate: B falls on the clock edge; sets REF-to-UP delay
XMUN6 ub1 refi VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ evaluate foot, clocked

* ---- DN flop: identical, clock fbi
XMDP1 da1 rst VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ copy of MUP1
XMDP2 da fbi da1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ copy of MUP2
XMDN3 da rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ copy of MUN3
XMDP4 bd fbi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ copy of MUP4
XMDP7 bd da VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ copy of MUP7
XMDN5 bd da db1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ copy of MUN5
XMDN6 db1 fbi VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ copy of MUN6

* ---- reset: rst = NOR(bu, bd) or not EN  (NOR -> 5 INV -> NAND with EN)
XMRS1 rs1 bu VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ NOR series PMOS, 2x for the stack
XMRS2 rn bd rs1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ NOR series PMOS
XMRS3 rn bu VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ NOR pull-down, small: only the rising edge of rn is timed
XMRS4 rn bd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ NOR pull-down
XMRD1 rd1 rn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ reset delay inverter 1: sets the on-time (about 0.3 ns ss)
XMRD2 rd1 rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ reset delay inverter 1
XMRD3 rd2 rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ reset delay inverter 2
XMRD4 rd2 rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ reset delay inverter 2
XMRD5 rd3 rd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ reset delay inverter 3: on-time 0.3 ns ss lets the pump switches reach full current
XMRD6 rd3 rd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ reset delay inverter 3
XMRD7 rd4 rd3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ reset delay inverter 4
XMRD8 rd4 rd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ reset delay inverter 4
XMRS5 rnb rd4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ inverter
XMRS6 rnb rd4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ inverter, NMOS strong: its falling edge starts the reset
XMRS7 rst rnb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ NAND PMOS: rst rises when rnb falls; drives 4 reset gates
XMRS8 rst EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ NAND PMOS: EN low holds reset
XMRS9 rst rnb rs9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND series NMOS
XMRS10 rs9 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ NAND series NMOS

* ---- UP outputs: UP = not bu (TG + inverter), UPB = bu (two inverters)
XMUT1 bug bu VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 $ first inverter of the UPB path, small: loads bu lightly
XMUT2 bug bu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ first inverter of the UPB path
XMUT3 UPB bug VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ UPB driver: pump PMOS switch gates
XMUT4 UPB bug VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ UPB driver
XMUT5 bup VSS bu VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 $ always-on pass gate PMOS: delay equal to the first inverter
XMUT6 bup VDD bu VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ always-on pass gate NMOS
XMUT7 UP bup VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ UP driver
XMUT8 UP bup VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ UP driver
XMUX1 UP UPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ weak cross-coupled pair: aligns UP/UPB crossing
XMUX2 UP UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ weak cross-coupled pair
XMUX3 UPB UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ weak cross-coupled pair
XMUX4 UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ weak cross-coupled pair

* ---- DN outputs: identical
XMDT1 bdg bd VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 $ copy of MUT1
XMDT2 bdg bd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ copy of MUT2
XMDT3 DNB bdg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ copy of MUT3
XMDT4 DNB bdg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ copy of MUT4
XMDT5 bdp VSS bd VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 $ copy of MUT5
XMDT6 bdp VDD bd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ copy of MUT6
XMDT7 DN bdp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ copy of MUT7
XMDT8 DN bdp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ copy of MUT8
XMDX1 DN DNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ copy of MUX1
XMDX2 DN DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ copy of MUX2
XMDX3 DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ copy of MUX3
XMDX4 DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ copy of MUX4

.ends spiloc_pfd
