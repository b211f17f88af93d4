"""The oscillator's fixture and fit, shared by the benches (loop, osc, pump, model).

Benches share code here, never results: each bench calls these functions in its own run folder
and measures only what it uses. Every deck is built on $SIGNOFF_HEADER (models, temperature,
corner parameters) and a cells file (normally $SIGNOFF_NETLIST, the leaf cells), then
cells/spiloc_top.spice and cells/spiloc_coil.spice.

The one fixture (fixture()): spiloc_vco_core with its coil (centre tap on VSS) and its real tap
loads: the first spiloc_div_cml (outputs loaded by 20 fF a side, the second divider's input),
spiloc_ampdet and spiloc_outbuf (enabled, 100 fF a side on CLKP/CLKN, in common_sources), fed by
spiloc_bias. Options, for the osc bench: the core on its own supply VDDC (its current alone), and
ideal bias sources (VB_VAR and the 20 uA currents held at the values of bias_op(), the bias's
operating point at the corner). A tap cell the cells file does not define is replaced by its
stand-in a side: the capacitance and parallel loss it presents under a 0.9 V swing at 4 GHz, at
the corner (TAP_LOADS, from benches/cells/tap_load.sp).

The fit steps, each one ngspice run on one thread:
  trim_amp:   the oscillator in the fixture at BAND 8, VCTRL 0.9 V, one run a code (AMP 0..31)
              from its own operating point; the kept code by the trim rule of
              benches/spiloc_trim.py (the rule the sequencer makes with RISING).
  band_freqs: one transient a band at a fixed VCTRL (VPRE, 0.9 V), each from its own operating
              point: the band table near the target.
  vctrl_freqs: one band, one transient a VCTRL point; preset_and_gain interpolates the VCTRL
              preset for the target and the gain KVCO there.
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spiloc_meas as sm  # noqa: E402
import spiloc_slots  # noqa: E402
import spiloc_trim as trim  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEPS_PER_CYCLE = 50          # trap, 50 steps a cycle of the 4 GHz oscillator (known traps)
FIT_RUN_NS = 6.0              # a band or VCTRL point: start-up from the kick, then settled
FIT_MEASURE_NS = 2.0          # frequency from the rising zero crossings of its last 2 ns
C_OUT = 100e-15               # output load, a side
RUN_TIMEOUT_S = 2700          # 45 minutes; a run that takes longer is a failure
TP, TN = "v(tp)", "v(tn)"
# What each tap presents to the tank, a side: (fF, kohm in parallel) under a 0.9 V swing at 4 GHz,
# from benches/cells/tap_load.sp (python3 benches/cells/run_cell_decks.py --corner C, 2026-12-23).
TAP_LOADS = {
    "tt": {"div": (15.70, 27.78), "det": (5.86, 564.7), "buf": (10.61, 305.7)},
    "ss": {"div": (16.65, 27.13), "det": (7.03, 643.9), "buf": (12.47, 281.5)},
    "ff": {"div": (14.75, 27.78), "det": (4.83, 498.5), "buf": (8.95, 319.5)},
}


class BenchError(Exception):
    pass


def env(name, default=None):
    v = os.environ.get(name)
    if v is None or v == "":
        if default is None:
            raise BenchError("environment variable %s is not set (run under signoff)" % name)
        return default
    return v


def log(msg):
    # one write a line: benches run decks side by side in threads, and print's separate write of
    # the newline could let another thread's line in between
    sys.stderr.write("%s\n" % msg)
    sys.stderr.flush()


def fig(name, value):
    sys.stdout.write("%s = %.6g\n" % (name, value))
    sys.stdout.flush()


# --------------------------------------------------------------------------- netlist handling

SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS_RE = re.compile(r"^\s*\.ends\b", re.I)


def drop_subckts(text, names):
    """Remove the .subckt ... .ends blocks of the given cells from a netlist text."""
    out, skip = [], False
    for line in text.splitlines():
        m = SUBCKT_RE.match(line)
        if m and m.group(1).lower() in names:
            skip = True
            continue
        if skip:
            if ENDS_RE.match(line):
                skip = False
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def cells_file(work, standin):
    """The netlist the decks include: signoff's, or with some cells swapped for stand-ins."""
    netlist = env("SIGNOFF_NETLIST")
    if not standin:
        return netlist
    with open(netlist) as f:
        text = f.read()
    names = {"spiloc_" + s.strip().lower() for s in standin.split(",") if s.strip()}
    text = drop_subckts(text, names)
    with open(os.path.join(ROOT, "model", "standin_cells.spice")) as f:
        stand = f.read()
    # keep only the stand-ins asked for, and the shared .model lines
    keep, cur = [], None
    for line in stand.splitlines():
        m = SUBCKT_RE.match(line)
        if m:
            cur = m.group(1).lower()
        if cur is None or cur in names:
            keep.append(line)
        if ENDS_RE.match(line):
            cur = None
    path = os.path.join(work, "cells_standin.spice")
    with open(path, "w") as f:
        f.write("* generated by benches/loop.py --standin %s\n" % standin)
        f.write(text)
        f.write("\n".join(keep) + "\n")
    log("stand-ins used for: %s" % ", ".join(sorted(names)))
    return path


