# SPILOC design failures

Each failure met while building SPILOC, with its cause and fix, a few lines each. Newest last.

## Closing the loop on behavioural stand-ins (`benches/loop.py --standin ...`)
- **Stand-in oscillator ran at 4.3 to 8.8 GHz with garbage amplitude.** Cause: its tuning was a
  B-source current `ddt(V)*C(VCTRL)` as the whole tank capacitance; with trap this rang and the
  node had no real capacitance at the start kick. Fix: replaced by a two-integrator (quadrature)
  oscillator driving TP/TN through 10 ohm; trap keeps its amplitude and its frequency within 0.1 %.
- **Singular matrix at the operating point.** Cause: the stand-in bias fed ideal currents into
  IB pins that had no load, and the quadrature integrator's capacitors had no DC path. Fix: each
  stand-in terminates its IB pin in 30 kohm, and the integrators have 1 Gohm to ground. The bench
  treats any "singular matrix" warning as a failed run.
- **wrdata repeated the time column.** Cause: `time` was listed as a vector with
  `set wr_singlescale`. Fix: the bench never lists `time`; the measurement module refuses a table
  with a repeated name.

## Kit and simulator
- **`mult=` does not multiply kit devices.** Cause: the kit's subcircuits (nfet_01v8, pfet_01v8,
  cap_mim_m3_1, res_high_po) use `mult` only in their mismatch terms. Found by four helpers at
  once (an nfet with mult=4 carried the current of one). Fix: every multiplied device is written
  with `m=N` (ngspice's instance multiplier; `mult=N` beside it where the mismatch should scale);
  resistor values are set by length, since neither changes res_high_po.

## The swaps, one block group at a time (bench loop at tt)
| step | transistors | stand-ins | result | what broke |
|---|---|---|---|---|
| 1 | none | all nine | locked, 4.0 ps, 3.4 ppm | the stand-in oscillator itself (below) |
| 2 | oscillator core | the other eight | locked, 11.6 ps, -62 ppm | nothing |
| 3 | all but the detector and the buffer | detector, buffer | the lock run timed out at 900 s | the lock run's length (below) |
| 4 | all but the detector | detector | not locked, FB 1.4 ns late | the bias's operating point (below); `bypass=1` was also on in this run |
| 5 | all nine | none | not locked, VCTRL fell 0.4 V | `bypass=1` (below) |
| 6 | all nine | none | locked at tt, ss and ff | |

## Oscillator fit in the loop bench
- **The amplitude trim stopped at AMP 15.** Cause: the bench stepped the code every 2.5 ns, and the
  header's MSB change 15 -> 16 (four segments off, one on) dips the tank for about 2 ns, so code 16
  read 0.5 % above code 15, under the 2 % step the trim asks for. Fix: 4 ns a code, amplitude read
  over the last 1 ns of each (the sequencer itself steps every 128 ns).
- **The transistor lock run timed out (900 s) on a loaded machine.** Cause: about 570 BSIM4
  devices at 5 ps steps for 330 ns (65,000 points, 3.3 Newton iterations each, 9 us a device
  evaluation). Fix: the fit runs use only the oscillator, its tap loads and the bias (half the
  devices), and the run's time-out is 45 minutes. The run time is written down in the README
  (R12); it is over the plan's 10 minutes a run (listed).
- **First whole-transistor loop, not locked: FB drifted 1.4 ns late, VCTRL fell 0.3 V.** Cause:
  with the pump, detector and dividers around it, ngspice's operating point put the constant-gm
  bias in a wrong state (22 mA, VPRE 0.75 V, VB_VAR 0.80 V against 0.89 V in the fit), so the
  oscillator ran off the fitted frequency while the bias recovered. Fix: the bias's operating
  point from the fit deck is handed to the loop decks as `.nodeset`, and the bench refuses a loop
  deck whose VB_VAR or VPRE differ from the fit's by more than 20 mV.
- **Fit by stepping VCTRL and BAND in one transient read a falling frequency (3.973 GHz at 0.5 V,
  3.969 at 0.7 V).** Cause: the varactor gates and the off bank-switch drains are biased through
  50 kohm and settle for tens of ns after a step, and the first point held the start-up. Fix: one
  transient a point, each from its own operating point (`reset`, `alter`).
- **Second whole-transistor loop, not locked: VCTRL fell from 0.96 to 0.5 V in 80 ns before
  any pump pulse mattered.** Cause: `.options bypass=1`. With it, slice 3's varactor gate drifted
  from 1.79 to 2.05 V in 40 ns and the oscillator pulled 10 to 34 uA from VCTRL; without it the
  gate holds at 1.78 to 1.79 V (deck of the fit fixture with VCTRL forced, 40 ns, both ways).
  Fix: no bypass in any bench, at the cost of a third more run time.

## spiloc_div_cml, spiloc_div_cmos (first cut)
- **Tails at a thirtieth of their current.** Cause: `mult=30` (see the kit trap below). Fix: `m=`.
- **The first divider sat balanced and never divided.** Cause: 700 ohm loads with a w3 sense pair
  and a w2 cross pair gave a latch loop gain of about 1. Fix: 1 kohm loads and wider pairs.
- **Divider 2 failed at ss with 0.6 V input.** Cause: a 1.05 V clock bias with 33 fF coupling left
  the tails in triode and the clock attenuated. Fix: 74 fF coupling, 1.2 V clock bias, wider tails.
- **Divider 2 stalled with the clock bias at 1.3 V.** Cause: the smaller clock swing let it settle
  in the balanced state. Fix: back to 1.2 V.
- **Divider 2 had under 1.5x sensitivity margin at 2 GHz.** Cause: a sense pair larger than the
  cross pair made it free-run near 7.6 GHz. Fix: cross pair 1.5x the sense pair, w8 clock
  switches; 0.15 V threshold, free-running 5.3 GHz.

## spiloc_pfd, spiloc_cp (first cut)
- **"Timestep too small" at a pulse breakpoint.** Cause: `tran 2p` with no maximum step. Fix: a
  maximum step equal to the print step.
- **REF-to-UP 49 ps slower than FB-to-DN.** Cause: the Schmitt receiver's delay depends on the
  input slope (300 ps REF edges against 80 ps FB edges). Fix: rising threshold at 0.92 V and an
  identical receiver with a gate load on FB; skew within +-4.2 ps at every corner.
- **Pulsed UP/DN mismatch of 3 to 10 %.** Cause: the servo's replica node was tied through 50 kohm
  to the dummy node, which one-sided pulses disturb. Fix: the resistor removed, a Miller capacitor
  for compensation.
- **+8 fC a cycle (about 40 ps of static error) and a gain 1.5 Icp near zero.** Cause:
  transmission-gate gating slowed the switch-gate edges and let both switches of a pair turn off
  at once. Fix: a NAND/NOR driver for each switch, sized make-before-break.
- **At ss and 1.4 V the dummy node sat 58 mV low (static error -68 ps).** Cause: narrow buffer
  mirrors and weak turn-off edges. Fix: wider mirrors and stronger drivers; -5 ps now.
- **PRESET cannot settle the filter's C1 in 500 ns.** Cause: R1 C1 = 363 ns. Fix: none in the pump;
  the sequencer holds PRESET for about 2 us (a rule for the logic).

## spiloc_bias, spiloc_lf, spiloc_ampdet (first cut)
- **177 uA left flowing in power-down.** Cause: the VB_VAR output device's gate floated and fought
  the PD pull-down. Fix: a pfet pulls that gate to VDD in PD (1.6 nA now).
- **VB_VAR moved against the threshold.** Cause: a diode fed from the constant-gm current holds
  its VGS near 0.785 V at every corner. Fix: a wide diode fed from the VDD/R current plus VDD/8
  across matched resistors; VB_VAR - Vth within 0.287 to 0.296 V.
- **Start-up overshoot to 137 uA at ff.** Cause: a strong kick device. Fix: w 0.42 l 4.
- **Held amplitude 40 to 60 mV low.** Cause: an extra sink during SAMPLE doubled the followers'
  current. Fix: one shared sink; the switch joins the hold node straight to the peak node.
- **Comparator offset of several mV.** Cause: latch kickback recovered through the followers on one
  side only. Fix: a static preamplifier before the latch.
- **The comparator kept its previous verdict.** Cause: a NAND latch loaded the latch outputs by its
  own state. Fix: equal inverters and a NOR latch.

## spiloc_outbuf (first cut)
- **The CML tail ran at 20 uA instead of 0.6 mA.** Cause: `mult=` (kit trap). Fix: `m=`.
- **CML gate bias at VDD/2 left the tail in triode.** Cause: nfet Vth about 0.72 V. Fix: gate bias
  at about 3/4 VDD.
- **Duty 0.62 after the single-ended CML stage.** Cause: the tail ripples at twice the clock. Fix:
  a capacitive divider to a third of the tank swing, a self-biased inverter tripping at the mean,
  cross-coupled pairs.
- **Duty 0.61 to 0.75 from the drivers.** Cause: p/n sized 2.6 from drive current while the nfet
  threshold is 0.15 V above the pfet's. Fix: p/n 2 and a larger NAND pull-up.
- **Outputs short of the rails at ss.** Cause: fan-out 3.4 tapers. Fix: fan-out about 2 at the end.
- **"Both low" gated state left an equal duty error on both outputs.** Fix: complementary gating
  (NAND/NOR) with cross-coupled pairs.
- **The retimer's enable sat at 1.1 V.** Cause: latch, NOR and inverter did not settle in half a
  period and the keeper restored the old value. Fix: two C2MOS latches giving EN and ENB in one
  stage.
- **A 0.66 CLKN pulse.** Cause: a weak TSPC output drove the latches. Fix: the TSPC output drives
  one inverter, with static buffers after it.
- **A sleep state on CLR broke wake-up** (clocks malformed for 5 ns, dynamic nodes decayed). Fix:
  reverted; the cell draws about 0.5 mA with CLR high and the tank stopped (open, listed).

## spiloc_vco_core, spiloc_coil (first cut)
- **The first cut ran at 6.1 GHz.** Cause: no fixed tank capacitance beside the bank and
  varactors. Fix: a MIM to VSS on each side.
- **AMP 0 barely ran (0.09 V a side).** Cause: too little pair gm and base current. Fix: a wider
  pair and a doubled base segment.
- **KVCO fell from 140 to 30 MHz/V across the window.** Cause: with slice gates at 0.9, 1.2 and
  1.5 V the top slice stopped tuning below 1.4 V (body effect). Fix: slice gates at VB_VAR, the
  midpoint and VDD, weighted 4:2:10.
- **ff low end at 3.93 GHz and ss step/span 0.638 (limit 0.62).** Cause: the MIM and coil corners
  shift every band by about 7 %. Fix: a smaller bank unit and a retuned fixed capacitor.
- **At ss, band 15, AMP 0 did not start (0.04 V and decaying), and the bench timed the decaying
  kick.** Fix: pair 128 um, base 96 um; the bench now checks that the oscillation is sustained.
- **A larger swing smeared the varactors (band 8 span 85 MHz, step/span 0.60).** Fix: varactors
  12 % larger.
- **Repeating `tran` after `alter` in one control block gave a wrong operating point (TP at
  2.7 V).** Fix: `reset` before each run.
- **Open: the core's 6 mW budget cannot hold at the regime boundary with this coil.** Cause: Q 10
  and 2 nH give an effective 300 to 400 ohm, so 0.9 V a side costs about 12 mW; AMP 0 alone draws
  11.6 mW at tt so that it starts at ss, band 15. The whole loop's power row (36 mW) still holds;
  the plan's 6 mW line is re-budgeted to about 15 mW in the README.

## The logic (`rtl/`, bench `logic`)
- **A cut SAMPLE at the end of the trim.** Cause: the last step's SAMPLE started one cycle before
  the trim stopped, so the detector saw a one-cycle sample. Fix: the SAMPLE flop (falling edge)
  is suppressed when the trim stops; RISING is already valid there.
- **False lock just beyond the outer bands.** Cause: a target just beyond band 0 or band 15 passed
  the reach check (6 counts); the loop then railed within 0.8 % of the target, which the
  count-only lock detector cannot tell from lock (bench `logic`, band 15 at 3598 and 3600 MHz at tt
  with a development table). Fix: a tighter reach beyond the outer bands (register REACH_EDGE,
  4 counts at reset); it costs 20 to 30 MHz of reach at the extreme edges only.

## The amplitude detector decides on a share (review L6)
- **Read "rising" at a 0 % step.** Cause: the preamplifier's two inputs had unequal capacitance
  (the divided peak node small, the hold 1.5 pF), so its kickback was differential (about 4 mV).
  Fix: 0.75 pF on each (`benches/cells/ampdet_step.sp`).
- **The share moved with the amplitude.** Cause: the replica follower that gives the no-swing
  level sat at the wrong density (at 1x the followers' density its intercept was -70 mV, so the
  share varied 1.25 to 1.57 times with amplitude; at 8x, +80 mV). Fix: 2x density (w = 1 um at
  10 uA), intercept within 20 mV at every corner.

## Operating point of the whole top (review L3)
- **The top's operating point at ff leans on source stepping.** Cause: spiloc_outbuf's
  self-biased inverter chain makes Newton and both gmin methods fail at ff; source stepping then
  completes (a singular-matrix warning on the buffer's first stage on the way). Once, when source
  stepping failed too, ngspice-45 fell back to a pseudo-transient "operating point", which is not
  a DC solution: the likely origin of the first loop's wrong state (22 mA, VPRE 0.75 V), which no
  deck of this round reproduced. Fix: none needed in the bias (it has one DC state); the loop bench
  dropped its `.nodeset` and keeps its check that the loop deck starts from the fit's bias point
  (`benches/cells/top_op_nonodeset.sp`: 14 cases right at tt, ss, ff with no nodeset).

## The behavioural loop (`model/vco.va`, `model/xspice_blocks.cir`, `model/loop.cir`)
- **Edges placed late.** Cause: ngspice's truncation-error control stepped 80 to 100 ps through
  the oscillator model's tanh edges, so the adc_bridge saw them late. Fix: `$bound_step` from the
  phase, 2 ps within 10 ps of each edge.
- **Singular phase node at the operating point.** Cause: ngspice does not flag the transient's
  own operating point as static, so the ddt phase capacitor had no DC solution. Fix: the phase is
  held at 0 while `analysis("static")` or at time 0.
- **"Too many analog/event-driven alternations".** Cause: REF and FB8 started exactly at mid-rail.
  Fix: both start a quarter cycle before a rising edge.
- **VCTRL driven to -0.6 V on closing.** Cause: the ideal pump had no compliance. Fix: its currents
  fade at the rails, as the transistor pump's do.
- **vlnggen's library named ".so".** Cause: vlnggen takes the name from `*.v` files only. Fix:
  `model/behav.py` renames it.
- **A lock flag pulse when REF returns.** Found by the behavioural loop (loss of REF, then REF back
  at another frequency): LOCK rose for about 12 ns while the oscillator was 1 to 4 % off target.
  Cause: the pin was LOCKED and not LOR; LOR clears 16 to 24 ns after REF returns, before the
  "REF lost" event reaches the sequencer, and a lock detector stopped by the gap could lock on its
  first edge back from a count taken before it. Fix (`rtl/spiloc_ctrl.sv`): LOCK also needs
  `lock_ok`, cleared by LOR at once and set again only while the lock detector is off, so LOCK
  rises only from a detector restarted after REF returned; STATUS.LOCK is the pin, synchronised.
  Bench `logic` cases `ref_return_*` and an assertion that LOCK never rises off target: 27 failures
  on the old logic, 0 on the new.

## Junction capacitance and the varactors' control node (review L7, L2)
- **The buffer stopped at ss once its junctions were in.** Cause: with 0.6 V peak at ss a glitch of
  the third TSPC stage gated the enable, and the Y2 cross pair latched against a weak Y1. Fix:
  stage-2 nfets 1 to 2 um, the Y2 cross pair down to minimum (`benches/cells/outbuf_steady.sp`).
- **The first junction rule overstated drain areas two to four times.** Cause: every device was
  given end diffusions, so the buffer failed at tt and 4.4 GHz. Fix: the folding rule as drawn
  (minimum-length devices of 2 um and more folded to two fingers with the drain inside; mirrors
  keep their unit finger), written once in each cell's header.
- **One local RC section left 8 mV (tt) and 14 mV (ff) of the tank's second harmonic at the pump.**
  Cause: the filter's C2 fell to 0.21 pF with the new filter, so less of it was shunted at the
  pump. Fix: two sections of 1 kohm and 0.25 pF (the same 0.86 pF load), five times less at 8 GHz
  (`benches/cells/vco_core_vctrl_ripple.sp`: 3.2 mV tt, 1.5 mV ss, 6.0 mV ff).
- **The trim's current scattered d ln a / d ln I from 0.48 to 1.39.** Cause: the supply current
  was averaged over part-cycles. Fix: whole tank cycles.
- **VCTRL's ripple figure read 43 mV.** Cause: the plain above-1 GHz content of VCTRL is mostly the
  pump's own correction pulse. Fix: the ripple is read while the pump is idle (`vctrl_ripple_mv`,
  2.3 mV at tt), the edges are printed apart (`vctrl_edge_mv`).

## The pump's static phase error (review L1) and bench pump
- **Drivers retuned on a held-VCTRL deck made the loop worse.** Cause: that deck ignores VCTRL
  moving during the pulse, which shifts the loop's error by up to 30 ps at 1.4 V; scaling the UP
  drivers to their gate charge gave +17 / -22 ps at tt and -48 ps at ss, 1.4 V in bench pump.
  Fix: tune in bench pump; those driver changes were dropped.
- **The error at 1.4 V came from the filter's smaller C2.** Cause: with C2 at 0.21 pF, VCTRL jumps
  tens of mV during a pulse, about the drop across a 24 um switch, so the split between the VCTRL
  and dummy switches swung the error with VCTRL. Fix: switches halved (UP 12 um, DN 4 um).
- **The DN edge broke before it made.** Cause: the DN dummy switch let go about 28 ps before the
  VCTRL switch turned on, and its source node fell 0.4 V. Fix: its driver's pull-down 0.6 um.
- **A one-exponential tail fit could not follow the new filter's overshoot.** Fix: two
  exponentials over 200 cycles, fitted from 400 ns.
- **The error's spread over mismatch (attempt 1: sigma 30.8 ps).** Bench pump over 20 mismatch
  samples at tt: mean +9.3 ps, sigma 30.8 ps (ci-1222) against a settled error within +-9.4 ps at
  every corner without mismatch. Cause, from a bisection that removed the mismatch of one block at
  a time on the bench's own sample (development decks, not kept, so no figure of theirs is quoted
  here): mostly the pump's UP/DN mismatch, set by the small replica branch (1/4 of the base
  segment, minimum-area mirror units), nearly doubled by the dummy buffer A1, whose output
  resistance of some kilohms let the dummy node move with the current difference; in the
  make-before-break overlap both switches of a pair conduct, so any VDUM - VCTRL moves charge
  between the two nodes on every edge. The PFD's minimum-size output stages added a smaller share.
  ngspice draws the kit's mismatch per device in deck order, so a side deck must keep the bench's
  order to reproduce a bench sample (an earlier reading from a side deck was wrong for that).
  Fix (attempt 2): no replica. The servo A2 now compares the dummy node itself with VCTRL and
  moves VBP; between pulses every source and sink current flows into VDUM, so the servo matches
  the very devices that switch, at VCTRL's voltage, and VDUM sits at VCTRL within A2's offset
  (mean -1.1 to -1.9 mV, sigma 0.85 to 1.1 mV over 16 samples at tt, benches/cells/cp_dc.sp
  --seeds 1-16). A1 drives VDUM through RS and only holds it in transients. Result (bench pump,
  20 samples at tt, 2026-12-22): 3 sigma -39.8 to +40.8 ps, still not met (`signoff/pending`,
  attempt 2): per VCTRL point the spread is 6 to 10 ps; the detector's own mismatch (sigma 5.7 ps
  of UP-DN width, benches/cells/pfd_mismatch.sp) and the worst point switching between +8 ps at
  0.9 V and -10 to -19 ps at 1.4 V from sample to sample make the rest.
