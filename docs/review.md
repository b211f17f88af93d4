# SPILOC review table

Each finding of the plan's design review (R1 to R12, in "SPILOC design review of the plan") and of
the second review of the plan (cases S1 to S3, filed as "Cases from a second review of the plan"),
with the test or run that covers it and its status now. "Built" means the test exists and runs in
CI; a finding whose test is not built yet also stands in `signoff/pending` under a key with no
colon (`review:R1` and so on).

| id | finding (short) | test or run that covers it | status |
|---|---|---|---|
| R1 | loop-gain spread breaks bandwidth and peaking | `phase.cir` at the nine (corner, reference) cases with KVCO fitted at the lock VCTRL, gain sweep x0.5 to x2; a bias bench printing Icp R at three corners | not built: the model and its phase-domain deck come with the logic, model and corners work. The first-cut bias makes IB_CP = k VDD/R with R the filter's res_high_po (see `cells/spiloc_bias.spice`), and bench `loop` prints the fitted KVCO at each corner |
| R2 | spur allocation misses by its own arithmetic | bench `pump` at ss: the ripple's 125 MHz component, fitted KVCO, beta and spur_dbc agreeing within 1 dB | not built (bench `pump` is pending) |
| R3 | band overlap sits at the row's minimum | bench `osc` at tt, ss, ff prints step and span of all 15 adjacent pairs (`step_span_0` .. `step_span_14`) and `overlap_frac` | built: worst step/span 0.532 tt, 0.587 ss, 0.482 ff; least overlap 0.484 tt, 0.429 ss, 0.534 ff (osc-1221; limit 0.62 and 1/3) |
| R4 | kit flip-flop PFD gives 38 to 50 ps static phase error at ss | the PFD alone at tt and ss with coincident edges printing its on-time; bench `pump` at ss with VCTRL 0.4, 0.9, 1.4 V printing spe_ps | partly: the first-cut PFD is a fast-reset transistor PFD (no kit flops), its on-time measured stand-alone by a development deck (figures in the cell's header); bench `pump` is pending |
| R5 | band search cannot resolve a band | model cold-start sweep of the reference 121.9 to 128.1 MHz at each corner, logging counts, band, VCTRL and lock | not built (model and logic pending) |
| R6 | band choice can skip the right band | logic-bench case with each corner's band table, target swept through every band boundary in 1 MHz steps | not built (logic pending) |
| R7 | closing the loop has no exit | model with the logic in d_cosim, both failing cases; a logic assertion that every entry to CLOSE reaches LOCKED or CAL_FAIL within the timeout | not built (logic pending) |
| R8 | control hangs on the clock that fails | PD after loss of REF; cold start with no REF flags within 2 us; burst of 0.3 to 1 ns REF pulses during hold | not built (logic pending). The first-cut PFD's REF receiver has hysteresis |
| R9 | output gated outside power-down, or runt | bench `gate` over power-down entry and exit and cold start at ss and ff, at AMP 0 and the kept code; logic assertion that the enable is low only in power-down | respected in the first cut: `spiloc_outbuf` has no writable enable, only OEN from the logic, retimed on the oscillator clock, plus the static clear of S1. Bench `gate` and the logic assertion are pending |
| R10 | device stress at the amplitude knee | bench `osc` prints `stress_v` and `fwd_bias_v` at the trimmed code at every corner | built: stress 2.55 tt, 2.32 ss, 2.78 ff V (stretch limit 1.95 V missed, listed); forward bias 0.13, 0.10, 0.17 V (osc-1221). Respected in the first cut: no n+ diffusion on TP/TN (varactors, bank, dividers, detector and buffer are AC-coupled through MIM); OFF bank switch nodes are biased so that no junction forward-biases |
| R11 | the lock row cannot use the lock flag | bench `loop` judges lock from REF and FB edges over the last 8 of about 40 cycles and prints the phase error (`phase_err_ps`, `mean_phase_ps`) and frequency error (`freq_err_ppm`) it judged | built: 24.4 ps and 32 ppm at tt, 5.1 ps and -37 ppm at ss (loop-1221), 11.7 ps and 28 ppm at ff (loop-ff-1221) |
| R12 | CI would run past its two hours | `signoff sim` times of each bench run, written down in the README ("Run times") | partly: times written down for benches `loop` (about 35 minutes a corner, over the 10 minute budget: listed) and `osc` (3 to 5 minutes); the `model` bench's times are pending with that bench |
| S1 | the output retimer has no reset, so it can wake enabled and pass runt pulses | `spiloc_outbuf` has a static clear CLR (forces the output gated and GATED = 1 with no clock) and a GATED flag port; a stand-alone deck of the buffer with both initial states of the retimer; bench `gate` with both initial states | fixed in the cell (ports changed: see the README's port table); bench `gate` is pending |
| S2 | losing lock while REF is present has no way out of LOCKED | logic: on unlock with REF present leave LOCKED, preset VCTRL to VPRE, count, re-close or rerun band search, else CAL_FAIL; model cases for a reference step of 121.9 to 128.1 MHz and for temperature drift | not built (logic pending); the rule is written into the logic's description in `rtl/README.md` |
| S3 | the jitter figure leaves out the divider and REF receiver (0.6 ps budget) | `budget.py` adds REF receiver, PFD and divider noise (from .noise at their switching points divided by edge slope) through the loop's transfer function | not built (model pending); the rule is written into the model's description in `model/README.md` |
