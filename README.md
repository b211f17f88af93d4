# SPILOC: a 4.0 GHz integer-N clock synthesizer IP on SKY130

SPILOC multiplies a 125 MHz reference (121.9 to 128.1 MHz accepted, through 50 ohm) by N = 32 to a
3.9 to 4.1 GHz differential clock, for a mixed-signal SoC whose multi-GHz logic needs lower jitter
than a ring oscillator gives. Its oscillator is a PMOS-only cross-coupled LC tank with a PMOS header
DAC, trimmed to the boundary of the current- and voltage-limited regimes, with a 4-bit band bank;
a tri-state phase detector, a current-steering charge pump with a replica amplifier and a
second-order filter close the loop. SystemVerilog logic (start-up, amplitude trim, band search,
lock, loss of reference, modes, registers) and a behavioural model come next (see "Status").
It runs from 1.8 V +-5 % over -40 to 125 C. The limits are the specification's (statement of work
and its locked limits file, copied at `signoff/spiloc.limits.toml`).

```
 REF 50 ohm -> [pfd: rx + tri-state PFD] -UP/DN-> [cp + replica] -> VCTRL -> [lf: R, C1, C2]
                  ^ FB                                                  |
  [div_cmos /8] <- [div_cml /2] <- [div_cml /2] <-AC- TP/TN [vco_core + coil] -AC-> [outbuf] -> CLKP/CLKN
   | FB8 (f/8)                                   AMP[4:0] BAND[3:0] ^      ^ OEN, CLR -> GATED
   +-> [logic, not built yet]                     RISING [ampdet] <- TP/TN
 [bias: constant-gm + start-up; IB_CP = k VDD/R; VB_VAR; VPRE] -> every analog block
```

## Results

Every row of the specification (locked in `signoff/spiloc.limits.toml`), with the figure measured
so far and the run that made it. Runs: **osc-1221** is `signoff sim signoff/spiloc.toml osc`
(all three corners) and **loop-1221** is `signoff sim signoff/spiloc.toml loop` (all three
corners), both on 2026-12-21 on the cells of this commit; its ff run stopped on a singular-matrix
warning that source stepping had cleared, so **loop-ff-1221** is `benches/loop.py` run by hand at ff
on signoff's ff header and netlist after the bench learned to accept a completed source stepping.
"Schematic" means the transistor netlists of `cells/`, not yet extracted. The CI run
(`signoff run`) remakes every figure.

