# SPILOC: a 4.0 GHz integer-N clock synthesizer IP on SKY130

SPILOC multiplies a 125 MHz reference (121.9 to 128.1 MHz accepted, through 50 ohm) by N = 32 to a
3.9 to 4.1 GHz differential clock, for a mixed-signal SoC whose multi-GHz logic needs lower jitter
than a ring oscillator gives. Its oscillator is a PMOS-only cross-coupled LC tank with a PMOS header
DAC and a 4-bit band bank; a tri-state phase detector, a current-steering charge pump whose
servo holds the dummy node at VCTRL, and a second-order filter close the loop. SystemVerilog logic at half the
reference rate starts it up (amplitude trim, band search, loop closure), watches lock and loss of
reference, and holds the modes and registers. A behavioural model (an OpenVAF oscillator, XSPICE
blocks and the logic itself in d_cosim) and a phase-domain model give lock time, bandwidth and
jitter. It runs from 1.8 V +-5 % over -40 to 125 C. The limits are the specification's (statement
of work and its locked limits file, copied at `signoff/spiloc.limits.toml`).

```
 REF 50 ohm -> [pfd: rx + tri-state PFD] -UP/DN-> [cp + servo  ] -> VCTRL -> [lf: R, C1, C2]
                  ^ FB      | REFO                                      |  (local RC at the varactors)
  [div_cmos /8] <- [div_cml /2] <- [div_cml /2] <-AC- TP/TN [vco_core + coil] -AC-> [outbuf] -> CLKP/CLKN
   | FB8 (f/8)              |                    AMP[4:0] BAND[3:0] ^      ^ OEN, CLR -> GATED
   +-> [spiloc_ctrl: fcount(FB8) lor(FB) seq+lockdet(REF/2 from REFO) regs(pclk)] <- RISING [ampdet] <- TP/TN
 [bias: constant-gm + start-up; IB_CP = k VDD/R; VB_VAR; VPRE] -> every analog block
```

## Results

Every row of the specification (locked in `signoff/spiloc.limits.toml`) with its figure and the
run that made it. **ci-50fd** is `signoff run signoff/spiloc.toml` as `.ci/run` ran it on a clean
clone of commit 50fd0c5 (HOME empty, CI=true, exit 0, SIGNOFF OPEN), 2026-12-23: every bench at
every corner, bench pump's 20 mismatch samples at tt, and the planted faults. It is the first CI
run with the tri-state detector (review M2), the pump's noise at its real bias (M1) and the
calibration that keeps its configuration (M3, M8). The CI check of the commit before it
(041e358) gave the same figures for every row but jitter, where the budget's detector deck
started with UP on and no rj_ps was printed (exit 2, SIGNOFF FAIL; `docs/failures.md`). The
commits after 50fd0c5 add the kept deck `benches/cells/cp_preset.sp` (a cell deck, run outside
CI) and change comments, documents and plots; the CI check of commit b80b610, on a clean clone
the same way (exit 0, SIGNOFF OPEN, spec 3221 s, about 56 minutes in all), gave the same text for
each of the 24 items of spec, and so did the check of commit 2bcf46d (one EN-from-reset source
for the benches and the budget, the same waveforms; exit 0, SIGNOFF OPEN, spec 3272 s, about
57 minutes); the commit after it changes this paragraph only. ci-1089, cited for figures
before this round, is the same check on commit 1089c0b, 2026-12-22. "Schematic" means the transistor
netlists of `cells/`, not yet extracted; "model" the behavioural and phase-domain models fitted
on them at the corner.

