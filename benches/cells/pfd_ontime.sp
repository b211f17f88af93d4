* pfd_ontime: spiloc_pfd alone with coincident REF and FB edges (review R4)
*
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner ss benches/cells/pfd_ontime.sp
* (the runner supplies the corner's models, .temp and .param vdd).
* REF from 50 ohm with 300 ps 10-90 % edges, FB from an ideal source with 80 ps edges, their
* VDD/2 crossings at the pins coincident (FB's source edge placed on REF's measured pin crossing).
* Each output loaded by 15 fF (about the gate load of spiloc_cp's driver on it), REFO by 20 fF.
* Prints: ontime_up_ps, ontime_dn_ps (pulse widths at VDD/2 with coincident edges: the on-time
* that multiplies the pump's mismatch, R4), ref_to_up_ps, fb_to_dn_ps (rising-edge delays from
* the pins' VDD/2 crossings) and skew_ps = ref_to_up - fb_to_dn, all over the 10th cycle.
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
meas tran tr when v(ref)=$&hv rise=10
meas tran tf when v(fb)=$&hv rise=10
meas tran upr when v(up)=$&hv rise=10
meas tran upf when v(up)=$&hv fall=10
meas tran dnr when v(dn)=$&hv rise=10
meas tran dnf when v(dn)=$&hv fall=10
let ontime_up_ps = 1e12 * (upf - upr)
let ontime_dn_ps = 1e12 * (dnf - dnr)
let ref_to_up_ps = 1e12 * (upr - tr)
let fb_to_dn_ps = 1e12 * (dnr - tf)
let skew_ps = ref_to_up_ps - fb_to_dn_ps
let pin_offset_ps = 1e12 * (tf - tr)
echo ontime_up_ps = $&ontime_up_ps
echo ontime_dn_ps = $&ontime_dn_ps
echo ref_to_up_ps = $&ref_to_up_ps
echo fb_to_dn_ps = $&fb_to_dn_ps
echo skew_ps = $&skew_ps
echo pin_offset_ps = $&pin_offset_ps
.endc