- **A detector resized for timing match broke the pump's make-before-break.** A resize of
  spiloc_pfd (wide devices at minimum length on every edge path, the cross-coupled output pairs
  removed, a poly resistor for the FB receiver's delay) brought the UP-DN width mismatch from
  sigma 5.7 to 1.2 ps over 20 samples (benches/cells/pfd_mismatch.sp). With it bench pump's
  settled error went to +0.8 / -0.6 / -23.9 ps at tt and -28.5 ps at ss, 1.4 V, and over mismatch
  it fell into states about 9 ps apart, three samples not settling at all. Cause: the pump's
  drivers were tuned with the first cut's crossings (UPB 12 ps after UP on its rising edge, set by
  the cross-coupled pairs; 0.4 ps after the resize), so in some samples a switch pair breaks
  before it makes. Not adopted in attempt 2; the resize also loaded FB with about 45 fF, for which
  spiloc_div_cmos's FB driver (279 ps edges) would need 4x devices. Fix (attempt 3): the pump's
  cross-coupled drivers (below), then a resize redone (sigma 0.80 ps of UP-DN width at tt over
  20 samples, benches/cells/pfd_mismatch.sp) with the divider's FB stages 3x and 6x.
- **Lengthening the detector's devices made its mismatch worse.** Cause: doubling W and L kept
  the current but quadrupled the next stage's gate load (REF to UP 315 to 603 ps) and sigma did not
  move. Fix: widen at minimum length on the edge paths; area (5/0.3) only on the receivers' NMOS
  stacks, which sit on REF's 300 ps ramp anyway (benches/cells/pfd_mismatch.sp).
