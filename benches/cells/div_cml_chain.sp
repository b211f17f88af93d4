* div_cml_chain: the two spiloc_div_cml of the top in a chain, driven by an ideal tank.
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner tt benches/cells/div_cml_chain.sp
* Divider #1 (supply VD1) gets an ideal antiphase sine at 0 V DC, APK peak a side, at FIN, as the
* tank gives it; #2 (supply VD2) gets #1's outputs; #2's outputs carry 15 fF a side (the CMOS
* divider's input). Bias (review M9): spiloc_bias itself, on its own supply VDB, gives #1 its
* IB_CML1 and #2 its IB_CML2 through 0 V meters, so each divider runs at the bias's own current at
* the corner (not an ideal 20 uA); the bias's other current outputs go into NMOS diodes (w=4 l=1,
* as in benches/cells/bias_corner.sp), VB_VAR and VPRE are unloaded. Trap, 4 ps fixed step (57 a
* cycle at 4.4 GHz), 8 ns, read from 4 to 8 ns. Printed for each case C = fFIN_aAPK (FIN in MHz,
* APK in mV, e.g. f4000_a600):
*   ratio1_C, ratio2_C  FIN over the output frequency of #1 and of #2 (2 and 4 when dividing)
*   p1_mw_C, p2_mw_C    supply power of #1 and of #2 (tail and bias divider; IB not included)
*   sw1_v_C, sw2_v_C    differential output peak of #1 and of #2
*   ib1_ua_C, ib2_ua_C  the bias's current into #1's and #2's IB pin, averaged over 4 to 8 ns
* and first, at the tank's rest point (.op, sources at 0 V): ib1_ua and ib2_ua, the bias's current
* into each IB pin, and tank_c_ff and tank_r_kohm, #1's small-signal load on INP at 4 GHz (INN held).
.include cells/spiloc_div_cml.spice
.include cells/spiloc_bias.spice
.param fin=4e9 apk=1.0
VD1 VD1 0 {vdd}
VD2 VD2 0 {vdd}
VPD PD 0 0
VINP INP 0 DC 0 AC 1 SIN(0 {apk} {fin})
VINN INN 0 SIN(0 {-apk} {fin})
* the bias on its own supply, so that p1 and p2 stay the dividers' own
VDB VDB 0 {vdd}
XB VDB 0 PD BCP BC1 BC2 BDT BBF BVB BPRE spiloc_bias
VMIB1 BC1 IB1 0
VMIB2 BC2 IB2 0
XDCP BCP BCP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ IB_CP into an NMOS diode stand-in
XDDT BDT BDT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ IB_DET into an NMOS diode stand-in
XDBF BBF BBF 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ IB_BUF into an NMOS diode stand-in
xdiv1 VD1 0 INP INN D1P D1N IB1 PD spiloc_div_cml
xdiv2 VD2 0 D1P D1N D2P D2N IB2 PD spiloc_div_cml
CL2P D2P 0 15f
CL2N D2N 0 15f
.options method=trap
.control
set num_threads=1
op
let ib1_ua = i(vmib1) * 1e6
let ib2_ua = i(vmib2) * 1e6
print ib1_ua ib2_ua
ac lin 1 4e9 4e9
let y = -i(vinp)
let tank_c_ff = imag(y) / (2 * pi * 4e9) * 1e15
let tank_r_kohm = 1e-3 / real(y)
print tank_c_ff tank_r_kohm
destroy all
* case f3600_a1000
alterparam fin=3600e6
alterparam apk=1000e-3
reset
tran 4p 8n 0 4p
let d1 = v(d1p) - v(d1n)
let d2 = v(d2p) - v(d2n)
let q1 = -i(vd1) * v(vd1) * 1e3
let q2 = -i(vd2) * v(vd2) * 1e3
meas tran ta1 when d1=0 rise=1 td=4n
meas tran tb1 when d1=0 rise=5 td=4n
meas tran ta2 when d2=0 rise=1 td=4n
meas tran tb2 when d2=0 rise=3 td=4n
meas tran pp1 pp d1 from=4n to=8n
meas tran pp2 pp d2 from=4n to=8n
meas tran p1 avg q1 from=4n to=8n
meas tran p2 avg q2 from=4n to=8n
meas tran ia1 avg i(vmib1) from=4n to=8n
meas tran ia2 avg i(vmib2) from=4n to=8n
let ratio1_f3600_a1000 = 3600e6 * (tb1 - ta1) / 4
let ratio2_f3600_a1000 = 3600e6 * (tb2 - ta2) / 2
let p1_mw_f3600_a1000 = p1
let p2_mw_f3600_a1000 = p2
let sw1_v_f3600_a1000 = pp1 / 2
let sw2_v_f3600_a1000 = pp2 / 2
let ib1_ua_f3600_a1000 = ia1 * 1e6
let ib2_ua_f3600_a1000 = ia2 * 1e6
print ratio1_f3600_a1000 ratio2_f3600_a1000 p1_mw_f3600_a1000 p2_mw_f3600_a1000 sw1_v_f3600_a1000 sw2_v_f3600_a1000 ib1_ua_f3600_a1000 ib2_ua_f3600_a1000
destroy all
* case f4000_a1000
alterparam fin=4000e6
alterparam apk=1000e-3
reset
tran 4p 8n 0 4p
let d1 = v(d1p) - v(d1n)
let d2 = v(d2p) - v(d2n)
let q1 = -i(vd1) * v(vd1) * 1e3
let q2 = -i(vd2) * v(vd2) * 1e3
meas tran ta1 when d1=0 rise=1 td=4n
meas tran tb1 when d1=0 rise=5 td=4n
meas tran ta2 when d2=0 rise=1 td=4n
meas tran tb2 when d2=0 rise=3 td=4n
meas tran pp1 pp d1 from=4n to=8n
meas tran pp2 pp d2 from=4n to=8n
meas tran p1 avg q1 from=4n to=8n
meas tran p2 avg q2 from=4n to=8n
meas tran ia1 avg i(vmib1) from=4n to=8n
meas tran ia2 avg i(vmib2) from=4n to=8n
let ratio1_f4000_a1000 = 4000e6 * (tb1 - ta1) / 4
let ratio2_f4000_a1000 = 4000e6 * (tb2 - ta2) / 2
let p1_mw_f4000_a1000 = p1
let p2_mw_f4000_a1000 = p2
let sw1_v_f4000_a1000 = pp1 / 2
let sw2_v_f4000_a1000 = pp2 / 2
let ib1_ua_f4000_a1000 = ia1 * 1e6
let ib2_ua_f4000_a1000 = ia2 * 1e6
print ratio1_f4000_a1000 ratio2_f4000_a1000 p1_mw_f4000_a1000 p2_mw_f4000_a1000 sw1_v_f4000_a1000 sw2_v_f4000_a1000 ib1_ua_f4000_a1000 ib2_ua_f4000_a1000
destroy all
* case f4400_a1000
alterparam fin=4400e6
alterparam apk=1000e-3
reset
tran 4p 8n 0 4p
let d1 = v(d1p) - v(d1n)
let d2 = v(d2p) - v(d2n)
let q1 = -i(vd1) * v(vd1) * 1e3
let q2 = -i(vd2) * v(vd2) * 1e3
meas tran ta1 when d1=0 rise=1 td=4n
meas tran tb1 when d1=0 rise=5 td=4n
meas tran ta2 when d2=0 rise=1 td=4n
meas tran tb2 when d2=0 rise=3 td=4n
meas tran pp1 pp d1 from=4n to=8n
meas tran pp2 pp d2 from=4n to=8n
meas tran p1 avg q1 from=4n to=8n
meas tran p2 avg q2 from=4n to=8n
meas tran ia1 avg i(vmib1) from=4n to=8n
meas tran ia2 avg i(vmib2) from=4n to=8n
let ratio1_f4400_a1000 = 4400e6 * (tb1 - ta1) / 4
let ratio2_f4400_a1000 = 4400e6 * (tb2 - ta2) / 2
let p1_mw_f4400_a1000 = p1
let p2_mw_f4400_a1000 = p2
let sw1_v_f4400_a1000 = pp1 / 2
let sw2_v_f4400_a1000 = pp2 / 2
let ib1_ua_f4400_a1000 = ia1 * 1e6
let ib2_ua_f4400_a1000 = ia2 * 1e6
print ratio1_f4400_a1000 ratio2_f4400_a1000 p1_mw_f4400_a1000 p2_mw_f4400_a1000 sw1_v_f4400_a1000 sw2_v_f4400_a1000 ib1_ua_f4400_a1000 ib2_ua_f4400_a1000
destroy all
* case f3600_a600
alterparam fin=3600e6
alterparam apk=600e-3
reset
tran 4p 8n 0 4p
let d1 = v(d1p) - v(d1n)
let d2 = v(d2p) - v(d2n)
let q1 = -i(vd1) * v(vd1) * 1e3
let q2 = -i(vd2) * v(vd2) * 1e3
meas tran ta1 when d1=0 rise=1 td=4n
meas tran tb1 when d1=0 rise=5 td=4n
meas tran ta2 when d2=0 rise=1 td=4n
meas tran tb2 when d2=0 rise=3 td=4n
meas tran pp1 pp d1 from=4n to=8n
meas tran pp2 pp d2 from=4n to=8n
meas tran p1 avg q1 from=4n to=8n
meas tran p2 avg q2 from=4n to=8n
meas tran ia1 avg i(vmib1) from=4n to=8n
meas tran ia2 avg i(vmib2) from=4n to=8n
let ratio1_f3600_a600 = 3600e6 * (tb1 - ta1) / 4
let ratio2_f3600_a600 = 3600e6 * (tb2 - ta2) / 2
let p1_mw_f3600_a600 = p1
let p2_mw_f3600_a600 = p2
let sw1_v_f3600_a600 = pp1 / 2
let sw2_v_f3600_a600 = pp2 / 2
let ib1_ua_f3600_a600 = ia1 * 1e6
let ib2_ua_f3600_a600 = ia2 * 1e6
print ratio1_f3600_a600 ratio2_f3600_a600 p1_mw_f3600_a600 p2_mw_f3600_a600 sw1_v_f3600_a600 sw2_v_f3600_a600 ib1_ua_f3600_a600 ib2_ua_f3600_a600
destroy all
* case f4000_a600
alterparam fin=4000e6
alterparam apk=600e-3
reset
tran 4p 8n 0 4p
let d1 = v(d1p) - v(d1n)
let d2 = v(d2p) - v(d2n)
let q1 = -i(vd1) * v(vd1) * 1e3
let q2 = -i(vd2) * v(vd2) * 1e3
meas tran ta1 when d1=0 rise=1 td=4n
meas tran tb1 when d1=0 rise=5 td=4n
meas tran ta2 when d2=0 rise=1 td=4n
meas tran tb2 when d2=0 rise=3 td=4n
meas tran pp1 pp d1 from=4n to=8n
meas tran pp2 pp d2 from=4n to=8n
meas tran p1 avg q1 from=4n to=8n
meas tran p2 avg q2 from=4n to=8n
meas tran ia1 avg i(vmib1) from=4n to=8n
meas tran ia2 avg i(vmib2) from=4n to=8n
let ratio1_f4000_a600 = 4000e6 * (tb1 - ta1) / 4
let ratio2_f4000_a600 = 4000e6 * (tb2 - ta2) / 2
let p1_mw_f4000_a600 = p1
let p2_mw_f4000_a600 = p2
let sw1_v_f4000_a600 = pp1 / 2
let sw2_v_f4000_a600 = pp2 / 2
let ib1_ua_f4000_a600 = ia1 * 1e6
let ib2_ua_f4000_a600 = ia2 * 1e6
print ratio1_f4000_a600 ratio2_f4000_a600 p1_mw_f4000_a600 p2_mw_f4000_a600 sw1_v_f4000_a600 sw2_v_f4000_a600 ib1_ua_f4000_a600 ib2_ua_f4000_a600
destroy all
* case f4400_a600
alterparam fin=4400e6
alterparam apk=600e-3
reset
tran 4p 8n 0 4p
let d1 = v(d1p) - v(d1n)
let d2 = v(d2p) - v(d2n)
let q1 = -i(vd1) * v(vd1) * 1e3
let q2 = -i(vd2) * v(vd2) * 1e3
meas tran ta1 when d1=0 rise=1 td=4n
meas tran tb1 when d1=0 rise=5 td=4n
meas tran ta2 when d2=0 rise=1 td=4n
meas tran tb2 when d2=0 rise=3 td=4n
meas tran pp1 pp d1 from=4n to=8n
meas tran pp2 pp d2 from=4n to=8n
meas tran p1 avg q1 from=4n to=8n
meas tran p2 avg q2 from=4n to=8n
meas tran ia1 avg i(vmib1) from=4n to=8n
meas tran ia2 avg i(vmib2) from=4n to=8n
let ratio1_f4400_a600 = 4400e6 * (tb1 - ta1) / 4
let ratio2_f4400_a600 = 4400e6 * (tb2 - ta2) / 2
let p1_mw_f4400_a600 = p1
let p2_mw_f4400_a600 = p2
let sw1_v_f4400_a600 = pp1 / 2
let sw2_v_f4400_a600 = pp2 / 2
let ib1_ua_f4400_a600 = ia1 * 1e6
let ib2_ua_f4400_a600 = ia2 * 1e6
print ratio1_f4400_a600 ratio2_f4400_a600 p1_mw_f4400_a600 p2_mw_f4400_a600 sw1_v_f4400_a600 sw2_v_f4400_a600 ib1_ua_f4400_a600 ib2_ua_f4400_a600
destroy all
.endc
