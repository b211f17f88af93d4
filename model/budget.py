#!/usr/bin/env python3
"""SPILOC random-jitter budget: every noise source through the loop, 10 kHz to 50 MHz.

budget(work, header, netlist, vdd, fref_hz, loop) measures each source on the cells at run time
(one ngspice run a step, one thread, on `header`: models, temperature and corner; and `netlist`:
the leaf cells), takes it through the loop's transfer functions written from `loop` (the fitted
loop: icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, n; optional c_pump_f, c_core_f, r_loc_ohm, c_loc_f
for the core's series R and capacitance at its varactor node; band, vctrl_v, amp_code for the
oscillator's operating point) and integrates the output's phase noise:
    rj = sqrt(integral over 10 kHz..50 MHz of S_phi(f) df) / (2 pi f0),
S_phi the one-sided phase noise PSD of the output (rad^2/Hz; L(f) = S_phi/2), f0 = N fref.

The loop (phase domain, s = j 2 pi f):
    Z(s)   impedance on VCTRL: C2 || (R + 1/sC1) || Cpump || (Ccore || (Rloc + 1/sCloc))
    Hv(s)  V(varactor node)/V(VCTRL) = 1/(1 + s Rloc Cloc)
    G(s)   = (Icp/2 pi) Z Hv (2 pi KVCO/s) / N            open loop
    T = G/(1 + G) (low-pass), E = 1/(1 + G) (high-pass)
Sources and their paths to the output phase:
  pump:  noise current into VCTRL, i_n -> (2 pi N / Icp) T. The pump feeds VCTRL only while the
         PFD pulses (UP and DN both on for t_on each cycle in lock, d = t_on fref); between edges
         its switches steer both currents to the dummy node VDUM, where the servo (A1 buffers
         VCTRL onto VA1, RS to VDUM; A2 integrates VDUM - VCTRL on CB and sets the PMOS gate VBP)
         nulls the current in RS. Its crossover is far below fref, so it sees the cycle's
         average, whose balance is the idle state's (pump_noise). Taken at that real bias
         (design review M1): (a) the slow part, d^2/(1 - d)^2 times the noise of Iup - Idn in
         the idle state with the servo closed (a probe between the dummy switches and VDUM,
         by device): below the servo's crossover the servo makes UP follow DN, and near it the
         servo's peaking shows; (b) the pulsed part, the on-state's noise current (.noise,
         UP = DN = 1, VCTRL held at the lock point, the servo's nodes VBP, S2 and VDUM held at
         their idle values for DC: left free, the on-state cuts the servo's loop through RS and
         its integrator rails) folded from the gate's harmonics, d^2 sinc^2(k d) S_on(k fref)
         for each k != 0 (pump_spectrum); likewise the idle state's noise into VCTRL with 1 - d.
         The on-state's servo nodes must stay RAIL_MIN_V from both rails (servo_rail_margin_v),
         or the run fails. The charge the switches share between VDUM and VCTRL at each edge is
         not counted.
  servo: the servo's own devices' share of (a) (A1, A2, RS, CB, RZ and their bias; below the
         servo's crossover, A1's and A2's noise over RS), gated as (a): a source of its own.
  PFD:   timing noise of the edges that start UP and DN (the PFD's flops, drivers and FB
         receiver copy, and the pump's switch-gate drivers): 2 pi f0 dt -> T.
  filter resistor: 4kT R in series with C1 -> current v_n/(R + 1/sC1) into VCTRL -> as the pump;
         the core's series Rloc: 4kT Rloc -> varactor node -> (2 pi KVCO/s) E.
  oscillator: free-running phase noise S_phi,osc(f) -> E.
  divider and REF receiver: timing noise of the edge that makes FB (both CML dividers and
         spiloc_div_cmos) and of the REF receiver's two stages: 2 pi f0 dt -> T.
  Not counted: supply noise, and the reference's own phase noise (ideal REF source behind the
         pad's 50 ohm, whose noise is counted): it is not the IP's. rj_ps is the IP's own;
         beside it rj_with_ref_ps adds a stated reference floor of REF_FLOOR_DBC (-150 dBc/Hz
         at 125 MHz, flat) through the loop, 2 10^(L/10) N^2 |T|^2, for the datasheet.

Oscillator (impulse sensitivity, Hajimiri and Lee): the real core in the fixture of
benches/spiloc_fit.py (coil, first CML divider, detector, buffer, bias) at the lock point
(band, VCTRL, AMP of `loop`) runs free for SETTLE_NS; then N_KICKS charge kicks of Q_KICK into
TP, each KICK_CYCLES + 1/N_KICKS cycles after the last, so they step through one cycle, in ONE
transient, and the same transient again with the kicks' gain at 0 (same time points). The
difference of their differential zero crossings, fitted by least squares as one step a kick plus
the tank's amplitude settling (a common geometric tail), gives each kick's phase step:
h_P(phi) = d theta / dq (rad/C); by the core's symmetry h_N(phi) = h_P(phi + 1/2). The noise
sources at the cycle's bias points: at N_PHASE phases of one settled cycle (a third, short
transient) the core and its coil with every node a MOSFET touches held at its instantaneous
voltage through a 1 MH inductor (DC pinned, free at 4 GHz) and TP, TN held by ideal sources:
.noise at f0 of the short-circuit currents into TP, TN and their difference gives S_PP, S_NN
and Re S_PN (coil, pair, header, varactors and bank switches, all at f0). Then
    S_phi,osc(f) = < h_P^2 S_PP + h_N^2 S_NN + 2 h_P h_N Re S_PN >_phi / (2 pi f)^2.
Add the slow noise on the varactors' gates and on VB_VAR (osc_tuning_noise): the oscillator's
gain to each gate and to VB_VAR measured by steps in the fixture, the gates' and VB_VAR's noise
by .noise with the real bias; frequency noise over f^2.
The header's slow current noise (its flicker: the 1/f^3 region) times the oscillator's measured
gain to the header's current. Not counted: the pair's own flicker upconversion, the tap cells'
own device noise.

Edge timing noise (REF receiver, PFD, dividers; design review S3): a transient of the cells with
clean edges (PFD and pump with coincident REF and FB, VCTRL held at the lock point; the divider
chain driven by an ideal tank sine of the oscillator's amplitude). The edge's path: from each
target (the pump's switch gates on VCTRL; FB) back through the MOSFET gate and channel graph,
each node with its last crossing before its successor's (nodes that drive a gate only: a stack's
inner node is part of its gate). Each such node frozen at its own crossing: every MOSFET node
held by a source at its instantaneous voltage; the node's source gives its capacitance C (.ac)
and its devices' short-circuit noise current S_i (.noise, 10 kHz..10 GHz). Over its ramp
(tau = swing/slope) a white S_w moves the crossing by var = S_w tau / (2 (C slope)^2), less
where the node's drivers restore it faster (tau_n = C/g: times 1/(1 + (tau/tau_n)^2)); a slow
i_n by i_n tau / (2 C slope). Each edge samples it once a reference cycle: S_dt(f) = 2 var/fref
+ S_i(f) (tau / 2 C slope)^2. A CML side whose twin crosses the other way counts a quarter (the
pair's edge is their difference). Nodes are summed as independent; the other latch of a CML
divider and a cross-coupled complement lie on the path and are counted, so the figure is an
upper estimate. The REF receiver is the part within two gate stages of the REF pin (its Schmitt
trigger and inverter) with the pin itself (the pad's 50 ohm); the FB receiver copy is the PFD's.

All .noise runs use `.options sparse` (KLU breaks .noise).

Development CLI: with the SIGNOFF_* environment of a bench `model` run folder (its header.spice,
cells.spice and stdout, command.log, for the fitted loop),
    python3 model/budget.py [--loop FIGURES] [--work DIR]
prints `name = number` lines, rj_ps only when every part was computed (exit 1 otherwise). About
5 to 6 minutes on one core at ss, most of it the two kick transients.
"""
import argparse
import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from spiloc_fit import run_log as _run, log_figures as _values, NUM  # noqa: E402
from spiloc_fit import (BenchError, run_deck, const_bus, fixture, common_sources, en_from_reset,  # noqa: E402
                        point_runs, point_freq, FIT_RUN_NS)
import spiloc_meas as sm  # noqa: E402

F_LO, F_HI = 10e3, 50e6            # integration band of the jitter row
KB = 1.380649e-23
REF_EDGE = 375e-12                 # REF 0..100 % edge (300 ps 10-90 %, from the 50 ohm pad)
FB_EDGE = 100e-12                  # FB 0..100 % edge (80 ps 10-90 %, CMOS from the divider)
ICP_CODE = 1                       # the pump code the sequencer sets (200 uA nominal)
AMP_DEFAULT = 8                    # AMP code when `loop` gives none (bench model's AMP_HOLD)
N_KICKS = 24                       # charge kicks over one cycle (known traps: 20 to 50)
KICK_CYCLES = 10                   # cycles between kicks: the amplitude settles by about 0.7 a cycle
KICK_SKIP = 1                      # crossings after a kick left out of the fit
Q_KICK = 10e-15                    # 10 fC: 0.7 % of the tank's charge swing, a linear step
KICK_W = 5e-12                     # kick: 2 mA for 5 ps (1 ps edges)
SETTLE_NS = 6.0                    # the tank starts from its kick and settles (fixture: 4 ns)
JITTER_STEPS = 200                 # steps a cycle for jitter (known traps)
N_PHASE = 32                       # bias points over one cycle for the oscillator's sources
L_PIN = 1e6                        # henry: pins a node's DC, leaves it free above a few kHz
_trapz = getattr(np, "trapezoid", None) or getattr(np, "trapz")


def log(msg):
    print(msg, file=sys.stderr, flush=True)


# --------------------------------------------------------------------------- decks and runs

def _head(title, header, netlist, coil=False):
    lines = ["* %s (generated by model/budget.py)" % title,
             ".include %s" % header,
             ".include %s" % netlist,
             ".include %s" % os.path.join(ROOT, "cells", "spiloc_top.spice")]
    if coil:
        lines.append(".include %s" % os.path.join(ROOT, "cells", "spiloc_coil.spice"))
    return lines


def _table(path):
    """wrdata table without names (frequency or time, then values) -> 2-D array."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError("cannot read %s: %s" % (path, e))
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise BenchError("%s is empty or holds a bad number" % path)
    return a


# --------------------------------------------------------------------------- netlist: flatten

SUBCKT_RE = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.I)
ENDS_RE = re.compile(r"^\s*\.ends\b", re.I)


def read_subckts(path):
    """{name: (ports, element lines)} of every .subckt in a netlist file (continuations joined,
    comments and `$` remarks removed)."""
    with open(path) as f:
        raw = f.read().splitlines()
    lines = []
    for l in raw:
        l = l.split("$")[0].rstrip()
        if not l.strip() or l.lstrip().startswith("*"):
            continue
        if l.lstrip().startswith("+") and lines:
            lines[-1] += " " + l.lstrip()[1:]
        else:
            lines.append(l)
    subs, cur = {}, None
    for l in lines:
        m = SUBCKT_RE.match(l)
        if m:
            cur = m.group(1).lower()
            ports = [p for p in m.group(2).split() if "=" not in p]
            subs[cur] = ([p.lower() for p in ports], [])
            continue
        if ENDS_RE.match(l):
            cur = None
            continue
        if cur is not None and not l.lstrip().startswith("."):
            subs[cur][1].append(l.strip())
    return subs


def _split_element(tokens):
    """(nodes, model, params) of an element line's tokens (name first)."""
    kind = tokens[0][0].lower()
    if kind == "x":
        j = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        return tokens[1:j - 1], tokens[j - 1], tokens[j:]
    if kind in "rclvi":
        return tokens[1:3], None, tokens[3:]
    if kind == "m":
        return tokens[1:5], None, tokens[5:]
    if kind == "k":
        return [], None, tokens[1:]
    raise BenchError("budget: element %s not understood by the flattener" % tokens[0])


class Flat:
    """A flattened circuit: element lines with node names `inst_node`, the MOSFETs as
    (d, g, s, b), two-node capacitors and resistors, for the path graph and the pinning."""

    def __init__(self):
        self.lines, self.fets, self.caps, self.nodes = [], [], [], set()
        self.res = []