- **The first resistor-matched FB receiver left -6 ps of REF/FB skew at ss.** Found in the redone
  resize (development decks, not kept): with 6/0.4 NMOS stacks and 6 um PMOS, a resistor after the
  restoring inverter or at the FB input was worse (about -14 and -19 ps), and so was a gate load on
  either Schmitt. Fix: stronger 8/0.3 stacks with 8 um PMOS and the feedback retuned (-0.7 ps at
  ss, benches/cells/pfd_ontime.sp).
- **Wider restoring inverters widened the hysteresis to 324 / 328 mV (tt / ff).** Fix: the PMOS
  feedback device at 2.7 um (313 / 316 mV, benches/cells/pfd_schmitt.sp).
- **A one-inverter reset chain made the on-time too short (183 / 237 ps at tt / ss).** Fix: three
  inverters (235 / 313 ps).
- **The jitter budget's edge paths stopped at the FB receiver's resistor.** Cause: model/budget.py
  walked only transistors and capacitors, so the nodes after XRFB dropped out of the FB edge's
  noise path. Fix: resistors are steps of the path graph too.
- **A retuned gate-capacitor load on the FB receiver could not hold the REF/FB skew within 4 ps
  at every corner.** Cause: REF's ramp adds 16 % more delay at ss, a capacitor driven by the
  Schmitt 37 %. Fix: a poly resistor (XRFB) into the FB inverter's gates, whose delay tracks
  REF's within 2.5 ps over tt, ss, ff.
- **The resized FB receiver loads FB with about 45 fF, not 10.** Found with the detector's resize;
  spiloc_div_cmos's driver gave a 279 ps FB edge into it (benches/cells/div_cmos_alone.sp at tt).
  Fix: its last two FB stages 2x and 4x: 77 / 92 / 64 ps at tt / ss / ff.
- **The first servo oscillated rail to rail.** Cause: the MOS capacitor CB was written with its
  gate on VSS and its drain on S2, so S2 had no capacitor and the servo loop crossed over far
  above its design with no phase margin (a development deck that opened the loop, not kept). Fix: gate on S2. Even then, once A1 slews the dummy node is a bare capacitor
  and the loop a double integrator; RZ puts a zero under CB.
- **The first rail-to-rail servo amplifier had no headroom.** Cause: standard PMOS mirror diodes
  need 1.2 to 1.4 V of VSG at these currents, which crushed the NMOS pair at VCTRL 1.4 V (the dummy
  node some 100 mV off in development decks), and no pair worked between about 0.5 and 0.85 V.
  Fix: LVT input pairs and first mirrors, each half a symmetrical OTA whose output currents reach
  S2 through mirrors, so S2's level is free of both pairs' headroom.
