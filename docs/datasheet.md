# SPILOC datasheet

4.0 GHz integer-N clock synthesizer IP for SKY130 (1.8 V). Each figure says where it comes from:
**schematic** (the transistor netlists of `cells/`, simulated by the project's benches through
`signoff`), **model** (the phase-domain loop `model/phase.cir`, the jitter budget
`model/budget.py` or the behavioural loop `model/loop.cir` with the logic in d_cosim, all fitted
on the schematic at the corner) or **extraction** (the drawn oscillator core: a later issue, so no
figure here is from extraction yet). Run ci-50fd is `signoff run signoff/spiloc.toml` of the CI check on a
clean clone of commit 50fd0c5, 2026-12-23 (README). Corners: tt (1.8 V, 25 C), ss (1.71 V, 125 C, res and cap
high, coil +3 %), ff (1.89 V, -40 C, res and cap low, coil -3 %).

## Operating conditions (the specification's)
| | min | typ | max |
|---|---|---|---|
| supply VDD | 1.71 V | 1.8 V | 1.89 V |
| temperature | -40 C | 25 C | 125 C |
| reference, through 50 ohm | 121.9 MHz | 125 MHz | 128.1 MHz |
| output, N = 32 | 3.9 GHz | 4.0 GHz | 4.1 GHz |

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
| locked | after start-up | LOCK high; lock lost with REF present re-closes or searches again (S2) |
| recalibrate | CTRL.START = 1 | in every state but power-down the calibration restarts at once (a count in progress is dropped); refused in HOLD while HOLD stays set; CAL says which |
| hold | CTRL.HOLD = 1 (waits for LOCKED) | pump off, VCTRL held, every state and code flop frozen |
| loss of reference | no REF edge in 16 FB cycles, or the pclk watchdog | LOR high, pump held, LOCK low; on REF's return the loop counts with VCTRL held and re-closes or searches |
| failed calibration | target beyond every band's reach | CAL_FAIL high, loop open, LOCK never high |
| manual | CTRL.MANUAL = 1, then START (or power-up) | BAND and AMP from their registers; MANUAL, the overrides and ICP are taken when a calibration starts and held until the next, so a write while locked waits for the next calibration |

## Figures
| figure | value | source |
|---|---|---|
| tuning range, 16 bands, VCTRL 0.4 to 1.4 V | 3.609 to 4.384 GHz tt; 3.377 to 4.147 ss; 3.853 to 4.628 ff | schematic, bench osc, ci-50fd |
| least band overlap (share of the narrower span) | 0.547 tt, 0.494 ss, 0.593 ff | schematic, bench osc, ci-50fd |
| KVCO at the lock point | 104 to 109 MHz/V tt, 112 to 133 ss, 105 to 114 ff | schematic, bench model, ci-50fd |
| closed-loop bandwidth (nine corner and reference cases) | 2.92 to 3.44 MHz | model, ci-50fd |
| peaking | 0.84 to 1.25 dB | model, ci-50fd |
| bandwidth and peaking at loop gain x0.5 | 1.45 to 1.73 MHz, at most 1.98 dB | model, ci-50fd |
| bandwidth and peaking at loop gain x2 | 5.32 to 6.51 MHz, at most 2.15 dB (ss, 128.1 MHz) | model, ci-50fd |
| phase margin, crossover | 58 to 64 deg, 1.8 to 2.2 MHz | model, ci-50fd |
| integrated random jitter of the IP, 10 kHz to 50 MHz, ss | 0.532 / 0.545 / 0.561 ps at 121.9 / 125 / 128.1 MHz (at 125 MHz: pump 0.45, its servo 0.04, PFD 0.04, dividers and REF receiver 0.26, oscillator 0.13, filter 0.10) | model, ci-50fd; plot `docs/phase_noise_ss.png` |
| the same with a reference of -150 dBc/Hz (the reference's noise is the system's, not the IP's) | 0.544 / 0.557 / 0.572 ps | model, ci-50fd |
| reference spur, ss | -87.1 dBc (worst of VCTRL 0.4, 0.9, 1.4 V) | schematic (PFD, pump, filter) with the fitted gain, bench pump, ci-50fd |
| static phase error, settled, no mismatch | within +7.7 ps at every corner, VCTRL 0.4 to 1.4 V (tt +5.2 / +4.3 / +5.8, ss +1.1 / +2.8 / +1.2, ff +7.7 / +4.8 / +7.7 ps; + = FB late) | schematic, bench pump, ci-50fd |
| static phase error over mismatch | 20 samples at tt: 3 sigma +0.7 to +15.5 ps (mean +8.1, sigma 2.5) at each sample's worst point | schematic, bench pump, ci-50fd |
| static phase error of the whole transistor loop, settled, tt | +7.8 ps from the preset codes, +5.1 ps from the lock point (214 cycles) | schematic, whole loop, `benches/loop_settle.py` on commit beeaba8, 2026-12-23 (outside CI) |
| acquisition from the oscillator 1 % fast, ss | 2.18 us to within 30 ps and 100 ppm (behavioural model 2.37 us) | schematic (PFD, pump, filter) with the fitted gain, bench pump, ci-50fd; plot `docs/pump_acq_ss.png` |
| phase detector | tri-state: holds UP or DN from its clock's edge until reset; mean UP - DN duty +0.450 / -0.453 with FB 5 % slow / fast at tt (+0.400 / -0.406 at ss); on-time 242 / 321 / 186 ps at tt / ss / ff | schematic, `benches/cells/pfd_freq.sp` and `pfd_ontime.sp`, runs of 2026-12-23 |
| cold start to lock, both calibrations | 10.5 to 11.4 us | model with the logic, ci-50fd; plot `docs/model_lock_tt.png` |
| unreachable reference (100, 150 MHz) | CAL_FAIL set, LOCK never high, every corner | model with the logic, ci-50fd |
| lock from preset codes, about 40 reference cycles | locked at tt, ss and ff | schematic, whole loop, bench loop, ci-50fd; plot `docs/loop_lock_tt.png` |
| model against transistors, 100 ps reference step | 6.3 % tt, 9.1 % ss, 4.1 % ff of the peak; first fall below 10 ps 133.5 / 138.9 / 115.8 ns (model 127.8 / 126.5 / 113.4 ns) | schematic and model, bench loop, ci-50fd |
| supply power, locked, output into 100 fF a side | 26.7 mW tt, 23.0 mW ss, 31.1 mW ff | schematic, bench loop, ci-50fd |
| oscillator core at the kept AMP code | 12.9 mW tt, 11.4 ss, 14.7 ff | schematic, bench osc, ci-50fd |
| peak gate-to-channel voltage in the core | 2.36 V tt, 2.15 ss, 2.56 ff (stretch limit 1.95 V: missed) | schematic, bench osc, ci-50fd |
| logic | 0 failures of bench logic (one expectation kept as a listed miss), 98.49 % line coverage | RTL, bench logic, ci-50fd |
| frequency and amplitude shift by extraction | not measured yet | extraction is a later issue |
| jitter added by supply ripple | not measured yet | later issue |
