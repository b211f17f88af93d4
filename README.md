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

RESULTS_TABLE

## Status

ISSUE_STATUS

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

PORTS_TABLE

## Layout of the project
`cells/` leaf blocks, top and coil; `benches/` command benches (`loop.py`, `osc.py`) and the
measurement module `spiloc_meas.py`; `model/` behavioural stand-ins (the model proper is not built
yet); `rtl/`, `tb/`, `flow/`, `layout/` (not built yet); `signoff/` the locked limits copy,
`spiloc.toml` and `pending`; `tests/` pytest with its inputs in `tests/cases/`; `docs/` the
review table (`review.md`), design failures (`failures.md`), datasheet and plots.
