* gate_retime: spiloc_outbuf's retimer on an ideal tank, the enable switched once each way.
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner tt benches/cells/gate_retime.sp
* (the development deck of the G1 fix and of the master latch, kept; run at tt, ss and ff on 2026-12-24.)
* INP/INN: ideal antiphase sines at 0 V DC, 1.0 V peak a side, 4 GHz, then 4.4 GHz (suffix _44);
* CLR high until 0.5 ns; OEN
* rises at 12.013 ns and falls at 16.1 ns (arbitrary phases); 100 fF on CLKP and CLKN; IB an ideal
* 20 uA. Trap, 2.5 ps fixed step. Printed:
*   q2b_en_ps, q2b_dis_ps  Q2B's mid-rail crossing after the CKF rising edge that captured it (the
*                          synchroniser's delay; CKF rises as CP falls, and the master latch takes
*                          Q2B while CP is high, from about 125 ps on)
* and writes CLKP, CLKN, GATED to build/cells/gate_retime_f4000.txt and _f4400.txt (overwritten at
* each corner), for the pulse check of benches/gate.py (pulses()).
.include cells/spiloc_outbuf.spice
.param fin=4e9
VDD VDD 0 {vdd}
VINP INP 0 DC 0 SIN(0 1.0 {fin})
VINN INN 0 SIN(0 -1.0 {fin})
VOEN OEN 0 PWL(0 0 12.013n 0 12.033n {vdd} 16.1n {vdd} 16.12n 0)
VCLR CLR 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0)
IB VDD IB 20u
xbuf VDD 0 INP INN OEN CLR CLKP CLKN GATED IB spiloc_outbuf
CLP CLKP 0 100f
CLN CLKN 0 100f
.options method=trap
.control
set num_threads=1
tran 2.5p 20n 0 2.5p
set wr_singlescale
set wr_vecnames
wrdata build/cells/gate_retime_f4000.txt v(clkp) v(clkn) v(gated) v(vdd)
let h = v(vdd) / 2
meas tran tq2be when v(xbuf.q2b)=h fall=1 td=12n
meas tran tq2bd when v(xbuf.q2b)=h rise=1 td=16.1n
meas tran tcke when v(xbuf.ckf)=h rise=LAST from=12n to=tq2be
meas tran tckd when v(xbuf.ckf)=h rise=LAST from=16.1n to=tq2bd
let q2b_en_ps = (tq2be - tcke) * 1e12
let q2b_dis_ps = (tq2bd - tckd) * 1e12
print q2b_en_ps q2b_dis_ps
alterparam fin=4.4e9
reset
tran 2.5p 20n 0 2.5p
wrdata build/cells/gate_retime_f4400.txt v(clkp) v(clkn) v(gated) v(vdd)
let h = v(vdd) / 2
meas tran tq2be4 when v(xbuf.q2b)=h fall=1 td=12n
meas tran tq2bd4 when v(xbuf.q2b)=h rise=1 td=16.1n
meas tran tcke4 when v(xbuf.ckf)=h rise=LAST from=12n to=tq2be4
meas tran tckd4 when v(xbuf.ckf)=h rise=LAST from=16.1n to=tq2bd4
let q2b_en_ps_44 = (tq2be4 - tcke4) * 1e12
let q2b_dis_ps_44 = (tq2bd4 - tckd4) * 1e12
print q2b_en_ps_44 q2b_dis_ps_44
.endc
