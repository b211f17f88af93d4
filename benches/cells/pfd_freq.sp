* pfd_freq: frequency memory of spiloc_pfd (review M2): frequency offsets and REF's duty
*
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner tt benches/cells/pfd_freq.sp
* (the runner supplies the corner's models, .temp and .param vdd).
* Four copies of the detector in one transient, each with its own sources and loads as
* benches/cells/pfd_ontime.sp: REF from 50 ohm with 300 ps 10-90 % edges (125 MHz), FB from an
* ideal source with 80 ps edges; 15 fF on each output, 20 fF on REFO.
*   xs: FB 5 % slow (118.75 MHz); xf: FB 5 % fast (131.25 MHz). Both beat with REF at 6.25 MHz,
*       so the phase slips a whole cycle every 160 ns; the duties are averaged over two slips
*       (20 to 340 ns), so the result does not hang on the starting phase. A tri-state detector
*       gives UP - DN about +0.5 (FB slow) and -0.5 (FB fast); a detector without frequency
*       memory (UP only while REF is high) gives about 0.
*   x4, x6: REF at 40 % and 60 % duty (VDD/2 crossings 3.2 ns and 4.8 ns apart), FB at 125 MHz
*       5 ns late (VDD/2 crossings at the pins). UP's width less DN's equals the offset in a
*       tri-state detector, whatever REF's high time.
* Prints:
*   duty_slow_up, duty_slow_dn, duty_slow_net    mean of v(UP)/VDD, v(DN)/VDD and their difference,
*                                                 FB 5 % slow
*   duty_fast_up, duty_fast_dn, duty_fast_net    the same, FB 5 % fast
*   d40_offset_ns, d40_up_ns, d40_dn_ns          FB pin crossing - REF pin crossing, UP and DN
*                                                 widths (VDD/2), REF 40 % duty, 10th cycle
*   d40_net_minus_offset_ps                      (UP width - DN width) - offset
*   d40_ref_to_up_ps, d40_fb_to_dn_ps            rising-edge delays from the pins when the edges are
*                                                 5 ns apart (each flop's edge alone)
*   d60_...                                      the same, REF 60 % duty
.include cells/spiloc_pfd.spice
.param pfs={1/118.75e6} pff={1/131.25e6}
VDD VDD 0 {vdd}
* EN low until 0.5 ns: the detector starts from reset (its flops hold their state, so the operating
* point alone may leave them anywhere, even mid-rail)
VEN EN 0 PWL(0 0 0.5n 0 0.6n {vdd})

* FB 5 % slow
VREFS refss 0 PULSE(0 {vdd} 1n 375p 375p 3.625n 8n)
RREFS refss refs 50
VFBS fbs 0 PULSE(0 {vdd} 1.1375n 100p 100p {pfs/2-100p} {pfs})
xs VDD 0 refs fbs EN ups upbs dns dnbs refos spiloc_pfd
CUPS ups 0 15f
CUPBS upbs 0 15f
CDNS dns 0 15f
CDNBS dnbs 0 15f
CREFOS refos 0 20f

* FB 5 % fast
VREFF refsf 0 PULSE(0 {vdd} 1n 375p 375p 3.625n 8n)
RREFF refsf reff 50
VFBF fbf 0 PULSE(0 {vdd} 1.1375n 100p 100p {pff/2-100p} {pff})
xf VDD 0 reff fbf EN upf upbf dnf dnbf refof spiloc_pfd
CUPF upf 0 15f
CUPBF upbf 0 15f
CDNF dnf 0 15f
CDNBF dnbf 0 15f
CREFOF refof 0 20f

* REF 40 % duty (high 3.2 ns between VDD/2 crossings), FB 5 ns late
VREF4 ref4s 0 PULSE(0 {vdd} 1n 375p 375p 2.825n 8n)
RREF4 ref4s ref4 50
VFB4 fb4 0 PULSE(0 {vdd} 6.1375n 100p 100p 3.9n 8n)
x4 VDD 0 ref4 fb4 EN up4 upb4 dn4 dnb4 refo4 spiloc_pfd
CUP4 up4 0 15f
CUPB4 upb4 0 15f
CDN4 dn4 0 15f
CDNB4 dnb4 0 15f
CREFO4 refo4 0 20f

* REF 60 % duty (high 4.8 ns), FB 5 ns late
VREF6 ref6s 0 PULSE(0 {vdd} 1n 375p 375p 4.425n 8n)
RREF6 ref6s ref6 50
VFB6 fb6 0 PULSE(0 {vdd} 6.1375n 100p 100p 3.9n 8n)
x6 VDD 0 ref6 fb6 EN up6 upb6 dn6 dnb6 refo6 spiloc_pfd
CUP6 up6 0 15f
CUPB6 upb6 0 15f
CDN6 dn6 0 15f
CDNB6 dnb6 0 15f
CREFO6 refo6 0 20f

.options method=trap reltol=1e-4
.control
set num_threads=1
tran 1p 341n 0 5p
let hv = v(vdd)[0] / 2
let vd = v(vdd)[0]
meas tran sup avg v(ups) from=20n to=340n
meas tran sdn avg v(dns) from=20n to=340n
meas tran fup avg v(upf) from=20n to=340n
meas tran fdn avg v(dnf) from=20n to=340n
let duty_slow_up = sup / vd
let duty_slow_dn = sdn / vd
let duty_slow_net = duty_slow_up - duty_slow_dn
let duty_fast_up = fup / vd
let duty_fast_dn = fdn / vd
let duty_fast_net = duty_fast_up - duty_fast_dn
echo duty_slow_up = $&duty_slow_up
echo duty_slow_dn = $&duty_slow_dn
echo duty_slow_net = $&duty_slow_net
echo duty_fast_up = $&duty_fast_up
echo duty_fast_dn = $&duty_fast_dn
echo duty_fast_net = $&duty_fast_net
* 40 % duty, 10th cycle
meas tran r4 when v(ref4)=$&hv rise=10
meas tran f4 when v(fb4)=$&hv rise=10
meas tran u4r when v(up4)=$&hv rise=10
meas tran u4f when v(up4)=$&hv fall=1 td=$&u4r
meas tran d4r when v(dn4)=$&hv rise=10
meas tran d4f when v(dn4)=$&hv fall=1 td=$&d4r
let d40_offset_ns = 1e9 * (f4 - r4)
let d40_up_ns = 1e9 * (u4f - u4r)
let d40_dn_ns = 1e9 * (d4f - d4r)
let d40_net_minus_offset_ps = 1e3 * (d40_up_ns - d40_dn_ns - d40_offset_ns)
echo d40_offset_ns = $&d40_offset_ns
echo d40_up_ns = $&d40_up_ns
echo d40_dn_ns = $&d40_dn_ns
echo d40_net_minus_offset_ps = $&d40_net_minus_offset_ps
let d40_ref_to_up_ps = 1e12 * (u4r - r4)
let d40_fb_to_dn_ps = 1e12 * (d4r - f4)
echo d40_ref_to_up_ps = $&d40_ref_to_up_ps
echo d40_fb_to_dn_ps = $&d40_fb_to_dn_ps
* 60 % duty, 10th cycle
meas tran r6 when v(ref6)=$&hv rise=10
meas tran f6 when v(fb6)=$&hv rise=10
meas tran u6r when v(up6)=$&hv rise=10
meas tran u6f when v(up6)=$&hv fall=1 td=$&u6r
meas tran d6r when v(dn6)=$&hv rise=10
meas tran d6f when v(dn6)=$&hv fall=1 td=$&d6r
let d60_offset_ns = 1e9 * (f6 - r6)
let d60_up_ns = 1e9 * (u6f - u6r)
let d60_dn_ns = 1e9 * (d6f - d6r)
let d60_net_minus_offset_ps = 1e3 * (d60_up_ns - d60_dn_ns - d60_offset_ns)
echo d60_offset_ns = $&d60_offset_ns
echo d60_up_ns = $&d60_up_ns
echo d60_dn_ns = $&d60_dn_ns
echo d60_net_minus_offset_ps = $&d60_net_minus_offset_ps
.endc
