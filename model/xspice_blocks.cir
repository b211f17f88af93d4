* SPILOC behavioural blocks around the Verilog-A oscillator (model/vco.va), for model/loop.cir.
* XSPICE digital parts and passive elements with the leaf blocks' roles; every XSPICE gate, flop
* and bridge carries an explicit delay (their default is 1 ns, which would swamp a 2 ns FB8 period).
* Digital nets end in _d; analog logic levels are 0 / {vdd}: the including deck sets .param vdd.

* ---- bridges
* analog to digital at mid-rail; the 1 ps delay keeps the order of events and adds nothing else
.model bx_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* digital to analog logic levels (codes, enables): 20 ps ramps
.model bx_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=20p t_fall=20p)
* UP and DN into the pump: 10 ps ramps, equal, so a pulse of width w carries Icp w
.model bx_dac_cp dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=10p t_fall=10p)
.model bx_one d_pullup(load=1e-15)

* ---- spiloc_pfd's REF receiver: REFO = REF received (threshold mid-rail). Its delay, 183 ps, is
* fitted so that REF's mid-rail crossing to UP's, through this receiver, the detector's flop
* (20 ps) and the pump's bridge (half its 10 ps ramp), is the cell's REF->UP at tt: 208 ps
* (cells/spiloc_pfd.spice, benches/cells/pfd_ontime.sp, runs of 2026-12-23; 258 ps at ss and
* 165 ps at ff, which this corner-free model does not follow). REF->UP and FB->DN are equal, so
* they drop out of the phase comparison; what they hold is the loop's delay (0.2 ns, under 0.3 deg
* at a 3 MHz crossover) and REFO's timing for the logic (the cell's REF->REFO is not measured by
* a kept deck; the model takes this delay for it). The first cut's 40 ps is withdrawn.
.subckt spiloc_rx_x REF REFO_D
.model rx_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=183p fall_delay=183p)
Arx [REF] [REFO_D] rx_adc
.ends spiloc_rx_x

