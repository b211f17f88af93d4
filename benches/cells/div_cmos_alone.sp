* div_cmos_alone: spiloc_div_cmos by itself -- the figures of its header.
* Input: an ideal differential 1.0 GHz sine (the second CML divider's output at a 4 GHz tank),
* 0.30 V peak a side on a 1.5 V common mode; 10 fF on FB and on FB8; RSTB low until 5.2 ns, then
* high. Run 2 repeats it with 0.08 V peak a side (the converter's sensitivity), run 3 with 1.1 GHz
* (a 4.4 GHz tank) at 0.30 V.
* Prints per run (suffix _r1.._r3): FB8's period over its rising edges 5 to 25 and FB's over its
* rising edges 2 to 6 as ratios to the input period (2 and 8), FB8's and FB's duty (edge 5),
* the first FB rising edge (ns; RSTB rises at 5.2 ns), the supply power averaged over 44..60 ns,
* and FB's and FB8's highest level while RSTB is low (1 to 5 ns).
* Run: python3 benches/cells/run_cell_decks.py --corner tt|ss|ff benches/cells/div_cmos_alone.sp
.include cells/spiloc_div_cmos.spice
.param fin=1e9 amp=0.30
VDD VDD 0 {vdd}
VINP INP 0 SIN(1.5 {amp} {fin})
VINN INN 0 SIN(1.5 {-amp} {fin})
VRSTB RSTB 0 PWL(0 0 5.2n 0 5.25n {vdd})
X1 VDD 0 INP INN RSTB FB FB8 spiloc_div_cmos
CFB FB 0 10f
CFB8 FB8 0 10f
.options method=trap
.control
set num_threads=1
foreach run 1 2 3
  set fin = 1e9
  if $run = 2
    alter VINP sin = [ 1.5 0.08 1e9 ]
    alter VINN sin = [ 1.5 -0.08 1e9 ]
  end
  if $run = 3
    alter VINP sin = [ 1.5 0.30 1.1e9 ]
    alter VINN sin = [ 1.5 -0.30 1.1e9 ]
    set fin = 1.1e9
  end
  tran 5p 60n 0 5p
  let vv = v(vdd)[0]
  let hv = vv / 2
  meas tran a8 when v(fb8)=hv rise=5
  meas tran b8 when v(fb8)=hv rise=25
  meas tran c8 when v(fb8)=hv fall=5
  meas tran a1 when v(fb)=hv rise=2
  meas tran b1 when v(fb)=hv rise=6
  meas tran c1 when v(fb)=hv fall=2
  meas tran tfirst when v(fb)=hv rise=1
  meas tran pw avg i(vdd) from=44n to=60n
  meas tran fbrst max v(fb) from=1n to=5n
  meas tran fb8rst max v(fb8) from=1n to=5n
  let r8 = (b8 - a8) / 20 * $fin
  let r1 = (b1 - a1) / 4 * $fin
  let d8 = (c8 - a8) / ((b8 - a8) / 20)
  let d1 = (c1 - a1) / ((b1 - a1) / 4)
  let tf = tfirst * 1e9
  let p = -pw * vv * 1e3
  echo "fb8_ratio_r$run = $&r8"
  echo "fb_ratio_r$run = $&r1"
  echo "fb8_duty_r$run = $&d8"
  echo "fb_duty_r$run = $&d1"
  echo "fb_first_rise_ns_r$run = $&tf"
  echo "power_mw_r$run = $&p"
  echo "fb_in_reset_v_r$run = $&fbrst"
  echo "fb8_in_reset_v_r$run = $&fb8rst"
  reset
end
.endc