def flatten(subs, instances, flat=None):
    """instances: list of (instance name, cell, [top nets]) -> Flat. Kit devices (subcircuits the
    netlist does not define) stay as X lines."""
    flat = flat or Flat()
    for inst, cell, nets in instances:
        cell = cell.lower()
        if cell not in subs:
            raise BenchError("the netlist has no subcircuit %s" % cell)
        ports, body = subs[cell]
        if len(ports) != len(nets):
            raise BenchError("%s has %d ports, %d nets given" % (cell, len(ports), len(nets)))
        pmap = dict(zip(ports, [n.lower() for n in nets]))

        def node(n):
            n = n.lower()
            if n in ("0", "gnd"):
                return "0"
            return pmap.get(n, "%s_%s" % (inst.lower(), n))

        for l in body:
            tok = l.split()
            nodes, model, params = _split_element(tok)
            name = "%s_%s" % (tok[0][0], inst + "_" + tok[0][1:])
            kind = tok[0][0].lower()
            if kind == "x" and model.lower() in subs:
                flatten(subs, [(inst + "_" + tok[0][1:], model, [node(n) for n in nodes])], flat)
                continue
            if kind == "k":
                params = ["%s_%s" % (p[0], inst + "_" + p[1:]) if i < 2 else p
                          for i, p in enumerate(params)]
            mapped = [node(n) for n in nodes]
            flat.nodes.update(mapped)
            flat.lines.append(" ".join([name] + mapped + ([model] if model else []) + params))
            if kind == "x" and "fet" in model.lower():
                flat.fets.append(tuple(mapped[:4]))
            elif (kind == "x" and "cap" in model.lower()) or kind == "c":
                flat.caps.append(tuple(mapped[:2]))
            elif (kind == "x" and "__res" in model.lower()) or kind == "r":
                flat.res.append(tuple(mapped[:2]))
    return flat


def fet_nodes(flat, fixed):
    """Nodes a MOSFET touches, less the fixed (source-driven) ones and ground."""
    out = set()
    for f in flat.fets:
        out.update(f)
    return sorted(out - set(fixed) - {"0"})


def path_nodes(flat, sources, targets, fixed):
    """Nodes reached from `sources` and reaching `targets` through MOSFET gate->channel and
    channel<->channel steps, capacitor couplings and resistors (fixed nodes not crossed); with each node's
    gate depth from the sources."""
    fixed = (set(fixed) | {"0"}) - set(sources)     # a source pin is a start, never a stop
    edges = {}

    def add(a, b, w):
        if a in fixed or b in fixed or a == b:
            return
        edges.setdefault(a, []).append((b, w))

    for d, g, s, _ in flat.fets:
        add(g, d, 1), add(g, s, 1), add(d, s, 0), add(s, d, 0)
    for a, b in flat.caps + flat.res:     # a resistor carries an edge like a channel (the
        add(a, b, 0), add(b, a, 0)         # detector's FB receiver has one, XRFB)
    depth = {s: 0 for s in sources}
    todo = list(sources)
    while todo:                      # 0-1 breadth first: gate depth
        a = todo.pop(0)
        for b, w in edges.get(a, []):
            if b not in depth or depth[a] + w < depth[b]:
                depth[b] = depth[a] + w
                todo.append(b)
    back = {}
    for a, lst in edges.items():
        for b, _ in lst:
            back.setdefault(b, []).append(a)
    up, todo = set(targets), list(targets)
    while todo:
        a = todo.pop()
        for b in back.get(a, []):
            if b not in up:
                up.add(b)
                todo.append(b)
    keep = {n: depth[n] for n in depth if n in up and n not in fixed and n not in sources}
    return keep


def edge_path(flat, data, sources, targets, fixed, t_from, min_swing):
    """The nodes that carry one edge from `sources` to `targets` (dict target -> its crossing
    time): walking back from each target through the gate/channel graph, a predecessor counts
    with its last crossing (of its mid-swing) before its successor's, back to t_from. Only nodes
    that drive a MOSFET gate (or are a target) count: a stack's inner node is part of its gate.
    Returns {node: (t_cross, slope, swing)}."""
    t = data["time"]
    reach = set(path_nodes(flat, sources, list(targets), fixed)) | set(sources)
    gates = {g for _, g, _, _ in flat.fets}
    back = {}
    fx = (set(fixed) | {"0"}) - set(sources)
    for d, g, s_, _ in flat.fets:
        for a, b in ((g, d), (g, s_), (d, s_), (s_, d)):
            if a not in fx and b not in fx and a != b:
                back.setdefault(b, set()).add(a)
    for a, b in flat.caps + flat.res:
        if a not in fx and b not in fx:
            back.setdefault(a, set()).add(b)
            back.setdefault(b, set()).add(a)
    cross = {}

    def crossings_of(n):
        if n not in cross:
            v = data.get(n)
            cross[n] = None
            if v is not None:
                m = t >= t_from
                lo, hi = float(v[m].min()), float(v[m].max())
                if hi - lo >= min_swing:
                    mid = (lo + hi) / 2
                    idx = np.nonzero(m[:-1] & ((v[:-1] - mid) * (v[1:] - mid) < 0))[0]
                    sl = (v[idx + 1] - v[idx]) / (t[idx + 1] - t[idx])
                    cross[n] = (t[idx] + (mid - v[idx]) / sl, np.abs(sl), hi - lo)
        return cross[n]

    sel = {}
    todo = []
    for n, tc in targets.items():
        c = crossings_of(n)
        if c is None:
            continue
        k = int(np.argmin(np.abs(c[0] - tc)))
        sel[n] = (float(c[0][k]), float(c[1][k]), c[2])
        todo.append(n)
    while todo:
        b = todo.pop()
        tb = sel[b][0]
        for a in back.get(b, ()):
            if a not in reach:
                continue
            c = crossings_of(a)
            if c is None:
                continue
            k = np.nonzero(c[0] < tb)[0]
            if not len(k):
                continue
            k = k[-1]
            if a not in sel or c[0][k] > sel[a][0]:
                sel[a] = (float(c[0][k]), float(c[1][k]), c[2])
                todo.append(a)
    return {n: v for n, v in sel.items() if n in gates or n in targets}


def pin_lines(nodes):
    """A 1 MH inductor from each node to its own DC source VPIN_k (altered per bias point)."""
    out = []
    for k, n in enumerate(nodes):
        out += ["LPIN%d %s pin%d %g" % (k, n, k, L_PIN), "VPIN%d pin%d 0 dc 0" % (k, k)]
    return out


def alter_lines(nodes, values):
    return ["alter vpin%d dc = %.9g" % (k, values[n]) for k, n in enumerate(nodes)]


# --------------------------------------------------------------------------- loop transfer

def loop_functions(loop, f):
    """G, T = G/(1+G), E = 1/(1+G), Z on VCTRL, Hv and the R branch's admittance at f (Hz)."""
    s = 2j * np.pi * np.asarray(f, float)
    icp, kv, n = loop["icp_a"], loop["kvco_hz_per_v"], loop["n"]
    r, c1, c2 = loop["r_ohm"], loop["c1_f"], loop["c2_f"]
    cp, cc = loop.get("c_pump_f", 0.0), loop.get("c_core_f", 0.0)
    rl, cl = loop.get("r_loc_ohm"), loop.get("c_loc_f")
    ybr = 1 / (r + 1 / (s * c1))
    ya = s * c2 + ybr + s * cp + s * cc           # VCTRL's admittance without the core's R C
    if rl and cl:
        y = ya + 1 / (rl + 1 / (s * cl))
        hv = 1 / (1 + s * rl * cl)
    else:
        y = ya + s * (cl or 0.0)
        hv = np.ones_like(s)
    z = 1 / y
    g = icp / (2 * np.pi) * z * hv * (2 * np.pi * kv / s) / n
    return {"g": g, "t": g / (1 + g), "e": 1 / (1 + g), "z": z, "hv": hv, "ybr": ybr, "ya": ya,
            "s": s}


# --------------------------------------------------------------------------- pump

def _bias_pump_lines(vdd):
    # ac 1 on VDD: the noise runs' input source (its AC value only names the input)
    return ["VDD VDD 0 dc %g ac 1" % vdd, "VPD PD 0 0", "VHOLD HOLD 0 0", "VPRESET PRESET 0 0",
            "xbias VDD 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias",
            "RIB1 IB_CML1 0 30k", "RIB2 IB_CML2 0 30k", "RIB3 IB_DET 0 30k", "RIB4 IB_BUF 0 30k"] \
        + const_bus("ICP", 2, ICP_CODE, vdd)


def pfd_on_time_at(work, header, netlist, vdd, fref, vlock):
    """Mean UP/DN pulse width (s) of spiloc_pfd with coincident REF and FB edges, into the pump."""
    t0, per, cycles = 1e-9, 1 / fref, 5
    deck = _head("budget: PFD on-time with coincident edges", header, netlist)
    deck += _bias_pump_lines(vdd) + [
        # EN from reset, so the count of edges below starts from the first pair
        "VEN EN 0 %s" % en_from_reset(vdd),
        "VREFS REFS 0 PULSE(0 %g %.6g %.4g %.4g %.6g %.6g)"
        % (vdd, t0 - REF_EDGE / 2, REF_EDGE, REF_EDGE, per / 2 - REF_EDGE, per),
        "RREF REFS REF 50",
        "CREFO REFO 0 20f",
        "VFB FB 0 PULSE(0 %g %.6g %.4g %.4g %.6g %.6g)"
        % (vdd, t0 - FB_EDGE / 2, FB_EDGE, FB_EDGE, per / 2 - FB_EDGE, per),
        "xpfd VDD 0 REF FB EN UP UPB DN DNB REFO spiloc_pfd",
        "xcp VDD 0 UP UPB DN DNB VCTRL IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp",
        "VVCTRL VCTRL 0 %g" % vlock,
        ".options method=trap",
        ".control", "set num_threads=1",
        "tran 5p %.6g 0 5p" % (t0 + cycles * per),
        "meas tran t_up trig v(up) val=%g rise=%d targ v(up) val=%g fall=%d"
        % (vdd / 2, cycles, vdd / 2, cycles),
        "meas tran t_dn trig v(dn) val=%g rise=%d targ v(dn) val=%g fall=%d"
        % (vdd / 2, cycles, vdd / 2, cycles),
        'echo "on_up = $&t_up"', 'echo "on_dn = $&t_dn"',
        ".endc", ".end"]
    v = _values(_run(work, "bud_pfd_on", deck), ["on_up", "on_dn"])
    if not (20e-12 < v["on_up"] < 2e-9 and 20e-12 < v["on_dn"] < 2e-9):
        raise BenchError("PFD on-time out of range: UP %.3g s, DN %.3g s" % (v["on_up"], v["on_dn"]))
    return v["on_up"], v["on_dn"]


# The pump's servo (spiloc_cp: A1 buffers VCTRL onto VA1, RS to the dummy node VDUM; A2 compares
# VDUM with VCTRL and integrates on CB (S2, zero node S2Z); MSV and the diode MPD turn S2 into
# the PMOS sources' gate VBP). Its nodes are held at the idle operating point in the on-state;
# the rail check reads them (and the buffer's and the zero's) in the on-state's operating point.
SERVO_HELD = ("vbp", "s2", "vdum")
SERVO_WATCH = ("vbp", "s2", "s2z", "vdum", "va1")
RAIL_MIN_V = 0.1                   # V: least distance of a servo node from either rail
# The servo's own devices (cell-local names): A1 with its input mux and preset gate, RS, A2, RZ,
# CB, the OTAs' tail bias, and S2's preset copy. The second stage (MSV, RD, MPD) is the pump's:
# it sits after the integrator, so its noise reaches the sources as the mirrors' does.
SERVO_DEVICE_RE = re.compile(r"^(m1|mx|m2|mps\d|rs$|rz$|cb$|mnt$|mpt$|msrp$|msr$|rdr$)")
# A device's own total in ngspice's per-device noise vectors (pts_per_summary given): a MOSFET's
# onoise.m.<instance path>.m<model>, a kit resistor's onoise_r.<instance path>.x0.rbody / .rhead
NOISE_DEV_RE = re.compile(r"^onoise(?:\.m\.|_r\.)(\S+?)\.(?:m|x0\.r)(?:sky130\w*|body|head)$")