# --------------------------------------------------------------------------- deck pieces

def bits(value, width):
    return [(value >> (width - 1 - i)) & 1 for i in range(width)]


def const_bus(prefix, width, code, vdd):
    return ["V%s%d %s%d 0 %g" % (prefix, width - 1 - i, prefix, width - 1 - i,
                                 vdd * bits(code, width)[i]) for i in range(width)]


def header_lines(title, cells):
    return [
        "* %s (generated by benches/spiloc_fit.py)" % title,
        ".include %s" % env("SIGNOFF_HEADER"),
        ".include %s" % cells,
        ".include %s" % os.path.join(ROOT, "cells", "spiloc_top.spice"),
        ".include %s" % os.path.join(ROOT, "cells", "spiloc_coil.spice"),
        # trap (known traps). No bypass: with it the varactor gates drifted 0.26 V in 40 ns and
        # pulled 30 uA from VCTRL, an artefact of skipped device evaluations (docs/failures.md).
        # KLU: the same equations, solved 15 to 17 % faster than Sparse 1.3 on the gate and loop
        # decks (20 ns of each, ngspice 45, 2026-12-24); no deck built here runs .noise (known traps)
        ".options method=trap klu",
    ]


def top_instance():
    return ("Xtop VDD 0 REF PD RSTB EN HOLD PRESET ICP1 ICP0 AMP4 AMP3 AMP2 AMP1 AMP0 "
            "BAND3 BAND2 BAND1 BAND0 OEN CLR DETCLK SAMPLE CLKP CLKN FB FB8 REFO RISING GATED VCTRL TP TN "
            "spiloc_top")


def defined_cells(cells):
    """Names of the subcircuits a cells file defines (lower case)."""
    with open(cells) as f:
        return {m.group(1).lower() for m in map(SUBCKT_RE.match, f) if m}


