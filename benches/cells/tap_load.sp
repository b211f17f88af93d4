* tap_load.sp: the capacitance each tap presents to the tank, a side, under a 4 GHz differential
* swing of 0.9 V a side (about the kept amplitude at tt; bench osc)
*
* Run at a corner from the project's root:
*   python3 benches/cells/run_cell_decks.py --corner tt benches/cells/tap_load.sp
* Three copies of the drive, one a tap: the first spiloc_div_cml (outputs 20 fF a side, the
* second divider's input), spiloc_ampdet (DETCLK and SAMPLE low) and spiloc_outbuf (enabled, CLR
* low, 100 fF a side), each fed by an ideal 20 uA as spiloc_bias gives. TP = 0.9 sin(wt),
* TN = -0.9 sin(wt), both about 0 V as the tank. The effective capacitance at TP is the
* quadrature part of the current into it: C = 2 INTEG(i cos(wt)) / (A w T) over T = 2 ns (8
* cycles) after 2 ns; its in-phase part gives the loss as a parallel resistance a side.
* Prints c_div_ff, c_det_ff, c_buf_ff, c_taps_ff (their sum), the parallel loss resistance of each
* (r_div_kohm, r_det_kohm, r_buf_kohm) and of the three together (r_taps_kohm). bench core
* (benches/core.py) puts these capacitors on the tank in place of the cells.

.include cells/spiloc_div_cml.spice
.include cells/spiloc_ampdet.spice
.include cells/spiloc_outbuf.spice
.param amp=0.9 f0=4e9
VDD VDD 0 {vdd}
VPD PD 0 0
VOEN OEN 0 {vdd}
VCLR CLR 0 0
VCLK DCLK 0 0
VSMP SAMPLE 0 0
* divider
VTPD TPD 0 SIN(0 {amp} {f0})
VTND TND 0 SIN(0 {-amp} {f0})
IBD VDD IBD 20u
XDIV VDD 0 TPD TND D1P D1N IBD PD spiloc_div_cml
CD1P D1P 0 20f
CD1N D1N 0 20f
* detector
VTPA TPA 0 SIN(0 {amp} {f0})
VTNA TNA 0 SIN(0 {-amp} {f0})
IBA VDD IBA 20u
XDET VDD 0 TPA TNA DCLK SAMPLE RISING IBA spiloc_ampdet
* buffer
VTPB TPB 0 SIN(0 {amp} {f0})
VTNB TNB 0 SIN(0 {-amp} {f0})
IBB VDD IBB 20u
XBUF VDD 0 TPB TNB OEN CLR CLKP CLKN GATED IBB spiloc_outbuf
CLP CLKP 0 100f
CLN CLKN 0 100f

.control
set num_threads=1
tran 2.5p 4n 0 2.5p
let xqd = -i(vtpd) * cos(2*pi*4e9*time)
let xpd = -i(vtpd) * sin(2*pi*4e9*time)
let xqa = -i(vtpa) * cos(2*pi*4e9*time)
let xpa = -i(vtpa) * sin(2*pi*4e9*time)
let xqb = -i(vtpb) * cos(2*pi*4e9*time)
let xpb = -i(vtpb) * sin(2*pi*4e9*time)
meas tran qd INTEG xqd from=2n to=4n
meas tran pd INTEG xpd from=2n to=4n
meas tran qa INTEG xqa from=2n to=4n
meas tran pa INTEG xpa from=2n to=4n
meas tran qb INTEG xqb from=2n to=4n
meas tran pb INTEG xpb from=2n to=4n
let k = 2 / (0.9 * 2 * pi * 4e9 * 2e-9)
let c_div_ff = qd * k * 1e15
let c_det_ff = qa * k * 1e15
let c_buf_ff = qb * k * 1e15
let c_taps_ff = c_div_ff + c_det_ff + c_buf_ff
let r_div_kohm = 0.9 * 2e-9 / (2 * pd) / 1000
let r_det_kohm = 0.9 * 2e-9 / (2 * pa) / 1000
let r_buf_kohm = 0.9 * 2e-9 / (2 * pb) / 1000
let r_taps_kohm = 1 / (1 / r_div_kohm + 1 / r_det_kohm + 1 / r_buf_kohm)
print c_div_ff c_det_ff c_buf_ff c_taps_ff r_div_kohm r_det_kohm r_buf_kohm r_taps_kohm
.endc
.end
