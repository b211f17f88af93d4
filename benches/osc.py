#!/usr/bin/env python3
"""osc: tuning-curve bench of the SPILOC oscillator (spiloc_vco_core + spiloc_coil) at one corner.

Run by signoff from the project root as `python3 benches/osc.py`. Environment: SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_DIR (work folder), SIGNOFF_HEADER (model header to .include) and
SIGNOFF_NETLIST (the listed cells). Each deck begins with those two includes, then includes
cells/spiloc_coil.spice (a model, not a listed cell).

Deck: core + coil (centre tap on VSS) with its real tap loads when the netlist defines them:
spiloc_div_cml (first divider, outputs loaded with 20 fF a side) and spiloc_outbuf (enabled,
100 fF a side on CLKP/CLKN). spiloc_bias is solved once per corner (.op, every IB pin into an
nfet diode, the core's 9 uA ladder current on VB_VAR); its VB_VAR and 20 uA currents are then
held by ideal sources in the 4 GHz decks (the bias is DC; this keeps its corner tracking and
spares its devices in every transient). A cell the netlist lacks is replaced by a stand-in MIM
load written here (divider 25 fF, buffer 20 fF a side) or by ideal sources (VB_VAR 0.9 V,
20 uA); the amplitude detector, not a cell of this bench, is always a 15 fF stand-in a side.
The core has its own supply source, so its power is measured alone.

Per band one ngspice run steps VCTRL over its points (0.4 and 1.4 V; band 8 also 0.8, 0.9,
1.0 V; at tt every band also 0.9 V and band 8 0.6 and 1.2 V for the plot), with `reset` and a
fresh operating point each; the tank is kicked by a 2 mA, 50 ps current pulse; trap, 5 ps step
(50 a cycle at 4 GHz), 7 ns; frequency (rising zero crossings of TP-TN, spiloc_meas), amplitude,
current and device voltages are read from 4 to 7 ns (start-up settles within 3 ns at AMP 16).
At most 4 ngspice processes run at once (SPILOC_JOBS lowers it).

Definitions: a band's span is f(1.4 V) - f(0.4 V); the step between bands k and k+1 is the mean
of their differences at 0.4 V and at 1.4 V; step_span_k and overlap_frac (f_hi(k+1) - f_lo(k))
are shares of the narrower span of the pair. stress_v: the largest |Vgs| or |Vgd| over the
window on the cross pair, header, varactors (gate to VCTRL) and bank switches, over all runs.
fwd_bias_v: the largest forward bias of a junction: p+ drains on TP/TN/VS against the nwell at
VDD, n+ bank drains and varactor source/drain against the substrate (negative = none).

AMP code: the code the sequencer's trim keeps, found here first by the same rule as the loop
bench (benches/spiloc_trim.py: one transient at band 8, VCTRL 0.9 V, stepping AMP 0..31).

Prints `name = number` lines: cover_low_ghz, cover_high_ghz, overlap_frac, stress_v, fwd_bias_v,
kvco_mhz_per_v, step_span_0..14, and also f_b8_ghz (band 8 at 0.9 V), span_b8_mhz, amp_v
(single-ended peak on TP, band 8, 0.9 V), core_power_mw (band 8, 0.9 V), amp_code.
At tt it also writes the tuning plot osc_tuning.png into $SIGNOFF_DIR (`make osc` copies it to
docs/osc_tuning_tt.png).
Exit status: non-zero when a simulation or a measurement fails.
"""
import concurrent.futures as cf
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import spiloc_meas as meas  # noqa: E402
import spiloc_trim as trim  # noqa: E402

AMP_TRIM = None   # set by trim_amp(): the code the sequencer's trim keeps (benches/spiloc_trim.py)
VPOINTS = [0.4, 1.4]                            # VCTRL points of every band: the window's ends
VPOINTS_TT = [0.4, 0.9, 1.4]                    # at tt, the middle too, for the plot
VPOINTS_B8 = [0.4, 0.8, 0.9, 1.0, 1.4]          # band 8: KVCO at 0.9 V
VPOINTS_B8_TT = [0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.4]   # band 8 at tt: its curve for the plot
TSTOP, TSTEP, TFROM = 7e-9, 5e-12, 4e-9
JOBS = max(1, min(4, int(os.environ.get("SPILOC_JOBS", "4"))))