def fixture(cells, vdd, core_supply=False, bias=None):
    """The oscillator fixture (see the module's docstring). core_supply: the core on its own
    source VDDC (read i(vddc)); bias: None for the real spiloc_bias (instance xbias), or a dict
    with vb_var (V), ib_cml1, ib_det, ib_buf (A) for ideal sources."""
    have = defined_cells(cells)
    vddc = "VDDC" if core_supply else "VDD"
    lines = []
    if core_supply:
        lines.append("VDDC VDDC 0 %g" % vdd)
    if bias is None:
        lines += ["xbias VDD 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias",
                  "RIBCP IB_CP 0 30k",
                  "RIBC2 IB_CML2 0 30k"]
    else:
        lines += ["VBVAR VB_VAR 0 %.6g" % bias["vb_var"],
                  "IBCML1 VDD IB_CML1 %.6g" % bias["ib_cml1"],
                  "IBDET VDD IB_DET %.6g" % bias["ib_det"],
                  "IBBUF VDD IB_BUF %.6g" % bias["ib_buf"]]
    lines += ["xvco %s 0 TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD "
              "spiloc_vco_core" % vddc,
              "xcoil TP TN 0 spiloc_coil"]
    def standin(tag, key, ib):
        c, r = TAP_LOADS[env("SIGNOFF_CORNER")][key]       # read only where a stand-in is used
        return ["C%sP TP 0 %gf" % (tag, c), "C%sN TN 0 %gf" % (tag, c),
                "R%sP TP 0 %gk" % (tag, r), "R%sN TN 0 %gk" % (tag, r), "RIB%s %s 0 30k" % (tag, ib)]
    if "spiloc_div_cml" in have:
        lines += ["xdiv1 VDD 0 TP TN D1P D1N IB_CML1 PD spiloc_div_cml",
                  "CD1P D1P 0 20f", "CD1N D1N 0 20f"]      # the second divider's input, a side
    else:
        lines += standin("DV", "div", "IB_CML1")
    if "spiloc_ampdet" in have:
        lines += ["xdet VDD 0 TP TN DETCLK SAMPLE RISING IB_DET spiloc_ampdet"]
    else:
        lines += standin("DT", "det", "IB_DET")
    if "spiloc_outbuf" in have:
        lines += ["xbuf VDD 0 TP TN OEN CLR CLKP CLKN GATED IB_BUF spiloc_outbuf"]
    else:
        lines += standin("BF", "buf", "IB_BUF")
        lines += ["RCLKP CLKP 0 1meg", "RCLKN CLKN 0 1meg"]   # the output loads' nodes, else floating
    return lines


def fit_instances(cells=None):
    """The fixture with the real bias on the bench's one supply (the loop bench's fit runs)."""
    return fixture(cells or env("SIGNOFF_NETLIST"), vdd=None)


def fixture_deck(title, cells, vdd, vctrl=0.9, amp=None, band=None, core_supply=False, bias=None):
    """Models, cells, the fixed sources and the fixture; AMP and BAND buses as constants when
    given (else the caller adds its own sources for them)."""
    deck = header_lines(title, cells)
    deck += common_sources(vdd, en=0, hold=vdd, rstb=0)
    deck += ["VVCTRL VCTRL 0 %g" % vctrl]
    if amp is not None:
        deck += const_bus("AMP", 5, amp, vdd)
    if band is not None:
        deck += const_bus("BAND", 4, band, vdd)
    deck += fixture(cells, vdd, core_supply, bias)
    return deck


def bias_op(work, cells, vdd, name="bias_op"):
    """Operating point of spiloc_bias at the corner, every IB pin into an nfet diode and the core's
    varactor ladder, (VDD - VB_VAR)/100 kohm, into VB_VAR: returns the dict fixture() takes for
    ideal bias sources (the bias is DC; this keeps its corner tracking and spares its devices in
    every 4 GHz transient)."""
    out = os.path.join(work, name + ".txt")
    deck = header_lines("bias operating point", cells) + [
        "VDD VDD 0 %g" % vdd,
        "VPD PD 0 0",
        "xbias VDD 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias",
        "VM1 IB_CML1 M1 0", "VM2 IB_BUF M2 0", "VM3 IB_DET M3 0",
        "XD1 M1 M1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5",
        "XD2 M2 M2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5",
        "XD3 M3 M3 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.5",
        "XD4 IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
        "XD5 IB_CML2 IB_CML2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1",
        "RLAD VDD VB_VAR 100k",
        ".control", "set num_threads=1", "op",
        'echo "vb_var $&v(vb_var)" > %s' % out,
        'echo "ib_cml1 $&i(vm1)" >> %s' % out,
        'echo "ib_buf $&i(vm2)" >> %s' % out,
        'echo "ib_det $&i(vm3)" >> %s' % out,
        ".endc", ".end"]
    run_deck(work, name, deck)
    bias = {}
    with open(out) as f:
        for line in f:
            k, v = line.split()
            bias[k] = float(v)
    if not (0.5 < bias.get("vb_var", 0) < 1.3
            and all(5e-6 < bias.get(k, 0) < 50e-6 for k in ("ib_cml1", "ib_buf", "ib_det"))):
        raise BenchError("bias operating point out of range: %s" % bias)
    return bias


