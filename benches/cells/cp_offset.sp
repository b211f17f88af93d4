* cp_offset: static phase offset of spiloc_pfd + spiloc_cp into a forced VCTRL (review L1, R4)
*
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner tt benches/cells/cp_offset.sp
* (the runner supplies the corner's models, .temp and .param vdd).
* The pump (code 1, 200 uA nominal, IB_CP from spiloc_bias) drives an ideal source at VCTRL; REF
* comes from 50 ohm with 300 ps 10-90 % edges, FB from an ideal source with 80 ps edges, FB's
* edge DT after REF's at the pins' VDD/2 crossings. The charge into VCTRL over 10 settled reference
* cycles, at two values of DT, gives by linear interpolation the offset of zero net charge (+ =
* FB late) with VCTRL held still. It is not the loop's static phase error: in the loop VCTRL moves
* during the on-time (spiloc_lf's small C2), which shifts the balance by ten ps and more at the
* compliance ends; bench pump measures that. This deck isolates the pump's own timing.
* Prints, for VCTRL 0.4 / 0.9 / 1.4 V: spe_ps_vNN (offset of zero net charge), icp_ua_vNN (the
* slope dQ/dDT, the pump's effective gain), ontime_ps_vNN (UP pulse width at VDD/2, coincident).
.include cells/spiloc_bias.spice
.include cells/spiloc_pfd.spice
.include cells/spiloc_cp.spice
.param vc=0.9 dt=0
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
VHOLD HOLD 0 0
VPRESET PRESET 0 0
xcp VDD 0 UP UPB DN DNB VCTRL IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp
VVC VCTRL 0 {vc}
.options method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
set num_threads=1
foreach tag 04 09 14
  let vcv = $tag / 10
  alterparam vc = $&vcv
  alterparam dt = -10e-12
  reset
  tran 2p 200n 0 20p
  let hv = v(vdd)[0] / 2
  meas tran qa integ i(vvc) from=117n to=197n
  meas tran tra when v(ref)=$&hv rise=15
  meas tran tfa when v(fb)=$&hv rise=15
  meas tran ona when v(up)=$&hv rise=15
  meas tran offa when v(up)=$&hv fall=15
  set q0 = "$&qa"
  let d = tfa - tra
  set d0 = "$&d"
  let o = offa - ona
  set ont = "$&o"
  destroy all
  alterparam dt = 10e-12
  reset
  tran 2p 200n 0 20p
  let hv = v(vdd)[0] / 2
  meas tran qb integ i(vvc) from=117n to=197n
  meas tran trb when v(ref)=$&hv rise=15
  meas tran tfb when v(fb)=$&hv rise=15
  set q1 = "$&qb"
  let d = tfb - trb
  set d1 = "$&d"
  destroy all
  let slope = ($q1 - $q0) / ($d1 - $d0)
  let spe_ps = 1e12 * ($d0 - $q0 / slope)
  let icp_ua = 1e6 * slope / 10
  let ontime_ps = 1e12 * $ont
  echo spe_ps_v$tag = $&spe_ps
  echo icp_ua_v$tag = $&icp_ua
  echo ontime_ps_v$tag = $&ontime_ps
end
.endc
