* SPILOC behavioural loop: cold start from power-down with the logic spiloc_ctrl in d_cosim.
*
*   REF (ref.va, 50 ohm) -> rx -> REFO -> PFD -> UP/DN -> pump (Icp, HOLD, PRESET) -> VCTRL
*   VCTRL -> filter R C1 C2, the core's series R and MIM -> VVAR -> vco.va -> FB8 -> /4 -> FB
*   vco.va AMPL -> amplitude detector (SAMPLE, DETCLK, share s) -> RISING
*   OEN, CLR -> the buffer's gate, retimed on FB8 -> GATED
*   spiloc_ctrl (Verilator, d_cosim): REFO FB FB8 RISING GATED in; PD RSTB EN HOLD PRESET ICP AMP
*   BAND OEN CLR DETCLK SAMPLE LOCK LOR CAL_FAIL out.
*
* model/behav.py fills the .param lines below with the fitted figures of the corner, writes this
* deck into its run folder (the .include paths made absolute), compiles vco.va and ref.va with
* OpenVAF and the logic with `ngspice vlnggen` there, and runs `ngspice -b`. The deck prints
* `name = number` lines: t_rel_us (release of reset), lock_max (largest LOCK level, V),
* calf_end and lock_end (levels at the end), band_end, amp_end (codes at the end), vctrl_end,
* f_end_ghz, and t_lock_us when LOCK rose (absent when it never did).
*
* The register port is idle unless behav.py writes registers (sources between *APB_BEGIN and
* *APB_END); the reference's events (.param dph ... tback) are off by default. The run's
* waveforms go to loop_wave.txt on a 1 ns grid.
*
* Step: trap; the oscillator and the reference bound the step to 2 ps within 10 ps of each of
* their edges ($bound_step), so the adc_bridges that read them place every edge within 2 ps;
* elsewhere at most tmax.
.options method=trap

