* vco_core_vctrl_ripple: the tank's second harmonic on VCTRL through the core's local filter (review L2).
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner tt benches/cells/vco_core_vctrl_ripple.sp
* Core at band 8, AMP 7 (at or above the trim's kept code at every corner, so the larger swing), VB_VAR
* 0.9 V, coil, tap loads as stand-in capacitors (divider 25 fF, detector
* 15 fF, buffer 20 fF a side); VCTRL is the loop filter spiloc_lf, held at 0.9 V DC through 1 Mohm
* (the pump's output is a current source). Kick at t = 0, trap, 2.5 ps fixed step (50 a cycle at
* 8 GHz), 8 ns. Printed: peak-to-peak from 7 to 8 ns at VCTRL (vctrl_pp_mv, what the pump and
* filter see) and at the varactors' source/drain VCV (vcv_pp_mv), and the tank amplitude.
.include cells/spiloc_vco_core.spice
.include cells/spiloc_coil.spice
.include cells/spiloc_lf.spice
VDD VDD 0 {vdd}
VPD PD 0 0
VVB VB_VAR 0 0.9
VSET VSET 0 0.9
RSET VSET VCTRL 1meg
VA4 AMP4 0 0
VA3 AMP3 0 0
VA2 AMP2 0 {vdd}
VA1 AMP1 0 {vdd}
VA0 AMP0 0 {vdd}
VB3 BAND3 0 {vdd}
VB2 BAND2 0 0
VB1 BAND1 0 0
VB0 BAND0 0 0
xvco VDD 0 TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD spiloc_vco_core
xcoil TP TN 0 spiloc_coil
xlf VCTRL 0 spiloc_lf
CLDP TP 0 60f
CLDN TN 0 60f
IKICK 0 TP PULSE(0 1m 10p 10p 10p 50p 1)
.options method=trap
.control
set num_threads=1
tran 2.5p 8n 0 2.5p
meas tran vctrl_pp pp v(vctrl) from=7n to=8n
meas tran vcv_pp pp v(xvco.vcv) from=7n to=8n
meas tran tank_pp pp v(tp) from=7n to=8n
let vctrl_pp_mv = vctrl_pp * 1e3
let vcv_pp_mv = vcv_pp * 1e3
let tank_amp_v = tank_pp / 2
print vctrl_pp_mv vcv_pp_mv tank_amp_v
.endc
