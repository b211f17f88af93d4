#!/usr/bin/env python3
"""Bench `model`: the loop's gain measured on the blocks at the corner, then the phase-domain loop.

A signoff command bench (signoff/spiloc.toml, name "model"). It starts in the project's root with
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_FREF_MHZ, ... set, works in $SIGNOFF_DIR, and builds every
deck on $SIGNOFF_HEADER (models, temperature, corner parameters) and $SIGNOFF_NETLIST (the leaf
cells). Each step is one ngspice run on one thread:

  0. amp:    the amplitude trim (spiloc_fit.trim_amp: BAND 8, VCTRL 0.9 V, one run a code from
             AMP 0, the rule the sequencer makes with RISING): the AMP code every later run holds.
             The sweep ends at the first step the rule refuses, the highest code the sequencer
             ever sets (it then keeps the code below); the behavioural oscillator's table holds
             the codes above it at that code's amplitude, which its trim never reaches (its
             detector decides on the same share). With --amp all 32 codes are run.
  1. band:   the oscillator with its real tap loads and the bias (benches/spiloc_fit.py) at
             VCTRL 0.9 V (VPRE), at that AMP code: bands 0 and 15 first, then the bands that
             1/f^2 linear in the band code predicts near 32 x fref, until the pair that brackets
             the target is measured; the band nearest the target at 0.9 V is kept (the
             sequencer's choice, R6).
  2. vctrl:  that band at VCTRL 0.5, 0.7, 0.9, 1.1, 1.3 V: the lock VCTRL by interpolation.
  3. kvco:   that band at the lock VCTRL -/+ 0.1 V: KVCO at the lock point (central difference).
  4. pump:   spiloc_bias feeding spiloc_cp, ICP code 1, VCTRL forced at the lock VCTRL: .op with
             UP held on, then DN held on (Icp = mean of the two), then the pump idle and an .ac
             of its output capacitance on VCTRL.
  5. lf:     benches/cells/lf_ac.sp (spiloc_lf alone, .ac, R C1 C2 fitted in closed form).
  6. core:   spiloc_vco_core with its coil and the bias at its operating point (AMP, band, VCTRL
             of the lock): .ac of the admittance into VCTRL and of the transfer to the varactor
             node (the node the varactors' drains and sources share), 100 kHz .. 100 MHz, fitted
             as Ccore at the pin, Rv in series to the varactor node and Cv there.
  7. phase:  a copy of model/phase.cir with these values written into its .param lines, run:
             bandwidth, peaking, crossover and phase margin, and the same at loop gain x0.5, x2.
  7b. supply: at every corner, row supply_jitter (stretch): 20 mV of 10 MHz supply ripple, taken
             as the peak of a sine (model/budget.py SUPPLY_PK_V), through the loop. The fixture
             of step 1 at the lock's band, AMP and VCTRL at VDD -/+ 20 mV (the static pushing,
             review V1: push_mhz_per_v), and one transient with the ripple on VDD and on every
             level at VDD (the pushing at 10 MHz, phasor: push_rip_mhz_per_v, push_rip_deg);
             the pump with its bias (.ac at the lock VCTRL, idle and on, weighted by the PFD's
             on-time: pump_push_ua_per_v, into VCTRL per volt of VDD) and the core's own VCTRL
             pin (core_push_ua_per_v); each path through the loop, added with their phases
             (supply_jitter below; about 70 s at tt).
  8. budget: at ss only (the corner of the jitter rows), model/budget.py: the random jitter of
             the output, 10 kHz to 50 MHz, from the pump and PFD (.noise at a real cycle's
             bias, the servo's nodes held at their idle values; gated by the on-time and folded
             from each harmonic of fref), the pump's servo, the filter's and the core's resistors, the
             oscillator (impulse sensitivity from charge kicks, .noise at the cycle's bias
             points, slow noise on the varactor gates and VB_VAR, header flicker) and the
             dividers and REF receiver (noise over slope at each edge), each through the loop's
             transfer functions (rj_ps, its parts, phase_noise_by_source.png).
  9. behav:  the behavioural cold start (model/behav.py: model/loop.cir with the logic spiloc_ctrl
             in d_cosim, OpenVAF oscillator, XSPICE detector, divider and pump), 30 us from
             power-down, filled with the figures measured above: lock_us, locked, cal_fail
             (rows lock_time, cal_fail_flagged, no_false_lock). The band table for it: the bands
             measured in step 1 (with 7 and 8, the bank's MSB step, while fewer than 4 are
             measured), the others filled from 1/f^2 = a + b band fitted on them (fill_bands;
             its error printed as band_fit_err_pct; two more bands measured above 0.3 %).
 10. events: at fref 125 MHz only (run time), three more behavioural runs, each from the cold
             start with its event 2 us after the 125 MHz cold start locked: R7 "lost" (REF lost
             at 128.1 MHz, back 1 us later at 121.9 MHz), R7 "hold" (HOLD written, REF stepped
             125 -> 128.1 MHz in the middle, HOLD cleared 1 us after the write) and S2 (REF
             stepped 121.9 -> 128.1 MHz while locked). Each is ok (1) when the run ends in
             CAL_FAIL, or with LOCK high and the oscillator within 0.3 % of 32 x the new
             reference, within 25 us of the event (REF back, HOLD cleared, the step); a run that
             ends before that with neither is not ok (event_outcome). These are printed figures
             that no locked row judges.
At tt and fref 125 MHz the cold start's plot (frequency and VCTRL, BAND and AMP, LOCK and
CAL_FAIL against time) is written as model_lock.png in $SIGNOFF_DIR.

What the behavioural loop holds, from this bench's measurements at the corner: the 16 band
frequencies at VCTRL 0.9 V (measured and filled), the lock band's curve (f quadratic in VCTRL
through the five VCTRL points and the KVCO pair; a band searched out of reach uses the six edge
points of its end band), the tank amplitude by header code (the trim sweep) with the detector's
share RISE_THRESHOLD, Icp at code 1 as the mean of the UP and DN currents held on at DC, the
filter R C1 C2, the pump's and the core's pin capacitance and the core's control network as one
RC section (Rv, Cv), and VPRE of the corner's bias. What it does not hold: the pump's gain in its
pulsed use and its UP/DN mismatch (ideal currents switched by the XSPICE PFD's 0.25 ns on-time;
pump helper's note cp-gain_ss_1v4: the pulsed gain falls at ss near 1.4 V), the gain's change
from band to band (the lock band's curve is used in every band: kexp 0), the frequency's shift
with the header code (dfamp 0: the table is taken at the code the bench's trim keeps, which the
model's trim keeps by the same rule: compare behav_amp_code with amp_code), the varactors'
capacitance averaged over the cycle, the envelope's time constant (5 ns, not fitted), every
noise, the supply and temperature drift (S2's drift case is not run).

AMP code: the trim's, because the gain at lock moves with it (see AMP below); the trim is the
longest of its transistor runs (a 128 ns transient, about 70 s at tt); each behavioural run takes
70 to 100 s (2026-12-22: 147 to 253 s a bench run, 418 to 463 s at fref 125 MHz, every corner).

A reference whose 32 x fref no band reaches (fref 100 or 150 MHz: the cal_fail rows) prints
in_reach = 0, the band table's ends, the pump and the filter, then runs the behavioural cold start
(the core's control network fitted at the end band, VCTRL 0.9 V) and prints locked and cal_fail;
the loop's small-signal figures do not exist there.

Prints `name = number` lines: bw_mhz, peaking_db (rows bandwidth and peaking), fc_mhz, pm_deg,
the same at x0.5 and x2 (bw_x0p5_mhz, peaking_x0p5_db, fc_x0p5_mhz, pm_x0p5_deg, bw_x2_mhz, ...),
kvco_mhz_per_v, icp_ua, icp_up_ua, icp_dn_ua, icp_r_v (Icp x R, R1), r_kohm, c1_pf, c2_pf,
c_pump_pf, c_core_pf, rv_kohm, cv_pf, core_fit_err_pct, band, vlock_v, f_band0_ghz,
f_band15_ghz, target_ghz, in_reach; supply_dj_ps (row supply_jitter: rms jitter of the output's
phase modulation, peak / sqrt(2) / (2 pi f_out)) and each path alone, supply_dj_osc_ps,
supply_dj_pump_ps, supply_dj_core_pin_ps (the total is their phasor sum), supply_dj_static_ps
(the same if the static pushing held at 10 MHz), push_mhz_per_v, push_f_lo_ghz, push_f_hi_ghz,
push_rip_mhz_per_v, push_rip_deg, push_rip_resid_mhz, pump_push_ua_per_v, pump_push_deg,
pump_push_idle_ua_per_v, pump_push_on_ua_per_v, pump_duty, core_push_ua_per_v, core_push_deg;
at ss rj_ps (row jitter, the IP's own, printed only when
every part was computed), rj_with_ref_ps (with a stated reference floor of -150 dBc/Hz through
the loop, for the datasheet; rj_ref_ps that floor's part alone) and its parts rj_pump_pfd_ps,
rj_filter_ps, rj_osc_ps, rj_div_refrx_ps and pieces rj_pump_ps, rj_servo_ps (the pump's servo),
rj_pfd_ps, rj_rloc_ps, rj_osc_devices_ps, rj_osc_tuning_ps, rj_divider_ps, rj_refrx_ps,
servo_rail_margin_v (the pump's servo nodes' least distance from a rail in the on-state's
operating point: under 0.1 V the run fails), servo_offset_mv (VDUM - VCTRL in the pump's idle
state), budget_s; from the behavioural run
lock_us (nan when the flag never rose: the row then has no value and fails), locked, cal_fail,
lock_end, lock_rises, behav_band, behav_amp_code, behav_vctrl_v, behav_f_end_ghz, behav_wall_s,
and its inputs band_fit_err_pct, bands_measured, model_kvco0_mhz_per_v,
model_kvco2_mhz_per_v2, vco_fit_err_mhz, vpre_v; at fref 125 MHz r7_lost_ok, r7_lost_relock_us,
r7_hold_ok, r7_hold_relock_us, s2_ok, s2_relock_us (relock time from the event; nan when none).
Exits non-zero when a simulation or a measurement fails.
"""
import argparse
import cmath
import math
import os
import shutil
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spiloc_fit import run_log as ngspice, log_figures as figures  # noqa: E402
from spiloc_fit import (BenchError, env, log, fig, header_lines, const_bus,  # noqa: E402
                        trim_amp, band_freqs, vctrl_freqs, preset_and_gain, ROOT)
