#!/usr/bin/env python3
"""osc: tuning-curve bench of the SPILOC oscillator (spiloc_vco_core + spiloc_coil) at one corner.

Run by signoff from the project root as `python3 benches/osc.py`. Environment: SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_DIR (work folder), SIGNOFF_HEADER (model header to .include) and
SIGNOFF_NETLIST (the listed cells).

Deck: the one oscillator fixture of benches/spiloc_fit.py (core, coil, first divider with 20 fF
a side on its outputs, output buffer enabled into 100 fF a side; the amplitude detector is not a
cell of this bench, so its stand-in, spiloc_fit.TAP_LOADS), with the fixture's two options: the
core on its own supply VDDC, so its current is measured alone, and ideal bias sources, VB_VAR and
the 20 uA currents held at spiloc_bias's operating point at the corner (spiloc_fit.bias_op).

Run as bench core of signoff/osc_core.toml (benches/core.py, the core alone in the netlist: the
drawn core's extraction), every tap is its stand-in and VB_VAR is held at CORE_VB_VAR, spiloc_bias's
operating point at the corner as bias_op gives it in bench osc; the bench then prints
range_margin_mhz too.

Steps, each one ngspice run on one thread:
  1. bias_op: the bias's operating point.
  2. trim: at band 8, VCTRL 0.9 V, one transient a code AMP 0..31, each from its own operating
     point (benches/spiloc_trim.py, the trim the sequencer makes; spiloc_fit.trim_sweep):
     amplitude a, the core's current I and d ln a / d ln I of each code's step (review L6), and
     the kept code. The noise-to-carrier ratio per current, I / a^2 (tank noise about in
     proportion to the current, carrier power to a^2; least where d ln a / d ln I = 0.5, the
     regime boundary), is tabled beside them and, at tt, plotted (amp_trim.png).
  3. bands: per band one run steps VCTRL over its points (0.4 and 1.4 V; band 8 also 0.8, 0.9,
     1.0 V; at tt every band also 0.9 V and band 8 0.6 and 1.2 V for the plot), each from its own
     operating point; the tank is kicked (spiloc_fit.common_sources); trap, 50 steps a cycle at
     4 GHz, 7 ns; frequency (rising zero crossings of TP-TN, spiloc_meas), amplitude, current
     and device voltages read from 4 to 7 ns. At most 4 ngspice processes at once (SPILOC_JOBS).

Definitions: a band's span is f(1.4 V) - f(0.4 V); the step between bands k and k+1 is the mean
of their differences at 0.4 V and at 1.4 V; step_span_k and overlap_frac (f_hi(k+1) - f_lo(k))
are shares of the narrower span of the pair. stress_v: the largest |Vgs| or |Vgd| over the
window on the cross pair, header, varactors (gate to their source/drain VCV) and bank switches,
over all runs. fwd_bias_v: the largest forward bias of a junction: p+ drains on TP/TN/VS against
the nwell at VDD, n+ bank drains and varactor source/drain against the substrate (negative =
none).

Prints `name = number` lines: range_margin_mhz (how far the contiguous cover reaches beyond 3.9 GHz
below and 4.1 GHz above, the smaller, in MHz), cover_low_ghz, cover_high_ghz, overlap_frac, stress_v, fwd_bias_v,
kvco_mhz_per_v, step_span_max, step_span_0..14, f_b8_ghz (band 8 at 0.9 V), span_b8_mhz,
amp_v (single-ended peak on TP, band 8, 0.9 V), core_current_ma and core_power_mw (band 8,
0.9 V), amp_code (kept), and from the trim sweep: trim_amp_v and trim_core_ma at the kept code,
dlna_dlni_kept (the step into the kept code; code 0: the step to code 1), dlna_dlni_next (the
step the trim refused), dlna_dlni_min and dlna_dlni_max over all steps.
Writes into $SIGNOFF_DIR: amp_trim.csv (code, a, I, d ln a / d ln I; the table also on standard
error), band_table.csv (frequency at VCTRL 0.4 and 1.4 V by band) and, at tt, the tuning plot
osc_tuning.png and the trim plot amp_trim.png (`make osc` copies them to docs/osc_tuning_tt.png
and docs/osc_amp_trim_tt.png).
Exit status: non-zero when a simulation or a measurement fails.
"""
import concurrent.futures as cf
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spiloc_meas as meas  # noqa: E402
import spiloc_trim as trim  # noqa: E402
import spiloc_fit as fit  # noqa: E402