| row | limit | figure (tt / ss / ff unless said) | source | status |
|---|---|---|---|---|
| range_low (osc.cover_low_ghz) | at most 3.9 GHz | 3.609 / 3.377 / 3.853 | schematic, ci-50fd | met; the extracted core is a later issue |
| range_high (osc.cover_high_ghz) | at least 4.1 GHz | 4.384 / 4.147 / 4.628 | schematic, ci-50fd | met |
| band_overlap (osc.overlap_frac) | at least 0.3333 | 0.547 / 0.494 / 0.593 | schematic, ci-50fd | met |
| jitter (model.rj_ps) | at most 1.5 ps, ss | 0.532 / 0.545 / 0.561 at 121.9 / 125 / 128.1 MHz | model, ci-50fd | met (stretch 1.2 ps met too); down 0.048 to 0.049 ps (8 %) from 0.580 / 0.594 / 0.610 in ci-1089, before the pump's noise was taken at its real bias (review M1) |
| ref_spur (pump.spur_dbc) | at most -45 dBc, ss | -87.1 at VCTRL 1.4 V (R2: -87.2 from beta, 0.16 mV at 125 MHz) | schematic, bench pump, ci-50fd | met |
| static_phase (pump.spe_ps) | at most 30 ps | 5.8 / 2.8 / 7.7 (worst of VCTRL 0.4, 0.9, 1.4 V) | schematic, bench pump, ci-50fd | met |
| static_phase_mismatch (pump.spe_signed_ps) | -30 to 30 ps, 3 sigma of 20 samples | +0.7 to +15.5 (mean +8.1, sigma 2.5; 1 of the 60 points judged on a 500-cycle rerun) | schematic, bench pump, ci-50fd | met with the tri-state detector (attempt 3 of the earlier detector: -4.6 to +16.2 in ci-1089; attempts 1 and 2: -83.2 to +101.7 and -39.8 to +40.8) |
| bandwidth (model.bw_mhz) | 2 to 4 MHz | 2.92 to 3.04 / 2.96 to 3.44 / 3.08 to 3.37 over the three references | model, ci-50fd | met |
| peaking (model.peaking_db) | at most 2 dB | 1.02 to 1.03 / 0.84 to 0.86 / 1.18 to 1.25 | model, ci-50fd | met |
| lock_time (model.lock_us) | at most 25 us | 10.50 to 11.03 / 10.75 to 11.39 / 10.50 to 10.75 | model with the logic, ci-50fd | met (8.6 to 10.3 in ci-1089: PRESET now lasts 160 REF/2 cycles, review M6) |
| cal_fail_flagged (model.cal_fail) | 1 at 100 and 150 MHz | 1 at both, every corner | model with the logic, ci-50fd | met |
| no_false_lock (model.locked) | 0 at 100 and 150 MHz | 0 at both, every corner | model with the logic, ci-50fd | met |
| power (loop.power_mw) | at most 36 mW, tt | 26.7 (23.0 ss, 31.1 ff) | schematic, whole loop, ci-50fd | met |
| model_match (loop.step_error_pct) | at most 20 % | 6.3 / 9.1 / 4.1 | schematic against model, ci-50fd | met; the first fall below 10 ps after the step 133.5 / 138.9 / 115.8 ns on transistors, 127.8 / 126.5 / 113.4 ns on the model (-4.3 / -9.0 / -2.0 %, review M5) |
| lock_typical, lock_corners (loop.locked) | 1 | 1 / 1 / 1 | schematic, whole loop, ci-50fd | met |
| no_runt (gate.pulse_frac) | at least 0.8 | | | pending: bench gate is a later issue |
| logic_failures (logic.failures) | 0 | 0 | bench logic (RTL), ci-50fd | met (one case's expectation stands as a listed miss, `known_misses` = 1: `signoff/pending`, logic-manual_edge_lock) |
| logic_coverage (logic.line_cov_pct) | at least 90 % | 98.49 | bench logic (RTL), ci-50fd | met |
| flow_setup, flow_hold, flow_drc, flow_lvs, flow_electrical | 0 or better | | | pending: the logic's flow is a later issue |
| jitter_stretch (stretch) | at most 1.2 ps, ss | 0.532 to 0.561 | model, ci-50fd | met |
| supply_jitter (stretch) | at most 1 ps | | | not measured yet (later issue) |
| oxide_stress (stretch, project's own) | at most 1.95 V | 2.36 / 2.15 / 2.56 | schematic, ci-50fd | missed (stretch) |

Other figures of ci-50fd. Bench osc: the trim keeps AMP 3 / 5 / 0 (d ln a / d ln I at the kept
code 0.79 / 0.86 / 0.72: the present header never reaches the voltage-limited regime, see
`signoff/pending`); oscillator core 12.9 / 11.4 / 14.7 mW at the kept code; worst step/span of
adjacent bands 0.468 / 0.520 / 0.422 (R3: at most 0.62). Bench model: KVCO at the lock point 104 to
109 / 112 to 133 / 105 to 114 MHz/V, Icp R 3.92 to 3.93 / 3.69 to 3.71 / 4.06 to 4.13 V (R1:
within +-6 %); bandwidth at loop gain x0.5 and x2: 1.45 to 1.73 MHz and 5.32 to 6.51 MHz, peaking
at most 2.15 dB (ss, 128.1 MHz, x2; datasheet). The jitter budget at ss (review M1) takes the
pump's on-state noise with the servo's nodes held at their idle operating point: the pump
0.435 to 0.457 ps, the servo's own noise 0.042 to 0.045 ps, servo_rail_margin_v 0.655 to 0.661 V (the run fails
below 0.1 V); the reference's own noise is not the IP's, and with a -150 dBc/Hz floor for it the
figure is rj_with_ref_ps 0.544 / 0.557 / 0.572 ps (datasheet). Bench loop: VCTRL ripple with the pump idle
0.95 / 0.89 / 0.97 mV (L2: at most 10 mV); the lock run's phase error over its last 8 cycles
37 / 44 / 28 ps, within the lock judgement's 50 ps (R11), still settling: run long enough (review
M4, `benches/loop_settle.py` at tt on commit beeaba8, 214 cycles, once outside CI, 2026-12-23)
the transistor loop settles at +7.8 ps from the preset codes (C1 still moving +2.1 mV/us) and
+5.1 ps from the lock point, beside bench pump's +4.3 ps at tt and VCTRL 0.9 V. Bench pump,
settled error at VCTRL 0.4 / 0.9 / 1.4 V: tt +5.2 / +4.3 / +5.8, ss +1.1 / +2.8 / +1.2, ff +7.7 /
+4.8 / +7.7 ps (review L1's aim: within 10 ps). Its acquisition at ss from the oscillator 1 %
fast (review M2): acq_us 2.18 on transistors against acq_model_us 2.37 (+8.8 %, within the 20 %
asked); from 1 % no cycle slips, so it does not tell frequency memory (pending pump-acq_linear).
The servo started from the level PRESET leaves (review M7): settled error within 0.06 ps of the
point's own, the servo settled in 0.18 / 0.12 / 0.34 us. PRESET from either rail (review M6,
`benches/cells/cp_preset.sp`, runs of 2026-12-23): at its release after 160 REF/2 cycles at
128.1 MHz, VCTRL is 19 to 23 mV off at ss (C1 70 to 80 mV), under one count of the band search. R7's two cases and S2's reference step
relock at every corner (bench model at 125 MHz, `r7_lost_ok`, `r7_hold_ok`, `s2_ok`).