class ServoRailError(BenchError):
    """A servo node of the pump within RAIL_MIN_V of a rail in the on-state's operating point:
    the pump's noise would be taken at a bias the cycle never has (design review M1). Not a
    missing part: the run fails."""

    def __init__(self, margin_v, node, values):
        self.margin_v, self.node, self.values = margin_v, node, values
        super().__init__(
            "the pump's servo node %s sits %.3f V from a rail in the on-state's operating point "
            "(servo_rail_margin_v = %.3f < %.2f V; %s): its noise would be taken at a bias that "
            "the cycle never has" % (node, margin_v, margin_v, RAIL_MIN_V,
                                     ", ".join("%s %.3f V" % kv for kv in sorted(values.items()))))


def rail_margin(values, vdd):
    """(margin, node): the least distance (V) of the nodes' voltages from 0 and from vdd."""
    if not values:
        raise BenchError("no servo node voltages to check")
    bad = [n for n in values if not math.isfinite(values[n])]
    if bad:
        return float("nan"), bad[0]
    node = min(values, key=lambda n: min(values[n], vdd - values[n]))
    return min(values[node], vdd - values[node]), node


def check_rail(values, vdd, least=RAIL_MIN_V):
    """The margin (V) when every node is at least `least` from both rails; else ServoRailError."""
    margin, node = rail_margin(values, vdd)
    if not margin >= least:                        # a nan fails too
        raise ServoRailError(margin, node, values)
    return margin


def cp_device(key):
    """The spiloc_cp-local device name (lower case, no leading x) of a noise vector's instance
    path: `xcp.xm2a` (the cell as an instance) or `x_xcp_m2a` (flattened by flatten()); None for a
    device of another instance (the bias)."""
    key = key.lower()
    for pre in ("xcp.x", "x_xcp_"):
        if key.startswith(pre) and "." not in key[len(pre):]:
            return key[len(pre):]
    return None


def device_noise(path):
    """ngspice's per-device output noise (wrdata `all` of a noise1 plot, written with
    wr_singlescale and wr_vecnames) -> (f, total PSD, {instance path: PSD}); PSDs in (unit)^2/Hz.
    The devices' parts must sum to the total (within 1 %)."""
    try:
        with open(path) as fh:
            names = fh.readline().split()
    except OSError as e:
        raise BenchError("cannot read %s: %s" % (path, e))
    a = _table_skip(path)
    if a.shape[1] != len(names) or "onoise_spectrum" not in names:
        raise BenchError("%s: %d names for %d columns, or no onoise_spectrum"
                         % (path, len(names), a.shape[1]))
    dev = {}
    for i, n in enumerate(names):
        m = NOISE_DEV_RE.match(n)
        if m:
            dev[m.group(1)] = dev.get(m.group(1), 0.0) + a[:, i] ** 2
    total = a[:, names.index("onoise_spectrum")] ** 2
    if not dev or np.max(np.abs(sum(dev.values()) / total - 1)) > 0.01:
        raise BenchError("%s: the devices' noise does not sum to the total" % path)
    return a[:, 0], total, dev


def _table_skip(path):
    try:
        a = np.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError) as e:
        raise BenchError("cannot read %s: %s" % (path, e))
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise BenchError("%s is empty or holds a bad number" % path)
    return a


def split_servo(dev):
    """{instance path: PSD} -> (the pump's devices' sum, the servo's own devices' sum)."""
    pump = servo = 0.0
    for k, v in dev.items():
        name = cp_device(k)
        if name is not None and SERVO_DEVICE_RE.match(name):
            servo = servo + v
        else:
            pump = pump + v
    if np.isscalar(servo) or np.isscalar(pump):
        raise BenchError("the per-device noise names no servo device or no pump device")
    return pump, servo


def _probe_pump(subs):
    """spiloc_cp flattened as instance xcp, with a 0 V source VPROBE between the two dummy
    switches' drains and VDUM: its current is the net current the sources and sinks deliver into
    the dummy node, Iup - Idn."""
    flat = flatten(subs, [("xcp", "spiloc_cp", ["VDD", "0", "UP", "UPB", "DN", "DNB", "PCP",
                                                 "IB_CP", "ICP1", "ICP0", "HOLD", "PRESET",
                                                 "VPRE"])])
    out, moved = [], 0
    for l in flat.lines:
        tok = l.split()
        if tok[0].lower() in ("x_xcp_msud", "x_xcp_msdd"):
            if tok[1].lower() != "xcp_vdum":
                raise BenchError("spiloc_cp's dummy switch %s has its drain on %s, not VDUM"
                                 % (tok[0], tok[1]))
            tok[1] = "xcp_vdsw"
            moved += 1
        out.append(" ".join(tok))
    if moved != 2:
        raise BenchError("spiloc_cp's dummy switches XMSUD and XMSDD not found (%d)" % moved)
    return out + ["VPROBE xcp_vdsw xcp_vdum 0"]


def _pump_sense(vlock):
    # VCTRL held at the lock point for DC (1 MH), shorted to the sense source above 1 Hz
    return ["VLOCK PBIAS 0 %g" % vlock, "LFEED PBIAS PCP %g" % L_PIN,
            "CBLOCK PCP PSN 1", "VSENSE PSN 0 0", "HMEAS PM 0 VSENSE 1"]


def _state_lines(vdd, up, dn):
    return ["VUP UP 0 %g" % (vdd * up), "VUPB UPB 0 %g" % (vdd * (1 - up)),
            "VDN DN 0 %g" % (vdd * dn), "VDNB DNB 0 %g" % (vdd * (1 - dn))]


def _echo_nodes(prefix, sep, nodes):
    out = []
    for n in nodes:
        out += ["let op_%s = v(%s%s%s)" % (n, prefix, sep, n), 'echo "srv_%s = $&op_%s"' % (n, n)]
    return out


def pump_noise(work, header, netlist, vdd, vlock, f_lo, f_hi, subs=None):
    """The pump's noise at a real cycle's bias, VCTRL held at the lock point (design review M1).

    Idle state (UP = DN = 0; the switches steer both currents into the dummy): the servo's own
    operating point. Its crossover is far below fref, so it settles to the cycle's average, and
    the average's balance (no DC current in RS) is the idle state's: the on-time steers Iup and
    Idn together to VCTRL and leaves RS's current to the idle part. In this state, with the servo
    closed: the short-circuit noise current into VCTRL ("idle"), and the net current of the
    sources and sinks into the dummy node, Iup - Idn (a 0 V probe between the dummy switches and
    VDUM in a flattened copy of the cell), by device: its slow noise with the servo's loop closed,
    split into the pump's devices ("slow") and the servo's own ("servo": A1, A2, RS, CB, RZ and
    their bias; below the servo's crossover this is A1's and A2's noise over RS), F_LO..F_HI.
    On-state (UP = DN = 1): the servo's nodes VBP, S2 and VDUM held at their idle values for DC
    (1 MH to sources: the on-state cuts the servo's loop through RS, and left free its integrator
    rails, review M1); the short-circuit noise current into VCTRL ("on"), f_lo..f_hi, and the
    servo's nodes in its operating point (ServoRailError under RAIL_MIN_V from a rail).
    Returns {"f", "idle", "on" (A^2/Hz on f), "f_slow", "slow", "servo" (A^2/Hz on f_slow),
    "idle_op", "on_op" ({node: V}), "margin_v", "pin_ua" (the largest DC current in a hold),
    "offset_mv" (VDUM - VCTRL in the idle state: a servo that cannot balance shows here before
    its nodes near a rail, e.g. -31 mV at VCTRL 1.6 V at ss, outside the pump's compliance)}."""
    if subs is None:
        subs = read_subckts(netlist)
    out = {}
    # idle state: operating point, noise into VCTRL, and Iup - Idn by device
    deck = _head("budget: the pump's noise in its idle state (servo closed)", header, netlist)
    deck += _bias_pump_lines(vdd) + _state_lines(vdd, 0, 0) + _probe_pump(subs) \
        + _pump_sense(vlock) + ["HPROBE PQ 0 VPROBE 1",
                                ".options sparse",
                                ".control", "set num_threads=1", "op"] \
        + _echo_nodes("xcp", "_", SERVO_WATCH) + [
            "noise v(PM) vdd dec 10 %g %g" % (f_lo, f_hi),
            "setplot noise1",
            "wrdata %s onoise_spectrum" % os.path.join(work, "bud_pump_idle.txt"),
            "noise v(PQ) vdd dec 10 %g %g 1" % (F_LO, F_HI),
            "setplot noise3",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata %s all" % os.path.join(work, "bud_pump_slow.txt"),
            ".endc", ".end"]
    text = _run(work, "bud_pump_idle", deck)
    v = _values(text, ["srv_%s" % n for n in SERVO_WATCH])
    idle_op = {n: v["srv_%s" % n] for n in SERVO_WATCH}
    a = _table(os.path.join(work, "bud_pump_idle.txt"))
    out["f"], out["idle"] = a[:, 0], a[:, 1] ** 2
    fs, _, dev = device_noise(os.path.join(work, "bud_pump_slow.txt"))
    out["f_slow"] = fs
    out["slow"], out["servo"] = split_servo(dev)
    # on-state: the servo's nodes held at their idle values for DC
    deck = _head("budget: the pump's noise in its on-state (servo nodes held at idle)", header,
                 netlist)
    deck += _bias_pump_lines(vdd) + _state_lines(vdd, 1, 1) + [
        "xcp VDD 0 UP UPB DN DNB PCP IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp"]
    for k, n in enumerate(SERVO_HELD):
        deck += ["LHOLD%d xcp.%s hold%d %g" % (k, n, k, L_PIN),
                 "VHOLD%d hold%d 0 %.9g" % (k, k, idle_op[n])]
    deck += _pump_sense(vlock) + [".options sparse", ".control", "set num_threads=1", "op"] \
        + _echo_nodes("xcp", ".", SERVO_WATCH) \
        + ["let i_hold%d = i(vhold%d)" % (k, k) for k in range(len(SERVO_HELD))] \
        + ['echo "hold%d_a = $&i_hold%d"' % (k, k) for k in range(len(SERVO_HELD))] + [
            "noise v(PM) vdd dec 10 %g %g" % (f_lo, f_hi),
            "setplot noise1",
            "wrdata %s onoise_spectrum" % os.path.join(work, "bud_pump_on.txt"),
            ".endc", ".end"]
    text = _run(work, "bud_pump_on", deck)
    v = _values(text, ["srv_%s" % n for n in SERVO_WATCH]
                + ["hold%d_a" % k for k in range(len(SERVO_HELD))])
    on_op = {n: v["srv_%s" % n] for n in SERVO_WATCH}
    out.update(idle_op=idle_op, on_op=on_op, offset_mv=(idle_op["vdum"] - vlock) * 1e3,
               pin_ua=max(abs(v["hold%d_a" % k]) for k in range(len(SERVO_HELD))) * 1e6)
    log("budget: the pump's servo nodes, idle: %s; on-state (VBP, S2, VDUM held): %s; "
        "largest hold current %.3g uA"
        % (", ".join("%s %.4f" % kv for kv in idle_op.items()),
           ", ".join("%s %.4f" % kv for kv in on_op.items()), out["pin_ua"]))
    out["margin_v"] = check_rail(on_op, vdd)
    a = _table(os.path.join(work, "bud_pump_on.txt"))
    if len(a) != len(out["f"]) or not np.allclose(a[:, 0], out["f"]):
        raise BenchError("the pump's on-state and idle noise runs have different frequencies")
    out["on"] = a[:, 1] ** 2
    return out


# --------------------------------------------------------------------------- edge timing noise