def env(name):
    v = os.environ.get(name)
    if not v:
        sys.exit(f"osc.py: environment variable {name} is not set")
    return v


ROOT = os.getcwd()
CORNER = env("SIGNOFF_CORNER")
VDD = float(env("SIGNOFF_VDD"))
WORK = env("SIGNOFF_DIR")
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
COIL = os.path.join(ROOT, "cells", "spiloc_coil.spice")
NET_TEXT = open(NETLIST).read().lower()
HAS = {c: (f".subckt {c} " in NET_TEXT) for c in ("spiloc_bias", "spiloc_div_cml", "spiloc_outbuf")}
if ".subckt spiloc_vco_core " not in NET_TEXT:
    sys.exit("osc.py: the netlist does not define spiloc_vco_core")

# internal core nodes read for device stress and junction bias (R10)
NODES_G = ["gp1", "gp2", "gp3", "gn1", "gn2", "gn3"]             # varactor gates
NODES_D = ["dp0", "dp1", "dp2", "dp3", "dn0", "dn1", "dn2", "dn3"]   # bank switch drains
NODES_B = ["bd0", "bd1", "bd2", "bd3"]                            # bank switch gates


def deck(band, points):
    bits = "".join(f"VBAND{k} BAND{k} 0 {VDD * ((band >> k) & 1)}\n" for k in range(4))
    bits += "".join(f"VAMP{k} AMP{k} 0 {VDD * ((AMP_TRIM >> k) & 1)}\n" for k in range(5))
    return deck_text(band, bits, points)


def fixture(bits):
    """The oscillator, its coil and its tap loads, with the bias's point held by sources."""
    bias = (f"VBVAR VB_VAR 0 {BIAS['vb_var']:.6g}\nIBC1 VDDA IB_CML1 {BIAS['ib_cml1']:.6g}\n"
            f"IBBF VDDA IB_BUF {BIAS['ib_buf']:.6g}\n")
    if HAS["spiloc_div_cml"]:
        div = ("XDIV1 VDDA 0 TP TN D1P D1N IB_CML1 PD spiloc_div_cml\n"
               "XCD1P D1P 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\nXCD1N D1N 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n")
    else:
        div = ("XCDVP TP 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4\nXCDVN TN 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4\n"
               + "RIB1 IB_CML1 0 10k\n")
    if HAS["spiloc_outbuf"]:
        buf = ("VOEN OEN 0 {}\nVCLR CLR 0 0\nXBUF VDDA 0 TP TN OEN CLR CLKP CLKN GATED IB_BUF spiloc_outbuf\n"
               "XCKP CLKP 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7\nXCKN CLKN 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7\n").format(VDD)
    else:
        buf = ("XCBFP TP 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\nXCBFN TN 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n"
               + "RIB2 IB_BUF 0 10k\n")
    return f"""VDDC VDDC 0 {{vdd}}
VDDA VDDA 0 {{vdd}}
VCT VCTRL 0 0.9
VPD PD 0 0
{bits}{bias}XC VDDC 0 TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD spiloc_vco_core
XL TP TN 0 spiloc_coil
{div}{buf}* amplitude detector stand-in, 15 fF a side
XCDTP TP 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCDTN TN 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
* start-up kick
IKICK TP TN PWL(0 0 20p 2m 70p 2m 90p 0)
.options method=trap
"""


def deck_with(title, bits, control):
    """A whole deck: the corner's models and cells, the fixture, and a control block."""
    return f"""* osc bench: {title}, corner {CORNER}
.include {HEADER}
.include {NETLIST}
.include {COIL}
{fixture(bits)}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}.endc
.end
"""


