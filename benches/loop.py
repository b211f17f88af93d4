#!/usr/bin/env python3
"""Bench `loop`: the whole SPILOC transistor loop, started near lock from preset codes.

A signoff command bench (see signoff/spiloc.toml). It starts in the project's root with the
corner in SIGNOFF_CORNER, SIGNOFF_VDD, ..., works in $SIGNOFF_DIR, and builds every deck on
$SIGNOFF_HEADER (models, temperature, corner parameters) and $SIGNOFF_NETLIST (the leaf cells),
then cells/spiloc_top.spice and cells/spiloc_coil.spice.

Steps, each one ngspice run on one thread:
  1. amp:   the oscillator fixture of spiloc_fit (real tap loads and bias) at BAND 8,
            VCTRL 0.9 V, one run a code from AMP 0 up, each from its own operating point; the
            kept code is the last one whose step still raised the tank amplitude by the
            detector's threshold (benches/spiloc_trim.py, the trim the sequencer makes with
            RISING), and the sweep stops at the code after it, as the sequencer does (the bench
            needs the kept code alone; bench osc and bench model run all 32).
  2. band:  the kept AMP, VCTRL 0.9 V (VPRE), one transient a band from its own operating point:
            the band whose frequency is nearest 32 x fref.
  3. vctrl: that band, one transient a VCTRL point over 0.5..1.3 V: the VCTRL preset for
            32 x fref by interpolation, and the gain KVCO there.
  4. phase: the loop deck open (detector disabled) until the first FB edges, to place the REF
            edges on them, so that the closed runs start near lock in phase as well.
  5. lock and step: two closed transistor runs of about 40 reference cycles from those presets,
            side by side: "lock" with REF placed on the FB edges, and "step" with REF's first
            edge STEP_S earlier (the reference phase step).
Lock is judged from REF and FB edges (R11): over the last 8 reference cycles the REF-to-FB phase
error stays within 50 ps and the FB frequency within 200 ppm of fref.

VCTRL's ripple (review L2): VCTRL's component above 1 GHz over the last 8 reference cycles
(spiloc_fit.hf_part: VCTRL resampled uniformly, its linear trend removed, the spectrum below 1 GHz
zeroed). vctrl_ripple_mv is its peak-to-peak while the pump is idle, from 2 ns after each REF edge
to 1 ns before the next: the tank's second harmonic that reaches the pump and filter.
vctrl_edge_mv is its peak-to-peak in the rest, around the REF edges: the pump's own correction
pulse and switching edges on the filter node (a pump and filter figure, printed for them).

The reference phase step (row model_match, figure step_error_pct): the step run's first REF edge
is placed STEP_S = 100 ps EARLY of the lock run's, so the loop starts with FB lagging REF by
100 ps more. Each side's response to the step is its phase error with the step less its phase error
without it, cycle by cycle: the start-up of the tank and divider and the static error, common to
both runs of a side, cancel, and what is compared is the loop's dynamics. 100 ps is three to five
times the static error and small against the detector's linear range (an 8 ns period).

  6. model: the behavioural loop of model/step.cir (model/vco.va, the XSPICE PFD, divider, pump
            and filter of model/xspice_blocks.cir; fixed codes, no logic) with the same presets:
            AMP and BAND of steps 1 and 2, ICP code 1, VCTRL from vpre, RSTB and EN as the
            transistor decks. The oscillator: a quadratic through the three VCTRL points of step 3
            nearest vpre (frequency, KVCO and curvature at vpre). Pump, filter and the core's
            control input measured at the corner at vpre by benches/model.py (pump_deck: Icp as
            the mean of UP and DN, their difference and the idle pump's current; lf_fit: R, C1,
            C2; core_ac: Ccore, Rv, Cv). One open run (the detector held cleared) finds the
            model's own first FB edges; two closed runs place REF's first edge from them by the
            same rule, with no step and with the same STEP_S as the transistor runs.
Cycle alignment: in each closed run, cycle k is its k-th REF edge, whose phase error is the
nearest FB edge minus that REF edge, both read at mid-rail (FB positive when it lags,
spiloc_meas.phase_errors). All four closed runs start REF by the same rule from their own side's
first FB edges, so cycle k is compared with cycle k; REF edges past the last FB edge are left out,
and the comparison stops at the shortest run:
    r(k) = phi_step(k) - phi_nostep(k) on each side,
    step_error_pct = 100 max_k |r_model(k) - r_tr(k)| / max_k |r_tr(k)|.
Beside it, each side's settling time (review M5: step_error_pct divides by the 100 ps step, so a
model whose bandwidth is off by 40 % can still come within 20 % of it cycle by cycle):
    step_settle_ns, step_settle_model_ns: the time from the step (cycle 0) until |r(k)| falls below
    SETTLE_PS = 10 ps and stays below it to the last compared cycle, linearly interpolated in |r|
    between the last cycle at or above 10 ps and the next; nan (and a line on standard error that
    says so) for a response still at or above 10 ps at the last compared cycle, never a zero;
    step_settle_error_pct = 100 (model - transistors) / transistors, nan when either is nan;
    step_fall_ns, step_fall_model_ns, step_fall_error_pct: the same for the time at which |r(k)|
    first falls below SETTLE_PS (nan when it never does). At tt the responses undershoot by 14 to
    17 ps through the filter zero's slow pole and are still beyond 10 ps at the 40th cycle (run of
    2026-12-23), so the settling times read nan there, and the first fall below 10 ps (about the
    loop's rise time, in inverse proportion to its bandwidth) is what tells a bandwidth error.
The static errors of both sides are printed beside it (static_tr_ps, static_model_ps): the model
holds the pump's DC UP/DN difference and idle current, not its switching offset (row static_phase
is bench pump's).
What the model leaves out: the pump's switching offset (its static error sits elsewhere than the
transistors'; both are printed), the tank's start-up (it cancels in the response), and the
fixture's tuning curve against the oscillator in the loop (the transistor loop settles with VCTRL
about 20 mV above the model's at tt: the fit runs about 2 MHz fast).

Prints `name = number` lines only (figures of rows: locked, power_mw, step_error_pct).
Exits non-zero when a simulation or a measurement fails.

--settle CYCLES (review M4; outside CI, never in a sign-off bench: benches/loop_settle.py runs it
with a header and netlist written as signoff writes them). Steps 1 to 3 as above, then in place of
steps 4 to 6 one closed transistor run of CYCLES reference cycles, long enough for the filter zero's
slow pole to settle, read the way bench pump reads its settled phase (benches/pump.py's
settled_phase and judge_settled: the mean of the last 8 REF-to-FB errors, the slope of a line
through the last 32, left_max = |slope| x 3 us, judged settled when left_max is at most 2 ps plus
5 % of the error and the last 32 scatter by at most 1 ps rms about their line). C1 starts either
at the fit's preset (--settle-from preset, as the lock run) or at the lock point
(--settle-from lock): the open run is then SETTLE_OPEN_CYCLES long, and the FB frequency over its
last half, f_open, gives C1's start vpre + (32 fref - 32 f_open) / KVCO (the oscillator in the
loop against the fit's preset; the tank's start-up lift on VCTRL is in both runs alike).
Figures (settle_...): the record's cycles and length, C1's start, the settled error, slope,
left_max and its allowance, the scatter, settle_judged (1 when bench pump's rule calls it settled,
0 when not; the reason on standard error), VCTRL and C1 at the end and C1's slope over the last 32
cycles.
At tt with the tri-state spiloc_pfd (review M2), 214 cycles (1.70 us), runs of 2026-12-23 with
benches/loop_settle.py on commit beeaba8 (the detector held in reset until 0.5 ns): from the
preset (C1 1.0327 V) the error rises to +37 ps by cycle 32 and settles to +7.83 ps over the last 8
(slope -0.41 ps/us, left_max 1.22 ps of the 2.39 ps allowed: settled by bench pump's rule; C1
still moves +2.1 mV/us); from the lock point (C1 1.0454 V) +5.08 ps (+0.58 ps/us, left_max
1.74 ps of 2.25 ps; C1 +0.15 mV/us). Runs of the same day that started the detector from its
operating point (EN high from t = 0, UP on until the first edges) ended -560 ps late and moving.
"""
import argparse
import concurrent.futures as cf
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spiloc_meas as sm  # noqa: E402
from spiloc_fit import (BenchError, env, log, fig, cells_file, const_bus, header_lines,  # noqa: E402
                        top_instance, common_sources, tran_lines, run_deck, check_bias,
                        trim_amp, band_freqs, vctrl_freqs, preset_and_gain, hf_part, ROOT,
                        RUN_TIMEOUT_S, en_from_reset)
