* outbuf_steady: spiloc_outbuf running steadily from an ideal tank, and its load on the tank.
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner tt benches/cells/outbuf_steady.sp
* INP/INN: ideal antiphase sines at 0 V DC, APK peak a side, at FIN (as the tank); OEN = 1, CLR = 0;
* 100 fF on CLKP and on CLKN; IB an ideal 20 uA from VDD. Trap, 2.5 ps fixed step (100 a cycle at
* 4 GHz), 10 ns, read from 7 to 10 ns: the retimer's master latch passes the enable only once CP
* swings high, and from t = 0 the CML chain's coupling takes 3 to 4 ns at ss to swing CP fully (the
* 4 ns of the two-latch retimer left the output stopped at ss, 4.1 and 4.4 GHz, 2026-12-24).
* Printed for each case C = fFIN_aAPK (FIN in MHz, APK in mV):
*   dutyp_C, dutyn_C   time above VDD/2 over the period, CLKP and CLKN (mean of the 1st and 5th cycle after 7 ns)
*   hip_C, lop_C       CLKP's highest and lowest level (V); hin_C as hip for CLKN
*   trp_ps_C           CLKP's 20-80 % rise time (ps), the first whole rise after 4 ns
*   p_mw_C             power from VDD, IB's 20 uA included
* and first, at the tank's rest point (.op, sources at 0 V): tank_c_ff and tank_r_kohm, the small-signal
* load on INP at 4 GHz (INN held).
.include cells/spiloc_outbuf.spice
.param fin=4e9 apk=1.0
VDD VDD 0 {vdd}
VINP INP 0 DC 0 AC 1 SIN(0 {apk} {fin})
VINN INN 0 SIN(0 {-apk} {fin})
VOEN OEN 0 {vdd}
VCLR CLR 0 0
IB VDD IB 20u
xbuf VDD 0 INP INN OEN CLR CLKP CLKN GATED IB spiloc_outbuf
CLP CLKP 0 100f
CLN CLKN 0 100f
.options method=trap
.control
set num_threads=1
op
ac lin 1 4e9 4e9
let y = -i(vinp)
let tank_c_ff = imag(y) / (2 * pi * 4e9) * 1e15
let tank_r_kohm = 1e-3 / real(y)
print tank_c_ff tank_r_kohm
destroy all
* case f4000_a1000
alterparam fin=4000e6
alterparam apk=1000e-3
reset
tran 2.5p 10n 0 2.5p
let q = -i(vdd) * v(vdd) * 1e3
let cp = v(clkp) / v(vdd)
let cn = v(clkn) / v(vdd)
meas tran r1p when cp=0.5 rise=1 td=7n
meas tran r2p when cp=0.5 rise=5 td=7n
meas tran f1p when cp=0.5 fall=1 td=7n
meas tran f2p when cp=0.5 fall=5 td=7n
meas tran r1n when cn=0.5 rise=1 td=7n
meas tran r2n when cn=0.5 rise=5 td=7n
meas tran f1n when cn=0.5 fall=1 td=7n
meas tran f2n when cn=0.5 fall=5 td=7n
meas tran hip max v(clkp) from=7n to=10n
meas tran lop min v(clkp) from=7n to=10n
meas tran hin max v(clkn) from=7n to=10n
meas tran lon min v(clkn) from=7n to=10n
meas tran t10 when cp=0.2 rise=2 td=7n
meas tran t90a when cp=0.8 rise=2 td=7n
meas tran t90b when cp=0.8 rise=3 td=7n
meas tran pav avg q from=7n to=10n
let tp = (r2p - r1p) / 4
let tn = (r2n - r1n) / 4
let hp = (f1p - r1p + f2p - r2p) / 2
if hp < 0
let hp = hp + tp
end
let hn = (f1n - r1n + f2n - r2n) / 2
if hn < 0
let hn = hn + tn
end
let dutyp_f4000_a1000 = hp / tp
let dutyn_f4000_a1000 = hn / tn
let hip_f4000_a1000 = hip
let lop_f4000_a1000 = lop
let hin_f4000_a1000 = hin
let tr = t90a - t10
if tr < 0
let tr = t90b - t10
end
let trp_ps_f4000_a1000 = tr * 1e12
let p_mw_f4000_a1000 = pav
print dutyp_f4000_a1000 dutyn_f4000_a1000 hip_f4000_a1000 lop_f4000_a1000 hin_f4000_a1000 trp_ps_f4000_a1000 p_mw_f4000_a1000
destroy all
* case f3900_a600
alterparam fin=3900e6
alterparam apk=600e-3
reset
tran 2.5p 10n 0 2.5p
let q = -i(vdd) * v(vdd) * 1e3
let cp = v(clkp) / v(vdd)
let cn = v(clkn) / v(vdd)
meas tran r1p when cp=0.5 rise=1 td=7n
meas tran r2p when cp=0.5 rise=5 td=7n
meas tran f1p when cp=0.5 fall=1 td=7n
meas tran f2p when cp=0.5 fall=5 td=7n
meas tran r1n when cn=0.5 rise=1 td=7n
meas tran r2n when cn=0.5 rise=5 td=7n
meas tran f1n when cn=0.5 fall=1 td=7n
meas tran f2n when cn=0.5 fall=5 td=7n
meas tran hip max v(clkp) from=7n to=10n
meas tran lop min v(clkp) from=7n to=10n
meas tran hin max v(clkn) from=7n to=10n
meas tran lon min v(clkn) from=7n to=10n
meas tran t10 when cp=0.2 rise=2 td=7n
meas tran t90a when cp=0.8 rise=2 td=7n
meas tran t90b when cp=0.8 rise=3 td=7n
meas tran pav avg q from=7n to=10n
let tp = (r2p - r1p) / 4
let tn = (r2n - r1n) / 4
let hp = (f1p - r1p + f2p - r2p) / 2
if hp < 0
let hp = hp + tp
end
let hn = (f1n - r1n + f2n - r2n) / 2
if hn < 0
let hn = hn + tn
end
let dutyp_f3900_a600 = hp / tp
let dutyn_f3900_a600 = hn / tn
let hip_f3900_a600 = hip
let lop_f3900_a600 = lop
let hin_f3900_a600 = hin
let tr = t90a - t10
if tr < 0
let tr = t90b - t10
end
let trp_ps_f3900_a600 = tr * 1e12
let p_mw_f3900_a600 = pav
print dutyp_f3900_a600 dutyn_f3900_a600 hip_f3900_a600 lop_f3900_a600 hin_f3900_a600 trp_ps_f3900_a600 p_mw_f3900_a600
destroy all
* case f3600_a1400
alterparam fin=3600e6
alterparam apk=1400e-3
reset
tran 2.5p 10n 0 2.5p
let q = -i(vdd) * v(vdd) * 1e3
let cp = v(clkp) / v(vdd)
let cn = v(clkn) / v(vdd)
meas tran r1p when cp=0.5 rise=1 td=7n
meas tran r2p when cp=0.5 rise=5 td=7n
meas tran f1p when cp=0.5 fall=1 td=7n
meas tran f2p when cp=0.5 fall=5 td=7n
meas tran r1n when cn=0.5 rise=1 td=7n
meas tran r2n when cn=0.5 rise=5 td=7n
meas tran f1n when cn=0.5 fall=1 td=7n
meas tran f2n when cn=0.5 fall=5 td=7n
meas tran hip max v(clkp) from=7n to=10n
meas tran lop min v(clkp) from=7n to=10n
meas tran hin max v(clkn) from=7n to=10n
meas tran lon min v(clkn) from=7n to=10n
meas tran t10 when cp=0.2 rise=2 td=7n
meas tran t90a when cp=0.8 rise=2 td=7n
meas tran t90b when cp=0.8 rise=3 td=7n
meas tran pav avg q from=7n to=10n
let tp = (r2p - r1p) / 4
let tn = (r2n - r1n) / 4
let hp = (f1p - r1p + f2p - r2p) / 2
if hp < 0
let hp = hp + tp
end
let hn = (f1n - r1n + f2n - r2n) / 2
if hn < 0
let hn = hn + tn
end
let dutyp_f3600_a1400 = hp / tp
let dutyn_f3600_a1400 = hn / tn
let hip_f3600_a1400 = hip
let lop_f3600_a1400 = lop
let hin_f3600_a1400 = hin
let tr = t90a - t10
if tr < 0
let tr = t90b - t10
end
let trp_ps_f3600_a1400 = tr * 1e12
let p_mw_f3600_a1400 = pav
print dutyp_f3600_a1400 dutyn_f3600_a1400 hip_f3600_a1400 lop_f3600_a1400 hin_f3600_a1400 trp_ps_f3600_a1400 p_mw_f3600_a1400
destroy all
* case f4100_a600
alterparam fin=4100e6
alterparam apk=600e-3
reset
tran 2.5p 10n 0 2.5p
let q = -i(vdd) * v(vdd) * 1e3
let cp = v(clkp) / v(vdd)
let cn = v(clkn) / v(vdd)
meas tran r1p when cp=0.5 rise=1 td=7n
meas tran r2p when cp=0.5 rise=5 td=7n
meas tran f1p when cp=0.5 fall=1 td=7n
meas tran f2p when cp=0.5 fall=5 td=7n
meas tran r1n when cn=0.5 rise=1 td=7n
meas tran r2n when cn=0.5 rise=5 td=7n
meas tran f1n when cn=0.5 fall=1 td=7n
meas tran f2n when cn=0.5 fall=5 td=7n
meas tran hip max v(clkp) from=7n to=10n
meas tran lop min v(clkp) from=7n to=10n
meas tran hin max v(clkn) from=7n to=10n
meas tran lon min v(clkn) from=7n to=10n
meas tran t10 when cp=0.2 rise=2 td=7n
meas tran t90a when cp=0.8 rise=2 td=7n
meas tran t90b when cp=0.8 rise=3 td=7n
meas tran pav avg q from=7n to=10n
let tp = (r2p - r1p) / 4
let tn = (r2n - r1n) / 4
let hp = (f1p - r1p + f2p - r2p) / 2
if hp < 0
let hp = hp + tp
end
let hn = (f1n - r1n + f2n - r2n) / 2
if hn < 0
let hn = hn + tn
end
let dutyp_f4100_a600 = hp / tp
let dutyn_f4100_a600 = hn / tn
let hip_f4100_a600 = hip
let lop_f4100_a600 = lop
let hin_f4100_a600 = hin
let tr = t90a - t10
if tr < 0
let tr = t90b - t10
end
let trp_ps_f4100_a600 = tr * 1e12
let p_mw_f4100_a600 = pav
print dutyp_f4100_a600 dutyn_f4100_a600 hip_f4100_a600 lop_f4100_a600 hin_f4100_a600 trp_ps_f4100_a600 p_mw_f4100_a600
destroy all
* case f4400_a1000
alterparam fin=4400e6
alterparam apk=1000e-3
reset
tran 2.5p 10n 0 2.5p
let q = -i(vdd) * v(vdd) * 1e3
let cp = v(clkp) / v(vdd)
let cn = v(clkn) / v(vdd)
meas tran r1p when cp=0.5 rise=1 td=7n
meas tran r2p when cp=0.5 rise=5 td=7n
meas tran f1p when cp=0.5 fall=1 td=7n
meas tran f2p when cp=0.5 fall=5 td=7n
meas tran r1n when cn=0.5 rise=1 td=7n
meas tran r2n when cn=0.5 rise=5 td=7n
meas tran f1n when cn=0.5 fall=1 td=7n
meas tran f2n when cn=0.5 fall=5 td=7n
meas tran hip max v(clkp) from=7n to=10n
meas tran lop min v(clkp) from=7n to=10n
meas tran hin max v(clkn) from=7n to=10n
meas tran lon min v(clkn) from=7n to=10n
meas tran t10 when cp=0.2 rise=2 td=7n
meas tran t90a when cp=0.8 rise=2 td=7n
meas tran t90b when cp=0.8 rise=3 td=7n
meas tran pav avg q from=7n to=10n
let tp = (r2p - r1p) / 4
let tn = (r2n - r1n) / 4
let hp = (f1p - r1p + f2p - r2p) / 2
if hp < 0
let hp = hp + tp
end
let hn = (f1n - r1n + f2n - r2n) / 2
if hn < 0
let hn = hn + tn
end
let dutyp_f4400_a1000 = hp / tp
let dutyn_f4400_a1000 = hn / tn
let hip_f4400_a1000 = hip
let lop_f4400_a1000 = lop
let hin_f4400_a1000 = hin
let tr = t90a - t10
if tr < 0
let tr = t90b - t10
end
let trp_ps_f4400_a1000 = tr * 1e12
let p_mw_f4400_a1000 = pav
print dutyp_f4400_a1000 dutyn_f4400_a1000 hip_f4400_a1000 lop_f4400_a1000 hin_f4400_a1000 trp_ps_f4400_a1000 p_mw_f4400_a1000
destroy all
.endc