Plots: `docs/loop_lock_tt.png` (the transistor loop's lock run and its response to a 100 ps
reference step against the model's, bench loop at tt), `docs/model_lock_tt.png` (the behavioural
cold start with the logic, bench model at tt, 125 MHz), `docs/phase_noise_ss.png` (phase noise by
source, bench model at ss, 125 MHz), `docs/osc_tuning_tt.png` (the 16 tuning curves, bench osc
at tt) and `docs/pump_acq_ss.png` (the acquisition from 1 % fast, transistors and model, bench
pump at ss), all five from ci-50fd, on the cells of this commit.

Run times (R12), wall-clock in ci-50fd with the benches side by side on 8 cores: bench `loop`
14.8 to 17.2 minutes a corner (fit, then the lock and step runs side by side, and the model's step
in seconds); bench `pump` 7.9 to 19.5 minutes a run (23 runs: three corners and 20 mismatch
samples at tt; 19.5 at ss with the acquisition and PRESET-start cases, 10.6 and 11.0 at tt and
ff with the PRESET-start case; its loop decks run at reltol 1e-4, and a point whose record still
moves at its end is run again for 500 cycles, which met 1 of the 60 sample points, 17.6
minutes); bench `model` 2.8 to 6.1 minutes a run without the jitter budget or the event runs,
6.3 and 7.8 at tt and ff, 125 MHz (R7's and S2's event runs), 8.5 and 8.8 at ss, 121.9 and
128.1 MHz and 12.2 at ss, 125 MHz (the jitter budget, about 6 minutes, runs at ss at each
reference), 15 runs; bench `osc` 1.6 to 2.1 minutes a corner (four ngspice processes); bench
`logic` about 1.5 minutes; the four planted faults 91 s together. Sign-off's spec check took
2878 s, and the whole `.ci/run` about 50 minutes. On a 2-core machine the same work would take
roughly three to four times as long.

