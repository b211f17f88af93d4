# SPILOC datasheet (first cut)

4.0 GHz integer-N clock synthesizer IP for SKY130 (1.8 V). This sheet gives each figure with
where it comes from: **schematic** (the transistor netlists of `cells/`, simulated by the project's
benches through `signoff`), **model** (the behavioural model, not built yet) or **extraction**
(the drawn oscillator core, not drawn yet). Runs are named as in the README's table
(osc-1221, loop-1221: `signoff sim` on 2026-12-21).

## Operating conditions (the specification's)
| | min | typ | max |
|---|---|---|---|
| supply VDD | 1.71 V | 1.8 V | 1.89 V |
| temperature | -40 C | 25 C | 125 C |
| reference, through 50 ohm | 121.9 MHz | 125 MHz | 128.1 MHz |
| output, N = 32 | 3.9 GHz | 4.0 GHz | 4.1 GHz |

## Pins of `spiloc_top` (analog top; the logic that drives the controls is not built yet)
VDD VSS; REF (in, 50 ohm driven); PD, RSTB, EN, HOLD, PRESET, ICP1..0, AMP4..0, BAND3..0, OEN,
CLR, DETCLK, SAMPLE (1.8 V CMOS controls, from the logic); CLKP CLKN (out, CMOS clock, 100 fF a
side); FB, FB8 (out, f/32 and f/8 to the logic); RISING, GATED (out, to the logic); VCTRL (filter
node); TP TN (tank, for probes only).

## Figures
| figure | value | source |
|---|---|---|
| tuning range, all 16 bands, VCTRL 0.4 to 1.4 V | 3.601 to 4.430 GHz tt; 3.370 to 4.197 ss; 3.845 to 4.672 ff | schematic, osc-1221 |
| least band overlap (share of the narrower span) | 0.43 (ss) | schematic, osc-1221 |
| KVCO at the lock point, tt | 104.6 MHz/V | schematic, loop-1221 |
| lock from preset codes, about 40 reference cycles | locked at tt (24.4 ps, 32 ppm over the last 8 cycles), ss (5.1 ps, -37 ppm), ff (11.7 ps, 28 ppm) | schematic, loop-1221 and loop-ff-1221 |
| supply power, locked, output into 100 fF a side | 27.6 mW tt, 24.1 mW ss, 31.9 mW ff | schematic, loop-1221 and loop-ff-1221 |
| oscillator core at the kept AMP code, tt | 14.4 mW | schematic, osc-1221 |
| peak gate-to-channel voltage in the core | 2.3 to 2.8 V (stretch limit 1.95 V: missed) | schematic, osc-1221 |
| jitter, spur, static phase error, bandwidth, peaking, lock time | not measured yet | model and pump bench pending |
| frequency and amplitude shift by extraction | not measured yet | extraction pending |