def _crossing(t, v, level, t_from, t_to, which="first"):
    """(time, slope) of v's crossing of `level` (either direction) in [t_from, t_to]."""
    m = (t >= t_from) & (t <= t_to)
    idx = np.nonzero(m[:-1] & m[1:] & ((v[:-1] - level) * (v[1:] - level) < 0))[0]
    if not len(idx):
        return None
    i = idx[0] if which == "first" else idx[-1]
    slope = (v[i + 1] - v[i]) / (t[i + 1] - t[i])      # the step that holds the crossing
    return t[i] + (level - v[i]) / slope, abs(slope)


def frozen_timing(work, name, header, netlist, fref, flat, fixed_lines, fixed, cands, data):
    """Timing noise of each candidate node that switches in [t_from, t_to] (see the module's
    docstring): the circuit frozen at the node's crossing, every MOSFET node held by a voltage
    source at its instantaneous voltage; the node's source gives, in .ac, the node's whole
    capacitance C (I = C slope: a noise charge q moves the crossing by q / I) and, in .noise,
    the short-circuit noise current S_i(f) of the devices on the node. Over the transition (tau =
    swing / slope) white noise S_w moves the crossing by var = S_w tau / (2 I^2); a slow one
    by i_n tau / (2 I). cands: {node: (t_cross, slope, swing)} from edge_path().
    Returns {node: (sigma_t, S_dt(f) on band_grid(), t_cross, slope, I)}."""
    t = data["time"]
    pins = fet_nodes(flat, fixed)
    missing = [n for n in pins if n not in data]
    if missing:
        raise BenchError("%s: no transient values for %s" % (name, missing[:5]))
    picks = [(n,) + tuple(cands[n]) for n in sorted(cands) if n in pins]
    if not picks:
        raise BenchError("%s: no node switches on the path" % name)
    # every MOSFET node held by its own source at its instantaneous voltage: a node's source
    # then carries the node's charging current (DC) and its own devices' noise current (AC);
    # the noise of the nodes before it reaches it only at their own crossings
    sense = ["HSN%d hs%d 0 VPIN%d 1" % (k, k, pins.index(n)) for k, (n, _, _, _) in enumerate(picks)]
    deck = _head("budget: %s, nodes held at their crossings" % name, header, netlist)
    deck += fixed_lines + flat.lines + ["VPIN%d %s 0 dc 0" % (k, n) for k, n in enumerate(pins)] \
        + sense + [".options sparse", ".control", "set num_threads=1"]
    for k, (n, tc, _, _) in enumerate(picks):
        vals = {p: float(np.interp(tc, t, data[p])) for p in pins}
        deck += alter_lines(pins, vals) + [
            "op", "let ich = i(vpin%d)" % pins.index(n), 'echo "i_%d = $&ich"' % k,
            # the node's whole capacitance (every other node held): .ac of its source at 1 GHz
            "alter @vdd[acmag] = 0", "alter @vpin%d[acmag] = 1" % pins.index(n),
            "ac lin 1 1e9 1e9",
            "let cn = -imag(i(vpin%d))/(2*pi*1e9)" % pins.index(n), 'echo "c_%d = $&cn"' % k,
            "let gn = -real(i(vpin%d))" % pins.index(n), 'echo "g_%d = $&gn"' % k,
            "alter @vpin%d[acmag] = 0" % pins.index(n), "alter @vdd[acmag] = 1",
            "noise v(hs%d) vdd dec 10 1e4 1e10" % k,
            "setplot previous",
            "wrdata %s onoise_spectrum" % os.path.join(work, "%s_%d.txt" % (name, k)),
            "destroy all"]
    deck += [".endc", ".end"]
    text = _run(work, name, deck)
    cur = _values(text, ["%s_%d" % (q, k) for k in range(len(picks)) for q in "icg"])
    out = {}
    fband = band_grid()
    for k, (n, tc, slope, swing) in enumerate(picks):
        a = _table(os.path.join(work, "%s_%d.txt" % (name, k)))
        f, si = a[:, 0], a[:, 1] ** 2
        c_n = cur["c_%d" % k]
        if not c_n > 0:
            raise BenchError("%s: node %s shows no capacitance at its crossing" % (name, n))
        i_ch = c_n * slope        # the charge that moves the crossing by dt is C slope dt
        tau = swing / slope
        # a node its drivers restore faster than it ramps (tau_n = C/g < tau) forgets its noise
        # charge: only what falls in the last tau_n counts (the 50 ohm REF pin, CML loads)
        g_n = cur["g_%d" % k]
        keep = 1.0 / (1.0 + (tau * g_n / c_n) ** 2) if g_n > 0 else 1.0
        s_w = float(np.exp(np.interp(np.log(1e9), np.log(f), np.log(si))))   # white, at 1 GHz
        var = s_w * tau / (2 * i_ch ** 2) * keep
        s_lf = np.interp(np.log(fband), np.log(f), si) * (tau / (2 * i_ch)) ** 2 * keep
        # a differential node (a CML side whose twin crosses the other way within 30 ps): the
        # pair's edge is their difference, slope doubled: each side counts a quarter
        tw = [q for q in picks if q[0] != n and q[0].rsplit("_", 1)[0] == n.rsplit("_", 1)[0]
              and abs(q[1] - tc) < 30e-12 and q[3] < 1.2 and swing < 1.2
              and _dir(t, data[q[0]], q[1]) != _dir(t, data[n], tc)]
        if tw:
            var, s_lf = var / 4, s_lf / 4
        out[n] = (math.sqrt(var), 2 * var / fref + s_lf, tc, slope, i_ch)
    return out


def _dir(t, v, tc):
    return np.interp(tc + 2e-12, t, v) > np.interp(tc - 2e-12, t, v)


def _read_all(path):
    d = sm.read_table(path)
    return {k.lower().replace("v(", "").replace(")", ""): v for k, v in d.items()}


def pfd_timing(work, header, netlist, vdd, fref, vlock, subs):
    """Edge timing noise of the REF receiver and of the PFD (flops, drivers, FB receiver copy,
    the pump's switch-gate drivers), coincident REF and FB edges, pump at the lock VCTRL."""
    per = 1 / fref
    t0 = 1e-9
    fixed = ["vdd", "refs", "fb", "en", "vctrl", "pd", "hold", "preset", "icp1", "icp0"]
    fixed_lines = ["VDD vdd 0 dc %g ac 1" % vdd, "VPD pd 0 0", "VHOLD hold 0 0", "VPRESET preset 0 0",
                   "VVCTRL vctrl 0 %g" % vlock,
                   "RREF refs ref 50", "CREFO refo 0 20f"] + const_bus("ICP", 2, ICP_CODE, vdd)
    # EN: from reset in the transient, high in the frozen noise decks (as the divider's RSTB)
    en_tran, en_noise = "VEN en 0 %s" % en_from_reset(vdd), "VEN en 0 %g" % vdd
    flat = flatten(subs, [
        ("xbias", "spiloc_bias", ["vdd", "0", "pd", "ib_cp", "ib_cml1", "ib_cml2", "ib_det",
                                  "ib_buf", "vb_var", "vpre"]),
        ("xpfd", "spiloc_pfd", ["vdd", "0", "ref", "fb", "en", "up", "upb", "dn", "dnb", "refo"]),
        ("xcp", "spiloc_cp", ["vdd", "0", "up", "upb", "dn", "dnb", "vctrl", "ib_cp", "icp1",
                              "icp0", "hold", "preset", "vpre"])])
    loads = ["RIB1 ib_cml1 0 30k", "RIB2 ib_cml2 0 30k", "RIB3 ib_det 0 30k", "RIB4 ib_buf 0 30k"]
    fixed_lines += loads
    # targets: gates of the pump's devices whose channel touches VCTRL (its current switches)
    targets = sorted({g for d, g, s, _ in flat.fets if "vctrl" in (d, s)} - set(fixed))
    cyc = 3
    tr = ["VREFS refs 0 PULSE(0 %g %.6g %.4g %.4g %.6g %.6g)"
          % (vdd, t0 - REF_EDGE / 2, REF_EDGE, REF_EDGE, per / 2 - REF_EDGE, per),
          "VFB fb 0 PULSE(0 %g %.6g %.4g %.4g %.6g %.6g)"
          % (vdd, t0 - FB_EDGE / 2, FB_EDGE, FB_EDGE, per / 2 - FB_EDGE, per)]
    nodes = sorted(flat.nodes - set(fixed) - {"0"})
    out = os.path.join(work, "bud_pfd_tran.txt")
    deck = _head("budget: PFD and pump edges, coincident REF and FB", header, netlist)
    deck += fixed_lines + [en_tran] + tr + flat.lines + [
        ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=12",
        "save %s" % " ".join("v(%s)" % n for n in nodes),
        "tran 1p %.6g 0 1p" % (t0 + cyc * per),
        "wrdata %s %s" % (out, " ".join("v(%s)" % n for n in nodes)),
        ".endc", ".end"]
    run_deck(work, "bud_pfd_tran", deck)
    data = _read_all(out)
    te = t0 + (cyc - 1) * per                  # the last cycle's coincident edges
    t = data["time"]
    tg = {}
    for n in targets:                           # each switch gate's first crossing after the edges
        v = data.get(n)
        if v is None or np.ptp(v[t > te - REF_EDGE]) < 0.6 * vdd:
            continue
        mid = (v[t > te - REF_EDGE].max() + v[t > te - REF_EDGE].min()) / 2
        c = [x for x in np.concatenate([sm.crossings(t, v, mid, True), sm.crossings(t, v, mid, False)])
             if x > te]
        if c:
            tg[n] = min(c)
    if len(tg) < 2:
        raise BenchError("the pump's switch gates do not switch after the PFD's edges")
    cand = edge_path(flat, data, ["ref", "fb"], tg, fixed, te - REF_EDGE, 0.6 * vdd)
    fixed_noise = [l for l in fixed_lines] + [en_noise, "VREFS refs 0 dc 0", "VFB fb 0 dc 0"]
    # the FB pin is an ideal source in the noise decks (the divider's noise is its own part)
    res = frozen_timing(work, "bud_pfd_frz", header, netlist, fref, flat, fixed_noise, fixed,
                        cand, data)
    # REF pin: frozen like the others (its 50 ohm source's noise reaches it)
    depth_ref = path_nodes(flat, ["ref"], targets, fixed)
    rx = {n: r for n, r in res.items()
          if n == "ref" or (depth_ref.get(n, 99) <= 2 and not n.startswith("xcp_"))}
    pfd = {n: r for n, r in res.items() if n not in rx}
    return rx, pfd


def divider_timing(work, header, netlist, vdd, fref, f0, amp, subs):
    """Edge timing noise of the divider chain (both spiloc_div_cml, spiloc_div_cmos) driven by an
    ideal tank sine of the oscillator's amplitude, on the FB edge."""
    fixed = ["vdd", "pd", "tp", "tn", "rstb"]
    fixed_lines = ["VDD vdd 0 dc %g ac 1" % vdd, "VPD pd 0 0",
                   "VTP tp 0 dc 0 sin(0 %g %g)" % (amp, f0),
                   "VTN tn 0 dc 0 sin(0 %g %g 0 0 180)" % (amp, f0),
                   "CFB fb 0 10f", "CFB8 fb8 0 10f",
                   "RIBCP ib_cp 0 30k", "RIBDT ib_det 0 30k", "RIBBF ib_buf 0 30k"]
    flat = flatten(subs, [
        ("xbias", "spiloc_bias", ["vdd", "0", "pd", "ib_cp", "ib_cml1", "ib_cml2", "ib_det",
                                  "ib_buf", "vb_var", "vpre"]),
        ("xdiv1", "spiloc_div_cml", ["vdd", "0", "tp", "tn", "d1p", "d1n", "ib_cml1", "pd"]),
        ("xdiv2", "spiloc_div_cml", ["vdd", "0", "d1p", "d1n", "d2p", "d2n", "ib_cml2", "pd"]),
        ("xdivc", "spiloc_div_cmos", ["vdd", "0", "d2p", "d2n", "rstb", "fb", "fb8"])])
    nodes = sorted(flat.nodes - set(fixed) - {"0"})
    out = os.path.join(work, "bud_div_tran.txt")
    tstop = 1 / fref + 6e-9
    deck = _head("budget: divider chain on an ideal tank sine", header, netlist)
    deck += fixed_lines + ["VRSTB rstb 0 PWL(0 0 1n 0 1.05n %g)" % vdd] + flat.lines + [
        ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=12",
        "save %s" % " ".join("v(%s)" % n for n in nodes),
        "tran 1p %.6g 0 1p" % tstop,
        "wrdata %s %s" % (out, " ".join("v(%s)" % n for n in nodes)),
        ".endc", ".end"]
    run_deck(work, "bud_div_tran", deck)
    data = _read_all(out)
    t = data["time"]
    fbr = sm.crossings(t, data["fb"], vdd / 2, rising=True)
    if len(fbr) < 2:
        raise BenchError("the divider chain made fewer than 2 FB edges")
    te = fbr[-1]
    cand = edge_path(flat, data, ["tp", "tn"], {"fb": te}, fixed, te - 4.0e-9, 0.3)
    res = frozen_timing(work, "bud_div_frz", header, netlist, fref, flat,
                        fixed_lines + ["VRSTB rstb 0 %g" % vdd], fixed, cand, data)
    return res


