"""The loop bench's phase-step comparison (benches/loop.py, row model_match) on synthetic edges
with a known answer, its oscillator quadratic and REF placement, and model/step.cir's parameters;
the deck itself runs only where ngspice and openvaf are on PATH."""
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import loop  # noqa: E402
import spiloc_meas as sm  # noqa: E402
from spiloc_fit import BenchError  # noqa: E402

FREF = 125e6
T = 1.0 / FREF


def edges(phi_ps, t0=4.5e-9, extra_ref=0):
    """REF edges k T + t0 and FB edges REF + phi(k) (FB lags for phi > 0); extra_ref more REF
    edges at the end with no FB edge (a run that stopped before them)."""
    phi = np.asarray(phi_ps, float) * 1e-12
    ref = t0 + T * np.arange(len(phi) + extra_ref)
    return ref, ref[:len(phi)] + phi


def settle(n, step_ps, static_ps, tau_cycles):
    k = np.arange(n)
    return static_ps + (step_ps - static_ps) * np.exp(-k / tau_cycles)


def nostep(n, static_ps, tau_cycles, start_ps=0.0):
    """A run with no step: the same static error, reached from `start_ps`."""
    k = np.arange(n)
    return static_ps + (start_ps - static_ps) * np.exp(-k / tau_cycles)


def test_identical_runs_give_zero():
    phi0, phi = nostep(40, 30, 6), settle(40, 100, 30, 6)
    r0, f0 = edges(phi0)
    r, f = edges(phi)
    c = loop.step_compare(r0, f0, r, f, r0 + 1e-9, f0 + 1e-9, r + 1e-9, f + 1e-9, FREF)
    assert c["step_error_pct"] == pytest.approx(0, abs=1e-6)
    assert c["cycles"] == 40
    assert c["peak_tr_ps"] == pytest.approx(100, abs=1e-6)     # with the step less without it


def test_static_errors_and_start_up_cancel():
    """Each side's own static error and start-up transient, common to its two runs, cancel: the
    model settling 36 ps away from the transistors compares equal when its step response is."""
    n = 40
    resp = 100 * np.exp(-np.arange(n) / 6)
    t0 = nostep(n, 17, 8, start_ps=-30)                     # transistors: start-up bump, 17 ps static
    m0 = nostep(n, -19, 5)                                   # model: -19 ps static, no bump
    r0, f0 = edges(t0)
    r1, f1 = edges(t0 + resp)
    q0, g0 = edges(m0, t0=5.123e-9)
    q1, g1 = edges(m0 + resp, t0=5.123e-9)
    c = loop.step_compare(r0, f0, r1, f1, q0, g0, q1, g1, FREF)
    assert c["step_error_pct"] == pytest.approx(0, abs=1e-6)
    assert c["end_tr_ps"] == pytest.approx(np.mean(t0[-8:]), abs=1e-6)
    assert c["end_model_ps"] == pytest.approx(np.mean(m0[-8:]), abs=1e-6)


def test_one_cycle_off_gives_its_share_of_the_peak():
    n = 40
    resp = 100 * np.exp(-np.arange(n) / 6)
    base = nostep(n, 30, 6)
    resp_m = resp.copy()
    resp_m[7] += 12.5          # 12.5 ps of a 100 ps peak
    resp_m[20] -= 4.0
    r0, f0 = edges(base)
    r1, f1 = edges(base + resp)
    q0, g0 = edges(base, t0=5.123e-9)                        # the model's own time base
    q1, g1 = edges(base + resp_m, t0=5.123e-9)
    c = loop.step_compare(r0, f0, r1, f1, q0, g0, q1, g1, FREF)
    assert c["step_error_pct"] == pytest.approx(12.5, abs=1e-6)
    assert c["max_diff_ps"] == pytest.approx(12.5, abs=1e-6)
    assert c["worst_cycle"] == 7


def test_the_peak_is_the_transistors_largest_magnitude_with_either_sign():
    n = 30
    resp = -80 * np.exp(-np.arange(n) / 5)                  # REF late: FB leads first
    base = nostep(n, 25, 5)
    r0, f0 = edges(base)
    r1, f1 = edges(base + resp)
    q0, g0 = edges(base)
    q1, g1 = edges(base + resp + 8.0)                        # 8 ps apart everywhere
    c = loop.step_compare(r0, f0, r1, f1, q0, g0, q1, g1, FREF)
    assert c["peak_tr_ps"] == pytest.approx(80, abs=1e-6)
    assert c["step_error_pct"] == pytest.approx(10.0, abs=1e-6)
    assert c["peak_model_ps"] == pytest.approx(72, abs=1e-6)


