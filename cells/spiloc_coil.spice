* spiloc_coil -- pi model of the centre-tapped differential tank coil (SPILOC oscillator)
*
* The one model outside the kit: ideal L, R, C and K, never drawn or listed as a leaf.
* Ports: TP, TN  tank ends (differential, 0 V DC, swing below ground)
*        CT      centre tap (tied to VSS in the top level; also the substrate return)
* Figures at coil_l = 1 (tt): L_diff = 2 L1 (1 + k) = 2.00 nH, series R 5.03 ohm differential
* (Q = w L / R = 10.0 at 4 GHz), shunt oxide C 15 fF and substrate R 500 ohm each side
* (they lower the differential Q to about 9.8 at 4 GHz: 29 kohm shunt against 503 ohm).
* Corners: every L scales with {coil_l} (1.0 tt, 1.03 ss, 0.97 ff); R and C are held.
* Check: benches/cells/coil_ac.sp (.ac at 4 GHz, run 2026-12-22 by benches/cells/run_cell_decks.py):
*   L_diff 2.018 / 2.079 / 1.956 nH and Q 9.73 / 10.01 / 9.45 at tt / ss / ff, shunt branches included.
.subckt spiloc_coil TP TN CT
L1 TP n1 {0.625n*coil_l}
R1 n1 CT 2.515
L2 CT n2 {0.625n*coil_l}
R2 n2 TN 2.515
K12 L1 L2 0.6
* shunt oxide capacitance (coil metal over field oxide) and lossy substrate, each side
COXP TP sp 15f
RSUBP sp CT 500
COXN TN sn 15f
RSUBN sn CT 500
.ends spiloc_coil