# --------------------------------------------------------------------------- oscillator

def _osc_fixture(netlist, vdd, vctrl, amp, band):
    return (common_sources(vdd, en=0, hold=vdd, rstb=0) + ["VVCTRL VCTRL 0 %g" % vctrl]
            + const_bus("AMP", 5, amp, vdd) + const_bus("BAND", 4, band, vdd)
            + fixture(netlist, vdd))


def fit_kick_steps(cf, dc, kicks, skip=KICK_SKIP):
    """Least squares: dc_i = sum_k [crossing i after kick k] (J_k + B_k r^(cycles since kick k)),
    a step a kick and the tank's amplitude settling (its AM-to-PM tail, r common, chosen by the
    residual over 0.40..0.95); the first `skip` crossings after a kick are left out.
    cf: crossing times of the free run, dc: the kicked run's crossings less cf (s).
    Returns (J_k (s), r, residual rms (s))."""
    nn = len(cf)
    idx = np.arange(nn)
    starts, use = [], np.ones(nn, bool)
    for tk in kicks:
        after = cf > tk
        j = int(np.argmax(after)) if after.any() else nn
        starts.append(j)
        use[j:j + skip] = False
    best = None
    for r in np.linspace(0.40, 0.95, 56):
        cols = []
        for j in starts:
            on = (idx >= j).astype(float)
            cols += [on, on * r ** np.clip(idx - j, 0, None)]
        A = np.stack(cols, 1)[use]
        x, *_ = np.linalg.lstsq(A, dc[use], rcond=None)
        res_ = float(np.std(dc[use] - A @ x))
        if best is None or res_ < best[2]:
            best = (x[0::2], float(r), res_)
    return best


def osc_isf(work, header, netlist, vdd, f0, vctrl, amp, band):
    """Kicks into TP over one cycle in one transient, and the same transient without them (the
    kick is a VCCS from a PWL wave, its gain 1 then 0: both runs keep the same time points, so
    the tank's slow settling and the step error cancel in the difference of their crossings).
    Returns (kick phases, h_P (rad/C), f_osc, single-ended amplitude, fit residual (s))."""
    per = 1 / f0
    space = (KICK_CYCLES + 1.0 / N_KICKS) * per
    t1 = SETTLE_NS * 1e-9
    kicks = [t1 + k * space for k in range(N_KICKS)]
    tstop = kicks[-1] + space
    amp_i = Q_KICK / KICK_W
    pwl = ["0 0"]
    for tk in kicks:
        pwl += ["%.6e 0" % (tk - KICK_W / 2 - 1e-12), "%.6e %g" % (tk - KICK_W / 2, amp_i),
                "%.6e %g" % (tk + KICK_W / 2, amp_i), "%.6e 0" % (tk + KICK_W / 2 + 1e-12)]
    step = per / JITTER_STEPS
    outs = [os.path.join(work, "bud_isf_%s.txt" % tag) for tag in ("kick", "free")]
    deck = _head("budget: oscillator impulse sensitivity, %d kicks into TP" % N_KICKS, header,
                 netlist, coil=True)
    deck += [".options method=trap"] + _osc_fixture(netlist, vdd, vctrl, amp, band) + [
        "VKS ks 0 PWL(%s)" % " ".join(pwl), "RKS ks 0 1k",
        "GKP 0 TP ks 0 1",                    # 1 A/V: the kick current into TP
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=14", "save v(tp) v(tn)",
        "tran %.4g %.6g 0 %.4g" % (step, tstop, step),
        "wrdata %s v(tp) v(tn)" % outs[0], "destroy all", "reset",
        "alter gkp gain = 0",
        "save v(tp) v(tn)",
        "tran %.4g %.6g 0 %.4g" % (step, tstop, step),
        "wrdata %s v(tp) v(tn)" % outs[1], ".endc", ".end"]
    run_deck(work, "bud_isf", deck)
    cr = []
    for o in outs:
        d = _read_all(o)
        t, vd = d["time"], d["tp"] - d["tn"]
        cr.append(sm.crossings(t, vd, 0.0, rising=True))
    ck, cf = cr
    cf = cf[cf > t1 - 8 * per]
    ck = ck[ck > t1 - 8 * per]
    nn = min(len(ck), len(cf))
    if nn < N_KICKS * KICK_CYCLES or abs(ck[0] - cf[0]) > per / 4:
        raise BenchError("the kicked and free runs of the oscillator do not line up")
    ck, cf = ck[:nn], cf[:nn]
    dc = ck - cf                                   # the kicks' delay of each crossing
    tper = float(np.mean(np.diff(cf)))
    x, r_am, resid = fit_kick_steps(cf, dc, kicks)
    phases = np.array([((tk - cf[cf < tk][-1]) / tper) % 1.0 for tk in kicks])
    h = -2 * np.pi * x / tper / Q_KICK              # rad/C: earlier crossings = advance
    d = _read_all(outs[1])
    m = (d["time"] > t1 - 2 * per) & (d["time"] < t1)
    a_se = float(np.max(np.abs(d["tp"][m] - d["tn"][m]))) / 2
    np.savetxt(os.path.join(work, "bud_isf_dc.txt"), np.stack([cf, dc], 1))
    log("budget: kick fit residual %.3g fs rms, settling %.2f a cycle, period %.5g ps, |h| max "
        "%.3g rad/pC" % (resid * 1e15, r_am, tper * 1e12, np.max(np.abs(h)) * 1e-12))
    o = np.argsort(phases)
    return phases[o], h[o], 1 / tper, a_se, resid


def osc_sources(work, header, netlist, vdd, f0, vctrl, amp, band, subs):
    """Short-circuit noise currents into TP and TN at f0 at N_PHASE bias points of one cycle:
    returns (phases, S_PP, S_NN, S_D) in A^2/Hz (S_D of i_P - i_N)."""
    per = 1 / f0
    # the short transient: the fixture settled, every core node saved
    flat = flatten(subs, [("xvco", "spiloc_vco_core",
                           ["vdd", "0", "tp", "tn", "vctrl", "vb_var", "amp4", "amp3", "amp2",
                            "amp1", "amp0", "band3", "band2", "band1", "band0", "pd"]),
                          ("xcoil", "spiloc_coil", ["tp", "tn", "0"])])
    fixed = ["vdd", "tp", "tn", "vctrl", "vb_var", "pd", "amp4", "amp3", "amp2", "amp1", "amp0",
             "band3", "band2", "band1", "band0"]
    pins = fet_nodes(flat, fixed)
    hier = {n: "xvco." + n[len("xvco_"):] for n in pins}
    out = os.path.join(work, "bud_oscop.txt")
    vecs = ["v(tp)", "v(tn)", "v(vb_var)"] + ["v(%s)" % hier[n] for n in pins]
    step = per / JITTER_STEPS
    deck = _head("budget: oscillator bias points over one cycle", header, netlist, coil=True)
    deck += [".options method=trap"] + _osc_fixture(netlist, vdd, vctrl, amp, band) + [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=12", "save %s" % " ".join(vecs),
        "tran %.4g %.6g 0 %.4g" % (step, SETTLE_NS * 1e-9, step),
        "wrdata %s %s" % (out, " ".join(vecs)), ".endc", ".end"]
    run_deck(work, "bud_oscop", deck)
    d = _read_all(out)
    t, vd = d["time"], d["tp"] - d["tn"]
    c = sm.crossings(t, vd, 0.0, rising=True)
    if len(c) < 4:
        raise BenchError("the oscillator did not run in the bias-point transient")
    c0, tp_ = c[-2], c[-1] - c[-2]
    phases = np.arange(N_PHASE) / N_PHASE
    vb = float(np.mean(d["vb_var"][t > c0]))
    # the noise deck: core and coil, TP and TN held by sensing sources, the rest pinned
    deck = _head("budget: oscillator noise currents at the cycle's bias points", header, netlist)
    deck += ["VDD vdd 0 %g" % vdd, "VPD pd 0 0", "VVCTRL vctrl 0 %g" % vctrl,
             "VBVAR vb_var 0 %g" % vb,
             "VTP tp 0 dc 0 ac 1", "VTN tn 0 dc 0", "HP hp 0 VTP 1", "HN hn 0 VTN 1"]
    deck += [l.lower() for l in const_bus("AMP", 5, amp, vdd) + const_bus("BAND", 4, band, vdd)]
    deck += flat.lines + pin_lines(pins) + [".options sparse", ".control", "set num_threads=1"]
    for k, ph in enumerate(phases):
        tk = c0 + ph * tp_
        vals = {n: float(np.interp(tk, t, d[hier[n]])) for n in pins}
        deck += alter_lines(pins, vals) + [
            "alter vtp dc = %.9g" % float(np.interp(tk, t, d["tp"])),
            "alter vtn dc = %.9g" % float(np.interp(tk, t, d["tn"]))]
        for tag, outv in (("p", "v(hp)"), ("n", "v(hn)"), ("d", "v(hp,hn)")):
            deck += ["noise %s vtp lin 2 %.6g %.6g" % (outv, f0, 1.001 * f0), "setplot previous",
                     "let s2 = onoise_spectrum[0]^2", 'echo "s_%s_%d = $&s2"' % (tag, k),
                     "destroy all"]
    deck += [".endc", ".end"]
    text = _run(work, "bud_oscnoise", deck)
    names = ["s_%s_%d" % (tag, k) for k in range(N_PHASE) for tag in "pnd"]
    v = _values(text, names)
    sp = np.array([v["s_p_%d" % k] for k in range(N_PHASE)])
    sn = np.array([v["s_n_%d" % k] for k in range(N_PHASE)])
    sd = np.array([v["s_d_%d" % k] for k in range(N_PHASE)])
    return phases, sp, sn, sd


DV_VB = 0.05                       # V: VB_VAR step for the oscillator's gain to it
I_GATE = 1e-6                      # A into one varactor gate: about 50 mV through its 50 kohm
I_HDR = 100e-6                     # A added to the header's current (about 1.5 % of it)


