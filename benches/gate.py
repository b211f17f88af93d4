#!/usr/bin/env python3
"""gate: output gating bench of SPILOC (row no_runt; review R9, S1, G1, G2, L3) at one corner.

Run by signoff from the project's root as `python3 benches/gate.py`. Environment: SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_DIR (work folder), SIGNOFF_HEADER (models) and SIGNOFF_NETLIST (the listed
cells: spiloc_outbuf, spiloc_bias and the drawn core's extraction).

The circuit, in every deck: spiloc_outbuf on the tank of spiloc_vco_core (the netlist's: the drawn
core's merged extraction) and its coil, all fed by spiloc_bias, as benches/spiloc_fit.py's fixture
joins them (the divider and the amplitude detector, not cells of this bench, by their stand-in
loads on the tank), BAND 8, VCTRL 0.9 V; the buffer on its own supply branch (its current is read
alone), 100 fF on CLKP and on CLKN. The coil is cells/spiloc_coil.spice with an initial current on
each inductor (gate_coil, written here from that file), so a deck can start from another deck's
last time point. Trap, a 5 ps maximum step (50 a cycle at 4 GHz) in every deck; the snapshot decks
of the sweep take 2 ps.

The logic's timing (rtl/spiloc_regs.sv, rtl/spiloc_seq.sv, rtl/spiloc_ctrl.sv), in its clocks: pclk
50 MHz (20 ns; PD_TO 16 cycles = 320 ns), REF/2 62.5 MHz (16 ns). OEN, CLR, PD and AMP are PWL
sources with 20 ps edges at those times.
  Entry: PD written -> at one pclk edge OEN falls (oen_allow) and the sequencer is reset at once
    (AMP to 0 with OEN); GATED is seen two pclk edges later (u_x_gated), and at the next edge CLR
    and PD rise (P_DOWN). The decks raise CLR and PD 40 ns after OEN falls, the earliest the logic
    can (GATED within the first pclk cycle), and check that GATED is high then (G2).
  Exit: PD falls (P_UP); the sequencer leaves reset two REF/2 edges later, then WAKE: 100 cycles
    (WAKE_CYC, 1.6 us), the oscillator check (OSC_WIN 8 cycles and its handshake, 4 more), clr_rel
    through two pclk flops and P_RUN's edge: CLR falls 1900 ns after PD; CLR low comes back through
    two REF/2 flops and W_CLR's edge: OEN rises 48 ns after CLR falls.
  Cold start: VDD ramps from 0 in 1 us with the logic in reset (PD high, CLR low, OEN low); reset is
    released at the end of the ramp; P_GATE waits for GATED (3 pclk edges: CLR rises 60 ns after
    the release) or PD_TO with the oscillator stopped (CLR rises 340 ns after); PD falls one pclk
    later; then the exit above.

Decks (each one ngspice run on one thread; at most JOBS = 3 at once, each its own name in
$SIGNOFF_DIR). The long part is simulated once, as a chain of decks, each starting from the last
time point of the one before (uic, .ic of every node, the coil's currents by its instance):
  cold_ramp   the 1 us supply ramp and 5 ns after the release (tank stopped).
  cold_s0, cold_s1  from cold_ramp's end with the retimer (both flops, the master latch and both
              latches) set by .ic to gated (s0) and to enabled (s1), the two states it can power
              up in: CLR rises as
              the logic raises it for that state; 15 ns after CLR, the buffer's nodes of the two
              runs must agree on the retimer's state nodes and the outputs (cold_state_diff_mv):
              CLR has cleared both alike. The chain goes on from cold_s0.
  wake_a, wake_b  PD falls 20 ns after CLR; the 1.9 us wake (tank running, CLR high), CLR falls,
              OEN rises (at an arbitrary phase of the tank), 30 ns more: power-down exit at AMP 0
              (the sequencer holds AMP 0 in WAKE).
Short decks from their own operating point (tank kicked at t = 0, settled by 9 ns; the trim's own
runs do the same; GATED's edges and the outputs' crossings of the first 5 ns, the retimer clocking
OEN = 0 in from that point, are not judged), at AMP 0 and at the kept code
(benches/spiloc_fit.py trim_sweep(stop=True) at BAND 8, as bench loop keeps it):
  run_<code>  OEN low (gated), OEN rises at 12 ns + 37 ps (enable), falls at 24 ns + 113 ps
              with AMP to 0 (entry), CLR and PD 40 ns later, 60 ns more with the tank stopped:
              the buffer's current in power-down from the last 20 ns.
  blip_<code> OEN high for only 0.3 ns (12 ns + 71 ps), then the entry as above: the retimer is
              between states when OEN falls (its other initial state at entry).
  snap_<code>_<0|1>  OEN held low (gated) or high (enabled), 2 ps steps, every node written over
              one tank period from 9.5 ns: the states the sweep starts from.
  g1_<code>_<en|dis>_<k>  the fine sweep (G1): from snap's state at a time t_k of its window, the
              nodes that drive the data of the latches opening at CP's fall set to the other
              state's values at the same t_k (the two snapshots are at the same tank phase), OEN
              held at the new value, and the retimer runs from there for 1.5 ns. The fine window
              (G1's edge, from -60 to +10 ps of CP's falling edge in 2 ps steps at both codes)
              switches the synchroniser (both TSPC flops, up to Q2I) and the master latch with its
              buffers (Q2B to MQB): the latches' data switches at t_k, as Q2B did in the
              two-latch retimer, whose synchroniser drove the latches directly. The map (one whole
              period in 40 steps at the kept code) switches the synchroniser alone: the phases at
              which Q2I may switch, the master's setup window among them;
              g1_<code>_base_<0|1> restart a snapshot unchanged, and must show no gating edge.
Pulses: a pulse is the time between two successive crossings of mid-rail (VDD/2) by CLKP or CLKN,
high or low; one that does not reach 90 % (a high pulse) or 10 % (a low pulse) counts as 0;
pulse_frac is the shortest, as a share of the tank's half period, among the pulses within 1.5 ns
of GATED's edge (the retimed enable's switching). Every case of the logic's sequences must switch
GATED once; a sweep deck in which GATED switches back and forth counts every pulse from its first
edge to its last and is counted in g1_glitches.

Prints `name = number` lines: pulse_frac (the least of the logic's sequences and of the G1 sweep
window), pulse_frac_<case> for pd_exit_amp0, en_amp0, entry_amp0, blip_amp0, en_kept, entry_kept,
blip_kept, g1_amp0, g1_kept; g1_map_min_frac and g1_unsafe_ps (the span of synchroniser switching
phases, over the whole period, whose pulse_frac falls under 0.8), g1_margin_ps (from the phase at
which the synchroniser really switches, read in run_<kept>, to the nearest unsafe phase),
g1_glitches (sweep decks whose GATED switched more than once; a restart from a mixed state can do
that as well as a real glitch), q2i_phase_ps (that phase after CP's fall), snap_tp_diff_mv_amp0
and _kept (the two snapshots' tank difference; at most 50 mV);
gated_crossings (mid-rail crossings of CLKP or CLKN while CLR is high, and after CLR falls until
the enable, over the chain and the short decks; must be 0), cold_s0_clear_edges and
cold_s1_clear_edges (outputs that CLR moved, with the tank stopped, from the state's static level
to the gated level with one edge: no pulse; from the enabled state both do),
cold_ramp_crossings (crossings of CLKP or CLKN, each over the ramping VDD, while VDD is over
0.3 V: the outputs waking up with the supply, printed, not judged), g2_crossings (from CLR's rise on, with
GATED high, in the entries and the cold start; must be 0), g2_gated_at_clr (GATED / VDD at CLR's
rise, least over the cases raising CLR on GATED), latency_en_ns, latency_dis_ns (OEN to GATED,
most over the cases), pd_current_ma (buffer current with CLR and PD high and the tank stopped, most
of the short decks), run_current_ma (buffer current running, AMP 0), cold_state_diff_mv,
amp_code, f_ghz (tank, AMP 0). Exit status: non-zero when a simulation or a measurement fails.
"""
import concurrent.futures as cf
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spiloc_meas as sm  # noqa: E402
import spiloc_fit as fit  # noqa: E402
import spiloc_trim as trim  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_HINT = 4.0e9
TSTEP = 1.0 / (F_HINT * fit.STEPS_PER_CYCLE)       # 5 ps
SNAP_STEP = 2e-12                                  # snapshot decks: a finer record for the sweep
EDGE = 20e-12                                      # PWL edges of the logic's outputs
JOBS = 3
T_PCLK, T_R2 = 20e-9, 16e-9
RAMP = 1e-6                                        # supply ramp (review L3)
WAKE_SPLIT = 1.0e-6                                # wake_a: the first microsecond of the wake
CLR_AFTER_GATED = 3 * T_PCLK                       # GATED seen (two flops) and P_GATE's edge
CLR_AFTER_TIMEOUT = 17 * T_PCLK                    # PD_TO = 16 cycles, then P_GATE's edge
PD_AFTER_CLR = T_PCLK                              # P_DOWN -> P_UP on the next edge
CLR_FALL_AFTER_PD = (2 + 1 + 100 + 8 + 4) * T_R2 + 3 * T_PCLK   # 1900 ns
OEN_AFTER_CLR = 3 * T_R2                           # u_x_clr and W_CLR's edge: 48 ns
ENTRY_CLR = 40e-9                                  # OEN falls -> CLR and PD rise
T_SETTLE = 12e-9                                   # short decks: enable at 12 ns
T_EN_PHASE, T_DIS_PHASE, T_BLIP_PHASE = 37e-12, 113e-12, 71e-12   # arbitrary phases of OEN
T_DIS = 24e-9
BLIP = 0.3e-9
STOPPED = 60e-9                                    # after PD, tank stopped; current read in the last 20 ns
SNAP_T0 = 9.5e-9
SWEEP_NS = 1.5e-9
FINE = np.arange(-60e-12, 10.1e-12, 2e-12)
N_MAP = 40
WINDOW = 1.5e-9                                    # pulses within this of GATED's edge
# the synchroniser's nodes (both TSPC flops up to Q2I; C1T and C2S left the flops' stage-3 stacks
# with the G1 fix, and a name the circuit lacks is an error)
SYNC_NODES = ("a1s", "a1", "b1", "b1s", "q1b", "c1s", "a2s", "a2", "b2", "b2s", "q2i", "c2t")
# the retimer's master latch and its buffers: with the synchroniser, all that drives the data of the
# latches that open at CP's fall (review G1's edge); the fine window switches these too
MASTER_NODES = ("q2b", "mmp", "mmn", "mq", "mqb", "mkp", "mkn")
GLITCHES = []                                      # sweep decks whose GATED switched more than once
RETIMER_NODES = {"q1b": 1, "q2i": 0, "q2b": 1, "mq": 0, "mqb": 1, "en": 0, "enb": 1, "gated": 1}   # s0 (gated), x VDD
PROBES = ["v(clkp)", "v(clkn)", "v(gated)", "v(oen)", "v(clr)", "v(tp)", "v(tn)", "i(vmb)", "v(vdd)",
          "v(xbuf.cp)", "v(xbuf.q2i)", "v(xbuf.en)", "v(xbuf.enb)"]