import model as blocks  # noqa: E402  (benches/model.py: pump_deck, lf_fit, core_ac)
sys.path.insert(0, os.path.join(ROOT, "model"))
import behav  # noqa: E402  (model/behav.py: compile_va, fill_params, absolute_includes, run_cmd)

N_DIV = 32
VCTRL_POINTS = [0.5, 0.7, 0.9, 1.1, 1.3]
REF_EDGE_10_90 = 300e-12      # REF from 50 ohm with 300 ps 10-90 % edges
STEP_S = 100e-12              # the phase step: the step run's first REF edge this much EARLY
STEP_CIR = os.path.join(ROOT, "model", "step.cir")
SETTLE_PS = 10.0              # review M5: a step response has settled once |r| stays below this
MIN_CYCLES = 20               # fewer REF cycles with an FB edge in either run: no comparison
MODEL_TIMEOUT_S = 300         # one behavioural run (about a second at tt)
SETTLE_OPEN_CYCLES = 20       # --settle-from lock: the open run's length (reference cycles); the
                              # FB frequency is read over its second half, after the tank's start-up
                              # lift on VCTRL has gone back into C1 (R C2 and the core: tens of ns)
LOCK_RUN_CYCLES = 40          # the lock run's length that spiloc_fit.RUN_TIMEOUT_S was set for; the
                              # settle run's time-out grows with its cycles in proportion


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standin", default="",
                    help="comma list of blocks to replace by the behavioural stand-ins of "
                         "model/standin_cells.spice (development only; never in sign-off)")
    ap.add_argument("--cycles", type=int, default=40, help="reference cycles of the closed run")
    ap.add_argument("--plot", default="", help="write the lock transient PNG here as well")
    ap.add_argument("--settle", type=int, default=0, metavar="CYCLES",
                    help="review M4, outside CI: in place of the lock and step runs, one closed run "
                         "of CYCLES reference cycles read for its settled phase as bench pump reads it")
    ap.add_argument("--settle-from", choices=("preset", "lock"), default="preset",
                    help="--settle: C1 starts at the fit's preset, or at the lock point from the open "
                         "run's FB frequency")
    a = ap.parse_args()
    if a.settle and a.settle < 40:
        raise BenchError("--settle needs 40 cycles or more (the reading takes the last 32)")

    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    fref = float(env("SIGNOFF_FREF_MHZ", "125")) * 1e6
    work = env("SIGNOFF_DIR")
    os.makedirs(work, exist_ok=True)
    ftarget = N_DIV * fref
    cells = cells_file(work, a.standin)
    log("loop bench: corner %s, vdd %.3g V, fref %.4g MHz, target %.5g GHz"
        % (corner, vdd, fref / 1e6, ftarget / 1e9))

    # 1. amplitude trim at BAND 8, VCTRL 0.9 V (benches/spiloc_trim.py)
    # (the kept code alone is needed: the sweep stops near the first refused step, as the sequencer)
    amp_code, amps, op = trim_amp(work, cells, vdd, ftarget, stop=True)
    # No .nodeset (review L3): the whole top's operating point is right at tt, ss and ff without
    # one (benches/cells/top_op_nonodeset.sp); check_bias below still guards that the loop decks
    # start from the fit's bias point, so a wrong solution fails the bench instead of hiding.
    log("amplitude (V, a side) by code: " + " ".join("%d:%.3f" % (k, x) for k, x in enumerate(amps)))
    fig("amp_code", amp_code)
    fig("amp_v", amps[amp_code])

    # 2. band at VCTRL = VPRE (0.9 V): one run a band, each from its own operating point
    fb = band_freqs(work, cells, vdd, amp_code, ftarget, range(16))
    log("frequency (GHz) by band at 0.9 V: " + " ".join("%d:%.4f" % (k, f / 1e9) for k, f in enumerate(fb)))
    band = int(np.argmin([abs(f - ftarget) for f in fb]))
    fig("band_code", band)

    # 3. VCTRL preset at that band, one run a VCTRL point
    fv = vctrl_freqs(work, cells, vdd, amp_code, band, VCTRL_POINTS, ftarget)
    log("frequency (GHz) by VCTRL at band %d: " % band
        + " ".join("%.2f:%.4f" % (v, f / 1e9) for v, f in zip(VCTRL_POINTS, fv)))
    vpre, kvco = preset_and_gain(VCTRL_POINTS, fv, ftarget)
    fig("vctrl_preset_v", vpre)
    fig("kvco_mhz_per_v", kvco / 1e6)
    if a.settle:
        settle_run(work, cells, vdd, fref, amp_code, band, vpre, kvco, op, a.settle, a.settle_from)
        return

    # 4 and 5. the loop: first the open run to the first FB edges, then the closed run
    tref = 1.0 / fref
    tr = REF_EDGE_10_90 / 0.8          # a linear PULSE ramp: 10-90 % is 0.8 of it
    t_rstb = 2e-9                       # divider released once the tank swings
    common = const_bus("AMP", 5, amp_code, vdd) + const_bus("BAND", 4, band, vdd)
    ic = [".ic v(VCTRL)=%.6f" % vpre]
    vecs = ["time", "v(ref)", "v(fb)", "v(vctrl)", "i(vdd)", "v(clkp)", "v(clkn)"]

    deck = header_lines("loop: open, to find the first FB edges", cells)
    deck += common_sources(vdd, en=0, hold=vdd, rstb="PWL(0 0 %g 0 %g %g)" % (t_rstb, t_rstb + 50e-12, vdd))
    deck += common + ["VREF REF 0 0", top_instance()] + ic
    out = os.path.join(work, "open.txt")
    t_open = t_rstb + 1.7 * tref
    deck += tran_lines(t_open, ftarget, out, vecs)
    run_deck(work, "open", deck)
    check_bias(op, os.path.join(work, "open.log"))
    d = sm.read_table(out)
    fbe = sm.crossings(d["time"], d["v(fb)"], vdd / 2, rising=True)
    if len(fbe) < 2:
        raise BenchError("the divider gave fewer than 2 FB edges in the open run")
    # Two closed runs from the same presets, side by side (one ngspice thread each): "lock" with
    # REF's mid-rail crossing on FB's second edge, one period back for the first REF edge (the
    # lock run: locked, power, ripple), and "step" with REF STEP_S earlier (the phase step).
    td0 = ref_delay(fbe, tref, tr, 0.0)
    td1 = ref_delay(fbe, tref, tr, STEP_S)
    log("first FB edges at %s ns; REF delay %.4g ns (lock run), %.4g ns (step run, REF %.0f ps early)"
        % (" ".join("%.4f" % (x * 1e9) for x in fbe[:3]), td0 * 1e9, td1 * 1e9, STEP_S * 1e12))

    def closed(name, td):
        t_stop = td + a.cycles * tref + 0.5e-9
        deck = header_lines("loop: closed, from preset codes (%s run)" % name, cells)
        # EN from reset (low until 0.5 ns): the tri-state detector keeps any state, and the
        # operating point can start it with UP or DN high or mid-rail (a 0.16 V kick on VCTRL before
        # the first edges at tt, bench loop run of 2026-12-23); the logic holds EN low until CLOSE
        deck += common_sources(vdd, en=en_from_reset(vdd, rise_s=50e-12), hold=0,
                               rstb="PWL(0 0 %g 0 %g %g)" % (t_rstb, t_rstb + 50e-12, vdd))
        deck += common
        deck += ["VREFS REFS 0 PULSE(0 %g %.6g %.4g %.4g %.6g %.6g)" % (vdd, td, tr, tr, tref / 2 - tr, tref),
                 "RREF REFS REF 50", top_instance()] + ic
        deck += tran_lines(t_stop, ftarget, os.path.join(work, name + ".txt"), vecs)
        dt = run_deck(work, name, deck)
        check_bias(op, os.path.join(work, name + ".log"))
        return dt

    with cf.ThreadPoolExecutor(2) as ex:
        runs = {n: ex.submit(closed, n, td) for n, td in (("lock", td0), ("step", td1))}
        dts = {n: r.result() for n, r in runs.items()}
    fig("lock_run_s", dts["lock"])
    d = sm.read_table(os.path.join(work, "lock.txt"))
    t = d["time"]
    refe = sm.crossings(t, d["v(ref)"], vdd / 2, rising=True)
    fbe = sm.crossings(t, d["v(fb)"], vdd / 2, rising=True)
    j = sm.judge_lock(refe, fbe, fref, n_last=8, max_phase_s=50e-12, max_ppm=200)
    t_from = refe[-9] if len(refe) >= 9 else t[0]
    p = sm.average_power(t, -d["i(vdd)"], vdd, t_from, refe[-1])
    fig("locked", j["locked"])
    fig("phase_err_ps", j["phase_err_ps"])
    fig("mean_phase_ps", j["mean_phase_ps"])
    fig("freq_err_ppm", j["freq_err_ppm"])
    fig("power_mw", p * 1e3)
    fig("vctrl_end_v", float(d["v(vctrl)"][-1]))
    tu, hp, inner = hf_part(t, d["v(vctrl)"], t_from, refe[-1])
    idle = np.zeros(len(tu), bool)
    for r0, r1 in zip(refe[:-1], refe[1:]):
        idle |= (tu >= r0 + 2e-9) & (tu <= r1 - 1e-9)
    fig("vctrl_ripple_mv", float(np.ptp(hp[inner & idle])) * 1e3)
    fig("vctrl_edge_mv", float(np.ptp(hp[inner & ~idle])) * 1e3)
    ds = sm.read_table(os.path.join(work, "step.txt"))
    refs = sm.crossings(ds["time"], ds["v(ref)"], vdd / 2, rising=True)
    fbs = sm.crossings(ds["time"], ds["v(fb)"], vdd / 2, rising=True)

    # 6. the behavioural loop with the same presets, without and with the same phase step
    t0 = time.time()
    m = model_step(os.path.join(work, "step"), cells, vdd, fref, amp_code, amps[amp_code], band,
                   VCTRL_POINTS, fv, vpre, t_rstb, t_open, a.cycles)
    c = step_compare(refe, fbe, refs, fbs, m["ref0"], m["fb0"], m["ref"], m["fb"], fref)
    fig("model_step_s", time.time() - t0)
    fig("step_ps", STEP_S * 1e12)
    fig("step_error_pct", c["step_error_pct"])
    fig("step_diff_ps", c["max_diff_ps"])
    fig("step_worst_cycle", c["worst_cycle"])
    fig("step_cycles", c["cycles"])
    fig("step_peak_tr_ps", c["peak_tr_ps"])
    fig("step_peak_model_ps", c["peak_model_ps"])
    for side, key in (("transistors", "settle_tr_ns"), ("model", "settle_model_ns")):
        if not np.isfinite(c[key]):
            log("step response (%s) still at or above %.0f ps at the last compared cycle (%d): "
                "its settling time is nan" % (side, SETTLE_PS, c["cycles"] - 1))
    fig("step_settle_ns", c["settle_tr_ns"])
    fig("step_settle_model_ns", c["settle_model_ns"])
    fig("step_settle_error_pct", c["settle_error_pct"])
    for side, key in (("transistors", "fall_tr_ns"), ("model", "fall_model_ns")):
        if not np.isfinite(c[key]):
            log("step response (%s) never below %.0f ps in the compared cycles: its fall time is nan"
                % (side, SETTLE_PS))
    fig("step_fall_ns", c["fall_tr_ns"])
    fig("step_fall_model_ns", c["fall_model_ns"])
    fig("step_fall_error_pct", c["fall_error_pct"])
    fig("static_tr_ps", c["end_tr_ps"])
    fig("static_model_ps", c["end_model_ps"])
    for k in ("fosc_ghz", "kvco_mhz_per_v", "kvco2_mhz_per_v2", "icp_ua", "dicp_ua", "ileak_na",
              "r_kohm", "c1_pf", "c2_pf", "c_pump_pf", "c_core_pf", "rv_kohm", "cv_pf"):
        fig("model_" + k, m["fit"][k])
    log("step response by cycle (ps), transistors: " + " ".join("%.1f" % x for x in c["phi_tr_ps"]))
    log("step response by cycle (ps), model:       " + " ".join("%.1f" % x for x in c["phi_model_ps"]))
    plot_lock(d, refe, fbe, corner, vdd, os.path.join(work, "lock_transient.png"), a.plot, c)