def osc_tuning_noise(work, header, netlist, vdd, vctrl, amp, band, subs, freqs, f_hint):
    """Slow noise on the varactors' gates and on VB_VAR, which moves the tank's frequency as
    VCTRL does (the bias resistors, the ladder, spiloc_bias's VB_VAR buffer).
    Gains, in the fixture with the core flattened (its nodes reachable), one transient a point
    from its own operating point: VB_VAR at the core's pin stepped -/+ DV_VB (K_vb, and each
    gate's DC share t_k of it); then I_GATE into one gate at a time (g_k = df / dV_gate, the
    gate's mean voltage read over the same window as the frequency). Noise: .noise of
        f_n = sum_k g_k (v(gate_k) - v(VCV)) + (K_vb - sum_k g_k t_k) v(VB_VAR)
    (a B source) with the core, its coil and the real bias at the operating point (tank at
    rest), VCTRL held ideal (its noise is the filter's and the pump's part), 10 kHz..50 MHz:
    the frequency noise with every correlation kept.
    The header's slow current noise (its flicker, the source of the 1/f^3 region through the
    tank's AM-to-PM, and its thermal noise at baseband): K_i = df/dI from I_HDR added into the
    header's node in the same fixture runs, times .noise of the header's current with its node
    held at its mean in oscillation (the pair's side and the tank held apart).
    Returns (S_f(f) (Hz^2/Hz) on `freqs`, K_vb (Hz/V), {gate: g_k} (Hz/V), K_i (Hz/A),
    S_f,header(f) (Hz^2/Hz))."""
    nets = ["vdd", "0", "tp", "tn", "vctrl", "vb_varc", "amp4", "amp3", "amp2", "amp1", "amp0",
            "band3", "band2", "band1", "band0", "pd"]
    flat = flatten(subs, [("xvco", "spiloc_vco_core", nets)])
    # varactors: drain = source on a node that is not a rail (a MOS capacitor with its channel on
    # VDD or VSS, such as the header filter's XCF, tunes nothing)
    var = [(d, g) for d, g, s_, _ in flat.fets if d == s_ and d != g and d not in ("vdd", "0")]
    chan = {d for d, _ in var}
    if len(chan) != 1:
        raise BenchError("expected one varactor channel node in the core, found %s" % sorted(chan))
    vcv = chan.pop()
    gates = sorted({g for _, g in var})
    chans = [{d, s_} for d, _, s_, _ in flat.fets]
    vs = [n for n in flat.nodes if {n, "vdd"} in chans and ({n, "tp"} in chans or {n, "tn"} in chans)]
    if len(vs) != 1:
        raise BenchError("expected one node between the header and the pair, found %s" % vs)
    vs = vs[0]
    fx = _osc_fixture(netlist, vdd, vctrl, amp, band)
    hit = [i for i, l in enumerate(fx) if l.split()[0].lower() == "xvco"]
    if len(hit) != 1:
        raise BenchError("the fixture has no single core instance xvco")
    fx = fx[:hit[0]] + flat.lines + fx[hit[0] + 1:]
    src = ["VVBP vb_varc vb_var dc 0", "IHDR vdd %s dc 0" % vs] \
        + ["IG%d 0 %s dc 0" % (k, g) for k, g in enumerate(gates)]
    zero = dict({"VVBP": 0.0, "IHDR": 0.0}, **{"IG%d" % k: 0.0 for k in range(len(gates))})
    points = [dict(zero, VVBP=-DV_VB), dict(zero, VVBP=DV_VB), zero] \
        + [dict(zero, **{"IG%d" % k: I_GATE}) for k in range(len(gates))] \
        + [dict(zero, IHDR=I_HDR)]
    stem = os.path.join(work, "bud_kvb")
    vecs = ["v(tp)", "v(tn)", "v(%s)" % vs] + ["v(%s)" % g for g in gates]
    deck = _head("budget: the oscillator's gain to VB_VAR and to each varactor gate", header,
                 netlist, coil=True)
    deck += [".options method=trap"] + fx + src
    deck += point_runs(FIT_RUN_NS * 1e-9, f_hint, stem, vecs, points)
    run_deck(work, "bud_kvb", deck)
    fr, vg = [], []
    for k in range(len(points)):
        fr.append(point_freq(stem, k, "v(tp)", "v(tn)"))
        d = sm.read_table("%s_%d.txt" % (stem, k))
        m = d["time"] >= d["time"][-1] - 2e-9           # the window point_freq reads
        vg.append({g: float(np.mean(d["v(%s)" % g][m])) for g in gates})
    k_vb = (fr[1] - fr[0]) / (2 * DV_VB)
    t_k = {g: (vg[1][g] - vg[0][g]) / (2 * DV_VB) for g in gates}
    g_k = {}
    for k, g in enumerate(gates):
        dv = vg[3 + k][g] - vg[2][g]
        if not abs(dv) > 1e-3:
            raise BenchError("the current into gate %s did not move it (%.3g V)" % (g, dv))
        g_k[g] = (fr[3 + k] - fr[2]) / dv
    k_i = (fr[-1] - fr[2]) / I_HDR
    d = sm.read_table("%s_2.txt" % stem)
    vs_dc = float(np.mean(d["v(%s)" % vs][d["time"] >= d["time"][-1] - 2e-9]))
    g_rest = k_vb - sum(g_k[g] * t_k[g] for g in gates)
    expr = " + ".join("(%.6g)*(v(%s)-v(%s))" % (g_k[g], g, vcv) for g in gates)
    expr += " + (%.6g)*v(vb_var)" % g_rest
    nets_n = list(nets)
    nets_n[5] = "vb_var"
    flat_n = flatten(subs, [("xvco", "spiloc_vco_core", nets_n)])
    deck = _head("budget: frequency noise from the varactor gates and VB_VAR", header, netlist,
                 coil=True)
    deck += ["VDD vdd 0 dc %g ac 1" % vdd, "VPD pd 0 0", "VVCTRL vctrl 0 %g" % vctrl,
             "xbias vdd 0 pd ib_cp ib_cml1 ib_cml2 ib_det ib_buf vb_var vpre spiloc_bias",
             "RIB0 ib_cp 0 30k", "RIB1 ib_cml1 0 30k", "RIB2 ib_cml2 0 30k", "RIB3 ib_det 0 30k",
             "RIB4 ib_buf 0 30k", "xcoil tp tn 0 spiloc_coil"] + flat_n.lines \
        + const_bus("AMP", 5, amp, vdd) + const_bus("BAND", 4, band, vdd) + [
        "BFM fm 0 V = %s" % expr, "RFM fm 0 1meg",
        ".options sparse", ".control", "set num_threads=1",
        "noise v(fm) vdd dec 10 %g %g" % (min(freqs), max(freqs)), "setplot previous",
        "wrdata %s onoise_spectrum" % os.path.join(work, "bud_tune.txt"), ".endc", ".end"]
    _run(work, "bud_tune", deck)
    a = _table(os.path.join(work, "bud_tune.txt"))
    s_f = np.interp(np.log(freqs), np.log(a[:, 0]), a[:, 1] ** 2)
    # the header's slow (flicker and thermal) current noise: its devices' common node split off
    # and held at the node's mean in oscillation, the pair's side and the tank held apart
    hl = []
    for l in flat_n.lines:
        tok = l.split()
        nd, model, _ = _split_element(tok)
        if tok[0][0].lower() == "x" and "fet" in model.lower() and {nd[0], nd[2]} == {vs, "vdd"}:
            l = " ".join([tok[0]] + [n + "_h" if n == vs else n for n in nd] + tok[len(nd) + 1:])
        hl.append(l)
    deck = _head("budget: the header's slow current noise", header, netlist, coil=True)
    deck += ["VDD vdd 0 dc %g ac 1" % vdd, "VPD pd 0 0", "VVCTRL vctrl 0 %g" % vctrl,
             "xbias vdd 0 pd ib_cp ib_cml1 ib_cml2 ib_det ib_buf vb_var vpre spiloc_bias",
             "RIB0 ib_cp 0 30k", "RIB1 ib_cml1 0 30k", "RIB2 ib_cml2 0 30k", "RIB3 ib_det 0 30k",
             "RIB4 ib_buf 0 30k", "VTP tp 0 0", "VTN tn 0 0",
             "VVSH %s_h 0 %.6g" % (vs, vs_dc), "VVS %s 0 %.6g" % (vs, vs_dc), "HHDR hh 0 VVSH 1"] \
        + hl + const_bus("AMP", 5, amp, vdd) + const_bus("BAND", 4, band, vdd) + [
        ".options sparse", ".control", "set num_threads=1",
        "noise v(hh) vdd dec 10 %g %g" % (min(freqs), max(freqs)), "setplot previous",
        "wrdata %s onoise_spectrum" % os.path.join(work, "bud_hdr.txt"), ".endc", ".end"]
    _run(work, "bud_hdr", deck)
    a = _table(os.path.join(work, "bud_hdr.txt"))
    s_hdr = k_i ** 2 * np.interp(np.log(freqs), np.log(a[:, 0]), a[:, 1] ** 2)
    return s_f, k_vb, g_k, k_i, s_hdr


def _periodic_interp(x, xp, fp):
    xp = np.concatenate([xp - 1, xp, xp + 1])
    fp = np.concatenate([fp, fp, fp])
    return np.interp(np.asarray(x) % 1.0, xp, fp)


# --------------------------------------------------------------------------- the budget

def band_grid():
    return np.logspace(math.log10(F_LO), math.log10(F_HI), 241)


def _rj(s_phi, f, f0):
    return math.sqrt(max(_trapz(s_phi, f), 0.0)) / (2 * math.pi * f0)


def pump_harmonics(d):
    """How many harmonics of fref the gated pump noise folds from: three nulls of the gate's
    sinc^2 (its pulses d of a cycle)."""
    return int(math.ceil(3.0 / d))


def _loglog(x, xp, fp):
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(fp)))


def _pump_gain(loop, lf):
    """|phase out / current into VCTRL|^2: (2 pi N / Icp)^2 |T|^2."""
    return np.abs(2 * np.pi * loop["n"] / loop["icp_a"] * lf["t"]) ** 2


def pump_spectrum(loop, lf, f, d, pn, fref):
    """Output phase PSD (rad^2/Hz, one-sided) of the pump's noise current. The on-state's noise
    S_on gated by pulses of duty d: a window w(t) of Fourier coefficients |c_k|^2 =
    d^2 sinc^2(k d) gives d^2 S_on(f) (the slow part) plus sum over k != 0 of |c_k|^2
    S_on(k fref) (white noise folded from each harmonic; the rest of d - d^2 beyond
    pump_harmonics() at the last one's level); the idle state's likewise with 1 - d.
    When pn holds "slow" (the pump's devices' share of Iup - Idn with the servo closed, on
    pn["f_slow"]), the slow part is slow_part(d) x that instead of d^2 S_on(f): the on-state's own
    slow noise has the servo's loop open. pn from pump_noise() (interpolated in log f)."""
    def at(state, x):
        return _loglog(x, pn["f"], pn[state])

    def gated(state, duty, slow=True):
        kk = np.arange(1, pump_harmonics(d) + 1)
        ck2 = (duty * np.sinc(kk * duty)) ** 2
        fold = 2 * np.sum(ck2 * at(state, kk * fref))
        fold += max(duty - duty * duty - 2 * np.sum(ck2), 0.0) * at(state, kk[-1] * fref)
        return (duty * duty * at(state, f) if slow else 0.0) + fold

    if "slow" in pn:
        s_i = gated("on", d, slow=False) + slow_part(d) * _loglog(f, pn["f_slow"], pn["slow"])
    else:
        s_i = gated("on", d)
    s_i = s_i + gated("idle", 1 - d)
    return _pump_gain(loop, lf) * s_i


def slow_part(d):
    """The slow part's gate of a difference current Iup - Idn taken with the servo closed in the
    idle state: (d / (1 - d))^2. The on-time steers it to VCTRL for d of each cycle; the servo
    nulls the dummy's current over the other 1 - d, so below its crossover the difference it
    leaves is 1 / (1 - d) of the idle state's (taken for every frequency: an upper estimate by at
    most (1 - d)^-2 above the crossover, 0.4 dB at d = 0.05)."""
    if not 0 < d < 1:
        raise BenchError("the pump's duty %.4g is not within 0..1" % d)
    return (d / (1 - d)) ** 2


def servo_spectrum(loop, lf, f, d, pn):
    """Output phase PSD (rad^2/Hz) of the servo's own noise (pn["servo"]: A1's and A2's noise as
    Iup - Idn with the servo closed, on pn["f_slow"]): a slow current, gated like the pump's slow
    part, into VCTRL."""
    return _pump_gain(loop, lf) * slow_part(d) * _loglog(f, pn["f_slow"], pn["servo"])


REF_FLOOR_DBC = -150.0             # dBc/Hz: the stated reference floor at 125 MHz (not the IP's)


def reference_spectrum(loop, lf, l_dbc=REF_FLOOR_DBC):
    """Output phase PSD (rad^2/Hz, one-sided) of a reference with a flat phase noise floor of
    l_dbc (L(f) = S/2) through the loop: 2 10^(l_dbc/10) N^2 |T|^2."""
    return 2 * 10 ** (l_dbc / 10) * loop["n"] ** 2 * np.abs(lf["t"]) ** 2