- **The servo would take about 10 us to start.** Cause: CB (20 pF) slews on A2's 2.5 uA of tail
  current from 0 V. Fix: in PRESET (WAKE and calibration) S2 is held at the level of a copy of
  MSV and RD carrying the operating current, so the servo starts near its operating point.
- **A node named nd was the pump's ND.** Cause: SPICE names are not case-sensitive. Fix: renamed.
- **The drivers made before they broke only by their relative speeds (attempt 3).** Cause: each
  switch gate had its own NAND/NOR, one fast and one slow, driven from UP or UPB; the moment the
  current changed sides depended on the detector's UP-to-UPB skew and on where each switch's
  threshold (set by VCTRL through the source node) fell in its gate ramp. Fix: a cross-coupled
  pair of equal gates for each switch pair, after a gating first stage; the halves are alike, so
  the delay to the change of sides drops out of the pulse width at every VCTRL. The trials, each
  with benches/cells/cp_offset.sp at tt (VCTRL 0.4 / 0.9 / 1.4 V): NOR3/NAND3 pairs with the
  gating in their stacks, the DN pair started by DN's rising edge and the UP pair by UPB's falling
  edge, +37 / +33 / +35 ps; both pairs started by the complement's falling edge, +29 / +26 /
  +29 ps, because the NOR3 let the UP dummy go 230 ps after UPB, past the end of the detector's
  pulse; NOR2/NAND2 pairs with the parking beside them, +5 / +4 / +8 ps (kept).
- **A1's offset is a UP/DN mismatch.** Found when benches/cells/cp_dc.sp was moved to the model's
  way of reading the currents (UP with DN, not UP alone): Iup - Idn was still +1.2 to +1.4 % at
  VCTRL 1.4 V at every corner. Cause: the servo holds VDUM at VCTRL, so A1's offset (-7.9 mV at
  1.4 V, tt) across RS is a current of about 4 uA that the servo supplies by setting UP above DN.
  Its share of the static phase error is about the mismatch times the on-time (some 3 ps at
  1.4 V). Not mended: A1 would need to carry no DC current (a series capacitor, which makes the
  servo loop a double integrator at low frequency), a change for its own round.
- **The pump bench's loop decks were not accurate to the ps.** At the default reltol (1e-3) the
  errors at ff, VCTRL 1.4 V moved in steps of about 1 ps and settled near 0.8 ps; at 1e-4 they
  followed a smooth exponential to 4.1 ps (a development copy of the bench's deck, not kept). Fix:
  the loop decks run at reltol 1e-4 (about 1.5 times the run time). A tighter charge tolerance
  (chgtol 1e-17) ran over three times slower and was not kept.
- **The tail fit can read a large 'tail left' from a settled record.** Found with the first detector
  in a mismatch sample at tt, 0.4 V (a development run): the errors moved by 0.03 ps over their last
  32 cycles, but with the slowest fitted mode at the grid's end (3 us against a 1.2 us record) its
  amplitude is the difference of two large fitted terms, -24.5 ps, and the run failed as not
  settled. It met the case three times in attempt 3's 20 samples at tt (samples 7 and 20 at 0.9 V,
  13 at 0.4 V: -4.0, +5.0 and -5.3 ps "left" on records whose last 32 cycles moved by 0.003 to 0.11
  ps), so the row static_phase_mismatch had no value. Cause: the errors step by hundredths to tenths
  of a ps as the solver's time points slide past the edges (sample 3 at 0.4 V: a 0.65 ps step
  between 1.1 and 1.35 us, flat before and after); two exponentials with modes up to 3 us, nearly
  straight lines over the record, fit such steps with large terms of opposite sign, and the settled
  value they extrapolate moves by ps (sample 7 at 0.9 V: 6.43 ps "settled" against 2.46 ps over its
  last 8 cycles, which the record had held for 300 ns). Where the fit passed it was off by up to 1.2
  ps too (sample 1 at 1.4 V: -0.42 ps, against 0.80 ps over the last 8 and 0.74 ps on the 500-cycle
  rerun below). A judgement by the slope at the record's end, tried before, was dropped then because
  it failed sample 1 at 1.4 V (0.28 ps over the last 32 cycles); with a rerun of such a point it
  serves. Fix: no extrapolation. The settled error is the mean of the last 8 errors once a straight
  line through the last 32 leaves at most 2 ps (plus 5 % of the error) still to go with modes up to
  3 us; a point that still moves is run again for 500 cycles and judged by the same rule (bench pump
  as committed in 1089c0b, on the cells of commit 748d2e0, `signoff sim signoff/spiloc.toml pump`
  with its 20 samples at tt, 2026-12-22: all 20 samples judged, sample 1 at 1.4 V on its 500-cycle
  rerun, 0.74 ps against 0.80 ps over the last 8 of 200; 3 sigma -11.7 to +13.5 ps, mean +0.9, sigma
  4.2; at tt, ss and ff, VCTRL 0.4 / 0.9 / 1.4 V: +1.2 / +0.4 / +3.6, -3.8 / -1.6 / -1.3, +3.5 /
  +1.0 / +5.3 ps, where the fit of run a3 had read ss at 0.9 V and ff at 0.4 V 1.3 and 1.1 ps away
  from the records' ends). The ends of two of these records are test cases
  (tests/cases/pump_edges.py).
- **At ss, VCTRL 1.4 V the settled error is -13.9 ps.** Cause: the PMOS sources have about
  0.25 V left there, and the servo no longer leaves A1's -16 mV offset at 1.4 V, which had pulled
  that point positive. Slower UP drivers and wider UP switches left it at -14 ps; it is within
  the 30 ps row, over the 10 ps aimed at in review L1. Fixed with attempt 3's cross-coupled
  drivers and the resized detector: -1.3 ps (bench pump at ss, 2026-12-22).
- **The pump's junction areas moved its offset by +2.4 to +4.7 ps (review L7).** With drain and
  source areas on every device of spiloc_cp (the rule of spiloc_div_cml), the offset with VCTRL
  held went from -0.2 / -0.6 / +5.0 to +3.7 / +3.4 / +7.4 ps at tt (VCTRL 0.4 / 0.9 / 1.4 V; ss
  +1.1 / +3.6 / +6.6, ff +5.0 / +2.5 / +6.9 ps, `benches/cells/cp_offset.sp`, 2026-12-22), and the
  loop's settled error to +5.8 / +4.8 / +6.4 ps at tt and at most +8.7 ps (ff, 0.4 V) in bench pump
  (ci-1089); the DC currents moved by at most 1.1 uA (`benches/cells/cp_dc.sp`). Likely cause, not traced
  device by device: the source and sink nodes NU and ND now carry tens of fF of junction, whose
  charge the make-before-break overlap shares between VCTRL and the dummy on each edge, and the
  UP switches' junctions are three times the DN switches'. Not mended: the error stays within the
  10 ps that review L1 aims at and the mismatch row holds (3 sigma -4.6 to +16.2 ps); the detector
  and pump are reworked next (the review of the logic and model round, M2), where the pairs'
  junctions can be matched. The records also move more at their end, so 7 of the 69 points of
  ci-1089 were judged on their 500-cycle rerun.

## The loop filter and the model bench (review L8)
- **The first fit of the core's control input gave 33 deg of phase margin.** Cause: fitting a shunt
  C with a series RC and tuning from the RC's node picked up the varactor gates' bias path. Fix:
  find the varactor node (the nfet whose drain is its source) and fit the transfer to it.
- **A held AMP code moved the gain at lock from 93 to 126 MHz/V.** Cause: the amplitude moves the
  band and the lock VCTRL along the tuning curve. Fix: the model bench runs the trim first.
- **The pump's noise counted 25 times over.** Cause: gating a white noise by the square root of the
  duty; slow noise gated at duty d takes d squared in power, and the white part folds in at
  d - d squared. Fix: as stated, and each harmonic of fref folded with its sinc squared.
- **"Timestep too small" in the PFD's on-time transient.** Cause: an ideal REF source with a 2 ps
  step limit. Fix: REF through 50 ohm, 20 fF on REFO, 5 ps steps.

## The jitter budget (`model/budget.py`)
- **Edge noise read 0.2 to 1 ps a node.** Cause: a circuit frozen at DC with each node's noise
  voltage read amplifies upstream and cross-coupled noise. Fix: hold every MOSFET node with a
  source and take each node's own short-circuit noise current over its capacitance times slope.
- **Stack nodes and AC-coupled clock nodes read picoseconds.** Fix: only nodes that drive a gate
  count, with their capacitance from an .ac.
- **The REF pin (50 ohm) read 8 ps.** Cause: a node restored faster than it ramps forgets its noise
  charge. Fix: weight it by 1/(1 + (tau/tau_n)^2).
- **An alternating, wrong impulse sensitivity.** Cause: a polynomial drift fit of the kicked run,
  while the varactor gates settle over 15 ns. Fix: a kick-free twin run on the same time points.

## The phase step of the loop bench (row model_match)
- **The model settled 40 ps away from the transistors.** Cause: the step model received REF
  through a 40 ps receiver and FB through none, while the PFD receives both through matched
  Schmitt triggers; and the transistor run's tank start-up lifted VCTRL 30 to 40 mV. First figure
  of the comparison (phase error with the step, side against side): tt 14.8 %, ss 23.3 %. Fix:
  FB received with the same delay inside the shared PFD block (`model/xspice_blocks.cir`, so the
  cold-start loop has it too), and each side's response taken as its run with the step less
  its run without it, so start-up and static errors cancel: tt 3.8 %, ss 4.1 %, ff 6.0 %.
- **The lock run's phase error is still rising at the end (26 to 30 ps over the last 8 cycles).**
  Cause: the fit's tuning curve runs about 2 MHz fast against the oscillator in the loop, so VCTRL
  must move 20 mV through the filter's slow pole (zero at 0.28 MHz with the new filter); the
  charge into C1 that this takes is a phase error. Not a static error: bench pump gives the
  settled figure (within +-9.4 ps). Lock is still judged within 50 ps.
- **A manual START took the automatic calibration.** Found when the band tables were renewed from
  the re-centred core (bench logic, case `manual`, 3 failures). Cause: START crossed into the
  REF/2 domain on its own toggle receiver in three REF/2 edges, while CTRL.MANUAL and the override
  codes were still queued in the configuration handshake; the old tables had hidden it by timing.
  Fix (`rtl/spiloc_regs.sv`, `rtl/spiloc_ctrl.sv`): START is a toggle inside the configuration
  word, so it arrives with everything written before it; a START not yet seen merges with the
  next. Bench case `start_order` checks it at four clock phases (12 failures on the old logic).

## The logic and model round's review (M1 to M9)
- **The detector had no frequency memory (review M2).** Cause: each flop's output node B was
  precharged while its clock was low (XMUP4, XMDP4), so UP could be high only while REF was high:
  a +-pi sawtooth. With FB 5 % slow at tt the mean UP - DN duty was +0.076 (-0.050 with FB 5 %
  fast), and REF at 40 % duty with FB 5 ns late read as FB 3 ns ahead
  (`benches/cells/pfd_freq.sp`, run of 2026-12-23 on the earlier cell). Fix: nothing precharges
  B; each output holds from its clock's edge until reset, with weak keepers on B (from UP or DN)
  and on A (from B, while the clock is high), and A's precharge 4 um so that A is ready soon
  after a reset. Now +0.450 / -0.453 at tt (+0.400 / -0.406 at ss), UP's width equals the offset
  at REF duty 40 and 60 %, states held 16 ns at 125 C within 0.6 mV (`pfd_freq.sp`,
  `pfd_hold.sp`, runs of 2026-12-23).
- **The new detector's flops could start with UP or DN on.** Cause: a flop that keeps any state
  has no single operating point; at ff the decks' first operating point sat mid-rail (UP = DN =
  1.01 V), and bench loop's lock run at tt started with UP on until the first edges: VCTRL
  jumped 0.16 V, the run ended 714 ps late and not locked, and a 1.7 us run from the same start
  (review M4) was still 560 ps late (bench loop at tt, and `benches/loop_settle.py`, runs of
  2026-12-23). Fix: every deck and bench holds EN low until 0.5 ns, as the logic holds it low
  until CLOSE; bench loop's lock run at tt then locks, 36.7 ps late as before, and the 1.7 us
  run settles at +7.8 ps from the preset and +5.1 ps from the lock point (runs of 2026-12-23).
  The jitter budget's two detector decks were missed: in the CI check of commit 041e358 its
  on-time deck at ss started with UP on, counted one rise short and found no fifth pulse, so the
  budget lacked the pump and printed no rj_ps (the row would have failed). They now hold EN low
  until 0.5 ns in the transient and high in the frozen noise decks: the on-time deck of that CI
  run's ss, 125 MHz folder, rerun with EN from reset, gave 319 / 322 ps, and the budget's
  development command on that folder rj_ps 0.544 ps (the next CI check, ci-50fd: 0.545 ps).
