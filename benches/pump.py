#!/usr/bin/env python3
"""Bench `pump`: detector, pump and filter on transistors around a behavioural oscillator.

A signoff command bench (signoff/spiloc.toml). It starts in the project's root with the corner in
SIGNOFF_CORNER, SIGNOFF_VDD, ..., works in $SIGNOFF_DIR, and builds every deck on $SIGNOFF_HEADER
(models, temperature, corner parameters, the seed and the mismatch switch of a sample) and
$SIGNOFF_NETLIST (the leaf cells). Each deck is one ngspice run on one thread; the loop decks of
steps 4 to 6 run side by side (up to five at once), the others one after another.

  1. band:  the oscillator core in the shared fixture (spiloc_fit: its real tap loads and the
            bias) at BAND 0 and 15, VCTRL 0.9 V: the bank capacitance is linear in the code, so
            1/f^2 is linear in it; that line gives, for each VCTRL point V0, the band whose
            frequency at 0.9 V is 32 x fref - 100 MHz/V x (V0 - 0.9 V), i.e. about the band the
            loop would lock in at V0 (the 100 MHz/V only picks the band; f_at_v0_ghz_vNN prints
            how near 32 x fref the chosen band runs at V0, and the gain used is measured).
  2. kvco:  that band, two transients a point (V0 and V0 + or - 0.1 V, inside 0.4..1.4 V): the gain
            KVCO near each point. The AMP code is fixed (AMP_CODE = 8, mid-range) and no amplitude
            trim is run: KVCO does move with the amplitude (--amp-check, tt, band 6, 0.85..0.95 V,
            run 2026-12-22: 125.3 / 111.4 / 100.3 / 92.6 MHz/V at AMP 0 / 8 / 16 / 31, so within
            +13 / -17 % of AMP 8's), but the settled phase error does not depend on KVCO, and the
            spur moves with 20 log10 of it: at most 1.6 dB, against a margin of about 27 dB.
  3. load:  the core and the bias at their operating point, an .ac of the VCTRL pin at each
            point, 100 kHz to 2 GHz; fitted to G + s Ca + two series R-C branches (the varactors
            behind their distributed series resistance), the core's load on the filter node in
            the loop decks. The core does not oscillate at its operating point: the varactors'
            capacitance is their small-signal one at the tank's DC bias, not the large-signal
            average (a limit of this cheap fit).
  4. loop:  one deck a point: REF from 50 ohm with 300 ps 10-90 % edges into spiloc_pfd,
            spiloc_cp (code 1, 200 uA nominal; IB_CP and VPRE from spiloc_bias), spiloc_lf, the
            fitted load, and the behavioural oscillator: phase ph (output cycles) integrated
            from VCTRL on a 1 F capacitor, d ph/dt = KVCO (VCTRL - V0), so f = f0 + KVCO
            (VCTRL - V0) with f0 = 32 fref; FB = f/32 as a square with tanh edges (about 80 ps
            10-90 %). VCTRL and the filter start at V0 (.ic), REF and FB edges coincident; the
            loop runs RUN_CYCLES reference cycles, and again for LONG_CYCLES where the first
            record cannot tell its settled error (below).
  5. acq:   at ss (ACQ_CORNERS, the slowest loop) and in the nominal run only (a mismatch sample
            has SIGNOFF_SEED set, and its acquisition would repeat the nominal one's): the loop of
            the 0.9 V point (ACQ_V0, the middle of the window: its band and gain hold, and the
            start stays inside 0.4..1.4 V) started 1 % fast: VCTRL and C1's node at
            V0 + 0.01 x 32 fref / KVCO (.ic; about 1.26 V at ss), the servo at its DC balance there
            as at the other points, REF and FB edges coincident at t = 0, ACQ_CYCLES reference
            cycles. acq_us is the time from t = 0 to the first REF edge of the first ACQ_RUN (8)
            consecutive REF cycles with |REF-to-FB error| <= 30 ps and the FB period (between the
            FB edges paired with the cycle's two REF edges) within 100 ppm of REF's; the run fails
            when there are none, or when the record's last 8 cycles are not locked. FB edges are
            read from the oscillator's phase node (fb_edges_from_phase), REF edges at the pin.
            Then the behavioural model from the same start (model_acq_deck): the model's REF
            receiver, tri-state detector and pump (model/xspice_blocks.cir; Icp the mean of the
            UP and DN currents at V0 and the idle pump's capacitance, measured as bench model
            does, benches/model.py pump_deck), the filter's R, C1, C2 fitted at the corner as
            bench model does (benches/cells/lf_ac.sp), and the same core load and behavioural
            oscillator; steps of at most 2 ps (its XSPICE bridges place edges on time steps).
            acq_model_us beside acq_us, and acq_model_err_pct; the two are expected within
            20 % (ACQ_AGREE), which is printed, not gated. What tells them apart is printed for
            each (prefix acq_ and acq_model_): _f0_us (VCTRL first at V0: the frequency pulled
            in), _slips (whole FB cycles gained over the record: cycle slips), _vctrl_min_v (the
            undershoot), _peak_err_ps (the largest |error|). From 1 % the error peaks at 0.93 ns
            (transistors) and 0.79 ns (model) after about 20 cycles, with no cycle slip: well
            inside half a reference period, so a detector without frequency memory (the first
            cut's, review M2) and a tri-state one act alike here, both in their linear range:
            most of the time is the tail of the slow closed-loop pole (R C1). Runs of 2026-12-23 at ss: with the first cut's detector
            (a development run of this bench on the 0.9 V point alone, its gain from 0.8..0.9 V,
            1000 cycles, the model's receivers then 40 ps) acq_us 2.15, acq_model_us 2.34
            (+9.0 %); with the tri-state one (signoff sim, nominal, the whole bench, 600 cycles)
            2.18 and 2.37 (+8.8 %). The model pulls the frequency in sooner (acq_model_f0_us
            0.113 against 0.138 us), and yet its tail reaches 30 ps about 24 cycles later; its
            pump is ideal, with Icp from currents held at V0, where the transistor pump works in
            pulses from 1.26 V down. The difference is not traced further; it is inside ACQ_AGREE.
  6. preset: in the nominal run at every corner (review M7): the servo's level in PRESET
            (preset_level: .op of spiloc_bias and spiloc_cp in PRESET with spiloc_lf on VCTRL;
            PRESET holds S2 at S2R, CB's node follows through RZ, VBP through MSV), printed as
            preset_s2_v, preset_s2z_v, preset_vbp_v, preset_vctrl_v; then the loop deck of the
            0.9 V point with S2 and CB's node started there (.ic), judged by the rule of the
            points (rerun for LONG_CYCLES when it still moves; the run fails when the longer
            record still moves, or when the servo's S2 does: below). spe_preset_ps_v09,
            spe_preset_signed_ps_v09, spe_preset_diff_ps_v09 (against the point's own),
            spe_preset_left_max_ps_v09, cycles_preset_v09; servo_settle_us_v09: the time after
            which S2, averaged over each reference period, stays within 1 mV (SERVO_S2_TOL) of its
            end value, once a line through its last 32 averages leaves at most 1 mV with modes up
            to TAU_MAX; servo_s2_step_mv_v09: PRESET's S2 less the settled S2.

Figures (`name = number`):
  spe_ps          the row static_phase: the LARGEST settled |REF-to-FB error| over the three
                  points (so one value a run is judged); spe_ps_v04, _v09, _v14 the three values
  spe_signed_ps   the row static_phase_mismatch: the signed error at the point of that largest
                  magnitude (+ = FB late); spe_signed_ps_v04 ... the three signed values
  spur_dbc        the row ref_spur: the largest reference spur (125 MHz offset) over the three
                  points, 20 log10(beta/2), beta the 125 MHz phase modulation of the behavioural
                  oscillator in its settled window; spur_dbc_v04 ... by point
  ripple_125m_mv, kvco_mhz_per_v, beta, spur_beta_dbc   review R2's figures at the point of
                  spur_dbc: the 125 MHz component of VCTRL (peak), the fitted gain,
                  beta = KVCO x ripple / fref and 20 log10(beta/2); agree with spur_dbc within 1 dB
                  by construction of the oscillator (the check is of the measurement chain)
  band_vNN, kvco_mhz_per_v_vNN, load_ca_ff, load_c_ff (total, at 0.9 V)   the fit
  cycles_vNN      the reference cycles of the record the point was judged on (RUN_CYCLES, or
                  LONG_CYCLES after a rerun); spe_left_max_ps_vNN its left_max (below)
Settled phase: the REF-to-FB error of each REF edge; the settled error is the mean of the last
N_LAST of them, once the record has stopped moving. A straight line through the last N_DRIFT
errors gives the slope at the record's end, and a decaying mode with that slope and a time
constant up to TAU_MAX has at most |slope| x TAU_MAX still to go (left_max); the point is judged
settled when left_max is at most TAIL_LEFT_MAX plus TAIL_LEFT_SHARE of the settled error, and the
run fails when the last N_DRIFT errors scatter about their line by more than RMS_MAX (a record
that wobbles or slips, not a settled loop, whatever its mean slope). A point
that is not is run again for LONG_CYCLES reference cycles and judged by the same rule; the run
fails when the longer record still moves. No tail is extrapolated: a fit of two exponentials
with modes up to 3 us read sub-ps steps of the edges (the solver's time points) on settled
records as up to 5 ps "left" (attempt 3's samples 7, 13 and 20 at tt; docs/failures.md).

Exits non-zero when a simulation or a measurement fails.
"""
import argparse
import concurrent.futures as cf
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spiloc_meas as sm  # noqa: E402
from spiloc_fit import (BenchError, env, log, fig, const_bus, header_lines, run_deck,  # noqa: E402
                        en_from_reset, run_log, log_figures, band_freqs, vctrl_freqs, ROOT)