from spiloc_fit import (fixture_deck, point_runs, point_freq, run_deck, tran_lines,  # noqa: E402
                        FIT_RUN_NS, TP, TN)
import spiloc_meas as sm  # noqa: E402
import spiloc_trim  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "model"))
import budget  # noqa: E402
import behav  # noqa: E402

N_DIV = 32
# AMP code: the one the sequencer's trim keeps (spiloc_fit.trim_amp, the rule of
# benches/spiloc_trim.py), found first. The gain at lock cannot be read at a held code: runs of
# this bench with --amp at tt, fref 125 MHz (2026-12-22) gave KVCO 126, 111, 94, 110, 106 and
# 93 MHz/V at AMP 0, 4, 8, 12, 16 and 31, because the amplitude moves the frequency and with it
# the band and the lock VCTRL on the band's curve. --amp N holds a code instead (a check only).
VCTRL_COARSE = [0.5, 0.7, 0.9, 1.1, 1.3]
VCTRL_EDGE = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]    # the whole window, for a band at the table's end
DV_KVCO = 0.1                                   # KVCO: central difference over lock -/+ 0.1 V
ICP_CODE = 1                                    # 200 uA nominal: the code the sequencer sets
CORE_FIT_BAND = (100e3, 100e6)                  # core admittance fit range: the loop up to 50 MHz, with margin
PHASE_CIR = os.path.join(ROOT, "model", "phase.cir")
LF_AC = os.path.join(ROOT, "benches", "cells", "lf_ac.sp")
# the behavioural loop (model/behav.py)
BAND_FIT_TOL = 0.003        # fill's fit error (share of f) above which two more bands are measured:
                            # a quarter of a band step (about 1.2 % of f)
TSTOP_US = 30               # a behavioural run simulates 30 us (R12's most)
EVENT_WINDOW_S = 25e-6      # R7: LOCKED or CAL_FAIL within 25 us of the event
EVENT_GAP_S = 1e-6          # REF absent 1 us (R7 lost); HOLD held 1 us, REF stepped in its middle
EVENT_AFTER_LOCK_S = 2e-6   # the events start this long after the 125 MHz cold start locked
F_TOL = 0.003               # a relocked run ends within 0.3 % of N x fref (the lock detector's
                            # window is 0.8 %)
# the supply ripple (row supply_jitter): 20 mV of 10 MHz, taken as the PEAK of a sine
# (budget.SUPPLY_PK_V, budget.SUPPLY_F_HZ); the pushing is read over VDD -/+ SUPPLY_DV
SUPPLY_DV = 0.02
RIP_SKIP_NS = 10            # the ripple's fit leaves out its first 10 ns (the fast levels' start)


# --------------------------------------------------------------------------- small helpers

def read_ac(path, count):
    """A wrdata table of an .ac run (set wr_singlescale, wr_vecnames) holding `count` complex
    vectors: columns frequency, then the real and imaginary part of each. Returns f and a list
    of complex arrays."""
    rows = []
    with open(path) as f:
        head = f.readline().split()
        if not head or head[0].lower() != "frequency":
            raise BenchError("%s: no frequency column" % path)
        for line in f:
            p = line.split()
            if len(p) != 1 + 2 * count:
                raise BenchError("%s: a row without frequency and %d complex values" % (path, count))
            rows.append([float(x) for x in p])
    a = np.array(rows)
    if len(a) < 10 or not np.all(np.isfinite(a)) or not np.all(np.diff(a[:, 0]) > 0):
        raise BenchError("%s: too few rows, a bad number or a frequency out of order" % path)
    return a[:, 0], [a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k] for k in range(count)]


def varactor_node(netlist, cell="spiloc_vco_core"):
    """The node the core's varactors tune from: the node that the drain and the source of its
    nfet_01v8 varactors share (drain = source). Returns the node's name inside the cell; it is
    the VCTRL pin itself in a core without a local network there."""
    with open(netlist) as f:
        text = f.read()
    m = re.search(r"(?ims)^\s*\.subckt\s+%s\b(.*?)^\s*\.ends" % cell, text)
    if not m:
        raise BenchError("%s has no subcircuit %s" % (netlist, cell))
    body = re.sub(r"\n\+", " ", m.group(1))
    nodes = set()
    for line in body.splitlines():
        p = line.split("$")[0].split()
        if len(p) >= 6 and p[0][0] in "xXmM" and "nfet_01v8" in line.lower() \
                and p[1].lower() == p[3].lower() and p[1].lower() != p[4].lower():
            nodes.add(p[1].lower())
    if len(nodes) != 1:
        raise BenchError("expected one varactor node (nfet with drain = source) in %s, found %s"
                         % (cell, sorted(nodes) or "none"))
    return nodes.pop()


