#!/usr/bin/env python3
"""Bench `pump`: detector, pump and filter on transistors around a behavioural oscillator.

A signoff command bench (signoff/spiloc.toml). It starts in the project's root with the corner in
SIGNOFF_CORNER, SIGNOFF_VDD, ..., works in $SIGNOFF_DIR, and builds every deck on $SIGNOFF_HEADER
(models, temperature, corner parameters, the seed and the mismatch switch of a sample) and
$SIGNOFF_NETLIST (the leaf cells). Each step is one ngspice run on one thread.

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
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spiloc_meas as sm  # noqa: E402
from spiloc_fit import (BenchError, env, log, fig, const_bus, header_lines, run_deck,  # noqa: E402
                        band_freqs, vctrl_freqs)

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
    measured ends (the bank is made of identical unit capacitors)."""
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


def loop_deck(cells, vdd, fref, v0, kvco, load, name, out, cycles=RUN_CYCLES):
    """The loop deck of one point (see the docstring, step 4)."""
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
        "VEN EN 0 %g" % vdd,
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
    ics = ["v(VCTRL)=%g" % v0, "v(ph)=0"]
    for k, (rk, ck) in enumerate(load["branches"]):
        deck += ["RLB%d VCTRL nlb%d %.6g" % (k, k, rk), "CLB%d nlb%d 0 %.6g" % (k, k, ck)]
    if load["g"] > 0:
        deck += ["RLG VCTRL 0 %.6g" % (1.0 / load["g"])]
    deck += [
        # behavioural oscillator: ph in output cycles, d ph/dt = KVCO (VCTRL - V0) from t = 0
        "BPH 0 ph I = %.8g * (v(VCTRL) - %g) * u(time)" % (kvco, v0),
        "CPH ph 0 1",
        "RPH ph 0 1e15",
        # FB = f/32: rising edges where fref (t - t_mid) + ph/32 is a whole number
        "BFB FB 0 V = %g * (1 + tanh(%g * sin(2 * pi * (%.10g * (time - %.10g) + v(ph) / %d))))"
        % (vdd / 2, FB_EDGE_GAIN, fref, t_mid, N_DIV),
        ".ic " + " ".join(ics),
    ]
    tstop = cycles * tref + REF_DELAY
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12",
             "save v(ref) v(fb) v(vctrl) v(ph)",
             "tran 10p %.6g 0 %.4g" % (tstop, TMAX_S),
             "wrdata %s v(ref) v(fb) v(vctrl) v(ph)" % out,
             "rusage traniter tranpoints trantime",
             ".endc", ".end"]
    return deck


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


def loop_point(run, measure, work, v0):
    """The loop at one point: run(name, out, cycles) makes the record, measure(out) judges it.
    A record that cannot tell its settled error (NotSettled) is made again over LONG_CYCLES and
    judged by the same rule; prints cycles_vNN, the cycles of the record judged."""
    for cycles, suffix in ((RUN_CYCLES, ""), (LONG_CYCLES, "_long")):
        name = "loop_" + tag(v0) + suffix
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
        fig("cycles_" + tag(v0), cycles)
        return r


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
    # 4. the loop at each point
    res = {}
    for v0 in POINTS:
        res[v0] = loop_point(lambda name, out, cycles: run_deck(
            work, name, loop_deck(cells, vdd, fref, v0, kvco[v0], loads[v0], name, out, cycles)),
            lambda out: measure_point(out, vdd, fref, kvco[v0]), work, v0)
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
