# SPILOC datasheet

4.0 GHz integer-N clock synthesizer IP for SKY130 (1.8 V). Each figure says where it comes from:
**schematic** (the transistor netlists of `cells/`, simulated by the project's benches through
`signoff`), **model** (the phase-domain loop `model/phase.cir`, the jitter budget
`model/budget.py` or the behavioural loop `model/loop.cir` with the logic in d_cosim, all fitted
on the schematic at the corner) or **extraction** (the drawn oscillator core: a later issue, so no
figure here is from extraction yet). Runs: ci-1222 is `signoff run signoff/spiloc.toml` of the CI
check on 2026-12-22 (see the README). Corners: tt (1.8 V, 25 C), ss (1.71 V, 125 C, res and cap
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
| KVCO at the lock point | 104 to 108 MHz/V tt, 112 to 132 ss, 105 to 114 ff | schematic, bench model, ci-1222 |
| closed-loop bandwidth (nine corner and reference cases) | 2.83 to 3.48 MHz | model, ci-1222 |
| peaking | 0.72 to 1.17 dB | model, ci-1222 |
| bandwidth and peaking at loop gain x0.5 | 1.41 to 1.69 MHz, at most 1.89 dB | model, ci-1222 |
| bandwidth and peaking at loop gain x2 | 5.63 to 6.70 MHz, at most 1.41 dB | model, ci-1222 |
| phase margin, crossover | 62 to 68 deg, 1.9 to 2.2 MHz | model, ci-1222 |
| integrated random jitter, 10 kHz to 50 MHz, ss | 0.51 to 0.53 ps (pump and PFD 0.41, dividers and REF receiver 0.27, oscillator 0.13, filter 0.10 at 125 MHz) | model, ci-1222; plot `docs/phase_noise_ss.png` |
| reference spur, ss | -72.7 dBc | schematic (PFD, pump, filter) with the fitted gain, bench pump, ci-1222 |
| static phase error, settled, no mismatch | within +-9.4 ps at every corner, VCTRL 0.4 to 1.4 V | schematic, bench pump, ci-1222 |
| static phase error over mismatch | mean +9.3 ps, sigma 30.8 ps over 20 samples at tt, 3 sigma -83 to +102 ps: **not met** (limit +-30 ps) | schematic, bench pump, ci-1222 |
| cold start to lock, both calibrations | 8.6 to 10.3 us | model with the logic, ci-1222; plot `docs/model_lock_tt.png` |
| unreachable reference (100, 150 MHz) | CAL_FAIL set, LOCK never high, every corner | model with the logic, ci-1222 |
| lock from preset codes, about 40 reference cycles | locked at tt, ss and ff | schematic, whole loop, bench loop, ci-1222; plot `docs/loop_lock_tt.png` |
| model against transistors, 100 ps reference step | 3.8 % tt, 4.1 % ss, 6.0 % ff of the peak | schematic and model, bench loop, ci-1222 |
| supply power, locked, output into 100 fF a side | 26.4 mW tt, 22.7 mW ss, 30.8 mW ff | schematic, bench loop, ci-1222 |
| oscillator core at the kept AMP code | 12.9 mW tt, 11.4 ss, 14.7 ff | schematic, bench osc, ci-1222 |
| peak gate-to-channel voltage in the core | 2.36 V tt, 2.15 ss, 2.56 ff (stretch limit 1.95 V: missed) | schematic, bench osc, ci-1222 |
| logic | 0 failures of bench logic, 98.4 % line coverage | RTL, bench logic, ci-1222 |
| frequency and amplitude shift by extraction | not measured yet | extraction is a later issue |
| jitter added by supply ripple | not measured yet | later issue |
