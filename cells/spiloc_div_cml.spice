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
* the self-oscillation to about 5 GHz (tt) so that a weak 2 GHz clock (div #2) still locks the divider.
*
* Measured (schematic, ideal differential sine at 0 V DC into #1, #1 -> #2 -> spiloc_div_cmos, 10 fF on
* FB/FB8, ideal 20 uA IB; deck /tmp/h_div/chain.sp via run.sh, table /tmp/h_div/table3.md):
*   divides by 2 at tt 3.4..4.6 GHz, and at tt/ss/ff 3.6/4.0/4.4 GHz with 1.0 and 0.6 V peak a side;
*   also with IB -20 % and +20 % (ss, ff) and without any start-up kick (ss, ff, tt).
*   power at 4 GHz, 1 V pk (#1 / #2): tt 2.14 / 2.08 mW, ss 1.96 / 1.87 mW, ff 2.31 / 2.23 mW.
*   output at tt 4 GHz: #1 1.14..1.87 V, CM 1.50 V, 0.63 V diff peak; #2 1.19..1.83 V, CM 1.51 V, 0.59 V.
*   ss: #1 0.70 V, #2 0.66 V diff peak; ff: #1 0.56 V, #2 0.51 V diff peak.
*   clock-to-output delay: #1 28 ps tt, 34 ps ss, 23 ps ff (FB-delay split in ach.py).
*   input load on the tank: 15.3 fF a side, 47 kohm parallel (small signal, tt; /tmp/h_div/cin.sp).
*   self-oscillation, inputs at DC: 5.3 GHz tt, 4.3 GHz ss, 6.6 GHz ff at the output (/tmp/h_div/so_*.sp).
*   sensitivity, one divider with 16 fF loads (/tmp/h_div/sens.sp, se.sh): divides with 0.15 V peak a
*   side at 2 and 4.4 GHz input (tt, ss, ff), 0.1 V at 8 GHz (tt); fails at 0.1 V at 2 and 4 GHz (tt).
*   PD = 1: no current drawn by the cell except the IB current itself (tt op, /tmp/h_div/pd.sp).
* Not run: mismatch/Monte Carlo, extracted layout, supply ripple, large-signal input load.
.subckt spiloc_div_cml VDD VSS INP INN OUTP OUTN IB PD
* ---- bias: IB diode, x30 tails (0.6 mA each), PD clamp ----
XMI0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=1 $ IB diode, 20 uA; w 3 keeps the tails' Vdsat near 0.15 V, l 0.5 for mirror match
XMI1 IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 $ PD clamp: pulls the mirror gate to VSS so both tails are off
XMTA TA IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=30 $ latch A tail, 30x the diode = 0.6 mA
XMTB TB IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=30 $ latch B tail, 30x the diode = 0.6 mA
* ---- clock AC coupling and bias (about 1.2 V from a res_high_po divider, off in PD) ----
XMPD VDDC PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 $ PD header of the bias divider; 30 uA needs little width
XRD1 VDDC VCM VSS sky130_fd_pr__res_high_po_0p35 l=20 m=1 $ upper divider leg, about 21 kohm
XRD2 VCM VSS VSS sky130_fd_pr__res_high_po_0p35 l=40 m=1 $ lower divider leg, about 42 kohm: VCM near 1.2 V lifts the tails out of triode
XCCP INP CKP sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1 $ input coupling, about 74 fF: 0.75 of the swing reaches the gates, tank sees 15 fF
XCCN INN CKN sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1 $ input coupling, about 74 fF
XRBP VCM CKP VSS sky130_fd_pr__res_high_po_0p35 l=20 m=1 $ gate bias, about 21 kohm: high-pass corner below 100 MHz
XRBN VCM CKN VSS sky130_fd_pr__res_high_po_0p35 l=20 m=1 $ gate bias, about 21 kohm
* ---- latch A: tracks on CKP, holds on CKN; input = latch B output, inverted ----
XMA1 SA1 CKP TA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 $ clock switch, track half; w 8: low Vov, steers 0.6 mA with 0.15 V pk a side
XMA2 SA2 CKN TA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 $ clock switch, hold half
XMA3 QAN OUTN SA1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 $ sense pair: switches 0.6 mA with the 0.6 V swing, light load on latch B
XMA4 QAP OUTP SA1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 $ sense pair
XMA5 QAN QAP SA2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=1 $ cross pair, 1.5x the sense pair: strong hold, self-oscillation near 5 GHz
XMA6 QAP QAN SA2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=1 $ cross pair
XRA1 VDD QAP VSS sky130_fd_pr__res_high_po_2p85 l=8 m=1 $ load about 1 kohm: 0.6 V swing at 0.6 mA; 2.85 wide for current density
XRA2 VDD QAN VSS sky130_fd_pr__res_high_po_2p85 l=8 m=1 $ load about 1 kohm
* ---- latch B: tracks on CKN, holds on CKP; input = latch A output ----
XMB3 SB1 CKN TB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 $ clock switch, track half (as XMA1)
XMB4 SB2 CKP TB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 $ clock switch, hold half
XMB5 OUTN QAP SB1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 $ sense pair (as XMA3)
XMB6 OUTP QAN SB1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 $ sense pair
XMB7 OUTN OUTP SB2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=1 $ cross pair (as XMA5)
XMB8 OUTP OUTN SB2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=1 $ cross pair
XRB1 VDD OUTP VSS sky130_fd_pr__res_high_po_2p85 l=8 m=1 $ load about 1 kohm
XRB2 VDD OUTN VSS sky130_fd_pr__res_high_po_2p85 l=8 m=1 $ load about 1 kohm
.ends spiloc_div_cml