* ---- spiloc_div_cmos after the oscillator's f/8 tap: FB8 received, FB = FB8 / 4 by two toggle
* flops (the cell's static /2 stages, 60 ps a stage), both held cleared while RSTB is low
.subckt spiloc_div4_x FB8 RSTB_D FB8_D FB_D
.model dv_ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p ic=0 rise_delay=1p fall_delay=1p
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
.model dv_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
Afb8 [FB8] [FB8_D] bx_adc
Arst RSTB_D rst_d dv_inv
A1 nq1_d FB8_D NULL rst_d q1_d nq1_d dv_ff
A2 nq2_d nq1_d NULL rst_d FB_D nq2_d dv_ff
.ends spiloc_div4_x

* ---- spiloc_pfd: tri-state detector. Two flops with D = 1 on REFO and FB; UP AND DN clears
* both after the reset delay (AND 1 + 190 + 20 = 211 ps, OR 1 ps, flop reset 30 ps: 242 ps, the
* cell's on-time with coincident edges at tt, 242 ps; 321 ps at ss, 186 ps at ff;
* benches/cells/pfd_ontime.sp, runs of 2026-12-23); EN low holds them cleared. FB passes a receiver of the same 183 ps as REF's
* (spiloc_rx_x), so that FB_D's edge to DN's mid-rail crossing is the cell's FB->DN at tt, 208 ps
* (skew REF->UP - FB->DN within 0.5 ps at tt, ss and ff, pfd_ontime.sp): the flops compare the
* two after equal delays. The cell holds its state until reset (review M2), as these flops do.
.subckt spiloc_pfd_x REFO_D FB_D EN_D UP_D DN_D
.model pf_fbrx d_buffer(rise_delay=183p fall_delay=183p input_load=1e-15)
Afbrx FB_D fbr_d pf_fbrx
.model pf_ff d_dff(clk_delay=20p set_delay=20p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
* The AND rises 211 ps after UP and DN are both high and falls 20 ps after either falls, made of
* gates whose rise and fall delays are equal: an XSPICE gate does not cancel a pending output
* event when a later input schedules an earlier one, so one AND of 211 ps rise and 20 ps fall,
* whose inputs were both cleared by EN falling within the 211 ps, rose afterwards and held the
* flops in reset for good (bench model at tt, r7_lost, 2026-12-24: UP and DN dead from EN's next
* rise, the lock flag up with the oscillator 0.56 % off; docs/failures.md). both0 AND its copy
* 190 ps late rises only when both have been high that long, as an inertial delay would.
.model pf_and0 d_and(rise_delay=1p fall_delay=1p input_load=1e-15)
.model pf_rdel d_buffer(rise_delay=190p fall_delay=190p input_load=1e-15)
.model pf_and d_and(rise_delay=20p fall_delay=20p input_load=1e-15)
.model pf_or d_or(rise_delay=1p fall_delay=1p input_load=1e-15)
.model pf_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
Aone one_d bx_one
Aen EN_D nen_d pf_inv
Aand0 [UP_D DN_D] both0_d pf_and0
Ardel both0_d both0l_d pf_rdel
Aand [both0_d both0l_d] both_d pf_and
Aor [both_d nen_d] rst_d pf_or
Aup one_d REFO_D NULL rst_d UP_D nup_d pf_ff
Adn one_d fbr_d NULL rst_d DN_D ndn_d pf_ff
.ends spiloc_pfd_x

* ---- spiloc_cp: ideal currents Icp (1 + ICP) / (1 + icp_code) steered by UP and DN (levels 0..1),
* off in HOLD and PRESET; PRESET drives VCTRL to VPRE through rpre. ICP, HOLD, PRESET at 0 / vdd.
* Each current fades as its source runs out of headroom at the rails (tanh over vsat), so VCTRL
* stays within 0 .. vdd as the cell's does; inside 0.4 .. 1.4 V it is the full current.
*   icp:      pump current measured at the code icp_code, A
.subckt spiloc_cp_x UP DN VCTRL HOLD PRESET ICP1 ICP0 VPRE params: icp=200u icp_code=1 rpre=1k vdd=1.8 vsat=0.1
Bcp 0 VCTRL I = {icp/(1+icp_code)} * (1 + 2*u(V(ICP1)-{vdd/2}) + u(V(ICP0)-{vdd/2}))
+ * (1 - u(V(HOLD)-{vdd/2})) * (1 - u(V(PRESET)-{vdd/2}))
+ * (V(UP) * tanh(max({vdd}-V(VCTRL), 0)/{vsat}) - V(DN) * tanh(max(V(VCTRL), 0)/{vsat}))
Bpre VCTRL 0 I = u(V(PRESET)-{vdd/2}) * (V(VCTRL) - V(VPRE)) / {rpre}
.ends spiloc_cp_x

* ---- spiloc_lf and the oscillator core's VCTRL input (the pump's and core's pin capacitance, then
* the series R and MIM at the varactors' node VVAR, L2): the values are the caller's fit
.subckt spiloc_lf_x VCTRL VVAR params: r=22k c1=16.5p c2=0.69p cpump=0.05p ccore=0.05p rloc=2k cloc=0.87p
R1 VCTRL n1 {r}
C1 n1 0 {c1}
C2 VCTRL 0 {c2}
Cpump VCTRL 0 {cpump}
Ccore VCTRL 0 {ccore}
Rloc VCTRL VVAR {rloc}
Cloc VVAR 0 {cloc}
.ends spiloc_lf_x

* ---- spiloc_ampdet: SAMPLE = 1 tracks the present peak AMPL onto the hold capacitor (1 kohm,
* 1 pF: 1 ns); on each rising CLK edge the comparator decides RISING = 1 when the present peak
* exceeds the held one by more than the share s: AMPL > (1 + s) HELD. Valid 0.4 ns after the edge.
.subckt spiloc_ampdet_x AMPL SAMPLE CLK_D RISING_D params: share=0.02 vdd=1.8
.model ad_sw sw(vt={vdd/2} vh=0 ron=1k roff=1e12)
.model ad_adc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model ad_ff d_dff(clk_delay=400p set_delay=400p reset_delay=400p ic=0 rise_delay=1p fall_delay=1p
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
Ssh AMPL HELD SAMPLE 0 ad_sw
Ch HELD 0 1p
Rleak HELD 0 1e12
Bcmp cmp 0 V = V(AMPL) - (1 + {share}) * V(HELD)
Acmp [cmp] [cmp_d] ad_adc
Aff cmp_d CLK_D NULL NULL RISING_D nrising_d ad_ff
.ends spiloc_ampdet_x

* ---- spiloc_outbuf's gate: OEN synchronised by two flops and retimed by a third on the
* oscillator clock (FB8 here, as the model has no 4 GHz edge); GATED = 1 while the output is gated:
* GATED = CLR OR NOT (OEN retimed). CLR clears the flops (gated) with no clock.
.subckt spiloc_gate_x OEN_D CLR_D FB8_D GATED_D
.model gt_ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p ic=0 rise_delay=1p fall_delay=1p
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
.model gt_or d_or(rise_delay=20p fall_delay=20p input_load=1e-15)
.model gt_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
A1 OEN_D FB8_D NULL CLR_D q1_d nq1_d gt_ff
A2 q1_d FB8_D NULL CLR_D q2_d nq2_d gt_ff
A3 q2_d FB8_D NULL CLR_D q3_d nq3_d gt_ff
A4 [CLR_D nq3_d] GATED_D gt_or
.ends spiloc_gate_x