VPOINTS = [0.4, 1.4]                            # VCTRL points of every band: the window's ends
VPOINTS_TT = [0.4, 0.9, 1.4]                    # at tt, the middle too, for the plot
VPOINTS_B8 = [0.4, 0.8, 0.9, 1.0, 1.4]          # band 8: KVCO at 0.9 V
VPOINTS_B8_TT = [0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.4]   # band 8 at tt: its curve for the plot
F_HINT = 4.0e9                                  # sets the step: 50 a cycle at 4 GHz (5 ps)
TSTOP, TFROM = 7e-9, 4e-9
JOBS = max(1, min(4, int(os.environ.get("SPILOC_JOBS", "4"))))
# VB_VAR (V) at the corner when spiloc_bias is not in the netlist (bench core): spiloc_bias's
# operating point with the core's ladder current into it, as spiloc_fit.bias_op gives it in bench
# osc (`signoff sim signoff/spiloc.toml osc`, 2026-12-23)
CORE_VB_VAR = {"tt": 0.8942, "ss": 0.8363, "ff": 0.9362}

CORNER = fit.env("SIGNOFF_CORNER")
VDD = float(fit.env("SIGNOFF_VDD"))
WORK = fit.env("SIGNOFF_DIR")
NETLIST = fit.env("SIGNOFF_NETLIST")

# internal core nodes read for device stress and junction bias (R10)
NODES_G = ["gp1", "gp2", "gp3", "gn1", "gn2", "gn3"]             # varactor gates
NODES_D = ["dp0", "dp1", "dp2", "dp3", "dn0", "dn1", "dn2", "dn3"]   # bank switch drains
NODES_B = ["bd0", "bd1", "bd2", "bd3"]                            # bank switch gates
VECTORS = (["v(tp)", "v(tn)", "i(vddc)", "v(vctrl)"]
           + ["v(xvco.%s)" % n for n in ["vs", "vbh", "vcv"] + NODES_G + NODES_D + NODES_B])


def measure(out, vc):
    tab = meas.read_table(out)
    t = meas.scale_of(tab)
    m = t >= TFROM
    tp, tn = tab["v(tp)"], tab["v(tn)"]
    f = meas.frequency(t, tp - tn, 0.0, t_from=TFROM, t_to=TSTOP)
    tmid = (TFROM + TSTOP) / 2
    a1 = meas.amplitude(t, tp - tn, TFROM, tmid)
    a2 = meas.amplitude(t, tp - tn, tmid, TSTOP)
    if a2 < 0.95 * a1 or a2 < 0.1:
        raise meas.MeasureError(f"oscillation not sustained: {a1:.3f} then {a2:.3f} V differential")
    if a2 > 1.05 * a1:
        fit.log(f"osc.py: warning: amplitude still growing ({a1:.3f} then {a2:.3f} V) at VCTRL {vc}")
    vs, vbh, vcv = tab["v(xvco.vs)"], tab["v(xvco.vbh)"], tab["v(xvco.vcv)"]
    # gate-to-channel voltage: largest of |Vgs|, |Vgd| over the window, per device group
    st = [np.abs(tn - vs), np.abs(tn - tp), np.abs(tp - vs), np.abs(tp - tn),        # cross pair
          np.abs(vs - vbh), VDD - vbh]                                              # header (gate VBH)
    st += [np.abs(tab[f"v(xvco.{g})"] - vcv) for g in NODES_G]                       # varactors
    for k in range(4):
        g = tab[f"v(xvco.bd{k})"]
        for s in "pn":
            d = tab[f"v(xvco.d{s}{k})"]
            st += [np.abs(g - d), np.abs(g)]                                          # bank switches
    stress = max(float(np.max(x[m])) for x in st)
    # forward junction bias: p+ (pair drains on TP/TN, header drains on VS) against nwell at VDD;
    # n+ bank drains and varactor source/drain against the p-substrate at VSS
    fwd = [tp - VDD, tn - VDD, vs - VDD, -vcv]
    fwd += [-tab[f"v(xvco.{d})"] for d in NODES_D]
    fwdb = max(float(np.max(x[m])) for x in fwd)
    return dict(f=f, amp=float(np.max(tp[m])), idd=float(-np.mean(tab["i(vddc)"][m])),
                stress=stress, fwd=fwdb)


