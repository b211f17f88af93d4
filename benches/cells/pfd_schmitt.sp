* pfd_schmitt: the REF receiver's thresholds of spiloc_pfd (Schmitt trigger + inverter)
*
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner tt benches/cells/pfd_schmitt.sp
* REF ramps from 0 to VDD and back, 50 ns each way, through 50 ohm; the thresholds are the REF
* levels where the received REF (refi, into the detector) crosses VDD/2.
* Prints vth_rise_v, vth_fall_v and hyst_mv = their difference.
.include cells/spiloc_pfd.spice
VDD VDD 0 {vdd}
VREF refs 0 PWL(0 0 10n 0 60n {vdd} 110n 0)
RREF refs REF 50
VFB FB 0 0
VEN EN 0 {vdd}
xpfd VDD 0 REF FB EN UP UPB DN DNB REFO spiloc_pfd
CUP UP 0 15f
CUPB UPB 0 15f
CDN DN 0 15f
CDNB DNB 0 15f
CREFO REFO 0 20f
.options method=trap reltol=1e-4
.control
set num_threads=1
tran 10p 115n 0 50p
let hv = v(vdd)[0] / 2
meas tran tup when v(xpfd.refi)=$&hv rise=1
meas tran tdn when v(xpfd.refi)=$&hv fall=1
meas tran vth_rise_v find v(ref) at=$&tup
meas tran vth_fall_v find v(ref) at=$&tdn
let hyst_mv = 1000 * (vth_rise_v - vth_fall_v)
echo hyst_mv = $&hyst_mv
.endc