N_DIV = 32
POINTS = (0.4, 0.9, 1.4)            # VCTRL points of review R4
KVCO_STEP = 0.1                     # the second point of each gain fit, inside 0.4..1.4 V
AMP_CODE = 8                        # fixed header code (mid-range); see the docstring
AMP_CHECK_BAND = 6                  # the band of the --amp-check (tt's band at 0.9 V)
ICP_CODE = 1                        # 200 uA nominal
BAND_PICK_GAIN = 100e6              # Hz/V, only to pick each point's band (see step 1)
REF_RAMP = 375e-12                  # linear 0..VDD ramp = 300 ps 10-90 %
REF_DELAY = 1e-9
FB_EDGE_GAIN = 35.0                 # FB = VDD/2 (1 + tanh(G sin(phase))): 80 ps 10-90 % at 125 MHz
RUN_CYCLES = 200                    # 1.6 us at 125 MHz: about 2 to 3 time constants of the zero
LONG_CYCLES = 500                   # the rerun of a point whose record still moves at its end: 4 us,
                                    # over five times the slowest filter zero (ss)
TMAX_S = 40e-12                     # largest time step of the loop decks
N_LAST = 8                          # the settled error: mean of the last 8 REF edges' errors
N_DRIFT = 32                        # the slope at the record's end: a line through the last 32 errors
TAU_MAX = 3e-6                      # slowest mode the judgement allows for: the filter zero R C1 is
                                    # 0.42 / 0.56 / 0.76 us at ff / tt / ss (cells/spiloc_lf.spice, from
                                    # benches/cells/lf_ac.sp) and the closed loop's slow pole is faster
                                    # than it; a slower mode (the pump's servo, which no kept deck has
                                    # timed) shows as a slope at the record's end
RMS_MAX = 1e-12                     # scatter of the last N_DRIFT errors about their line that fails the
                                    # run (as the tail fit's residual did; the edges on the solver's
                                    # steps wobble by hundredths to tenths of a ps: TMAX_S)
TAIL_LEFT_MAX = 2e-12               # left_max allowed at the end,
TAIL_LEFT_SHARE = 0.05              # plus this share of the settled error
SPUR_CYCLES = 32                    # settled window of the spur and ripple, reference cycles
AC_FROM, AC_TO = 1e5, 2e9           # .ac range of the load fit
# acquisition (step 5)
ACQ_CORNERS = ("ss",)               # the corner of the slowest loop (largest R C1, lowest Icp)
ACQ_V0 = 0.9                        # lock point: the middle point, where the 0.9 V point's band and
                                    # gain hold, and the 1 % start (some 0.3 to 0.4 V above it) stays
                                    # inside 0.4..1.4 V
ACQ_OFFSET = 0.01                   # the oscillator starts 1 % fast: f = 1.01 x 32 fref
ACQ_WINDOW = (0.4, 1.4)             # the start must lie inside the pump's compliance window
ACQ_CYCLES = 600                    # reference cycles of the acquisition record (4.8 us at 125 MHz):
                                    # about twice the lock time at ss (2.1 us on transistors, 2.3 us
                                    # in the model, 1000-cycle development runs of this bench on the
                                    # first cut's detector, 2026-12-23), so the record's end shows lock
ACQ_PHASE_MAX = 30e-12              # locked cycle: |REF-to-FB error| at most 30 ps,
ACQ_PPM_MAX = 100.0                 # and the FB period within 100 ppm of REF's,
ACQ_RUN = 8                         # for 8 consecutive REF cycles
ACQ_AGREE = 0.20                    # the model's acquisition time within 20 % of the transistors'
MODEL_TMAX_S = 2e-12                # largest step of the model's acquisition deck: its XSPICE
                                    # bridges place REF and FB edges on time steps (known traps)