| row | limit | figure | run, corner | status |
|---|---|---|---|---|
| range_low (osc.cover_low_ghz) | at most 3.9 GHz | 3.601 tt, 3.370 ss, 3.845 ff | osc-1221, schematic | met on the schematic; the extracted core is pending (layout not drawn) |
| range_high (osc.cover_high_ghz) | at least 4.1 GHz | 4.430 tt, 4.197 ss, 4.672 ff | osc-1221, schematic | met on the schematic; extraction pending |
| band_overlap (osc.overlap_frac) | at least 0.3333 | 0.484 tt, 0.429 ss, 0.534 ff | osc-1221, schematic | met on the schematic |
| jitter (model.rj_ps) | at most 1.5 ps, ss | | | pending: bench model not built |
| ref_spur (pump.spur_dbc) | at most -45 dBc, ss | | | pending: bench pump not built |
| static_phase (pump.spe_ps) | at most 30 ps | | | pending: bench pump not built (the pump cell's own deck gave +6 to +14 ps; not a sign-off figure) |
| bandwidth (model.bw_mhz) | 2 to 4 MHz | | | pending: bench model not built |
| peaking (model.peaking_db) | at most 2 dB | | | pending: bench model not built |
| lock_time (model.lock_us) | at most 25 us | | | pending: bench model and logic not built |
| power (loop.power_mw) | at most 36 mW, tt | 27.6 (24.1 at ss, for information) | loop-1221, tt | met |
| model_match (loop.step_error_pct) | at most 20 % | | | pending: the model's phase step comes with the model |
| lock_typical (loop.locked) | at least 1, tt | 1 (phase error 24.4 ps, frequency error 32 ppm over the last 8 cycles) | loop-1221, tt | met |
| lock_corners (loop.locked) | at least 1 | 1 tt (24.4 ps, 32 ppm), 1 ss (5.1 ps, -37 ppm), 1 ff (11.7 ps, 28 ppm) | loop-1221 (tt, ss); loop-ff-1221 (ff) | met on the schematic |
| cal_fail_flagged (model.cal_fail) | at least 1 | | | pending: needs the logic and the model |
| no_false_lock (model.locked) | at most 0 | | | pending: needs the logic and the model |
| no_runt (gate.pulse_frac) | at least 0.8 | | | pending: bench gate not built (the buffer's own deck gave 0.82 to 0.93; not a sign-off figure) |
| static_phase_mismatch (pump.spe_signed_ps) | -30 to 30 ps, 3 sigma | | | pending: bench pump not built |
| logic_failures (logic.failures) | 0 | | | pending: no logic yet |
| logic_coverage (logic.line_cov_pct) | at least 90 % | | | pending: no logic yet |
| flow_setup, flow_hold, flow_drc, flow_lvs, flow_electrical | 0 or better | | | pending: no logic yet |
| jitter_stretch (stretch) | at most 1.2 ps | | | pending: bench model not built |
| supply_jitter (stretch) | at most 1 ps | | | pending: bench model not built |
| oxide_stress (stretch, project's own) | at most 1.95 V | 2.546 tt, 2.322 ss, 2.776 ff | osc-1221, schematic | missed (stretch; listed in `signoff/pending`) |

Other figures of the same runs: KVCO at the lock point 104.6 MHz/V (tt, band 7, VCTRL preset
0.930 V, AMP code 7 kept by the trim); oscillator core 14.4 mW at the kept code (tt, osc-1221);
worst step/span of adjacent bands 0.532 tt, 0.587 ss, 0.482 ff (R3: at most 0.62); largest
forward junction bias 0.13 V tt, 0.10 V ss, 0.17 V ff (R10).

Plots: `docs/loop_lock_tt.png` (lock transient, loop-1221 at tt) and `docs/osc_tuning_tt.png`
(tuning curves of the 16 bands, osc-1221 at tt).

Run times (R12), wall-clock on this machine with other runs beside them: bench `osc` 3 to
5 minutes a corner (four ngspice processes at once); bench `loop` 35 to 45 minutes a corner (fit
runs 6 to 13 minutes, the lock run 20 to 31 minutes). The whole `signoff run` of the CI check on a
clean clone took 2716 s with the three corners of each bench side by side on 8 cores. The loop
bench is over the plan's 10 minutes a run and stands in `signoff/pending` for it.

## Status

This is the first closure of the whole loop (the issue "The whole loop at typical"): every analog
leaf is first-cut transistors on kit devices, the loop bench fits the transistor oscillator at the
corner and runs the whole transistor loop from the preset codes, and the oscillator bench draws
the tuning curves of all 16 bands. Not built yet, and listed in `signoff/pending` with reasons:
the SystemVerilog logic and its bench and flow, the behavioural model (`model` bench), the pump
and gate benches, the drawn oscillator core, and every planted fault. `docs/review.md` says which
review findings are covered and which are not; `docs/failures.md` keeps each design failure met
so far with its cause and fix.

How the loop was closed: first on the behavioural stand-ins of `model/standin_cells.spice`
(`python3 benches/loop.py --standin vco_core,div_cml,...` locked at tt: phase error 4 ps,
frequency error 3 ppm), then with the transistor oscillator and stand-ins for the rest (locked:
12 ps, -62 ppm), then with every block but the amplitude detector as transistors (not locked: the
bias started in a wrong state; fixed), then all nine (not locked: an ngspice option, bypass, made
the varactor gates drift; removed), then all nine locked at tt, ss and ff. `docs/failures.md`
keeps what broke at each swap.

## Tools this project needs
- `signoff` (the machine's tested sign-off command, on PATH): it judges every row of the
  specification through `signoff/spiloc.toml`. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending`, which is not a sign-off.
- `ngspice` (45, with XSPICE), the SKY130 kit under `$PDK_ROOT`, GNU make, and Python 3 with
  numpy, scipy, matplotlib and pytest (installed into `.venv` by the Makefile from
  `requirements.txt`).

## Commands
On a fresh machine these two set everything up:
- `make loop`: the whole transistor loop at tt (bench `loop` through
  `signoff sim signoff/spiloc.toml loop --corner tt`): it fits the oscillator, runs about 40
  reference cycles from the preset codes, prints its figures (`locked`, phase and frequency error,
  `power_mw`) and writes the lock transient plot `docs/loop_lock_tt.png`.
- `make test`: the pytest cases (`tests/`), then `signoff run signoff/spiloc.toml`, every bench at
  every corner. `.ci/run` installs what these use and calls `make test`.
- `make osc`: the oscillator bench at tt (tuning curves, `docs/osc_tuning_tt.png`).

## Blocks and ports
One hand-written SPICE subcircuit a leaf under `cells/`, kit devices only, each device with the
reason for its size beside it; `cells/spiloc_top.spice` joins them with the coil model
`cells/spiloc_coil.spice` (a pi model, Q 10 at 4 GHz, scaled by the corner's `coil_l`).

| cell | ports (in order) | what | measured at tt by its helper's development deck (not kept; the cell's header gives the figures at three corners) |
|---|---|---|---|
| `spiloc_bias` | VDD VSS PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE | constant-gm (K = 4) with start-up; 20 uA sourced into each block's diode; IB_CP = VDD/(2 R) with R four filter-resistor units, so Icp R holds within +-4.9 % over corners (R1); VB_VAR = Vth + 0.29 V buffered; VPRE = VDD/2 | 0.46 mW |
| `spiloc_vco_core` | VDD VSS TP TN VCTRL VB_VAR AMP4..AMP0 BAND3..BAND0 PD | PMOS cross-coupled pair (2 x 128 um), PMOS header DAC (96 um base + 1/2/4/8/16 units of 4 um), nfet varactor slices AC-coupled through MIM, 4-bit bank of 48.6 fF MIM units switched by nfets | 11.6 mW at AMP 0, 14.7 mW at AMP 8 |
| `spiloc_coil` | TP TN CT | pi model, 2.0 nH, Q 10 at 4 GHz, L times `{coil_l}` | |
| `spiloc_div_cml` (twice) | VDD VSS INP INN OUTP OUTN IB PD | CML divide-by-2, AC-coupled input, 0.6 mA tails, 1 kohm loads | 2.1 mW each |
| `spiloc_div_cmos` | VDD VSS INP INN RSTB FB FB8 | CML-to-CMOS, TSPC /2 (FB8), two static /2 (FB), reset synchronised | 0.26 mW |
| `spiloc_pfd` | VDD VSS REF FB EN UP UPB DN DNB | Schmitt REF receiver (0.92/0.64 V) and a matched FB receiver, tri-state PFD of dynamic flops with a reset delay | 83 uW; on-time 230 ps |
| `spiloc_cp` | VDD VSS UP UPB DN DNB VCTRL IB ICP1 ICP0 HOLD PRESET VPRE | current-steering pump, Icp = 100 uA (1 + ICP), dummy held at VCTRL by a rail-to-rail buffer, replica servo of UP to DN | 0.19 mW beside Icp; mismatch under 0.9 % |
| `spiloc_lf` | VCTRL VSS | R 22 kohm (res_high_po) in series with C1 16.5 pF, and C2 0.69 pF (MIM) | 0.0105 mm^2 |
| `spiloc_ampdet` | VDD VSS TP TN CLK SAMPLE RISING IB | capacitively divided peak followers, hold capacitor with a threshold kick, preamplifier and StrongARM latch | 0.11 mW |
| `spiloc_outbuf` | VDD VSS INP INN OEN CLR CLKP CLKN GATED IB | AC-coupled CML stage, CML-to-CMOS, NAND/NOR gating and tapered drivers into 100 fF a side; OEN synchronised by two TSPC flops and retimed by C2MOS latches on the oscillator clock | 7.9 mW |

Changes to the plan's port table: `spiloc_outbuf` gains CLR (a static clear: forces the output
gated and GATED = 1 with no clock; held in power-down and at power-up) and GATED (the gated flag
that power-down waits for), from the second review's case 1; `spiloc_top` brings TP and TN out
for probes. Budget changes: the oscillator core draws 11.6 to 15 mW at tt where the plan said 6 mW
(with a Q 10, 2 nH coil the tank's 300 to 400 ohm cannot reach the regime boundary on less; see
`docs/failures.md`); the whole loop stays under its 36 mW row.

## Layout of the project
`cells/` leaf blocks, top and coil; `benches/` command benches (`loop.py`, `osc.py`) and the
measurement module `spiloc_meas.py`; `model/` behavioural stand-ins (the model proper is not built
yet); `rtl/`, `tb/`, `flow/`, `layout/` (not built yet); `signoff/` the locked limits copy,
`spiloc.toml` and `pending`; `tests/` pytest with its inputs in `tests/cases/`; `docs/` the
review table (`review.md`), design failures (`failures.md`), datasheet and plots.