def rj_with_reference(rj_ps, s_ref, f, f0):
    """The IP's rj (ps) with a reference's own output PSD s_ref added (independent): ps."""
    return math.sqrt(rj_ps ** 2 + (_rj(s_ref, f, f0) * 1e12) ** 2)


def filter_spectra(loop, lf, temp_c):
    """Output phase PSDs of the filter resistor (4kT R in series with C1: a current
    v_n / (R + 1/sC1) into VCTRL) and of the core's series R to its varactor node (4kT Rloc:
    the varactor node moves by v_n / (s Cloc (Rloc + 1/Ya + 1/sCloc)), Ya VCTRL's admittance
    without the core's R C; through 2 pi KVCO/s and E)."""
    kt4 = 4 * KB * (temp_c + 273.15)
    n = loop["n"]
    s_r = kt4 * loop["r_ohm"] * np.abs(lf["ybr"]) ** 2 \
        * np.abs(2 * np.pi * n / loop["icp_a"] * lf["t"]) ** 2
    s_rl = np.zeros_like(s_r)
    if loop.get("r_loc_ohm") and loop.get("c_loc_f"):
        s, rl, cl = lf["s"], loop["r_loc_ohm"], loop["c_loc_f"]
        vb = 1 / (s * cl * (rl + 1 / lf["ya"] + 1 / (s * cl)))
        s_rl = kt4 * rl * np.abs(vb * 2 * np.pi * loop["kvco_hz_per_v"] / s * lf["e"]) ** 2
    return s_r, s_rl


SOURCES = ("pump", "servo", "pfd", "filter", "oscillator", "divider", "refrx")   # the IP's own


def budget(work, header, netlist, vdd, fref_hz, loop, temp_c=None, plot=True):
    """The random-jitter budget (see the module's docstring), its decks and figures in `work`.
    `loop`: icp_a (A), kvco_hz_per_v, r_ohm, c1_f, c2_f (the filter), n (32); optional c_pump_f,
    c_core_f (capacitance on VCTRL), r_loc_ohm, c_loc_f (the core's series R to its varactor
    node and the capacitance there), and the operating point band, vctrl_v (default 0.9 V),
    amp_code (default AMP_DEFAULT); without band the oscillator's and the divider's parts are
    missing. temp_c defaults to the header's .temp.
    Returns a dict: rj_ps (the IP's own, only when every part was computed; `missing` names the
    others) and rj_with_ref_ps (with the stated reference floor; rj_ref_ps its part), the
    budget's four parts rj_pump_pfd_ps (pump, its servo and the PFD), rj_filter_ps, rj_osc_ps,
    rj_div_refrx_ps, their pieces (rj_pump_ps, rj_servo_ps, rj_pfd_ps, rj_rloc_ps,
    rj_osc_devices_ps, rj_osc_tuning_ps, rj_divider_ps, rj_refrx_ps), servo_rail_margin_v,
    side figures, budget_s (run time) and plot (phase_noise_by_source.png). A servo node of the
    pump under RAIL_MIN_V from a rail raises ServoRailError (the run fails)."""
    t_start = time.time()
    os.makedirs(work, exist_ok=True)
    if temp_c is None:
        temp_c = _header_temp(header)
    n = loop.get("n", 32)
    loop = dict(loop, n=n)
    f0 = n * fref_hz
    vlock = float(loop.get("vctrl_v", 0.9))
    amp = int(loop.get("amp_code", AMP_DEFAULT))
    band = loop.get("band")
    subs = read_subckts(netlist)
    subs.update(read_subckts(os.path.join(ROOT, "cells", "spiloc_coil.spice")))
    f = band_grid()
    lf = loop_functions(loop, f)
    res, spectra, missing = {}, {}, []
    w0 = 2 * math.pi * f0

    def part(name, fn):
        try:
            return fn()
        except ServoRailError:                 # a railed servo fails the run, not one part
            raise
        except BenchError as e:
            log("budget: part %s not computed: %s" % (name, e))
            missing.append(name)
            return None

    # --- pump (and the PFD's on-time that gates it), and its servo's own noise
    def pump():
        t_up, t_dn = pfd_on_time_at(work, header, netlist, vdd, fref_hz, vlock)
        d = (t_up + t_dn) / 2 * fref_hz
        pn = pump_noise(work, header, netlist, vdd, vlock, F_LO, pump_harmonics(d) * fref_hz, subs)

        def pa(key, x, fkey="f"):
            return math.sqrt(float(_loglog(x, pn[fkey], pn[key]))) * 1e12

        res.update(pfd_on_ps=(t_up + t_dn) / 2 * 1e12, pump_duty=d,
                   servo_rail_margin_v=pn["margin_v"], servo_hold_ua=pn["pin_ua"],
                   servo_offset_mv=pn["offset_mv"],
                   servo_vbp_v=pn["idle_op"]["vbp"], servo_s2_v=pn["idle_op"]["s2"],
                   pump_on_pa_rthz_10k=pa("on", 1e4), pump_on_pa_rthz_1m=pa("on", 1e6),
                   pump_slow_pa_rthz_10k=pa("slow", 1e4, "f_slow"),
                   pump_slow_pa_rthz_1m=pa("slow", 1e6, "f_slow"),
                   servo_pa_rthz_10k=pa("servo", 1e4, "f_slow"),
                   servo_pa_rthz_1m=pa("servo", 1e6, "f_slow"),
                   pump_on_pa_rthz_fref=pa("on", fref_hz), pump_on_pa_rthz_1g=pa("on", 1e9),
                   pump_idle_pa_rthz_fref=pa("idle", fref_hz))
        return pump_spectrum(loop, lf, f, d, pn, fref_hz), servo_spectrum(loop, lf, f, d, pn)

    sp = part("pump", pump)
    if sp is not None:
        spectra["pump"], spectra["servo"] = sp

    # --- filter resistor and the core's series R
    s_r, s_rl = filter_spectra(loop, lf, temp_c)
    spectra["filter"] = s_r + s_rl
    if loop.get("r_loc_ohm") and loop.get("c_loc_f"):
        res["rj_rloc_ps"] = _rj(s_rl, f, f0) * 1e12

    # --- oscillator
    def osc():
        if band is None:
            raise BenchError("the loop figures give no band (the oscillator's operating point)")
        ph, h, fosc, a_se, resid = osc_isf(work, header, netlist, vdd, f0, vlock, amp, int(band))
        php, spp, snn, sdd = osc_sources(work, header, netlist, vdd, fosc, vlock, amp, int(band),
                                         subs)
        hp = _periodic_interp(php, ph, h)
        hn = _periodic_interp(php + 0.5, ph, h)
        re_pn = (spp + snn - sdd) / 2
        c = float(np.mean(hp ** 2 * spp + hn ** 2 * snn + 2 * hp * hn * re_pn))
        s_free = c / (2 * np.pi * f) ** 2
        res.update(osc_f_ghz=fosc / 1e9, osc_amp_v=a_se, kick_fit_fs=resid * 1e15,
                   isf_h_max_rad_per_pc=float(np.max(np.abs(h))) * 1e-12,
                   osc_l1m_dbc=10 * math.log10(c / (2 * np.pi * 1e6) ** 2 / 2),
                   osc_l10m_dbc=10 * math.log10(c / (2 * np.pi * 1e7) ** 2 / 2),
                   osc_in_tp_pa_rthz=math.sqrt(float(np.mean(spp))) * 1e12)
        s_fm, k_vb, g_k, k_i, s_hdr = osc_tuning_noise(work, header, netlist, vdd, vlock, amp,
                                                       int(band), subs, f, fosc)
        s_tune, s_fl = s_fm / f ** 2, s_hdr / f ** 2             # frequency noise -> phase
        res.update(osc_kvb_mhz_per_v=k_vb / 1e6,
                   osc_gate_gain_max_mhz_per_v=max(abs(v) for v in g_k.values()) / 1e6,
                   osc_ki_mhz_per_ma=k_i / 1e9)
        res["osc_tune_l1m_dbc"] = 10 * math.log10(float(np.interp(1e6, f, s_tune)) / 2)
        res["osc_header_l100k_dbc"] = 10 * math.log10(float(np.interp(1e5, f, s_fl)) / 2)
        res["rj_osc_devices_ps"] = _rj(s_free * np.abs(lf["e"]) ** 2, f, f0) * 1e12
        res["rj_osc_tuning_ps"] = _rj(s_tune * np.abs(lf["e"]) ** 2, f, f0) * 1e12
        res["rj_osc_header_ps"] = _rj(s_fl * np.abs(lf["e"]) ** 2, f, f0) * 1e12
        s_free = s_free + s_tune + s_fl
        spectra["osc_free"] = s_free
        _save_isf(work, ph, h, php, spp, snn, sdd)
        return s_free * np.abs(lf["e"]) ** 2

    so = part("oscillator", osc)
    if so is not None:
        spectra["oscillator"] = so

    # --- edge timing: REF receiver, PFD, dividers
    def pfdt():
        rx, pf = pfd_timing(work, header, netlist, vdd, fref_hz, vlock, subs)
        s_rx = sum(v[1] for v in rx.values())
        s_pf = sum(v[1] for v in pf.values())
        res["pfd_nodes"] = len(pf)
        res["refrx_nodes"] = len(rx)
        res["pfd_sigma_fs"] = math.sqrt(sum(v[0] ** 2 for v in pf.values())) * 1e15
        res["refrx_sigma_fs"] = math.sqrt(sum(v[0] ** 2 for v in rx.values())) * 1e15
        _save_nodes(work, "bud_pfd_nodes.txt", rx, pf)
        return s_rx, s_pf

    tp = part("pfd_refrx", pfdt)

    def divt():
        osc_amp = res.get("osc_amp_v")
        if osc_amp is None:
            raise BenchError("no oscillator amplitude to drive the divider chain")
        dv = divider_timing(work, header, netlist, vdd, fref_hz, f0, osc_amp, subs)
        res["div_nodes"] = len(dv)
        res["div_sigma_fs"] = math.sqrt(sum(v[0] ** 2 for v in dv.values())) * 1e15
        _save_nodes(work, "bud_div_nodes.txt", dv, {})
        return sum(v[1] for v in dv.values())

    sd = part("divider", divt)
    gain_t = w0 ** 2 * np.abs(lf["t"]) ** 2
    if tp is not None:
        spectra["pfd"] = tp[1] * gain_t
        spectra["refrx"] = tp[0] * gain_t
    if sd is not None:
        spectra["divider"] = sd * gain_t

    # --- parts, in the budget's groups
    groups = {"pump_pfd": ["pump", "servo", "pfd"], "filter": ["filter"], "osc": ["oscillator"],
              "div_refrx": ["divider", "refrx"]}
    for k in ("pump", "servo", "pfd", "filter", "oscillator", "divider", "refrx"):
        if k in spectra:
            res["rj_%s_ps" % {"oscillator": "osc"}.get(k, k)] = _rj(spectra[k], f, f0) * 1e12
    for g, keys in groups.items():
        if all(k in spectra for k in keys):
            res["rj_%s_ps" % g] = _rj(sum(spectra[k] for k in keys), f, f0) * 1e12
    # the reference's own noise is not the IP's: a stated floor through the loop, beside rj_ps
    spectra["reference"] = reference_spectrum(loop, lf)
    res["rj_ref_ps"] = _rj(spectra["reference"], f, f0) * 1e12
    if not missing:
        total = sum(spectra[k] for k in SOURCES)
        res["rj_ps"] = _rj(total, f, f0) * 1e12
        res["rj_with_ref_ps"] = rj_with_reference(res["rj_ps"], spectra["reference"], f, f0)
        spectra["total"] = total
    res["missing"] = missing
    res["budget_s"] = time.time() - t_start
    _save_spectra(os.path.join(work, "bud_spectra.txt"), f, spectra)
    if plot:
        note = "VDD %.3g V, %.4g C, fref %.5g MHz" % (vdd, temp_c, fref_hz / 1e6)
        if "rj_ps" in res:
            note += ": rj %.3g ps (10 kHz..50 MHz)\n%.3g ps with a %g dBc/Hz reference (not " \
                "the IP's)" % (res["rj_ps"], res["rj_with_ref_ps"], REF_FLOOR_DBC)
        try:
            plot_sources(os.path.join(work, "phase_noise_by_source.png"), f, spectra, note)
            res["plot"] = os.path.join(work, "phase_noise_by_source.png")
        except Exception as e:           # the figures stand without the picture
            log("budget: no plot: %s" % e)
    return res