def test_cycles_stop_at_the_shorter_run_and_ref_edges_past_fb_are_left_out():
    phi, phi0 = settle(40, 100, 30, 6), nostep(40, 30, 6)
    r, f = edges(phi, extra_ref=2)              # the last two REF edges have no FB edge
    r0, f0 = edges(phi0)
    rm, fm = edges(phi[:33])
    rm0, fm0 = edges(phi0[:35])
    c = loop.step_compare(r0, f0, r, f, rm0, fm0, rm, fm, FREF)
    assert c["cycles"] == 33
    assert c["step_error_pct"] == pytest.approx(0, abs=1e-6)
    assert len(loop.cycle_errors(r, f, FREF)) == 40


def test_cycle_errors_sign_follows_spiloc_meas():
    r, f = edges([20, -15, 5] + [0] * 20)
    phi = loop.cycle_errors(r, f, FREF)
    assert phi[:3] * 1e12 == pytest.approx([20, -15, 5], abs=1e-6)
    assert phi[:3] == pytest.approx(sm.phase_errors(r[:3], f), abs=1e-18)


def test_too_few_cycles_are_refused():
    r, f = edges(settle(10, 100, 30, 3))
    with pytest.raises(BenchError, match="cycles to compare"):
        loop.step_compare(r, f, r, f, r, f, r, f, FREF)


def test_irregular_ref_edges_are_refused():
    r, f = edges(settle(30, 100, 30, 6))
    r = r.copy()
    r[5:] += 0.2e-9
    with pytest.raises(BenchError, match="1/fref"):
        loop.cycle_errors(r, f, FREF)


def test_an_error_beyond_a_quarter_period_is_refused():
    phi = settle(30, 100, 30, 6)
    phi[12] = 2500.0                             # 2.5 ns: not near lock
    r, f = edges(phi)
    with pytest.raises(BenchError, match="not near lock"):
        loop.cycle_errors(r, f, FREF)


def test_a_first_ref_edge_far_before_fb_is_refused():
    r, f = edges(settle(30, 100, 30, 6))
    with pytest.raises(BenchError, match="no FB edge"):
        loop.cycle_errors(np.concatenate([[r[0] - T], r]), f, FREF)


def test_oscillator_quadratic_recovers_a_known_curve():
    pts = [0.5, 0.7, 0.9, 1.1, 1.3]
    f = lambda v: 4.0e9 + 105e6 * (v - 1.0) - 50e6 * (v - 1.0) ** 2   # noqa: E731
    f0, k1, k2 = loop.osc_quadratic(pts, [f(v) for v in pts], 1.03)
    assert f0 == pytest.approx(f(1.03), rel=1e-12)
    assert k1 == pytest.approx(105e6 - 2 * 50e6 * 0.03, rel=1e-9)
    assert k2 == pytest.approx(-50e6, rel=1e-9)


def test_oscillator_quadratic_uses_the_three_points_around_the_preset():
    pts = [0.5, 0.7, 0.9, 1.1, 1.3]
    freqs = [3.0e9, 3.9e9, 4.0e9, 4.1e9, 4.2e9]   # the first point is far off the curve
    f0, k1, k2 = loop.osc_quadratic(pts, freqs, 1.2)
    assert (f0, k1, k2) == pytest.approx((4.15e9, 500e6, 0.0), rel=1e-9, abs=1e-3)
    f0, k1, k2 = loop.osc_quadratic(pts, freqs, 0.4)       # below the points: the first three
    assert k2 != pytest.approx(0.0)


def test_oscillator_quadratic_refuses_a_falling_gain():
    with pytest.raises(BenchError):
        loop.osc_quadratic([0.7, 0.9, 1.1], [4.1e9, 4.0e9, 3.9e9], 0.9)


def test_ref_delay_places_ref_early_by_the_step():
    tr = loop.REF_EDGE_10_90 / 0.8
    fb = [4.56e-9, 12.555e-9]
    td0 = loop.ref_delay(fb, T, tr, 0.0)
    td1 = loop.ref_delay(fb, T, tr, 100e-12)
    assert td0 + tr / 2 == pytest.approx(fb[1] - T, abs=1e-18)
    assert td0 - td1 == pytest.approx(100e-12, abs=1e-18)
    # a crossing that would fall before t = 0 goes one period later
    assert loop.ref_delay([0.1e-9, 8.1e-9], T, tr, 0.0) == pytest.approx(0.1e-9 - tr / 2 + T)
    with pytest.raises(BenchError):
        loop.ref_delay([4e-9], T, tr, 0.0)


