* bias_corner: spiloc_bias alone at a corner -- the figures of its header's corner table.
* Loads: an NMOS diode (nfet_01v8 w=4 l=1) on every IB pin, as the blocks terminate them; VB_VAR
* and VPRE unloaded. .op with PD = 0, then PD = 1; the resistance of spiloc_lf's two res_high_po
* units (l = 46.6) from a 1 V source across a copy; VPRE's Thevenin resistance from a 1 uA probe;
* VB_VAR's load regulation at -/+20 uA. Supply current includes the IB pin currents.
* Run: python3 benches/cells/run_cell_decks.py --corner tt|ss|ff benches/cells/bias_corner.sp
.include cells/spiloc_bias.spice
VDD VDD 0 {vdd}
VPD PD 0 0
XB VDD 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias
* IB loads: 0 V meters into NMOS diodes
VMCP IB_CP DCP 0
XDCP DCP DCP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ pump's NMOS diode stand-in
VMC1 IB_CML1 DC1 0
XDC1 DC1 DC1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ diode load
VMC2 IB_CML2 DC2 0
XDC2 DC2 DC2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ diode load
VMDT IB_DET DDT 0
XDDT DDT DDT 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ diode load
VMBF IB_BUF DBF 0
XDBF DBF DBF 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ diode load
* probes on VPRE and VB_VAR (0 A at the op)
IPRE 0 VPRE 0
IVB 0 VB_VAR 0
* the loop filter's resistor, two units as in spiloc_lf
XRL1 RL RLM 0 sky130_fd_pr__res_high_po_1p41 l=46.6 $ copy of spiloc_lf's unit
XRL2 RLM 0 0 sky130_fd_pr__res_high_po_1p41 l=46.6 $ copy of spiloc_lf's unit
VRL RL 0 1
.control
set num_threads=1
op
let vv = v(vdd)
set vdds = "$&vv"
let rlf = 1 / (-i(vrl))
set rlfs = "$&rlf"
let x = i(vmc1) * 1e6
echo "ib_cml1_ua = $&x"
let x = i(vmc2) * 1e6
echo "ib_cml2_ua = $&x"
let x = i(vmdt) * 1e6
echo "ib_det_ua = $&x"
let x = i(vmbf) * 1e6
echo "ib_buf_ua = $&x"
let x = i(vmcp) * 1e6
echo "ib_cp_ua = $&x"
echo "r_lf_ohm = $&rlf"
let x = 10 * i(vmcp) * rlf
echo "ten_icp_r_lf_v = $&x"
echo "vb_var_v = $&v(vb_var)"
echo "vpre_v = $&v(vpre)"
let x = v(vpre) / vv
echo "vpre_over_vdd = $&x"
let x = -i(vdd) * 1e6
echo "supply_ua_pd0 = $&x"
let x = v(vpre)
set vpre0s = "$&x"
let x = v(vb_var)
set vb0s = "$&x"
* VPRE's Thevenin resistance: 1 uA drawn out of VPRE
alter IPRE dc = -1u
op
let x = ($vpre0s - v(vpre)) / 1u
echo "vpre_thevenin_ohm = $&x"
alter IPRE dc = 0
* VB_VAR with 20 uA pushed in (the buffer sinks it) and drawn out (the buffer sources it)
alter IVB dc = 20u
op
let x = (v(vb_var) - $vb0s) * 1000
echo "vb_var_shift_mv_sink20u = $&x"
alter IVB dc = -20u
op
let x = (v(vb_var) - $vb0s) * 1000
echo "vb_var_shift_mv_source20u = $&x"
alter IVB dc = 0
* power-down
alter VPD dc = $vdds
op
let x = -i(vdd) * 1e9
echo "supply_na_pd1 = $&x"
let x = (i(vmc1) + i(vmc2) + i(vmdt) + i(vmbf) + i(vmcp)) * 1e9
echo "ib_pins_na_pd1 = $&x"
echo "vpre_v_pd1 = $&v(vpre)"
echo "vb_var_v_pd1 = $&v(vb_var)"
.endc