def settle_run(work, cells, vdd, fref, amp_code, band, vpre, kvco, op, cycles, start):
    """--settle (review M4): the open run (from the preset), C1's start, one closed run of
    `cycles` reference cycles, its settled phase read by bench pump's rule. Prints settle_...
    figures; raises BenchError when a run fails."""
    import pump   # benches/pump.py: settled_phase, judge_settled, NotSettled (its rule, unchanged)
    ftarget = N_DIV * fref
    tref = 1.0 / fref
    tr = REF_EDGE_10_90 / 0.8
    t_rstb = 2e-9
    common = const_bus("AMP", 5, amp_code, vdd) + const_bus("BAND", 4, band, vdd)
    rstb = "PWL(0 0 %g 0 %g %g)" % (t_rstb, t_rstb + 50e-12, vdd)
    c1_node = "v(xtop.xlf.n2)"
    n_open = SETTLE_OPEN_CYCLES if start == "lock" else 1.7
    t_open = t_rstb + n_open * tref
    deck = header_lines("loop --settle: open, to find the first FB edges", cells)
    deck += common_sources(vdd, en=0, hold=vdd, rstb=rstb)
    deck += common + ["VREF REF 0 0", top_instance(), ".ic v(VCTRL)=%.6f" % vpre]
    out = os.path.join(work, "settle_open.txt")
    deck += tran_lines(t_open, ftarget, out, ["time", "v(fb)", "v(vctrl)", c1_node])
    run_deck(work, "settle_open", deck, RUN_TIMEOUT_S)
    check_bias(op, os.path.join(work, "settle_open.log"))
    d = sm.read_table(out)
    fbe = sm.crossings(d["time"], d["v(fb)"], vdd / 2, rising=True)
    if len(fbe) < 2:
        raise BenchError("the divider gave fewer than 2 FB edges in the open run")
    v_c1 = vpre
    if start == "lock":
        w = fbe[fbe >= t_rstb + n_open / 2 * tref]
        if len(w) < 5:
            raise BenchError("the open run gave %d FB edges in its second half, 5 needed" % len(w))
        f_open = N_DIV * (len(w) - 1) / (w[-1] - w[0])
        t, v = d["time"], d["v(vctrl)"]
        win = (t >= w[0]) & (t <= w[-1])
        log("open run: oscillator %.6f GHz over FB edges %.1f..%.1f ns; VCTRL %.5f V mean there "
            "(%+.2f mV across it), C1 %.5f V"
            % (f_open / 1e9, w[0] * 1e9, w[-1] * 1e9, float(np.mean(v[win])),
               1e3 * (v[win][-1] - v[win][0]), float(np.mean(d[c1_node][win]))))
        v_c1 = vpre + (ftarget - f_open) / kvco
        fig("settle_f_open_ghz", f_open / 1e9)
    fig("settle_c1_start_v", v_c1)
    td = ref_delay(fbe, tref, tr, 0.0)
    t_stop = td + cycles * tref + 0.5e-9
    deck = header_lines("loop --settle: closed, %d reference cycles, C1 from the %s" % (cycles, start), cells)
    deck += common_sources(vdd, en=en_from_reset(vdd, rise_s=50e-12), hold=0,
                           rstb=rstb)     # EN from reset, as the bench's closed runs
    deck += common
    deck += ["VREFS REFS 0 PULSE(0 %g %.6g %.4g %.4g %.6g %.6g)" % (vdd, td, tr, tr, tref / 2 - tr, tref),
             "RREF REFS REF 50", top_instance(), ".ic v(VCTRL)=%.6f" % v_c1]
    out = os.path.join(work, "settle.txt")
    deck += tran_lines(t_stop, ftarget, out, ["time", "v(ref)", "v(fb)", "v(vctrl)", c1_node])
    dt = run_deck(work, "settle", deck, RUN_TIMEOUT_S * max(1.0, cycles / LOCK_RUN_CYCLES))
    check_bias(op, os.path.join(work, "settle.log"))
    fig("settle_run_s", dt)
    d = sm.read_table(out)
    t = d["time"]
    ref = sm.rising_edges(t, d["v(ref)"], vdd / 2)
    fb = sm.rising_edges(t, d["v(fb)"], vdd / 2)
    ref = ref[ref <= fb[-1] + tref / 2]          # a last REF edge whose FB edge fell past the end
    sp = pump.settled_phase(ref, fb)
    err = sm.phase_errors(ref, fb)
    fig("settle_cycles", sp["n"])
    fig("settle_record_us", (ref[-1] - ref[0]) * 1e6)
    fig("settle_spe_ps", sp["spe"] * 1e12)
    fig("settle_slope_ps_per_us", sp["slope"] * 1e12 * 1e-6)
    fig("settle_left_max_ps", sp["left_max"] * 1e12)
    fig("settle_left_allowed_ps", (pump.TAIL_LEFT_MAX + pump.TAIL_LEFT_SHARE * abs(sp["spe"])) * 1e12)
    fig("settle_rms_ps", sp["rms"] * 1e12)
    fig("settle_last_span_ps", sp["last_span"] * 1e12)
    try:
        pump.judge_settled(sp)
        fig("settle_judged", 1)
    except BenchError as exc:                    # NotSettled, or a scatter above RMS_MAX
        log("settle: by bench pump's rule: %s" % exc)
        fig("settle_judged", 0)
    tl = ref[-pump.N_DRIFT:]
    c1 = np.interp(tl, t, d[c1_node])
    fig("settle_c1_end_v", float(c1[-1]))
    fig("settle_c1_slope_mv_per_us", float(np.polyfit(tl - tl[0], c1, 1)[0]) * 1e3 * 1e-6)
    fig("settle_vctrl_end_v", float(np.mean(d["v(vctrl)"][t >= ref[-pump.N_LAST]])))
    log("settle: REF-to-FB error (ps) every 8th cycle: "
        + " ".join("%d:%.1f" % (k, e * 1e12) for k, e in list(enumerate(err))[::8]))
    log("settle: REF-to-FB error (ps), last 32 cycles: " + " ".join("%.2f" % (e * 1e12) for e in err[-32:]))
    c1m = [float(np.mean(d[c1_node][(t >= a) & (t < b)])) for a, b in zip(ref[:-1:8], ref[8::8])]
    log("settle: C1 (V), mean over every 8 cycles: " + " ".join("%.5f" % x for x in c1m))