T_EN_S = 0.5e-9               # spiloc_pfd held in reset (EN low) until 0.5 ns in every closed run


def en_from_reset(vdd, rise_s=100e-12):
    """EN's source value: low until T_EN_S, then a ramp of rise_s to VDD. spiloc_pfd's flops keep
    any state, so the operating point alone may leave UP or DN on (even mid-rail); EN low starts
    the detector from reset, as the logic holds it low until CLOSE."""
    return "PWL(0 0 %g 0 %g %g)" % (T_EN_S, T_EN_S + rise_s, vdd)


def common_sources(vdd, en, hold, rstb, icp=1):
    return [
        "VDD VDD 0 %g" % vdd,
        "VPD PD 0 0",
        "VEN EN 0 %s" % en,
        "VHOLD HOLD 0 %s" % hold,
        "VPRESET PRESET 0 0",
        "VRSTB RSTB 0 %s" % rstb,
        "VOEN OEN 0 %g" % vdd,
        "VCLR CLR 0 0",
        "VSAMPLE SAMPLE 0 0",
        "VDETCLK DETCLK 0 0",
    ] + const_bus("ICP", 2, icp, vdd) + [
        "CLP CLKP 0 %g" % C_OUT,
        "CLN CLKN 0 %g" % C_OUT,
        # a 1 mA, 50 ps kick into TP at t = 0 starts the tank from its balanced point
        "IKICK 0 TP PULSE(0 1m 10p 10p 10p 50p 1)",
    ]


def tran_lines(tstop_s, f_hint, out, vectors):
    vectors = [v for v in vectors if v != "time"]     # wrdata writes the time scale itself
    tstep = 1.0 / (f_hint * STEPS_PER_CYCLE)
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save %s" % " ".join(vectors),
        "tran %.4g %.6g 0 %.4g" % (tstep, tstop_s, tstep),
        "wrdata %s %s" % (out, " ".join(vectors)),
        "rusage traniter tranpoints trantime",
        ".endc",
        ".end",
    ]


def point_runs(tstop_s, f_hint, out_stem, vectors, points, first=0):
    """A control block that runs one transient a point from a fresh operating point: `points`
    is a list of {source name: dc value}; point k is written to OUT_STEM_(first + k).txt. A tank whose
    varactor gates and off bank switches are biased through res_high_po takes tens of ns to
    settle after a step of VCTRL or BAND, so each point starts from its own operating point."""
    vectors = [v for v in vectors if v != "time"]
    tstep = 1.0 / (f_hint * STEPS_PER_CYCLE)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12"]
    for k, pt in enumerate(points):
        if k:
            lines.append("reset")
        lines += ["alter %s dc = %g" % (src, val) for src, val in sorted(pt.items())]
        lines += ["save %s" % " ".join(vectors),
                  "tran %.4g %.6g 0 %.4g" % (tstep, tstop_s, tstep),
                  "wrdata %s_%d.txt %s" % (out_stem, first + k, " ".join(vectors)),
                  "destroy all"]
    lines += [".endc", ".end"]
    return lines


def bus_values(prefix, width, code, vdd):
    return {"V%s%d" % (prefix, width - 1 - i): vdd * bits(code, width)[i] for i in range(width)}


