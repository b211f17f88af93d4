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

Every row of the specification (locked in `signoff/spiloc.limits.toml`) and the project's own
rows (`signoff/spiloc.toml`) with its figure and the run that made it. **ci-8ea3** is `.ci/run` on
a clean clone of commit 8ea380a (HOME empty, CI=true, 8 cores), 2026-12-25: `signoff run
signoff/spiloc.toml` (every bench at every corner, bench osc also at the 12 crossings of supply
and temperature, bench pump's 20 mismatch samples at tt, the planted faults; SIGNOFF OPEN, spec 26
of 27 items in 3668 s, the one open item no_runt, listed in `signoff/pending`; faults 5 of 5 in
106 s) and `signoff run signoff/osc_core.toml` (the drawn core alone: drc, lvs, pex and bench
core, SIGNOFF PASS); exit 0, **64 min 45 s** in all, as `.ci/run` prints it, under the 75 minutes
this project keeps. The drawn core there is the one whose bank units are sized by bit (the range
at the supply and temperature crossings, `docs/failures.md`), and the sequencer waits for the
header before a START's first amplitude sample (the trim after a START, `docs/failures.md`). In
every bench the oscillator core is the project's own Magic extraction of the drawn cell, flattened,
capacitance only, with parallel fingers merged (`layout/extract_core.tcl`, `make extract`;
signoff's `extracted` key); the other blocks are their schematics. "Extraction" below means that
netlist beside the other cells' schematics; "model" the behavioural and phase-domain models
fitted on it at the corner. ci-da57, the check of commit da57336, ran the same benches on
signoff's own device-per-finger extraction of an earlier drawing and took about 96 minutes;
ci-50fd was the same check on the schematic core of commit 50fd0c5. `signoff run --release` was
not tried in this round: with no_runt open it cannot pass, and no row is yet recorded out of reach.
The output path's review (B1 to B5) is not answered in this tree (`signoff/pending`, review-B1 to
review-B5).

