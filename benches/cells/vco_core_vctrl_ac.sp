* vco_core_vctrl_ac: small-signal admittance of spiloc_vco_core's VCTRL input at its operating point
* (for the loop model: the core's load on the filter node, review L2/L8).
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner tt benches/cells/vco_core_vctrl_ac.sp
* Core at band 8, AMP 7 (at or above the trim's kept code at every corner), VCTRL 0.9 V, VB_VAR 0.9 V, coil,
* tank at rest (DC operating point: the varactors' small-signal capacitance, not their average
* over the 4 GHz swing). Y = I/V into VCTRL; printed: c_pf (Im Y / w) and r_ohm (Re Z) at
* 1 MHz, 10 MHz and 100 MHz, the pole frequency f3db_mhz where Re Y = Im Y, and c_dc_pf at 1 kHz.
.include cells/spiloc_vco_core.spice
.include cells/spiloc_coil.spice
VDD VDD 0 {vdd}
VPD PD 0 0
VVB VB_VAR 0 0.9
VCT VCTRL 0 DC 0.9 AC 1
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
.control
set num_threads=1
op
ac dec 20 1k 20G
let y = -i(vct)
let ceq = imag(y) / (2 * pi * frequency) * 1e12
let req = real(1 / y)
let gmi = real(y) - imag(y)
meas ac c_dc_pf find ceq at=1e3
meas ac c_1meg_pf find ceq at=1e6
meas ac c_10meg_pf find ceq at=1e7
meas ac c_100meg_pf find ceq at=1e8
meas ac c_1g_pf find ceq at=1e9
meas ac r_100meg_ohm find req at=1e8
meas ac r_1g_ohm find req at=1e9
meas ac f3db_hz when gmi=0 cross=1
let f3db_mhz = f3db_hz / 1e6
print f3db_mhz
.endc