def fit_core_input(f, y, t):
    """The core's VCTRL input as Ccore at the pin, Rv in series to the varactor node and Cv
    there, from the admittance Y into the pin and the transfer T = V(varactor node)/V(VCTRL):
    Y = j w Ccore + (1 - T)/Rv (linear least squares in Ccore, 1/Rv), T = 1/(1 + j w Rv Cv).
    Returns (Ccore, Rv, Cv, largest relative error of the modelled Y)."""
    w = 2 * np.pi * np.asarray(f, float)
    u = 1 - t
    if np.max(np.abs(u)) < 1e-6:
        # the varactors sit on the pin: all of it is Cv, and Rv is a 1 ohm wire
        cv = float(np.median(y.imag / w))
        rv, ccore = 1.0, 0.0
    else:
        sc = np.abs(y)
        A = np.concatenate([np.stack([np.zeros_like(w), u.real], 1), np.stack([w, u.imag], 1)])
        A = A / np.concatenate([sc, sc])[:, None]
        B = np.concatenate([y.real, y.imag]) / np.concatenate([sc, sc])
        (ccore, g), *_ = np.linalg.lstsq(A, B, rcond=None)
        if not g > 0:
            raise BenchError("the core's VCTRL input gives no series conductance (1/Rv = %.3g S)" % g)
        rv = 1 / g
        x = (1 / t - 1) / 1j                   # = w Rv Cv for a single pole
        tau = float(np.sum(x.real * w) / np.sum(w * w))
        cv = tau / rv
    model = 1j * w * ccore + 1j * w * cv / (1 + 1j * w * rv * cv)
    err = float(np.max(np.abs(model - y) / np.abs(y)))
    if ccore < -1e-15 or cv <= 0:
        raise BenchError("the core's VCTRL input fit is not physical (Ccore %.3g F, Cv %.3g F)"
                         % (ccore, cv))
    return max(float(ccore), 0.0), float(rv), float(cv), err


# --------------------------------------------------------------------------- the measurements

def find_band(work, cells, vdd, amp, ftarget):
    """Band nearest the target at VCTRL 0.9 V. Returns (band, {band: f at 0.9 V}, in_table),
    in_table False when the target lies beyond band 0 or band 15 at 0.9 V (the band returned is
    then that end)."""
    table = {}

    def measure(bands, tag):
        bands = [b for b in bands if b not in table]
        if bands:
            for b, fb in zip(bands, band_freqs(work, cells, vdd, amp, ftarget, bands,
                                               name="band_%s" % tag)):
                table[b] = fb
                log("model: band %d at 0.9 V: %.4f GHz" % (b, fb / 1e9))

    measure([0, 15], "ends")
    if ftarget > table[0]:
        return 0, table, False
    if ftarget < table[15]:
        return 15, table, False
    for it in range(4):
        known = sorted(table)
        # frequency falls with the band code; 1/f^2 is close to linear in the bank's capacitance
        hi = max(b for b in known if table[b] >= ftarget)
        lo = min(b for b in known if table[b] < ftarget)
        if lo == hi + 1:
            break
        x0, x1 = 1 / table[hi] ** 2, 1 / table[lo] ** 2
        guess = hi + (lo - hi) * (1 / ftarget ** 2 - x0) / (x1 - x0)
        c = int(min(max(math.floor(guess), hi), lo - 1))
        measure([c, c + 1] if c > hi else [c + 1], "s%d" % it)
    else:
        raise BenchError("band search did not bracket the target")
    known = sorted(table)
    hi = max(b for b in known if table[b] >= ftarget)
    lo = hi + 1
    band = hi if table[hi] - ftarget <= ftarget - table[lo] else lo
    return band, table, True


def pump_deck(work, cells, vdd, vctrl):
    """Icp into VCTRL forced at `vctrl`, and the idle pump's output capacitance there. Returns
    (i_up, i_dn, c_pump) in A, A, F.

    The pump's servo sets its PMOS sources equal to the NMOS sinks while both flow into the dummy
    node, so a static UP = 1 would run it to a rail: the currents are read in transients from the
    idle operating point instead, averaged over the last 10 ns of a 40 ns pulse. DN alone gives
    I_dn (the servo moves only the PMOS gate); UP and DN on together give I_up - I_dn at VCTRL with
    the dummy node undisturbed, as in lock. UP alone is not read: the dummy node swings in a long
    one-sided pulse and the servo's zero passes that to VBP at once, so it would read high."""
    deck = header_lines("model: pump current and output capacitance", cells)
    pulse = "PULSE(%s %s 2n 50p 50p 1u 2u)"
    deck += [
        ".param cu=0 cd=0",
        "VDD VDD 0 %g" % vdd,
        "VPD PD 0 0",
        "VHOLD HOLD 0 0",
        "VPRESET PRESET 0 0",
        "VUP UP 0 " + pulse % ("0", "{%g*cu}" % vdd),
        "VUPB UPB 0 " + pulse % ("%g" % vdd, "{%g*(1-cu)}" % vdd),
        "VDN DN 0 " + pulse % ("0", "{%g*cd}" % vdd),
        "VDNB DNB 0 " + pulse % ("%g" % vdd, "{%g*(1-cd)}" % vdd),
        "VVCTRL VCTRL 0 dc %g ac 1" % vctrl,
        "xbias VDD 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias",
        "xcp VDD 0 UP UPB DN DNB VCTRL IB_CP ICP1 ICP0 HOLD PRESET VPRE spiloc_cp",
        # the other bias outputs into their usual pin voltage (20 uA x 30 kohm = 0.6 V)
        "RIB1 IB_CML1 0 30k", "RIB2 IB_CML2 0 30k", "RIB3 IB_DET 0 30k", "RIB4 IB_BUF 0 30k",
    ] + const_bus("ICP", 2, ICP_CODE, vdd) + [
        ".control",
        "set num_threads=1",
        "op",
        "let i_op = i(vvctrl)",
        'echo "i_idle = $&i_op"',
        "ac dec 10 100k 10meg",
        "let cpump = -imag(i(vvctrl))/(2*pi*frequency)",
        "meas ac cpump_1m find cpump at=1meg",
        'echo "c_pump = $&cpump_1m"',
    ]
    for name, cu, cd in (("i_dnhold", 0, 1), ("i_bothhold", 1, 1)):
        deck += [
            "alterparam cu = %d" % cu, "alterparam cd = %d" % cd, "reset",
            "tran 10p 42n",
            "meas tran i_avg avg i(vvctrl) from=32n to=42n",
            'echo "%s = $&i_avg"' % name,
            "destroy all",
        ]
    deck += [".endc", ".end"]
    # i(vvctrl) flows from VCTRL through the source to ground: current the pump pushes into VCTRL
    v = figures(ngspice(work, "pump", deck), ["i_idle", "i_dnhold", "i_bothhold", "c_pump"])
    v["i_dn"] = v["i_idle"] - v["i_dnhold"]
    v["i_up"] = v["i_dn"] + (v["i_bothhold"] - v["i_idle"])
    if not (20e-6 < v["i_up"] < 1e-3 and 20e-6 < v["i_dn"] < 1e-3):
        raise BenchError("pump currents out of range: UP %.4g A, DN %.4g A" % (v["i_up"], v["i_dn"]))
    return v["i_up"], v["i_dn"], v["c_pump"]


def lf_fit(work, cells, vctrl):
    """benches/cells/lf_ac.sp on this corner's header and netlist, biased at `vctrl`."""
    with open(LF_AC) as f:
        body = f.read().splitlines()
    out, swapped = [], 0
    for line in body:
        if re.match(r"^\.include\s+cells/spiloc_lf\.spice\s*$", line):
            line, swapped = ".include %s" % cells, swapped + 1
        elif re.match(r"^\.param\s+vbias\s*=", line):
            line, swapped = ".param vbias = %g" % vctrl, swapped + 1
        out.append(line)
    if swapped != 2:
        raise BenchError("%s no longer has its cell .include and vbias .param lines" % LF_AC)
    deck = ["* model: spiloc_lf fit (benches/cells/lf_ac.sp)", ".include %s" % env("SIGNOFF_HEADER")]
    deck += [l for l in out if not l.startswith("*") and l.strip() != ".end"] + [".end"]
    v = figures(ngspice(work, "lf_ac", deck),
                ["r_kohm", "c1_pf", "c2_pf", "fz_mhz", "fp_mhz", "fit_err_pct"])
    if v["fit_err_pct"] > 5:
        raise BenchError("spiloc_lf does not fit R, C1, C2 (error %.2f %%)" % v["fit_err_pct"])
    return v