MODEL_TSTEP_S = 20e-12              # its output grid (.options interp): the phase node is smooth
# servo from PRESET's level (step 6, review M7)
SERVO_S2_TOL = 1e-3                 # S2, averaged over each REF cycle, within 1 mV of its end value


def tag(v):
    return "v%02d" % round(10 * v)


# --------------------------------------------------------------------------- measurements

def settled_phase(ref_edges, fb_edges):
    """Settled REF-to-FB error from the edges: the error of each REF edge (+ = FB late); spe the
    mean of the last N_LAST, slope the slope (s/s) of a straight line through the last N_DRIFT,
    left_max = |slope| x TAU_MAX (the most that a decaying mode with that slope and a time constant
    up to TAU_MAX has still to go), rms the scatter of those errors about that line, last_span their
    spread. Seconds."""
    ref = np.asarray(ref_edges, float)
    err = sm.phase_errors(ref, fb_edges)
    if len(ref) < N_DRIFT:
        raise sm.MeasureError("settled_phase: %d REF edges, %d needed" % (len(ref), N_DRIFT))
    t, e = ref[-N_DRIFT:], err[-N_DRIFT:]
    line = np.polyfit(t - t[0], e, 1)
    r = e - np.polyval(line, t - t[0])
    return {"spe": float(np.mean(err[-N_LAST:])), "slope": float(line[0]),
            "left_max": abs(float(line[0])) * TAU_MAX, "rms": float(np.sqrt(np.mean(r * r))),
            "last_span": float(np.max(e) - np.min(e)), "n": int(len(ref))}


def fb_edges_from_phase(t, ph, fref, t_mid):
    """Rising FB edges of the behavioural oscillator, from its phase node: FB rises where
    x = fref (t - t_mid) + ph / N_DIV passes a whole number (the BFB source's sin(2 pi x) crosses
    zero upwards). x is interpolated linearly between the time points: ph is the integral of
    VCTRL, so it is smooth, and the edges do not depend on where the solver put its steps."""
    t, ph = np.asarray(t, float), np.asarray(ph, float)
    x = fref * (t - t_mid) + ph / N_DIV
    if len(x) < 2 or not np.all(np.diff(x) > 0):
        raise sm.MeasureError("fb_edges_from_phase: the oscillator's phase does not advance")
    ks = np.arange(math.ceil(x[0]), math.floor(x[-1]) + 1)
    return np.interp(ks, x, t)


def acquisition(ref_edges, fb_edges, fref, t_start=0.0):
    """Acquisition from a record's edges. REF edges outside the span of the FB edges (by half a
    period) are not scored; each scored REF edge k is paired with its nearest FB edge (error e_k,
    + = FB late). Cycle k (REF edges k, k + 1) is locked when |e_k| <= ACQ_PHASE_MAX and the FB
    period between the paired edges is within ACQ_PPM_MAX of REF's. Returns acq (s, from t_start
    to the first REF edge of the first ACQ_RUN consecutive locked cycles; None when there are
    none), first (its cycle), end_locked (the last ACQ_RUN cycles are locked), n (cycles scored),
    err (the errors), ppm (FB period against REF's, by cycle)."""
    ref = np.asarray(ref_edges, float)
    fb = np.asarray(fb_edges, float)
    if len(fb) < 2:
        raise sm.MeasureError("acquisition: %d FB edges" % len(fb))
    half = 0.5 / fref
    ref = ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)]
    if len(ref) < ACQ_RUN + 1:
        raise sm.MeasureError("acquisition: %d scored REF edges, %d needed" % (len(ref), ACQ_RUN + 1))
    err = sm.phase_errors(ref, fb)
    near = ref + err
    ppm = (np.diff(near) / np.diff(ref) - 1.0) * 1e6
    good = (np.abs(err[:-1]) <= ACQ_PHASE_MAX) & (np.abs(ppm) <= ACQ_PPM_MAX)
    runs = np.convolve(good.astype(int), np.ones(ACQ_RUN, int), "valid")
    hits = np.nonzero(runs == ACQ_RUN)[0]
    first = int(hits[0]) if len(hits) else None
    return {"acq": None if first is None else float(ref[first] - t_start), "first": first,
            "end_locked": bool(runs[-1] == ACQ_RUN), "n": int(len(good)), "err": err, "ppm": ppm}


def judge_acquisition(acq, what):
    """BenchError when the record never locked, or did not stay locked to its end."""
    if acq["first"] is None:
        raise BenchError("%s: not locked in %d cycles (no %d consecutive cycles with |error| <= %.3g ps "
                         "and the FB period within %.3g ppm; at the end %.4g ps, %.4g ppm)"
                         % (what, acq["n"], ACQ_RUN, ACQ_PHASE_MAX * 1e12, ACQ_PPM_MAX,
                            acq["err"][-2] * 1e12, acq["ppm"][-1]))
    if not acq["end_locked"]:
        raise BenchError("%s: locked at %.4g us but not at the end of its %d cycles (%.4g ps, %.4g ppm)"
                         % (what, acq["acq"] * 1e6, acq["n"], acq["err"][-2] * 1e12, acq["ppm"][-1]))


