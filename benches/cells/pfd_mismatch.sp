* pfd_mismatch: timing mismatch of spiloc_pfd's UP and DN paths with coincident REF and FB edges
*
* Run from the project's root, one mismatch sample a seed:
*   python3 benches/cells/run_cell_decks.py --corner tt --seeds 1-20 benches/cells/pfd_mismatch.sp
* (without --seeds it gives the nominal figures). Sources and loads as benches/cells/pfd_ontime.sp:
* REF from 50 ohm with 300 ps 10-90 % edges, FB from an ideal source with 80 ps edges, their VDD/2
* crossings at the pins made coincident (first pass finds REF's pin crossing, FB is placed on it);
* 15 fF on each output, 20 fF on REFO.
* In lock the loop makes the charge of the UP and DN pulses equal, so a difference of the two
* widths with coincident edges is a static phase error of the same size (slope 1 while both
* pulses exist). spiloc_cp turns each VCTRL switch on at the complement's falling edge (UPB, DNB)
* and off at the true output's falling edge (UP, DN).
* Prints, each the mean over the settled cycles 8 to 10 (VDD/2 crossings):
*   dw_ps          UP width - DN width (the detector's share of the static phase error)
*   dwp_ps         (UP fall - UPB fall) - (DN fall - DNB fall): the widths spiloc_cp's two switch
*                  pairs deliver (the detector's share of the loop's static phase error)
*   ontime_up_ps, ontime_dn_ps   the two widths
*   ref_to_up_ps, fb_to_dn_ps    rising-edge delays from the pins
*   pin_offset_ps  FB pin crossing - REF pin crossing (0 when the placement held)
*   idd_ua         mean supply current over cycles 8 to 10 (125 MHz, the loads above included)
*   upb_lag_rise_ps, upb_lag_fall_ps   UPB's crossing less UP's, on UP's rising and falling edge
*                  (10th cycle; the pump's make-before-break sees these); dnb_lag_* the same for DN
.include cells/spiloc_pfd.spice
.param dt=0
VDD VDD 0 {vdd}
VREF refs 0 PULSE(0 {vdd} 1n 375p 375p 3.625n 8n)
RREF refs REF 50
VFB FB 0 PULSE(0 {vdd} {1.1375n+dt} 100p 100p 3.9n 8n)
* EN low until 0.5 ns: the detector starts from reset (its flops hold their state, so the operating
* point alone may leave them anywhere, even mid-rail)
VEN EN 0 PWL(0 0 0.5n 0 0.6n {vdd})
xpfd VDD 0 REF FB EN UP UPB DN DNB REFO spiloc_pfd
CUP UP 0 15f
CUPB UPB 0 15f
CDN DN 0 15f
CDNB DNB 0 15f
CREFO REFO 0 20f
.options method=trap reltol=1e-4
.control
set num_threads=1
* first pass: where REF crosses VDD/2 at its pin; then FB is placed on it
tran 1p 90n 0 5p
let hv = v(vdd)[0] / 2
meas tran tr0 when v(ref)=$&hv rise=10
let shift = tr0 - (72n + 1.1875n)
alterparam dt = $&shift
reset
tran 1p 90n 0 5p
let hv = v(vdd)[0] / 2
meas tran tr8 when v(ref)=$&hv rise=8
meas tran tf8 when v(fb)=$&hv rise=8
meas tran upr8 when v(up)=$&hv rise=8
meas tran upf8 when v(up)=$&hv fall=8
meas tran dnr8 when v(dn)=$&hv rise=8
meas tran dnf8 when v(dn)=$&hv fall=8
meas tran dbf8 when v(dnb)=$&hv fall=8
meas tran ubf8 when v(upb)=$&hv fall=8
meas tran dbr8 when v(dnb)=$&hv rise=8
meas tran tr9 when v(ref)=$&hv rise=9
meas tran tf9 when v(fb)=$&hv rise=9
meas tran upr9 when v(up)=$&hv rise=9
meas tran upf9 when v(up)=$&hv fall=9
meas tran dnr9 when v(dn)=$&hv rise=9
meas tran dnf9 when v(dn)=$&hv fall=9
meas tran dbf9 when v(dnb)=$&hv fall=9
meas tran ubf9 when v(upb)=$&hv fall=9
meas tran dbr9 when v(dnb)=$&hv rise=9
meas tran tr10 when v(ref)=$&hv rise=10
meas tran tf10 when v(fb)=$&hv rise=10
meas tran upr10 when v(up)=$&hv rise=10
meas tran upf10 when v(up)=$&hv fall=10
meas tran dnr10 when v(dn)=$&hv rise=10
meas tran dnf10 when v(dn)=$&hv fall=10
meas tran dbf10 when v(dnb)=$&hv fall=10
meas tran ubf10 when v(upb)=$&hv fall=10
meas tran dbr10 when v(dnb)=$&hv rise=10
let ontime_up_ps = 1e12 * ((upf8 - upr8) + (upf9 - upr9) + (upf10 - upr10)) / 3
let ontime_dn_ps = 1e12 * ((dnf8 - dnr8) + (dnf9 - dnr9) + (dnf10 - dnr10)) / 3
let wp_up_ps = 1e12 * ((upf8 - ubf8) + (upf9 - ubf9) + (upf10 - ubf10)) / 3
let wp_dn_ps = 1e12 * ((dnf8 - dbf8) + (dnf9 - dbf9) + (dnf10 - dbf10)) / 3
let ref_to_up_ps = 1e12 * ((upr8 - tr8) + (upr9 - tr9) + (upr10 - tr10)) / 3
let fb_to_dn_ps = 1e12 * ((dnr8 - tf8) + (dnr9 - tf9) + (dnr10 - tf10)) / 3
let pin_offset_ps = 1e12 * ((tf8 - tr8) + (tf9 - tr9) + (tf10 - tr10)) / 3
meas tran ubr10 when v(upb)=$&hv rise=10
let upb_lag_rise_ps = 1e12 * (ubf10 - upr10)
let upb_lag_fall_ps = 1e12 * (ubr10 - upf10)
let dnb_lag_rise_ps = 1e12 * (dbf10 - dnr10)
let dnb_lag_fall_ps = 1e12 * (dbr10 - dnf10)
meas tran idd_avg avg i(vdd) from=57n to=81n
let idd_ua = -1e6 * idd_avg
let dw_ps = ontime_up_ps - ontime_dn_ps
let dwp_ps = wp_up_ps - wp_dn_ps
echo dw_ps = $&dw_ps
echo dwp_ps = $&dwp_ps
echo ontime_up_ps = $&ontime_up_ps
echo ontime_dn_ps = $&ontime_dn_ps
echo ref_to_up_ps = $&ref_to_up_ps
echo fb_to_dn_ps = $&fb_to_dn_ps
echo pin_offset_ps = $&pin_offset_ps
echo idd_ua = $&idd_ua
echo upb_lag_rise_ps = $&upb_lag_rise_ps
echo upb_lag_fall_ps = $&upb_lag_fall_ps
echo dnb_lag_rise_ps = $&dnb_lag_rise_ps
echo dnb_lag_fall_ps = $&dnb_lag_fall_ps
.endc