- **The jitter budget took the pump's noise at a bias that never occurs (review M1).** Cause: the
  on-state `.noise` held UP = DN = 1 at DC, which sends no pump current through RS; the servo's
  loop was open there and its integrator ran to its limit (S2 1.40 V at VCTRL 0.9 V at ss), and
  the `.noise` integrated A1's and A2's noise on CB with the loop open (1.26 nA/sqrt(Hz) at
  10 kHz, against 12 pA/sqrt(Hz) for Iup - Idn with the servo closed). Fix: the servo's nodes are
  held at the idle operating point for DC in the on-state; the slow part is Iup - Idn with the
  servo closed (a probe between the dummy switches and VDUM in the budget's flattened copy); the
  servo's own noise is a source of its own; `servo_rail_margin_v` fails the run below 0.1 V.
  rj_ps at ss: 0.580 / 0.594 / 0.610 to 0.525 / 0.538 / 0.553 ps at 121.9 / 125 / 128.1 MHz
  (bench model, runs of 2026-12-23).
- **START was lost in six states, and a live MANUAL turned a re-close's renewed search into
  CAL_FAIL (review M3).** Cause: START was a one-cycle event acted on only in LOCKED and
  CAL_FAIL, yet the status returned it as seen; MANUAL was read live at the CLOSE timeout. Fix:
  the configuration is taken at a calibration's start; START is decided in every state, and the
  status says "refused" where it cannot act (register CAL).
- **ICP reached the pump while LOCKED (review M8).** Cause: the ICP register drove the pins
  straight from pclk. Fix: ICP crosses in the configuration word and is taken at a calibration's
  start.
- **PRESET released after 32 cycles, shorter than R C1 (review M6).** Fix: 160 cycles (3.2 R C1
  at ss at 128.1 MHz, by hand from the filter's and the preset switch's figures), counted from
  the end of WAKE's bias wait, before every count at VPRE and every CLOSE after a preset. Cost:
  the cold start's lock 9.2 to 10.75 us at tt (bench model, 125 MHz, runs of 2026-12-23). The
  hand figure was optimistic: measured from either rail (`benches/cells/cp_preset.sp`, runs of
  2026-12-23) C1 settles with about 1.0 us at ss, not R C1's 0.78 us, and is 70 to 80 mV off at
  release (the hand figure said 37 mV); VCTRL, which the count sees, is 19 to 23 mV off, 3.0 MHz
  at ss's gain, still under one count (7.8 MHz), so the 160 cycles stand.
- **HOLD overtook a START written with it (pending logic-hold_start).** Cause: HOLD crossed on its
  own two-flop synchroniser, faster than the word that carries START. Fix: HOLD travels in the
  same word; START acts first, HOLD when the calibration reaches LOCKED.
- **A railed manual band stays LOCKED 0.78 % off (bench logic, case `manual`).** The case's step
  to 128.1 MHz on manual band 6 expected CAL_FAIL; band 6 railed at 1.4 V sits within the lock
  detector's window of 32 x 128.1 MHz, where no loss of lock is seen (the blind spot REACH_EDGE
  covers in the search, and nothing in MANUAL). The expectation had held only by the timing of
  the detector's windows against the step, and missed once the preset grew. Not fixed: the
  expectation stays in the bench as a listed miss (`known_misses`, pending
  `logic-manual_edge_lock`), beside the invariant check (the flag within the detector's
  acceptance, or CAL_FAIL) and a new step on band 7, which must end in CAL_FAIL and does. With the
  extraction's tt band table (since commit da57336) the step on band 6 ends in CAL_FAIL and the
  listed miss does not miss (known_misses = 0 in ci-5638): the blind spot stays, unexercised.
