* spiloc_div_cmos -- CML-to-CMOS converter, TSPC /2 (FB8 = f_in/2), two static /2 (FB = f_in/8).
* Input is div_cml #2's output (1 GHz at lock, CML about 0.25..0.35 V peak a side); FB8 = 500 MHz,
* FB = 125 MHz.
*
* Ports (in order):
*   VDD   supply, {vdd} of the corner
*   VSS   ground
*   INP   in,  CML clock + (any DC level, MIM-coupled inside)
*   INN   in,  CML clock -
*   RSTB  in,  1.8 V CMOS, 0 = hold the counters in reset (FB = FB8 = 0); asynchronous assert,
*              release synchronised inside (two flops clocked on CKB, the falling edge of CK)
*   FB    out, f_in/8, CMOS rail to rail, drives spiloc_pfd's FB receiver, about 57 fF
*   FB8   out, f_in/2 (f_tank/8), CMOS rail to rail, drives about 10 fF (logic counter)
*
* Chain: MIM coupling + self-biased inverters (both sides, weakly cross-coupled to stay complementary)
*   -> CK / CKB; RSTB -> two-flop reset synchroniser on CKB -> RS (RSS) / RSB;
*   TSPC toggle on CK rising -> Q1 -> FB8; static T flop on FB8 rising -> Q2; static T flop on Q2 -> FB.
*   The CML dividers ahead are not reset; this cell's counters are.
* Reset release: FB8 rises on the first CK rising edge after the second CKB rising edge after RSTB
* rises (seen in the first cut at 4 RSTB phases; that deck was not kept and is not rerun);
* FB rises a fixed ripple delay after that FB8 edge; then FB rises every 8 CK = 32 tank cycles.
* The release lands in CK low, so the TSPC never sees a partial evaluate phase.
*
* Drain and source areas on every device, from its one finger: ad = as = w x 0.29 um (a contacted
* diffusion strip: licon 0.17 um plus 0.06 um each side), pd = ps = 2 (w + 0.29) um; the same
* rule on shared (series) diffusions, which over-counts them a little.
* Measured (ngspice-45, runs of 2026-12-23, benches/cells/div_cmos_alone.sp through
* benches/cells/run_cell_decks.py at tt, ss, ff, with the spiloc_pfd of the tri-state detector
* (review M2) for the FB load; this cell alone, ideal differential sine at 1.5 V common mode,
* 57 fF on FB (the PFD's FB input, below), 10 fF on FB8, RSTB rising at 5.2 ns). The cell takes no
* bias current: the bias reaches it only through div_cml #2's swing, 0.31 / 0.35 / 0.28 V a side
* at tt / ss / ff on spiloc_bias's own current (benches/cells/div_cml_chain.sp, same day, 4 GHz
* at 1 V peak): about the 0.30 V runs' input, far above the 0.08 V run's. Every figure below
* equals the runs of 2026-12-22 to the digits given:
*                                                           tt      ss      ff
*   divides by 2 (FB8) and 8 (FB): 1.0 GHz 0.30 V a side,
*     1.0 GHz 0.08 V a side, 1.1 GHz 0.30 V a side          yes     yes     yes
*   FB8 duty / FB duty, 1.0 GHz 0.30 V                      0.46/0.49 0.45/0.49 0.47/0.49
*   FB 10-90 % rise / fall (ps), 1.0 GHz 0.30 V             68/47   81/62   57/35
*   power at 1.0 GHz, 0.30 V a side (mW)                    0.33    0.30    0.38
*   power at 1.0 GHz, 0.08 V a side (mW)                    0.36    0.32    0.44
*   first FB rising edge (ns; RSTB rises at 5.2 ns)         8.48    8.82    8.21
*   FB and FB8 with RSTB low and the clock running          below 0.2 mV
*   spiloc_pfd's FB input: charge of an 80 ps rising edge
*     over VDD (fF; the deck's pfd_fb_load_ff)              57.3    57.5    58.0
* The first cut's figures through the whole chain (tank -> two spiloc_div_cml -> this cell:
* edge delays, RSTB phase sweep, tank range) came from decks that were not kept and are not
* given here; they were not rerun.
* Not run: the chain with the CML dividers from a committed deck, mismatch/Monte Carlo, extracted
* layout, supply ripple, jitter (.noise), RSTB metastability.

* Static master-slave flop used inside spiloc_div_cmos only. Samples D on CK rising: S = D.
* R (active high) / RB (its complement) force S = 1, SN = 0 at once; release in either clock phase
* gives no output change (master forced to B = 0, slave C = 0, both consistent with S = 1).
.subckt spiloc_div_cmos_dff VDD VSS D CK R RB S SN
XMI1 CKI CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock inverter, minimum: drives four gates
XMI2 CKI CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local clock inverter, p twice n
XMT1 D CKI A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, open while CK low; minimum
XMT2 D CK A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, p half
XMN1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master NOR(A,R): B = not A, 0 in reset; minimum
XMN2 B R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master NOR, reset input
XMN3 NB1 R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master NOR, series p (2x for the stack)
XMN4 B A NB1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master NOR, series p
XMF1 A B FN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (tristate inv, on while CK high); minimum
XMF2 FN1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock n
XMF3 A B FP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper p, weak
XMF4 FP1 CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper clock p
XMT3 B CK C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, open while CK high; minimum
XMT4 B CKI C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, p half
XMS1 S C NS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave NAND(C,RB): S = not C, 1 in reset; series n 2x
XMS2 NS1 RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave NAND, reset input, series n
XMS3 S C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave NAND p
XMS4 S RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave NAND p, reset pull-up
XMK1 C S KN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (tristate inv, on while CK low); minimum
XMK2 KN1 CKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock n
XMK3 C S KP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper p, weak
XMK4 KP1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper clock p
XMO1 SN S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, drives D and the next clock
XMO2 SN S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter p
.ends spiloc_div_cmos_dff

.subckt spiloc_div_cmos VDD VSS INP INN RSTB FB FB8
* ---- CML-to-CMOS: AC coupling into self-biased inverters, both sides ----
XCCP INP GP sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 $ input coupling, about 33 fF against about 5 fF of gate: 0.85 of the swing passes
XCCN INN GN sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 $ input coupling, about 33 fF
XMAP1 AP GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ self-biased amplifier n; small to keep its class-A current low (cell idles at 0.1 mA)
XMAP2 AP GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased amplifier p, 2x n for a mid-rail trip point
XRFP AP GP VSS sky130_fd_pr__res_high_po_0p35 l=40 $ feedback bias, about 42 kohm: holds GP at the trip point, corner near 100 MHz
XMAN1 AN GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ self-biased amplifier n (complement side)
XMAN2 AN GN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-biased amplifier p
XRFN AN GN VSS sky130_fd_pr__res_high_po_0p35 l=40 $ feedback bias, about 42 kohm
XMBP1 BP AP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second gain stage, same size as the first
XMBP2 BP AP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second gain stage p
XMBN1 BN AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second gain stage n (complement side)
XMBN2 BN AN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second gain stage p
XMXP1 BP BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair: keeps BP/BN complementary, duty near 50 %
XMXP2 BP BN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair p
XMXN1 BN BP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair
XMXN2 BN BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair p
XMCP1 CK BP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock driver: TSPC clock gates, about 8 fF
XMCP2 CK BP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock driver p
XMCN1 CKB BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement clock driver: synchroniser, matches CK's load
XMCN2 CKB BN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ complement clock driver p
* ---- reset: RSTB buffer and two-flop synchroniser clocked on CKB (falling edge of CK) ----
XMR1 RI RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ RSTB receiver inverter, minimum
XMR2 RI RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ RSTB receiver inverter p
XMR3 RIB RI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ RSTB buffer, minimum
XMR4 RIB RI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ RSTB buffer p
XS1 VDD VSS VSS CKB RI RIB S1 S1N spiloc_div_cmos_dff
XS2 VDD VSS S1 CKB RI RIB RS RSN spiloc_div_cmos_dff
XMR5 RSB RS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ counter reset driver: RSB to TSPC and two flops
XMR6 RSB RS VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ counter reset driver p
XMR7 RSS RSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ active-high reset driver: two flops and the TSPC clamp
XMR8 RSS RSB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ active-high reset driver p
* ---- TSPC divide-by-2 on CK rising; Q1 is the toggle node, D = Q1 ----
XMQ1 X1 Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 1 data p (series pair, 2x the n)
XMQ2 X CK X1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 1 clock p: while CK low X = not Q1
XMQ3 X Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 data n
XMQ4 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 precharge p (CK low: Y = 1)
XMQ5 Y X NY1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 evaluate n (CK high: Y = not X); 3-stack so 1 um
XMQ6 NY1 RSB NY2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset gate in the evaluate stack: Y stays high in reset
XMQ7 NY2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 clock n
XMQ8 Q1 Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 3 p (Y low: Q1 = 1)
XMQ9 Q1 CK NQ1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 3 clock n
XMQ10 NQ1 Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 3 data n: CK high, Y high -> Q1 = 0
XMQ11 Q1 RSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static reset clamp on Q1; no fight (Y is high in reset)
XMF8A Q1B Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ FB8 buffer stage 1, light load on the dynamic node
XMF8B Q1B Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FB8 buffer stage 1 p
XMF8C FB8 Q1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FB8 driver: 10 fF + first flop clock in 40 ps
XMF8D FB8 Q1B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ FB8 driver p
* ---- two static T flops (D = SN), reset to SN = 0 ----
XF2 VDD VSS Q2 FB8 RSS RSB S2 Q2 spiloc_div_cmos_dff
XF3 VDD VSS Q3 Q2 RSS RSB S3 Q3 spiloc_div_cmos_dff
XMFBA Q3B Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ FB buffer stage 1
XMFBB Q3B Q3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FB buffer stage 1 p
XMFBC FBI Q3B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FB buffer stage 2
XMFBD FBI Q3B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ FB buffer stage 2 p
XMFBE FBX FBI VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ FB buffer stage 3, 3x: drives the driver's 18 um of gates at fan-out 2
XMFBF FBX FBI VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ FB buffer stage 3 p
XMFBG FB FBX VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ FB driver, 6x: the PFD's FB receiver (57 fF) with edges under 100 ps at ss (div_cmos_alone.sp)
XMFBH FB FBX VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ FB driver p: FB's rising edge is the one the PFD times
.ends spiloc_div_cmos
