* cp_preset: spiloc_cp's PRESET drives spiloc_lf's C1 from either rail to VPRE (review M6)
*
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner ss benches/cells/cp_preset.sp
* Two copies of spiloc_bias + spiloc_cp + spiloc_lf, each with the detector's outputs idle (UP = DN
* = 0) and PRESET high from t = 0; the operating point holds VCTRL and C1's node at 0 V (copy A)
* and at VDD (copy B) through .ic, then the transient lets A1 and the preset gate drive them to
* VPRE. The logic holds PRESET high 160 REF/2 cycles before a count at VPRE or a CLOSE: 2.498 us
* at 128.1 MHz, the shortest (rtl/README.md, review M6).
* Prints, for copy A (from 0 V) and B (from VDD):
*   c1_end_v_X       C1's node at 8 us (the preset's settled level; VPRE beside it as vpre_v)
*   c1_t9mv_us_X     the last time C1's node is 9 mV (1 % of VPRE) from its settled level
*   c1_t1mv_us_X     the same for 1 mV
*   c1_left_mv_X     C1's node less its settled level at 2.498 us (what the count at VPRE sees)
*   vctrl_left_mv_X  VCTRL less its settled level at 2.498 us
* Runs of 2026-12-23 (A from 0 V / B from VDD):
*   ss: settled 0.863 V (VPRE 0.857 V); 9 mV at 4.61 / 4.78 us, 1 mV at 6.65 / 6.77 us; at 2.498 us
*       C1 -69.5 / +79.7 mV, VCTRL -18.5 / +22.6 mV
*   tt: settled 0.893 V (VPRE 0.902 V); 9 mV at 3.50 / 3.75 us, 1 mV at 5.24 / 5.49 us; at 2.498 us
*       C1 -32.0 / +42.1 mV, VCTRL -8.9 / +12.9 mV
*   ff: settled 0.929 V (VPRE 0.946 V); 9 mV at 2.51 / 2.63 us, 1 mV at 3.73 / 3.86 us; at 2.498 us
*       C1 -9.2 / +11.4 mV, VCTRL -2.2 / +2.9 mV
.include cells/spiloc_bias.spice
.include cells/spiloc_cp.spice
.include cells/spiloc_lf.spice
VDD VDD 0 {vdd}
VPD PD 0 0
VUP UP 0 0
VUPB UPB 0 {vdd}
VDN DN 0 0
VDNB DNB 0 {vdd}
VICP1 ICP1 0 0
VICP0 ICP0 0 {vdd}
VHOLD HOLD 0 0
VPRESET PRESET 0 {vdd}
* copy A: from 0 V
xbiasa VDD 0 PD IBA IB1A IB2A IB3A IB4A VBVA VPREA spiloc_bias
RIB1A IB1A 0 30k
RIB2A IB2A 0 30k
RIB3A IB3A 0 30k
RIB4A IB4A 0 30k
xcpa VDD 0 UP UPB DN DNB VCA IBA ICP1 ICP0 HOLD PRESET VPREA spiloc_cp
xlfa VCA 0 spiloc_lf
* copy B: from VDD
xbiasb VDD 0 PD IBB IB1B IB2B IB3B IB4B VBVB VPREB spiloc_bias
RIB1B IB1B 0 30k
RIB2B IB2B 0 30k
RIB3B IB3B 0 30k
RIB4B IB4B 0 30k
xcpb VDD 0 UP UPB DN DNB VCB IBB ICP1 ICP0 HOLD PRESET VPREB spiloc_cp
xlfb VCB 0 spiloc_lf
.ic v(VCA)=0 v(xlfa.n2)=0 v(VCB)={vdd} v(xlfb.n2)={vdd}
.options method=trap reltol=1e-4
.control
set num_threads=1
tran 2n 8u 0 5n
meas tran vpre_v find v(VPREA) at=8u
meas tran c1end find v(xlfa.n2) at=8u
meas tran vcend find v(vca) at=8u
meas tran c1at find v(xlfa.n2) at=2.498u
meas tran vcat find v(vca) at=2.498u
let hi9 = c1end + 0.009
let lo9 = c1end - 0.009
let hi1 = c1end + 0.001
let lo1 = c1end - 0.001
let d = v(xlfa.n2)
let far9 = (d gt hi9) + (d lt lo9)
let far1 = (d gt hi1) + (d lt lo1)
meas tran t9 when far9=0.5 fall=last
meas tran t1 when far1=0.5 fall=last
let t9us = t9 * 1e6
let t1us = t1 * 1e6
let c1left = (c1at - c1end) * 1000
let vcleft = (vcat - vcend) * 1000
echo c1_end_v_a = $&c1end
echo c1_t9mv_us_a = $&t9us
echo c1_t1mv_us_a = $&t1us
echo c1_left_mv_a = $&c1left
echo vctrl_left_mv_a = $&vcleft
meas tran c1end find v(xlfb.n2) at=8u
meas tran vcend find v(vcb) at=8u
meas tran c1at find v(xlfb.n2) at=2.498u
meas tran vcat find v(vcb) at=2.498u
let hi9 = c1end + 0.009
let lo9 = c1end - 0.009
let hi1 = c1end + 0.001
let lo1 = c1end - 0.001
let d = v(xlfb.n2)
let far9 = (d gt hi9) + (d lt lo9)
let far1 = (d gt hi1) + (d lt lo1)
meas tran t9 when far9=0.5 fall=last
meas tran t1 when far1=0.5 fall=last
let t9us = t9 * 1e6
let t1us = t1 * 1e6
let c1left = (c1at - c1end) * 1000
let vcleft = (vcat - vcend) * 1000
echo c1_end_v_b = $&c1end
echo c1_t9mv_us_b = $&t9us
echo c1_t1mv_us_b = $&t1us
echo c1_left_mv_b = $&c1left
echo vctrl_left_mv_b = $&vcleft
.endc
.end