def settle_time(t, x, t_from, t_to, fref, tol):
    """How x (the servo's S2) settles: x averaged over each reference period from t_from; its end
    value the mean of the last N_LAST averages; left_max = |slope| x TAU_MAX, the slope of a line
    through the last N_DRIFT averages (what a mode up to TAU_MAX may still move, as in
    settled_phase). Returns (time, end, first, left_max): time from t_from after which the
    averages stay within tol of the end value, None when left_max exceeds tol (x still moves at
    the record's end); first, the first period's average."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    n = int(math.floor((t_to - t_from) * fref + 1e-9))
    if n < N_DRIFT:
        raise sm.MeasureError("settle_time: %d periods, %d needed" % (n, N_DRIFT))
    if t_from < t[0] or t_from + n / fref > t[-1] * (1 + 1e-12):
        raise sm.MeasureError("settle_time: window outside the data")
    # the running integral of x (trapezoids), read at the period bounds
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))])
    avg = np.diff(np.interp(t_from + np.arange(n + 1) / fref, t, integral)) * fref
    end = float(np.mean(avg[-N_LAST:]))
    left_max = abs(float(np.polyfit(np.arange(N_DRIFT) / fref, avg[-N_DRIFT:], 1)[0])) * TAU_MAX
    if left_max > tol:
        return None, end, float(avg[0]), left_max
    out = np.nonzero(np.abs(avg - end) > tol)[0]
    k = int(out[-1]) + 1 if len(out) else 0
    return k / fref, end, float(avg[0]), left_max


def tone(t, x, f, t_from, t_to, per_cycle=128):
    """Peak amplitude of the component of x at frequency f over [t_from, t_to] (a whole number
    of periods): x resampled on a uniform grid, a quadratic trend removed (the loop's slow tail),
    then one DFT bin. Returns the amplitude in the units of x."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    ncyc = (t_to - t_from) * f
    if abs(ncyc - round(ncyc)) > 1e-6 or round(ncyc) < 1:
        raise sm.MeasureError("tone: the window holds %.6g periods, a whole number is needed" % ncyc)
    if t_from < t[0] or t_to > t[-1]:
        raise sm.MeasureError("tone: window outside the data")
    n = int(round(ncyc)) * per_cycle
    tu = t_from + (np.arange(n) + 0.5) * (t_to - t_from) / n
    xu = np.interp(tu, t, x)
    u = (tu - tu.mean()) / (t_to - t_from)
    xu = xu - np.polyval(np.polyfit(u, xu, 2), u)
    z = np.sum(xu * np.exp(-2j * np.pi * f * tu)) * 2.0 / n
    return float(abs(z))


def fit_load(freq, y, taus=None):
    """Fit Y(f) = G + s Ca + sum_k s Ck / (1 + s Rk Ck), k = 1, 2 (the varactors behind their
    distributed series resistance) to an admittance, with relative error weights: tau1 < tau2 on
    a log grid, G, Ca, C1, C2 >= 0 by least squares. Returns dict(g, ca, branches=[(rk, ck)],
    rms_rel); branches with no capacitance are left out."""
    w = 2 * np.pi * np.asarray(freq, float)
    y = np.asarray(y, complex)
    wt = 1.0 / np.abs(y)
    s = 1j * w

    def solve(cols):
        a = np.column_stack(cols) * wt[:, None]
        b = y * wt
        A = np.vstack([a.real, a.imag])
        B = np.concatenate([b.real, b.imag])
        coef, *_ = np.linalg.lstsq(A, B, rcond=None)
        r = A @ coef - B
        return coef, float(np.sqrt(np.mean(r * r)))

    if taus is None:
        taus = np.geomspace(1e-12, 1e-7, 61)
    best = None
    one = np.ones_like(s)
    for i, t1 in enumerate(taus):
        b1 = s / (1 + s * t1)
        coef, rms = solve([one, s, b1])
        if min(coef[1:]) >= 0 and (best is None or rms < best[0]):
            best = (rms, coef, [t1])
        for t2 in taus[i + 1:]:
            coef, rms = solve([one, s, b1, s / (1 + s * t2)])
            if min(coef[1:]) >= 0 and (best is None or rms < best[0]):
                best = (rms, coef, [t1, t2])
    if best is None:
        (g, c), rms = solve([one, s])
        return {"g": float(max(g, 0.0)), "ca": float(c), "branches": [], "rms_rel": rms}
    rms, coef, tl = best
    br = [(float(t / c), float(c)) for t, c in zip(tl, coef[2:]) if c > 0]
    return {"g": float(max(coef[0], 0.0)), "ca": float(coef[1]), "branches": br, "rms_rel": rms}


def band_for(f0_hz, f15_hz, f_need_hz):
    """The band code 0..15 nearest to giving f_need, with 1/f^2 linear in the code between the
    measured ends (the bank's units, sized by bit, step its capacitance in about equal parts)."""
    x0, x15, xn = f0_hz ** -2, f15_hz ** -2, f_need_hz ** -2
    return int(np.clip(round(15 * (xn - x0) / (x15 - x0)), 0, 15))


# --------------------------------------------------------------------------- decks

def bias_lines(vdd):
    return [
        "VDD VDD 0 %g" % vdd,
        "VPD PD 0 0",
        "xbias VDD 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias",
        "RIB1 IB_CML1 0 30k",
        "RIB2 IB_CML2 0 30k",
        "RIB3 IB_DET 0 30k",
        "RIB4 IB_BUF 0 30k",
    ]


def load_ac(work, cells, vdd, bands):
    """The core's admittance at VCTRL, one .ac a point; returns {v0: (freq, Y)}."""
    deck = header_lines("pump: VCTRL load of the oscillator core (.ac)", cells)
    deck += bias_lines(vdd) + ["RIBCP IB_CP 0 30k"]
    deck += ["VVCTRL VCTRL 0 DC 0.9 AC 1"]
    deck += const_bus("AMP", 5, AMP_CODE, vdd) + const_bus("BAND", 4, bands[POINTS[0]], vdd)
    deck += ["xvco VDD 0 TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD "
             "spiloc_vco_core", "xcoil TP TN 0 spiloc_coil"]
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12"]
    out = {}
    for k, v0 in enumerate(POINTS):
        deck += ["alter vvctrl dc = %g" % v0]
        deck += ["alter vband%d dc = %g" % (3 - i, vdd * ((bands[v0] >> (3 - i)) & 1)) for i in range(4)]
        deck += ["ac dec 10 %g %g" % (AC_FROM, AC_TO),
                 "let yre = real(-i(vvctrl))", "let yim = imag(-i(vvctrl))",
                 "let fr = real(frequency)",
                 "wrdata %s fr yre yim" % os.path.join(work, "load_%d.txt" % k),
                 "destroy all"]
        out[v0] = os.path.join(work, "load_%d.txt" % k)
    deck += [".endc", ".end"]
    run_deck(work, "load", deck)
    res = {}
    for v0, path in out.items():
        d = sm.read_table(path)
        cols = list(d)
        fr, yre, yim = d[cols[-3]], d[cols[-2]], d[cols[-1]]
        res[v0] = (fr, yre + 1j * yim)
    return res


def core_and_osc_lines(load, kvco, v0, vdd, fref, t_mid):
    """The core's fitted load on VCTRL (its two R-C branches and G; Ca is the caller's) and the
    behavioural oscillator: ph in output cycles, d ph/dt = KVCO (VCTRL - V0) from t = 0, and
    FB = f/32 with rising edges where fref (t - t_mid) + ph/32 is a whole number."""
    lines = []
    for k, (rk, ck) in enumerate(load["branches"]):
        lines += ["RLB%d VCTRL nlb%d %.6g" % (k, k, rk), "CLB%d nlb%d 0 %.6g" % (k, k, ck)]
    if load["g"] > 0:
        lines += ["RLG VCTRL 0 %.6g" % (1.0 / load["g"])]
    return lines + [
        "BPH 0 ph I = %.8g * (v(VCTRL) - %g) * u(time)" % (kvco, v0),
        "CPH ph 0 1",
        "RPH ph 0 1e15",
        "BFB FB 0 V = %g * (1 + tanh(%g * sin(2 * pi * (%.10g * (time - %.10g) + v(ph) / %d))))"
        % (vdd / 2, FB_EDGE_GAIN, fref, t_mid, N_DIV),
    ]


def loop_deck(cells, vdd, fref, v0, kvco, load, name, out, cycles=RUN_CYCLES, v_start=None, ics=None,
              saves=()):
    """The loop deck of one point (see the docstring, step 4). v_start: VCTRL and C1's node start
    there instead of at V0 (the acquisition, step 5); ics: more initial conditions {node: volts}
    (the servo's nodes from PRESET's level, step 6); saves: more vectors written."""
    tref = 1.0 / fref
    t_mid = REF_DELAY + REF_RAMP / 2          # first REF mid-rail crossing at the source
    deck = header_lines("pump: loop at VCTRL %.2f V" % v0, cells)
    # reltol 1e-4 (default 1e-3): the settled error is a few ps out of 8 ns, and at the default
    # the edges wandered by steps of about 1 ps and the settled value moved by 3 ps (ff, 1.4 V:
    # 0.8 ps against 4.1 ps at 1e-4, with a smooth exponential tail; docs/failures.md)
    deck += [".options reltol=1e-4"]
    deck += bias_lines(vdd)
    deck += [
        "VREFS refs 0 PULSE(0 %g %g %g %g %g %g)" % (vdd, REF_DELAY, REF_RAMP, REF_RAMP,
                                                    tref / 2 - REF_RAMP, tref),
        "RREF refs REF 50",
        # EN from reset (spiloc_fit.en_from_reset), before REF's first edge (its ramp starts at
        # REF_DELAY, 1 ns)
        "VEN EN 0 %s" % en_from_reset(vdd),
        "xpfd VDD 0 REF FB EN UP UPB DN DNB REFO spiloc_pfd",
        "CREFO REFO 0 20f",
        "VHOLD HOLD 0 0",
        "VPRESET PRESET 0 0",
    ] + const_bus("ICP", 2, ICP_CODE, vdd) + [
        "xcp VDD 0 UP UPB DN DNB VCTRL IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp",
        "xlf VCTRL 0 spiloc_lf",
        # the oscillator core's load on VCTRL, fitted from its .ac at this corner and point
        "CLA VCTRL 0 %.6g" % load["ca"],
    ]
    # VCTRL at V0 for the operating point (the filter's inner nodes follow through its resistors)
    ic = ["v(VCTRL)=%g" % v0, "v(ph)=0"]
    if v_start is not None:
        ic = ["v(VCTRL)=%.6g" % v_start, "v(xlf.n2)=%.6g" % v_start, "v(ph)=0"]
    ic += ["v(%s)=%.6g" % (node, x) for node, x in sorted((ics or {}).items())]
    deck += core_and_osc_lines(load, kvco, v0, vdd, fref, t_mid) + [".ic " + " ".join(ic)]
    tstop = cycles * tref + REF_DELAY
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12",
             "save v(ref) v(fb) v(vctrl) v(ph)" + "".join(" " + v for v in saves),
             "tran 10p %.6g 0 %.4g" % (tstop, TMAX_S),
             "wrdata %s v(ref) v(fb) v(vctrl) v(ph)" % out + "".join(" " + v for v in saves),
             "rusage traniter tranpoints trantime",
             ".endc", ".end"]
    return deck