def run_deck(work, name, lines, timeout_s=None):
    """ngspice -b on `lines` written to WORK/NAME.sp, its log beside it, once one of the machine's
    ngspice slots is free (benches/spiloc_slots.py); fails on an error in the log, a non-zero exit,
    or a run past timeout_s (default RUN_TIMEOUT_S). Returns the run's seconds, not the wait's."""
    timeout_s = RUN_TIMEOUT_S if timeout_s is None else timeout_s
    deck = os.path.join(work, name + ".sp")
    logf = os.path.join(work, name + ".log")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    try:
        with spiloc_slots.machine_slot(), open(logf, "w") as lf:
            t0 = time.time()
            p = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=lf, stderr=subprocess.STDOUT,
                               timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError("ngspice run %s timed out after %d s" % (name, timeout_s))
    dt = time.time() - t0
    with open(logf) as f:
        text = f.read()
    # A singular matrix met during gmin or source stepping is not a failure when the stepping
    # completes (at ff the buffer's operating point needs source stepping); an error, a time
    # step too small, an aborted run or a source stepping that failed is.
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b|timestep too small|aborted|source stepping failed", l, re.I)
           and "no error" not in l.lower()]
    if p.returncode != 0 or bad:
        raise BenchError("ngspice run %s failed (exit %d): %s; see %s"
                         % (name, p.returncode, "; ".join(bad[:3]), logf))
    log("run %s: %.1f s" % (name, dt))
    return dt


NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"   # a number as ngspice prints it


def run_log(work, name, lines):
    """run_deck, then the text of the run's log."""
    run_deck(work, name, lines)
    with open(os.path.join(work, name + ".log")) as f:
        return f.read()


def log_figures(text, names):
    """The `name = number` lines of a log, for the names asked; every name must be there once,
    with a finite value (a failed measure prints none, or a nan)."""
    out = {}
    for n in names:
        m = re.findall(r"(?m)^\s*%s\s*=\s*%s\s*$" % (re.escape(n), NUM), text)
        if len(m) != 1:
            raise BenchError("the run printed %d values of %s" % (len(m), n))
        v = float(m[0])
        if not math.isfinite(v):
            raise BenchError("%s is not a number (%s)" % (n, m[0]))
        out[n] = v
    return out


# --------------------------------------------------------------------------- measurements

def op_table(logf):
    """Node voltages of the initial transient solution, as ngspice prints it in the log."""
    with open(logf) as f:
        text = f.read()
    i = text.find("Initial Transient Solution")
    if i < 0:
        raise BenchError("no initial transient solution in %s" % logf)
    vals = {}
    for line in text[i:].splitlines()[4:]:
        p = line.split()
        if len(p) != 2:
            if vals:
                break
            continue
        try:
            vals[p[0].lower()] = float(p[1])
        except ValueError:
            if vals:
                break
    if not vals:
        raise BenchError("the initial transient solution in %s could not be read" % logf)
    return vals


def check_bias(fit_op, logf):
    """The whole-loop deck must start from the bias point the fit used."""
    op = op_table(logf)
    for node in ("vb_var", "vpre"):
        a, b = fit_op[node], op.get("xtop." + node)
        if b is None or abs(a - b) > 0.02:
            raise BenchError("the loop deck's operating point has %s = %s V, the fit's %.4f V (%s)"
                             % (node, b, a, logf))


def seg_freq(t, v, t_from, t_to):
    edges = sm.crossings(t, v, 0.0, rising=True)
    e = edges[(edges >= t_from) & (edges <= t_to)]
    if len(e) < 3:
        raise BenchError("fewer than 3 tank edges between %.3g and %.3g s" % (t_from, t_to))
    return (len(e) - 1) / (e[-1] - e[0])


def point_freq(stem, k, tp, tn):
    d = sm.read_table("%s_%d.txt" % (stem, k))
    t, vd = d["time"], d[tp] - d[tn]
    return seg_freq(t, vd, t[-1] - FIT_MEASURE_NS * 1e-9, t[-1])


# --------------------------------------------------------------------------- the fit steps

def code_current(t, i_supply, vdiff):
    """Mean supply current over the whole tank cycles (rising zero crossings of vdiff) inside the
    window where trim.amplitude() reads the code's amplitude."""
    e = sm.crossings(t, vdiff, 0.0, rising=True)
    e = e[e >= t[-1] - trim.AMP_READ_NS * 1e-9]
    if len(e) < 2:
        raise BenchError("fewer than 2 tank cycles to read the current")
    tt = np.linspace(e[0], e[-1], 2000)
    return float(np.mean(np.interp(tt, t, i_supply)))