def env():
    global CORNER, VDD, WORK, NETLIST
    CORNER = fit.env("SIGNOFF_CORNER")
    VDD = float(fit.env("SIGNOFF_VDD"))
    WORK = fit.env("SIGNOFF_DIR")
    NETLIST = fit.env("SIGNOFF_NETLIST")


# --------------------------------------------------------------------------- pulse measurement

def pulses(t, v, vdd):
    """Pulses of v: the intervals between successive crossings of vdd/2. Returns a list of
    (t_start, t_end, high, extreme / vdd, whole), where whole says a high pulse reached 0.9 vdd
    or a low pulse 0.1 vdd. The levels before the first and after the last crossing are not
    pulses."""
    t, v = np.asarray(t, float), np.asarray(v, float) / vdd
    if len(t) != len(v) or len(t) < 2:
        raise sm.MeasureError("pulses: time and signal of unequal or too short length")
    up = v >= 0.5
    idx = np.nonzero(up[:-1] != up[1:])[0]
    tc = t[idx] + (0.5 - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    out = []
    for k in range(len(idx) - 1):
        seg = v[idx[k] + 1: idx[k + 1] + 1]
        high = bool(up[idx[k] + 1])
        ext = float(seg.max() if high else seg.min())
        out.append((float(tc[k]), float(tc[k + 1]), high, ext, ext >= 0.9 if high else ext <= 0.1))
    return out


def crossings(t, v, vdd, t_from, t_to):
    """Number of mid-rail crossings of v inside [t_from, t_to]."""
    m = (t >= t_from) & (t <= t_to)
    x = np.asarray(v)[m] >= vdd / 2
    return int(np.count_nonzero(x[:-1] != x[1:])) if x.size > 1 else 0


def pulse_frac(t, sigs, vdd, half, t_from, t_to):
    """Shortest pulse of the signals in `sigs` with an edge inside [t_from, t_to], as a share of
    `half`; a pulse that is not whole counts as 0. Returns (frac, number of pulses)."""
    best, n = float("inf"), 0
    for v in sigs:
        for a, b, _high, _ext, whole in pulses(t, v, vdd):
            if b < t_from or a > t_to:
                continue
            n += 1
            best = min(best, (b - a) / half if whole else 0.0)
    return best, n


def half_period(t, vd, t_from, t_to):
    e = sm.crossings(t, vd, 0.0, rising=True)
    e = e[(e >= t_from) & (e <= t_to)]
    if len(e) < 3:
        raise sm.MeasureError("fewer than 3 tank cycles between %.4g and %.4g s" % (t_from, t_to))
    return (e[-1] - e[0]) / (len(e) - 1) / 2


def edges(t, v, vdd, rising):
    return sm.crossings(t, v, vdd / 2, rising=rising)


# --------------------------------------------------------------------------- decks

def coil_ic_text():
    """cells/spiloc_coil.spice as gate_coil, with parameters il1, il2: the inductors' initial
    currents (used with uic)."""
    with open(os.path.join(ROOT, "cells", "spiloc_coil.spice")) as f:
        text = f.read()
    m = re.search(r"^\.subckt spiloc_coil TP TN CT\s*$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise fit.BenchError("cells/spiloc_coil.spice: no subckt spiloc_coil TP TN CT")
    body, n = [], 0
    for line in m.group(1).strip("\n").splitlines():
        lm = re.match(r"^(L[12])\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line, re.I)
        if lm:
            body.append("%s %s %s %s ic={i%s}" % (lm.group(1), lm.group(2), lm.group(3), lm.group(4),
                                                  lm.group(1).lower()))
            n += 1
        else:
            body.append(line)
    if n != 2:
        raise fit.BenchError("cells/spiloc_coil.spice: expected inductors L1 and L2, found %d" % n)
    return (["* gate_coil: cells/spiloc_coil.spice with initial currents (written by benches/gate.py)",
             ".subckt gate_coil TP TN CT il1=0 il2=0"] + body + [".ends gate_coil"])


def circuit(title, il=(0.0, 0.0)):
    """Models, cells and the fixture, with the coil's initial currents and the buffer on VDDB."""
    lines = fit.header_lines(title, NETLIST)
    lines += coil_ic_text()
    fx = fit.fixture(NETLIST, VDD)
    for old, new in (("xcoil TP TN 0 spiloc_coil", "xcoil TP TN 0 gate_coil il1=%.9g il2=%.9g" % il),
                     ("xbuf VDD 0 ", "xbuf VDDB 0 ")):
        hit = [k for k, x in enumerate(fx) if x.startswith(old)]
        if len(hit) != 1:
            raise fit.BenchError("the fixture has %d lines starting %r" % (len(hit), old))
        fx[hit[0]] = fx[hit[0]].replace(old, new, 1)
    lines += fx + ["VMB VDD VDDB 0", "CLP CLKP 0 %g" % fit.C_OUT, "CLN CLKN 0 %g" % fit.C_OUT]
    return lines


def pwl(points):
    """PWL source text from (time, value) steps: each change takes EDGE."""
    out, last = [(0.0, points[0][1])], points[0][1]
    for tt, v in points[1:]:
        if v != last:
            out += [(tt, last), (tt + EDGE, v)]
            last = v
    return "PWL(" + " ".join("%.6g %.6g" % p for p in out) + ")"


def sources(vdd, pd, oen, clr, amp_steps, vctrl=0.9, band=8):
    """vdd, pd, oen, clr: a number or a PWL text; amp_steps: [(time, code), ...]."""
    s = lambda x: x if isinstance(x, str) else "%g" % x
    lines = ["VDD VDD 0 %s" % s(vdd), "VPD PD 0 %s" % s(pd), "VOEN OEN 0 %s" % s(oen),
             "VCLR CLR 0 %s" % s(clr), "VVCTRL VCTRL 0 %s" % s(vctrl)]
    for b in range(5):
        lv = [(tt, VDD * ((c >> b) & 1)) for tt, c in amp_steps]
        lines.append("VAMP%d AMP%d 0 %s" % (b, b, pwl(lv) if len(set(v for _, v in lv)) > 1 else "%g" % lv[0][1]))
    for b in range(4):                                  # a band bit that is 1 follows the supply
        lines.append("VBAND%d BAND%d 0 %s" % (b, b, s(vdd) if (band >> b) & 1 else "0"))
    return lines


def control(tstop, out, vectors, state=None, names=None, tstart=0.0, step=TSTEP, uic=False):
    """A control block: one transient, the vectors written to `out`; with `state`, every name in
    `names` (node voltages and inductor branches) at the last time point written to `state`."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    esc = lambda vs: " ".join(v.replace("#", "\\#") for v in vs)
    lines += ["save %s" % esc(vectors + [vec(n) for n in names or []] if state else vectors)]
    lines += ["tran %.4g %.6g %.6g %.4g%s" % (step, tstop, tstart, step, " uic" if uic else ""),
              "wrdata %s %s" % (out, esc(vectors))]
    if state:
        lines.append("let nlast = length(time) - 1")
        lines.append("let tlast = time[nlast]")
        lines.append('echo "time $&tlast" > %s' % state)
        for k, n in enumerate(names):
            lines.append("let s%d = %s[nlast]" % (k, vec(n).replace("#", "\\#")))
            lines.append('echo "%s $&s%d" >> %s' % (n, k, state))
    lines += ["rusage trantime", ".endc", ".end"]
    return lines


def vec(name):
    return name if name.endswith("#branch") else "v(%s)" % name


def ic_lines(state, over=None):
    """.ic of every node of a state dict, the nodes the deck's sources drive too (a node left out
    starts at 0 V under uic, and its capacitance then kicks the circuit: the supply's, or the
    header's filtered gate); `over` gives the value a source of the new deck holds at t = 0 where
    it differs from the state's. The coil's branches go to its instance."""
    st = dict(state)
    st.update(over or {})
    nodes = [(n, v) for n, v in st.items() if not n.endswith("#branch") and n != "time"]
    return [".ic " + " ".join("v(%s)=%.9g" % nv for nv in nodes[i:i + 8]) for i in range(0, len(nodes), 8)]


def coil_il(state):
    try:
        return state["l.xcoil.l1#branch"], state["l.xcoil.l2#branch"]
    except KeyError:
        raise fit.BenchError("the state holds no coil currents")


def read_state(path, names):
    vals = {}
    with open(path) as f:
        for line in f:
            p = line.split()
            if len(p) != 2:
                raise fit.BenchError("%s: unreadable line %r" % (path, line))
            vals[p[0]] = float(p[1])
    miss = [n for n in names if n not in vals]
    if miss or "time" not in vals or not all(np.isfinite(list(vals.values()))):
        raise fit.BenchError("%s: state incomplete (missing %s)" % (path, ", ".join(miss[:5])))
    return vals


def state_names(lines, name):
    """Every node and inductor branch of the circuit of `lines`: a one-step run that saves all and
    writes an ASCII raw file, whose variable list names every node, the drawn core's unlabelled
    nets (Magic's a_..._...#) among them, which the log's initial solution does not list. Internal
    nodes of the devices (m.<instance>.<model>#body and the like) are left out: .ic cannot set them
    and each device starts them from its terminals."""
    raw = os.path.join(WORK, name + ".raw")
    ctl = [".control", "set num_threads=1", "save all", "tran %.4g %.4g 0 %.4g" % (TSTEP, 2 * TSTEP, TSTEP),
           "set filetype=ascii", "write %s" % raw, ".endc", ".end"]
    fit.run_deck(WORK, name, lines + ctl)
    with open(raw) as f:
        text = f.read()
    try:
        head = text.split("\nVariables:", 1)[1].split("\nValues:", 1)[0]
    except IndexError:
        raise fit.BenchError("%s: no variable list" % raw)
    names = []
    for line in head.strip().splitlines():
        p = line.split()
        if len(p) != 3:
            raise fit.BenchError("%s: unreadable variable line %r" % (raw, line))
        v = p[1].lower()
        if p[2] == "voltage" and v.startswith("v(") and v.endswith(")"):
            n = v[2:-1]
            if not n.startswith("m."):
                names.append(n)
        elif p[2] == "current" and v.startswith("i(l."):
            names.append(v[2:-1] + "#branch")
    if "l.xcoil.l1#branch" not in names or "xbuf.en" not in names:
        raise fit.BenchError("%s: the circuit lists no coil branch or xbuf.en" % raw)
    if not any(n.startswith("xvco.a_") for n in names):
        raise fit.BenchError("%s: none of the drawn core's unlabelled nets is listed" % raw)
    return names


def run(name, lines):
    fit.run_deck(WORK, name, lines)
    return os.path.join(WORK, name + ".txt")


def table(path):
    d = sm.read_table(path)
    return sm.scale_of(d), d


# --------------------------------------------------------------------------- the chain (long part)

def chain(names):
    """Cold start and power-down exit: cold_ramp, cold_s0/s1, wake_a, wake_b, their states over
    `names` (the circuit's nodes: every deck of this bench is the same circuit). Returns the
    case results."""
    res = {}
    ramp = "PWL(0 0 %g %g)" % (RAMP, VDD)
    t1 = RAMP + 5e-9
    lines = circuit("gate: cold start, supply ramp") + sources(ramp, ramp, 0, 0, [(0, 0)],
                                                                vctrl="PWL(0 0 %g 0.9)" % RAMP)
    out = run("cold_ramp", lines + control(t1, os.path.join(WORK, "cold_ramp.txt"), PROBES,
                                           os.path.join(WORK, "cold_ramp.state"), names))
    t, d = table(out)
    on = d["v(vdd)"] > 0.3
    res["cold_ramp_crossings"] = sum(crossings(t[on], (d[v] / np.maximum(d["v(vdd)"], 1e-3))[on] * VDD, VDD, 0, t1)
                                     for v in ("v(clkp)", "v(clkn)"))
    st = read_state(os.path.join(WORK, "cold_ramp.state"), names)
    res["cold_gated_after_ramp"] = st["gated"] / VDD

    ends = {}
    for s in (0, 1):
        st2 = dict(st)
        for n, lv in RETIMER_NODES.items():
            key = "xbuf." + n if n != "gated" else n
            if key not in st2:
                raise fit.BenchError("the state lacks the retimer's node %s" % key)
            st2[key] = VDD * (lv if s == 0 else 1 - lv)
        t_clr = (CLR_AFTER_GATED if s == 0 else CLR_AFTER_TIMEOUT) - 5e-9   # deck time (release at -5 ns)
        tstop = t_clr + 15e-9
        name = "cold_s%d" % s
        lines = circuit("gate: cold start, retimer s%d" % s, coil_il(st2)) + sources(
            VDD, VDD, 0, pwl([(0, 0), (t_clr, VDD)]), [(0, 0)]) + ic_lines(st2)
        out = run(name, lines + control(tstop, os.path.join(WORK, name + ".txt"), PROBES,
                                        os.path.join(WORK, name + ".state"), names, uic=True))
        t, d = table(out)
        g = float(np.interp(t_clr, t, d["v(gated)"])) / VDD
        res["cold_s%d_gated_at_clr" % s] = g
        # from the enabled state the stopped outputs sit at the levels the stopped CP and CN give;
        # CLR moves each to its gated level (CLKP low, CLKN high) with one edge and no pulse: those
        # edges are cold_s1_clear_edges; any other crossing after CLR is a gated crossing
        clr_x, clear_edges = 0, 0
        for v, gated_high in (("v(clkp)", False), ("v(clkn)", True)):
            x = crossings(t, d[v], VDD, t_clr, tstop)
            ends_gated = (d[v][-1] > VDD / 2) == gated_high
            if x == 1 and ends_gated:
                clear_edges += 1
            else:
                clr_x += x
        res["cold_s%d_clr_crossings" % s] = clr_x
        res["cold_s%d_clear_edges" % s] = clear_edges
        ends[s] = read_state(os.path.join(WORK, name + ".state"), names)
    # the nodes that hold the retimer's state and the outputs; the midpoints of stacks that are
    # off float (a 0.47 V spread at tt) and hold nothing
    held = ["xbuf." + n for n in ("a1", "b1", "q1b", "a2", "b2", "q2i", "q2b", "mq", "mqb", "en", "enb")]
    held += ["gated", "clkp", "clkn"]
    miss = [n for n in held if n not in ends[0]]
    if miss:
        raise fit.BenchError("the state lacks %s" % ", ".join(miss))
    res["cold_state_diff_mv"] = max(abs(ends[0][n] - ends[1][n]) for n in held) * 1e3

    # wake: PD falls 5 ns into wake_a (20 ns after CLR, as cold_s0 ended 15 ns after CLR)
    st = ends[0]
    t_pd = PD_AFTER_CLR - 15e-9
    t_clrf = t_pd + CLR_FALL_AFTER_PD
    t_oen = t_clrf + OEN_AFTER_CLR + T_EN_PHASE
    t_a = WAKE_SPLIT
    lines = circuit("gate: wake, part a", coil_il(st)) + sources(
        VDD, pwl([(0, VDD), (t_pd, 0)]), 0, VDD, [(0, 0)]) + ic_lines(st)
    out = run("wake_a", lines + control(t_a, os.path.join(WORK, "wake_a.txt"), PROBES,
                                        os.path.join(WORK, "wake_a.state"), names, uic=True))
    t, d = table(out)
    res["wake_a_crossings"] = sum(crossings(t, d[v], VDD, 0, t_a) for v in ("v(clkp)", "v(clkn)"))
    st = read_state(os.path.join(WORK, "wake_a.state"), names)
    t_clrf -= t_a
    t_oen -= t_a
    tstop = t_oen + 30e-9
    lines = circuit("gate: wake, part b, exit", coil_il(st)) + sources(
        VDD, 0, pwl([(0, 0), (t_oen, VDD)]), pwl([(0, VDD), (t_clrf, 0)]), [(0, 0)]) + ic_lines(st)
    out = run("wake_b", lines + control(tstop, os.path.join(WORK, "wake_b.txt"), PROBES, uic=True))
    t, d = table(out)
    tge = edges(t, d["v(gated)"], VDD, rising=False)
    tge = tge[tge > t_oen]
    if len(tge) != 1:
        raise fit.BenchError("wake_b: GATED fell %d times after OEN rose" % len(tge))
    half = half_period(t, d["v(tp)"] - d["v(tn)"], tstop - 20e-9, tstop)
    res["gated_crossings_wake_b"] = sum(crossings(t, d[v], VDD, 0, tge[0] - WINDOW) for v in ("v(clkp)", "v(clkn)"))
    frac, n = pulse_frac(t, [d["v(clkp)"], d["v(clkn)"]], VDD, half, tge[0] - WINDOW, tge[0] + WINDOW)
    if n < 4:
        raise fit.BenchError("wake_b: only %d pulses after the enable" % n)
    res["pulse_frac_pd_exit_amp0"] = frac
    res["latency_en_ns_pd_exit"] = (tge[0] - t_oen) * 1e9
    res["f_ghz"] = 0.5 / half / 1e9
    fit.log("gate.py: chain: %s" % ", ".join("%s %.4g" % kv for kv in sorted(res.items())))
    return res


# --------------------------------------------------------------------------- short decks

def short_case(code, kind):
    """run_<code> (enable, then entry) or blip_<code> (a 0.3 ns enable, then entry)."""
    name = "%s_%02d" % (kind, code)
    if kind == "run":
        t_on, t_off = T_SETTLE + T_EN_PHASE, T_DIS + T_DIS_PHASE
    else:
        t_on = T_SETTLE + T_BLIP_PHASE
        t_off = t_on + BLIP
    t_clr = t_off + ENTRY_CLR
    tstop = t_clr + STOPPED
    lines = circuit("gate: %s at AMP %d" % (kind, code)) + sources(
        VDD, pwl([(0, 0), (t_clr, VDD)]), pwl([(0, 0), (t_on, VDD), (t_off, 0)]),
        pwl([(0, 0), (t_clr, VDD)]), [(0, code), (t_off, 0)]) + [
        "IKICK 0 TP PULSE(0 1m 10p 10p 10p 50p 1)"]
    out = run(name, lines + control(tstop, os.path.join(WORK, name + ".txt"), PROBES))
    t, d = table(out)
    half = half_period(t, d["v(tp)"] - d["v(tn)"], T_SETTLE - 3e-9, T_SETTLE)
    sig = [d["v(clkp)"], d["v(clkn)"]]
    r = {"half": half}
    fall = edges(t, d["v(gated)"], VDD, rising=False)
    rise = edges(t, d["v(gated)"], VDD, rising=True)
    # edges in the first 5 ns are the start-up from the deck's operating point, before the tank
    # swings (the flops and the master latch clock OEN = 0 in; at ff the retimer's master took until
    # 1.07 ns): the same 5 ns from which gated crossings are counted below
    fall, rise = fall[fall > 5e-9], rise[rise > 5e-9]
    r["gated_crossings"] = sum(crossings(t, v, VDD, t_clr, tstop) for v in sig)
    r["g2_gated_at_clr"] = float(np.interp(t_clr, t, d["v(gated)"])) / VDD
    # before the enable: gated since start-up (the flops clocked OEN = 0 in)
    r["gated_crossings"] += sum(crossings(t, v, VDD, 5e-9, t_on) for v in sig)
    if kind == "run":
        if len(fall) != 1 or len(rise) != 1 or not t_on < fall[0] < t_off < rise[0] < t_clr:
            raise fit.BenchError("%s: GATED fell at %s and rose at %s (OEN %g..%g)" % (name, fall, rise, t_on, t_off))
        r["frac_en"], n1 = pulse_frac(t, sig, VDD, half, fall[0] - WINDOW, fall[0] + WINDOW)
        r["frac_dis"], n2 = pulse_frac(t, sig, VDD, half, rise[0] - WINDOW, rise[0] + WINDOW)
        if min(n1, n2) < 4:
            raise fit.BenchError("%s: too few pulses around the enable (%d) or the entry (%d)" % (name, n1, n2))
        r["lat_en"], r["lat_dis"] = fall[0] - t_on, rise[0] - t_off
        m = (t > t_off - 5e-9) & (t < t_off - 1e-9)
        r["run_ma"] = float(np.mean(d["i(vmb)"][m])) * 1e3
        # the synchroniser's real switching phase: Q2I's crossing against CP's last falling edge
        q = edges(t, d["v(xbuf.q2i)"], VDD, rising=True)
        q = q[(q > t_on) & (q < fall[0])]
        cpf = edges(t, d["v(xbuf.cp)"], VDD, rising=False)
        if len(q):
            r["q2i_phase"] = float(q[0] - cpf[cpf <= q[0]][-1])
    else:
        # a 0.3 ns enable: the retimer may let out no pulse or whole ones, never a cut one
        ev = sorted(list(fall) + list(rise))
        if len(ev) not in (0, 2):
            raise fit.BenchError("%s: GATED switched %d times" % (name, len(ev)))
        if ev:
            r["frac_blip"], _ = pulse_frac(t, sig, VDD, half, ev[0] - WINDOW, ev[-1] + WINDOW)
        else:
            # nothing let through: then no crossing at all may follow the short enable
            r["frac_blip"] = None
            r["gated_crossings"] += sum(crossings(t, v, VDD, t_on, t_clr) for v in sig)
        r["blip_pulses"] = len(ev)
    m = t > tstop - 20e-9
    r["pd_ma"] = float(np.mean(d["i(vmb)"][m])) * 1e3
    return name, r


def snap(code, s, names):
    name = "snap_%02d_%d" % (code, s)
    lines = circuit("gate: snapshot at AMP %d, OEN %d" % (code, s)) + sources(
        VDD, 0, VDD * s, 0, [(0, code)]) + ["IKICK 0 TP PULSE(0 1m 10p 10p 10p 50p 1)"]
    vecs = [vec(n) for n in names]
    run(name, lines + control(SNAP_T0 + 2.2 / F_HINT, os.path.join(WORK, name + ".txt"), vecs,
                              tstart=SNAP_T0, step=SNAP_STEP))
    t, d = table(os.path.join(WORK, name + ".txt"))
    return t, {n: d[vec(n)] for n in names}


def sweep_deck(code, direction, k, t_k, src, dst, names, switched=SYNC_NODES):
    """From snapshot `src` at t_k, with the nodes `switched` (the synchroniser's, or the
    synchroniser's and the master latch's) from `dst` (or none)."""
    ts, a = src
    st = {n: float(np.interp(t_k, ts, a[n])) for n in names}
    if dst is not None:
        td, b = dst
        for n in switched:
            if "xbuf." + n not in b:
                raise fit.BenchError("the snapshot lacks the retimer's node xbuf.%s" % n)
            st["xbuf." + n] = float(np.interp(t_k, td, b["xbuf." + n]))
    oen = st["oen"] if dst is None else float(np.interp(t_k, dst[0], dst[1]["oen"]))
    name = "g1_%02d_%s_%s" % (code, direction, k)
    lines = circuit("gate: G1 sweep at AMP %d, %s %s" % (code, direction, k), coil_il(st)) + sources(
        VDD, 0, oen, 0, [(0, code)]) + ic_lines(st, {"oen": oen})
    out = run(name, lines + control(SWEEP_NS, os.path.join(WORK, name + ".txt"), PROBES, uic=True))
    t, d = table(out)
    half = half_period(t, d["v(tp)"] - d["v(tn)"], 0, SWEEP_NS)
    sig = [d["v(clkp)"], d["v(clkn)"]]
    ev = edges(t, d["v(gated)"], VDD, rising=(direction == "dis"))
    allev = len(edges(t, d["v(gated)"], VDD, True)) + len(edges(t, d["v(gated)"], VDD, False))
    os.remove(out)
    if dst is None:
        frac, n = pulse_frac(t, sig, VDD, half, 0, SWEEP_NS)
        if allev or (n and frac < 0.8):
            raise fit.BenchError("%s: the restart from the snapshot moved GATED or cut a pulse (%.3f)" % (name, frac))
        return name, None
    if len(ev) < 1:
        raise fit.BenchError("%s: GATED never switched %s" % (name, "on" if direction == "en" else "off"))
    if allev != 1:
        # the flag switched back and forth: the enable glitched; every pulse from the first of its
        # edges to the last counts (an inconsistent restart state can do this too: see g1_glitches)
        GLITCHES.append(name)
        fit.log("gate.py: %s: GATED switched %d times" % (name, allev))
    gev = np.sort(np.concatenate([edges(t, d["v(gated)"], VDD, True), edges(t, d["v(gated)"], VDD, False)]))
    frac, n = pulse_frac(t, sig, VDD, half, gev[0] - WINDOW, gev[-1] + WINDOW)
    # a disable that lands early in the deck leaves one pulse before it (ff): one is enough to
    # measure; none means the deck shows no switching at all
    if n < 1:
        raise fit.BenchError("%s: no pulse around GATED's edge" % name)
    return name, frac


# --------------------------------------------------------------------------- main

def main():
    env()
    os.makedirs(WORK, exist_ok=True)
    have = fit.defined_cells(NETLIST)
    for c in ("spiloc_outbuf", "spiloc_bias", "spiloc_vco_core"):
        if c not in have:
            raise fit.BenchError("the netlist does not define %s" % c)
    figs = {}
    # the names of the circuit's nodes, for the chain's states and the snapshots: a one-step run
    names = state_names(circuit("gate: names") + sources(VDD, 0, 0, 0, [(0, 0)]), "names")
    with cf.ThreadPoolExecutor(JOBS) as ex:
        f_chain = ex.submit(chain, names)
        f_trim = ex.submit(fit.trim_sweep, WORK, NETLIST, VDD, F_HINT, "gate_trim", False, None, True)
        shorts = {("run", 0): ex.submit(short_case, 0, "run"), ("blip", 0): ex.submit(short_case, 0, "blip")}
        amps, _, _ = f_trim.result()
        kept = trim.choose_amp(amps)
        fit.log("gate.py: trim amplitudes %s, kept code %d" % (" ".join("%.3f" % a for a in amps), kept))
        codes = [0] if kept == 0 else [0, kept]
        for code in codes[1:]:
            shorts[("run", code)] = ex.submit(short_case, code, "run")
            shorts[("blip", code)] = ex.submit(short_case, code, "blip")
        snaps = {(c, s): ex.submit(snap, c, s, names) for c in codes for s in (0, 1)}
        sweeps = []
        for code in codes:
            s0, s1 = snaps[(code, 0)].result(), snaps[(code, 1)].result()
            tt0 = s0[0]
            tp_diff = max(abs(np.interp(tt0, s1[0], s1[1]["tp"]) - s0[1]["tp"]))
            figs["snap_tp_diff_mv_%s" % ("amp0" if code == 0 else "kept")] = tp_diff * 1e3
            if tp_diff > 0.05:
                raise fit.BenchError("the two snapshots at AMP %d are not at the same tank phase (%.0f mV)" % (code, tp_diff * 1e3))
            # CP's first falling edge in the window, and the tank's period there (the map covers
            # one real period, not the 4 GHz hint's)
            cpf_all = edges(tt0, s0[1]["xbuf.cp"], VDD, rising=False)
            if len(cpf_all) < 2:
                raise fit.BenchError("fewer than two CP falling edges in the snapshot window")
            per = float(cpf_all[1] - cpf_all[0])
            cpf = cpf_all[cpf_all > tt0[0] + 0.55 / F_HINT]
            if len(cpf) < 1:
                raise fit.BenchError("no CP falling edge in the snapshot window")
            ph = list(FINE)
            if code == kept:
                ph += list(np.arange(N_MAP) * per / N_MAP - 0.5 * per)
            for k, p in enumerate(ph):
                t_k = cpf[0] + p
                if not tt0[0] <= t_k <= tt0[-1]:
                    raise fit.BenchError("sweep phase %.1f ps outside the snapshot window" % (p * 1e12))
                # the fine window switches the latches' data (synchroniser and master) at t_k;
                # the map, the synchroniser alone
                sw = SYNC_NODES + MASTER_NODES if k < len(FINE) else SYNC_NODES
                sweeps.append((code, "en", k, p, ex.submit(sweep_deck, code, "en", k, t_k, s0, s1, names, sw)))
                sweeps.append((code, "dis", k, p, ex.submit(sweep_deck, code, "dis", k, t_k, s1, s0, names, sw)))
            for s, src in ((0, s0), (1, s1)):
                sweeps.append((code, "base", s, 0.0, ex.submit(sweep_deck, code, "base", s, cpf[0], src, None, names)))
        chain_res = f_chain.result()
        short_res = {k: f.result()[1] for k, f in shorts.items()}
        sweep_res = [(c, dr, k, p, f.result()[1]) for c, dr, k, p, f in sweeps]

    tag = lambda c: "amp0" if c == 0 else "kept"
    fr = {"pd_exit_amp0": chain_res["pulse_frac_pd_exit_amp0"]}
    lat_en, lat_dis, pd_ma, gx = [chain_res["latency_en_ns_pd_exit"]], [], [], 0
    g2g = [chain_res["cold_s0_gated_at_clr"]]
    g2x = chain_res["cold_s0_clr_crossings"]
    gx += chain_res["cold_s0_clr_crossings"] + chain_res["cold_s1_clr_crossings"]
    gx += chain_res["wake_a_crossings"] + chain_res["gated_crossings_wake_b"]
    for code in codes:
        r = short_res[("run", code)]
        b = short_res[("blip", code)]
        fr["en_" + tag(code)] = r["frac_en"]
        fr["entry_" + tag(code)] = r["frac_dis"]
        if b["frac_blip"] is not None:
            fr["blip_" + tag(code)] = b["frac_blip"]
        lat_en.append(r["lat_en"] * 1e9)
        lat_dis.append(r["lat_dis"] * 1e9)
        pd_ma += [r["pd_ma"], b["pd_ma"]]
        gx += r["gated_crossings"] + b["gated_crossings"]
        g2x += r["gated_crossings"]
        g2g += [r["g2_gated_at_clr"], b["g2_gated_at_clr"]]
        fit.log("gate.py: AMP %d: %s; blip %s" % (code, r, b))
    per = 2 * short_res[("run", kept)]["half"]
    for code in codes:
        fine = [f for c, dr, k, p, f in sweep_res if c == code and dr != "base" and k < len(FINE)]
        fr["g1_" + tag(code)] = min(fine)
    mp = [(p, f) for c, dr, k, p, f in sweep_res if c == kept and dr != "base" and k >= len(FINE)]
    unsafe = sorted(p for p, f in mp if f < 0.8)
    figs["g1_map_min_frac"] = min(f for _, f in mp)
    figs["g1_unsafe_ps"] = (len(set(unsafe)) * per / N_MAP) * 1e12
    q = short_res[("run", kept)].get("q2i_phase")
    if q is None:
        raise fit.BenchError("run_%02d: Q2I's switching was not seen" % kept)
    if unsafe:
        d = [abs(((q - p) + per / 2) % per - per / 2) for p in unsafe]
        figs["g1_margin_ps"] = min(d) * 1e12
    else:
        figs["g1_margin_ps"] = per / 2 * 1e12
    for c, dr, k, p, f in sweep_res:
        if dr != "base":
            fit.log("gate.py: sweep AMP %d %s phase %+.1f ps: %.3f" % (c, dr, p * 1e12, f))
    fit.fig("pulse_frac", min(fr.values()))
    for k in sorted(fr):
        fit.fig("pulse_frac_" + k, fr[k])
    for k, v in sorted(figs.items()):
        fit.fig(k, v)
    fit.fig("q2i_phase_ps", q * 1e12)
    fit.fig("g1_glitches", len(GLITCHES))
    fit.fig("gated_crossings", gx)
    fit.fig("g2_crossings", g2x)
    fit.fig("g2_gated_at_clr", min(g2g))
    fit.fig("latency_en_ns", max(lat_en))
    fit.fig("latency_dis_ns", max(lat_dis))
    fit.fig("pd_current_ma", max(pd_ma))
    fit.fig("run_current_ma", short_res[("run", 0)]["run_ma"])
    for k in ("cold_state_diff_mv", "cold_ramp_crossings", "cold_gated_after_ramp", "cold_s1_gated_at_clr",
              "cold_s0_clear_edges", "cold_s1_clear_edges", "f_ghz"):
        fit.fig(k, chain_res[k])
    fit.fig("amp_code", kept)


def run_main():
    try:
        main()
    except (fit.BenchError, sm.MeasureError, ValueError) as e:
        print("gate.py: error: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run_main())
