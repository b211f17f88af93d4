* cp_dc: spiloc_cp's DC currents into a forced VCTRL, UP alone and DN alone, codes 1 and 3
*
* Run from the project's root: python3 benches/cells/run_cell_decks.py --corner ss benches/cells/cp_dc.sp
* IB_CP from spiloc_bias; the detector inputs held static (UP = 1 or DN = 1, the other side steered
* to the dummy). Prints iup_ua_T, idn_ua_T and mis_pct_T = (Iup - Idn) / Idn in %, the tag T
* = 100 x code + 10 x VCTRL (104, 109, 114 for code 1 at 0.4, 0.9, 1.4 V; 304, 309, 314 for
* code 3): the compliance of each side and the servo's DC match; then a1_offset_mv_vNN = VDUM -
* VCTRL with the pump idle (buffer A1's offset, review L1).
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
VUP UP 0 {vdd*cu}
VUPB UPB 0 {vdd*(1-cu)}
VDN DN 0 {vdd*cd}
VDNB DNB 0 {vdd*(1-cd)}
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
  alterparam cu = 1
  alterparam cd = 0
  reset
  op
  let iu = 1e6 * i(vvc)
  set iuv = "$&iu"
  alterparam cu = 0
  alterparam cd = 1
  reset
  op
  let id = -1e6 * i(vvc)
  let mis = 100 * ($iuv - id) / id
  echo iup_ua_$ct = $iuv
  echo idn_ua_$ct = $&id
  echo mis_pct_$ct = $&mis
end
* A1's offset with the pump idle (UP = DN = 0, both currents in the dummy), code 1
alterparam ic1 = 0
alterparam cu = 0
alterparam cd = 0
foreach tag 04 09 14
  let vcv = $tag / 10
  alterparam vc = $&vcv
  reset
  op
  let a1off = 1000 * (v(xcp.vdum) - v(vctrl))
  echo a1_offset_mv_v$tag = $&a1off
end
.endc