def ref_delay(fb_open, tref, tr, step):
    """Delay of the PULSE source of REF (start of its first rising ramp) that puts REF's first
    mid-rail crossing `step` before FB's second edge of the open run less one period."""
    if len(fb_open) < 2:
        raise BenchError("the divider gave fewer than 2 FB edges in the open run")
    td = fb_open[1] - tref - step - tr / 2
    while td < 0:
        td += tref
    return td


# --------------------------------------------------------------------------- the model's step

def osc_quadratic(points, freqs, v0):
    """The quadratic through the three consecutive VCTRL points whose middle one is nearest v0:
    returns (f(v0), df/dv at v0, half the curvature: f = f0 + k1 (v - v0) + k2 (v - v0)^2)."""
    vv, fv = np.asarray(points, float), np.asarray(freqs, float)
    if len(vv) < 3 or len(vv) != len(fv) or not np.all(np.diff(vv) > 0):
        raise BenchError("the oscillator quadratic needs 3 or more rising VCTRL points")
    i = int(np.clip(np.argmin(np.abs(vv - v0)), 1, len(vv) - 2))
    k2, k1, f0 = np.polyfit(vv[i - 1:i + 2] - v0, fv[i - 1:i + 2], 2)
    if not k1 > 0:
        raise BenchError("the oscillator's gain at %.3f V is not positive (%.4g Hz/V)" % (v0, k1))
    return float(f0), float(k1), float(k2)