TRIM_CHUNK = 1                # codes a run when the sweep stops at the trim's first refused step
                              # (one deck a code: about 1 s of start and operating point a deck)


def trim_sweep(work, cells, vdd, f_hint, name="amp", core_supply=False, bias=None, stop=False):
    """The amplitude trim's codes at BAND 8, VCTRL 0.9 V: one transient a code (AMP 0..31), each
    from its own operating point (benches/spiloc_trim.py). Returns (amplitudes by code, supply
    current by code (A; the core's alone with core_supply, else the bench's VDD), the operating
    point of code 0's run as a dict of node voltages).
    With stop, the codes run TRIM_CHUNK a deck, and the sweep ends with the deck that holds the
    first step the trim refuses (trim.first_refused), the code after the one the rule keeps, as
    the sequencer stops there: the lists then end at that code. Each code's run is the same
    either way (its own operating point, the same transient)."""
    deck = fixture_deck("fit: amplitude by AMP code", cells, vdd, vctrl=0.9, amp=0, band=8,
                        core_supply=core_supply, bias=bias)
    isup = "i(vddc)" if core_supply else "i(vdd)"
    stem = os.path.join(work, name)
    chunk = TRIM_CHUNK if stop else trim.N_CODES
    amps, cur, op = [], [], None
    for first in range(0, trim.N_CODES, chunk):
        codes = range(first, min(first + chunk, trim.N_CODES))
        run = name if first == 0 else "%s_from%02d" % (name, first)
        run_deck(work, run, deck + point_runs(trim.CODE_RUN_NS * 1e-9, f_hint, stem, [TP, TN, isup],
                                              [trim.code_levels(c, vdd) for c in codes], first))
        if op is None:
            op = op_table(os.path.join(work, name + ".log"))
            checks = [("vb_var", 0.5, 1.3)] + ([("vpre", 0.6, 1.2)] if bias is None else [])
            for node, lo, hi in checks:
                if node not in op or not lo < op[node] < hi:
                    raise BenchError("bias operating point off in the fit deck: %s = %s V"
                                     % (node, op.get(node)))
        for c in codes:
            out = "%s_%d.txt" % (stem, c)
            d = sm.read_table(out)
            t = sm.scale_of(d)
            vd = d[TP] - d[TN]
            try:
                amps.append(trim.amplitude(t, vd))
            except ValueError as exc:
                raise BenchError("AMP %d: %s" % (c, exc)) from exc
            cur.append(code_current(t, -d[isup], vd))
            os.remove(out)
        if stop and trim.first_refused(amps) is not None:
            break
    return amps, cur, op


def dlna_dlni(amps, currents):
    """d ln a / d ln I of each code's step: entry k (k >= 1) is the step from code k-1 to k
    (entry 0 is nan). Near 1 in the current-limited regime, near 0 once the swing is limited
    by the supply (review L6)."""
    a, i = np.log(np.asarray(amps, float)), np.log(np.asarray(currents, float))
    out = [float("nan")]
    for k in range(1, len(a)):
        di = i[k] - i[k - 1]
        out.append(float((a[k] - a[k - 1]) / di) if abs(di) > 1e-6 else float("nan"))
    return out


def trim_amp(work, cells, vdd, f_hint, name="amp", core_supply=False, bias=None, stop=False):
    """The amplitude trim at BAND 8, VCTRL 0.9 V: returns (kept code, amplitudes by code, the
    fit deck's operating point as a dict of node voltages). The kept code follows the trim rule
    of benches/spiloc_trim.py. With stop, the sweep ends near the first refused step
    (trim_sweep), and the amplitudes go no further."""
    amps, _, op = trim_sweep(work, cells, vdd, f_hint, name, core_supply, bias, stop)
    return trim.choose_amp(amps), amps, op