def core_ac(work, cells, vdd, amp, band, vctrl):
    """Admittance into the core's VCTRL pin and the transfer to its varactor node at the
    operating point; fitted as Ccore at the pin, Rv to the varactor node, Cv there."""
    node = varactor_node(cells)
    deck = header_lines("model: the core's VCTRL input (.ac at the operating point)", cells)
    deck += [
        "VDD VDD 0 %g" % vdd,
        "VPD PD 0 0",
        "VVCTRL VCTRL 0 dc %g ac 1" % vctrl,
        "xbias VDD 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias",
        "xvco VDD 0 TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD spiloc_vco_core",
        "xcoil TP TN 0 spiloc_coil",
        "RIB0 IB_CP 0 30k", "RIB1 IB_CML1 0 30k", "RIB2 IB_CML2 0 30k", "RIB3 IB_DET 0 30k",
        "RIB4 IB_BUF 0 30k",
    ] + const_bus("AMP", 5, amp, vdd) + const_bus("BAND", 4, band, vdd)
    out = os.path.join(work, "core_ac.txt")
    vnode = "v(vctrl)" if node == "vctrl" else "v(xvco.%s)" % node
    deck += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "ac dec 20 %g %g" % CORE_FIT_BAND,
        "let ycore = -i(vvctrl)",
        "let tvar = %s" % vnode,
        "wrdata %s ycore tvar" % out,
        ".endc",
        ".end",
    ]
    ngspice(work, "core_ac", deck)
    f, (y, t) = read_ac(out, 2)
    ccore, rv, cv, err = fit_core_input(f, y, t)
    log("model: varactor node %s; Ccore %.4g pF, Rv %.4g kohm, Cv %.4g pF, fit error %.2g %%"
        % (node, ccore * 1e12, rv / 1e3, cv * 1e12, err * 100))
    return {"c_core": ccore, "cv": cv, "rv": rv, "err": err}


def supply_push(work, cells, vdd, amp, band, vctrl, f_hint, dv=SUPPLY_DV):
    """The oscillator's supply pushing: the fixture (the core with its coil, taps and
    spiloc_bias, benches/spiloc_fit.py) at the band, AMP code and VCTRL of the lock, one run at
    VDD - dv and one at VDD + dv, each from its own operating point. Everything the fixture makes
    from VDD moves with it: the header's reference and DAC, VB_VAR, the varactor gates' levels
    (slice 2 off the ladder, slice 3 at VDD), the band drivers, and the logic levels of the code
    buses and controls (driven from the IP's supply). VCTRL stays. Returns (f at VDD - dv,
    f at VDD + dv, pushing Hz/V)."""
    deck = fixture_deck("model: supply pushing at the lock point", cells, vdd, vctrl=vctrl,
                        amp=amp, band=band)
    at_vdd = []
    for line in deck:
        m = re.match(r"^(V\S+)\s+\S+\s+0\s+(?:dc\s+)?([-+0-9.eE]+)\s*$", line)
        if m and abs(float(m.group(2)) - vdd) < 1e-9:
            at_vdd.append(m.group(1))
    if "VDD" not in at_vdd:
        raise BenchError("the fixture's deck has no source VDD at %g V" % vdd)
    stem = os.path.join(work, "push")
    points = [{src: vdd + d for src in at_vdd} for d in (-dv, dv)]
    deck += point_runs(FIT_RUN_NS * 1e-9, f_hint, stem, [TP, TN], points)
    run_deck(work, "push", deck)
    f_lo, f_hi = (point_freq(stem, k, TP, TN) for k in range(2))
    log("model: supply pushing at band %d, AMP %d, VCTRL %.3f V: %.5f GHz at %.3f V, %.5f GHz at"
        " %.3f V (sources moved with VDD: %s)" % (band, amp, vctrl, f_lo / 1e9, vdd - dv,
                                                  f_hi / 1e9, vdd + dv, " ".join(at_vdd)))
    return f_lo, f_hi, (f_hi - f_lo) / (2 * dv)


def fit_ripple(edges, t0, f_rip, v_pk, t_from):
    """The pushing phasor from the oscillator's rising edges under a supply ripple
    v_pk sin(2 pi f_rip (t - t0)): each cycle's frequency 1/(e[k+1] - e[k]) at its middle, from
    t_from on, fitted by least squares as a sin + b cos + c0 + c1 x + c2 x^2 (x = (t - t0) f_rip,
    time in ripple periods). Returns ((a + j b)/v_pk Hz/V: the frequency's phasor against the
    supply's, as an .ac gives it; rms residual Hz; the five coefficients)."""
    e = np.asarray(edges, float)
    tm, f = (e[1:] + e[:-1]) / 2, 1 / np.diff(e)
    keep = tm > t_from
    if keep.sum() < 100:
        raise BenchError("too few oscillator cycles under the supply ripple (%d)" % keep.sum())
    x = (tm[keep] - t0) * f_rip
    a = np.stack([np.sin(2 * np.pi * x), np.cos(2 * np.pi * x), np.ones_like(x), x, x * x], 1)
    c, *_ = np.linalg.lstsq(a, f[keep], rcond=None)
    resid = float(np.sqrt(np.mean((f[keep] - a @ c) ** 2)))
    return complex(c[0], c[1]) / v_pk, resid, c


def supply_ripple_push(work, cells, vdd, amp, band, vctrl, f_hint, f_rip=budget.SUPPLY_F_HZ,
                       v_pk=budget.SUPPLY_PK_V):
    """The oscillator's pushing at the ripple's own frequency, from one transient of the fixture
    (as supply_push: band, AMP code and VCTRL of the lock, VCTRL held) in which VDD and every
    level at VDD carry v_pk sin(2 pi f_rip (t - t0)) from t0 = FIT_RUN_NS (the tank started and
    settled) for one ripple period (trap, 50 steps a cycle of the oscillator). The static
    pushing need not hold at 10 MHz: levels made from VDD sit behind RC filters (the header's
    gate behind XRF and XCF, the varactor gates behind their 50 kohm), whose share then falls
    and lags. Each cycle's
    frequency (rising differential zero crossings) is fitted from t0 + RIP_SKIP_NS on, by least
    squares, as a sin + b cos + a quadratic in time (the tank's own slow settling and the filters'
    start from the operating point). Returns (complex pushing Hz/V, the phasor (a + j b)/v_pk
    against the supply's sine; the fit's rms residual Hz)."""
    t0 = FIT_RUN_NS * 1e-9
    deck = fixture_deck("model: supply ripple on the oscillator at the lock point", cells, vdd,
                        vctrl=vctrl, amp=amp, band=band)
    out, moved = [], 0
    for line in deck:
        m = re.match(r"^(V\S+\s+\S+\s+0)\s+(?:dc\s+)?([-+0-9.eE]+)\s*$", line)
        if m and abs(float(m.group(2)) - vdd) < 1e-9:
            line = "%s SIN(%.9g %.6g %.6g %.6g)" % (m.group(1), vdd, v_pk, f_rip, t0)
            moved += 1
        out.append(line)
    if not moved:
        raise BenchError("the fixture's deck has no source at VDD for the ripple")
    path = os.path.join(work, "push_rip.txt")
    out += tran_lines(t0 + 1 / f_rip, f_hint, path, [TP, TN])
    run_deck(work, "push_rip", out)
    d = sm.read_table(path)
    t = sm.scale_of(d)
    e = sm.crossings(t, d[TP] - d[TN], 0.0, rising=True)
    push, resid, c = fit_ripple(e, t0, f_rip, v_pk, t0 + RIP_SKIP_NS * 1e-9)
    log("model: supply ripple %.3g mV peak at %.4g MHz on the oscillator: %.4g MHz sin + %.4g MHz"
        " cos (%.4g MHz/V at %.1f deg), slow part %.4g MHz %+.4g MHz/period %+.4g MHz/period^2,"
        " rms residual %.3g MHz" % (v_pk * 1e3, f_rip / 1e6, c[0] / 1e6, c[1] / 1e6,
                                    abs(push) / 1e6, math.degrees(cmath.phase(push)), c[2] / 1e6,
                                    c[3] / 1e6, c[4] / 1e6, resid / 1e6))
    return push, resid