- **The servo's settle time first read a slowly moving S2 as settled (bench pump, review M7).**
  Cause: each cycle's mean of S2 was compared only with its own end value, so a slow drift always
  ends "within 1 mV" of itself. Fix: the settled phase's rule first (a line through the last 32
  cycle means, times 3 us, within 1 mV), then the settle time.

## The oscillator core's final sizing (issue of the drawn core; review L6)
- **The tank's swing follows its current with no knee below VDD.** A header in saturation with a
  geometric DAC on its gate did not show d ln a / d ln I falling through 0.5 at any size tried
  (header 50 to 176 fingers, L 0.3 to 1 um, 1.4 to 6.6 mA at tt): the slope stayed 0.6 to 0.85.
  Cause: with the tank at 0 V DC the peak rides just under the pair's common source VS, and VS is
  pushed up by the current itself; an ideal current source in place of the header (a development
  run at tt, band 8, 5 nH coil) gave slope 0.86 from 1 to 7 mA and 0.55 only at 8 to 9 mA, with VS
  at 1.7 to 1.8 V and the swing 1.9 to 2.0 V a side (about 15 mW and 3.4 V across the thin-oxide
  pair). Not fixed: the drawn core takes as its knee the point where the header runs out of gate
  drive, its swing then limited by VDD less the header's drop (listed: review-L6).
- **Source switches cut the DAC's switched segments.** A switch in a segment's source dropped
  about 13 mV at 26 uA, a sixth of a moderately inverted device's current, so stage 3 gave a step
  of 0.6 % in place of 6 %. Fix: the switches in the segments' drains, where the drop only moves a
  saturated device's Vds.
- **Two drain switches never turned on.** They were pfets on nodes assumed near VDD - 0.7 V; the
  pfet diodes' Vsg is about 1.05 V at L 0.5, so every stage node sits near 0.72 to 0.76 V and a
  pfet there has 0.74 V of gate drive against a threshold near 0.9 V. Fix: nfet drain switches with
  AMPk on the gate in every stage (no inverted bits).
- **The trim read codes before the header settled.** The bench's sweep gave each code 4 ns in one
  transient; the header's gate VBH (about 1.7 pF behind the DAC's last stage) settles with about
  18 ns at code 0, so the sweep read codes mid-step (d ln a / d ln I from -0.7 to 2.2 between
  neighbours). Fix: one run a code from its own operating point (benches/spiloc_trim.py); the
  sequencer gives a code 128 ns.
- **The saturated header carries its DAC's flicker into the tank (row jitter missed).** bench model
  at ss, 125 MHz, on this sizing (`signoff sim signoff/spiloc.toml model --corner ss --at
  fref_mhz=125`, 2026-12-23): rj_ps 3.15 ps against the row's 1.5 (0.545 with the first cut's
  switched header), rj_osc_ps 3.11 of it, the varactor devices 0.13 and the tuning nodes 0.12, so
  nearly all of it is the header's slow current noise through the tank's AM-to-PM. Cause: the
  header's gate is a mirror node; the diode MHD (4 um2) and the DAC's 0.5 um2 units carry flicker
  that the header multiplies by its ratio K = 56, where the first cut's header had its gate at
  VSS. Fix, in two parts (development decks of 2026-12-23 on the header and its DAC alone at ss,
  VS held at its mean in oscillation, noise weighted by the loop's error function): at the kept code
  the DAC's last output sits in triode (VBH near 0.2 V), so more DAC current or a smaller K hardly
  helped (3.1 -> 2.9 ps for three times the current); the DAC's units at L 2 (nfet) and 4/1 (pfet)
  gave 1.55 ps, and an RC filter between VBH and the header's gate (XRF 40 kohm, XCF 2 pF plus the
  header's own gate: a 160 ns pole, 1 MHz) 0.85 ps. The filter needs a slower trim: the sequencer
  now gives a code 32 REF/2 cycles and reads RISING 448 ns after the step (lock_us 15.2 us at ss,
  was 10.8). bench model at ss, 125 MHz (`signoff sim signoff/spiloc.toml model --corner ss --at
  fref_mhz=125`, 2026-12-23, schematic): rj_ps 1.09 ps, rj_osc_ps 0.95.
- **The first drawing's bank steps came out uneven, and every band fell 8 % (bench core, the
  first floorplan).** Cause: the bank's drain nodes carried 60 to 76 fF of wiring each (long metal2
  leads out to resistor columns at the cell's edges) against a 17 fF unit MIM, so the off state of
  the small bits barely differed from the on state; and the drawn cell adds about 125 fF a side to
  the tank (76 fF of it the MIM cells' own bottom-plate and fringe capacitance). Fix: a compact
  floorplan of identical unit cells, each MIM with its own switch under it and a short drain line
  to its row's bar (4.2 to 4.5 fF a unit), and the fixed MIM from 10.4 to 7.5 um, which re-centres
  the extraction's bands (range_margin_mhz 231 / 101 / 67 at tt / ss / ff, bench osc on the
  extraction, 2026-12-23). The extraction still lowers KVCO from about 150 to 110 MHz/V and each
  band's span to 0.68 to 0.75 of the schematic's (docs/extraction_shift.md): the varactor gates'
  wiring (17 to 32 fF a gate) divides the coupling MIMs' swing.
- **`make layout` passed on a failed layout script.** Magic exits 0 after a Tcl error, and the
  target's `test -s` then found the previous GDS. Fix: the target deletes the GDS first and needs
  the script's last line (BBOX, printed after `gds write`) in Magic's log.
- **Metal3 risers of the two device rows of the drawn core collided (drc m3.2).** Cause: the pfet
  and nfet rows shared one track channel, so risers from each row met in it. Fix: a channel for
  each row, the two joined by metal3 columns at the west end (layout/spiloc_vco_core.tcl).

