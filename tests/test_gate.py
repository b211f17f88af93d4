"""Tests of bench gate's pulse measurement (benches/gate.py) on three clocks built here, each a
4 GHz differential clock at VDD = 1.8 V with 30 ps linear edges, 5 ps steps, 2 ns long:
  clean  every pulse whole, 125 ps at mid-rail (the shortest 1.0 half period)
  runt   as clean, but CLKP's 4th high pulse peaks at 0.6 VDD: it crosses mid-rail and not 90 %,
         so pulse_frac must be 0
  dip    as clean, but CLKP's 4th high pulse dips to 0.6 VDD for 20 ps midway: it never crosses
         mid-rail, so it is no pulse and pulse_frac stays 1.0
No ngspice, no files (the clocks are a few lines of numpy, kept out of tests/cases/ for its size).

Run from the project root: python3 -m pytest -q tests/test_gate.py
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import gate  # noqa: E402
import spiloc_meas as sm  # noqa: E402

VDD, HALF = 1.8, 125e-12
F, EDGE, STEP, T_END = 4e9, 30e-12, 5e-12, 2e-9


def clock(t, phase=0.0):
    """A trapezoid clock, 50 % duty, rising through mid-rail at k/F + phase."""
    per = 1.0 / F
    x = (t - phase) % per
    lvl = np.clip((x + EDGE / 2) / EDGE, 0, 1) - np.clip((x - per / 2 + EDGE / 2) / EDGE, 0, 1)
    lvl = np.where(x > per - EDGE / 2, (x - per + EDGE / 2) / EDGE, lvl)   # the next rising edge
    return VDD * lvl


def load(name):
    t = np.arange(0, T_END + STEP / 2, STEP)
    p, n = clock(t, 0.1e-9), clock(t, 0.1e-9 + 0.5 / F)
    k0 = 0.1e-9 + 3 / F                              # CLKP's 4th high pulse
    if name == "runt":
        m = (t > k0 - EDGE) & (t < k0 + 0.5 / F + EDGE)
        p[m] = np.minimum(p[m], 0.6 * VDD)
    elif name == "dip":
        m = (t > k0 + 0.25 / F - 10e-12) & (t < k0 + 0.25 / F + 10e-12)
        p[m] = 0.6 * VDD
    return t, [p, n]


def test_clean_clock_is_whole():
    t, sig = load("clean")
    frac, n = gate.pulse_frac(t, sig, VDD, HALF, 0, t[-1])
    assert n > 20
    assert frac == pytest.approx(1.0, abs=0.01)
    for a, b, high, ext, whole in gate.pulses(t, sig[0], VDD):
        assert whole
        assert (b - a) == pytest.approx(HALF, abs=1e-12)


def test_runt_that_crosses_mid_rail_counts_zero():
    t, sig = load("runt")
    frac, n = gate.pulse_frac(t, sig, VDD, HALF, 0, t[-1])
    assert frac == 0.0
    runts = [p for p in gate.pulses(t, sig[0], VDD) if not p[4]]
    assert len(runts) == 1
    a, b, high, ext, whole = runts[0]
    assert high and ext == pytest.approx(0.6, abs=0.01)


def test_runt_outside_the_window_is_not_counted():
    t, sig = load("runt")
    runt = [p for p in gate.pulses(t, sig[0], VDD) if not p[4]][0]
    frac, n = gate.pulse_frac(t, sig, VDD, HALF, runt[1] + 0.3e-9, t[-1])
    assert n > 0 and frac == pytest.approx(1.0, abs=0.01)


def test_dip_that_does_not_cross_is_no_pulse():
    t, sig = load("dip")
    frac, n = gate.pulse_frac(t, sig, VDD, HALF, 0, t[-1])
    assert frac == pytest.approx(1.0, abs=0.01)
    tc, clean = load("clean")
    assert gate.crossings(t, sig[0], VDD, 0, t[-1]) == gate.crossings(tc, clean[0], VDD, 0, tc[-1])


def test_static_levels_are_not_pulses():
    t = np.linspace(0, 1e-9, 201)
    assert gate.pulses(t, np.full_like(t, VDD), VDD) == []
    step = np.where(t > 0.5e-9, VDD, 0.0)
    assert gate.pulses(t, step, VDD) == []
    assert gate.crossings(t, step, VDD, 0, 1e-9) == 1


def test_short_whole_pulse_counts_its_width():
    t = np.linspace(0, 1e-9, 2001)
    v = np.where((t > 0.4e-9) & (t < 0.45e-9), VDD, 0.0)      # 50 ps, full swing
    frac, n = gate.pulse_frac(t, [v], VDD, HALF, 0, 1e-9)
    assert n == 1 and frac == pytest.approx(0.4, abs=0.01)


def test_unequal_lengths_fail():
    with pytest.raises(sm.MeasureError):
        gate.pulses(np.arange(5.0), np.arange(4.0), VDD)
