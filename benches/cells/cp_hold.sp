* cp_hold: spiloc_cp's HOLD with the detector running (review L1: hold must leave VCTRL to the filter)
*
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner tt benches/cells/cp_hold.sp
* Sources and loads as benches/cells/cp_offset.sp (spiloc_pfd and the pump, code 1, into an ideal
* VCTRL source), with FB 1 ns late so UP pulses about 1.2 ns every cycle; HOLD rises at 60.5 ns,
* between pulses, and stays high. The switch pairs must park with the pump current in the dummy
* node although the detector's outputs go on pulsing.
* Prints, for VCTRL 0.4 / 0.9 / 1.4 V:
*   q_run_fc_vNN    charge into VCTRL per reference cycle before HOLD (cycles 6 and 7)
*   q_hold_fc_vNN   charge into VCTRL per reference cycle in HOLD (cycles 11 to 15)
*   gupv_min_vNN, gdnv_max_vNN   the VCTRL switches' gates in HOLD (UP's: its lowest level, an
*                   active-low gate; DN's: its highest): both must stay off
* Run 2026-12-22, VCTRL 0.4 / 0.9 / 1.4 V: charge per cycle before HOLD tt 177 / 197 / 193 fC,
* ss 140 / 153 / 147 fC, ff 221 / 251 / 252 fC; in HOLD tt -0.17 / +1.17 / +0.91 fC, ss +0.59 /
* +1.45 / +1.09 fC, ff -0.77 / +0.80 / +0.63 fC (under 1 % of a running cycle: the gates' coupling
* and the switches' leakage); in HOLD the UP switch's gate stays within 4 mV of VDD and the DN
* switch's under 0.6 mV.
.include cells/spiloc_bias.spice
.include cells/spiloc_pfd.spice
.include cells/spiloc_cp.spice
.param vc=0.9 dt=1n
VDD VDD 0 {vdd}
VPD PD 0 0
xbias VDD 0 PD IB_CP IB1 IB2 IB3 IB4 VB_VAR VPRE spiloc_bias
RIB1 IB1 0 30k
RIB2 IB2 0 30k
RIB3 IB3 0 30k
RIB4 IB4 0 30k
* REF: 0..VDD, 375 ps linear ramps = 300 ps 10-90 %, from 50 ohm; mid-rail at 1.1875 ns + k 8 ns
VREF refs 0 PULSE(0 {vdd} 1n 375p 375p 3.625n 8n)
RREF refs REF 50
* FB: 100 ps linear ramps = 80 ps 10-90 %; mid-rail at 1.1875 ns + dt + k 8 ns
VFB FB 0 PULSE(0 {vdd} {1.1375n+dt} 100p 100p 3.9n 8n)
VEN EN 0 {vdd}
xpfd VDD 0 REF FB EN UP UPB DN DNB REFO spiloc_pfd
CREFO REFO 0 20f
VICP1 ICP1 0 0
VICP0 ICP0 0 {vdd}
VHOLD HOLD 0 PULSE(0 {vdd} 60.5n 100p 100p 1 2)
VPRESET PRESET 0 0
xcp VDD 0 UP UPB DN DNB VCTRL IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp
VVC VCTRL 0 {vc}
.options method=trap reltol=1e-4
.control
set num_threads=1
foreach tag 04 09 14
  let vcv = $tag / 10
  alterparam vc = $&vcv
  reset
  tran 5p 121n 0 20p
  meas tran qrun integ i(vvc) from=41n to=57n
  meas tran qhold integ i(vvc) from=81n to=121n
  meas tran gupvmin min v(xcp.gupv) from=81n to=121n
  meas tran gdnvmax max v(xcp.gdnv) from=81n to=121n
  let qr = 1e15 * qrun / 2
  let qh = 1e15 * qhold / 5
  echo q_run_fc_v$tag = $&qr
  echo q_hold_fc_v$tag = $&qh
  echo gupv_min_v$tag = $&gupvmin
  echo gdnv_max_v$tag = $&gdnvmax
  destroy all
end
.endc
