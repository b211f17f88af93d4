# SPILOC datasheet

4.0 GHz integer-N clock synthesizer IP for SKY130 (1.8 V). Each figure says where it comes from:
**schematic** (the transistor netlists of `cells/`, simulated by the project's benches through
`signoff`), **model** (the phase-domain loop `model/phase.cir`, the jitter budget
`model/budget.py` or the behavioural loop `model/loop.cir` with the logic in d_cosim, all fitted
on the schematic at the corner) or **extraction** (the drawn oscillator core: a later issue, so no
figure here is from extraction yet). Run ci-1089 is `signoff run signoff/spiloc.toml` of the CI check on a
clean clone of commit 1089c0b, 2026-12-22 (README). Corners: tt (1.8 V, 25 C), ss (1.71 V, 125 C, res and cap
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
in `rtl/README.md`.

## Modes
| mode | how | what the IP does |
|---|---|---|
| power-down | CTRL.PD = 1 (acts from pclk, with or without REF) | output gated first (OEN low, retimed on the oscillator clock), then GATED, then CLR and the analog powered down |
| start-up | CTRL.PD = 0 or reset released | WAKE (bias and oscillator on, 100 REF/2 cycles), amplitude trim at band 8, band search, loop closure; LOCK when the f/8 count matches over 4 windows |
| locked | after start-up | LOCK high; lock lost with REF present re-closes or searches again (S2) |
| hold | CTRL.HOLD = 1 (waits for LOCKED) | pump off, VCTRL held, every state and code flop frozen |
| loss of reference | no REF edge in 16 FB cycles, or the pclk watchdog | LOR high, pump held, LOCK low; on REF's return the loop counts with VCTRL held and re-closes or searches |
| failed calibration | target beyond every band's reach | CAL_FAIL high, loop open, LOCK never high |
| manual | CTRL.MANUAL = 1 | BAND and AMP from their registers |

## Figures
| figure | value | source |
|---|---|---|
| tuning range, 16 bands, VCTRL 0.4 to 1.4 V | 3.609 to 4.384 GHz tt; 3.377 to 4.147 ss; 3.853 to 4.628 ff | schematic, bench osc, ci-1089 |
| least band overlap (share of the narrower span) | 0.547 tt, 0.494 ss, 0.593 ff | schematic, bench osc, ci-1089 |
| KVCO at the lock point | 104 to 109 MHz/V tt, 112 to 133 ss, 105 to 114 ff | schematic, bench model, ci-1089 |
| closed-loop bandwidth (nine corner and reference cases) | 2.92 to 3.44 MHz | model, ci-1089 |
| peaking | 0.84 to 1.25 dB | model, ci-1089 |
| bandwidth and peaking at loop gain x0.5 | 1.45 to 1.73 MHz, at most 1.98 dB | model, ci-1089 |
| bandwidth and peaking at loop gain x2 | 5.33 to 6.51 MHz, at most 2.15 dB (ss, 128.1 MHz) | model, ci-1089 |
| phase margin, crossover | 58 to 64 deg, 1.8 to 2.2 MHz | model, ci-1089 |
| integrated random jitter, 10 kHz to 50 MHz, ss | 0.58 to 0.61 ps (pump 0.50, PFD 0.04, dividers and REF receiver 0.26, oscillator 0.13, filter 0.10 at 125 MHz) | model, ci-1089; plot `docs/phase_noise_ss.png` |
| reference spur, ss | -87.3 dBc | schematic (PFD, pump, filter) with the fitted gain, bench pump, ci-1089 |
| static phase error, settled, no mismatch | within +8.7 ps at every corner, VCTRL 0.4 to 1.4 V (tt +5.8 / +4.8 / +6.4, ss +1.9 / +3.3 / +1.9, ff +8.7 / +5.0 / +8.2 ps; + = FB late) | schematic, bench pump, ci-1089 |
| static phase error over mismatch | 20 samples at tt: 3 sigma -4.6 to +16.2 ps (mean +5.8, sigma 3.5) at each sample's worst point | schematic, bench pump, ci-1089 |
| cold start to lock, both calibrations | 8.6 to 10.3 us | model with the logic, ci-1089; plot `docs/model_lock_tt.png` |
| unreachable reference (100, 150 MHz) | CAL_FAIL set, LOCK never high, every corner | model with the logic, ci-1089 |
| lock from preset codes, about 40 reference cycles | locked at tt, ss and ff | schematic, whole loop, bench loop, ci-1089; plot `docs/loop_lock_tt.png` |
| model against transistors, 100 ps reference step | 6.7 % tt, 9.5 % ss, 4.5 % ff of the peak | schematic and model, bench loop, ci-1089 |
| supply power, locked, output into 100 fF a side | 26.7 mW tt, 23.0 mW ss, 31.1 mW ff | schematic, bench loop, ci-1089 |
| oscillator core at the kept AMP code | 12.9 mW tt, 11.4 ss, 14.7 ff | schematic, bench osc, ci-1089 |
| peak gate-to-channel voltage in the core | 2.36 V tt, 2.15 ss, 2.56 ff (stretch limit 1.95 V: missed) | schematic, bench osc, ci-1089 |
| logic | 0 failures of bench logic, 98.4 % line coverage | RTL, bench logic, ci-1089 |
| frequency and amplitude shift by extraction | not measured yet | extraction is a later issue |
| jitter added by supply ripple | not measured yet | later issue |
