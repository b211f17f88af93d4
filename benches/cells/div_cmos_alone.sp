* div_cmos_alone: spiloc_div_cmos by itself -- the figures of its header.
* Input: an ideal differential 1.0 GHz sine (the second CML divider's output at a 4 GHz tank),
* 0.30 V peak a side on a 1.5 V common mode; RSTB low until 5.2 ns, then high. Run 2 repeats it
* with 0.08 V peak a side (the converter's sensitivity), run 3 with 1.1 GHz (a 4.4 GHz tank) at
* 0.30 V.
* Loads: 10 fF on FB8 (the logic's counter); 57 fF on FB, equal to the FB input of spiloc_pfd
* (its receiver's input charge on a rising edge over VDD). That input is read in the same runs:
* an ideal 80 ps 10-90 % edge (as in benches/cells/pfd_ontime.sp) drives the FB pin of a
* spiloc_pfd held in reset (EN low, REF low), apart from the divider, and its charge is printed
* as pfd_fb_load_ff (run 1).
* Prints per run (suffix _r1.._r3): FB8's period over its rising edges 5 to 25 and FB's over its
* rising edges 2 to 6 as ratios to the input period (2 and 8), FB8's and FB's duty (edge 5),
* FB's 10-90 % rise and fall times on its third edges (ps), the first FB rising edge (ns; RSTB
* rises at 5.2 ns), the supply power averaged over 44..60 ns (the divider's supply only), and
* FB's and FB8's highest level while RSTB is low (1 to 5 ns).
* Bias: the cell takes no bias current. The bias's own current at the corner (review M9) reaches it
* only through #2's output swing, its input here: benches/cells/div_cml_chain.sp, which runs the CML
* dividers on spiloc_bias itself, prints that swing (sw2_v, differential peak: half of it a side),
* and the 0.30 V and 0.08 V runs bracket it.
* Run: python3 benches/cells/run_cell_decks.py --corner tt|ss|ff benches/cells/div_cmos_alone.sp
.include cells/spiloc_div_cmos.spice
.include cells/spiloc_pfd.spice
.param fin=1e9 amp=0.30
VDD VDD 0 {vdd}
VINP INP 0 SIN(1.5 {amp} {fin})
VINN INN 0 SIN(1.5 {-amp} {fin})
VRSTB RSTB 0 PWL(0 0 5.2n 0 5.25n {vdd})
X1 VDD 0 INP INN RSTB FB FB8 spiloc_div_cmos
CFB FB 0 57f
CFB8 FB8 0 10f
* the PFD's FB input, on its own supply so the divider's power is its own
VDDL VDDL 0 {vdd}
VFBL FBL 0 PULSE(0 {vdd} 20n 100p 100p 3.9n 8n)
XL VDDL 0 0 FBL 0 UPL UPBL DNL DNBL REFOL spiloc_pfd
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
  let v10 = 0.1 * vv
  let v90 = 0.9 * vv
  meas tran a8 when v(fb8)=hv rise=5
  meas tran b8 when v(fb8)=hv rise=25
  meas tran c8 when v(fb8)=hv fall=5
  meas tran a1 when v(fb)=hv rise=2
  meas tran b1 when v(fb)=hv rise=6
  meas tran c1 when v(fb)=hv fall=2
  meas tran fr10 when v(fb)=v10 rise=3
  meas tran fr90 when v(fb)=v90 rise=3
  meas tran ff90 when v(fb)=v90 fall=3
  meas tran ff10 when v(fb)=v10 fall=3
  meas tran tfirst when v(fb)=hv rise=1
  meas tran pw avg i(vdd) from=44n to=60n
  meas tran fbrst max v(fb) from=1n to=5n
  meas tran fb8rst max v(fb8) from=1n to=5n
  meas tran qfbl integ i(vfbl) from=27.9n to=28.6n
  let r8 = (b8 - a8) / 20 * $fin
  let r1 = (b1 - a1) / 4 * $fin
  let d8 = (c8 - a8) / ((b8 - a8) / 20)
  let d1 = (c1 - a1) / ((b1 - a1) / 4)
  let fbr = 1e12 * (fr90 - fr10)
  let fbf = 1e12 * (ff10 - ff90)
  let tf = tfirst * 1e9
  let p = -pw * vv * 1e3
  let cl = -qfbl / vv * 1e15
  echo "fb8_ratio_r$run = $&r8"
  echo "fb_ratio_r$run = $&r1"
  echo "fb8_duty_r$run = $&d8"
  echo "fb_duty_r$run = $&d1"
  echo "fb_rise_ps_r$run = $&fbr"
  echo "fb_fall_ps_r$run = $&fbf"
  echo "fb_first_rise_ns_r$run = $&tf"
  echo "power_mw_r$run = $&p"
  echo "fb_in_reset_v_r$run = $&fbrst"
  echo "fb8_in_reset_v_r$run = $&fb8rst"
  if $run = 1
    echo "pfd_fb_load_ff = $&cl"
  end
  reset
end
.endc
