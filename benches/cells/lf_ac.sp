* lf_ac.sp: spiloc_lf seen from VCTRL (.ac), and its R, C1, C2 fitted in closed form
*
* Run at a corner from the project's root:
*   python3 benches/cells/run_cell_decks.py --corner tt benches/cells/lf_ac.sp
* bench `model` (benches/model.py) runs this same deck on $SIGNOFF_HEADER, with the .include of
* the cell swapped for $SIGNOFF_NETLIST and vbias set to the lock point's VCTRL.
*
* The cell is taken as  Y(s) = s C2 + s C1 / (1 + s R C1)  (C2 from VCTRL to VSS, R in series with
* C1); with Ceq = Y / (j w) = C2 + C1 / (1 + j w tau), tau = R C1:
*   C1 + C2 = Re Ceq at 1 kHz (w tau below 1e-3 there)
*   at f_fit: tau = (C1 + C2 - Re Ceq) / (-Im Ceq w),  C1 = -Im Ceq (1 + (w tau)^2) / (w tau),
*   C2 = (C1 + C2) - C1,  R = tau / C1
* and fit_err_pct is the largest |Ceq - model| / |Ceq| over 1 kHz .. 100 MHz (the resistor's
* parasitic capacitance, split between its ends, is what the three elements leave out).
* Prints r_kohm, c1_pf, c2_pf, fz_mhz (1/(2 pi R C1)), fp_mhz (1/(2 pi R C1 C2/(C1+C2))), fit_err_pct.
*
* Results: see the table in cells/spiloc_lf.spice (filled in from runs of this deck).

.include cells/spiloc_lf.spice
.param vbias = 0.9
VT VCTRL 0 dc {vbias} ac 1
XLF VCTRL 0 spiloc_lf

.control
set num_threads=1
* the fit frequency, near the filter's zero (about 0.45 MHz) where both terms of Ceq are large
let f_fit = 1e6
ac dec 50 1k 1g
let w = 2*pi*frequency
* current into the cell is -i(vt) (ngspice: + node through the source to - node)
let ceq = -i(vt)/j(w)
let cre = real(ceq)
let cim = imag(ceq)
meas ac ctot find cre at=1k
meas ac re_f find cre at=$&f_fit
meas ac im_f find cim at=$&f_fit
let wf = 2*pi*f_fit
let tau = (ctot - re_f)/(-im_f*wf)
let c1 = -im_f*(1 + (wf*tau)^2)/(wf*tau)
let c2 = ctot - c1
let r = tau/c1
let cmod = c2 + c1/(1 + j(w*tau))
let err = 100*mag(ceq - cmod)/mag(ceq)
meas ac errmax max err from=1k to=100meg
let r_kohm = r/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let fz_mhz = 1/(2*pi*tau)/1e6
let fp_mhz = (c1 + c2)/(2*pi*tau*c2)/1e6
let fit_err_pct = errmax
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "fz_mhz = $&fz_mhz"
echo "fp_mhz = $&fp_mhz"
echo "fit_err_pct = $&fit_err_pct"
.endc
.end