def core_supply(work, cells, vdd, amp, band, vctrl, f_hz):
    """The current the core (with spiloc_bias and its coil, as core_ac builds it) pushes into its
    VCTRL pin per volt of supply ripple at f_hz, VCTRL held at the lock point (.ac at the
    operating point, one frequency): the varactor gates' levels made from VDD (slice 3 through
    its 50 kohm from VDD, slice 2 off the ladder, slice 1 from VB_VAR) couple through the
    varactors into their shared node and out through Rv. VDD and the code buses at VDD carry the
    ripple. Returns complex A/V (current into VCTRL)."""
    deck = header_lines("model: supply ripple into the core's VCTRL pin (.ac)", cells)
    deck += budget.ripple_lines([
        "VDD VDD 0 %g" % vdd,
        "VPD PD 0 0",
        "VVCTRL VCTRL 0 %g" % vctrl,
        "xbias VDD 0 PD IB_CP IB_CML1 IB_CML2 IB_DET IB_BUF VB_VAR VPRE spiloc_bias",
        "xvco VDD 0 TP TN VCTRL VB_VAR AMP4 AMP3 AMP2 AMP1 AMP0 BAND3 BAND2 BAND1 BAND0 PD "
        "spiloc_vco_core",
        "xcoil TP TN 0 spiloc_coil",
        "RIB0 IB_CP 0 30k", "RIB1 IB_CML1 0 30k", "RIB2 IB_CML2 0 30k", "RIB3 IB_DET 0 30k",
        "RIB4 IB_BUF 0 30k",
    ] + const_bus("AMP", 5, amp, vdd) + const_bus("BAND", 4, band, vdd), vdd)
    deck += [".control", "set num_threads=1",
             "ac lin 1 %.6g %.6g" % (f_hz, f_hz),
             # i(vvctrl) flows from VCTRL through the source to ground: into VCTRL from the core
             "let y_re = real(i(vvctrl))", "let y_im = imag(i(vvctrl))",
             'echo "core_re = $&y_re"', 'echo "core_im = $&y_im"', ".endc", ".end"]
    v = figures(ngspice(work, "sup_core", deck), ["core_re", "core_im"])
    return complex(v["core_re"], v["core_im"])


def supply_jitter(work, cells, vdd, fref, amp, band, vlock, loop):
    """Row supply_jitter: the rms jitter that 20 mV (PEAK of a sine: budget.SUPPLY_PK_V) of
    10 MHz ripple on the IP's supply adds at the output, through the loop of `loop` (budget's
    loop dict). Three paths, each measured on transistors at the corner and the lock point, each
    a phasor against the supply's sine, added with their phases (budget.supply_modulation):
      oscillator: the frequency the ripple moves (supply_ripple_push, at 10 MHz), left by the
                  loop as 2 pi push v / s x 1/(1 + G);
      pump:       the current the pump (with its bias) pushes into VCTRL per volt at 10 MHz
                  (budget.pump_supply, .ac at the lock VCTRL), the cycle's average of its idle
                  and on-states: (1 - d) Y_idle + d Y_on, d = the PFD's on-time (coincident
                  edges, budget.pfd_on_time_at) x fref; a current into VCTRL is read as the
                  pump's own, (2 pi N / Icp) x G/(1 + G). The .ac reads like the circuit: the
                  servo (crossover under 1 MHz) and the bias's filters stand still at 10 MHz, the
                  sinks' reference IB_CP = VDD/(2 RB) moves with VDD, and capacitance couples the
                  supply into VCTRL, each in one linear run, where a transient would have to
                  average out the 125 MHz pulses;
      core pin:   the current the core pushes into its own VCTRL pin (core_supply), as the pump's.
    Also the static pushing over VDD -/+ 20 mV (supply_push, as review V1 measured it), and
    supply_dj_static_ps: the jitter if that static pushing held at 10 MHz (it does not: 80
    against -352 MHz/V at tt; the header's gate, most of the static pushing by review V1, sits
    behind its filter, the likely reason, not traced by device). The shares are each path alone; the total is their
    phasor sum, not the sum of the shares. Returns the printed figures.
    Bench model at fref 125 MHz (signoff sim, 2026-12-24, the drawn core's merged extraction):
      tt: supply_dj_ps 5.65 (oscillator 5.03, pump 1.35, core pin 0.34); pushing -352 MHz/V
          static, 80.3 MHz/V at 117 deg at 10 MHz (static alone would give 21.0 ps); pump
          16.1 uA/V idle, 106 uA/V on, duty 0.030; core pin 4.7 uA/V.
      ss: supply_dj_ps 5.19 (4.24, 1.56, 0.27); -332 MHz/V static, 68.7 MHz/V at 100 deg
          (static 19.2 ps); pump 18.3 uA/V idle, 94 uA/V on, duty 0.040; core pin 3.6 uA/V.
    The idle pump's share is mostly capacitive: a development deck at tt (not kept) with the
    servo A2's PMOS pair's nwell on its tail instead of VDD gave 7.8 uA/V, not 16.1."""
    f_rip, v_pk = budget.SUPPLY_F_HZ, budget.SUPPLY_PK_V
    f0 = loop["n"] * fref
    f_lo, f_hi, push_dc = supply_push(work, cells, vdd, amp, band, vlock, f0)
    push_rip, resid = supply_ripple_push(work, cells, vdd, amp, band, vlock, f0)
    header = env("SIGNOFF_HEADER")
    t_up, t_dn = budget.pfd_on_time_at(work, header, cells, vdd, fref, vlock)
    duty = (t_up + t_dn) / 2 * fref
    ps = budget.pump_supply(work, header, cells, vdd, vlock, f_rip)
    y_pump = (1 - duty) * ps["idle"] + duty * ps["on"]
    y_core = core_supply(work, cells, vdd, amp, band, vlock, f_rip)
    osc = budget.supply_modulation(loop, f_rip, v_pk, push_rip, 0)["osc"]
    pump = budget.supply_modulation(loop, f_rip, v_pk, 0, y_pump)["vctrl"]
    core = budget.supply_modulation(loop, f_rip, v_pk, 0, y_core)["vctrl"]
    static = budget.supply_modulation(loop, f_rip, v_pk, push_dc, y_pump + y_core)["total"]
    rms = budget.sine_pm_rms_ps
    log("model: supply ripple through the loop (rad peak at the output): oscillator %s, pump %s,"
        " core pin %s, total %s" % tuple("%.4g at %.0f deg" % (abs(z), math.degrees(cmath.phase(z)))
                                         for z in (osc, pump, core, osc + pump + core)))
    deg = lambda z: math.degrees(cmath.phase(z))     # noqa: E731
    return [("push_mhz_per_v", push_dc / 1e6), ("push_f_lo_ghz", f_lo / 1e9),
            ("push_f_hi_ghz", f_hi / 1e9),
            ("push_rip_mhz_per_v", abs(push_rip) / 1e6), ("push_rip_deg", deg(push_rip)),
            ("push_rip_resid_mhz", resid / 1e6),
            ("pump_push_ua_per_v", abs(y_pump) * 1e6), ("pump_push_deg", deg(y_pump)),
            ("pump_push_idle_ua_per_v", abs(ps["idle"]) * 1e6),
            ("pump_push_on_ua_per_v", abs(ps["on"]) * 1e6), ("pump_duty", duty),
            ("core_push_ua_per_v", abs(y_core) * 1e6), ("core_push_deg", deg(y_core)),
            ("supply_dj_ps", rms(osc + pump + core, f0)), ("supply_dj_osc_ps", rms(osc, f0)),
            ("supply_dj_pump_ps", rms(pump, f0)), ("supply_dj_core_pin_ps", rms(core, f0)),
            ("supply_dj_static_ps", rms(static, f0))]