PRESET_NODES = ("xcp.s2", "xcp.s2z", "xcp.vbp", "xcp.s2r", "xcp.vdum", "vctrl")


def preset_level(work, cells, vdd):
    """The servo's level in PRESET (step 6): spiloc_bias and spiloc_cp with PRESET high, the
    detector's outputs idle (EN low: UP = DN = 0), spiloc_lf on VCTRL, which A1 drives to VPRE.
    PRESET holds S2 at S2R through its transmission gate, CB's node s2z follows through RZ (RZ CB
    about 0.2 us) and VBP follows S2 through MSV; the sequencer holds PRESET through WAKE (1.5 us
    at least), the trim and the band search, so the operating point is the level it leaves.
    Returns {node: volts} for PRESET_NODES."""
    deck = header_lines("pump: the servo's level in PRESET", cells)
    deck += bias_lines(vdd)
    deck += ["VHOLD HOLD 0 0", "VPRESET PRESET 0 %g" % vdd,
             "VUP UP 0 0", "VUPB UPB 0 %g" % vdd, "VDN DN 0 0", "VDNB DNB 0 %g" % vdd]
    deck += const_bus("ICP", 2, ICP_CODE, vdd)
    deck += ["xcp VDD 0 UP UPB DN DNB VCTRL IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp",
             "xlf VCTRL 0 spiloc_lf",
             ".control", "set num_threads=1", "op"]
    deck += ['echo "preset_%s = $&v(%s)"' % (n.replace("xcp.", ""), n) for n in PRESET_NODES]
    deck += [".endc", ".end"]
    text = run_log(work, "preset", deck)
    v = log_figures(text, ["preset_" + n.replace("xcp.", "") for n in PRESET_NODES])
    return {n: v["preset_" + n.replace("xcp.", "")] for n in PRESET_NODES}


def model_acq_deck(vdd, fref, v0, kvco, load, v_start, icp, lf, c_pump, out, cycles):
    """The behavioural model's acquisition from the same start (step 5): REF as in the loop
    decks into the model's REF receiver (spiloc_rx_x), the model's tri-state detector
    (spiloc_pfd_x, model/xspice_blocks.cir) and its pump (spiloc_cp_x, Icp as bench model
    measures it), the filter's R, C1, C2 from benches/cells/lf_ac.sp at the corner, the pump's
    idle capacitance, and the same core load and behavioural oscillator as the transistor deck
    (FB into the detector through the model's 1 ps bridge)."""
    tref = 1.0 / fref
    t_mid = REF_DELAY + REF_RAMP / 2
    deck = ["* pump: acquisition of the behavioural model (generated by benches/pump.py)",
            ".param vdd = %g" % vdd,
            ".include %s" % os.path.join(ROOT, "model", "xspice_blocks.cir"),
            ".options method=trap interp",
            "VREF REF 0 PULSE(0 %g %g %g %g %g %g)" % (vdd, REF_DELAY, REF_RAMP, REF_RAMP,
                                                      tref / 2 - REF_RAMP, tref),
            "Xrx REF refo_d spiloc_rx_x",
            "Aen en_d bx_one",
            "Afb [FB] [fb_d] bx_adc",
            "Xpfd refo_d fb_d en_d up_d dn_d spiloc_pfd_x",
            "Aupdn [up_d dn_d] [up dn] bx_dac_cp",
            "VHOLD hold 0 0", "VPRESET preset 0 0", "VVPRE vpre 0 %g" % v0]
    deck += const_bus("ICP", 2, ICP_CODE, vdd)
    deck += ["Xcp up dn VCTRL hold preset ICP1 ICP0 vpre spiloc_cp_x icp=%.6g icp_code=%d vdd=%g"
             % (icp, ICP_CODE, vdd),
             # spiloc_lf as bench model holds it (lf_ac.sp at the corner), and the pump's capacitance
             "R1 VCTRL n2 %.6g" % (lf["r_kohm"] * 1e3), "C1 n2 0 %.6g" % (lf["c1_pf"] * 1e-12),
             "C2 VCTRL 0 %.6g" % (lf["c2_pf"] * 1e-12), "CPUMP VCTRL 0 %.6g" % c_pump,
             "CLA VCTRL 0 %.6g" % load["ca"]]
    deck += core_and_osc_lines(load, kvco, v0, vdd, fref, t_mid)
    deck += [
        ".ic v(VCTRL)=%.6g v(n2)=%.6g v(ph)=0" % (v_start, v_start),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "save v(ref) v(vctrl) v(ph)",
        "tran %.4g %.6g 0 %.4g" % (MODEL_TSTEP_S, cycles * tref + REF_DELAY, MODEL_TMAX_S),
        "wrdata %s v(ref) v(vctrl) v(ph)" % out,
        "rusage traniter tranpoints trantime",
        ".endc", ".end"]
    return deck


