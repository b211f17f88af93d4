* SPILOC behavioural loop for the reference phase step: FIXED codes, no logic (bench loop).
*
*   REF (PWL, 50 ohm) -> rx -> REFO -> PFD -> UP/DN -> pump Icp -> VCTRL
*   VCTRL -> filter R C1 C2, pump's and core's pin capacitance, the core's series R and MIM
*   -> VVAR -> vco.va -> FB8 -> /4 -> FB
*
* The same presets as the transistor run of benches/loop.py: AMP and BAND held at the fit's codes,
* ICP code 1, EN and RSTB as the transistor deck drives them, VCTRL started at the preset vpre
* (.ic), REF from a 50 ohm source with linear ramps of tr_ref whose first mid-rail crossing is at
* tref0. The loop bench fills the .param lines with the figures it measured at the corner, runs
* this deck once open (en = 0: the detector held cleared, to find the model's first FB edges) and
* once closed (en = 1, tref0 placed from those edges), and compares the REF-to-FB phase error
* with the transistors' cycle by cycle. The defaults below are the figures bench loop measured at
* tt (`signoff sim signoff/spiloc.toml loop --corner tt`, run 2026-12-22) and its closed run's
* REF placement, so `ngspice -b` runs that case as it is once vco.osdi is compiled beside it
* (openvaf model/vco.va -o vco.osdi).
*
* The oscillator (vco.va) around the preset:
*   f(v) = fosc + kvco (v - v0) + kvco2 (v - v0)^2,  v = V(VVAR), v0 = vpre
* fosc, kvco and kvco2 from the quadratic through the fit's VCTRL points nearest vpre. The codes
* are fixed, so every band entry carries the chosen band's frequency (the bank's interpolation can
* not move it) and every header entry the trim code's amplitude (ampl; it only gates FB8).
*
* Edges: vco.va bounds the step to tedge within 10 ps of each FB8 edge ($bound_step). REF is a PWL
* whose vertex sits dref after each mid-rail crossing, on the ramp: the solver lands on that
* vertex, so the receiver (an adc_bridge at mid-rail) sees every REF edge within dref of the
* crossing. FB is brought back to an analog node FBM by a bridge of 2 ps ramps (the edge read at
* mid-rail is the flop's event plus 1 ps).
*
* Prints nothing; writes step_wave.txt (time, v(ref), v(fbm), v(vctrl), v(vvar)).
.options method=trap

* ---- run
.param vdd    = 1.8
.param fref   = 125e6      $ reference, Hz
.param tref0  = 4.5245e-9  $ REF's first mid-rail crossing, s
.param tr_ref = 375e-12    $ REF's linear ramp (300 ps 10-90 %, as the transistor bench)
.param dref   = 0.2e-12    $ REF's vertex after each mid-rail crossing, s
.param tstop  = 330e-9     $ simulated time, s
.param tmax   = 50e-12     $ largest time step, s
.param tedge  = 0.2e-12    $ largest time step within 10 ps of an FB8 edge, s (vco.va's TEDGE)
.param trstb  = 2e-9       $ divider released here (as the transistor deck's RSTB)
.param en     = 1          $ 1: loop closed; 0: detector held cleared (open run)
* ---- codes, held
.param amp    = 3          $ header code (the trim's)
.param band   = 7          $ band code (the fit's)
.param icpc   = 1          $ ICP code (the sequencer's)
* ---- oscillator (vco.va) around the preset
.param fosc   = 4.00044e9  $ frequency at v0, Hz
.param v0     = 1.0327     $ the preset vpre, V
.param kvco   = 104.27e6   $ Hz/V at v0
.param kvco2  = -49.15e6   $ Hz/V^2
.param ampl   = 0.938      $ tank peak a side at the header code, V
* ---- pump, filter, the core's control input (benches/model.py: pump_deck, lf_fit, core_ac)
.param icp    = 203.8e-6   $ pump current at ICP code 1, A (mean of UP and DN)
.param dicp   = -0.787e-6  $ UP's current less DN's, A
.param ileak  = -1.3e-12   $ the idle pump's current into VCTRL, A
.param r      = 19.24k     $ spiloc_lf: series resistor
.param c1     = 29.41p     $ spiloc_lf: integrating capacitor
.param c2     = 0.2124p    $ spiloc_lf: capacitor on VCTRL
.param cpump  = 0.0710p    $ the idle pump's capacitance on VCTRL
.param ccore  = 0.0454p    $ core: capacitance at its VCTRL pin
.param rloc   = 1.810k     $ core: series R from VCTRL to the varactor node
.param cloc   = 0.7318p    $ core: capacitance at the varactor node

.include xspice_blocks.cir

* ---- the oscillator (OpenVAF: vco.osdi compiled into the run folder)
.model vco_m spiloc_vco_va freq0={fosc} freq1={fosc} freq2={fosc} freq3={fosc} freq4={fosc}
+ freq5={fosc} freq6={fosc} freq7={fosc} freq8={fosc} freq9={fosc} freq10={fosc} freq11={fosc}
+ freq12={fosc} freq13={fosc} freq14={fosc} freq15={fosc} v0={v0} kvco={kvco} kvco2={kvco2}
+ kref=0 kexp=0 dfamp=0 amp_ref={amp} a0={ampl} a1={ampl} a2={ampl} a3={ampl} a4={ampl}
+ a5={ampl} a6={ampl} a7={ampl} a8={ampl} a9={ampl} a10={ampl} a11={ampl} a12={ampl} a13={ampl}
+ a14={ampl} a15={ampl} a16={ampl} a17={ampl} a18={ampl} a19={ampl} a20={ampl} a21={ampl}
+ a22={ampl} a23={ampl} a24={ampl} a25={ampl} a26={ampl} a27={ampl} a28={ampl} a29={ampl}
+ a30={ampl} a31={ampl} vdig={vdd} vth={vdd/2} tedge={tedge}
Nvco vvar band3 band2 band1 band0 amp4 amp3 amp2 amp1 amp0 pd fb8 ampl fmon vco_m

* ---- codes and controls as constant sources (bit k of a code: floor(c/2^k) - 2 floor(c/2^(k+1)))
Vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vamp4 amp4 0 {vdd*(floor(amp/16)-2*floor(amp/32))}
Vamp3 amp3 0 {vdd*(floor(amp/8)-2*floor(amp/16))}
Vamp2 amp2 0 {vdd*(floor(amp/4)-2*floor(amp/8))}
Vamp1 amp1 0 {vdd*(floor(amp/2)-2*floor(amp/4))}
Vamp0 amp0 0 {vdd*(amp-2*floor(amp/2))}
Vicp1 icp1 0 {vdd*(floor(icpc/2)-2*floor(icpc/4))}
Vicp0 icp0 0 {vdd*(icpc-2*floor(icpc/2))}
Vpd pd 0 0
Vhold hold 0 0
Vpreset preset 0 0
Vvpre vpre 0 {v0}
Ven en 0 {en*vdd}
Vrstb rstb 0 PWL(0 0 {trstb} 0 {trstb+50p} {vdd})
Actl [en rstb] [en_d rstb_d] bx_adc

* ---- REF: one period from the start of its rising ramp (mid-rail at tr_ref/2, a vertex dref
* later on the same line), repeated from td = tref0 - tr_ref/2; low before that
Vrefs refs 0 PWL(0 0 {tr_ref/2+dref} {vdd/2+vdd*dref/tr_ref} {tr_ref} {vdd}
+ {0.5/fref} {vdd} {0.5/fref+tr_ref/2+dref} {vdd/2-vdd*dref/tr_ref} {0.5/fref+tr_ref} 0
+ {1/fref} 0) r=0 td={tref0-tr_ref/2}
Rref refs ref 50

* ---- blocks (model/xspice_blocks.cir)
Xrx ref refo_d spiloc_rx_x
Xdiv fb8 rstb_d fb8_d fb_d spiloc_div4_x
Xpfd refo_d fb_d en_d up_d dn_d spiloc_pfd_x
Aupdn [up_d dn_d] [up dn] bx_dac_cp
Xcp up dn vctrl hold preset icp1 icp0 vpre spiloc_cp_x icp={icp} icp_code={icpc} vdd={vdd}
* the measured pump's two currents (UP: icp + dicp/2, DN: icp - dicp/2) and its idle current,
* which set the static error with the detector's on-time
Bmis 0 vctrl I = {dicp/2} * (V(up) + V(dn))
Ileak 0 vctrl {ileak}
Xlf vctrl vvar spiloc_lf_x r={r} c1={c1} c2={c2} cpump={cpump} ccore={ccore} rloc={rloc} cloc={cloc}
* FB read back at mid-rail: 2 ps ramps (a measuring bridge only)
.model bx_dac_fb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=2p t_fall=2p)
Afbm [fb_d] [fbm] bx_dac_fb
.ic v(vctrl)={v0}

.csparam tstop = {tstop}
.csparam tmax = {tmax}

.control
set num_threads=1
pre_osdi vco.osdi
save v(ref) v(fbm) v(vctrl) v(vvar)
tran 1p $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step_wave.txt v(ref) v(fbm) v(vctrl) v(vvar)
.endc
.end
