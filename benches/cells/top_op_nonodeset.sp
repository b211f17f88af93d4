* top_op_nonodeset: operating point of the whole SPILOC top (every leaf, the coil) with NO
* .nodeset and no solver option, at the settings of the loop bench's runs (PD 0; the open run's
* EN 0, HOLD 1, and the closed run's EN 1, HOLD 0), over AMP codes 0, 1, 7, 12, 31 at BAND 7 and
* BANDs 0 and 15 at AMP 7. Each case is a fresh .op (destroy all between them).
* Checks the bias against its own cell's figures: VPRE within 5 mV of VDD/2 x (0.902/0.9), i.e.
* 0.902 tt / 0.857 ss / 0.946 ff, and the core gate VN above 0.7 V (10 uA a branch); the wrong
* state once met (22 mA, VPRE 0.75 V) fails both.
* Run: python3 benches/cells/run_cell_decks.py --corner tt|ss|ff benches/cells/top_op_nonodeset.sp
* Prints op_cases, op_bad (cases with the bias off), and the first case's figures.
.include cells/spiloc_bias.spice
.include cells/spiloc_vco_core.spice
.include cells/spiloc_div_cml.spice
.include cells/spiloc_div_cmos.spice
.include cells/spiloc_pfd.spice
.include cells/spiloc_cp.spice
.include cells/spiloc_lf.spice
.include cells/spiloc_ampdet.spice
.include cells/spiloc_outbuf.spice
.include cells/spiloc_top.spice
.include cells/spiloc_coil.spice
.options method=trap
VDD VDD 0 {vdd}
VPD PD 0 0
VEN EN 0 0
VHOLD HOLD 0 {vdd}
VPRESET PRESET 0 0
VRSTB RSTB 0 0
VOEN OEN 0 {vdd}
VCLR CLR 0 0
VSAMPLE SAMPLE 0 0
VDETCLK DETCLK 0 0
VICP1 ICP1 0 0
VICP0 ICP0 0 {vdd}
CLP CLKP 0 100f
CLN CLKN 0 100f
VAMP4 AMP4 0 0
VAMP3 AMP3 0 0
VAMP2 AMP2 0 {vdd}
VAMP1 AMP1 0 {vdd}
VAMP0 AMP0 0 {vdd}
VBAND3 BAND3 0 0
VBAND2 BAND2 0 {vdd}
VBAND1 BAND1 0 {vdd}
VBAND0 BAND0 0 {vdd}
VREFS REFS 0 0
RREF REFS REF 50
Xtop VDD 0 REF PD RSTB EN HOLD PRESET ICP1 ICP0 AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0
+ OEN CLR DETCLK SAMPLE CLKP CLKN FB FB8 REFO RISING GATED VCTRL TP TN spiloc_top
.control
set num_threads=1
op
let vv = v(vdd)
echo "op_vdd_v = $&vv"
echo "op_supply_ma = $&i(vdd)"
echo "op_vpre_v = $&v(xtop.vpre)"
echo "op_vb_var_v = $&v(xtop.vb_var)"
echo "op_core_vn_v = $&v(xtop.xbias.vn)"
let vr = vv * 0.902125 / 1.8
set vref = "$&vr"
set ncase = 0
set nbad = 0
* cases (EN, AMP, BAND): HOLD is the complement of EN as in the loop bench's two runs
foreach en 0 1
  foreach amp 0 1 7 12 31
    foreach band 0 7 15
      if ($amp = 7) | ($band = 7)
        let vv = v(vdd)
        let e = $en
        let eh = vv * e
        let hh = vv * (1 - e)
        alter VEN dc = $&eh
        alter VHOLD dc = $&hh
        let a = $amp
        let b = $band
        let x0 = vv * (a - 2 * floor(a / 2))
        let x1 = vv * (floor(a / 2) - 2 * floor(a / 4))
        let x2 = vv * (floor(a / 4) - 2 * floor(a / 8))
        let x3 = vv * (floor(a / 8) - 2 * floor(a / 16))
        let x4 = vv * floor(a / 16)
        let y0 = vv * (b - 2 * floor(b / 2))
        let y1 = vv * (floor(b / 2) - 2 * floor(b / 4))
        let y2 = vv * (floor(b / 4) - 2 * floor(b / 8))
        let y3 = vv * floor(b / 8)
        alter VAMP0 dc = $&x0
        alter VAMP1 dc = $&x1
        alter VAMP2 dc = $&x2
        alter VAMP3 dc = $&x3
        alter VAMP4 dc = $&x4
        alter VBAND0 dc = $&y0
        alter VBAND1 dc = $&y1
        alter VBAND2 dc = $&y2
        alter VBAND3 dc = $&y3
        op
        let bad = (abs(v(xtop.vpre) - $vref) gt 0.005) or (v(xtop.xbias.vn) lt 0.7)
        let nb = $nbad + bad
        let nc = $ncase + 1
        set nbad = "$&nb"
        set ncase = "$&nc"
        echo "case en $en amp $amp band $band: supply $&i(vdd) A, vpre $&v(xtop.vpre) V, vb_var $&v(xtop.vb_var) V, vn $&v(xtop.xbias.vn) V, vamp0 $&v(amp0) vband3 $&v(band3) ven $&v(en)"
      end
    end
  end
end
echo "op_cases = $ncase"
echo "op_bad = $nbad"
.endc