def acq_record(path, vdd, fref):
    """REF edges (v(ref) at the pin) and FB edges (from the phase node) of an acquisition record;
    returns (acquisition(), table)."""
    d = sm.read_table(path)
    t = d["time"]
    ref = sm.rising_edges(t, d["v(ref)"], vdd / 2)
    fb = fb_edges_from_phase(t, d["v(ph)"], fref, REF_DELAY + REF_RAMP / 2)
    return acquisition(ref, fb, fref), d


class NotSettled(BenchError):
    """The record does not tell its settled error (see the docstring)."""


def judge_settled(sp):
    """Raise BenchError when the last errors scatter about their line by more than RMS_MAX, and
    NotSettled when the record's end still moves: left_max above TAIL_LEFT_MAX + TAIL_LEFT_SHARE x
    |settled error|."""
    if sp["rms"] > RMS_MAX:
        raise BenchError("the last %d errors scatter by %.3g ps rms about their line, above %.3g ps"
                         % (N_DRIFT, sp["rms"] * 1e12, RMS_MAX * 1e12))
    allowed = TAIL_LEFT_MAX + TAIL_LEFT_SHARE * abs(sp["spe"])
    if sp["left_max"] > allowed:
        raise NotSettled("not settled: the last %d errors move %.3g ps/us, up to %.3g ps still to go "
                         "with modes up to %.3g us (allowed %.3g ps); %.3g ps over the last %d"
                         % (N_DRIFT, sp["slope"] * 1e12 * 1e-6, sp["left_max"] * 1e12, TAU_MAX * 1e6,
                            allowed * 1e12, sp["spe"] * 1e12, N_LAST))


def measure_point(path, vdd, fref, kvco):
    d = sm.read_table(path)
    t = d["time"]
    ref = sm.rising_edges(t, d["v(ref)"], vdd / 2)
    fb = sm.rising_edges(t, d["v(fb)"], vdd / 2)
    sp = settled_phase(ref, fb)
    judge_settled(sp)
    tref = 1.0 / fref
    t_to = REF_DELAY + (math.floor((t[-1] - REF_DELAY) / tref)) * tref
    t_from = t_to - SPUR_CYCLES * tref
    beta = tone(t, 2 * np.pi * d["v(ph)"], fref, t_from, t_to)
    ripple = tone(t, d["v(vctrl)"], fref, t_from, t_to)
    return sp, beta, ripple


def loop_point(run, measure, work, v0, stem="loop_", cycles_fig="cycles_"):
    """The loop at one point: run(name, out, cycles) makes the record, measure(out) judges it.
    A record that cannot tell its settled error (NotSettled) is made again over LONG_CYCLES and
    judged by the same rule; prints cycles_vNN, the cycles of the record judged (the deck's
    name and the figure's begin with stem and cycles_fig)."""
    for cycles, suffix in ((RUN_CYCLES, ""), (LONG_CYCLES, "_long")):
        name = stem + tag(v0) + suffix
        out = os.path.join(work, name + ".txt")
        run(name, out, cycles)
        try:
            r = measure(out)
        except NotSettled as exc:
            if cycles == LONG_CYCLES:
                raise BenchError("point %.2f V, %d cycles: %s" % (v0, cycles, exc))
            log("VCTRL %.2f V, %d cycles: %s; run again for %d cycles" % (v0, cycles, exc, LONG_CYCLES))
            continue
        except sm.MeasureError as exc:
            raise BenchError("point %.2f V: %s" % (v0, exc))
        fig(cycles_fig + tag(v0), cycles)
        return r


def preset_case(work, cells, vdd, fref, v0, kvco, load):
    """Step 6 (review M7): the loop at v0 with the servo started from PRESET's level. Returns the
    settled phase error (s); main prints its difference from the point's own run, which runs
    beside it."""
    lvl = preset_level(work, cells, vdd)
    log("PRESET level: %s" % ", ".join("%s %.4f V" % (n, x) for n, x in lvl.items()))
    fig("preset_s2_v", lvl["xcp.s2"])
    fig("preset_s2z_v", lvl["xcp.s2z"])
    fig("preset_vbp_v", lvl["xcp.vbp"])
    fig("preset_vctrl_v", lvl["vctrl"])
    ics = {"xcp.s2": lvl["xcp.s2"], "xcp.s2z": lvl["xcp.s2z"]}
    saves = ("v(xcp.s2)", "v(xcp.vbp)")

    def measure(out):
        sp, _, _ = measure_point(out, vdd, fref, kvco)
        d = sm.read_table(out)
        t = d["time"]
        t_to = math.floor(t[-1] * fref) / fref
        ts, s2_end, s2_first, left = settle_time(t, d["v(xcp.s2)"], 0.0, t_to, fref, SERVO_S2_TOL)
        if ts is None:
            raise NotSettled("the servo's S2 still moves at the record's end: up to %.3g mV still "
                             "to go with modes up to %.3g us (allowed %.3g mV)"
                             % (left * 1e3, TAU_MAX * 1e6, SERVO_S2_TOL * 1e3))
        return sp, ts, s2_end, s2_first

    sp, ts, s2_end, s2_first = loop_point(
        lambda name, out, cycles: run_deck(work, name, loop_deck(
            cells, vdd, fref, v0, kvco, load, name, out, cycles, ics=ics, saves=saves)),
        measure, work, v0, stem="preset_", cycles_fig="cycles_preset_")
    log("VCTRL %.2f V from PRESET's servo level: spe %.2f ps, S2 %.4f V at the start (cycle mean) "
        "to %.4f V, settled within %.3g mV after %.3f us"
        % (v0, sp["spe"] * 1e12, s2_first, s2_end, SERVO_S2_TOL * 1e3, ts * 1e6))
    fig("spe_preset_ps_" + tag(v0), abs(sp["spe"]) * 1e12)
    fig("spe_preset_signed_ps_" + tag(v0), sp["spe"] * 1e12)
    fig("spe_preset_left_max_ps_" + tag(v0), sp["left_max"] * 1e12)
    fig("servo_settle_us_" + tag(v0), ts * 1e6)
    fig("servo_s2_step_mv_" + tag(v0), (lvl["xcp.s2"] - s2_end) * 1e3)
    return sp["spe"]