FIT = {"fosc_ghz": 4.0004, "kvco_mhz_per_v": 104.3, "kvco2_mhz_per_v2": -48.8, "icp_ua": 204.0,
       "dicp_ua": -0.8, "ileak_na": 0.0, "r_kohm": 19.24, "c1_pf": 29.41, "c2_pf": 0.212,
       "c_pump_pf": 0.071, "c_core_pf": 0.045, "rv_kohm": 1.81, "cv_pf": 0.73}


def test_every_value_the_bench_writes_is_a_param_of_step_cir():
    behav = loop.behav                                  # model/behav.py, as the bench imports it
    values = loop.step_values(FIT, 1.8, FREF, 3, 0.94, 7, 1.033, 2e-9)
    values.update(en=1, tref0=4.5e-9, tstop=330e-9)
    with open(loop.STEP_CIR) as f:
        text = behav.fill_params(f.read(), values)     # raises unless each is there once
    assert ".param icp = 0.000204 " in text
    assert ".param en = 1 " in text


@pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("openvaf")),
                    reason="ngspice and openvaf are needed to run model/step.cir")
def test_step_cir_runs_and_settles(tmp_path):
    """The behavioural step at tt-like figures: REF's first edge where it was placed, the phase
    error starting at the 100 ps step and inside the 50 ps lock window over the last 8 cycles."""
    behav = loop.behav
    work = str(tmp_path)
    behav.compile_va(work)
    values = loop.step_values(FIT, 1.8, FREF, 3, 0.94, 7, 1.033, 2e-9)
    d = loop.run_step(work, dict(values, en=0, tref0=15.6e-9, tstop=15.6e-9), "open")
    fb_open = sm.crossings(d["time"], d["v(fbm)"], 0.9, rising=True)
    tr = loop.REF_EDGE_10_90 / 0.8
    td = loop.ref_delay(fb_open, T, tr, 100e-12)
    d = loop.run_step(work, dict(values, en=1, tref0=td + tr / 2, tstop=td + 40 * T + 0.5e-9), "closed")
    ref = sm.crossings(d["time"], d["v(ref)"], 0.9, rising=True)
    assert ref[0] == pytest.approx(td + tr / 2, abs=0.5e-12)
    phi = loop.cycle_errors(ref, sm.crossings(d["time"], d["v(fbm)"], 0.9, rising=True), FREF) * 1e12
    assert phi[0] == pytest.approx(100, abs=5)
    assert np.max(np.abs(phi[-8:])) < 50


def test_logged_figure_reads_one_value_and_refuses_others(tmp_path):
    p = tmp_path / "pump.log"
    p.write_text("Circuit: x\ni_idle = -1.32681e-12\nc_pump = 7.1e-14\n")
    assert loop.logged_figure(str(p), "i_idle") == pytest.approx(-1.32681e-12)
    p.write_text("i_idle = 1e-12\ni_idle = 2e-12\n")
    with pytest.raises(BenchError):
        loop.logged_figure(str(p), "i_idle")
    p.write_text("i_idle = nan\n")
    with pytest.raises(BenchError):
        loop.logged_figure(str(p), "i_idle")


# --------------------------------------------------------------------------- settling times (M5)

def test_settle_time_of_an_exponential_is_tau_ln_of_step_over_limit():
    """100 ps decaying with 6 cycles: below 10 ps after 6 ln 10 = 13.8 cycles (interpolation in
    |r| between cycles 13 and 14 reads within a tenth of a cycle)."""
    r = 100e-12 * np.exp(-np.arange(40) / 6)
    assert loop.settle_time(r, T) / T == pytest.approx(6 * np.log(10), abs=0.1)


def test_settle_time_interpolates_between_the_cycles_around_the_limit():
    r = np.array([100, 50, 20, 12, 8, 4, 2, 1, 0.5, 0.2]) * 1e-12
    assert loop.settle_time(r, T) == pytest.approx(3.5 * T, rel=1e-9)    # 12 -> 8 ps: halfway


def test_settle_time_waits_for_a_late_excursion_and_takes_either_sign():
    """An undershoot past -10 ps after the first crossing counts: the time is the last one."""
    r = np.array([100, 40, 5, -15, -10, -6, -2, 0, 1, 0]) * 1e-12
    assert loop.settle_time(r, T) == pytest.approx(4 * T, rel=1e-9)    # -10 ps is not below: cycle 4
    r[4] = -14e-12
    assert loop.settle_time(r, T) == pytest.approx((4 + 4 / 8) * T, rel=1e-9)