## CI within 75 minutes
- **CI failed on a loaded machine with the device-per-finger extraction in every bench.** `.ci/run`
  on a clean clone of commit 4dac7b5 took 6210 s and ended SIGNOFF FAIL: bench osc at ff passed
  its 15 minutes and bench model at ss its 30, while the project's own ci-da57 of the same work had
  passed in about 96 minutes. Cause: signoff's own extraction gives every finger its own device
  (455 MOS instances in the core against the schematic's 69), each a BSIM4 instance in every
  transient; the 32-code amplitude trim alone took 410 to 520 s a run. Fix: the project's own Magic
  extraction, flattened, with parallel fingers merged (`layout/extract_core.tcl`, `make extract`),
  named by signoff's `extracted` key; it holds all of Magic's capacitance (`layout/cap_total.py`)
  and gives bench osc's band ends within 0.085 % at tt. Bench loop's trim stops at the code after
  the kept one; bench minutes are at least twice the longest run. ci-5638: 60 min 55 s.
- **The merged netlist lost a net the benches probe.** Magic names a net only from a label, where
  signoff's extraction names it from the schematic: bench core failed for want of `xvco.bd0` in a
  trial of the merge on commit 4dac7b5's drawing (reported with the issue "CI within 75 minutes"). Fix: the layout script labels BD0..3 beside the
  other probed nets (VS, VCV, VBH, GP/GN, DP/DN).

## The logic's flow, the output gating bench and the remaining rows
- **The behavioural detector died for good after loss of REF (bench model, R7's "lost" case).**
  At tt and 125 MHz (signoff sim, 2026-12-24) the case ended with LOCK high and the oscillator
  0.56 % off: after REF came back and the search chose band 9, UP and DN never rose again while EN
  was high and both clocks ran, so VCTRL stayed at VPRE and the lock detector, whose +-1 count in
  128 passes 0.56 %, saw no long pulse. In ci-5638 the same case passed, its event 0.3 us later.
  Cause: the model's reset AND (`spiloc_pfd_x`) had 211 ps rise and 20 ps fall; EN fell with UP
  and DN both high, cleared them within the 211 ps, and the AND's pending rise, which an XSPICE
  gate does not cancel when a later input schedules an earlier fall, landed after its fall and
  held both flops in reset. Fix: the AND is made of gates with equal rise and fall delays (a
  211 ps rise as UP AND DN AND a 190 ps delayed copy, 21 ps fall); the same deck then relocks at
  3.9008 GHz. The transistor detector has no such state.
- **Supply ripple reaches VCTRL through the pump (row supply_jitter, stretch).** Bench model
  (signoff sim, 2026-12-24, 125 MHz): 16.1 uA/V of 10 MHz ripple flows into the held VCTRL from the
  idle pump at tt (18.3 at ss), 1.35 ps of the row's 5.65 on its own. Cause: mostly capacitance
  from VDD to VCTRL; about half is the servo amplifier A2's PMOS input pair (XM2C, gate on VCTRL)
  with its nwell on VDD (a development deck with that nwell on the pair's tail node gave 7.8 uA/V;
  not kept); the rest is not traced. Fix: not made in this issue (no cell change); with the header
  and biases (the next oscillator issue).
- **The oscillator's pushing at 10 MHz is not its static pushing.** At tt the core moves
  -352 MHz/V for a static step of VDD and 80 MHz/V, lagging 63 deg, at 10 MHz (bench model,
  2026-12-24): the header's VDD-made reference sits behind its filter, and what is left at 10 MHz
  is likely the faster paths (the varactor gate levels made from VDD; not traced device by
  device). The static figure would give 21.0 ps; the row's figure uses the 10 MHz one (5.03 ps
  of the oscillator's part), and both are printed. Fix: the header and biases (review V1).
- **The REF/2 toggle was reset straight by rst_n.** While writing the flow's SDC (2026-12-24), the
  toggle that makes REF/2 (spiloc_ctrl's ref2, the clock of the sequencer and the lock detector)
  was found cleared by rst_n itself, whose release is asynchronous to REFO: a release near REFO's
  edge could leave the toggle metastable. Fix: its reset goes through its own synchroniser on REFO
  (u_x_rst_ref, named in the module's list of crossings and in the SDC); bench logic then gave
  failures = 0, coverage 98.49 %, known_misses = 0 (signoff sim, 2026-12-24).
- **Bench gate's restarted decks kicked the oscillator.** The sweep's decks start from a recorded
  state with uic; a node left out of `.ic` starts at 0 V. The first state lists came from the log's
  initial solution, which leaves out Magic's unlabelled nets of the drawn core (a_..._...#, the
  header's filtered gate among them), and the decks left out the nodes their sources drive (the
  supply): the restarted tank grew from 0.63 V to 1.0 V a side in 1.5 ns and the buffer saw a 1 A
  spike, so every swept pulse was wrong (signoff sim at tt, 2026-12-24). Fix: the names come from
  a `save all` raw file's variable list and every node, driven ones too, gets its `.ic` (the
  restart then holds 0.6 V); the cold-start comparison of the two retimer states reads the nodes
  that hold state (the midpoints of stacks that are off float by up to 0.47 V).
- **The output's enable cuts pulses at ss (row no_runt; attempts 1 and 2 of 3).** Bench gate
  (signoff sim, 2026-12-24): at ss every enable of the logic's sequences (en, blip, power-down
  exit) gives a first pulse under 90 % of VDD. The synchroniser's output switches 229 ps after CP's
  fall in a 263 ps period, so EN reaches only 0.8 VDD before CP rises; the first gate pulses are
  short and the taper chain, slow at ss from the tank's 0.44 V (AMP 0) or 0.66 V (the kept code) a
  side, passes a partial pulse: the chain starts from rest, its cross-coupled pairs holding the
  gated state, and the first pulse loses more than the steady ones (which reach only 0.94 VDD at
  ss and 4 GHz). Attempt 1 (kept): the G1 fix, latch A's pull-up on CND and the flops' clear
  devices out of their stacks. Attempt 2 (development variants, not kept; benches/cells/
  gate_retime.sp with the ideal 1.0 V tank, then bench gate on a copy of the project): latch A's
  pull-up doubled brought EN to 0.98 VDD before CP rose, and the first pulse still peaked at 0.89
  VDD; the taper's stage 1 doubled and stage 2 1.5x with their pairs (about +1 mW) passed the
  ideal deck at ss (0.846 of the half period, peak 0.935 VDD), but bench gate at ss still cut the
  first pulse (CLKP 0.84 VDD for 80 ps at the kept code; power-down exit 0.888 and one short
  enable 0.910 did pass); ENB made from EN by an inverter in place of latch B (faster for the
  disable) left the sweep's restarts switching GATED three times, and was not judged. At tt the
  same sweep finds a second span, for the disable: Q2I switched 2 to 62 ps after CP's fall reaches
  ENB through Q2B, Q2 and latch B (about 110 ps) too late and the last CLKN pulse is cut; the real
  switching phase is 60 ps away. Cause: a retimer whose data reaches transparent latches near their
  opening at ss (Q2B 87 to 155 ps after CKF over the corners), into a taper chain whose first pulse
  from rest is weak at ss. Fix: not made in this issue; the row stays pending with these figures.
- **Attempt 3 of no_runt: the retimer made a flop on CP's fall (kept); ss still missed.** The
  synchroniser's flops now clock on CKF from the CN side (CKF rises as CP falls), and a master latch,
  transparent while CP is high, sits between Q2B and the two latches that open at CP's fall: Q2B
  moves 78 to 140 ps after CP falls (benches/cells/gate_retime.sp), the master has settled before
  it closes, and EN and ENB switch one stage after CP falls at every corner. Bench gate (signoff sim
  at tt, ss, ff, 2026-12-24): pulse_frac 0.854 / 0 / 0.869, from 0 / 0 / 0.866; at ss the logic's
  sequences pass (0.819 to 0.952; en, entry and power-down exit all cut before) but every enable of
  the fine window cuts the first pulse. With the master, bench gate's fine window switches the
  master's nodes with the synchroniser's, so that the latches' data switches at each phase of the
  window, as Q2B did when the synchroniser drove the latches; switched alone, the synchroniser
  sweeps through the master's own setup window, which every flop has (at tt 0 over the window with
  the synchroniser alone; the map keeps that sweep over a whole period and prints its unsafe span,
  51 / 113 / 0 ps at tt / ss / ff, 57 / 67 / 122 ps from the phase at which Q2I really switches).
  Development variants at ss on the ideal tank (gate_retime.sp's sources at 3.8 and 4.0 GHz, 0.44,
  0.66 and 1.0 V peak), none kept: the master clocked by CN in place of the local CPB (CPB lagged
  CP by 40 ps at ss, and the master then took two high phases to pass Q2B), with latch A 2x and
  latch B's pull-down 2x, passed bench gate's fine window and every case at tt (0.881) but at ss
  its steady output at AMP 0 was cut (a restart of the enabled snapshot, g1_00_base_1); the master
  1.5x with MQ buffered for latch B: the same at ss; the taper 1.5 to 2x, the output stage 2x, the
  NAND and NOR 1.5x, the clock drivers 1.5x, alone and together: each cut either the enable or the
  disable at ss. On the ideal tank at ss and 4.0 GHz the kept design also cuts the enable's first
  pulse (the frequency the loop locks at ss; bench gate runs BAND 8 at 3.81 GHz). Cause: at ss the
  buffer's steady pulses reach only 0.95 VDD at 4 GHz (57 ps 20-80 % into 100 fF), and a first
  pulse from rest comes out 8 to 10 ps shorter through the taper (a development deck of the CN
  variant: GPO 126 ps, DPA 118, DPB 117, CLKP 104 against 127 to 135 steady), so it peaks at 0.89
  to 0.91 VDD. Fix: not made; the row stays open at ss with this best figure (signoff/pending).
  The master adds 4 um of gate to CP and none to CN: the duty at ss, 4.1 GHz and 0.6 V peak moved
  from 0.472/0.485 to 0.535/0.407 (pending, outbuf-duty_ss).
- **Bench gate's short decks judged the retimer's start-up.** Their GATED edges were judged from
  1 ns on; with the master latch the retimer clocks OEN = 0 in from the deck's operating point at
  1.07 ns at ff, and run_00 failed on an edge that is no part of the logic's sequence. Fix: edges
  and crossings of the first 5 ns are the start-up (as the crossings already were); the enable is at
  12 ns.
