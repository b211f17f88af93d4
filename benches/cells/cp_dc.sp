* cp_dc: spiloc_cp's currents into a forced VCTRL, DN alone and UP with DN, codes 1 and 3
*
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner ss benches/cells/cp_dc.sp
* IB_CP from spiloc_bias. The servo (A2) sets the PMOS sources equal to the NMOS sinks while both
* flow into the dummy node, so a static UP = 1 would run it to a rail: each current is read in a
* transient instead, from the idle operating point (UP = DN = 0, servo settled): DN alone switched
* to VCTRL for 40 ns gives Idn (the servo moves only the PMOS gate, a few mV of S2 in that time),
* UP and DN together give Iup - Idn with the dummy node undisturbed, as in lock; each averaged
* over the last 10 ns. UP alone is not read: the dummy node swings in a long one-sided pulse and
* the servo's zero passes that to VBP at once, so it would read high (the model's pump deck, in
* benches/model.py, reads the currents the same way). Prints iup_ua_T, idn_ua_T and mis_pct_T = (Iup - Idn) / Idn in %,
* the tag T = 100 x code + 10 x VCTRL (104, 109, 114 for code 1 at 0.4, 0.9, 1.4 V; 304, 309, 314
* for code 3): the compliance of each side and the servo's match; then, with the pump idle at
* code 1, servo_offset_mv_vNN = VDUM - VCTRL (A2's offset, which the make-before-break overlap
* turns into static phase error) and a1_offset_mv_vNN = VA1 - VCTRL (A1's offset, carried by RS
* and removed by the servo).
.include cells/spiloc_bias.spice
.include cells/spiloc_cp.spice
.param vc=0.9 cu=1 cd=0 ic0=1 ic1=0
VDD VDD 0 {vdd}
VPD PD 0 0
xbias VDD 0 PD IB_CP IB1 IB2 IB3 IB4 VB_VAR VPRE spiloc_bias
RIB1 IB1 0 30k
RIB2 IB2 0 30k
RIB3 IB3 0 30k
RIB4 IB4 0 30k
VUP UP 0 PULSE(0 {vdd*cu} 2n 50p 50p 1u 2u)
VUPB UPB 0 PULSE({vdd} {vdd*(1-cu)} 2n 50p 50p 1u 2u)
VDN DN 0 PULSE(0 {vdd*cd} 2n 50p 50p 1u 2u)
VDNB DNB 0 PULSE({vdd} {vdd*(1-cd)} 2n 50p 50p 1u 2u)
VICP1 ICP1 0 {vdd*ic1}
VICP0 ICP0 0 {vdd*ic0}
VHOLD HOLD 0 0
VPRESET PRESET 0 0
xcp VDD 0 UP UPB DN DNB VCTRL IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp
VVC VCTRL 0 {vc}
.control
set num_threads=1
* tags: code x 100 + 10 x VCTRL (104 = code 1 at 0.4 V ... 314 = code 3 at 1.4 V)
foreach ct 104 109 114 304 309 314
  let code = floor($ct / 100)
  let vcv = ($ct - 100 * code) / 10
  alterparam vc = $&vcv
  alterparam ic0 = 1
  if code > 1
    alterparam ic1 = 1
  else
    alterparam ic1 = 0
  end
  alterparam cu = 0
  alterparam cd = 0
  reset
  op
  let iidle = i(vvc)
  set iidv = "$&iidle"
  destroy all
  alterparam cu = 0
  alterparam cd = 1
  reset
  tran 10p 42n
  meas tran ida avg i(vvc) from=32n to=42n
  let id = 1e6 * ($iidv - ida)
  set idv = "$&id"
  destroy all
  alterparam cu = 1
  alterparam cd = 1
  reset
  tran 10p 42n
  meas tran iba avg i(vvc) from=32n to=42n
  let iu = $idv + 1e6 * (iba - $iidv)
  set iuv = "$&iu"
  let id = $idv
  let mis = 100 * (iu - id) / id
  echo iup_ua_$ct = $iuv
  echo idn_ua_$ct = $&id
  echo mis_pct_$ct = $&mis
  destroy all
end
* the servo's and A1's offsets with the pump idle (UP = DN = 0, both currents in the dummy), code 1
alterparam ic1 = 0
alterparam cu = 0
alterparam cd = 0
foreach tag 04 09 14
  let vcv = $tag / 10
  alterparam vc = $&vcv
  reset
  op
  let svoff = 1000 * (v(xcp.vdum) - v(vctrl))
  let a1off = 1000 * (v(xcp.va1) - v(vctrl))
  echo servo_offset_mv_v$tag = $&svoff
  echo a1_offset_mv_v$tag = $&a1off
end
.endc
