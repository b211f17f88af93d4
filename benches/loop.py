#!/usr/bin/env python3
"""Bench `loop`: the whole SPILOC transistor loop, started near lock from preset codes.

A signoff command bench (see signoff/spiloc.toml). It starts in the project's root with the
corner in SIGNOFF_CORNER, SIGNOFF_VDD, ..., works in $SIGNOFF_DIR, and builds every deck on
$SIGNOFF_HEADER (models, temperature, corner parameters) and $SIGNOFF_NETLIST (the leaf cells),
then cells/spiloc_top.spice and cells/spiloc_coil.spice.

Steps, each one ngspice run on one thread:
  1. amp:   the oscillator fixture of spiloc_fit (real tap loads and bias) at BAND 8,
            VCTRL 0.9 V, AMP stepped 0..31; the kept code is the last one whose step still raised
            the tank amplitude by the detector's threshold (benches/spiloc_trim.py, the trim the
            sequencer makes with RISING).
  2. band:  the kept AMP, VCTRL 0.9 V (VPRE), one transient a band from its own operating point:
            the band whose frequency is nearest 32 x fref.
  3. vctrl: that band, one transient a VCTRL point over 0.5..1.3 V: the VCTRL preset for
            32 x fref by interpolation, and the gain KVCO there.
  4. phase: the loop deck open (detector disabled) until the first FB edges, to place the REF
            edges on them, so that the closed run starts near lock in phase as well.
  5. lock:  the closed transistor loop for about 40 reference cycles from those presets.
Lock is judged from REF and FB edges (R11): over the last 8 reference cycles the REF-to-FB phase
error stays within 50 ps and the FB frequency within 200 ppm of fref.

VCTRL's ripple (review L2): VCTRL's component above 1 GHz over the last 8 reference cycles
(spiloc_fit.hf_part: VCTRL resampled uniformly, its linear trend removed, the spectrum below 1 GHz
zeroed). vctrl_ripple_mv is its peak-to-peak while the pump is idle, from 2 ns after each REF edge
to 1 ns before the next: the tank's second harmonic that reaches the pump and filter.
vctrl_edge_mv is its peak-to-peak in the rest, around the REF edges: the pump's own correction
pulse and switching edges on the filter node (a pump and filter figure, printed for them).

Prints `name = number` lines only (figures of rows: locked, power_mw).
Exits non-zero when a simulation or a measurement fails.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spiloc_meas as sm  # noqa: E402
from spiloc_fit import (BenchError, env, log, fig, cells_file, const_bus, header_lines,  # noqa: E402
                        top_instance, common_sources, tran_lines, run_deck, check_bias,
                        trim_amp, band_freqs, vctrl_freqs, preset_and_gain, hf_part)

N_DIV = 32
VCTRL_POINTS = [0.5, 0.7, 0.9, 1.1, 1.3]
REF_EDGE_10_90 = 300e-12      # REF from 50 ohm with 300 ps 10-90 % edges


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standin", default="",
                    help="comma list of blocks to replace by the behavioural stand-ins of "
                         "model/standin_cells.spice (development only; never in sign-off)")
    ap.add_argument("--cycles", type=int, default=40, help="reference cycles of the closed run")
    ap.add_argument("--plot", default="", help="write the lock transient PNG here as well")
    a = ap.parse_args()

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
    amp_code, amps, op = trim_amp(work, cells, vdd, ftarget)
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
    # REF's mid-rail crossing placed on FB's second edge, one period back for the first REF edge
    t_ref0 = fbe[1] - tref
    td = t_ref0 - tr / 2
    while td < 0:
        td += tref
    log("first FB edges at %s ns; REF delay %.4g ns" % (" ".join("%.4f" % (x * 1e9) for x in fbe[:3]), td * 1e9))

    t_stop = td + a.cycles * tref + 0.5e-9
    deck = header_lines("loop: closed, from preset codes", cells)
    deck += common_sources(vdd, en=vdd, hold=0, rstb="PWL(0 0 %g 0 %g %g)" % (t_rstb, t_rstb + 50e-12, vdd))
    deck += common
    deck += ["VREFS REFS 0 PULSE(0 %g %.6g %.4g %.4g %.6g %.6g)" % (vdd, td, tr, tr, tref / 2 - tr, tref),
             "RREF REFS REF 50", top_instance()] + ic
    out = os.path.join(work, "lock.txt")
    deck += tran_lines(t_stop, ftarget, out, vecs)
    dt = run_deck(work, "lock", deck)
    check_bias(op, os.path.join(work, "lock.log"))
    fig("lock_run_s", dt)
    d = sm.read_table(out)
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
    plot_lock(d, refe, fbe, corner, vdd, os.path.join(work, "lock_transient.png"), a.plot)


def plot_lock(d, refe, fbe, corner, vdd, path, extra):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as e:
        raise BenchError("matplotlib is needed for the lock transient plot: %s" % e)
    pe = sm.phase_errors(refe, fbe)
    fig_, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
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
    ax[1].plot(refe * 1e9, pe * 1e12, "o-", ms=3)
    ax[1].axhspan(-50, 50, color="g", alpha=0.1)
    ax[1].set_ylabel("FB - REF (ps)")
    ax[1].set_xlabel("time (ns)")
    ax[1].grid(True, alpha=0.3)
    ax[0].set_title("SPILOC transistor loop from preset codes, corner %s (bench loop)" % corner)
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