## Status

This round (the detector's frequency memory, the pump's noise at its real bias and a calibration
that keeps its configuration: the review of the logic and model round, M1 to M9,
`docs/review.md`) made `spiloc_pfd` a tri-state detector that holds its state until reset
(`benches/cells/pfd_freq.sp`, `pfd_hold.sp`), refitted the model's detector to it, took the
pump's noise at the cycle's bias with the servo as a source of its own, made the logic take its
configuration at a calibration's start and decide START in every state (register CAL says
whether it was taken or refused), lengthened PRESET to 160 REF/2 cycles, and added bench pump's
acquisition and PRESET-start cases, bench loop's fall and settle times and `--settle` run, and
the dividers' decks on the bias itself. The earlier rounds built the loop, the logic, the models
and the pump bench and repaired the loop after its review (L1 to L8). Met at every corner on the
schematic and the model: every row but the gate bench and the logic's flow (later issues) and
the stretch rows listed, 18 of the 24 items of `signoff run`. The static phase error over
mismatch took three attempts on the earlier detector (a servo on the dummy node itself; then
cross-coupled make-before-break drivers in the pump and a detector sized for timing match,
`docs/failures.md`) and stays met with the tri-state one. `signoff/pending` holds every row,
bench, review finding and budget not met or not built, with its reason; `docs/failures.md` keeps
each design failure met so far with its cause and fix.