def run_phase(work, params):
    """A copy of model/phase.cir with the measured values in its .param lines, run."""
    with open(PHASE_CIR) as f:
        lines = f.read().splitlines()
    done = set()
    for i, line in enumerate(lines):
        m = re.match(r"^\.param\s+(\w+)\s*=\s*\S+(.*)$", line)
        if m and m.group(1) in params:
            lines[i] = ".param %s = %.6g%s" % (m.group(1), params[m.group(1)], m.group(2))
            done.add(m.group(1))
    if done != set(params):
        raise BenchError("model/phase.cir has no .param line for %s" % sorted(set(params) - done))
    lines.insert(1, "* copy written by benches/model.py with the values measured at corner %s"
                 % env("SIGNOFF_CORNER"))
    names = []
    for s in ("", "_x0p5", "_x2"):
        names += ["bw%s_mhz" % s, "peaking%s_db" % s, "fc%s_mhz" % s, "pm%s_deg" % s]
    return figures(ngspice(work, "phase", lines), names)


# --------------------------------------------------------------------------- the behavioural loop

def fill_bands(table, nbands=16):
    """The 16 band frequencies at VCTRL 0.9 V for the behavioural loop from the measured ones
    ({band: Hz}, bands 0 and 15 among them). 1/f^2 is linear in the bank's capacitance and the
    bank is binary, so 1/f^2 = a + b band is fitted (least squares) on the measured bands. A
    measured band keeps its value; a band not measured takes the fit plus the fit's residual
    interpolated between its measured neighbours (so the fill runs through every measured band
    and the table keeps falling). Returns (16 frequencies, the fit's largest error on the
    measured bands as a share of f: how far the bank is from even steps)."""
    known = sorted(table)
    if len(known) < 2 or known[0] != 0 or known[-1] != nbands - 1:
        raise BenchError("the band fill needs bands 0 and %d measured (have %s)" % (nbands - 1, known))
    b = np.array(known, float)
    f = np.array([table[k] for k in known], float)
    if not np.all(np.isfinite(f)) or not np.all(f > 0):
        raise BenchError("a measured band frequency is not a positive number: %s" % table)
    y = 1 / f ** 2
    slope, icpt = np.polyfit(b, y, 1)
    resid = y - (icpt + slope * b)
    err = float(np.max(np.abs(1 / np.sqrt(icpt + slope * b) - f) / f))
    allb = np.arange(nbands, dtype=float)
    yfill = icpt + slope * allb + np.interp(allb, b, resid)
    out = [float(table[k]) if k in table else float(1 / math.sqrt(yfill[k])) for k in range(nbands)]
    if not np.all(np.diff(out) < 0):
        raise BenchError("the band table does not fall with the band code: %s GHz"
                         % " ".join("%.4f" % (x / 1e9) for x in out))
    return out, err


