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


# --------------------------------------------------------------------------- acquisition

def test_acquisition_settling_record_locks_where_the_phase_meets_30ps():
    # +5 ps settled, a 300 ps tail with tau 300 ns: the period meets 100 ppm (slope 1e-4) from
    # tau ln 10 = 691 ns, the phase meets 30 ps from tau ln 12 = 745 ns: the later one counts
    tau = 300e-9
    ref, fb = edges(300, lambda t: 5e-12 + 300e-12 * np.exp(-t / tau))
    a = pump.acquisition(ref, fb, FREF)
    assert a["first"] is not None and a["end_locked"]
    assert a["acq"] == pytest.approx(tau * math.log(12), abs=T)
    assert abs(fb[a["first"]] - ref[a["first"]]) <= pump.ACQ_PHASE_MAX
    assert abs(fb[a["first"] - 1] - ref[a["first"] - 1]) > pump.ACQ_PHASE_MAX
    pump.judge_acquisition(a, "test")


def test_acquisition_counts_from_the_start():
    ref, fb = edges(100, lambda t: np.full_like(t, 3e-12))
    a = pump.acquisition(ref, fb, FREF, t_start=0.5e-9)
    assert a["first"] == 0
    assert a["acq"] == pytest.approx(ref[0] - 0.5e-9)


def test_acquisition_never_locks_with_fb_fast():
    # FB 1 % fast all through: the error slips through whole periods and never rests
    ref = 1e-9 + T * np.arange(400)
    fb = 1e-9 + T / 1.01 * np.arange(404)
    a = pump.acquisition(ref, fb, FREF)
    assert a["first"] is None and not a["end_locked"]
    with pytest.raises(pump.BenchError, match="not locked in"):
        pump.judge_acquisition(a, "test")


def test_acquisition_phase_within_30ps_but_period_off_is_not_lock():
    # a triangle of +-24 ps, 1.6 ps a cycle (200 ppm of the period): every error meets 30 ps,
    # no FB period meets 100 ppm
    k = np.arange(300)
    tri = 24e-12 - 1.6e-12 * np.abs((k % 60) - 30)
    ref = 1e-9 + T * k
    fb = ref + tri
    a = pump.acquisition(ref, fb, FREF)
    assert np.all(np.abs(a["err"]) <= pump.ACQ_PHASE_MAX)
    assert np.all(np.abs(a["ppm"]) >= 199)
    assert a["first"] is None
    with pytest.raises(pump.BenchError):
        pump.judge_acquisition(a, "test")


def test_acquisition_needs_eight_cycles_in_a_row():
    # seven locked cycles, one at 40 ps, then locked for good: lock counts from after the break
    err = np.full(60, 2e-12)
    err[:10] = 200e-12
    err[17] = 40e-12
    ref = 1e-9 + T * np.arange(60)
    a = pump.acquisition(ref, ref + err, FREF)
    assert a["first"] == 18


def test_acquisition_lost_again_fails():
    err = np.full(100, 2e-12)
    err[80:] = 100e-12 * np.arange(1, 21)
    ref = 1e-9 + T * np.arange(100)
    a = pump.acquisition(ref, ref + err, FREF)
    assert a["first"] == 0 and not a["end_locked"]
    with pytest.raises(pump.BenchError, match="not at the end"):
        pump.judge_acquisition(a, "test")


def test_acquisition_ignores_a_ref_edge_whose_fb_edge_fell_past_the_end():
    ref = 1e-9 + T * np.arange(50)
    fb = ref[:-1] + 5e-12            # the last FB edge (5 ps after the last REF edge) is not there
    a = pump.acquisition(ref, fb, FREF)
    assert a["end_locked"] and a["n"] == 48


def test_fb_edges_from_phase():
    # ph grows 0.01 x 32 cycles a REF period (1 % fast): x = 1.01 fref t - fref t_mid passes
    # whole numbers k at t = (k / fref + t_mid) / 1.01
    t_mid = 1.2e-9
    t = np.linspace(0, 200 * T, 20001)
    ph = 0.32 * FREF * t
    e = pump.fb_edges_from_phase(t, ph, FREF, t_mid)
    k = np.arange(math.ceil(-FREF * t_mid), math.floor(1.01 * FREF * t[-1] - FREF * t_mid) + 1)
    assert np.allclose(e, (k / FREF + t_mid) / 1.01, atol=1e-15, rtol=0)
    with pytest.raises(sm.MeasureError):
        pump.fb_edges_from_phase(t, -2 * 32 * FREF * t, FREF, t_mid)


def test_settle_time_of_an_exponential():
    # x = 5 mV e^(-t / 1 us) about 1.1 V: within 1 mV of its end from ln 5 us = 1.61 us
    t = np.linspace(0, 8e-6, 80001)
    x = 1.1 + 5e-3 * np.exp(-t / 1e-6)
    ts, end, first, left = pump.settle_time(t, x, 0.0, 8e-6, FREF, 1e-3)
    assert left < 1e-5
    assert end == pytest.approx(1.1 + 5e-3 * math.exp(-8), abs=1e-5)
    assert ts == pytest.approx(1e-6 * math.log(5), abs=2 * T)
    assert first == pytest.approx(1.105, abs=1e-4)


def test_settle_time_still_moving():
    # 5 mV e^(-t / 3 us) read over 2 us: within 1 mV of its own end value from about 1 us, but its
    # slope at the end (0.86 mV/us) leaves up to 2.6 mV to go with modes up to 3 us: not settled
    t = np.linspace(0, 2e-6, 20001)
    x = 1.1 + 5e-3 * np.exp(-t / 3e-6)
    ts, end, first, left = pump.settle_time(t, x, 0.0, 2e-6, FREF, 1e-3)
    assert ts is None
    assert left == pytest.approx(5e-3 / 3e-6 * math.exp(-2 / 3) * pump.TAU_MAX, rel=0.05)
