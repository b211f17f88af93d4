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

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def record(name):
    """The end of a record of bench pump (tests/cases/pump_edges.py): REF edges and FB edges."""
    d = np.loadtxt(os.path.join(CASES, name), comments="#", skiprows=2)
    return d[:, 0], d[:, 0] + d[:, 1] * 1e-12


def test_settled_phase_exponential_tail_settled():
    # FB 12 ps late when settled, a -30 ps tail with a 270 ns time constant, 400 cycles (3.2 us)
    ref, fb = edges(400, lambda t: 12e-12 - 30e-12 * np.exp(-t / 270e-9))
    r = pump.settled_phase(ref, fb)
    assert r["spe"] == pytest.approx(12e-12, abs=0.01e-12)
    assert r["left_max"] < 0.01e-12
    pump.judge_settled(r)


def test_settled_phase_negative_and_settled():
    ref, fb = edges(100, lambda t: np.full_like(t, -7.5e-12))
    r = pump.settled_phase(ref, fb)
    assert r["spe"] == pytest.approx(-7.5e-12, abs=0.01e-12)
    assert r["left_max"] == pytest.approx(0, abs=1e-16)
    assert r["last_span"] == pytest.approx(0, abs=1e-16)
    pump.judge_settled(r)


def test_settled_phase_still_moving_is_not_judged():
    # the last cycles still hold 2.5 ps of a 400 ns tail: its slope at the end (6 ps/us) allows
    # up to 19 ps still to go with modes up to 3 us, so the bench runs the point again
    ref, fb = edges(140, lambda t: 3e-12 + 40e-12 * np.exp(-t / 400e-9))
    r = pump.settled_phase(ref, fb)
    slope = -40e-12 / 400e-9 * np.exp(-ref[-pump.N_DRIFT:] / 400e-9).mean()
    assert r["left_max"] == pytest.approx(abs(slope) * pump.TAU_MAX, rel=0.05)
    with pytest.raises(pump.NotSettled):
        pump.judge_settled(r)


def test_settled_phase_allows_share_of_error():
    # 2 ps plus 5 % of the settled error: a slope that leaves 2.4 ps passes at -10 ps, not at -1 ps
    for spe, ok in ((-10e-12, True), (-1e-12, False)):
        slope = 2.4e-12 / pump.TAU_MAX
        ref, fb = edges(100, lambda t: spe + slope * (t - t[-1]))
        r = pump.settled_phase(ref, fb)
        if ok:
            pump.judge_settled(r)
        else:
            with pytest.raises(pump.NotSettled):
                pump.judge_settled(r)


def test_scattered_record_fails_whatever_its_slope():
    # +-3 ps alternating about a flat mean: not a settled loop; the run fails (BenchError), and is
    # not run again as a record still settling would be
    ref, fb = edges(100, lambda t: 4e-12 + 3e-12 * (-1.0) ** np.arange(len(t)))
    r = pump.settled_phase(ref, fb)
    assert r["rms"] == pytest.approx(3e-12, rel=0.01)
    with pytest.raises(pump.BenchError) as exc:
        pump.judge_settled(r)
    assert not isinstance(exc.value, pump.NotSettled)


def test_settled_phase_needs_edges():
    ref, fb = edges(pump.N_DRIFT - 1, lambda t: np.zeros_like(t))
    with pytest.raises(sm.MeasureError):
        pump.settled_phase(ref, fb)


def test_settled_record_with_steps_is_read_at_its_end():
    # the end of bench pump's own record (tests/cases/pump_edges.py): sample 7 at 0.9 V, tt. Its errors step
    # by hundredths of a ps to the end; the earlier tail fit read -3.97 ps still to go here and
    # failed the run. Read at its end, it is judged: the mean of the last 8 errors
    ref, fb = record("pump_tt_s7_v09.edges")
    r = pump.settled_phase(ref, fb)
    err = fb - ref
    assert r["spe"] == pytest.approx(np.mean(err[-8:]), abs=1e-16)
    assert r["spe"] == pytest.approx(2.461e-12, abs=0.005e-12)
    assert r["left_max"] < 0.5e-12
    pump.judge_settled(r)


def test_record_still_moving_at_its_end_is_not_judged():
    # the end of bench pump's own record: sample 1 at 1.4 V, tt; its errors fall 0.28 ps over the last 32
    # cycles, so it is not judged on 200 cycles (the bench runs it again for LONG_CYCLES)
    ref, fb = record("pump_tt_s1_v14.edges")
    r = pump.settled_phase(ref, fb)
    assert r["left_max"] > 2.5e-12
    with pytest.raises(pump.NotSettled):
        pump.judge_settled(r)


def test_loop_point_runs_again_only_when_not_settled(tmp_path):
    runs = []

    def run(name, out, cycles):
        runs.append((name, cycles))

    def measure_settles_late(out):
        if "_long" not in out:
            raise pump.NotSettled("not settled")
        return "long record"

    assert pump.loop_point(run, measure_settles_late, str(tmp_path), 1.4) == "long record"
    assert runs == [("loop_v14", pump.RUN_CYCLES), ("loop_v14_long", pump.LONG_CYCLES)]
    runs.clear()
    assert pump.loop_point(run, lambda out: "first record", str(tmp_path), 0.4) == "first record"
    assert runs == [("loop_v04", pump.RUN_CYCLES)]


def test_loop_point_fails_when_the_long_record_still_moves(tmp_path):
    def never(out):
        raise pump.NotSettled("not settled")

    with pytest.raises(pump.BenchError, match="%d cycles" % pump.LONG_CYCLES) as exc:
        pump.loop_point(lambda *a: None, never, str(tmp_path), 0.9)
    assert not isinstance(exc.value, pump.NotSettled)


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
