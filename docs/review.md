# SPILOC review table

Each finding of the plan's design review (R1 to R12, in "SPILOC design review of the plan"), of
the second review of the plan (cases S1 to S3, filed as "Cases from a second review of the plan"),
of the review of the first whole loop (L1 to L8, G1, G2, in the same document), of the review
of the logic and model round (M1 to M9, the same document) and of the review of the drawn core
(V1 to V5, the same document) and of two filed issues, "A START reruns the amplitude trim on a stale sample" (T1) and "The tuning
range misses its low end at fast transistors, -40 C and 1.71 V" (T2), with the test
or run that covers it and its status now. Run ci-50fd is the CI check's `signoff run` on a clean
clone of commit 50fd0c5, 2026-12-23, and ci-1089 the one of commit 1089c0b, 2026-12-22 (see the
README); rows whose figures did not move cite the earlier run; figures are tt / ss / ff unless said. "Built" means the test exists and runs in
CI; a finding whose test is not built yet also stands in `signoff/pending` under a key with no
colon (`review:R1` and so on).

| id | finding (short) | test or run that covers it | status |
|---|---|---|---|
| R1 | loop-gain spread breaks bandwidth and peaking | bench `model`: `model/phase.cir` at the nine (corner, reference) cases with KVCO fitted at the lock VCTRL, Icp R printed, gain x0.5 and x2 | built: bandwidth 2.92 to 3.45 MHz, peaking at most 1.25 dB at the nine cases; Icp R 3.92 to 3.93 / 3.69 to 3.71 / 4.06 to 4.13 V; at x0.5 and x2 the bandwidth spans 1.45 to 6.51 MHz with peaking at most 2.15 dB (ss, 128.1 MHz, x2) (ci-1089) |
| R2 | spur allocation misses by its own arithmetic | bench `pump` at ss: the 125 MHz ripple on VCTRL, fitted KVCO, beta and spur_dbc | built: ripple 0.16 mV, KVCO 67.9 MHz/V at 1.4 V, beta 8.7e-5, spur -87.1 dBc from the oscillator's phase and -87.2 dBc from beta: 0.14 dB apart (ci-50fd) |
| R3 | band overlap sits at the row's minimum | bench `osc` at tt, ss, ff: step and span of all 15 adjacent pairs and `overlap_frac` | built: worst step/span 0.468 / 0.520 / 0.422, least overlap 0.547 / 0.494 / 0.593 (ci-1089) |
| R4 | kit flip-flop PFD gives 38 to 50 ps static phase error at ss | the PFD alone with coincident edges (`benches/cells/pfd_ontime.sp`); bench `pump` at VCTRL 0.4, 0.9, 1.4 V | built: on-time 242 / 321 / 186 ps (the tri-state transistor PFD of review M2, no kit flops; `benches/cells/pfd_ontime.sp`, runs of 2026-12-23); settled error at ss +1.1, +2.8, +1.2 ps (ci-50fd) |
| R5 | band search cannot resolve a band | bench `model`: the cold start at 121.9, 125 and 128.1 MHz at each corner; bench `logic`: 121.9 to 128.1 MHz with each corner's band table | built: locks at all nine cases on the band the bench measured nearest (ff 125 MHz took band 13 against the bench's 12, both in reach); the counts are not logged by bench model |
| R6 | band choice can skip the right band | bench `logic`: the target swept through every band boundary in 1 MHz steps with each corner's band table (`tests/cases/band_table_*.csv` from bench osc) | built: no failure; CAL_FAIL only at the outer edges (bench logic, 2026-12-22) |
| R7 | closing the loop has no exit | bench `model` at 125 MHz: REF lost at 128.1 MHz and back at 121.9 MHz, REF moved during HOLD; bench `logic`: every entry to CLOSE ends in LOCKED or CAL_FAIL within the timeout (assertion) | built: both cases relock at every corner (`r7_lost_ok`, `r7_hold_ok` = 1, ci-1089); the assertion holds |
| R8 | control hangs on the clock that fails | bench `logic`: PD after loss of REF, cold start with no REF (LOR within 2 us), runt REF pulses in HOLD | built in bench logic: LOR 1.31 us after reset with no REF; state and codes unchanged by 0.3 to 1 ns pulses in HOLD. The transistor-level PD current after loss of REF waits for bench gate |
| R9 | output gated outside power-down, or runt | bench `gate` over power-down entry and exit and cold start; logic assertion that the enable is low only in power-down; planted fault output_gated_outside_power_down (bench logic catches it) | partly: the assertion and the fault are built; bench `gate` runs every sequence on transistors at every corner (no output crossing with CLR high); with the master latch (no_runt's attempt 3) row no_runt is met at tt (0.854) and ff (0.869), and at ss the logic's sequences pass (0.819 to 0.952) but the fine window's enables cut the first pulse (signoff sim at tt, ss, ff, 2026-12-24; pending, `docs/failures.md`) |
| R10 | device stress at the amplitude knee | bench `osc` prints `stress_v` and `fwd_bias_v` at the trimmed code | built: stress 2.36 / 2.15 / 2.56 V (stretch limit 1.95 V missed, listed); forward bias 0.06 / 0.08 / 0.04 V (ci-1089) |
| R11 | the lock row cannot use the lock flag | bench `loop` judges lock from REF and FB edges over the last 8 of about 40 cycles | built: locked at every corner, phase error 37 / 44 / 28 ps (ci-50fd); the junction areas of the pump took 6 ps of the margin at ss (ci-1089) |
| R12 | CI would run past its two hours | run times of each bench and each bench's minutes written in the README; `.ci/run` prints its own elapsed time | partly: `.ci/run` 100 min 6 s on 8 cores in ci-f11e with benches gate and flow added (60 min 55 s in ci-5638), under CI's 120 and over the 75 this project keeps; each bench's minutes at least twice its longest run there (pending: budget-ci_time, budget-run_time) |
| S1 | the output retimer has no reset | static clear CLR and flag GATED in `spiloc_outbuf`; bench `gate` with both initial retimer states | built: bench `gate` ramps the supply with the retimer in each state; CLR clears both to the same state nodes and outputs (cold_state_diff_mv 29 mV at ff, on a dynamic node of the first flop; signoff sim 2026-12-24), and from the enabled state each output moves to its gated level with one edge (cold_s1_clear_edges) |
| S2 | losing lock while REF is present has no way out of LOCKED | bench `logic` (reference step while locked); bench `model` at 125 MHz: REF stepped 121.9 to 128.1 MHz while locked | built for the reference step: relocks at every corner (`s2_ok` = 1, ci-1089); the temperature-drift case fails: a band calibrated at one end of the temperature range does not reach 32 fref at the other, and the loop rails with LOCK high (no bench runs it; pending) |
| S3 | the jitter figure leaves out the divider and REF receiver | `model/budget.py`: REF receiver, PFD and divider noise over edge slope, through the loop | built: at ss, 125 MHz, dividers 0.26 ps and REF receiver 0.02 ps of a total 0.545 ps; the budget's edge paths cross resistors too since the detector's FB receiver has one (ci-50fd) |
| L1 | static phase error 80 % of its row before mismatch | bench `pump`: settled error at every corner and VCTRL 0.4, 0.9, 1.4 V, and over 20 mismatch samples; the lock run prints its mean phase | built: attempt 3 (cross-coupled make-before-break drivers, detector sized for timing match), then junction areas in the pump (L7), then the tri-state detector (M2): settled error +5.2 / +4.3 / +5.8, +1.1 / +2.8 / +1.2, +7.7 / +4.8 / +7.7 ps at tt / ss / ff, VCTRL 0.4 / 0.9 / 1.4 V, within the 10 ps aimed at; over 20 mismatch samples 3 sigma +0.7 to +15.5 ps (mean +8.1, sigma 2.5), row met (ci-50fd; bench pump reads the settled error at the record's end and runs a point that still moves again for 500 cycles; its earlier tail fit read settled records as not settled, docs/failures.md); A1's offset is a UP/DN mismatch of +1.2 to +1.4 % at 1.4 V (pending `cp-a1_offset`); HOLD with the detector running parks both switch pairs (`benches/cells/cp_hold.sp`); the lock run's mean phase 36 / 43 / 26 ps is unfinished settling: at tt the loop run for 214 cycles settles at +7.8 ps (review M4) |
| L2 | the varactors put the tank's second harmonic on the filter node | bench `loop` prints `vctrl_ripple_mv` (pump idle); `benches/cells/vco_core_vctrl_ripple.sp` | built: two RC sections of 1 kohm and 0.25 pF at the varactors' control node; 0.96 / 0.90 / 0.98 mV at the pump (ci-1089) |
| L3 | the top's operating point needs a nodeset | `benches/cells/top_op_nonodeset.sp` (14 cases, every corner, no nodeset); `benches/cells/bias_start.sp` (supply ramp) | built: right at every corner with no nodeset (ff with ngspice's standard source stepping); the loop bench dropped its nodeset and checks the bias point; the bias settles in 1.13 / 1.21 / 1.05 us from a 1 us ramp, under the logic's WAKE of 100 REF/2 cycles (1.56 us at 128.1 MHz) |
| L4 | the logic's REF/2 domain has no clean clock | `spiloc_pfd` port REFO; `rtl/spiloc_ctrl.sv` makes REF/2 from it | built |
| L5 | cell figures from decks that were not kept | every cell header names a deck under `benches/cells/` or a bench, and its run | built: headers rewritten from decks run 2026-12-22 (the bias at the corners' own temperatures); no machine path in any file |
| L6 | the amplitude trim stops on an artefact | detector decides on a share; `benches/spiloc_trim.py` the same rule; bench `osc` prints a, I and d ln a / d ln I by code | partly: detector and trim decide on 2.5 %; its share turns at 2.0 to 3.0 % tt, 3.0 to 3.5 % ss, 1.5 to 3.0 % ff (`benches/cells/ampdet_step.sp`, pending); the drawn core's header is a geometric DAC (about 5 % a code to code 15) and the trim keeps 9 / 10 / 11 on the extraction with d ln a / d ln I 0.60 / 0.70 / 0.59 there, where the header runs out of gate drive; the slope falls through 0.5 only near code 23 at tt, where a code adds under 1 % of current, so the fixed share stops the trim before it (ci-da57, pending review-L6) |
| L7 | the schematics have no junction capacitance | drain and source areas on the 4 GHz path and the pump's switch nodes; bench `osc` re-centred | built: areas on the core, both dividers, the buffer, the detector and the pump (every device); range and overlap met at every corner on the drawn core's extraction, 101 MHz above 4.1 GHz at ss and 67 MHz below 3.9 GHz at ff (ci-da57); the pump's held-VCTRL offset moved by +2.4 to +4.7 ps with its areas (`benches/cells/cp_offset.sp`, docs/failures.md) |
| L8 | the loop's crossover is 2.15 MHz, not 2.8 | `model/phase.cir` at the nine cases of R1 | built: R 19.2 kohm, C1 29.4 pF, C2 0.21 pF at tt; crossover 1.8 to 2.2 MHz, phase margin 58 to 64 deg, bandwidth 2.92 to 3.44 MHz (ci-1089) |
| G1 | the output retimer can race its own clock | bench `gate`: a fine sweep of the enable's phase around CP's edge | partly: the sweep is built (restarts of recorded states; the latches' data, the synchroniser and the master latch, switched from -60 to +10 ps of CP's fall in 2 ps steps; the synchroniser alone over a whole period); the race is fixed at its cause (latch A's pull-up on CND, and a master latch that settles the latches' data half a period before they open): the window passes at tt (0.854) and ff (0.878); the synchroniser's map finds the master's setup window (51 / 113 / 0 ps at tt / ss / ff), 57 / 67 / 122 ps from the phase at which it really switches; at ss every enable of the window cuts the first pulse (signoff sim, 2026-12-24; pending) |
| G2 | the static clear can cut a pulse | bench `logic`: CLR rises only while GATED is high (assertion); bench `gate` | built: the assertion holds (bench logic); bench `gate` raises CLR as the logic does, GATED is at 0.995 VDD or more there and no output crosses mid-rail from CLR's rise on (g2_crossings 0 at tt and ss, signoff sim 2026-12-24) |
| M1 | the jitter budget takes the pump's noise at a bias point that never occurs (servo railed) | `model/budget.py` at ss: the pump's `.noise` with the servo's nodes (VBP, S2, VDUM) held at their idle values, the slow part Iup - Idn with the servo closed, the servo's own noise as a source, `servo_rail_margin_v` printed (the run fails below 0.1 V) | built: rj_ps at ss 0.532 / 0.545 / 0.561 ps at 121.9 / 125 / 128.1 MHz (0.580 / 0.594 / 0.610 in ci-1089), servo 0.042 to 0.045 ps, servo_rail_margin_v 0.655 to 0.661 V (ci-50fd); a servo stopped short of a rail by its output stage is not caught by the margin (pending `cp-servo_balance`) |
| M2 | the detector has no frequency memory, but the model's does | `benches/cells/pfd_freq.sp` (FB 5 % slow and fast; REF duty 40 and 60 %) and `pfd_hold.sp` (16 ns at 125 C) at tt, ss, ff; bench `pump`'s acquisition from 1 % fast at ss against the model's (`acq_us`, `acq_model_us`) | partly: `spiloc_pfd` is tri-state: mean UP - DN duty +0.450 / -0.453 at tt, +0.400 / -0.406 at ss with FB 5 % slow / fast (+0.076 / -0.050 on the earlier cell), UP's width equals the offset at REF duty 40 and 60 % (runs of 2026-12-23); acq_us 2.18 us against acq_model_us 2.37 us (+8.8 %, ci-50fd); from 1 % no cycle slips, so the acquisition does not exercise frequency memory (pending) |
| M3 | START lost in six states; a live MANUAL flags a calibration that had not failed | bench `logic`: START in each of the eight states, MANUAL and ICP written in each state, HOLD with START, invariants asserted | built: the configuration is taken at a calibration's start; START is taken or refused in every state and register CAL says which (`rtl/README.md`); 0 failures, 98.49 % line coverage (ci-50fd); one expectation of case `manual` stays a listed miss (pending `logic-manual_edge_lock`) |
| M4 | the lock run never shows the settled phase | the whole transistor loop at tt run for 214 cycles (1.70 us) from the preset and from the lock point, once outside CI (`benches/loop_settle.py`, bench loop `--settle`) | built: settled at +7.83 ps from the preset (C1 still moving +2.1 mV/us) and +5.08 ps from the lock point, against bench pump's +4.3 ps at tt and 0.9 V (runs of 2026-12-23 on commit beeaba8; pump ci-50fd) |
| M5 | `step_error_pct` alone can pass a model with a 40 % bandwidth error | bench `loop` prints each response's time to fall below 10 ps (`step_fall_ns`, `step_fall_model_ns`) and to settle (`step_settle_ns`) beside `step_error_pct` | built: the first fall below 10 ps 133.5 / 138.9 / 115.8 ns on transistors, 127.8 / 126.5 / 113.4 ns on the model (-4.3 / -9.0 / -2.0 %); the settle times read nan at every corner (both responses undershoot and are still beyond 10 ps at the 40th cycle), so the fall is the figure that tells a bandwidth error (ci-50fd) |
| M6 | PRESET releases before C1 reaches VPRE | PRESET of three R C1 at ss; the preset's settling from either rail measured (`benches/cells/cp_preset.sp`); cold-start lock time rerun | built: PRESET high 160 REF/2 cycles (3.2 R C1 at ss at 128.1 MHz; bench logic asserts at least 150); from either rail at ss C1 is 70 to 80 mV off at release and VCTRL 19 to 23 mV, 3.0 MHz at ss's gain, under one count (runs of 2026-12-23); cold start 10.50 to 11.39 us (ci-50fd; 8.6 to 10.3 with 32 cycles in ci-1089) |
| M7 | bench pump starts the servo only at its DC balance | bench `pump`: one case at VCTRL 0.9 V from the level PRESET leaves (the servo's nodes from PRESET's operating point) | built: its settled error within 0.06 ps of the point's own at every corner, the servo settled in 0.12 / 0.18 / 0.34 us at ss / tt / ff (ci-50fd) |
| M8 | ICP writable while LOCKED | ICP taken at a calibration's start (bench `logic`: ICP written in each state) | built: the pins change only at a calibration's start (bench logic, ci-50fd) |
| M9 | power-down entry sets AMP 0 while the retimer still gates; the budget states no reference noise; the dividers' corner runs use an ideal bias | bench `gate`; `rj_with_ref_ps`; the dividers' decks on `spiloc_bias` | partly: the budget says the reference is not the IP's and prints rj_with_ref_ps 0.544 / 0.557 / 0.572 ps at ss (a -150 dBc/Hz floor, ci-50fd); the dividers' decks run on spiloc_bias (20.0 / 20.7 / 20.7 uA, every case divides, `benches/cells/div_cml_chain.sp`, runs of 2026-12-23); the power-down entry waits for bench gate (pending) |
| V1 | supply pushing -415 MHz/V at ss, 3.8 times KVCO: the header's reference follows VDD, varactor gates biased from VDD | bench `osc` prints `push_mhz_per_v` at the kept code, bands 0, 8 and 15, every corner; bench `model` prints `supply_dj_ps` | not built: the next oscillator issue (the header and biases; pending review-V1, stretch-supply_jitter) |
| V2 | the header's DAC, not the tank, sets the phase noise (the oscillator 0.98 of 1.12 ps at ss) | bench `model` at ss prints `rj_osc_header_ps` (at most 0.3 ps) and the free-running phase noise at 1 MHz beside the tank's own | not built: the next oscillator issue (pending review-V2); rj_ps 1.115 ps at ss and 125 MHz on the merged extraction meets its row |
| V3 | oxide stress above 1.95 V at the kept code, worst at varactor slice 3 | bench `osc` prints the stress by device group at every corner, bands 0, 8 and 15, VCTRL 0.4 and 1.4 V, at the kept code and the one above | not built: the next oscillator issue (pending review-V3, stretch-oxide_stress) |
| V4 | the trim keeps a code that is not the regime boundary, and the benches keep one the transistor detector would not | bench `osc` prints at every corner the code the transistor detector keeps beside the ideal rule's, the current's step and d ln a / d ln I at the kept code (0.4 to 0.6) | not built: the next oscillator issue (pending review-V4, review-L6) |
| V5 | CI at 96 of its 120 minutes on the device-per-finger extraction | the core's own Magic extraction with parallel fingers merged (`layout/extract_core.tcl`, `make extract`), named by signoff's `extracted` key in both configurations, its capacitance within 1 % of signoff's own (`layout/cap_total.py`, `tests/test_extraction.py`); bench loop's trim stops after the first refused step; `.ci/run` prints its elapsed time | built: `.ci/run` on a clean clone of commit 5638156 took 60 min 55 s on 8 cores (ci-5638; spec 3452 s against 5197 s in ci-da57), every item met as before (18 of 24, the figures that moved listed in the README), `signoff run signoff/osc_core.toml` SIGNOFF PASS on the merged extraction (lvs matches it to the schematic); both netlists hold 2420.5 fF, 69 MOS instances against 455; bench osc at tt on both: band ends within 0.085 %, the kept code 9 on both (2026-12-23); bench pump's mismatch samples are the check's tail (pending budget-run_time) |
| B1 | the retimer misses its window at ss (a latch clocked from a late local clock) | a kept deck prints each enable-path node's slack at every corner, 3.9 and 4.1 GHz, and over 20 mismatch samples at ss | not built in this tree: the output path's round (a second cut of `spiloc_outbuf`, its decks, bench gate's 4.1 GHz cases, the supply paths, the cold slow Liberty) ran the whole check past CI's 120 minutes and did not land (pending review-B1) |
| B2 | the driver's first pulse from rest is a runt at ss, whatever the enable does | the first pulse after an ideal enable at least 0.9 of the half period and 0.95 VDD at ss and 4.1 GHz; steady duty 47 to 53 % | not built in this tree: the output path's round (a second cut of `spiloc_outbuf`, its decks, bench gate's 4.1 GHz cases, the supply paths, the cold slow Liberty) ran the whole check past CI's 120 minutes and did not land (pending review-B2) |
| B3 | bench gate never runs the slow corner's lock frequency | bench gate at ss and ff also at the band of 4.1 GHz (ff also 3.9), the lowest kept amplitude, the steady duty printed | not built in this tree: the output path's round (a second cut of `spiloc_outbuf`, its decks, bench gate's 4.1 GHz cases, the supply paths, the cold slow Liberty) ran the whole check past CI's 120 minutes and did not land (pending review-B3) |
| B4 | the supply's jitter leaves out the output path | bench model prints `supply_dj_buf_ps` beside `supply_dj_ps` at every corner, every path a phasor | not built in this tree: the output path's round (a second cut of `spiloc_outbuf`, its decks, bench gate's 4.1 GHz cases, the supply paths, the cold slow Liberty) ran the whole check past CI's 120 minutes and did not land (pending review-B4) |
| B5 | the logic is timed at the hot slow corner only | bench flow prints setup and hold slack at the hot slow, cold slow and fast Liberty | not built in this tree: the output path's round (a second cut of `spiloc_outbuf`, its decks, bench gate's 4.1 GHz cases, the supply paths, the cold slow Liberty) ran the whole check past CI's 120 minutes and did not land (pending review-B5) |
| T1 | after a START the trim sampled the unsettled header, kept AMP 0 | bench `logic` (every trim keeps the share's code); `benches/cells/start_trim_step.sp`, tt and ff | built: first SAMPLE 64 cycles after AMP 0; RISING 1; logic 0 failures (2026-12-25) |
| T2 | range missed at ff, 1.71 V, -40 C; the crossings of supply and temperature were not run | bench `osc` rows range_low_pvt, range_high_pvt, band_overlap_pvt: four crossings, every corner | built: ends 3.868 / 4.131 GHz, overlap at least 0.412 (signoff sim, 2026-12-25) |