# --------------------------------------------------------------------------- supply ripple

SUPPLY_F_HZ = 10e6                 # row supply_jitter: the ripple's frequency, 10 MHz
SUPPLY_PK_V = 20e-3                # and its size, 20 mV taken as the PEAK of a sine (14.1 mV rms)


def ripple_lines(lines, vdd):
    """`lines` with every voltage source that sits at the supply's level (`Vx a 0 <vdd>`: VDD
    itself, and the logic levels the IP's own supply drives) given an AC value of 1: the ripple
    reaches them all. Sources already carrying an AC value are left as they are."""
    out = []
    for l in lines:
        m = re.match(r"^(V\S+\s+\S+\s+0)\s+(?:dc\s+)?%s\s*$" % NUM, l, re.I)
        if m and abs(float(m.group(2)) - vdd) < 1e-9:
            l = "%s dc %.9g ac 1" % (m.group(1), vdd)
        out.append(l)
    return out


def pump_supply(work, header, netlist, vdd, vlock, f_hz=SUPPLY_F_HZ):
    """The current that spiloc_cp (fed by spiloc_bias) pushes into VCTRL per volt of supply
    ripple at f_hz, VCTRL held at the lock point (the short-circuit current: a Norton source on
    the loop's VCTRL node), in the two states of a locked cycle (the pump's noise is taken the
    same way, pump_noise): idle (UP = DN = 0, the servo closed at its own operating point) and
    on (UP = DN = 1, the servo's nodes VBP, S2, VDUM held at their idle values for DC only: at
    f_hz the 1 MH holds are open). VDD and every logic level at VDD (UPB, DNB, the ICP code)
    carry the ripple. .ac, one frequency a state. Returns {"idle", "on"} (complex A/V, current
    into VCTRL per volt of VDD) and "idle_op" (the servo's nodes)."""
    lines = ripple_lines(_bias_pump_lines(vdd), vdd)
    fr = "ac lin 1 %.6g %.6g" % (f_hz, f_hz)
    out = {}
    deck = _head("budget: supply ripple into VCTRL, pump idle (servo closed)", header, netlist)
    deck += lines + ripple_lines(_state_lines(vdd, 0, 0), vdd) + [
        "xcp VDD 0 UP UPB DN DNB PCP IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp"] \
        + _pump_sense(vlock) + [".control", "set num_threads=1", "op"] \
        + _echo_nodes("xcp", ".", SERVO_WATCH) + [
            fr, "let y_re = real(i(vsense))", "let y_im = imag(i(vsense))",
            'echo "sup_re = $&y_re"', 'echo "sup_im = $&y_im"', ".endc", ".end"]
    v = _values(_run(work, "sup_pump_idle", deck),
                ["srv_%s" % n for n in SERVO_WATCH] + ["sup_re", "sup_im"])
    idle_op = {n: v["srv_%s" % n] for n in SERVO_WATCH}
    out["idle"], out["idle_op"] = complex(v["sup_re"], v["sup_im"]), idle_op
    deck = _head("budget: supply ripple into VCTRL, pump on (servo nodes held at idle for DC)",
                 header, netlist)
    deck += lines + ripple_lines(_state_lines(vdd, 1, 1), vdd) + [
        "xcp VDD 0 UP UPB DN DNB PCP IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp"]
    for k, n in enumerate(SERVO_HELD):
        deck += ["LHOLD%d xcp.%s hold%d %g" % (k, n, k, L_PIN),
                 "VHOLD%d hold%d 0 %.9g" % (k, k, idle_op[n])]
    deck += _pump_sense(vlock) + [".control", "set num_threads=1", "op"] \
        + _echo_nodes("xcp", ".", SERVO_WATCH) + [
            fr, "let y_re = real(i(vsense))", "let y_im = imag(i(vsense))",
            'echo "sup_re = $&y_re"', 'echo "sup_im = $&y_im"', ".endc", ".end"]
    v = _values(_run(work, "sup_pump_on", deck),
                ["srv_%s" % n for n in SERVO_WATCH] + ["sup_re", "sup_im"])
    check_rail({n: v["srv_%s" % n] for n in SERVO_WATCH}, vdd)
    out["on"] = complex(v["sup_re"], v["sup_im"])
    return out


def supply_modulation(loop, f_hz, v_pk, push_hz_per_v, i_vctrl_a_per_v):
    """The output's phase modulation from a supply sine of peak v_pk at f_hz, through the loop
    (loop_functions), each path a complex phasor (rad, peak) so that they add with their phases:
      oscillator: the pushing moves the frequency by push v; its phase 2 pi push v / s is what
                  the loop leaves of it, times E = 1/(1 + G) (high-pass);
      VCTRL:      a current i = i_vctrl v into the VCTRL node acts as the pump's own current,
                  i = Icp/(2 pi) th_eq, so th_osc = (2 pi N / Icp) T i (T = G/(1 + G); the same as
                  Z Hv (2 pi KVCO / s) i / (1 + G)).
    push_hz_per_v and i_vctrl_a_per_v may be complex (their phase against the supply's sine).
    Returns {"osc", "vctrl", "total"} (complex rad, peak)."""
    lf = loop_functions(loop, np.array([float(f_hz)]))
    s, e, t = lf["s"][0], lf["e"][0], lf["t"][0]
    th_osc = 2 * np.pi * push_hz_per_v * v_pk / s * e
    th_vctrl = 2 * np.pi * loop["n"] / loop["icp_a"] * t * i_vctrl_a_per_v * v_pk
    return {"osc": complex(th_osc), "vctrl": complex(th_vctrl), "total": complex(th_osc + th_vctrl)}


def sine_pm_rms_ps(th_pk, f0):
    """rms time jitter (ps) of a sinusoidal phase modulation of peak |th_pk| rad on a carrier
    f0: |th_pk| / sqrt(2) / (2 pi f0)."""
    return abs(th_pk) / math.sqrt(2) / (2 * math.pi * f0) * 1e12


def _header_temp(header):
    with open(header) as f:
        m = re.search(r"(?im)^\s*\.temp\s+" + NUM, f.read())
    if not m:
        raise BenchError("the header %s sets no .temp" % header)
    return float(m.group(1))


def _save_isf(work, ph, h, php, spp, snn, sdd):
    with open(os.path.join(work, "bud_isf_h.txt"), "w") as f:
        f.write("# phase h_P_rad_per_C\n")
        for a, b in zip(ph, h):
            f.write("%.5f %.6e\n" % (a, b))
    with open(os.path.join(work, "bud_osc_sources.txt"), "w") as f:
        f.write("# phase S_PP S_NN S_(P-N)  A^2/Hz at f0\n")
        for row in zip(php, spp, snn, sdd):
            f.write("%.5f %.6e %.6e %.6e\n" % row)


def _save_nodes(work, name, a, b):
    with open(os.path.join(work, name), "w") as f:
        f.write("# node group sigma_fs crossing_ns slope_v_per_ns charging_ua\n")
        for grp, d in (("a", a), ("b", b)):
            for n, (sig, _, tc, sl, ich) in sorted(d.items()):
                f.write("%s %s %.4g %.5g %.4g %.4g\n" % (n, grp, sig * 1e15, tc * 1e9, sl * 1e-9,
                                                        ich * 1e6))


def _save_spectra(path, f, spectra):
    keys = sorted(spectra)
    with open(path, "w") as fh:
        fh.write("# one-sided phase noise PSD of the output by source (rad^2/Hz); L(f) = S/2\n")
        fh.write("freq_hz %s\n" % " ".join(keys))
        for i in range(len(f)):
            fh.write("%.6e %s\n" % (f[i], " ".join("%.6e" % spectra[k][i] for k in keys)))


def plot_sources(path, f, spectra, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(9.5, 4.5), dpi=100)
    names = [("total", "total", "k"), ("osc_free", "oscillator, free running", "0.6"),
             ("oscillator", "oscillator in the loop", "C0"), ("pump", "pump", "C1"),
             ("servo", "pump's servo (A1, A2)", "C6"),
             ("pfd", "PFD", "C2"), ("filter", "filter R (and the core's R)", "C3"),
             ("divider", "dividers", "C4"), ("refrx", "REF receiver", "C5")]
    for key, label, col in names:
        if key in spectra:
            ax.semilogx(f, 10 * np.log10(np.maximum(spectra[key] / 2, 1e-30)), label=label,
                        color=col, ls="--" if key == "osc_free" else "-")
    if "reference" in spectra:
        ax.semilogx(f, 10 * np.log10(np.maximum(spectra["reference"] / 2, 1e-30)), color="0.4",
                    ls=":", label="reference floor %g dBc/Hz (not the IP's, not in the total)"
                    % REF_FLOOR_DBC)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.set_title("SPILOC phase noise by source (model/budget.py)\n%s" % note, fontsize=10)
    ax.set_ylim(-170, -70)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))   # off the curves
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# --------------------------------------------------------------------------- CLI

LOOP_KEYS = {"icp_ua": ("icp_a", 1e-6), "kvco_mhz_per_v": ("kvco_hz_per_v", 1e6),
             "r_kohm": ("r_ohm", 1e3), "c1_pf": ("c1_f", 1e-12), "c2_pf": ("c2_f", 1e-12),
             "c_pump_pf": ("c_pump_f", 1e-12), "c_core_pf": ("c_core_f", 1e-12),
             "rv_kohm": ("r_loc_ohm", 1e3), "cv_pf": ("c_loc_f", 1e-12),
             "band": ("band", 1), "vlock_v": ("vctrl_v", 1), "amp_code": ("amp_code", 1)}


def loop_from_figures(path):
    """The loop dict from a bench `model` output (its `name = number` lines)."""
    with open(path) as f:
        text = f.read()
    loop = {"n": 32}
    for k, (name, scale) in LOOP_KEYS.items():
        m = re.findall(r"(?m)^\s*%s\s*=\s*%s\s*$" % (re.escape(k), NUM), text)
        if m:
            loop[name] = float(m[-1]) * scale
    need = ["icp_a", "kvco_hz_per_v", "r_ohm", "c1_f", "c2_f", "band"]
    if any(k not in loop for k in need):
        raise BenchError("%s lacks the loop figures %s" % (path, [k for k in need if k not in loop]))
    return loop


def main():
    ap = argparse.ArgumentParser(description="SPILOC random-jitter budget (development CLI); "
                                 "run with the SIGNOFF_* environment of a signoff run folder")
    ap.add_argument("--loop", help="a bench `model` output (name = number lines) to take the "
                    "fitted loop from; default: $SIGNOFF_DIR/command.log")
    ap.add_argument("--work", help="folder for the decks (default $SIGNOFF_DIR/budget)")
    a = ap.parse_args()
    env = os.environ
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(k):
            raise BenchError("%s is not set (take the environment of a signoff run folder)" % k)
    fref = float(env.get("SIGNOFF_FREF_MHZ", "125")) * 1e6
    work = a.work or os.path.join(env.get("SIGNOFF_DIR", "."), "budget")
    src = a.loop or os.path.join(env.get("SIGNOFF_DIR", "."), "command.log")
    loop = loop_from_figures(src)
    log("budget: loop figures from %s: %s" % (src, loop))
    r = budget(work, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]),
               fref, loop)
    for k, v in r.items():
        if isinstance(v, (int, float)):
            print("%s = %.6g" % (k, v))
    if r["missing"]:
        print("# rj_ps not printed: parts not computed: %s" % ", ".join(r["missing"]))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as e:
        print("budget failed: %s" % e, file=sys.stderr)
        sys.exit(1)
