# SPILOC behavioural model

The plan is in "SPILOC architecture", section "Model". Built: `phase.cir`, `budget.py`, the
behavioural loop (`vco.va`, `ref.va`, `xspice_blocks.cir`, `loop.cir` with the logic in d_cosim,
run by `behav.py`), and the `model` bench (`benches/model.py`) that measures the loop's gain on
the blocks and runs both loops with it: the phase-domain one for bandwidth and peaking, the
behavioural one for lock time, cal_fail and no false lock (and R7's and S2's cases at 125 MHz).

## phase.cir: the linear phase-domain loop

Plain ngspice `.ac`; node voltages are phases in radians. It reads like the loop's equations:

| block | equation in the deck |
|---|---|
| detector and pump | `Gpump`: current Icp / (2 pi) per radian of phase error into VCTRL |
| filter `spiloc_lf` | `C2` from VCTRL, `R1` in series with `C1` |
| pump's output | `Cpump`: the idle pump's capacitance on VCTRL |
| core's VCTRL input | `Ccore` at the pin, `Rv` to the varactor node, `Cv` there (the local series R and MIM that keep the tank's second harmonic off the pump, L2, with the varactors) |
| oscillator | `Gvco` into 1 F: phase = 2 pi KVCO / s x V(varactor node) |
| divider | `Ediv`: 1/N, N = 32 |

The forward path is one subcircuit, used closed (`Xcl`, H = th_fb / th_ref) and open (`Xol`,
G = th_fb / th_err). It prints `bw_mhz` (closed-loop -3 dB), `peaking_db`, `fc_mhz` (open-loop
unity gain), `pm_deg`, and the same four at loop gain x0.5 and x2 (`bw_x0p5_mhz`, ...,
`pm_x2_deg`). Its own `.param` values are the first cut's; `ngspice -b model/phase.cir` runs them.

## Bench `model` (benches/model.py)

