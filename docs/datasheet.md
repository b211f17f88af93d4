# SPILOC datasheet

4.0 GHz integer-N clock synthesizer IP for SKY130 (1.8 V). Each figure says where it comes from:
**schematic** (the transistor netlists of `cells/`, simulated by the project's benches through
`signoff`), **model** (the phase-domain loop `model/phase.cir`, the jitter budget
`model/budget.py` or the behavioural loop `model/loop.cir` with the logic in d_cosim, all fitted
on the schematic at the corner) or **extraction** (the drawn oscillator core: a later issue, so no
figure here is from extraction yet). Runs: a3 is the runs of benches pump, loop and model on this
commit's cells on 2026-12-22, and ci-1222 is `signoff run signoff/spiloc.toml` of the CI check on
2026-12-22, for benches osc and logic, whose cells and RTL are unchanged since (both in the
README). Corners: tt (1.8 V, 25 C), ss (1.71 V, 125 C, res and cap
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
| tuning range, 16 bands, VCTRL 0.4 to 1.4 V | 3.609 to 4.384 GHz tt; 3.377 to 4.147 ss; 3.853 to 4.628 ff | schematic, bench osc, ci-1222 |
| least band overlap (share of the narrower span) | 0.547 tt, 0.494 ss, 0.593 ff | schematic, bench osc, ci-1222 |
| KVCO at the lock point | 104 to 109 MHz/V tt, 112 to 133 ss, 105 to 114 ff | schematic, bench model, a3 |
| closed-loop bandwidth (nine corner and reference cases) | 2.92 to 3.45 MHz | model, a3 |
| peaking | 0.84 to 1.25 dB | model, a3 |
| bandwidth and peaking at loop gain x0.5 | 1.45 to 1.73 MHz, at most 1.97 dB | model, a3 |
| bandwidth and peaking at loop gain x2 | 5.34 to 6.53 MHz, at most 2.15 dB (ss, 128.1 MHz) | model, a3 |
| phase margin, crossover | 58 to 64 deg, 1.8 to 2.2 MHz | model, a3 |
| integrated random jitter, 10 kHz to 50 MHz, ss | 0.58 to 0.61 ps (pump 0.51, PFD 0.04, dividers and REF receiver 0.26, oscillator 0.13, filter 0.10 at 125 MHz) | model, a3; plot `docs/phase_noise_ss.png` |
| reference spur, ss | -81.8 dBc | schematic (PFD, pump, filter) with the fitted gain, bench pump, a3 |
| static phase error, settled, no mismatch | within +-5.2 ps at every corner, VCTRL 0.4 to 1.4 V (tt +1.2 / +0.4 / +3.6, ss -3.8 / -2.9 / -1.3, ff +2.4 / +0.9 / +5.2 ps) | schematic, bench pump, a3 |
| static phase error over mismatch | 20 samples at tt: 3 sigma -11.3 to +13.0 ps (mean +0.8, sigma 4.1; three runs read by their last 8 cycles, which bench pump's tail fit does not judge settled): the row has no value yet (limit +-30 ps, pending) | schematic, bench pump, a3 |
| cold start to lock, both calibrations | 8.6 to 10.3 us | model with the logic, a3; plot `docs/model_lock_tt.png` |
| unreachable reference (100, 150 MHz) | CAL_FAIL set, LOCK never high, every corner | model with the logic, a3 |
| lock from preset codes, about 40 reference cycles | locked at tt, ss and ff | schematic, whole loop, bench loop, a3; plot `docs/loop_lock_tt.png` |
| model against transistors, 100 ps reference step | 7.8 % tt, 10.1 % ss, 5.9 % ff of the peak | schematic and model, bench loop, a3 |
| supply power, locked, output into 100 fF a side | 26.7 mW tt, 23.0 mW ss, 31.1 mW ff | schematic, bench loop, a3 |
| oscillator core at the kept AMP code | 12.9 mW tt, 11.4 ss, 14.7 ff | schematic, bench osc, ci-1222 |
| peak gate-to-channel voltage in the core | 2.36 V tt, 2.15 ss, 2.56 ff (stretch limit 1.95 V: missed) | schematic, bench osc, ci-1222 |
| logic | 0 failures of bench logic, 98.4 % line coverage | RTL, bench logic, ci-1222 |
| frequency and amplitude shift by extraction | not measured yet | extraction is a later issue |
| jitter added by supply ripple | not measured yet | later issue |