def extra_bands(table, err, nbands=16):
    """Bands to measure so that the fill has a check: 7 and 8 (the bank's MSB step, its largest
    element) while fewer than 4 bands are measured; with a fit error above BAND_FIT_TOL, the
    middles of the two widest gaps between measured bands. At most two."""
    known = sorted(table)
    if len(known) < 4:
        return [c for c in (7, 8) if c not in table][:2]
    if err <= BAND_FIT_TOL:
        return []
    gaps = sorted(((hi - lo, (lo + hi) // 2) for lo, hi in zip(known, known[1:]) if hi - lo > 1),
                  reverse=True)
    return [mid for _, mid in gaps[:2]]


def vco_curve(points, freqs, v0=0.9):
    """One band's tuning curve as the behavioural oscillator takes it:
    f = f(v0) + k1 (v - v0) + k2 (v - v0)^2 (least squares). Returns (k1 Hz/V, k2 Hz/V^2,
    largest error Hz). The fitted curve must rise over the model's tuning window 0.3..1.5 V."""
    v = np.asarray(points, float) - v0
    f = np.asarray(freqs, float)
    if len(v) < 3:
        raise BenchError("the tuning curve fit needs 3 points or more")
    k2, k1, f0 = np.polyfit(v, f, 2)
    err = float(np.max(np.abs(np.polyval([k2, k1, f0], v) - f)))
    for vv in (0.3 - v0, 1.5 - v0):
        if not k1 + 2 * k2 * vv > 0:
            raise BenchError("the fitted tuning curve (%.4g Hz/V, %.4g Hz/V^2) does not rise at"
                             " %.2f V" % (k1, k2, vv + v0))
    return float(k1), float(k2), err


def behav_params(f_band, k1, k2, amps, amp_code, icp, lf, c_pump, core, vpre, vdd):
    """The fitted figures as model/behav.py's run() takes them (SI units)."""
    return dict(f_band_hz=list(f_band), v0_v=0.9, kvco_hz_per_v=k1, kvco2_hz_per_v2=k2,
                amp_by_code=list(amps), amp_ref_code=amp_code, icp_a=icp, icp_code=ICP_CODE,
                r_ohm=lf["r_kohm"] * 1e3, c1_f=lf["c1_pf"] * 1e-12, c2_f=lf["c2_pf"] * 1e-12,
                c_pump_f=c_pump, c_core_f=core["c_core"], r_loc_ohm=core["rv"],
                c_loc_f=core["cv"], vpre_v=vpre, share=spiloc_trim.RISE_THRESHOLD, vdd_v=vdd)


def run_behav(params, work, name, fref_hz, ref_events=None, writes=None):
    """One behavioural run (model/behav.py) in work/name; a run that fails stops the bench."""
    try:
        res = behav.run(params, os.path.join(work, name), fref_hz, tstop_us=TSTOP_US,
                        ref_events=ref_events, writes=writes)
    except behav.BehavError as e:
        raise BenchError("behavioural run %s: %s" % (name, e))
    log("run %s (behavioural, fref %.4g MHz): %.1f s; locked %d, cal_fail %d, lock_end %d, "
        "band %d, AMP %d, VCTRL %.3f V, f %.4f GHz" % (name, fref_hz / 1e6, res["wall_s"],
        res["locked"], res["cal_fail"], res["lock_end"], res["band"], res["amp"],
        res["vctrl_end_v"], res["f_end_hz"] / 1e9))
    return res


def cold_start_figures(res):
    """The cold start's printed figures: lock_us (release of reset to the LOCK flag's first
    rise; nan when it never rose, which leaves the lock_time row without a value: failed),
    locked, cal_fail, and what the run ended with."""
    return [("lock_us", res["lock_us"] if res["locked"] else float("nan")),
            ("locked", res["locked"]), ("cal_fail", res["cal_fail"]),
            ("lock_end", res["lock_end"]), ("lock_rises", res["lock_rises"]),
            ("behav_band", res["band"]), ("behav_amp_code", res["amp"]),
            ("behav_vctrl_v", res["vctrl_end_v"]), ("behav_f_end_ghz", res["f_end_hz"] / 1e9)]


def event_outcome(t, lock, calf, fmon_ghz, t_pre, t_ev, f_final_hz, vdd, window_s=EVENT_WINDOW_S):
    """How a run with an event ended (R7, S2), from its 1 ns waveforms (behav.read_wave).
    t_pre: the first disturbance, before which LOCK must be high (else the case did not start
    from lock: not ok); t_ev: the event the 25 us count from (REF back, HOLD cleared, REF
    stepped). OK when the run ends with CAL_FAIL raised within the window after t_ev and LOCK
    low, or with LOCK high, its last rise after t_pre (or no fall at all) within the window
    after t_ev and the oscillator at N x the final reference (within F_TOL). A run that ends
    before t_ev + window with neither is not ok. Returns (ok, relock_us or nan, reason)."""
    t = np.asarray(t, float)
    hi_lock = np.asarray(lock, float) > vdd / 2
    hi_calf = np.asarray(calf, float) > vdd / 2
    before = t < t_pre
    if not before.any() or not hi_lock[before][-1]:
        return 0, float("nan"), "LOCK was not high before the event"
    after = t >= t_pre
    ta, la, ca = t[after], hi_lock[after], hi_calf[after]
    if ca[-1]:
        tc = ta[np.argmax(ca)]
        if la[-1]:
            return 0, float("nan"), "CAL_FAIL and LOCK both high at the end"
        dt = max(tc - t_ev, 0.0)
        return (1 if dt <= window_s else 0), dt * 1e6, "CAL_FAIL"
    if not la[-1]:
        return 0, float("nan"), "neither LOCK nor CAL_FAIL at the end of the run"
    rises = np.where(~la[:-1] & la[1:])[0]
    dt = 0.0 if len(rises) == 0 else max(ta[rises[-1] + 1] - t_ev, 0.0)
    ferr = abs(float(fmon_ghz[-1]) * 1e9 / (N_DIV * f_final_hz) - 1)
    if ferr > F_TOL:
        return 0, dt * 1e6, "LOCK high with the oscillator %.2f %% off" % (ferr * 100)
    if dt > window_s:
        return 0, dt * 1e6, "relocked %.2f us after the event" % (dt * 1e6)
    return 1, dt * 1e6, "LOCKED" if len(rises) else "LOCKED, the flag never fell"


def event_cases(params, work, t_ev):
    """R7's two cases and S2's, each one behavioural run from the cold start with its event at
    t_ev (after the cold start at 125 MHz had locked). Returns the printed figures."""
    out = []
    cases = [
        # REF lost at 128.1 MHz, back EVENT_GAP_S later at 121.9 MHz (198 MHz away at 4 GHz)
        ("r7_lost", 128.1e6, dict(tloss=t_ev, tback=t_ev + EVENT_GAP_S, fref2=121.9e6,
                                  tfstep=t_ev + EVENT_GAP_S / 2), None, t_ev + EVENT_GAP_S, 121.9e6),
        # HOLD written, REF stepped 125 -> 128.1 MHz (the accepted range's end) while held,
        # HOLD cleared EVENT_GAP_S after the write
        ("r7_hold", 125e6, dict(fref2=128.1e6, tfstep=t_ev + EVENT_GAP_S / 2),
         [(t_ev, 0, 0x02), (t_ev + EVENT_GAP_S, 0, 0x00)], t_ev + EVENT_GAP_S, 128.1e6),
        # S2: reference stepped 121.9 -> 128.1 MHz while locked, without stopping
        ("s2", 121.9e6, dict(fref2=128.1e6, tfstep=t_ev), None, t_ev, 128.1e6),
    ]
    for name, f0, events, writes, t_from, f1 in cases:
        run_behav(params, work, "behav_" + name, f0, ref_events=events, writes=writes)
        w = behav.read_wave(os.path.join(work, "behav_" + name))
        ok, dt_us, why = event_outcome(w["time"], w["v(lock)"], w["v(calf)"], w["v(fmon)"],
                                       t_ev, t_from, f1, params["vdd_v"])
        log("model: case %s (event at %.2f us, counted from %.2f us): %s, %s"
            % (name, t_ev * 1e6, t_from * 1e6, "ok" if ok else "NOT ok", why))
        out += [("%s_ok" % name, ok), ("%s_relock_us" % name, dt_us)]
    return out


# --------------------------------------------------------------------------- main

def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--amp", type=int, default=None,
                    help="hold this AMP code instead of the trim's (a check, not sign-off)")
    a = ap.parse_args()
    if a.amp is not None and not 0 <= a.amp <= 31:
        raise BenchError("AMP code %d out of 0..31" % a.amp)

    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    fref = float(env("SIGNOFF_FREF_MHZ", "125")) * 1e6
    work = env("SIGNOFF_DIR")
    cells = env("SIGNOFF_NETLIST")
    os.makedirs(work, exist_ok=True)
    ftarget = N_DIV * fref
    log("model bench: corner %s, vdd %.3g V, fref %.4g MHz, target %.5g GHz"
        % (corner, vdd, fref / 1e6, ftarget / 1e9))

    # 0: the trim: amplitudes by code (the behavioural oscillator's too), the AMP code it keeps
    # (or the one held by --amp), and VPRE of the corner from its operating point
    kept, amps, op = trim_amp(work, cells, vdd, ftarget, stop=a.amp is None)
    fig("amp_codes_run", len(amps))
    amps = list(amps) + [amps[-1]] * (spiloc_trim.N_CODES - len(amps))
    vpre = op["vpre"]
    if a.amp is None:
        a.amp = kept
        log("model: trim keeps AMP %d (amplitude %.3f V)" % (a.amp, amps[a.amp]))
    else:
        log("model: AMP %d held by --amp (the trim keeps %d)" % (a.amp, kept))

    # 1..3: oscillator gain at the lock point; the band table for the behavioural loop
    band, table, in_table = find_band(work, cells, vdd, a.amp, ftarget)
    f_band = band_table(work, cells, vdd, a.amp, ftarget, table)
    fig("target_ghz", ftarget / 1e9)
    fig("f_band0_ghz", table[0] / 1e9)
    fig("f_band15_ghz", table[15] / 1e9)
    points = VCTRL_COARSE if in_table else VCTRL_EDGE
    freqs = vctrl_freqs(work, cells, vdd, a.amp, band, points, ftarget, name="vctrl")
    log("model: band %d, f by VCTRL %s: %s GHz" % (band, points, " ".join("%.4f" % (x / 1e9) for x in freqs)))
    in_reach = bool(freqs[0] <= ftarget <= freqs[-1])
    if not in_reach:
        # no band reaches the target: the pump and filter at VPRE, and no loop
        log("model: %.4f GHz is out of every band's reach (band %d spans %.4f..%.4f GHz)"
            % (ftarget / 1e9, band, freqs[0] / 1e9, freqs[-1] / 1e9))
        fig("in_reach", 0)
        i_up, i_dn, c_pump = pump_deck(work, cells, vdd, 0.9)
        lf = lf_fit(work, cells, 0.9)
        core = core_ac(work, cells, vdd, a.amp, band, 0.9)
        fig("icp_ua", (i_up + i_dn) / 2 * 1e6)
        fig("r_kohm", lf["r_kohm"])
        fig("c1_pf", lf["c1_pf"])
        fig("c2_pf", lf["c2_pf"])
        # 9: the behavioural cold start: the search must end in CAL_FAIL, LOCK never high
        k1, k2, verr = vco_curve(points, freqs)
        bp = behav_params(f_band, k1, k2, amps, a.amp, (i_up + i_dn) / 2, lf, c_pump, core, vpre, vdd)
        res = run_behav(bp, work, "behav", fref)
        behav_figures(bp, verr, res)
        return 0
    vlock, _ = preset_and_gain(points, freqs, ftarget)
    vlock = float(np.clip(vlock, 0.4 + DV_KVCO, 1.4 - DV_KVCO))
    fk = vctrl_freqs(work, cells, vdd, a.amp, band, [vlock - DV_KVCO, vlock + DV_KVCO], ftarget,
                     name="kvco")
    kvco = (fk[1] - fk[0]) / (2 * DV_KVCO)
    if not kvco > 0:
        raise BenchError("KVCO at the lock point is not positive (%.4g Hz/V)" % kvco)

    # 4..6: pump, filter, the core's VCTRL input at the lock point
    i_up, i_dn, c_pump = pump_deck(work, cells, vdd, vlock)
    icp = (i_up + i_dn) / 2
    lf = lf_fit(work, cells, vlock)
    core = core_ac(work, cells, vdd, a.amp, band, vlock)

    # 7: the phase-domain loop
    params = {"icp": icp, "kvco": kvco, "r": lf["r_kohm"] * 1e3, "c1": lf["c1_pf"] * 1e-12,
              "c2": lf["c2_pf"] * 1e-12, "cpump": c_pump, "ccore": core["c_core"],
              "rv": core["rv"], "cv": core["cv"], "n": N_DIV}
    ph = run_phase(work, params)

    fig("in_reach", 1)
    for k in ("bw_mhz", "peaking_db", "fc_mhz", "pm_deg"):
        fig(k, ph[k])
    for s in ("_x0p5", "_x2"):
        for k in ("bw%s_mhz", "peaking%s_db", "fc%s_mhz", "pm%s_deg"):
            fig(k % s, ph[k % s])
    fig("kvco_mhz_per_v", kvco / 1e6)
    fig("band", band)
    fig("vlock_v", vlock)
    fig("amp_code", a.amp)
    fig("icp_ua", icp * 1e6)
    fig("icp_up_ua", i_up * 1e6)
    fig("icp_dn_ua", i_dn * 1e6)
    fig("icp_r_v", icp * lf["r_kohm"] * 1e3)
    fig("r_kohm", lf["r_kohm"])
    fig("c1_pf", lf["c1_pf"])
    fig("c2_pf", lf["c2_pf"])
    fig("fz_mhz", lf["fz_mhz"])
    fig("c_pump_pf", c_pump * 1e12)
    fig("c_core_pf", core["c_core"] * 1e12)
    fig("rv_kohm", core["rv"] / 1e3)
    fig("cv_pf", core["cv"] * 1e12)
    fig("core_fit_err_pct", core["err"] * 100)
    # 7b: the supply ripple's jitter (row supply_jitter, stretch) at every corner
    sloop = {"icp_a": icp, "kvco_hz_per_v": kvco, "r_ohm": lf["r_kohm"] * 1e3,
             "c1_f": lf["c1_pf"] * 1e-12, "c2_f": lf["c2_pf"] * 1e-12, "c_pump_f": c_pump,
             "c_core_f": core["c_core"], "r_loc_ohm": core["rv"], "c_loc_f": core["cv"],
             "n": N_DIV}
    for k, v in supply_jitter(work, cells, vdd, fref, a.amp, band, vlock, sloop):
        fig(k, v)
    # 8: the random-jitter budget (model/budget.py), at the slow corner only: the row jitter (and
    # its stretch row) is judged there, and a model run computes nothing it does not use
    if corner == "ss":
        loop = {"icp_a": icp, "kvco_hz_per_v": kvco, "r_ohm": lf["r_kohm"] * 1e3,
                "c1_f": lf["c1_pf"] * 1e-12, "c2_f": lf["c2_pf"] * 1e-12, "c_pump_f": c_pump,
                "c_core_f": core["c_core"], "r_loc_ohm": core["rv"], "c_loc_f": core["cv"],
                "band": band, "vctrl_v": vlock, "amp_code": a.amp, "n": N_DIV}
        try:
            nb = budget.budget(os.path.join(work, "budget"), env("SIGNOFF_HEADER"), cells, vdd,
                               fref, loop, temp_c=float(env("SIGNOFF_TEMP")))
        except budget.ServoRailError as e:      # the pump's servo railed: the run fails (M1)
            fig("servo_rail_margin_v", e.margin_v)
            raise
        if nb.get("missing"):
            log("model: the jitter budget lacks %s: rj_ps is not printed" % ", ".join(nb["missing"]))
        for k in ("rj_ps", "rj_with_ref_ps", "rj_ref_ps", "rj_pump_pfd_ps", "rj_filter_ps",
                  "rj_osc_ps", "rj_div_refrx_ps", "rj_pump_ps", "rj_servo_ps", "rj_pfd_ps",
                  "rj_rloc_ps", "rj_osc_devices_ps", "rj_osc_tuning_ps", "rj_divider_ps",
                  "rj_refrx_ps", "servo_rail_margin_v", "servo_offset_mv", "budget_s"):
            if k in nb and nb[k] is not None and math.isfinite(nb[k]):
                fig(k, nb[k])
        if nb.get("plot") and os.path.exists(nb["plot"]):
            shutil.copy(nb["plot"], os.path.join(work, "phase_noise_by_source.png"))

    # 9: the behavioural cold start with the logic (lock_time), the lock band's curve from the
    # VCTRL points and the KVCO pair
    k1, k2, verr = vco_curve(points + [vlock - DV_KVCO, vlock + DV_KVCO], list(freqs) + list(fk))
    bp = behav_params(f_band, k1, k2, amps, a.amp, icp, lf, c_pump, core, vpre, vdd)
    res = run_behav(bp, work, "behav", fref)
    behav_figures(bp, verr, res)
    if corner == "tt" and abs(fref - 125e6) < 1e3:
        behav.plot_run(os.path.join(work, "behav"), os.path.join(work, "model_lock.png"),
                       "bench model (benches/model.py), behavioural cold start, %s, fref 125 MHz,"
                       " run %s" % (corner, time.strftime("%Y-%m-%d")))
    # 10: R7's cases and S2's, at fref 125 MHz only (run time)
    if abs(fref - 125e6) < 1e3:
        if res["locked"]:
            t_ev = (res["t_rel_us"] + res["lock_us"]) * 1e-6 + EVENT_AFTER_LOCK_S
            for k, v in event_cases(bp, work, t_ev):
                fig(k, v)
        else:
            log("model: the cold start did not lock: R7's and S2's cases cannot start (not ok)")
            for k in ("r7_lost", "r7_hold", "s2"):
                fig(k + "_ok", 0)
    return 0


def band_table(work, cells, vdd, amp, ftarget, table):
    """find_band's table filled to 16 bands (fill_bands), with up to two rounds of two more
    measured bands (extra_bands); prints the fit's error and how many bands were measured."""
    for it in range(2):
        f_band, err = fill_bands(table)
        more = extra_bands(table, err)
        if not more:
            break
        for b, fb in zip(more, band_freqs(work, cells, vdd, amp, ftarget, more,
                                          name="band_fill%d" % it)):
            table[b] = fb
            log("model: band %d at 0.9 V: %.4f GHz (for the band fill)" % (b, fb / 1e9))
    f_band, err = fill_bands(table)
    log("model: band table at 0.9 V (measured %s): %s GHz; 1/f^2 fit error %.3f %%"
        % (sorted(table), " ".join("%.4f" % (x / 1e9) for x in f_band), err * 100))
    fig("band_fit_err_pct", err * 100)
    fig("bands_measured", len(table))
    return f_band


def behav_figures(bp, verr, res):
    """Print the behavioural run's inputs that were fitted here and its figures."""
    fig("model_kvco0_mhz_per_v", bp["kvco_hz_per_v"] / 1e6)
    fig("model_kvco2_mhz_per_v2", bp["kvco2_hz_per_v2"] / 1e6)
    fig("vco_fit_err_mhz", verr / 1e6)
    fig("vpre_v", bp["vpre_v"])
    for k, v in cold_start_figures(res):
        fig(k, v)
    fig("behav_wall_s", res["wall_s"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, subprocess.SubprocessError) as e:
        print("model bench failed: %s" % e, file=sys.stderr)
        sys.exit(1)
