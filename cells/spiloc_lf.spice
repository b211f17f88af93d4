* spiloc_lf: SPILOC loop filter, second order, passive.
*   VCTRL --[R = 2 x 11 kohm res_high_po]-- n2 --[C1 16.5 pF]-- VSS,  VCTRL --[C2 0.69 pF]-- VSS
* The zero sits at 1/(2 pi R C1) = 0.44 MHz and the pole at 1/(2 pi R C1 C2/(C1+C2)) = 10.9 MHz
* (C1/C2 = 24, phase margin 65 deg at 2.8 MHz with Icp 200 uA and KVCO 100 MHz/V). First cut:
* R, C1 and C2 will be re-tuned to the measured oscillator gain.
*
* Ports (in order):
*   VCTRL  analog in/out, oscillator control voltage, 0.4 to 1.4 V; the pump drives it
*   VSS    ground
*
* R is built from the same unit resistor as the pump-current reference in spiloc_bias
* (res_high_po_1p41, l = 46.6, 11.0 kohm at tt): the bias cell makes IB_CP = (VDD/2)/(4 units),
* so with a x10 pump mirror Icp x R = 10 x VDD/4, whatever the resistor corner (R1).
* C1 is 9 identical unit MIM squares (30.15 x 30.15 um, 1.836 pF each at tt).
* MIM: c0 is the top plate (capm), c1 the bottom plate (met3): bottom plates go to VSS.
* Note: `mult` is ignored by the kit's subcircuits; multiples are written with `m`.
*
* Measured (decks /tmp/h_bias/lf_ac_<c>.sp, .ac 10 kHz..1 GHz at VCTRL, R C1 C2 fitted to the
* admittance by /tmp/h_bias/lf_fit.py; C2 includes the resistor's parasitic capacitance):
*   tt: R 21.99 kohm, C1 16.54 pF, C2 0.694 pF (zero 0.44 MHz)
*   ss: R 26.36 kohm, C1 18.55 pF, C2 0.782 pF (zero 0.33 MHz)
*   ff: R 18.39 kohm, C1 14.62 pF, C2 0.611 pF (zero 0.59 MHz)
*   R C1 spreads 0.325/0.438/0.592 MHz (ss/tt/ff): the zero moves -26 %/+35 % over corners.
*   area: resistor 2 x 1.41 x 46.6 um, C1 9 x 30.15^2 um^2, C2 18.4^2 um^2:
*         about 8,700 um^2 of devices, about 0.0105 mm^2 with spacing (budget 0.03 mm^2)
.subckt spiloc_lf VCTRL VSS
XR1 VCTRL n1 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ unit 11.0 kohm, same unit as the IB_CP reference
XR2 n1 n2 VSS sky130_fd_pr__res_high_po_1p41 l=46.6 $ second unit: R = 22 kohm sets the zero with C1
XC1 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=30.15 l=30.15 m=9 $ 9 unit squares = 16.5 pF, integrating cap
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4 $ 0.69 pF = C1/24, ripple pole near 11 MHz
.ends spiloc_lf