def band_freqs(work, cells, vdd, amp_code, f_hint, bands, vctrl=0.9, name="band"):
    """Frequency of each band in `bands` at a fixed VCTRL, one run a band from its own
    operating point; returns the list of frequencies (Hz) in the order of `bands`."""
    bands = list(bands)
    deck = fixture_deck("fit: frequency by band", cells, vdd, vctrl=vctrl, amp=amp_code, band=0)
    stem = os.path.join(work, name)
    deck += point_runs(FIT_RUN_NS * 1e-9, f_hint, stem, [TP, TN],
                       [bus_values("BAND", 4, b, vdd) for b in bands])
    run_deck(work, name, deck)
    return [point_freq(stem, k, TP, TN) for k in range(len(bands))]


def vctrl_freqs(work, cells, vdd, amp_code, band, points, f_hint, name="vctrl"):
    """Frequency of one band at each VCTRL point, one run a point; returns a numpy array (Hz)."""
    deck = fixture_deck("fit: frequency by VCTRL", cells, vdd, vctrl=0.9, amp=amp_code, band=band)
    stem = os.path.join(work, name)
    deck += point_runs(FIT_RUN_NS * 1e-9, f_hint, stem, [TP, TN], [{"VVCTRL": v} for v in points])
    run_deck(work, name, deck)
    return np.array([point_freq(stem, k, TP, TN) for k in range(len(points))])


def hf_part(t, v, t_from, t_to, f_cut=1e9):
    """v's component above f_cut over [t_from, t_to]: v resampled on a uniform grid, its linear
    trend removed, mirrored (so the window's ends leak little) and the spectrum below f_cut
    zeroed (FFT). Returns (time grid, component, mask of the grid 2/f_cut inside the ends)."""
    m = (t >= t_from) & (t <= t_to)
    if m.sum() < 100:
        raise BenchError("too few points for the ripple of VCTRL")
    dt = min(float(np.median(np.diff(t[m]))), 0.1 / f_cut)
    tu = np.arange(t_from, t_to, dt)
    vu = np.interp(tu, t, v)
    vu = vu - np.polyval(np.polyfit(tu - tu[0], vu, 1), tu - tu[0])
    ve = np.concatenate([vu, vu[::-1]])        # mirrored: no step at the window's ends
    spec = np.fft.rfft(ve)
    spec[np.fft.rfftfreq(len(ve), dt) < f_cut] = 0
    hp = np.fft.irfft(spec, len(ve))[:len(vu)]
    inner = (tu >= t_from + 2.0 / f_cut) & (tu <= t_to - 2.0 / f_cut)    # the filter's edges left out
    if inner.sum() < 10:
        raise BenchError("the window is too short for the ripple of VCTRL")
    return tu, hp, inner


def hf_ripple_pp(t, v, t_from, t_to, f_cut=1e9):
    """Peak-to-peak of v's component above f_cut over [t_from, t_to] (V), read 2/f_cut inside
    the window's ends (hf_part)."""
    _, hp, inner = hf_part(t, v, t_from, t_to, f_cut)
    return float(hp[inner].max() - hp[inner].min())


def preset_and_gain(points, freqs, ftarget):
    """The VCTRL that gives ftarget (linear interpolation) and the gain KVCO (Hz/V) of the
    segment that holds it. Raises BenchError when the curve does not rise or misses the target."""
    vv, fv = np.asarray(points, float), np.asarray(freqs, float)
    if not np.all(np.diff(fv) > 0):
        raise BenchError("frequency does not rise monotonically with VCTRL")
    if not fv[0] <= ftarget <= fv[-1]:
        raise BenchError("the target %.4g GHz is outside the band's reach %.4g..%.4g GHz"
                         % (ftarget / 1e9, fv[0] / 1e9, fv[-1] / 1e9))
    vpre = float(np.interp(ftarget, fv, vv))
    k = int(np.clip(np.searchsorted(vv, vpre), 1, len(vv) - 1))
    return vpre, (fv[k] - fv[k - 1]) / (vv[k] - vv[k - 1])