- **The buffer's steady deck read the start-up at ss.** benches/cells/outbuf_steady.sp read from 4
  to 7 ns of a run from t = 0; the master latch passes the enable only once CP swings high, and at
  ss the CML chain's coupling takes 3 to 4 ns to swing CP fully, so at 4.1 and 4.4 GHz the output
  was still stopped in the window (power 5.4 to 5.6 mW, against 6.9 to 7.2). Fix: the deck runs
  10 ns and reads from 7 ns.
- **Two tests failed on main after the flow's commit.** tests/test_meas.py holds tests/cases to
  200 kB and to .txt files that tests/cases/make_cases.py writes; the flow's cases took it to
  214.8 kB and the supply figures were a .txt (found running pytest before CI, 2026-12-24; no CI
  had run on those commits). Fix: the flow's failing STA and LVS reports are made in the test from
  the passing ones, the kept reports shortened, the supply figures renamed; bench gate's pulse
  cases are built in its test (199,972 bytes).
- **CI took 100 minutes with benches gate and flow (ci-f11e).** The spec check ran 5785 s against
  3452 s in ci-5638: signoff runs eight runs side by side, and bench pump's points side by side
  (up to 5 ngspice runs a run, added last round to shorten its tail), bench gate's 3 and bench
  loop's 2 put up to 16 ngspice processes on 8 cores, so every run took about twice its idle time
  (bench loop 35 to 41 minutes against 15 to 18); bench gate, started 29 minutes in, ended last,
  its one-thread cold start and wake chain taking 58 to 59 minutes. Each bench's minutes were set
  to at least twice these runs (loop 90, gate 120, model 50). Fix (2026-12-24, after ci-f11e):
  every ngspice run of a bench first takes one of the machine's slots, one a core
  (benches/spiloc_slots.py: a lock on one of N files), so the eight runs side by side never put
  more than eight ngspice processes on the cores, and the decks built on the shared header solve
  with KLU (20 ns of bench gate's wake deck 15 % faster, of bench loop's step deck 17 %, of bench
  pump's loop deck 3 %; bench osc at tt gave the same figures to the printed digits). Signoff's
  order of runs (the limits' rows) is not the project's to change, so bench gate's chain still
  starts after the runs of the rows above no_runt. The CI check after the fix is in the README.
- **Bench gate's phase map spanned the 4 GHz hint's period, not the tank's.** Its 40 phases were
  set over 250 ps while the tank ran at 3.81 GHz at ss (263 ps) and 4.24 GHz at ff (236 ps), so
  the map missed or doubled part of the period; g1_unsafe_ps already used the measured period.
  Fix: the map takes the period of CP's falling edges in the snapshot (signoff sim at tt, ss, ff,
  2026-12-24: pulse_frac unchanged, 0 / 0 / 0.866; unsafe span 63 / 259 / 49 ps, margin 60 / 3 /
  82 ps; found reading the diff after ci-f11e, which ran the earlier map).

## The trim after a START
- **A START reran the amplitude trim on a stale sample and kept AMP 0.** On a calibration's
  start `spiloc_seq` set AMP 0 and requested SAMPLE on the same edge, so the hold took the tank
  8 to 72 ns after AMP fell, while the header's gate, behind its 160 ns filter, still carried
  most of the kept code's current; AMP 1's amplitude stayed under the hold and the trim kept
  AMP 0. A REF gap in the trim (AMP 0 and SAMPLE at once) did the same. On transistors
  (`benches/cells/start_trim_step.sp`, 2026-12-25): from AMP 9 at tt the hold took 0.739 V a side
  and RISING read 0.626 V, low; from AMP 11 at ff 0.902 against 0.752 V, low. The power-up was
  right: AMP sits at 0 through WAKE. Bench logic passed because its detector model took a new
  code's amplitude at once and its START cases checked states, not the kept code. Fix: bench
  logic's amplitude follows the header with tau 160 ns and every trim must keep the share's code
  (1118 failures on the old sequencer, signoff sim 2026-12-25); the first SAMPLE after AMP falls
  to 0 with the oscillator running waits AMP_DROP = 64 cycles (999 ns at 128.1 MHz, 6.2 tau: the
  27 to 30 % fall's remains 0.06 %), the power-up's first SAMPLE unchanged. After it: the deck's
  hold 0.593 / 0.721 V, RISING 1 at tt and ff; bench logic 0 failures; bench model at tt and
  125 MHz (signoff sim) printed the same figures with both sequencers (lock_us 14.14 us, R7's and
  S2's relock times); bench flow met (setup +0.108 ns, hold +0.032 ns); a START's calibration
  takes 1.02 us longer at 125 MHz.

## The tuning range at the supply and temperature crossings
- **The range missed its low end at ff, -40 C, 1.71 V.** Bench osc on the extraction of the drawn
  core with 2.85 um bank units and a 7.5 um fixed MIM (`signoff sim signoff/spiloc.toml osc
  --corner ff --at vdd=1.71 --at temp=-40`, 2026-12-25): cover_low_ghz 3.935 against at most 3.9;
  at ss, 125 C, 1.89 V cover_high_ghz 4.116 (16 MHz spare) and overlap_frac 0.370 at the MSB step.
  Cause: the supply pushing is negative (review V1), so a low supply raises every band on top of
  the fast corner's (band 8 at 0.9 V 4.235 GHz at 1.71 V against 4.098 at ff's own 1.89 V, the
  trim keeping AMP 6 against 11), and the benches ran each corner at its own supply and
  temperature only. The two ends left 19 MHz too little range, so re-centring alone could not
  mend it, and equal units made the MSB step 1.3 units, which left no room to widen the bank.
  Fix: rows range_low_pvt, range_high_pvt and band_overlap_pvt (signoff/spiloc.toml) hold bench
  osc's cover and overlap at the four crossings at tt, ss and ff; the bank's units sized by bit
  (3.09 / 3.06 / 3.04 / 3.01 um for BAND0..3), which widens the bank by 12 to 14 % (band 0 to
  band 15 at 0.4 V: 568 -> 645 MHz at ff, -40 C, 1.71 V) and steps the bands evenly; the fixed
  MIM 7.26 um (was 7.5) re-centres them; the unit pitch 6.1 um (was 5.91) and the MIM's via stack
  0.15 um lower keep the larger MIMs' spacing (drc capm.11 and capm.2b_a failed at 5.91 um).
  Attempts (development runs of bench osc at the two ends, 2026-12-25): 1, units 3.03 / 3.00 /
  2.98 / 2.95 um and fixed MIM 7.4 um: 3.886 and 4.120 GHz, overlap 0.435 (14 and 20 MHz spare);
  2, the kept sizes (`signoff sim signoff/spiloc.toml osc -j 5`, 2026-12-25, all 15 runs):
  cover_low_ghz at most 3.868 (ff, -40 C, 1.71 V: 32 MHz spare), cover_high_ghz at least 4.131
  (ss, 125 C, 1.89 V: 31 MHz spare), overlap_frac at least 0.412 (there); at the corners' own
  conditions KVCO at band 8 111 / 106 / 110 MHz/V (was 115 / 109 / 111), the kept AMP code 10 /
  11 / 11 (was 9 / 10 / 11: the step into it is 2.500 % and 2.519 % against the trim's 2.5 %),
  stress_v 2.164 / 1.999 / 2.373 V (was 2.15 / 1.98 / 2.37: not worse by a tenth);
  `signoff run signoff/osc_core.toml`: SIGNOFF PASS. Bench model at 125 MHz (`signoff sim
  signoff/spiloc.toml model --corner tt --at fref_mhz=125`, and ss and ff, 2026-12-25):
  supply_dj_ps 5.43 / 5.04 / 6.84 ps (5.31 to 5.92, 4.98 to 5.29 and 6.56 to 7.39 over the three
  references in ci-f11e: not worse by a tenth), rj_ps 1.097 at ss, bandwidth 3.29 / 2.98 / 2.87
  MHz, peaking 0.95 / 0.82 / 1.25 dB; bench loop (`signoff sim signoff/spiloc.toml loop --corner
  tt`, and ss and ff): locked at each, power 19.22 / 16.68 / 23.36 mW, step error 4.36 / 9.56 /
  3.76 %; bench gate at tt and ff: pulse_frac 0.860 / 0.871; bench pump at tt (`signoff sim
  signoff/spiloc.toml pump --corner tt --samples 0`): spe_ps 5.77 ps.
