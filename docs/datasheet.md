# SPILOC datasheet

4.0 GHz integer-N clock synthesizer IP for SKY130 (1.8 V). Each figure says where it comes from:
**schematic** (the transistor netlists of `cells/`, simulated by the project's benches through
`signoff`), **model** (the phase-domain loop `model/phase.cir`, the jitter budget
`model/budget.py` or the behavioural loop `model/loop.cir` with the logic in d_cosim, all fitted
on the schematic or the extraction at the corner) or **extraction** (the drawn oscillator core,
`layout/spiloc_vco_core.tcl`, in the project's own Magic extraction, capacitance only, with
parallel fingers merged (`layout/extract_core.tcl`, `make extract`: 69 MOS instances where
signoff's own extraction has 455, the same 2430.8 fF), beside the other cells' schematics: the
core in every bench). Run ci-8ea3 is the CI check, `.ci/run` on a clean clone of commit 8ea380a
(HOME empty, CI=true, 8 cores), 2026-12-25 (README): `signoff run signoff/spiloc.toml` SIGNOFF
OPEN (spec 26 of 27 items in 3668 s, only no_runt open; faults 5 of 5), `signoff run
signoff/osc_core.toml` SIGNOFF PASS, exit 0, 64 min 45 s in all, on the drawn core whose bank units
are sized by bit. Figures from a development run name it. Corners: tt (1.8 V, 25 C), ss (1.71 V, 125 C, res and cap
high, coil +3 %), ff (1.89 V, -40 C, res and cap low, coil -3 %).

## Operating conditions (the specification's)
| | min | typ | max |
|---|---|---|---|
| supply VDD | 1.71 V | 1.8 V | 1.89 V |
| temperature | -40 C | 25 C | 125 C |
| reference, through 50 ohm | 121.9 MHz | 125 MHz | 128.1 MHz |
| reference edges, 0 to VDD from 50 ohm, 10-90 % | | 300 ps | |
| output, N = 32 | 3.9 GHz | 4.0 GHz | 4.1 GHz |

The reference's edge is part of the operating conditions: `spiloc_pfd` delays its FB path to match
REF's 300 ps 10-90 % ramp (its header), and the static phase error follows that edge. The static
phase figures below hold at 300 ps; a reference with 100 ps or with 1 ns edges fails the static
phase row (tt, VCTRL 0.9 V, pump and detector on the real bias: development runs reported with
the project's issue on the reference's edges, not a committed deck; no bench of the project sweeps
REF's edge).

## Pins of `spiloc_top` (analog top) and `spiloc_ctrl` (logic)
Analog top: VDD VSS; REF (in, 50 ohm driven); PD, RSTB, EN, HOLD, PRESET, ICP1..0, AMP4..0,
BAND3..0, OEN, CLR, DETCLK, SAMPLE (1.8 V CMOS controls, from the logic); CLKP CLKN (out, CMOS
clock, 100 fF a side); FB, FB8 (out, f/32 and f/8 to the logic); REFO (out, the received REF to
the logic); RISING, GATED (out, to the logic); VCTRL (filter node); TP TN (tank, probes only).
Logic: rst_n, pclk and the register port (PSEL PENABLE PWRITE PADDR[3:0] PWDATA[7:0]
PRDATA[7:0]); LOCK, LOR, CAL_FAIL flags; the analog controls above. Registers and their fields are
in `rtl/README.md`: CTRL (PD, HOLD, START, MANUAL); BAND and AMP (write: the override; read:
the code in use) and ICP (as written); read-only CAL (MANUAL and ICP in force, START pending or
refused), and BAND_W and AMP_W (the overrides as written).

## Modes
| mode | how | what the IP does |
|---|---|---|
| power-down | CTRL.PD = 1 (acts from pclk, with or without REF) | output gated first (OEN low, retimed on the oscillator clock), then GATED, then CLR and the analog powered down |
| start-up | CTRL.PD = 0 or reset released | WAKE (bias and oscillator on, 100 REF/2 cycles), amplitude trim at band 8, band search, loop closure; LOCK when the f/8 count matches over 4 windows |
| locked | after start-up | LOCK high. LOCK is a frequency count: the f/8 count within one count in 128 of its target over 4 windows (0.78 %), not a phase test. Lock lost with REF present re-closes or searches again (S2), but a loop railed within 0.78 % of the target, as after a large temperature change since calibration, keeps LOCK high and is not searched again; CTRL.START recalibrates |
| recalibrate | CTRL.START = 1 | in every state but power-down the calibration restarts at once (a count in progress is dropped): AMP 0 for 64 REF/2 cycles (1.02 us at 125 MHz) while the header settles, then the amplitude trim and the rest as at start-up; refused in HOLD while HOLD stays set; CAL says which |
| hold | CTRL.HOLD = 1 (waits for LOCKED) | pump off, VCTRL held, every state and code flop frozen |
| loss of reference | no REF edge in 16 FB cycles, or the pclk watchdog | LOR high, pump held, LOCK low; on REF's return the loop counts with VCTRL held and re-closes or searches |
| failed calibration | target beyond every band's reach | CAL_FAIL high, loop open, LOCK never high |
| manual | CTRL.MANUAL = 1, then START (or power-up) | BAND and AMP from their registers; MANUAL, the overrides and ICP are taken when a calibration starts and held until the next, so a write while locked waits for the next calibration |

## Figures
| figure | value | source |
|---|---|---|
| tuning range, 16 bands, VCTRL 0.4 to 1.4 V | 3.604 to 4.377 GHz tt; 3.398 to 4.213 ss; 3.774 to 4.482 ff; over the crossings of 1.71 and 1.89 V with -40 and 125 C, the low end at most 3.868 GHz (ff, 1.71 V, -40 C) and the high end at least 4.131 GHz (ss, 1.89 V, 125 C) | extraction, bench osc, ci-8ea3 (every corner's own conditions and the 12 crossings); plots `docs/osc_tuning_tt.png`, `docs/osc_amp_trim_tt.png` |
| least band overlap (share of the narrower span) | 0.531 tt, 0.465 ss, 0.580 ff; at least 0.412 over the crossings (ss, 1.89 V, 125 C) | extraction, bench osc, ci-8ea3 |
| KVCO at the lock point | 110 to 127 MHz/V tt, 98 to 130 ss, 98 to 114 ff | extraction, bench model, ci-8ea3 |
| closed-loop bandwidth (nine corner and reference cases) | 2.60 to 3.55 MHz | model on the extraction, ci-8ea3 |
| peaking | 0.77 to 1.28 dB | model, ci-8ea3 |
| bandwidth and peaking at loop gain x0.5 | 1.27 to 1.74 MHz, at most 2.04 dB | model, ci-8ea3 |
| bandwidth and peaking at loop gain x2 | 4.93 to 6.58 MHz, at most 1.75 dB | model, ci-8ea3 |
| phase margin, crossover | 60 to 65 deg | model, ci-8ea3 |
| integrated random jitter of the IP, 10 kHz to 50 MHz, ss | 1.144 / 1.097 / 1.041 ps at 121.9 / 125 / 128.1 MHz (at 125 MHz: pump and PFD 0.43, dividers and REF receiver 0.25, oscillator 0.97, filter 0.09) | model on the extraction, ci-8ea3; plot `docs/phase_noise_ss.png` |
| the same with a reference of -150 dBc/Hz (the reference's noise is the system's, not the IP's) | 1.102 ps at 125 MHz | model, ci-8ea3 |
| reference spur, ss | -86.5 dBc (worst of VCTRL 0.4, 0.9, 1.4 V) | schematic (PFD, pump, filter) with the gain fitted on the extraction, bench pump, ci-8ea3 |
| static phase error, settled, no mismatch | within +7.7 ps at every corner, VCTRL 0.4 to 1.4 V (tt +5.2 / +4.1 / +5.8, ss +0.9 / +2.7 / +1.2, ff +7.7 / +4.6 / +7.6 ps; + = FB late), measured with REF's 300 ps edges and an ideal FB source with 80 ps 10-90 % edges; `spiloc_div_cmos` drives FB with 68 / 81 / 57 ps edges (tt / ss / ff), estimated to move these by about +3.4 / -0.3 / +6.4 ps (`signoff/pending`, pfd-fb_edge_skew; not run in the whole loop) | bench pump, ci-8ea3 |
| static phase error over mismatch | 20 samples at tt: 3 sigma +0.6 to +15.5 ps (mean +8.1, sigma 2.5) at each sample's worst point, with REF's 300 ps edges and the ideal FB source's 80 ps edges (the divider's own 68 ps at tt: about +3.4 ps more, pfd-fb_edge_skew's estimate) | bench pump, ci-8ea3 |
| static phase error of the whole transistor loop, settled, tt | +7.8 ps from the preset codes, +5.1 ps from the lock point (214 cycles) | schematic, whole loop, `benches/loop_settle.py` on commit beeaba8, 2026-12-23 (outside CI) |
| acquisition from the oscillator 1 % fast, ss | 2.11 us to within 30 ps and 100 ppm (behavioural model 2.31 us) | bench pump, ci-8ea3; plot `docs/pump_acq_ss.png` |
| phase detector | tri-state: holds UP or DN from its clock's edge until reset; mean UP - DN duty +0.450 / -0.453 with FB 5 % slow / fast at tt (+0.400 / -0.406 at ss); on-time 242 / 321 / 186 ps at tt / ss / ff | schematic, `benches/cells/pfd_freq.sp` and `pfd_ontime.sp`, runs of 2026-12-23 |
| cold start to lock, both calibrations | 13.5 to 15.5 us (the amplitude trim gives a code 512 ns) | model with the logic, ci-8ea3; plot `docs/model_lock_tt.png` |
| unreachable reference (100, 150 MHz) | CAL_FAIL set, LOCK never high, every corner | model with the logic, ci-8ea3 |
| lock from preset codes, about 40 reference cycles | locked at tt, ss and ff | whole loop with the extraction, bench loop, ci-8ea3; plot `docs/loop_lock_tt.png` |
| model against transistors, 100 ps reference step | 4.4 % tt, 9.6 % ss, 3.8 % ff of the peak | whole loop with the extraction and model, bench loop, ci-8ea3 |
| supply power, locked, output into 100 fF a side | 19.2 mW tt, 16.7 mW ss, 23.4 mW ff | whole loop with the extraction, bench loop, ci-8ea3 |
| oscillator core at the kept AMP code | 5.46 mW tt, 4.45 ss, 7.50 ff (AMP 10 / 11 / 11) | extraction, bench osc, ci-8ea3 |
| peak gate-to-channel voltage in the core | 2.16 V tt, 2.00 ss, 2.37 ff (stretch limit 1.95 V: missed); up to 2.39 V over the crossings (ss, 1.89 V, -40 C, a development run of bench osc, 2026-12-25) | extraction, bench osc, ci-8ea3 |
| logic | 0 failures of bench logic (known_misses 0), 98.52 % line coverage; every amplitude trim, after a power-up, a START or a REF gap, keeps the detector share's code | RTL, bench logic, ci-8ea3 |
| frequency, span, KVCO and kept AMP code shift by extraction, by band and corner | bands 7.7 to 11.7 % lower, spans 0.66 to 0.75 of the schematic's, KVCO at band 8 155 -> 111 MHz/V tt, kept AMP 10 -> 11 ss (unchanged at tt and ff): `docs/extraction_shift.md` | schematic and extraction, bench osc at each corner's own conditions, runs of 2026-12-25 (benches/extraction_shift.py); plot `docs/osc_tuning_sch_ext.png` |
| drawn core | 28392 um2; drc, lvs and pex pass; range_margin_mhz 274 / 111 / 127 tt / ss / ff | `signoff run signoff/osc_core.toml` in ci-8ea3 (SIGNOFF PASS); plot `docs/vco_core_layout.png` |
| jitter added by 20 mV of 10 MHz supply ripple (stretch limit 1 ps: missed) | 5.28 to 6.14 ps tt, 4.70 to 5.39 ss, 6.26 to 7.21 ff over the three references; static pushing -344 to -414 MHz/V tt, -336 to -379 ss, -400 to -467 ff at the lock point | model with the oscillator's pushing at 10 MHz and the pump's supply coupling measured on the extraction and schematics, bench model, ci-8ea3 |
| output gating, shortest pulse while the retimed enable switches (row no_runt, at least 0.8 of the half period: missed at ss) | tt 0.860, ss 0 (every enable of G1's fine window cuts the first pulse), ff 0.871 | extraction (core) with the buffer and bias, bench gate, ci-8ea3 |
| output gating, clear and power-down | no output pulse with CLR high, GATED at 0.996 VDD or more when CLR rises; OEN to GATED at most 0.95 / 1.41 / 0.73 ns on enable and 0.83 / 1.61 / 0.81 ns on disable at tt / ss / ff; buffer current in power-down with the tank stopped 0.24 / 0.21 / 0.34 mA | bench gate, ci-8ea3 |
| the logic placed and routed (sky130hd) | 2490 instances at 48 %; setup slack +0.1076 ns (ss, 100 C, 1.60 V), hold +0.0320 ns (ff, -40 C, 1.95 V); DRC 0, LVS 0 (Magic and Netgen), slew, capacitance and fanout violations 0 | bench flow, ci-8ea3; plot `docs/ctrl_layout.png` |
