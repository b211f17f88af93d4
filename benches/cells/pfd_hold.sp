* pfd_hold: spiloc_pfd holds each state 16 ns with its clock idle, at 125 C; EN low holds both
* outputs low (review M2)
*
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner ff benches/cells/pfd_hold.sp
* (the runner supplies the corner's models, .param vdd and .temp; this deck then sets 125 C
* whatever the corner, the worst case for the leakage the keepers hold against: at ff the
* corner's process and 1.89 V at 125 C).
* Sources and loads as benches/cells/pfd_ontime.sp: REF from 50 ohm with 300 ps 10-90 % edges,
* FB from an ideal source with 80 ps edges, 15 fF on each output, 20 fF on REFO.
* xh (EN high), one slow sequence, each state held 16 ns:
*   idle   0-18 ns     REF and FB low: UP = DN = 0 (B nodes float high)
*   upclk  20-38 ns    REF rises at 20 ns and stays high: UP = 1 held with its clock high (A floats high)
*   uphold 38-56 ns    REF falls at 38 ns: UP = 1 held with its clock low (B floats low)
*   rstfb  58-76 ns    FB rises at 58 ns: reset; FB stays high: UP = DN = 0 (DN's A floats low)
*   dnclk  80-98 ns    FB falls at 78 ns, rises at 80 ns and stays high: DN = 1 with its clock high
*   dnhold 98-116 ns   FB falls at 98 ns: DN = 1 held with its clock low
*   rstref 118-136 ns  REF rises at 118 ns: reset; REF stays high: UP = DN = 0 (UP's A floats low)
*   Each window is judged from 2 ns after its edge to its end (16 ns).
* xe (EN low): REF 125 MHz, FB 125 MHz 2 ns late, 0-136 ns: UP = DN = 0.
* Prints, for each window W above: W_up_mv, W_dn_mv = the outputs' worst distance from the rail
* they should sit at (mV); W_bu_mv, W_bd_mv, W_ua_mv, W_da_mv the same for the dynamic nodes
* (B = not UP; A high but after a reset while the clock is high); enlow_up_mv, enlow_dn_mv = the
* highest UP and DN with EN low; temp_c = the circuit's temperature.
.include cells/spiloc_pfd.spice
.temp 125
VDD VDD 0 {vdd}
* EN low until 0.5 ns: the detector starts from reset (its flops hold their state, so the operating
* point alone may leave them anywhere, even mid-rail)
VEN EN 0 PWL(0 0 0.5n 0 0.6n {vdd})
VREF refs 0 PWL(0 0 20n 0 20.375n {vdd} 38n {vdd} 38.375n 0 118n 0 118.375n {vdd} 140n {vdd})
RREF refs REF 50
VFB FB 0 PWL(0 0 58n 0 58.1n {vdd} 78n {vdd} 78.1n 0 80n 0 80.1n {vdd} 98n {vdd} 98.1n 0 140n 0)
xh VDD 0 REF FB EN UP UPB DN DNB REFO spiloc_pfd
CUP UP 0 15f
CUPB UPB 0 15f
CDN DN 0 15f
CDNB DNB 0 15f
CREFO REFO 0 20f
VENL ENL 0 0
VREFE refes 0 PULSE(0 {vdd} 1n 375p 375p 3.625n 8n)
RREFE refes REFE 50
VFBE FBE 0 PULSE(0 {vdd} 3.1375n 100p 100p 3.9n 8n)
xe VDD 0 REFE FBE ENL UPE UPBE DNE DNBE REFOE spiloc_pfd
CUPE UPE 0 15f
CUPBE UPBE 0 15f
CDNE DNE 0 15f
CDNBE DNBE 0 15f
CREFOE REFOE 0 20f
BT tc 0 V=temper
.options method=trap reltol=1e-4
.control
set num_threads=1
tran 10p 137n 0 20p
let vd = v(vdd)[0]
meas tran temp_c find v(tc) at=1n
* idle: all low except B high
meas tran i_up max v(up) from=2n to=18n
meas tran i_dn max v(dn) from=2n to=18n
meas tran i_bu min v(xh.bu) from=2n to=18n
meas tran i_bd min v(xh.bd) from=2n to=18n
meas tran i_ua min v(xh.ua) from=2n to=18n
meas tran i_da min v(xh.da) from=2n to=18n
let idle_up_mv = 1000 * i_up
let idle_dn_mv = 1000 * i_dn
let idle_bu_mv = 1000 * (vd - i_bu)
let idle_bd_mv = 1000 * (vd - i_bd)
let idle_ua_mv = 1000 * (vd - i_ua)
let idle_da_mv = 1000 * (vd - i_da)
* upclk: UP high, bu low, ua high (floating, clock high)
meas tran a_up min v(up) from=22n to=38n
meas tran a_dn max v(dn) from=22n to=38n
meas tran a_bu max v(xh.bu) from=22n to=38n
meas tran a_ua min v(xh.ua) from=22n to=38n
let upclk_up_mv = 1000 * (vd - a_up)
let upclk_dn_mv = 1000 * a_dn
let upclk_bu_mv = 1000 * a_bu
let upclk_ua_mv = 1000 * (vd - a_ua)
* uphold: UP high, bu low (floating, clock low)
meas tran b_up min v(up) from=40n to=56n
meas tran b_dn max v(dn) from=40n to=56n
meas tran b_bu max v(xh.bu) from=40n to=56n
meas tran b_ua min v(xh.ua) from=40n to=56n
let uphold_up_mv = 1000 * (vd - b_up)
let uphold_dn_mv = 1000 * b_dn
let uphold_bu_mv = 1000 * b_bu
let uphold_ua_mv = 1000 * (vd - b_ua)
* rstfb: both low, DN's A low (floating, FB high), DN's B high
meas tran c_up max v(up) from=60n to=76n
meas tran c_dn max v(dn) from=60n to=76n
meas tran c_bd min v(xh.bd) from=60n to=76n
meas tran c_da max v(xh.da) from=60n to=76n
let rstfb_up_mv = 1000 * c_up
let rstfb_dn_mv = 1000 * c_dn
let rstfb_bd_mv = 1000 * (vd - c_bd)
let rstfb_da_mv = 1000 * c_da
* dnclk: DN high with FB high
meas tran d_up max v(up) from=82n to=98n
meas tran d_dn min v(dn) from=82n to=98n
meas tran d_bd max v(xh.bd) from=82n to=98n
meas tran d_da min v(xh.da) from=82n to=98n
let dnclk_up_mv = 1000 * d_up
let dnclk_dn_mv = 1000 * (vd - d_dn)
let dnclk_bd_mv = 1000 * d_bd
let dnclk_da_mv = 1000 * (vd - d_da)
* dnhold: DN high with FB low
meas tran e_up max v(up) from=100n to=116n
meas tran e_dn min v(dn) from=100n to=116n
meas tran e_bd max v(xh.bd) from=100n to=116n
let dnhold_up_mv = 1000 * e_up
let dnhold_dn_mv = 1000 * (vd - e_dn)
let dnhold_bd_mv = 1000 * e_bd
* rstref: both low, UP's A low (floating, REF high), UP's B high
meas tran f_up max v(up) from=120n to=136n
meas tran f_dn max v(dn) from=120n to=136n
meas tran f_bu min v(xh.bu) from=120n to=136n
meas tran f_ua max v(xh.ua) from=120n to=136n
let rstref_up_mv = 1000 * f_up
let rstref_dn_mv = 1000 * f_dn
let rstref_bu_mv = 1000 * (vd - f_bu)
let rstref_ua_mv = 1000 * f_ua
* EN low
meas tran g_up max v(upe) from=2n to=136n
meas tran g_dn max v(dne) from=2n to=136n
let enlow_up_mv = 1000 * g_up
let enlow_dn_mv = 1000 * g_dn
echo idle_up_mv = $&idle_up_mv
echo idle_dn_mv = $&idle_dn_mv
echo idle_bu_mv = $&idle_bu_mv
echo idle_bd_mv = $&idle_bd_mv
echo idle_ua_mv = $&idle_ua_mv
echo idle_da_mv = $&idle_da_mv
echo upclk_up_mv = $&upclk_up_mv
echo upclk_dn_mv = $&upclk_dn_mv
echo upclk_bu_mv = $&upclk_bu_mv
echo upclk_ua_mv = $&upclk_ua_mv
echo uphold_up_mv = $&uphold_up_mv
echo uphold_dn_mv = $&uphold_dn_mv
echo uphold_bu_mv = $&uphold_bu_mv
echo uphold_ua_mv = $&uphold_ua_mv
echo rstfb_up_mv = $&rstfb_up_mv
echo rstfb_dn_mv = $&rstfb_dn_mv
echo rstfb_bd_mv = $&rstfb_bd_mv
echo rstfb_da_mv = $&rstfb_da_mv
echo dnclk_up_mv = $&dnclk_up_mv
echo dnclk_dn_mv = $&dnclk_dn_mv
echo dnclk_bd_mv = $&dnclk_bd_mv
echo dnclk_da_mv = $&dnclk_da_mv
echo dnhold_up_mv = $&dnhold_up_mv
echo dnhold_dn_mv = $&dnhold_dn_mv
echo dnhold_bd_mv = $&dnhold_bd_mv
echo rstref_up_mv = $&rstref_up_mv
echo rstref_dn_mv = $&rstref_dn_mv
echo rstref_bu_mv = $&rstref_bu_mv
echo rstref_ua_mv = $&rstref_ua_mv
echo enlow_up_mv = $&enlow_up_mv
echo enlow_dn_mv = $&enlow_dn_mv
.endc
