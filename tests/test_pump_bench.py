"""Tests of the pure-Python measurements of benches/pump.py, on signals with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pump  # noqa: E402
import spiloc_meas as sm  # noqa: E402

FREF = 125e6
T = 1 / FREF


def edges(n, err_of_t):
    ref = 1e-9 + T * np.arange(n)
    return ref, ref + err_of_t(ref)


# --------------------------------------------------------------------------- settled phase

def test_settled_phase_exponential_tail():
    # FB 12 ps late when settled, a -30 ps tail with a 270 ns time constant on top
    ref, fb = edges(140, lambda t: 12e-12 - 30e-12 * np.exp(-t / 270e-9))
    r = pump.settled_phase(ref, fb, 300e-9)
    assert r["spe"] == pytest.approx(12e-12, abs=0.05e-12)
    assert r["tau"] == pytest.approx(270e-9, rel=0.05)
    assert r["rms"] < 0.01e-12


def test_settled_phase_negative_and_settled():
    ref, fb = edges(100, lambda t: np.full_like(t, -7.5e-12))
    r = pump.settled_phase(ref, fb, 200e-9)
    assert r["spe"] == pytest.approx(-7.5e-12, abs=0.01e-12)
    assert r["last"] == pytest.approx(-7.5e-12, abs=0.01e-12)


def test_settled_phase_extrapolates_beyond_last_cycles():
    # the last cycles still hold 5 ps of the tail; the fit finds the settled value
    ref, fb = edges(140, lambda t: 3e-12 + 40e-12 * np.exp(-t / 400e-9))
    r = pump.settled_phase(ref, fb, 300e-9)
    assert abs(r["last"] - 3e-12) > 2e-12
    assert r["spe"] == pytest.approx(3e-12, abs=0.1e-12)


def test_settled_phase_needs_edges():
    ref, fb = edges(20, lambda t: np.zeros_like(t))
    with pytest.raises(sm.MeasureError):
        pump.settled_phase(ref, fb, 150e-9)


# --------------------------------------------------------------------------- tone and spur

def pm_signal(beta, f, t, phase=0.3):
    """Phase (rad) of an oscillator phase-modulated at f by beta, with a slow settling tail."""
    return beta * np.sin(2 * np.pi * f * t + phase) + 1e-3 * np.exp(-t / 270e-9) + 0.02 * t / 1e-6


@pytest.mark.parametrize("beta", [1e-4, 3.3e-3, 0.02])
def test_tone_recovers_beta_on_uneven_steps(beta):
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([[0, 1.2e-6], rng.uniform(0, 1.2e-6, 20000)]))
    phi = pm_signal(beta, FREF, t)
    t_to = 1e-9 + 140 * T
    got = pump.tone(t, phi, FREF, t_to - 32 * T, t_to)
    assert got == pytest.approx(beta, rel=0.01)
    spur = 20 * math.log10(got / 2)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.1)


def test_tone_ripple_to_beta_agrees():
    # VCTRL ripple of 2 mV peak at fref into KVCO 120 MHz/V: beta = KVCO Vr / fref
    kvco, vr = 120e6, 2e-3
    t = np.linspace(0, 600e-9, 60001)
    v = 0.9 + vr * np.cos(2 * np.pi * FREF * t)
    # phase (output cycles) integrated from VCTRL as in the bench's oscillator
    ph = np.concatenate([[0], np.cumsum(0.5 * (v[1:] + v[:-1] - 1.8) * np.diff(t))]) * kvco
    t_to = 1e-9 + 70 * T
    beta = pump.tone(t, 2 * np.pi * ph, FREF, t_to - 32 * T, t_to)
    ripple = pump.tone(t, v, FREF, t_to - 32 * T, t_to)
    assert ripple == pytest.approx(vr, rel=1e-3)
    assert beta == pytest.approx(kvco * vr / FREF, rel=1e-3)


def test_tone_refuses_partial_periods():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(sm.MeasureError):
        pump.tone(t, np.sin(2 * np.pi * FREF * t), FREF, 0, 10.5 * T)


# --------------------------------------------------------------------------- load fit, band

def test_fit_load_recovers_network():
    f = np.geomspace(1e5, 2e9, 51)
    s = 2j * np.pi * f
    g, ca, rb, cb = 2e-9, 20e-15, 1500.0, 800e-15
    y = g + s * ca + s * cb / (1 + s * rb * cb)
    r = pump.fit_load(f, y)
    assert r["ca"] + sum(c for _, c in r["branches"]) == pytest.approx(ca + cb, rel=0.01)
    big = max(r["branches"], key=lambda b: b[1])
    assert big[1] == pytest.approx(cb, rel=0.05)
    assert big[0] == pytest.approx(rb, rel=0.1)
    assert r["rms_rel"] < 0.01


def test_fit_load_two_branches():
    f = np.geomspace(1e5, 2e9, 51)
    s = 2j * np.pi * f
    y = s * 15e-15 + s * 600e-15 / (1 + s * 600e-15 * 1200) + s * 400e-15 / (1 + s * 400e-15 * 8000)
    r = pump.fit_load(f, y)
    assert r["rms_rel"] < 0.02
    assert r["ca"] + sum(c for _, c in r["branches"]) == pytest.approx(1015e-15, rel=0.01)


def test_band_for_inverse_square():
    # 1/f^2 linear in the code between 4.3 GHz (0) and 3.6 GHz (15)
    x0, x15 = 4.3e9 ** -2, 3.6e9 ** -2
    for code in (0, 5, 7, 15):
        f = (x0 + (x15 - x0) * code / 15) ** -0.5
        assert pump.band_for(4.3e9, 3.6e9, f) == code