def model_fit(work, cells, vdd, amp_code, band, points, freqs, vpre):
    """The model's figures at the corner: the oscillator from the fit's VCTRL points, the pump,
    the filter and the core's control input measured at vpre (benches/model.py)."""
    f0, k1, k2 = osc_quadratic(points, freqs, vpre)
    i_up, i_dn, c_pump = blocks.pump_deck(work, cells, vdd, vpre)
    i_idle = logged_figure(os.path.join(work, "pump.log"), "i_idle")   # pushed into VCTRL, idle
    lf = blocks.lf_fit(work, cells, vpre)
    core = blocks.core_ac(work, cells, vdd, amp_code, band, vpre)
    return {"fosc_ghz": f0 / 1e9, "kvco_mhz_per_v": k1 / 1e6, "kvco2_mhz_per_v2": k2 / 1e6,
            "icp_ua": (i_up + i_dn) / 2 * 1e6, "dicp_ua": (i_up - i_dn) * 1e6,
            "ileak_na": i_idle * 1e9, "r_kohm": lf["r_kohm"], "c1_pf": lf["c1_pf"],
            "c2_pf": lf["c2_pf"], "c_pump_pf": c_pump * 1e12, "c_core_pf": core["c_core"] * 1e12,
            "rv_kohm": core["rv"] / 1e3, "cv_pf": core["cv"] * 1e12}


