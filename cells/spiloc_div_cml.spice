* spiloc_div_cml -- CML divide-by-2 (two current-mode latches in a loop), AC-coupled clock input.
* Used twice: #1 driven by the tank TP/TN (3.6..4.4 GHz), #2 driven by #1's outputs (1.8..2.2 GHz).
*
* Ports (in order):
*   VDD   supply, {vdd} of the corner
*   VSS   ground
*   INP   in,  clock +, any DC level (tank: 0 V DC, 0.6..1.4 V peak a side); MIM-coupled inside
*   INN   in,  clock -, as INP
*   OUTP  out, f_in/2, CML: high near VDD, low about VDD-0.65 V (tt); drives the next block's coupling
*   OUTN  out, complement of OUTP
*   IB    in,  bias current about 20 uA sourced into this pin, terminated by a diode nfet here
*   PD    in,  1.8 V CMOS, 1 = power down (mirror gate clamped, tails off, clock bias divider off)
*
* Latch A tracks while INP is high, latch B while INN is high; B's output is fed back inverted to A.
* OUTP/OUTN are latch B's outputs. The cross (hold) pairs are wider than the sense pairs: that slows
* the self-oscillation so that a weak 2 GHz clock (div #2) still locks the divider.
*
* Junction areas (review L7): every device has ad/as/pd/ps from its drawn fingers. Diffusion length
* 0.29 um for an inner diffusion shared by two fingers, 0.58 um at a row's ends. A row of m unit
* fingers (m > 1) puts its drains on the inner diffusions (m even: m/2 inner drain strips, source
* m/2 - 1 inner and 2 ends; m odd: each side (m-1)/2 inner and one end), given per unit; a single
* device of minimum length and w >= 2 um is folded into nf = 2 (w > 6 um: nf = 2*ceil(w/12)) with
* its drain inner; longer devices (mirrors) keep the unit finger of their mirror. Area = finger
* width x diffusion length summed over the strips; perimeter = the gate edges (w) plus the strips'
* other sides (0.58 um an inner strip, finger width + 1.16 um an end strip).
*
* Measured (schematic with junctions; deck benches/cells/div_cml_chain.sp, run with
* benches/cells/run_cell_decks.py at tt, ss and ff on 2026-12-23): #1 driven by an ideal antiphase
* sine at 0 V DC, #1 -> #2, 15 fF a side on #2's outputs, each IB fed by spiloc_bias itself
* (IB_CML1, IB_CML2; review M9), not an ideal source.
*   bias current into IB (the deck's ib1_ua, ib2_ua): tt 20.0 uA, ss 20.7 uA, ff 20.7 uA (the same
*   within 0.01 uA for #1 and #2, at rest and averaged over each run's last 4 ns).
*   divides by 2 (#1) and by 4 (#2 out) at 3.6, 4.0 and 4.4 GHz with 1.0 and 0.6 V peak a side, at
*   tt, ss and ff (ratio 2.000 and 4.000 to 0.02 %).
*   power at 4 GHz, 1 V pk (#1 / #2, IB not included): tt 2.16 / 2.07 mW, ss 2.02 / 1.87 mW,
*   ff 2.39 / 2.28 mW.
*   differential output peak at 4 GHz, 1 V pk (#1 / #2): tt 0.65 / 0.63 V, ss 0.72 / 0.70 V,
*   ff 0.60 / 0.55 V; at 0.6 V pk: tt 0.63 / 0.62 V, ss 0.69 / 0.69 V, ff 0.58 / 0.55 V.
*   input load on the tank at 4 GHz (small signal, inputs at rest): tt 15.6 fF with 149 kohm,
*   ss 16.8 fF with 50 kohm, ff 14.7 fF with 142 kohm a side.
* Not run since the junctions were added: clock-to-output delay, self-oscillation frequency,
* sensitivity below 0.6 V peak, power-down current, IB +-20 % (the bias's own current stays within
* 4 % of 20 uA at the three corners, above), start without a kick; mismatch,
* extracted layout, supply ripple, large-signal input load.
.subckt spiloc_div_cml VDD VSS INP INN OUTP OUTN IB PD
* ---- bias: IB diode, x30 tails (0.6 mA each), PD clamp ----
XMI0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=1 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ IB diode, 20 uA; w 3 keeps the tails' Vdsat near 0.15 V, l 0.5 for mirror match
XMI1 IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ PD clamp: pulls the mirror gate to VSS so both tails are off
XMTA TA IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=30 ad=0.435 as=0.522 pd=3.29 ps=3.548 $ latch A tail, 30x the diode = 0.6 mA
XMTB TB IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=30 ad=0.435 as=0.522 pd=3.29 ps=3.548 $ latch B tail, 30x the diode = 0.6 mA
* ---- clock AC coupling and bias (about 1.2 V from a res_high_po divider, off in PD) ----
XMPD VDDC PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ PD header of the bias divider; 30 uA needs little width
XRD1 VDDC VCM VSS sky130_fd_pr__res_high_po_0p35 l=20 m=1 $ upper divider leg, about 21 kohm
XRD2 VCM VSS VSS sky130_fd_pr__res_high_po_0p35 l=40 m=1 $ lower divider leg, about 42 kohm: VCM near 1.2 V lifts the tails out of triode
XCCP INP CKP sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1 $ input coupling, about 74 fF: 0.75 of the swing reaches the gates, tank sees 15 fF
XCCN INN CKN sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1 $ input coupling, about 74 fF
XRBP VCM CKP VSS sky130_fd_pr__res_high_po_0p35 l=20 m=1 $ gate bias, about 21 kohm: high-pass corner below 100 MHz
XRBN VCM CKN VSS sky130_fd_pr__res_high_po_0p35 l=20 m=1 $ gate bias, about 21 kohm
* ---- latch A: tracks on CKP, holds on CKN; input = latch B output, inverted ----
XMA1 SA1 CKP TA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 nf=2 ad=1.16 as=4.64 pd=8.58 ps=18.32 $ clock switch, track half; w 8: low Vov, steers 0.6 mA with 0.15 V pk a side
XMA2 SA2 CKN TA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 nf=2 ad=1.16 as=4.64 pd=8.58 ps=18.32 $ clock switch, hold half
XMA3 QAN OUTN SA1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ sense pair: switches 0.6 mA with the 0.6 V swing, light load on latch B
XMA4 QAP OUTP SA1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ sense pair
XMA5 QAN QAP SA2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=1 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ cross pair, 1.5x the sense pair: strong hold, slows the self-oscillation
XMA6 QAP QAN SA2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=1 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ cross pair
XRA1 VDD QAP VSS sky130_fd_pr__res_high_po_2p85 l=8 m=1 $ load about 1 kohm: 0.6 V swing at 0.6 mA; 2.85 wide for current density
XRA2 VDD QAN VSS sky130_fd_pr__res_high_po_2p85 l=8 m=1 $ load about 1 kohm
* ---- latch B: tracks on CKN, holds on CKP; input = latch A output ----
XMB3 SB1 CKN TB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 nf=2 ad=1.16 as=4.64 pd=8.58 ps=18.32 $ clock switch, track half (as XMA1)
XMB4 SB2 CKP TB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 nf=2 ad=1.16 as=4.64 pd=8.58 ps=18.32 $ clock switch, hold half
XMB5 OUTN QAP SB1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ sense pair (as XMA3)
XMB6 OUTP QAN SB1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 nf=2 ad=0.58 as=2.32 pd=4.58 ps=10.32 $ sense pair
XMB7 OUTN OUTP SB2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=1 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ cross pair (as XMA5)
XMB8 OUTP OUTN SB2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=1 nf=2 ad=0.87 as=3.48 pd=6.58 ps=14.32 $ cross pair
XRB1 VDD OUTP VSS sky130_fd_pr__res_high_po_2p85 l=8 m=1 $ load about 1 kohm
XRB2 VDD OUTN VSS sky130_fd_pr__res_high_po_2p85 l=8 m=1 $ load about 1 kohm
.ends spiloc_div_cml