def plot_acquisition(res, fref, png, title):
    """The acquisition records (res: {what: (acquisition(), table)}): the REF-to-FB error by REF
    edge and VCTRL against time, with the lock times marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig_, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for (what, (acq, d)), colour in zip(res.items(), ("tab:blue", "tab:orange")):
        k = np.arange(len(acq["err"]))
        t_edge = (REF_DELAY + REF_RAMP / 2 + k / fref) * 1e6
        ax[0].plot(t_edge, acq["err"] * 1e12, lw=0.8, color=colour,
                   label="%s: locked %.2f us" % (what, acq["acq"] * 1e6))
        ax[0].axvline(acq["acq"] * 1e6, color=colour, lw=0.6, ls="--")
        t, v = d["time"], d["v(vctrl)"]
        n = int(math.floor(t[-1] * fref))
        integral = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
        avg = np.diff(np.interp(np.arange(n + 1) / fref, t, integral)) * fref
        ax[1].plot((np.arange(n) + 0.5) / fref * 1e6, avg, lw=0.8, color=colour, label=what)
    ax[0].axhspan(-ACQ_PHASE_MAX * 1e12, ACQ_PHASE_MAX * 1e12, color="0.85")
    ax[0].set_ylabel("REF-to-FB error (ps)")
    ax[0].legend(loc="lower right", fontsize=8)
    ax[1].set_ylabel("VCTRL, mean a REF cycle (V)")
    ax[1].set_xlabel("time (us)")
    ax[1].legend(loc="upper right", fontsize=8)
    ax[0].set_title(title, fontsize=9)
    fig_.tight_layout()
    fig_.savefig(png, dpi=80)
    plt.close(fig_)


def acquisition_case(work, cells, vdd, fref, kvco, load):
    """Step 5: acquisition from 1 % fast on transistors, and the behavioural model from the same
    start. Prints acq_us, acq_model_us and what tells them apart."""
    import model as model_bench   # benches/model.py: the model's pump current and filter fit
    v0 = ACQ_V0
    f0 = N_DIV * fref
    v_start = v0 + ACQ_OFFSET * f0 / kvco
    if not ACQ_WINDOW[0] <= v_start <= ACQ_WINDOW[1]:
        raise BenchError("acquisition: the start %.3f V for %.3g %% fast lies outside %.1f..%.1f V "
                         "(KVCO %.4g MHz/V)" % (v_start, 100 * ACQ_OFFSET, ACQ_WINDOW[0],
                                                ACQ_WINDOW[1], kvco / 1e6))
    fig("acq_v0_v", v0)
    fig("acq_v_start_v", v_start)
    fig("acq_cycles", ACQ_CYCLES)
    res = {}
    out = os.path.join(work, "acq.txt")
    run_deck(work, "acq", loop_deck(cells, vdd, fref, v0, kvco, load, "acq", out, ACQ_CYCLES,
                                    v_start=v_start))
    res["transistors"] = acq_record(out, vdd, fref)
    i_up, i_dn, c_pump = model_bench.pump_deck(work, cells, vdd, v0)
    icp = (i_up + i_dn) / 2
    lf = model_bench.lf_fit(work, cells, v0)
    log("model: Icp %.4g uA (UP %.4g, DN %.4g), pump %.4g pF; R %.4g kohm, C1 %.4g pF, C2 %.4g pF"
        % (icp * 1e6, i_up * 1e6, i_dn * 1e6, c_pump * 1e12, lf["r_kohm"], lf["c1_pf"], lf["c2_pf"]))
    fig("acq_model_icp_ua", icp * 1e6)
    out = os.path.join(work, "acq_model.txt")
    run_deck(work, "acq_model", model_acq_deck(vdd, fref, v0, kvco, load, v_start, icp, lf, c_pump,
                                               out, ACQ_CYCLES))
    res["model"] = acq_record(out, vdd, fref)
    for what, (acq, d) in res.items():
        key = "acq" if what == "transistors" else "acq_model"
        t, vc = d["time"], d["v(vctrl)"]
        below = np.nonzero(vc <= v0)[0]
        fig(key + "_f0_us", t[below[0]] * 1e6 if len(below) else float("nan"))
        fig(key + "_slips", round(float(d["v(ph)"][-1]) / N_DIV))
        fig(key + "_vctrl_min_v", float(np.min(vc)))
        fig(key + "_peak_err_ps", float(np.max(np.abs(acq["err"]))) * 1e12)
        judge_acquisition(acq, "acquisition (%s)" % what)
        fig(key + "_us", acq["acq"] * 1e6)
        log("acquisition (%s): locked from %.4g us (cycle %d), end error %.3g ps"
            % (what, acq["acq"] * 1e6, acq["first"], acq["err"][-2] * 1e12))
    plot_acquisition(res, fref, os.path.join(work, "pump_acq.png"),
                     "bench pump: acquisition from 1 %% fast at %s, transistors and model"
                     % env("SIGNOFF_CORNER"))
    a, m = res["transistors"][0]["acq"], res["model"][0]["acq"]
    fig("acq_model_err_pct", 100 * (m / a - 1))
    if abs(m / a - 1) > ACQ_AGREE:
        log("acquisition: the model's %.4g us is %+.1f %% from the transistors' %.4g us, outside +-%.0f %%"
            % (m * 1e6, 100 * (m / a - 1), a * 1e6, 100 * ACQ_AGREE))


def main():
    global POINTS
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--points", default="",
                    help="comma list of VCTRL points (development only; sign-off runs all three)")
    ap.add_argument("--amp-check", action="store_true",
                    help="only print KVCO at 0.85..0.95 V in band AMP_CHECK_BAND for AMP 0, 8, 16, 31 "
                         "(the fixed AMP code's justification; not a sign-off figure)")
    a = ap.parse_args()
    if a.amp_check:
        work = env("SIGNOFF_DIR")
        os.makedirs(work, exist_ok=True)
        vdd = float(env("SIGNOFF_VDD"))
        for code in (0, 8, 16, 31):
            fv = vctrl_freqs(work, env("SIGNOFF_NETLIST"), vdd, code, AMP_CHECK_BAND, [0.85, 0.95],
                             4e9, name="ampchk_%d" % code)
            fig("kvco_mhz_per_v_amp%02d" % code, (fv[1] - fv[0]) / 0.1 / 1e6)
        return
    if a.points:
        POINTS = tuple(float(x) for x in a.points.split(","))
    t_start = time.time()
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    fref = float(env("SIGNOFF_FREF_MHZ", "125")) * 1e6
    work = env("SIGNOFF_DIR")
    os.makedirs(work, exist_ok=True)
    cells = env("SIGNOFF_NETLIST")
    f0 = N_DIV * fref
    log("pump bench: corner %s, vdd %.3g V, fref %.4g MHz, seed %s"
        % (corner, vdd, fref / 1e6, os.environ.get("SIGNOFF_SEED", "-")))

    # 1. the band of each point
    fb0, fb15 = band_freqs(work, cells, vdd, AMP_CODE, f0, [0, 15], vctrl=0.9, name="band")
    log("band 0 %.4f GHz, band 15 %.4f GHz at 0.9 V" % (fb0 / 1e9, fb15 / 1e9))
    # 2. KVCO near each point, in the band picked for it
    bands, kvco = {}, {}
    for v0 in POINTS:
        v1 = v0 + KVCO_STEP if v0 + KVCO_STEP <= POINTS[-1] + 1e-9 else v0 - KVCO_STEP
        guess = f0 - BAND_PICK_GAIN * (v0 - 0.9)  # the band's frequency at 0.9 V for f0 at v0
        b = band_for(fb0, fb15, guess)
        fv = vctrl_freqs(work, cells, vdd, AMP_CODE, b, sorted([v0, v1]), f0, name="kvco_" + tag(v0))
        k = (fv[1] - fv[0]) / abs(v1 - v0)
        if not k > 0:
            raise BenchError("no positive gain at VCTRL %.2f V in band %d" % (v0, b))
        bands[v0], kvco[v0] = b, k
        fig("band_" + tag(v0), b)
        fig("kvco_mhz_per_v_" + tag(v0), k / 1e6)
        fig("f_at_v0_ghz_" + tag(v0), (fv[0] if v0 < v1 else fv[1]) / 1e9)
    # 3. the core's VCTRL load
    ys = load_ac(work, cells, vdd, bands)
    loads = {}
    for v0 in POINTS:
        fr, y = ys[v0]
        keep = (fr >= AC_FROM * 0.99) & (fr <= AC_TO * 1.01)
        loads[v0] = fit_load(fr[keep], y[keep])
        ld = loads[v0]
        log("load at %.2f V: G %.3g S, Ca %.4g fF, %s, rel rms %.3g"
            % (v0, ld["g"], ld["ca"] * 1e15, ", ".join("%.4g ohm + %.4g fF" % (r, c * 1e15)
                                                     for r, c in ld["branches"]), ld["rms_rel"]))
        if ld["rms_rel"] > 0.05:
            raise BenchError("the load fit at %.2f V misses the .ac by %.1f %%" % (v0, 100 * ld["rms_rel"]))
    mid = loads[min(POINTS, key=lambda v: abs(v - 0.9))]
    fig("load_ca_ff", mid["ca"] * 1e15)
    fig("load_c_ff", (mid["ca"] + sum(c for _, c in mid["branches"])) * 1e15)
    # 4. the loop at each point, and in the nominal run (a mismatch sample has SIGNOFF_SEED set)
    # 5. and 6., all side by side: each is its own deck, one ngspice thread each, so a run's time
    # is its longest deck's, not the sum (the mismatch samples, which signoff starts last, no
    # longer leave cores idle at the check's end for three points one after another)
    nominal = os.environ.get("SIGNOFF_SEED", "") == ""

    def point(v0):
        return loop_point(lambda name, out, cycles: run_deck(
            work, name, loop_deck(cells, vdd, fref, v0, kvco[v0], loads[v0], name, out, cycles)),
            lambda out: measure_point(out, vdd, fref, kvco[v0]), work, v0)

    with cf.ThreadPoolExecutor(len(POINTS) + 2) as ex:
        runs = {v0: ex.submit(point, v0) for v0 in POINTS}
        preset = acq = None
        if nominal and ACQ_V0 in POINTS:
            preset = ex.submit(preset_case, work, cells, vdd, fref, ACQ_V0, kvco[ACQ_V0], loads[ACQ_V0])
            if corner in ACQ_CORNERS:
                acq = ex.submit(acquisition_case, work, cells, vdd, fref, kvco[ACQ_V0], loads[ACQ_V0])
        elif nominal:
            log("development run without the %.1f V point: no acquisition, no PRESET case" % ACQ_V0)
        res = {v0: r.result() for v0, r in runs.items()}
        spe_preset = preset.result() if preset is not None else None
        if acq is not None:
            acq.result()
    if spe_preset is not None:
        fig("spe_preset_diff_ps_" + tag(ACQ_V0), (spe_preset - res[ACQ_V0][0]["spe"]) * 1e12)
    for v0 in POINTS:
        sp, beta, ripple = res[v0]
        log("VCTRL %.2f V: spe %.2f ps (last %d cycles; the last %d span %.3f ps, left_max %.3f ps), "
            "beta %.3g, ripple %.3g mV" % (v0, sp["spe"] * 1e12, N_LAST, N_DRIFT, sp["last_span"] * 1e12,
                                           sp["left_max"] * 1e12, beta, ripple * 1e3))
        fig("spe_ps_" + tag(v0), abs(sp["spe"]) * 1e12)
        fig("spe_signed_ps_" + tag(v0), sp["spe"] * 1e12)
        fig("spe_left_max_ps_" + tag(v0), sp["left_max"] * 1e12)
        fig("spur_dbc_" + tag(v0), 20 * math.log10(beta / 2))
    worst = max(POINTS, key=lambda v: abs(res[v][0]["spe"]))
    fig("spe_ps", abs(res[worst][0]["spe"]) * 1e12)
    fig("spe_signed_ps", res[worst][0]["spe"] * 1e12)
    sworst = max(POINTS, key=lambda v: res[v][1])
    sp, beta, ripple = res[sworst]
    b_r2 = kvco[sworst] * ripple / fref
    fig("spur_dbc", 20 * math.log10(beta / 2))
    fig("spur_vctrl_v", sworst)
    fig("ripple_125m_mv", ripple * 1e3)
    fig("kvco_mhz_per_v", kvco[sworst] / 1e6)
    fig("beta", b_r2)
    fig("spur_beta_dbc", 20 * math.log10(b_r2 / 2))
    fig("run_s", time.time() - t_start)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sm.MeasureError) as exc:
        print("pump bench: error: %s" % exc, file=sys.stderr)
        sys.exit(1)