def logged_figure(path, name):
    """The one `name = number` line of an ngspice log (pump_deck echoes i_idle into pump.log)."""
    with open(path) as f:
        vals = re.findall(r"(?m)^\s*%s\s*=\s*(\S+)\s*$" % re.escape(name), f.read())
    try:
        v = float(vals[0]) if len(vals) == 1 else float("nan")
    except ValueError:
        v = float("nan")
    if not np.isfinite(v):
        raise BenchError("%s: expected one finite value of %s, found %s" % (path, name, vals))
    return v


def step_values(fit, vdd, fref, amp_code, amp_v, band, vpre, t_rstb):
    """The .param values of model/step.cir (SI units) from model_fit's figures."""
    return {"vdd": vdd, "fref": fref, "tr_ref": REF_EDGE_10_90 / 0.8, "trstb": t_rstb,
            "amp": amp_code, "band": band, "icpc": 1, "ampl": amp_v, "v0": vpre,
            "fosc": fit["fosc_ghz"] * 1e9, "kvco": fit["kvco_mhz_per_v"] * 1e6,
            "kvco2": fit["kvco2_mhz_per_v2"] * 1e6, "icp": fit["icp_ua"] * 1e-6,
            "dicp": fit["dicp_ua"] * 1e-6, "ileak": fit["ileak_na"] * 1e-9,
            "r": fit["r_kohm"] * 1e3, "c1": fit["c1_pf"] * 1e-12, "c2": fit["c2_pf"] * 1e-12,
            "cpump": fit["c_pump_pf"] * 1e-12, "ccore": fit["c_core_pf"] * 1e-12,
            "rloc": fit["rv_kohm"] * 1e3, "cloc": fit["cv_pf"] * 1e-12}


