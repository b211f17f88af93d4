* coil_ac.sp: the coil model seen differentially from TP to TN (.ac), its inductance and Q
*
* Run at a corner from the project's root:
*   python3 benches/cells/run_cell_decks.py --corner tt benches/cells/coil_ac.sp
* A 1 A differential AC current into TP (out of TN), centre tap to VSS: Z = V(TP,TN) / 1 A.
* L_diff = Im Z / w and Q = Im Z / Re Z at 4 GHz (the shunt branches included).
* Prints l_diff_nh and q_4g.

.include cells/spiloc_coil.spice
ID1 0 TP dc 0 ac 1
ID2 TN 0 dc 0 ac 1
XL TP TN 0 spiloc_coil

.control
set num_threads=1
ac lin 1 4e9 4e9
let z = v(tp) - v(tn)
let l_diff_nh = imag(z) / (2*pi*4e9) * 1e9
let q_4g = imag(z) / real(z)
print l_diff_nh q_4g
.endc
.end