def run_spice(path, text, what):
    """Write and run one deck, its log beside it; RuntimeError when ngspice fails."""
    with open(path, "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=WORK)
    with open(path[:-3] + ".log", "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed on {what} (exit {r.returncode}); see {path[:-3]}.log")


def deck_text(band, bits, points):
    probes = " ".join(f"v(xc.{n})" for n in ["vs"] + NODES_G + NODES_D + NODES_B)
    runs = ""
    outs = []
    for j, vc in enumerate(points):
        out = os.path.join(WORK, f"osc_b{band:02d}_p{j:02d}.txt")
        outs.append(out)
        runs += (f"reset\nalter VCT dc = {vc}\ntran {TSTEP} {TSTOP}\n"
                 f"wrdata {out} v(tp) v(tn) i(vddc) v(vctrl) {probes}\ndestroy all\n")
    return deck_with(f"band {band}, AMP {AMP_TRIM}", bits, runs), outs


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
        print(f"osc.py: warning: amplitude still growing ({a1:.3f} then {a2:.3f} V) at VCTRL {vc}",
              file=sys.stderr)
    vs = tab["v(xc.vs)"]
    # gate-to-channel voltage: largest of |Vgs|, |Vgd| over the window, per device group
    st = [np.abs(tn - vs), np.abs(tn - tp), np.abs(tp - vs), np.abs(tp - tn),        # cross pair
          np.abs(vs)]                                                               # header (gate at 0)
    st += [np.abs(tab[f"v(xc.{g})"] - vc) for g in NODES_G]                          # varactors
    for k in range(4):
        g = tab[f"v(xc.bd{k})"]
        for s in "pn":
            d = tab[f"v(xc.d{s}{k})"]
            st += [np.abs(g - d), np.abs(g)]                                          # bank switches
    stress = max(float(np.max(x[m])) for x in st)
    # forward junction bias: p+ (pair drains on TP/TN, header drains on VS) against nwell at VDD;
    # n+ bank drains and varactor source/drain against the p-substrate at VSS
    fwd = [tp - VDD, tn - VDD, vs - VDD, -tab["v(vctrl)"]]
    fwd += [-tab[f"v(xc.{d})"] for d in NODES_D]
    fwdb = max(float(np.max(x[m])) for x in fwd)
    return dict(f=f, amp=float(np.max(tp[m])), idd=float(-np.mean(tab["i(vddc)"][m])),
                stress=stress, fwd=fwdb)


BIAS = {"vb_var": 0.9, "ib_cml1": 20e-6, "ib_buf": 20e-6}


def bias_op():
    """Operating point of spiloc_bias at the corner (IB pins into nfet diodes): VB_VAR and the
    20 uA currents, then held by ideal sources in the oscillator decks (the bias is DC; this
    keeps its corner tracking and saves its devices in every 4 GHz transient)."""
    if not HAS["spiloc_bias"]:
        return
    out = os.path.join(WORK, "osc_bias_op.txt")
    text = f"""* osc bench: bias operating point, corner {CORNER}
.include {HEADER}
.include {NETLIST}
VDDA VDDA 0 {{vdd}}
VPD PD 0 0
XBIAS VDDA 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias
VM1 IB_CML1 M1 0
VM2 IB_BUF M2 0
XD1 M1 M1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5
XD2 M2 M2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5
XD3 IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
XD4 IB_CML2 IB_CML2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
XD5 IB_DET IB_DET 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
* the core's varactor ladder pushes (VDD - VB_VAR)/100 kohm into VB_VAR
RLAD VDDA VB_VAR 100k
.control
set num_threads=1
op
echo "vb_var $&v(vb_var)" > {out}
echo "ib_cml1 $&i(vm1)" >> {out}
echo "ib_buf $&i(vm2)" >> {out}
.endc
.end
"""
    path = os.path.join(WORK, "osc_bias_op.sp")
    with open(path, "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=WORK)
    if r.returncode != 0 or not os.path.exists(out):
        sys.exit(f"osc.py: bias operating point failed (exit {r.returncode})")
    for line in open(out):
        k, v = line.split()
        BIAS[k] = float(v)
    if not (0.5 < BIAS["vb_var"] < 1.3 and 5e-6 < BIAS["ib_cml1"] < 50e-6 and 5e-6 < BIAS["ib_buf"] < 50e-6):
        sys.exit(f"osc.py: bias operating point out of range: {BIAS}")


def trim_amp():
    """The trim: one transient at band 8, VCTRL 0.9 V, AMP stepped 0..31 (benches/spiloc_trim.py)."""
    global AMP_TRIM
    bits = "".join(f"VBAND{k} BAND{k} 0 {VDD * ((8 >> k) & 1)}\n" for k in range(4))
    bits += "\n".join(trim.amp_pwl_sources(VDD)) + "\n"
    out = os.path.join(WORK, "osc_trim.txt")
    control = f"tran {TSTEP} {trim.sweep_stop_s():.6g} 0 {TSTEP}\nwrdata {out} v(tp) v(tn)\n"
    try:
        run_spice(os.path.join(WORK, "osc_trim.sp"),
                  deck_with("amplitude trim, band 8, VCTRL 0.9 V", bits, control), "the trim sweep")
    except RuntimeError as exc:
        sys.exit(f"osc.py: {exc}")
    try:
        tab = meas.read_table(out)
        amps = trim.amplitudes(meas.scale_of(tab), tab["v(tp)"] - tab["v(tn)"])
    except (meas.MeasureError, ValueError) as exc:
        sys.exit(f"osc.py: trim sweep: {exc}")
    AMP_TRIM = trim.choose_amp(amps)
    print("osc.py: amplitude by code " + " ".join(f"{k}:{a:.3f}" for k, a in enumerate(amps))
          + f"; kept code {AMP_TRIM}", file=sys.stderr)


def run_band(band):
    if band == 8:
        points = VPOINTS_B8_TT if CORNER == "tt" else VPOINTS_B8
    else:
        points = VPOINTS_TT if CORNER == "tt" else VPOINTS
    text, outs = deck(band, points)
    run_spice(os.path.join(WORK, f"osc_b{band:02d}.sp"), text, f"band {band}")
    res = []
    for vc, out in zip(points, outs):
        try:
            res.append(measure(out, vc))
        except meas.MeasureError as exc:
            raise RuntimeError(f"band {band}, VCTRL {vc}: {exc}") from exc
        os.remove(out)
    return band, points, res


def main():
    os.makedirs(WORK, exist_ok=True)
    print(f"osc.py: corner {CORNER}, real cells: "
          + ", ".join(c for c, v in HAS.items() if v) + "; stand-ins for the rest", file=sys.stderr)
    bias_op()
    print("osc.py: bias " + ", ".join(f"{k} {v:.4g}" for k, v in BIAS.items()), file=sys.stderr)
    trim_amp()
    table = {}
    try:
        with cf.ThreadPoolExecutor(JOBS) as ex:
            for band, points, res in ex.map(run_band, range(16)):
                table[band] = (np.array(points), res)
    except RuntimeError as exc:
        sys.exit(f"osc.py: {exc}")
    lo = np.array([table[b][1][0]["f"] for b in range(16)]) / 1e9     # VCTRL 0.4
    hi = np.array([table[b][1][-1]["f"] for b in range(16)]) / 1e9    # VCTRL 1.4
    if not (hi > lo).all():
        sys.exit("osc.py: frequency does not rise with VCTRL in every band")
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
    figs = [("cover_low_ghz", cover[0]), ("cover_high_ghz", cover[1]), ("overlap_frac", min(overl)),
            ("stress_v", stress), ("fwd_bias_v", fwd), ("kvco_mhz_per_v", kvco)]
    figs += [(f"step_span_{k}", ss[k]) for k in range(15)]
    figs += [("f_b8_ghz", f8[i9] / 1e9), ("span_b8_mhz", span[8] * 1e3), ("amp_v", r8[i9]["amp"]),
             ("core_power_mw", r8[i9]["idd"] * VDD * 1e3), ("amp_code", AMP_TRIM)]
    for name, val in figs:
        print(f"{name} = {val:.6g}")
    sys.stdout.flush()
    for b in range(16):
        print(f"band {b:2d}: " + " ".join(f"{r['f'] / 1e9:.4f}" for r in table[b][1]) + " GHz", file=sys.stderr)
    if CORNER == "tt":
        plot(table)
    if not all(np.isfinite(v) for _, v in figs):
        sys.exit("osc.py: a figure is not finite (4.0 GHz outside every band?)")


def plot(table):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("osc.py: matplotlib is missing; cannot write the tuning plot")
    fig, ax = plt.subplots(figsize=(6, 4.2), dpi=90)
    for b in range(16):
        p, r = table[b]
        ax.plot(p, [x["f"] / 1e9 for x in r], "-o" if b in (0, 7, 8, 15) else "-", ms=3,
                lw=1.2 if b in (0, 7, 8, 15) else 0.7, label=f"band {b}" if b in (0, 7, 8, 15) else None)
    ax.axhline(4.0, color="k", lw=0.6, ls=":")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"spiloc_vco_core tuning, tt, AMP {AMP_TRIM}")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(os.path.join(WORK, "osc_tuning.png"))


if __name__ == "__main__":
    main()