def test_a_response_never_below_the_limit_gives_nan_not_zero():
    r = 100e-12 * np.exp(-np.arange(25) / 30)      # 43 ps at the last cycle
    assert np.isnan(loop.settle_time(r, T))
    r = np.array([100, 50, 20, 8, 5, 3, 12]) * 1e-12    # back above the limit at the end
    assert np.isnan(loop.settle_time(r, T))


def test_a_response_below_the_limit_throughout_settles_at_zero():
    assert loop.settle_time(np.array([5, 3, -2, 1]) * 1e-12, T) == 0.0


def test_settle_time_refuses_empty_or_non_finite_responses():
    with pytest.raises(BenchError):
        loop.settle_time([], T)
    with pytest.raises(BenchError):
        loop.settle_time(np.array([100, np.nan, 1]) * 1e-12, T)


def test_a_forty_percent_bandwidth_error_within_the_step_error_shows_in_the_settling_time():
    """Review M5's case: the model's response decays 40 % faster (bandwidth 1.4 times) with the
    same 100 ps start; step_error_pct stays under the 20 % row while the settling times part
    by 1/1.4 - 1 = -29 %."""
    n = 40
    k = np.arange(n)
    base = nostep(n, 30, 6)
    resp_tr = 100 * np.exp(-k / 6)
    resp_m = 100 * np.exp(-k * 1.4 / 6)
    r0, f0 = edges(base)
    r1, f1 = edges(base + resp_tr)
    q0, g0 = edges(base, t0=5.123e-9)
    q1, g1 = edges(base + resp_m, t0=5.123e-9)
    c = loop.step_compare(r0, f0, r1, f1, q0, g0, q1, g1, FREF)
    assert c["step_error_pct"] < 20
    assert c["settle_tr_ns"] == pytest.approx(6 * np.log(10) * T * 1e9, rel=0.01)
    assert c["settle_model_ns"] == pytest.approx(6 / 1.4 * np.log(10) * T * 1e9, rel=0.01)
    assert c["settle_error_pct"] == pytest.approx(100 * (1 / 1.4 - 1), abs=1.5)


def test_step_compare_gives_nan_settling_when_a_side_has_not_settled():
    n = 30
    k = np.arange(n)
    base = nostep(n, 30, 6)
    r0, f0 = edges(base)
    r1, f1 = edges(base + 100 * np.exp(-k / 6))
    q0, g0 = edges(base)
    q1, g1 = edges(base + 100 * np.exp(-k / 20))             # 23 ps at the last cycle
    c = loop.step_compare(r0, f0, r1, f1, q0, g0, q1, g1, FREF)
    assert np.isfinite(c["settle_tr_ns"])
    assert np.isnan(c["settle_model_ns"])
    assert np.isnan(c["settle_error_pct"])


def test_fall_time_is_the_first_crossing_and_ignores_a_later_undershoot():
    """bench loop's tt shape (run of 2026-12-23): down through 10 ps, then an undershoot of
    -17 ps that outlasts the record: the settling time is nan, the first fall is not."""
    r = np.array([100, 80, 50, 20, 12, 8, -5, -12, -17, -16, -15]) * 1e-12
    assert loop.fall_time(r, T) == pytest.approx(4.5 * T, rel=1e-9)       # 12 -> 8 ps: halfway
    assert np.isnan(loop.settle_time(r, T))


def test_fall_time_nan_when_never_below_and_zero_when_below_at_once():
    assert np.isnan(loop.fall_time(np.full(30, 25e-12), T))
    assert loop.fall_time(np.array([5, 50, 3]) * 1e-12, T) == 0.0
    with pytest.raises(BenchError):
        loop.fall_time(np.array([100, np.inf]) * 1e-12, T)


def test_fall_time_tells_a_forty_percent_bandwidth_error():
    k = np.arange(40)
    base = nostep(40, 30, 6)
    r0, f0 = edges(base)
    r1, f1 = edges(base + 100 * np.exp(-k / 6))
    q0, g0 = edges(base)
    q1, g1 = edges(base + 100 * np.exp(-k * 1.4 / 6))
    c = loop.step_compare(r0, f0, r1, f1, q0, g0, q1, g1, FREF)
    assert c["step_error_pct"] < 20
    assert c["fall_error_pct"] == pytest.approx(100 * (1 / 1.4 - 1), abs=1.5)
    assert np.isnan(loop.rel_pct(float("nan"), 1.0))
    assert np.isnan(loop.rel_pct(1.0, 0.0))