| row | limit | figure (tt / ss / ff unless said) | source | status |
|---|---|---|---|---|
| range_low (osc.cover_low_ghz) | at most 3.9 GHz | 3.604 / 3.398 / 3.774 | extraction, bench osc, ci-8ea3 | met |
| range_high (osc.cover_high_ghz) | at least 4.1 GHz | 4.377 / 4.213 / 4.482 | extraction, bench osc, ci-8ea3 | met |
| band_overlap (osc.overlap_frac) | at least 0.3333 | 0.531 / 0.465 / 0.579 | extraction, bench osc, ci-8ea3 | met |
| core_range_margin (core.range_margin_mhz; signoff/osc_core.toml) | at least 0 MHz | 274 / 111 / 127 | extraction, bench core, ci-8ea3 | met |
| jitter (model.rj_ps) | at most 1.5 ps, ss | 1.144 / 1.097 / 1.041 at 121.9 / 125 / 128.1 MHz | model on the extraction, ci-8ea3 | met (stretch 1.2 ps met too); the header's DAC noise through AM-to-PM sets most of it (review V2, pending) |
| ref_spur (pump.spur_dbc) | at most -45 dBc, ss | -86.5 (worst of VCTRL 0.4, 0.9, 1.4 V) | schematic pump with the fitted gain, bench pump, ci-8ea3 | met |
| static_phase (pump.spe_ps) | at most 30 ps | 5.8 / 2.7 / 7.7 (worst of VCTRL 0.4, 0.9, 1.4 V), with REF's 300 ps edges and an ideal FB source with 80 ps edges; the divider's own FB edges (68 / 81 / 57 ps) would move it by about +3.4 / -0.3 / +6.4 ps (pending pfd-fb_edge_skew, an estimate) | bench pump, ci-8ea3 | met |
| static_phase_mismatch (pump.spe_signed_ps) | -30 to 30 ps, 3 sigma of 20 samples | +0.6 to +15.5, with the same 300 ps REF and 80 ps FB edges (about +3.4 ps more with the divider's 68 ps at tt, pfd-fb_edge_skew's estimate) | bench pump, ci-8ea3 | met with the tri-state detector (attempt 3; earlier detector's attempts in `docs/failures.md`) |
| bandwidth (model.bw_mhz) | 2 to 4 MHz | 3.03 to 3.55 / 2.60 to 3.43 / 2.83 to 3.33 over the three references | model, ci-8ea3 | met |
| peaking (model.peaking_db) | at most 2 dB | 0.90 to 1.00 / 0.77 to 0.88 / 1.15 to 1.28 | model, ci-8ea3 | met |
| lock_time (model.lock_us) | at most 25 us | 13.50 to 15.01 / 14.18 to 14.88 / 14.81 to 15.54 | model with the logic, ci-8ea3 | met |
| cal_fail_flagged (model.cal_fail) | 1 at 100 and 150 MHz | 1 at both, every corner | model with the logic, ci-8ea3 | met |
| no_false_lock (model.locked) | 0 at 100 and 150 MHz | 0 at both, every corner | model with the logic, ci-8ea3 | met |
| power (loop.power_mw) | at most 36 mW, tt | 19.2 | whole loop with the extraction, ci-8ea3 | met |
| model_match (loop.step_error_pct) | at most 20 % | 4.4 / 9.6 / 3.8 | whole loop with the extraction against the model, ci-8ea3 | met |
| lock_typical, lock_corners (loop.locked) | 1 | 1 / 1 / 1 | whole loop with the extraction, ci-8ea3 | met |
| no_runt (gate.pulse_frac) | at least 0.8 | 0.860 / 0 / 0.871 | extraction (core) with the buffer and bias, bench gate, ci-8ea3 | met at tt and ff; missed at ss after three attempts (the third, kept: a master latch on CP's high phase before the retimer's latches): at ss the logic's sequences give 0.819 to 0.952 but every enable of G1's fine window cuts the first pulse, whose peak has no margin at ss (pending, `docs/failures.md`) |
| logic_failures (logic.failures) | 0 | 0 | bench logic (RTL), ci-8ea3 | met; `known_misses` = 0: the manual case's listed miss (a railed manual band that stays LOCKED after a reference step) did not miss with the extraction's tt band table, where the step ends in CAL_FAIL; the blind spot stays (`signoff/pending`, logic-manual_edge_lock) |
| logic_coverage (logic.line_cov_pct) | at least 90 % | 98.52 | bench logic (RTL), ci-8ea3 | met |
| flow_setup, flow_hold (flow.setup_slack_ns, hold_slack_ns) | at least 0 ns | setup +0.1076 ns (slow: ss, 100 C, 1.60 V), hold +0.0320 ns (fast: ff, -40 C, 1.95 V) | the logic placed and routed on sky130hd, bench flow, ci-8ea3 | met |
| flow_drc, flow_lvs, flow_electrical | 0 | 0 / 0 / 0 (Magic DRC; Magic extraction and Netgen; slew, capacitance and fanout at both corners) | bench flow, ci-8ea3 | met; the flow's own `make lvs` fails as installed, so the bench runs Magic and Netgen itself |
| jitter_stretch (stretch) | at most 1.2 ps, ss | 1.041 to 1.144 | model, ci-8ea3 | met |
| supply_jitter (model.supply_dj_ps; stretch) | at most 1 ps | 5.28 to 6.14 / 4.70 to 5.39 / 6.26 to 7.21 over the three references | model with the oscillator's pushing at 10 MHz and the pump's supply coupling measured on the extraction and schematics, ci-8ea3 | missed (stretch; review V1: the header and biases are the next oscillator issue) |
| oxide_stress (stretch, project's own) | at most 1.95 V | 2.16 / 2.00 / 2.37 (up to 2.39 over the crossings, osc development run of 2026-12-25) | extraction, bench osc, ci-8ea3 | missed (stretch; review V3) |
| range_low_pvt (osc.cover_low_ghz; project's own) | at most 3.9 GHz at the four crossings of 1.71 / 1.89 V and -40 / 125 C, each corner | at most 3.868 (ff, 1.71 V, -40 C: 32 MHz spare); tt 3.537 to 3.659, ss 3.361 to 3.441, ff 3.720 to 3.868 | extraction, bench osc, ci-8ea3 | met |
| range_high_pvt (osc.cover_high_ghz; project's own) | at least 4.1 GHz at the same crossings | at least 4.131 (ss, 1.89 V, 125 C: 31 MHz spare); tt 4.258 to 4.495, ss 4.131 to 4.365, ff 4.395 to 4.656 | extraction, bench osc, ci-8ea3 | met |
| band_overlap_pvt (osc.overlap_frac; project's own) | at least 0.3333 at the same crossings | at least 0.412 (ss, 1.89 V, 125 C) | extraction, bench osc, ci-8ea3 | met |

**The merged extraction.** Every bench simulates `build/layout/spiloc_vco_core_merged.spice`, which
`make extract` writes after `make layout` (never committed). Magic flattens the drawn cell (a
hierarchical extraction lost about 3 % of the coupling), extracts capacitance only and merges the
fingers of each device into one instance with `M`: 69 MOS instances where signoff's own
extraction (a finger each) has 455, and the same 2430.8 fF of capacitance (`layout/cap_total.py`
prints both totals and fails past 1 %, as `tests/test_extraction.py` does; ci-8ea3's log: 0.000 %
apart). signoff's lvs matches it to the schematic and pex passes it. The layout script labels the
inner nets the benches probe (BD0..3 added), which Magic names only from labels. Once, outside
CI, bench osc at tt on both netlists (`signoff sim signoff/spiloc.toml osc --corner tt` with and
without `-D core_extracted=`, 2026-12-23, the drawing of commit 9a5dfdc): every band's ends within
0.085 % (the largest difference of the 32 band-end frequencies), the kept AMP code 9 on both,
cover 3.6722 to 4.3748 GHz merged against 3.6694 to 4.3715, KVCO at band 8 115.2 against 114.9
MHz/V, core power 5.238 against 5.242 mW; the run took 3.0 minutes against 8.6 (its trim 122 s
against 365 s).

The figures that moved from ci-da57 (signoff's device-per-finger extraction) to ci-5638 (the
merged extraction), every other row's figure within its last digit:

| figure | ci-da57 | ci-5638 |
|---|---|---|
| cover (GHz), tt / ss / ff | 3.669-4.372 / 3.462-4.201 / 3.833-4.470 | 3.672-4.375 / 3.464-4.205 / 3.835-4.472 |
| overlap_frac at ff | 0.552 | 0.554 |
| range_margin_mhz (bench core) | 231 / 101 / 67 | 234 / 104 / 66 |
| rj_ps at ss, 121.9 / 125 / 128.1 MHz | 1.087 / 1.116 / 1.128 | 1.090 / 1.115 / 1.129 |
| spur_dbc at ss | -86.8 | -87.0 |
| bw_mhz range, tt / ss / ff | 2.65-3.35 / 3.13-3.43 / 2.88-3.28 | 2.74-3.36 / 3.14-3.47 / 2.89-3.29 |
| peaking_db range at tt | 0.93-1.06 | 0.93-1.04 |
| lock_us range, tt / ss | 13.50-13.83 / 14.00-14.69 | 13.18-14.16 / 13.68-14.36 |
| step_error_pct, tt / ss / ff | 5.0 / 8.0 / 3.1 | 5.3 / 8.1 / 3.2 |
| KVCO at the lock point (MHz/V), tt / ss / ff | 95-120 / 118-131 / 99-112 | 99-121 / 119-132 / 99-113 |
| oscillator's share of rj at ss, 125 MHz (ps) | 0.979 | 0.977 |
| rj_with_ref_ps at ss | 1.093 / 1.122 / 1.134 | 1.096 / 1.121 / 1.134 |
| VCTRL ripple, pump idle (mV) | 0.23 / 0.12 / 0.28 | 0.25 / 0.10 / 0.30 |
| core power at ff (mW) | 7.44 | 7.43 |

The drawn core (`signoff run signoff/osc_core.toml` in ci-8ea3): drc (the kit's KLayout deck and
Magic's full rules), lvs and pex pass on the merged extraction; 28392 um2, 2430.8 fF in both
extractions. The shift its extraction makes, band by band at each corner, is in
`docs/extraction_shift.md` (`benches/extraction_shift.py` on development runs of bench osc on the
schematic and on the extraction of this drawing, 2026-12-25); its plot is
`docs/osc_tuning_sch_ext.png`.

Other figures of ci-8ea3. Bench osc (extraction): the trim keeps AMP 10 / 11 / 11, d ln a / d ln I
at the kept code 0.62 / 0.67 / 0.60 (the trim stops where the header runs out of gate drive, not at
0.5: `signoff/pending`, review-L6 and review-V4); oscillator core 5.46 / 4.45 / 7.50 mW at the kept
code; worst step/span of adjacent bands 0.485 / 0.551 / 0.437 (R3: at most 0.62); KVCO at band 8
111 / 106 / 110 MHz/V. The jitter budget at ss, 125 MHz (bench model): the pump and PFD 0.435 ps,
the filter 0.092, the dividers and REF receiver 0.254, the oscillator 0.970 (its devices 0.135, its
tuning path 0.116, the rest the header's current noise: review V2); with a -150 dBc/Hz reference
floor rj_with_ref_ps 1.102 at 125 MHz. Bench loop: VCTRL ripple with the pump idle 0.31 / 0.23 /
0.32 mV (L2: at most 10 mV). Bench pump: settled error at VCTRL 0.4 / 0.9 / 1.4 V: tt +5.2 / +4.1 /
+5.8, ss +0.9 / +2.7 / +1.2, ff +7.7 / +4.6 / +7.6 ps; its acquisition at ss from the oscillator
1 % fast acq_us 2.11 against acq_model_us 2.31. R7's two cases and S2's reference step relock at
every corner (bench model at 125 MHz).

Plots: `docs/loop_lock_tt.png` (the transistor loop's lock run and its response to a 100 ps
reference step against the model's, bench loop at tt), `docs/model_lock_tt.png` (the behavioural
cold start with the logic, bench model at tt, 125 MHz), `docs/phase_noise_ss.png` (phase noise by
source, bench model at ss, 125 MHz), `docs/osc_tuning_tt.png` and `docs/osc_amp_trim_tt.png` (the
16 tuning curves and the trim table, bench osc at tt) and `docs/pump_acq_ss.png` (the acquisition
from 1 % fast, bench pump at ss) are copied from ci-8ea3's run folders; `docs/osc_tuning_sch_ext.png`
(schematic and extraction) is of the development runs named above; `docs/vco_core_layout.png` is
the drawn core (`make layout-png`).

### Run times and each bench's minutes (R12, review V5)
`.ci/run` took 64 min 45 s in ci-8ea3 (66 min 30 s in ci-e015, 100 min 6 s in ci-f11e): setup,
layout, extraction and pytest about a minute, sign-off's spec check 3668 s, its faults 106 s, the
drawn core's own check about 1.5 minutes. signoff runs eight bench runs side by side on 8 cores,
and each ngspice run takes one of the machine's slots (one a core, `benches/spiloc_slots.py`).
Each run's time below is from its folder in ci-8ea3 (`build/signoff/spiloc/spec/BENCH/CORNER/`:
from `command.log.cmd` written to `command.log` finished), and each bench's `minutes` (its
time-out a run, in `signoff/spiloc.toml` and `signoff/osc_core.toml`) is at least twice its
longest run:

| bench | runs in ci-8ea3 | longest run | minutes |
|---|---|---|---|
| osc | 5.3 / 5.3 / 5.0 min at tt / ss / ff; the 12 crossings of rows *_pvt 3.3 to 6.7 min | 6.7 | 40 |
| gate | 28.5 / 26.3 / 26.7 min at tt / ss / ff | 28.5 | 120 |
| loop | 11.8 / 10.8 / 14.8 min at tt / ss / ff | 14.8 | 90 |
| pump | nominal 5.2 / 10.0 / 5.6 min at tt / ss / ff; 20 mismatch samples at tt 4.3 to 12.8 min | 12.8 | 90 |
| model | ss 12.9 to 17.1 min at 121.9 to 128.1 MHz (the jitter budget); tt and ff 4.8 to 13.1; at 100 and 150 MHz 3.0 to 6.6 | 17.1 | 50 |
| logic | 2.1 min; the five planted faults' reruns of it 106 s in all | 2.1 | 10 |
| flow | 9.6 min | 9.6 | 20 |
| core (osc_core) | about 1 min a corner (the drawn core's check, 63 s for its three runs) | 1.1 | 20 |

## Status

This round: the open issues on the trim after a START, the tuning range at the crossings of
supply and temperature, and three documents' figures. **ci-8ea3** (above) is the check of this
round's code: exit 0 in 64 min 45 s, spiloc SIGNOFF OPEN with only no_runt open (26 of 27 items),
faults 5 of 5, osc_core SIGNOFF PASS.
- The trim after a START: `spiloc_seq` now waits AMP_DROP = 64 REF/2 cycles at AMP 0 before a
  START's (or a REF gap's) first amplitude sample, so the hold takes AMP 0's settled amplitude
  (`benches/cells/start_trim_step.sp` at tt and ff: RISING 1, where the old timing gave 0); bench
  logic's detector model follows the header with its 160 ns filter and checks the code every trim
  keeps. The power-up path is unchanged (lock_time above).
- The range at the crossings: rows range_low_pvt, range_high_pvt and band_overlap_pvt run bench
  osc at 1.71 / 1.89 V and -40 / 125 C at every corner; the bank's units are sized by bit and the
  fixed MIM re-centres the bands, the layout redrawn (osc_core SIGNOFF PASS).
- Row no_runt stays open at ss after three recorded attempts (`docs/failures.md`); the output
  path's review (B1 to B5) is not answered in this tree.
- `signoff run signoff/spiloc.toml --release` was not run: a release allows no open item, and
  `signoff/pending` holds open rows (no_runt at ss, the review's V1 to V4 and B1 to B5, the stretch
  rows); the limits copy is locked, so no row is written out_of_reach.

## Tools this project needs
- `signoff` (the machine's tested sign-off command, on PATH): it judges every row of the
  specification through `signoff/spiloc.toml`. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending`, which is not a sign-off.
- `ngspice` (45, with XSPICE and d_cosim), the SKY130 kit under `$PDK_ROOT`, `openvaf` (the
  behavioural oscillator), Verilator with `verilator_coverage` (the logic's bench and, through
  `ngspice vlnggen`, the logic in the behavioural loop), GNU make, and Python 3 with numpy, scipy,
  matplotlib and pytest (installed into `.venv` by the Makefile from `requirements.txt`).
- For the logic's flow (bench `flow`): Yosys with read_slang, OpenROAD and the OpenROAD flow
  scripts in `$FLOW_HOME` (platform sky130hd), Magic, Netgen, and a Python (`$PYTHON_EXE`) with
  the klayout module for the layout's picture. The flow's own `make lvs` fails as installed, so
  the bench runs Magic's extraction and Netgen itself (`flow/lvs_extract.tcl`).

## Commands
On a fresh machine these set everything up:
- `make test`: the drawn core's layout and its merged extraction (`make extract`), the pytest
  cases (`tests/`), then `signoff run signoff/spiloc.toml`, every bench at every corner, the five
  planted faults and the lock check, and `signoff run signoff/osc_core.toml`. `.ci/run` installs what these use and
  calls `make test`.
- `make loop`: the whole transistor loop at tt (`signoff sim signoff/spiloc.toml loop --corner
  tt`) and its lock plot `docs/loop_lock_tt.png`.
- `make osc`: the oscillator bench at tt (tuning curves, `docs/osc_tuning_tt.png`).
- `make flow`: the logic through the OpenROAD flow, DRC, LVS and timing (bench `flow`) in
  `build/flow`, and its picture `docs/ctrl_layout.png`.
- `make extract`: the drawn core's own extraction, flattened with parallel fingers merged
  (`layout/extract_core.tcl`), the netlist every bench simulates, and its capacitance beside
  signoff's own extraction's (`layout/cap_total.py`, at most 1 % apart).
- `make band-tables`: the oscillator bench at every corner, its band tables copied into
  `tests/cases/band_table_*.csv` for the logic bench's band-search cases.
- Any bench at one corner: `make sim BENCH=loop CORNER=ss` (BENCH one of loop, osc, gate, pump,
  model, logic, flow; optional `AT=fref_mhz=125` and `J=2`) runs `signoff sim signoff/spiloc.toml BENCH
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
| `model` (`benches/model.py`) | measures Icp, the filter, the core's control network, the band table and KVCO at the corner, runs `model/phase.cir`, the jitter budget `model/budget.py` (at ss), the supply ripple's jitter (the oscillator's pushing at 10 MHz and the pump's supply coupling, supply_dj_ps), and the behavioural cold start `model/loop.cir` with the logic in d_cosim, with R7's and S2's cases | bw_mhz, peaking_db, rj_ps, lock_us, locked, cal_fail, supply_dj_ps |
| `gate` (`benches/gate.py`) | buffer, core (the extraction), coil and bias on transistors, OEN, CLR, PD and AMP driven as the logic drives them: a cold start from a 1 us supply ramp with the retimer in either state, the 1.9 us wake and power-down exit, power-down entry and short enables at AMP 0 and at the kept code, and the G1 sweep, by restarting recorded states: the latches' data (the synchroniser and the master latch) switched from -60 to +10 ps of CP's fall in 2 ps steps, and the synchroniser alone over a whole period (the map) | pulse_frac (and each case's), g1_margin_ps, gated_crossings, g2_crossings, pd_current_ma |
| `logic` (`benches/logic.py`) | the Verilator bench `tb/spiloc_tb.sv` of `rtl/` with its analog model, directed cases and assertions, and line coverage; a case that fails its expectation but is kept as a listed miss is counted in `known_misses` and named, and fails nothing | failures, line_cov_pct |
| `flow` (`benches/flow.py`) | `spiloc_ctrl` through the OpenROAD flow on sky130hd (`flow/config.mk`, the SDC `flow/spiloc_ctrl.sdc` naming every clock and crossing), OpenSTA on the routed design at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, Magic DRC, Magic extraction and Netgen LVS, the layout's picture | setup_slack_ns, hold_slack_ns, drc_errors, lvs_errors, electrical_violations |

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
logic; `tb/` its bench and d_cosim wrapper; `flow/` the logic's OpenROAD flow (configuration, SDC,
its STA, DRC and LVS scripts, the picture); `layout/` the oscillator core's Magic script and its
extraction; `signoff/` the
locked limits copies, `spiloc.toml` and `pending`; `tests/` pytest, its inputs in `tests/cases/`
and the planted faults in `tests/faults/`; `docs/` the review table (`review.md`), design failures
(`failures.md`), datasheet and plots.