* ---- run
.param fref   = 125e6      $ reference, Hz
.param tstop  = 30e-6      $ simulated time, s (30 us at most: R12)
.param trst   = 50e-9      $ reset released here (cold start: power-down until the logic releases it)
.param tmax   = 1e-9       $ largest time step, s
.param fpclk  = 50e6       $ register clock, Hz
.param vdd    = 1.8
* ---- reference events (ref.va): phase step dph (cycles of REF) at tphstep, frequency fref2 from
* tfstep (0: none), REF absent from tloss to tback (tloss 0: never)
.param dph = 0  tphstep = 1  fref2 = 0  tfstep = 1  tloss = 0  tback = 0
* ---- oscillator (vco.va): band frequencies at VCTRL = v0, gain, amplitude by header code
* (defaults: the plan's table, 4.0 GHz at band 8 and S/2 = 47.5 MHz a band; behav.py writes the fit)
.param f0 = 4.3800e9  f1 = 4.3325e9  f2 = 4.2850e9  f3 = 4.2375e9  f4 = 4.1900e9  f5 = 4.1425e9
.param f6 = 4.0950e9  f7 = 4.0475e9  f8 = 4.0000e9  f9 = 3.9525e9  f10 = 3.9050e9 f11 = 3.8575e9
.param f12 = 3.8100e9 f13 = 3.7625e9 f14 = 3.7150e9 f15 = 3.6675e9
.param v0     = 0.9        $ VCTRL of the band table, V
.param kvco   = 100e6      $ Hz/V at v0
.param kvco2  = 0          $ Hz/V^2
.param kref   = 0          $ frequency at which kvco holds (0: same gain in every band)
.param kexp   = 0          $ gain scales as (f_band/kref)^kexp
.param dfamp  = 0          $ frequency shift by header code, Hz a code
.param amp_ref = 7         $ header code of the band table
* (defaults: the shape of the first cut's tt sweep in cells/spiloc_vco_core.spice, 2.5 % a code
* at first and slower later; behav.py writes the fit)
.param a0 = 0.88  a1 = 0.90  a2 = 0.93  a3 = 0.95  a4 = 0.98  a5 = 1.00  a6 = 1.02  a7 = 1.04
.param a8 = 1.06  a9 = 1.07  a10 = 1.09 a11 = 1.11 a12 = 1.13 a13 = 1.14 a14 = 1.16 a15 = 1.17
.param a16 = 1.19 a17 = 1.20 a18 = 1.21 a19 = 1.22 a20 = 1.23 a21 = 1.24 a22 = 1.25 a23 = 1.26
.param a24 = 1.27 a25 = 1.28 a26 = 1.29 a27 = 1.30 a28 = 1.30 a29 = 1.31 a30 = 1.31 a31 = 1.32
.param taua   = 5e-9       $ envelope time constant, s
* ---- pump, filter, core's control input, detector
.param icp    = 200e-6     $ pump current at code icp_code, A
.param icp_code = 1
.param r      = 22k
.param c1     = 16.5p
.param c2     = 0.69p
.param cpump  = 0.05p
.param ccore  = 0.05p
.param rloc   = 2k         $ core: series R from VCTRL to the varactor node (L2)
.param cloc   = 0.87p      $ core: capacitance at the varactor node
.param vpre   = 0.9        $ preset level, V
.param rpre   = 1k         $ preset drive, ohm
.param share  = 0.02       $ amplitude detector's share s

.csparam tstop = {tstop}
.csparam tmax = {tmax}
.csparam trst = {trst}
.csparam vdd = {vdd}

.include xspice_blocks.cir

* ---- the oscillator and the reference (OpenVAF, compiled into the run folder)
.model vco_m spiloc_vco_va freq0={f0} freq1={f1} freq2={f2} freq3={f3} freq4={f4} freq5={f5}
+ freq6={f6} freq7={f7} freq8={f8} freq9={f9} freq10={f10} freq11={f11} freq12={f12}
+ freq13={f13} freq14={f14} freq15={f15} v0={v0} kvco={kvco} kvco2={kvco2} kref={kref}
+ kexp={kexp} dfamp={dfamp} amp_ref={amp_ref} a0={a0} a1={a1} a2={a2} a3={a3} a4={a4} a5={a5}
+ a6={a6} a7={a7} a8={a8} a9={a9} a10={a10} a11={a11} a12={a12} a13={a13} a14={a14} a15={a15}
+ a16={a16} a17={a17} a18={a18} a19={a19} a20={a20} a21={a21} a22={a22} a23={a23} a24={a24}
+ a25={a25} a26={a26} a27={a27} a28={a28} a29={a29} a30={a30} a31={a31} taua={taua} vdig={vdd}
+ vth={vdd/2}
.model ref_m spiloc_ref_va fref={fref} vhi={vdd} dph={dph} tphstep={tphstep} fref2={fref2}
+ tfstep={tfstep} tloss={tloss} tback={tback}
Nref ref ref_m
Nvco vvar band3 band2 band1 band0 amp4 amp3 amp2 amp1 amp0 pd fb8 ampl fmon vco_m

* ---- blocks
Xrx ref refo_d spiloc_rx_x
Xdiv fb8 rstb_d fb8_d fb_d spiloc_div4_x
Xpfd refo_d fb_d en_d up_d dn_d spiloc_pfd_x
Aupdn [up_d dn_d] [up dn] bx_dac_cp
Vvpre vpre 0 {vpre}
Xcp up dn vctrl hold preset icp1 icp0 vpre spiloc_cp_x icp={icp} icp_code={icp_code} rpre={rpre} vdd={vdd}
Xlf vctrl vvar spiloc_lf_x r={r} c1={c1} c2={c2} cpump={cpump} ccore={ccore} rloc={rloc} cloc={cloc}
Xdet ampl sample detclk_d rising_d spiloc_ampdet_x share={share} vdd={vdd}
Xgate oen_d clr_d fb8_d gated_d spiloc_gate_x

* ---- reset, register clock (rising edges at k / fpclk)
Vrst rst 0 PWL(0 0 {trst} 0 {trst+20p} {vdd})
Vpclk pclk 0 PULSE(0 {vdd} 0 20p 20p {0.5/fpclk-20p} {1/fpclk})
Arst [rst pclk] [rst_n_d pclk_d] bx_adc
* ---- register port: idle here; behav.py replaces the sources between the markers with the
* waveforms of its register writes (APB: setup cycle, then access cycle with PENABLE; every
* change on a falling pclk edge)
*APB_BEGIN
Vpsel psel 0 0
Vpenable penable 0 0
Vpwrite pwrite 0 0
Vpaddr3 paddr3 0 0
Vpaddr2 paddr2 0 0
Vpaddr1 paddr1 0 0
Vpaddr0 paddr0 0 0
Vpwdata7 pwdata7 0 0
Vpwdata6 pwdata6 0 0
Vpwdata5 pwdata5 0 0
Vpwdata4 pwdata4 0 0
Vpwdata3 pwdata3 0 0
Vpwdata2 pwdata2 0 0
Vpwdata1 pwdata1 0 0
Vpwdata0 pwdata0 0 0
*APB_END
Aapb [psel penable pwrite paddr3 paddr2 paddr1 paddr0 pwdata7 pwdata6 pwdata5 pwdata4
+ pwdata3 pwdata2 pwdata1 pwdata0] [psel_d penable_d pwrite_d paddr3_d paddr2_d paddr1_d
+ paddr0_d pwdata7_d pwdata6_d pwdata5_d pwdata4_d pwdata3_d pwdata2_d pwdata1_d pwdata0_d] bx_adc

* ---- the logic: tb/spiloc_ctrl_cosim.sv (one input and one output vector), built by vlnggen
* into the run folder. Bits are listed MSB first, as d_cosim takes them: din[21:0] = rst_n pclk
* PSEL PENABLE PWRITE PADDR[3:0] PWDATA[7:0] REFO FB FB8 RISING GATED; dout[30:0] = PD RSTB EN HOLD
* PRESET ICP[1:0] AMP[4:0] BAND[3:0] OEN CLR DETCLK SAMPLE LOCK LOR CAL_FAIL PRDATA[7:0]
* (the wrapper's header; behav.py checks the widths).
.model ctrl_m d_cosim simulation="./spiloc_ctrl.so" delay=10p
Actrl [rst_n_d pclk_d psel_d penable_d pwrite_d paddr3_d paddr2_d paddr1_d paddr0_d
+ pwdata7_d pwdata6_d pwdata5_d pwdata4_d pwdata3_d pwdata2_d pwdata1_d pwdata0_d
+ refo_d fb_d fb8_d rising_d gated_d]
+ [pd_d rstb_d en_d hold_d preset_d icp1_d icp0_d amp4_d amp3_d amp2_d amp1_d amp0_d
+ band3_d band2_d band1_d band0_d oen_d clr_d detclk_d sample_d lock_d lor_d calf_d
+ prd7_d prd6_d prd5_d prd4_d prd3_d prd2_d prd1_d prd0_d] ctrl_m
Aana [pd_d hold_d preset_d icp1_d icp0_d amp4_d amp3_d amp2_d amp1_d amp0_d
+ band3_d band2_d band1_d band0_d sample_d lock_d lor_d calf_d]
+ [pd hold preset icp1 icp0 amp4 amp3 amp2 amp1 amp0
+ band3 band2 band1 band0 sample lock lor calf] bx_dac

.control
set num_threads=1
pre_osdi vco.osdi
pre_osdi ref.osdi
save v(vctrl) v(vvar) v(lock) v(calf) v(lor) v(fmon) v(ampl) v(pd) v(preset) v(hold)
+ v(band3) v(band2) v(band1) v(band0) v(amp4) v(amp3) v(amp2) v(amp1) v(amp0)
tran $&tmax $&tstop
let half = vdd / 2
let t_rel_us = trst * 1e6
print t_rel_us
meas tran lock_max max v(lock)
let bandv = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)) / vdd
let ampv = (16*v(amp4) + 8*v(amp3) + 4*v(amp2) + 2*v(amp1) + v(amp0)) / vdd
* values at the last time point (a meas at=tstop can fall out of the interval by rounding)
let nlast = length(time) - 1
let lock_end = v(lock)[nlast]
let calf_end = v(calf)[nlast]
let vctrl_end = v(vctrl)[nlast]
let f_end_ghz = v(fmon)[nlast]
let band_end = bandv[nlast]
let amp_end = ampv[nlast]
print lock_end calf_end vctrl_end f_end_ghz band_end amp_end
* the lock time only where LOCK rose (a meas that fails prints an error and keeps an old value)
if lock_max > half
  meas tran t_lock when v(lock)=$&half rise=1
  let t_lock_us = t_lock * 1e6
  print t_lock_us
end
* the run's waveforms on a 1 ns grid (for behav.py's plot)
linearize v(vctrl) v(fmon) v(lock) v(calf) bandv ampv
set wr_singlescale
set wr_vecnames
wrdata loop_wave.txt v(vctrl) v(fmon) v(lock) v(calf) bandv ampv
.endc
.end