## Tools this project needs
- `signoff` (the machine's tested sign-off command, on PATH): it judges every row of the
  specification through `signoff/spiloc.toml`. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending`, which is not a sign-off.
- `ngspice` (45, with XSPICE and d_cosim), the SKY130 kit under `$PDK_ROOT`, `openvaf` (the
  behavioural oscillator), Verilator with `verilator_coverage` (the logic's bench and, through
  `ngspice vlnggen`, the logic in the behavioural loop), GNU make, and Python 3 with numpy, scipy,
  matplotlib and pytest (installed into `.venv` by the Makefile from `requirements.txt`).

## Commands
On a fresh machine these set everything up:
- `make test`: the pytest cases (`tests/`), then `signoff run signoff/spiloc.toml`, every bench at
  every corner, the four planted faults and the lock check. `.ci/run` installs what these use and
  calls `make test`.
- `make loop`: the whole transistor loop at tt (`signoff sim signoff/spiloc.toml loop --corner
  tt`) and its lock plot `docs/loop_lock_tt.png`.
- `make osc`: the oscillator bench at tt (tuning curves, `docs/osc_tuning_tt.png`).
- `make band-tables`: the oscillator bench at every corner, its band tables copied into
  `tests/cases/band_table_*.csv` for the logic bench's band-search cases.
- Any bench at one corner: `make sim BENCH=loop CORNER=ss` (BENCH one of loop, osc, pump, model,
  logic; optional `AT=fref_mhz=125` and `J=2`) runs `signoff sim signoff/spiloc.toml BENCH
  --corner CORNER` in the project's venv; its figures are in
  `build/sim/BENCH/spec/BENCH/CORNER/command.log`. A bare `signoff sim` runs the benches with the
  system's `python3`, which may lack numpy or matplotlib (the bench then exits 1 and its rows get
  no value).
- A cell's own deck: `python3 benches/cells/run_cell_decks.py --corner tt benches/cells/DECK.sp`
  (the decks every cell header's figures name).

## Benches
| bench | what | prints (rows) |
|---|---|---|
| `loop` (`benches/loop.py`) | fits the transistor oscillator at the corner (trim, band, VCTRL preset), runs about 40 reference cycles of the whole transistor loop from the preset codes with and without a 100 ps reference step, and the behavioural model (`model/step.cir`) with the same presets and step; each response's first fall below 10 ps beside step_error_pct (M5); `--settle` (outside CI, `benches/loop_settle.py`) runs the loop long enough to settle (M4) | locked, power_mw, step_error_pct |
| `osc` (`benches/osc.py`) | tuning curves of the 16 bands over VCTRL 0.4 to 1.4 V with the real tap loads; the trim table (amplitude, current, d ln a / d ln I by code) | cover_low_ghz, cover_high_ghz, overlap_frac, stress_v |
| `pump` (`benches/pump.py`) | PFD, pump, filter and bias on transistors with a behavioural oscillator whose gain is fitted on the transistor core; settled static phase error at VCTRL 0.4, 0.9, 1.4 V; the 125 MHz spur; at 0.9 V a case with the servo started from the level PRESET leaves (M7); at ss the acquisition from 1 % fast against the behavioural model's (`acq_us`, `acq_model_us`, M2) | spe_ps, spe_signed_ps, spur_dbc |
| `model` (`benches/model.py`) | measures Icp, the filter, the core's control network, the band table and KVCO at the corner, runs `model/phase.cir`, the jitter budget `model/budget.py` (at ss), and the behavioural cold start `model/loop.cir` with the logic in d_cosim, with R7's and S2's cases | bw_mhz, peaking_db, rj_ps, lock_us, locked, cal_fail |
| `logic` (`benches/logic.py`) | the Verilator bench `tb/spiloc_tb.sv` of `rtl/` with its analog model, directed cases and assertions, and line coverage; a case that fails its expectation but is kept as a listed miss is counted in `known_misses` and named, and fails nothing | failures, line_cov_pct |

## Blocks and ports
One hand-written SPICE subcircuit a leaf under `cells/`, kit devices only, each device with the
reason for its size beside it and, on the 4 GHz path and in the pump, its drain and source areas; each cell's
header gives its measured figures with the committed deck (`benches/cells/`) or bench that made
them. `cells/spiloc_top.spice` joins them with the coil model `cells/spiloc_coil.spice` (a pi
model, Q 10 at 4 GHz, scaled by the corner's `coil_l`).

| cell | ports (in order) | what |
|---|---|---|
| `spiloc_bias` | VDD VSS PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE | constant-gm (K = 4) with start-up; 20 uA into each block; IB_CP = VDD/(2 R) with R the filter's resistor unit (Icp R tracks, R1); VB_VAR = Vth + VDD/8 buffered; VPRE = VDD/2 |
| `spiloc_vco_core` | VDD VSS TP TN VCTRL VB_VAR AMP4..AMP0 BAND3..BAND0 PD | PMOS cross-coupled pair; PMOS header in saturation whose gate comes from a geometric DAC (five switched mirror stages, about 5 % a code, L6) through a 160 ns RC noise filter; nfet varactor slices AC-coupled through MIM behind two RC sections on their control node (L2); 4-bit bank of unit MIM cells switched by nfets. The one block SPILOC draws (`layout/spiloc_vco_core.tcl`); every bench simulates its extraction |
| `spiloc_coil` | TP TN CT | pi model, 5 nH differential, Q 10 at 4 GHz, L times `{coil_l}` (not drawn) |
| `spiloc_div_cml` (twice) | VDD VSS INP INN OUTP OUTN IB PD | CML divide-by-2, AC-coupled input |
| `spiloc_div_cmos` | VDD VSS INP INN RSTB FB FB8 | CML-to-CMOS, TSPC /2 (FB8), two static /2 (FB), reset synchronised |
| `spiloc_pfd` | VDD VSS REF FB EN UP UPB DN DNB REFO | Schmitt REF receiver and a matched FB receiver (a poly resistor for REF's ramp delay), tri-state PFD of dynamic flops with a reset delay, sized for UP/DN timing match (sigma 0.8 ps); REFO, the received REF, for the logic (L4) |
| `spiloc_cp` | VDD VSS UP UPB DN DNB VCTRL IB ICP1 ICP0 HOLD PRESET VPRE | current-steering pump, Icp = 100 uA (1 + ICP); a servo holds the dummy node at VCTRL, which sets UP equal to DN on the switching devices themselves; each switch pair driven by a cross-coupled pair of equal gates (make-before-break whatever the detector's skew) |
| `spiloc_lf` | VCTRL VSS | R 19.2 kohm (res_high_po, 1.75 units), C1 29.4 pF and C2 0.21 pF (MIM) at tt, set from the measured gain (L8) |
| `spiloc_ampdet` | VDD VSS TP TN CLK SAMPLE RISING IB | peak followers with a replica of the no-swing level, hold capacitor, a 2.5 % divider and a clocked comparator: RISING when the amplitude rose by more than 2.5 % (L6) |
| `spiloc_outbuf` | VDD VSS INP INN OEN CLR CLKP CLKN GATED IB | AC-coupled CML stage, CML-to-CMOS, NAND/NOR gating and tapered drivers into 100 fF a side; OEN synchronised and retimed on the oscillator clock; static clear CLR and flag GATED |

The logic's top `spiloc_ctrl` (`rtl/`, its register map and rules in `rtl/README.md`) takes REFO,
FB, FB8, RISING and GATED from the analog top and drives PD, RSTB, EN, HOLD, PRESET, ICP[1:0],
AMP[4:0], BAND[3:0], OEN, CLR, DETCLK and SAMPLE; `tb/spiloc_ctrl_cosim.sv` wraps it with one
input and one output vector for d_cosim.

Changes to the plan's port table: `spiloc_pfd` gains REFO and `spiloc_top` brings it out (L4);
`spiloc_outbuf` gains CLR and GATED (second review, case 1); `spiloc_top` brings TP and TN out for
probes. Budget change: the oscillator core draws 11 to 15 mW where the plan said 6 mW (listed);
the whole loop stays under its 36 mW row.

## Layout of the project
`cells/` leaf blocks, top and coil; `benches/` the command benches, the shared oscillator fixture
and fit (`spiloc_fit.py`), the trim rule (`spiloc_trim.py`), the measurement module
(`spiloc_meas.py`) and the cells' own decks (`benches/cells/`); `model/` the behavioural loop
(`vco.va`, `ref.va`, `xspice_blocks.cir`, `loop.cir`, `step.cir`, `behav.py`), the phase-domain
loop (`phase.cir`), the jitter budget (`budget.py`) and the first loop's stand-ins; `rtl/` the
logic; `tb/` its bench and d_cosim wrapper; `flow/`, `layout/` (later issues); `signoff/` the
locked limits copies, `spiloc.toml` and `pending`; `tests/` pytest, its inputs in `tests/cases/`
and the planted faults in `tests/faults/`; `docs/` the review table (`review.md`), design failures
(`failures.md`), datasheet and plots.