def run_step(work, values, name):
    """model/step.cir with `values` in its .param lines, run in `work` (vco.osdi compiled there);
    returns its wave table (spiloc_meas.read_table)."""
    with open(STEP_CIR) as f:
        text = f.read()
    text = behav.absolute_includes(behav.fill_params(text, values))
    text = text.replace("* SPILOC behavioural", "* (written by benches/loop.py, corner %s) SPILOC behavioural"
                        % os.environ.get("SIGNOFF_CORNER", "?"), 1)
    with open(os.path.join(work, name + ".cir"), "w") as f:
        f.write(text)
    wave = os.path.join(work, "step_wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    rc = behav.run_cmd(["ngspice", "-b", name + ".cir"], work, name + ".log", MODEL_TIMEOUT_S)
    with open(os.path.join(work, name + ".log"), errors="replace") as f:
        text = f.read()
    bad = [b for b in ("Transient solution failed", "simulation(s) aborted", "Timestep too small",
                       "Error", "error:", "singular matrix") if b in text]
    if rc != 0 or bad or not os.path.exists(wave):
        raise BenchError("behavioural run %s failed (exit %d%s); see %s"
                         % (name, rc, ": " + ", ".join(bad) if bad else "",
                            os.path.join(work, name + ".log")))
    out = os.path.join(work, name + ".txt")
    os.replace(wave, out)
    return sm.read_table(out)


def model_step(work, cells, vdd, fref, amp_code, amp_v, band, points, freqs, vpre, t_rstb,
               t_open, cycles, step=STEP_S):
    """The behavioural loop's phase step with the transistor run's presets: the model's figures
    at the corner, an open run (detector cleared) to its first FB edges, REF placed from them by
    the rule of the transistor run, the closed runs with no step and with `step`. Returns
    {"ref0", "fb0": edges (s) with no step, "ref", "fb": with the step, "fit"}."""
    os.makedirs(work, exist_ok=True)
    fit = model_fit(work, cells, vdd, amp_code, band, points, freqs, vpre)
    try:
        behav.compile_va(work)
    except behav.BehavError as e:
        raise BenchError(str(e))
    tref, tr = 1.0 / fref, REF_EDGE_10_90 / 0.8
    values = step_values(fit, vdd, fref, amp_code, amp_v, band, vpre, t_rstb)
    half = vdd / 2
    d = run_step(work, dict(values, en=0, tref0=t_open, tstop=t_open), "step_open")
    fb_open = sm.crossings(d["time"], d["v(fbm)"], half, rising=True)
    out = {"fit": fit}
    for tag, st in (("0", 0.0), ("", step)):
        td = ref_delay(fb_open, tref, tr, st)
        log("model: first FB edges at %s ns; REF delay %.4g ns (step %.0f ps)"
            % (" ".join("%.4f" % (x * 1e9) for x in fb_open[:3]), td * 1e9, st * 1e12))
        t_stop = td + cycles * tref + 0.5e-9
        d = run_step(work, dict(values, en=1, tref0=td + tr / 2, tstop=t_stop),
                     "step_closed" if tag == "" else "step_nostep")
        out["ref" + tag] = sm.crossings(d["time"], d["v(ref)"], half, rising=True)
        out["fb" + tag] = sm.crossings(d["time"], d["v(fbm)"], half, rising=True)
    return out


def cycle_errors(ref_edges, fb_edges, fref):
    """Phase error of each REF cycle of a closed run: entry k is the FB edge nearest REF edge k
    minus that REF edge (positive: FB lags), k = 0 the run's first REF edge. REF edges later than
    half a period past the last FB edge (their FB edge fell past the run's end) are left out.
    Raises BenchError for irregular REF edges or an error beyond a quarter period (no lock to
    compare), and for a REF edge before the first FB edge less half a period."""
    ref = np.asarray(ref_edges, float)
    fb = np.asarray(fb_edges, float)
    tref = 1.0 / fref
    if len(ref) < 2 or len(fb) < 2:
        raise BenchError("a run with fewer than 2 REF or FB edges")
    p = np.diff(ref)
    if np.max(np.abs(p / tref - 1)) > 0.01:
        raise BenchError("REF edges not 1/fref apart (periods %.4g..%.4g ns)" % (p.min() * 1e9, p.max() * 1e9))
    if ref[0] < fb[0] - tref / 2:
        raise BenchError("the first REF edge (%.4g ns) has no FB edge near it" % (ref[0] * 1e9))
    ref = ref[ref <= fb[-1] + tref / 2]
    phi = sm.phase_errors(ref, fb)
    if np.max(np.abs(phi)) > tref / 4:
        k = int(np.argmax(np.abs(phi)))
        raise BenchError("phase error %.4g ns at cycle %d: not near lock" % (phi[k] * 1e9, k))
    return phi


def step_compare(ref_tr0, fb_tr0, ref_tr, fb_tr, ref_m0, fb_m0, ref_m, fb_m, fref, n_end=8):
    """The transistors' and the model's response to the same phase step, cycle by cycle (see the
    module's docstring). Each side's response is its phase error with the step less its phase
    error without it, cycle k against cycle k (so the start-up and the static error, common to
    both runs of a side, cancel): r(k) = phi_step(k) - phi_nostep(k), and
    step_error_pct = 100 max_k |r_m(k) - r_tr(k)| / max_k |r_tr(k)| over the cycles all four runs
    have. Also the peaks, the largest difference (ps) and its cycle, each side's static error
    (the mean of the last n_end cycles of its run with no step), and each side's settling time
    below SETTLE_PS (settle_time; ns, nan when not settled within the compared cycles) and its
    first fall below it (fall_time; ns, nan when never), each with the model's relative error on
    it (%, nan when either is nan)."""
    runs = [cycle_errors(r, f, fref) for r, f in ((ref_tr0, fb_tr0), (ref_tr, fb_tr),
                                                  (ref_m0, fb_m0), (ref_m, fb_m))]
    n = min(len(x) for x in runs)
    if n < MIN_CYCLES:
        raise BenchError("only %d cycles to compare (%d needed)" % (n, MIN_CYCLES))
    t0, t1, m0, m1 = (x[:n] for x in runs)
    a, b = t1 - t0, m1 - m0
    peak = float(np.max(np.abs(a)))
    if not peak > 0:
        raise BenchError("the transistors' response to the step is zero in every cycle")
    diff = np.abs(b - a)
    k = int(np.argmax(diff))
    s_tr, s_m = settle_time(a, 1.0 / fref), settle_time(b, 1.0 / fref)
    f_tr, f_m = fall_time(a, 1.0 / fref), fall_time(b, 1.0 / fref)
    return {"settle_tr_ns": s_tr * 1e9, "settle_model_ns": s_m * 1e9,
            "settle_error_pct": rel_pct(s_m, s_tr),
            "fall_tr_ns": f_tr * 1e9, "fall_model_ns": f_m * 1e9, "fall_error_pct": rel_pct(f_m, f_tr),
            "step_error_pct": 100 * float(diff[k]) / peak, "max_diff_ps": float(diff[k]) * 1e12,
            "worst_cycle": k, "cycles": n, "peak_tr_ps": peak * 1e12,
            "peak_model_ps": float(np.max(np.abs(b))) * 1e12,
            "end_tr_ps": float(np.mean(t0[-n_end:])) * 1e12,
            "end_model_ps": float(np.mean(m0[-n_end:])) * 1e12,
            "phi_tr_ps": a * 1e12, "phi_model_ps": b * 1e12}


def settle_time(resp, tref, limit=SETTLE_PS * 1e-12):
    """Settling time (s) of a step response given by cycle (entry k at k tref after the step):
    the time from cycle 0 at which |resp| falls below `limit` and stays below it to the last
    entry, linearly interpolated in |resp| between the last cycle at or above the limit and the
    next. 0 when every entry is below the limit; nan when the last entry is at or above it (the
    response had not settled within the record)."""
    a = np.abs(np.asarray(resp, float))
    if len(a) == 0 or not np.all(np.isfinite(a)):
        raise BenchError("settle_time: an empty response or one with a non-finite entry")
    above = np.nonzero(a >= limit)[0]
    if len(above) == 0:
        return 0.0
    k = int(above[-1])
    if k == len(a) - 1:
        return float("nan")
    frac = (a[k] - limit) / (a[k] - a[k + 1])
    return (k + frac) * tref


def fall_time(resp, tref, limit=SETTLE_PS * 1e-12):
    """The time (s) from cycle 0 at which |resp| first falls below `limit`, linearly interpolated
    in |resp| between the cycle before and that cycle; 0 when cycle 0 is below it already; nan
    when no cycle is."""
    a = np.abs(np.asarray(resp, float))
    if len(a) == 0 or not np.all(np.isfinite(a)):
        raise BenchError("fall_time: an empty response or one with a non-finite entry")
    below = np.nonzero(a < limit)[0]
    if len(below) == 0:
        return float("nan")
    k = int(below[0])
    if k == 0:
        return 0.0
    return (k - 1 + (a[k - 1] - limit) / (a[k - 1] - a[k])) * tref


def rel_pct(x, ref):
    """100 (x - ref) / ref; nan when either is nan or ref is not positive."""
    return 100 * (x - ref) / ref if np.isfinite(x) and np.isfinite(ref) and ref > 0 else float("nan")


def plot_lock(d, refe, fbe, corner, vdd, path, extra, cmp=None):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as e:
        raise BenchError("matplotlib is needed for the lock transient plot: %s" % e)
    pe = sm.phase_errors(refe, fbe)
    fig_, ax = plt.subplots(3 if cmp is not None else 2, 1, figsize=(7, 6.5 if cmp else 5), sharex=True)
    # VCTRL with what is left of the tank's second harmonic (vctrl_ripple_mv), faint, and its
    # mean over each reference cycle
    t, v = d["time"], d["v(vctrl)"]
    ax[0].plot(t * 1e9, v, lw=0.3, color="0.75", label="VCTRL")
    tm = [0.5 * (a + b) for a, b in zip(refe[:-1], refe[1:])]
    vm = [float(np.mean(v[(t >= a) & (t < b)])) for a, b in zip(refe[:-1], refe[1:])]
    ax[0].plot(np.array(tm) * 1e9, vm, "o-", ms=3, label="mean over each reference cycle")
    ax[0].legend(fontsize=7, loc="upper right")
    ax[0].set_ylabel("VCTRL (V)")
    ax[0].grid(True, alpha=0.3)
    ax[1].plot(refe * 1e9, pe * 1e12, "o-", ms=3, label="lock run (no step)")
    ax[1].axhspan(-50, 50, color="g", alpha=0.1)
    ax[1].set_ylabel("FB - REF (ps)")
    ax[1].grid(True, alpha=0.3)
    ax[1].legend(fontsize=7, loc="upper right")
    if cmp is not None:
        # each side's response to the step (with the step less without it), cycle k drawn at the
        # lock run's REF edge k
        k = np.arange(cmp["cycles"])
        ax[2].plot(refe[k] * 1e9, cmp["phi_tr_ps"], "o-", ms=3,
                   label="transistors, first below %.0f ps after %.0f ns" % (SETTLE_PS, cmp["fall_tr_ns"]))
        ax[2].plot(refe[k] * 1e9, cmp["phi_model_ps"], "s--", ms=3, mfc="none",
                   label="behavioural model (model/step.cir), %.0f %% apart, first below %.0f ps after %.0f ns"
                   % (cmp["step_error_pct"], SETTLE_PS, cmp["fall_model_ns"]))
        ax[2].axhspan(-SETTLE_PS, SETTLE_PS, color="0.5", alpha=0.1)
        ax[2].set_ylabel("response to the step (ps)")
        ax[2].grid(True, alpha=0.3)
        ax[2].legend(fontsize=7, loc="upper right")
    ax[-1].set_xlabel("time (ns)")
    ax[0].set_title("SPILOC loop from preset codes, and REF %.0f ps early, %s (bench loop)"
                    % (STEP_S * 1e12, corner), fontsize=10)
    fig_.tight_layout()
    fig_.savefig(path, dpi=80)
    if extra:
        fig_.savefig(extra, dpi=80)
    plt.close(fig_)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sm.MeasureError, ValueError) as e:
        print("loop bench: error: %s" % e, file=sys.stderr)
        sys.exit(1)