def run_band(band, amp_code, bias):
    if band == 8:
        points = VPOINTS_B8_TT if CORNER == "tt" else VPOINTS_B8
    else:
        points = VPOINTS_TT if CORNER == "tt" else VPOINTS
    name = f"osc_b{band:02d}"
    deck = fit.fixture_deck(f"osc bench: band {band}, AMP {amp_code}, corner {CORNER}", NETLIST, VDD,
                            amp=amp_code, band=band, core_supply=True, bias=bias)
    stem = os.path.join(WORK, name)
    deck += fit.point_runs(TSTOP, F_HINT, stem, VECTORS, [{"VVCTRL": v} for v in points])
    fit.run_deck(WORK, name, deck)
    res = []
    for k, vc in enumerate(points):
        out = f"{stem}_{k}.txt"
        try:
            res.append(measure(out, vc))
        except meas.MeasureError as exc:
            raise fit.BenchError(f"band {band}, VCTRL {vc}: {exc}") from exc
        os.remove(out)
    return band, points, res


def amp_table(amps, cur):
    """The trim's table (L6): to standard error and amp_trim.csv; returns d ln a / d ln I and the
    noise-to-carrier ratio per current I / a^2 relative to code 0's."""
    slope = fit.dlna_dlni(amps, cur)
    ncr = [(i / a ** 2) / (cur[0] / amps[0] ** 2) for a, i in zip(amps, cur)]
    with open(os.path.join(WORK, "amp_trim.csv"), "w") as fh:
        fh.write(f"# amplitude trim sweep of the osc bench (benches/osc.py), corner {CORNER}, band 8, "
                 "VCTRL 0.9 V; dlna_dlni of code k is its step from code k-1\n")
        fh.write("code,amp_v,core_current_ma,dlna_dlni,ncr_rel\n")
        for k, (a, i, s, n) in enumerate(zip(amps, cur, slope, ncr)):
            fh.write(f"{k},{a:.5f},{i * 1e3:.4f},{s:.4f},{n:.4f}\n")
    fit.log("osc.py: trim, code: a (V, a side) / I (mA, core) / d ln a / d ln I / I/a^2 (code 0 = 1)")
    for k, (a, i, s, n) in enumerate(zip(amps, cur, slope, ncr)):
        fit.log(f"  {k:2d}: {a:.4f} V  {i * 1e3:.3f} mA  {s:.3f}  {n:.3f}")
    return slope, ncr


def main():
    os.makedirs(WORK, exist_ok=True)
    if "spiloc_vco_core" not in fit.defined_cells(NETLIST):
        raise fit.BenchError("the netlist does not define spiloc_vco_core")
    if "spiloc_bias" in fit.defined_cells(NETLIST):
        bias = fit.bias_op(WORK, NETLIST, VDD, name="osc_bias_op")
    else:
        bias = {"vb_var": CORE_VB_VAR[CORNER], "ib_cml1": 20e-6, "ib_det": 20e-6, "ib_buf": 20e-6}
    fit.log("osc.py: corner %s; bias %s" % (CORNER, ", ".join(f"{k} {v:.4g}" for k, v in bias.items())))
    amps, cur, _ = fit.trim_sweep(WORK, NETLIST, VDD, F_HINT, name="osc_trim", core_supply=True, bias=bias)
    amp_code = trim.choose_amp(amps)
    slope, ncr = amp_table(amps, cur)
    fit.log(f"osc.py: kept code {amp_code}")

    table = {}
    with cf.ThreadPoolExecutor(JOBS) as ex:
        for band, points, res in ex.map(lambda b: run_band(b, amp_code, bias), range(16)):
            table[band] = (np.array(points), res)
    lo = np.array([table[b][1][0]["f"] for b in range(16)]) / 1e9     # VCTRL 0.4
    hi = np.array([table[b][1][-1]["f"] for b in range(16)]) / 1e9    # VCTRL 1.4
    if not (hi > lo).all():
        raise fit.BenchError("frequency does not rise with VCTRL in every band")
    # contiguous cover holding 4.0 GHz: merge band intervals
    iv = sorted(zip(lo, hi))
    merged = [list(iv[0])]
    for a, b in iv[1:]:
        if a <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    hold = [s for s in merged if s[0] <= 4.0 <= s[1]]
    cover = hold[0] if hold else [float("nan"), float("nan")]
    span = hi - lo
    # the band table (frequency at VCTRL 0.4 V and 1.4 V by band), for the logic bench's band
    # search cases (tests/cases/band_table_<corner>.csv are copies made by `make band-tables`)
    with open(os.path.join(WORK, "band_table.csv"), "w") as fh:
        fh.write(f"# band table of the osc bench (benches/osc.py), corner {CORNER}, AMP {amp_code}\n")
        fh.write("band,f_lo_hz,f_hi_hz\n")
        for b in range(16):
            fh.write(f"{b},{lo[b] * 1e9:.6e},{hi[b] * 1e9:.6e}\n")
    overl, ss = [], []
    for k in range(15):
        narrow = min(span[k], span[k + 1])
        overl.append((hi[k + 1] - lo[k]) / narrow)
        ss.append(((lo[k] - lo[k + 1]) + (hi[k] - hi[k + 1])) / 2 / narrow)
    p8, r8 = table[8]
    f8 = np.array([r["f"] for r in r8])
    i9 = list(p8).index(0.9)
    kvco = (f8[i9 + 1] - f8[i9 - 1]) / (p8[i9 + 1] - p8[i9 - 1]) / 1e6
    stress = max(r["stress"] for b in range(16) for r in table[b][1])
    fwd = max(r["fwd"] for b in range(16) for r in table[b][1])
    kept_step = slope[max(amp_code, 1)]
    next_step = slope[amp_code + 1] if amp_code + 1 < len(slope) else float("nan")
    margin = min(3.9 - cover[0], cover[1] - 4.1) * 1e3
    figs = [("range_margin_mhz", margin), ("cover_low_ghz", cover[0]), ("cover_high_ghz", cover[1]), ("overlap_frac", min(overl)),
            ("stress_v", stress), ("fwd_bias_v", fwd), ("kvco_mhz_per_v", kvco), ("step_span_max", max(ss))]
    figs += [(f"step_span_{k}", ss[k]) for k in range(15)]
    figs += [("f_b8_ghz", f8[i9] / 1e9), ("span_b8_mhz", span[8] * 1e3), ("amp_v", r8[i9]["amp"]),
             ("core_current_ma", r8[i9]["idd"] * 1e3), ("core_power_mw", r8[i9]["idd"] * VDD * 1e3),
             ("amp_code", amp_code), ("trim_amp_v", amps[amp_code]), ("trim_core_ma", cur[amp_code] * 1e3),
             ("dlna_dlni_kept", kept_step), ("dlna_dlni_next", next_step),
             ("dlna_dlni_min", float(np.nanmin(slope))), ("dlna_dlni_max", float(np.nanmax(slope)))]
    for name, val in figs:
        fit.fig(name, val)
    for b in range(16):
        fit.log(f"band {b:2d}: " + " ".join(f"{r['f'] / 1e9:.4f}" for r in table[b][1]) + " GHz")
    if CORNER == "tt":
        plot(table, amp_code)
        plot_trim(amps, cur, ncr, amp_code)
    bad = [name for name, v in figs if not np.isfinite(v) and name != "dlna_dlni_next"]
    if bad:
        raise fit.BenchError("figures not finite: %s (4.0 GHz outside every band?)" % ", ".join(bad))


