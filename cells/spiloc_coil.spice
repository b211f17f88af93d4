* spiloc_coil -- pi model of the centre-tapped differential tank coil (SPILOC oscillator)
*
* The one model outside the kit: ideal L, R, C and K, never drawn or listed as a leaf.
* Ports: TP, TN  tank ends (differential, 0 V DC, swing below ground)
*        CT      centre tap (tied to VSS in the top level; also the substrate return)
* Figures at coil_l = 1 (tt): L_diff = 2 L1 (1 + k) = 5.00 nH, series R 12.6 ohm differential
* (Q = w L / R = 10.0 at 4 GHz), shunt oxide C 25 fF and substrate R 500 ohm each side (a larger
* coil than the first cut's 2 nH, 15 fF; they lower the differential Q to about 8.7 at 4 GHz).
* Corners: every L scales with {coil_l} (1.0 tt, 1.03 ss, 0.97 ff); R and C are held.
* Check: benches/cells/coil_ac.sp (.ac at 4 GHz, run 2026-12-23 by benches/cells/run_cell_decks.py):
*   L_diff 5.171 / 5.332 / 5.010 nH and Q 8.65 / 8.85 / 8.46 at tt / ss / ff, shunt branches included.
.subckt spiloc_coil TP TN CT
L1 TP n1 {1.5625n*coil_l}
R1 n1 CT 6.28
L2 CT n2 {1.5625n*coil_l}
R2 n2 TN 6.28
K12 L1 L2 0.6
* shunt oxide capacitance (coil metal over field oxide) and lossy substrate, each side
COXP TP sp 25f
RSUBP sp CT 500
COXN TN sn 25f
RSUBN sn CT 500
.ends spiloc_coil
