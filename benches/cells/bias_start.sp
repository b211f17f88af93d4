* bias_start: spiloc_bias starting up, alone, NMOS diode loads (w=4 l=1) on the IB pins.
*   run 1: supply ramp 0 -> VDD in 1 us, PD = 0 (the top's cold start; the logic's WAKE is 1.5 us)
*   run 2: supply ramp in 10 ns, PD = 0
*   run 3: supply on, PD falls at 0.2 us (wake from power-down)
* Prints, per run, the time from t = 0 (run 3: from the PD edge) after which each output stays
* within 1 % of its operating-point value (a .op with the supply on and PD = 0): IB_CML1 (the
* constant-gm mirrors), IB_CP, VB_VAR, VPRE, and the latest of them (start_1pct_us). The
* out-of-band time is the largest t with |x - x_op| > 1 % x_op in the sampled transient (trap,
* at most 2 ns steps, reltol 1e-4: at the default 1e-3 the mirrors' current creeps 0.3 % in
* 10 us, a time-step artefact).
* Run: python3 benches/cells/run_cell_decks.py --corner tt|ss|ff benches/cells/bias_start.sp
.include cells/spiloc_bias.spice
VDD VDD 0 DC {vdd} PWL(0 0 1u {vdd}) $ .op takes the DC value, the transient the ramp
VPD PD 0 DC 0 PWL(0 0 1n 0)
XB VDD 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias
VMCP IB_CP DCP 0
XDCP DCP DCP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ pump's NMOS diode stand-in
VMC1 IB_CML1 DC1 0
XDC1 DC1 DC1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ diode load
XDC2 IB_CML2 IB_CML2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ diode load
XDDT IB_DET IB_DET 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ diode load
XDBF IB_BUF IB_BUF 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 $ diode load
.options method=trap reltol=1e-4
.control
set num_threads=1
* references: the operating point with the supply on
op
let vv = v(vdd)
set vdds = "$&vv"
let r = i(vmc1)
set r1 = "$&r"
let r = i(vmcp)
set r2 = "$&r"
let r = v(vb_var)
set r3 = "$&r"
let r = v(vpre)
set r4 = "$&r"
reset
alter @VDD[pwl] = [ 0 0 1u $vdds ]
foreach run 1 2 3
  if $run = 1
    tran 1n 6u 0 2n uic
    let t0 = 0
    set tag = ramp1us
  end
  if $run = 2
    reset
    alter @VDD[pwl] = [ 0 0 10n $vdds ]
    tran 1n 6u 0 2n uic
    let t0 = 0
    set tag = ramp10ns
  end
  if $run = 3
    reset
    alter @VDD[pwl] = [ 0 $vdds 1n $vdds ]
    alter @VPD[pwl] = [ 0 $vdds 0.2u $vdds 0.201u 0 ]
    tran 1n 6u 0 2n
    let t0 = 0.2u
    set tag = pdwake
  end
  let n = length(time) - 1
  let x1 = i(vmc1)
  let x2 = i(vmcp)
  let x3 = v(vb_var)
  let x4 = v(vpre)
  let s1 = vecmax((abs(x1 - $r1) gt 0.01 * abs($r1)) * time) - t0
  let s2 = vecmax((abs(x2 - $r2) gt 0.01 * abs($r2)) * time) - t0
  let s3 = vecmax((abs(x3 - $r3) gt 0.01 * abs($r3)) * time) - t0
  let s4 = vecmax((abs(x4 - $r4) gt 0.01 * abs($r4)) * time) - t0
  let sm = s1
  if s2 gt sm
    let sm = s2
  end
  if s3 gt sm
    let sm = s3
  end
  if s4 gt sm
    let sm = s4
  end
  let u1 = s1 * 1e6
  let u2 = s2 * 1e6
  let u3 = s3 * 1e6
  let u4 = s4 * 1e6
  let um = sm * 1e6
  echo "ib_cml1_1pct_us_$tag = $&u1"
  echo "ib_cp_1pct_us_$tag = $&u2"
  echo "vb_var_1pct_us_$tag = $&u3"
  echo "vpre_1pct_us_$tag = $&u4"
  echo "start_1pct_us_$tag = $&um"
  let e1 = (x1[n] / $r1 - 1) * 100
  echo "ib_cml1_end_err_pct_$tag = $&e1"
end
.endc
