* spiloc_lf: SPILOC loop filter, second order, passive.
*   VCTRL --[R = 1.75 units of 11 kohm res_high_po]-- n2 --[C1 29.4 pF]-- VSS,  VCTRL --[C2 0.21 pF]-- VSS
*
* Ports (in order):
*   VCTRL  analog in/out, oscillator control voltage, 0.4 to 1.4 V; the pump drives it
*   VSS    ground
*
* Sizes set from the measured loop gain (L8), with bench `model` (benches/model.py: Icp, KVCO at the
* lock VCTRL at the trim's AMP code, the pump's and the core's capacitance on VCTRL and the core's
* series network to its varactor node, all measured at the corner, then model/phase.cir):
*   - R: Icp R sets the crossover (bandwidth about in proportion). The first cut's 2 units (22 kohm)
*     left the widest case within about 10 % of the 4 MHz limit in development runs; 1.75 units
*     put the nine (corner, reference) cases about the middle of 2..4 MHz (2.83).
*   - C1: sets the zero 1/(2 pi R C1) = 0.28 MHz at tt, about fc/7, for a phase margin near 65 deg
*     with the pole the core's own capacitance (about 0.8 pF behind its series R) and C2 make.
*   - C2: small, because the core's varactor node already adds about 0.8 pF and the pump about
*     0.08 pF on VCTRL (with C2, C1/C2 about 27); 0.21 pF still takes the pump's charge kicks at
*     VCTRL ahead of the core's series R.
* R is built from the same unit resistor as the pump-current reference in spiloc_bias
* (res_high_po_1p41, l = 46.6, 11.0 kohm at tt): the bias cell makes IB_CP = (VDD/2)/(4 units),
* so with a x10 pump mirror Icp x R = 1.75 x 10 x VDD/8, whatever the resistor corner (R1).
* 1.75 units = one unit in series with (one unit parallel to three in series): five identical
* units, so the ratio to the bias's four holds at every corner.
* C1 is 16 identical unit MIM squares (30.15 x 30.15 um, 1.836 pF each at tt).
* MIM: c0 is the top plate (capm), c1 the bottom plate (met3): bottom plates go to VSS.
* Note: `mult` is ignored by the kit's subcircuits; multiples are written with `m`.
*
* Measured: benches/cells/lf_ac.sp (.ac 1 kHz..1 GHz at VCTRL 0.9 V, R C1 C2 fitted in closed form;
* C2 includes the resistor's parasitic capacitance), run 2026-12-22 with
* benches/cells/run_cell_decks.py at each corner:
*   tt: R 19.24 kohm, C1 29.41 pF, C2 0.212 pF (zero 0.281 MHz, pole 39.2 MHz, fit error 0.07 %)
*   ss: R 23.06 kohm, C1 33.00 pF, C2 0.242 pF (zero 0.209 MHz, pole 28.8 MHz, fit error 0.10 %)
*   ff: R 16.09 kohm, C1 26.01 pF, C2 0.185 pF (zero 0.380 MHz, pole 53.8 MHz, fit error 0.04 %)
* The loop with this filter: bench `model` (schematic, the core with its two-section local network
* at VCTRL) in the signoff run of the CI check of commit 1089c0b (ci-1089, 2026-12-22), at the nine
* cases (fref 121.9 / 125 / 128.1 MHz):
*           AMP  KVCO MHz/V        Icp R V      bw MHz              peaking dB         PM deg
*   tt       3   109 / 104 / 106   3.92..3.93   3.04 / 2.92 / 2.96  1.02 / 1.03 / 1.02  62.8 / 63.6 / 63.8
*   ss       4   112 / 120 / 133   3.69..3.71   2.96 / 3.16 / 3.44  0.86 / 0.84 / 0.85  60.9 / 59.8 / 58.0
*   ff       1   105 / 111 / 114   4.06..4.13   3.08 / 3.23 / 3.37  1.25 / 1.23 / 1.18  63.3 / 62.7 / 63.1
*   rows: bandwidth 2..4 MHz, peaking at most 2 dB: met at all nine. Loop gain x0.5: 1.45 to
*   1.73 MHz, peaking at most 1.98 dB; x2: 5.33 to 6.51 MHz, peaking at most 2.15 dB (ss,
*   128.1 MHz).
*   area: resistor 5 x 1.41 x 46.6 um, C1 16 x 30.15^2 um^2, C2 10 x 10 um^2:
*         about 14,970 um^2 of devices, about 0.018 mm^2 with spacing (budget 0.03 mm^2)
.subckt spiloc_lf VCTRL VSS
XR1 VCTRL n1 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ unit 11.0 kohm, same unit as the IB_CP reference; 1 of the 1.75 units
XR2 n1 n2 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ unit: parallel to XR3..XR5, 0.75 unit together
XR3 n1 m1 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ unit, first of three in series parallel to XR2
XR4 m1 m2 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ unit, second of three
XR5 m2 n2 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ unit, third of three
XC1 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=30.15 l=30.15 m=16 $ 16 unit squares = 29.4 pF: zero at 0.28 MHz with R 19.3 kohm
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.21 pF: with the core's and the pump's 0.9 pF, pole near fc x 4
.ends spiloc_lf