A signoff command bench (entry "model" in `signoff/spiloc.toml`, every leaf listed). At the
corner and reference frequency, on `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, one ngspice run a
step:

0. amp: the amplitude trim at BAND 8, VCTRL 0.9 V (the AMP code every later run holds);
1. band: the band nearest 32 x fref at VCTRL 0.9 V (bands 0 and 15, then those that 1/f^2 linear
   in the band code predicts, until the bracketing pair is measured; 4 to 5 band runs);
2. vctrl: that band at 0.5 .. 1.3 V, the lock VCTRL by interpolation;
3. kvco: the lock VCTRL -/+ 0.1 V, KVCO at the lock point;
4. pump: spiloc_bias feeding spiloc_cp (ICP code 1), VCTRL forced at the lock point: UP held on,
   then DN held on (.op), Icp their mean; the idle pump's capacitance (.ac);
5. lf: `benches/cells/lf_ac.sp` (spiloc_lf, .ac, R C1 C2 fitted in closed form);
6. core: spiloc_vco_core with its coil and the bias, .ac at the operating point of the lock: the
   admittance into VCTRL and the transfer to the varactor node (the node the varactors' drain and
   source share), fitted as Ccore, Rv, Cv: one RC section equivalent to the core's network
   (the core has two sections; the fit over 100 kHz .. 100 MHz is printed as core_fit_err_pct);
7. phase: a copy of `phase.cir` in the run folder with these values in its `.param` lines;
8. budget: `budget.py`, the pump's and the control path's random jitter (below);
9. behav: the behavioural cold start (`behav.run`, 30 us from power-down with the logic), filled
   with the figures above: the band table (the measured bands, with bands 7 and 8 added while
   fewer than 4 are measured, and the rest filled from 1/f^2 = a + b band fitted on them; the
   fit's error is printed as `band_fit_err_pct`), the lock band's curve (quadratic in VCTRL
   through the VCTRL points and the KVCO pair), the amplitudes of the trim sweep, Icp, the
   filter, the pump's and core's capacitance, the core's Rv and Cv, and VPRE. It prints
   `lock_us` (nan when LOCK never rose), `locked`, `cal_fail`, and what the run ended with;
10. events (fref 125 MHz only): R7's two cases (REF lost at 128.1 MHz and back at 121.9 MHz;
   HOLD written, REF stepped to 128.1 MHz, HOLD cleared) and S2's (REF stepped 121.9 -> 128.1
   MHz while locked), one behavioural run each: `r7_lost_ok`, `r7_hold_ok`, `s2_ok` (1 when the
   run ends in CAL_FAIL, or LOCKED at 32 x the new reference, within 25 us of the event) and
   their relock times. No locked row judges them.

It prints the rows' figures `bw_mhz` and `peaking_db`, the fit (`kvco_mhz_per_v`, `icp_ua`,
`icp_up_ua`, `icp_dn_ua`, `icp_r_v`, `r_kohm`, `c1_pf`, `c2_pf`, `fz_mhz`, `c_pump_pf`,
`c_core_pf`, `rv_kohm`, `cv_pf`, `core_fit_err_pct`, `band`, `vlock_v`, `amp_code`), `fc_mhz`,
`pm_deg` and the gain sweep. A reference that no band reaches (fref 100 or 150 MHz) prints
`in_reach = 0`, the band table's ends, the pump current and the filter, and runs the behavioural
cold start (rows cal_fail_flagged and no_false_lock). A run is the trim, about 12 oscillator
transients of 6 ns, a PFD transient, short DC, .ac and .noise runs and one behavioural run (about
70 s): about 4 minutes; at fref 125 MHz three more behavioural runs. At tt and 125 MHz the cold
start's plot is written as `model_lock.png` in the run folder.

What the behavioural loop holds and does not is listed in the bench's docstring; in short, not
held: the pump's pulsed gain and UP/DN mismatch, the gain's change from band to band, the
frequency's shift with the header code, the varactors' cycle-averaged capacitance, noise, supply
and temperature drift.

AMP code: the one the trim keeps (`spiloc_fit.trim_amp`, the sequencer's rule), found first. The
gain at lock cannot be read at a held code: the amplitude moves the frequency, so the band and the
lock VCTRL move along the band's curve with it (runs of the bench with `--amp N` at tt, 125 MHz,
2026-12-22: KVCO 126, 111, 94, 110, 106, 93 MHz/V at AMP 0, 4, 8, 12, 16, 31). `--amp N` holds a
code instead, as a check.

Not taken into either model yet: the pump's gain in its pulsed use (the DC Icp is used; the pump
helper's note `cp-gain_ss_1v4` says the effective gain falls at ss near 1.4 V), and the varactors'
capacitance averaged over the oscillation cycle (the .ac is at the DC operating point).

## budget.py: random jitter

The budget's method and its parts are in `budget.py`'s own description: pump and PFD (.noise,
gated by the on-time and folded from each harmonic of fref), the pump's servo, the filter's and
the core's resistors, the oscillator (impulse sensitivity from charge kicks, .noise at the
cycle's bias points, slow noise on the varactor gates and VB_VAR, header flicker) and the
dividers and REF receiver (second review, case 3), each through the loop's transfer functions.
Bench `model` calls `budget()` at ss only, the corner of the jitter rows, and prints `rj_ps`
(only when every source was computed) with its parts, and `phase_noise_by_source.png` (copied to
`docs/phase_noise_ss.png` by `make model`).

The pump at a real cycle's bias (design review, "Review of the logic and model round", M1). The
pump's servo (A1 buffers VCTRL onto VA1, RS to the dummy node; A2 integrates VDUM - VCTRL on CB,
S2, and sets the PMOS gate VBP) crosses over far below fref, so it sees the cycle's average,
whose balance is the idle state's (UP = DN = 0: no DC current in RS). So:
- the idle state's operating point at the lock VCTRL is the servo's; the on-state's `.noise`
  (UP = DN = 1) holds VBP, S2 and VDUM at those values for DC (1 MH to sources), as VCTRL is
  held. Left free, the on-state cuts the servo's loop through RS and S2 rails (0.21 V or
  1.40 V at ss), which took the old figure at a bias that never occurs;
- `servo_rail_margin_v` is the least distance of VBP, S2, its zero node, VDUM and VA1 from
  either rail in the on-state's operating point; under 0.1 V the budget raises
  `ServoRailError` and the bench run fails;
- the slow part of the pump's current is Iup - Idn with the servo closed (a 0 V probe between
  the dummy switches and VDUM in a flattened copy of the cell, in the idle state), gated by
  (d / (1 - d))^2: below the servo's crossover the servo makes UP follow DN, near it its
  peaking shows. The on-state's own slow noise has the servo's loop open (its integrator
  gain on A1's and A2's noise) and is used only for the part folded from fref's harmonics;
- the servo's own devices (A1, A2, RS, CB, RZ and their bias; below the crossover A1's and A2's
  noise over RS) are a source of their own, `rj_servo_ps`, in the pump's group
  `rj_pump_pfd_ps` and in `rj_ps`.

The reference's own noise is not the IP's and is not in `rj_ps`. Beside it the budget prints
`rj_with_ref_ps`: `rj_ps` with a stated reference floor of -150 dBc/Hz at 125 MHz (flat)
through the loop, 2 10^(L/10) N^2 |T|^2 with N = 32 (`rj_ref_ps` that part alone), for the
datasheet (review M9). The plot draws that floor dotted, outside the total.

Runs (bench model at ss, `signoff sim signoff/spiloc.toml model --corner ss --at
fref_mhz=F -j 1`, runs of 2026-12-23, schematics; figures from each run's command.log), at
121.9 / 125 / 128.1 MHz: rj_ps 0.525 / 0.538 / 0.553 ps (0.580 / 0.594 / 0.610 in the CI check
of commit 1089c0b, ci-1089, with the on-state's servo railed; 0.594 again at 125 MHz from the
same bench on the cells of this commit before the change); rj_pump_ps 0.426 / 0.436 / 0.447
(0.505 at 125 MHz before), rj_servo_ps 0.041 / 0.042 / 0.044; servo_rail_margin_v 0.655 /
0.657 / 0.661 V (at 125 MHz idle S2 1.053 V, VBP 0.773 V; free in the on-state S2 runs to
1.40 V: design review, M1), servo_offset_mv -0.61 at each; rj_ref_ps 0.111 / 0.112 / 0.114,
rj_with_ref_ps 0.536 / 0.549 / 0.564 ps. In the CI check of commit 50fd0c5 (ci-50fd, the
tri-state spiloc_pfd, the budget's detector decks started from reset, 2026-12-23): rj_ps 0.532 /
0.545 / 0.561 ps, rj_pump_ps 0.435 / 0.445 / 0.457, rj_servo_ps 0.042 / 0.043 / 0.045,
servo_rail_margin_v 0.655 / 0.657 / 0.661 V, rj_with_ref_ps 0.544 / 0.557 / 0.572 ps.

## step.cir: the phase step against the transistors

The behavioural loop with fixed codes and no logic (`vco.va`, the PFD, divider, pump and filter of
`xspice_blocks.cir`), run by bench `loop` with its own fit and the same presets as its transistor
runs, without and with a 100 ps reference step: `step_error_pct` compares the two sides' responses
(with the step less without it) cycle by cycle (row model_match). The PFD block (`xspice_blocks.cir`) receives FB with the
same delay as REF, as `spiloc_pfd` does.

## Runs

The nine (corner, reference) cases of bench `model` that sized `cells/spiloc_lf.spice` are in
that cell's header, with their date.

Behavioural part, bench `model` (`signoff sim signoff/spiloc.toml model --corner tt -j 2`, then
`--corner ss,ff -j 2`, run 2026-12-22, schematics):

| corner | lock_us at 121.9 / 125 / 128.1 MHz | band (bench / model) | 100 and 150 MHz | R7 lost, R7 hold, S2 (relock us) |
|---|---|---|---|---|
| tt | 9.44 / 9.22 / 8.69 | 9/9, 7/7, 5/5 | cal_fail 1, locked 0 | ok 8.06, ok 7.40, ok 8.50 |
| ss | 9.57 / 9.34 / 10.33 | 4/4, 2/2, 0/0 | cal_fail 1, locked 0 | ok 8.06, ok 8.61, ok 9.39 |
| ff | 8.84 / 8.64 / 8.75 | 15/15, 12/13, 10/10 | cal_fail 1, locked 0 | ok 7.73, ok 7.72, ok 8.49 |

The band fill's fit error was 0.005 to 0.10 % (4 bands measured in every run). At ff and 125 MHz
the logic kept band 13 where the bench's nearest band at 0.9 V is 12: the sequencer counts with
VCTRL at VPRE (0.95 V at ff), not 0.9 V; both bands reach the target. Relock times count from REF's
return (R7 lost: 1 us more from the loss), from HOLD's clearing (R7 hold) and from the step (S2).

Run times (wall, two runs at once on the shared machine): 147 to 253 s a (corner, reference) with
one behavioural run of 70 to 97 s; 418 to 463 s at 125 MHz with the three event runs.

## Rule taken from the second review of the plan, beyond that plan

- The jitter budget counts every source (second review, case 3). `budget.py` adds the REF
  receiver's, the PFD's and the dividers' noise (their .noise at the switching points divided by
  the edge slope, as input-referred timing jitter) through the loop's transfer function to the
  pump, filter and oscillator noise, so that the printed rj_ps holds the 0.6 ps budgeted for the
  divider and REF receiver as well.

`standin_cells.spice` in this folder holds behavioural stand-ins with the leaf blocks' ports. They
closed the loop before the transistors existed and let `benches/loop.py --standin` swap one block
at a time; no row is judged on them.