def plot(table, amp_code):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise fit.BenchError("matplotlib is missing; cannot write the tuning plot")
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=90)
    for b in range(16):
        p, r = table[b]
        ax.plot(p, [x["f"] / 1e9 for x in r], "-o" if b in (0, 7, 8, 15) else "-", ms=3,
                lw=1.2 if b in (0, 7, 8, 15) else 0.7, label=f"band {b}" if b in (0, 7, 8, 15) else None)
    ax.axhline(4.0, color="k", lw=0.6, ls=":")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"spiloc_vco_core tuning, tt, AMP {amp_code} (bench osc)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(os.path.join(WORK, "osc_tuning.png"))


def plot_trim(amps, cur, ncr, amp_code):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = np.arange(len(amps))
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=90)
    ax.plot(codes, amps, "o-", ms=3, color="C0", label="amplitude a (V, a side)")
    ax.set_xlabel("AMP code")
    ax.set_ylabel("amplitude a (V, a side)", color="C0")
    ax2 = ax.twinx()
    ax2.plot(codes, ncr, "s-", ms=3, color="C3", label="noise-to-carrier per current, I/a^2 (code 0 = 1)")
    ax2.set_ylabel("I / a^2, relative to code 0", color="C3")
    ax.axvline(amp_code, color="k", ls=":", lw=1)
    ax.text(amp_code + 0.3, min(amps), f"kept {amp_code}", fontsize=8)
    ax.set_title("spiloc_vco_core amplitude trim, tt, band 8, VCTRL 0.9 V (bench osc)", fontsize=9)
    ax.grid(alpha=0.3)
    h1, l1 = ax.get_legend_handles_labels()
    h2, l2 = ax2.get_legend_handles_labels()
    ax.legend(h1 + h2, l1 + l2, fontsize=7, loc="center right")
    fig.tight_layout()
    fig.savefig(os.path.join(WORK, "amp_trim.png"))


def run():
    try:
        main()
    except (fit.BenchError, meas.MeasureError, ValueError) as e:
        print("osc.py: error: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
