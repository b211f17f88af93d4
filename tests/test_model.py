"""The model bench's own parsing and fitting (benches/model.py), without running ngspice."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from spiloc_fit import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def core_y_t(f, ccore, rv, cv):
    w = 2 * np.pi * f
    t = 1 / (1 + 1j * w * rv * cv)
    y = 1j * w * ccore + (1 - t) / rv
    return y, t


def test_core_fit_recovers_a_known_network():
    f = np.logspace(5, np.log10(3e8), 71)
    y, t = core_y_t(f, 0.05e-12, 2.0e3, 0.8e-12)
    ccore, rv, cv, err = model.fit_core_input(f, y, t)
    assert ccore == pytest.approx(0.05e-12, rel=1e-6)
    assert rv == pytest.approx(2.0e3, rel=1e-6)
    assert cv == pytest.approx(0.8e-12, rel=1e-6)
    assert err < 1e-9


def test_core_fit_with_the_varactors_on_the_pin():
    f = np.logspace(5, np.log10(3e8), 71)
    y = 1j * 2 * np.pi * f * 0.3e-12
    ccore, rv, cv, err = model.fit_core_input(f, y, np.ones_like(f) + 0j)
    assert (ccore, rv) == (0.0, 1.0)
    assert cv == pytest.approx(0.3e-12, rel=1e-9)


def test_core_fit_refuses_a_negative_conductance():
    f = np.logspace(5, np.log10(3e8), 71)
    y, t = core_y_t(f, 0.05e-12, 2.0e3, 0.8e-12)
    with pytest.raises(BenchError):
        model.fit_core_input(f, 1j * y.imag - 3 * y.real, t)


def test_varactor_node_found_behind_a_local_network(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt spiloc_lf VCTRL VSS\nXM1 a g a VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
                 ".subckt spiloc_vco_core VDD VSS TP TN VCTRL VB_VAR\n"
                 "XR1 VCTRL VVAR VSS sky130_fd_pr__res_high_po_1p41 l=8.5 $ series R\n"
                 "XMVP1 VVAR GP1 VVAR VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=4 $ varactor\n"
                 "XMVN1 VVAR GN1\n+ VVAR VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 m=4\n"
                 "XMSP0 DP0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 $ switch\n"
                 ".ends spiloc_vco_core\n")
    assert model.varactor_node(str(p)) == "vvar"


def test_varactor_node_refuses_two_nodes_or_none(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt spiloc_vco_core A B\nXM1 n1 g n1 VSS sky130_fd_pr__nfet_01v8\n"
                 "XM2 n2 g n2 VSS sky130_fd_pr__nfet_01v8\n.ends\n")
    with pytest.raises(BenchError):
        model.varactor_node(str(p))
    p.write_text(".subckt spiloc_bias A B\n.ends\n")
    with pytest.raises(BenchError):
        model.varactor_node(str(p))


def test_figures_wants_each_name_once():
    text = "pk = 1.2 at= 3e6\nbw_mhz = 2.83\npeaking_db = 1.1e+00\npeaking_db = 1.2\n"
    assert model.figures(text, ["bw_mhz"]) == {"bw_mhz": 2.83}
    with pytest.raises(BenchError):
        model.figures(text, ["peaking_db"])
    with pytest.raises(BenchError):
        model.figures(text, ["fc_mhz"])


def test_read_ac_two_complex_vectors():
    f, (y, t) = model.read_ac(os.path.join(CASES, "model_core_ac.tab"), 2)
    assert len(f) == 12 and f[0] == pytest.approx(1e5)
    assert y[0] == pytest.approx(5.107152e-10 + 1.845842e-07j)
    assert t[-1] == pytest.approx(1.0 + 0j)


def test_read_ac_refuses_a_short_row(tmp_path):
    p = tmp_path / "bad.txt"
    p.write_text(" frequency ycore ycore\n 1e5 1 2\n 2e5 1\n")
    with pytest.raises(BenchError):
        model.read_ac(str(p), 1)


def test_phase_cir_has_every_parameter_the_bench_writes():
    with open(model.PHASE_CIR) as f:
        text = f.read()
    for name in ("icp", "kvco", "r", "c1", "c2", "cpump", "ccore", "rv", "cv", "n"):
        assert "\n.param %s " % name in text


def test_find_band_brackets_and_picks_the_nearer(monkeypatch):
    # a tank whose 1/f^2 is linear in the band code but for an MSB step: 4.40 .. 3.65 GHz
    def f_of(b):
        return 1 / np.sqrt(1 / 4.40e9 ** 2 + b * 2.6e-21 + (1.5e-21 if b >= 8 else 0))
    calls = []

    def fake_band_freqs(work, cells, vdd, amp, fhint, bands, name):
        calls.append(list(bands))
        return [f_of(b) for b in bands]
    monkeypatch.setattr(model, "band_freqs", fake_band_freqs)
    for target in (3.70e9, 3.9e9, 4.0e9, 4.1e9, 4.35e9):
        calls.clear()
        band, table, ok = model.find_band("w", "c", 1.8, 8, target)
        best = min(range(16), key=lambda b: abs(f_of(b) - target))
        assert ok and band == best
        assert sum(len(c) for c in calls) <= 7
    band, table, ok = model.find_band("w", "c", 1.8, 8, 4.8e9)
    assert not ok and band == 0
    band, table, ok = model.find_band("w", "c", 1.8, 8, 3.2e9)
    assert not ok and band == 15


# --------------------------------------------------------------------------- the behavioural part

def bank(b, msb=0.0):
    """A binary bank: 1/f^2 linear in the band code, with an optional extra step at the MSB."""
    return 1 / np.sqrt(1 / 4.40e9 ** 2 + b * 2.6e-21 + (msb if b >= 8 else 0.0))


def test_fill_bands_keeps_measured_and_fills_an_even_bank_exactly():
    table = {b: bank(b) for b in (0, 6, 7, 15)}
    f, err = model.fill_bands(table)
    assert len(f) == 16 and err < 1e-9
    for b in range(16):
        assert f[b] == pytest.approx(bank(b), rel=1e-9)
    for b in table:
        assert f[b] == table[b]


def test_fill_bands_reports_an_uneven_bank_and_runs_through_every_measured_band():
    table = {b: bank(b, msb=1.5e-21) for b in (0, 7, 8, 15)}
    f, err = model.fill_bands(table)
    assert err > model.BAND_FIT_TOL           # the MSB step is 0.6 of a band step: seen
    assert all(f[b] == table[b] for b in table)
    assert all(np.diff(f) < 0)
    # bands between measured neighbours sit between them
    assert table[0] > f[3] > table[7] and table[8] > f[11] > table[15]


def test_fill_bands_refuses_a_table_without_its_ends_or_one_that_rises():
    with pytest.raises(BenchError):
        model.fill_bands({0: 4.4e9, 7: 4.0e9})
    with pytest.raises(BenchError):
        model.fill_bands({0: 4.4e9, 7: 3.6e9, 8: 3.9e9, 15: 3.65e9})
    with pytest.raises(BenchError):
        model.fill_bands({0: 4.4e9, 7: float("nan"), 15: 3.65e9})


def test_extra_bands_asks_for_the_msb_pair_then_the_widest_gaps():
    assert model.extra_bands({0: 1, 15: 1}, 0.0) == [7, 8]
    assert model.extra_bands({0: 1, 7: 1, 15: 1}, 0.0) == [8]
    assert model.extra_bands({0: 1, 7: 1, 8: 1, 15: 1}, 0.0) == []
    assert model.extra_bands({0: 1, 7: 1, 8: 1, 15: 1}, 0.01) == [11, 3]
    assert model.extra_bands({b: 1 for b in range(16)}, 0.01) == []


def test_vco_curve_recovers_a_quadratic_and_refuses_a_falling_one():
    v = [0.5, 0.7, 0.9, 1.1, 1.3]
    f = [3.98e9 + 110e6 * (x - 0.9) - 30e6 * (x - 0.9) ** 2 for x in v]
    k1, k2, err = model.vco_curve(v, f)
    assert k1 == pytest.approx(110e6, rel=1e-6) and k2 == pytest.approx(-30e6, rel=1e-5)
    assert err < 1.0
    with pytest.raises(BenchError):           # turns over inside 0.3 .. 1.5 V
        model.vco_curve(v, [3.98e9 + 110e6 * (x - 0.9) - 120e6 * (x - 0.9) ** 2 for x in v])


def test_behav_params_are_what_behav_takes():
    import behav
    bp = model.behav_params([4.4e9 - 45e6 * b for b in range(16)], 105e6, -20e6,
                            [0.9 + 0.01 * c for c in range(32)], 3, 204e-6,
                            {"r_kohm": 19.2, "c1_pf": 29.4, "c2_pf": 0.21}, 0.07e-12,
                            {"c_core": 0.045e-12, "rv": 1.8e3, "cv": 0.73e-12}, 0.90, 1.8)
    p = behav.deck_params(bp, 125e6, 30)
    assert p["kvco"] == 105e6 and p["kvco2"] == -20e6 and p["amp_ref"] == 3
    assert p["r"] == pytest.approx(19.2e3) and p["c1"] == pytest.approx(29.4e-12)
    assert p["rloc"] == 1.8e3 and p["cloc"] == 0.73e-12 and p["share"] == 0.025
    assert p["tstop"] == pytest.approx(30e-6)


def run_result(locked, lock_us=7.5):
    return {"lock_us": lock_us if locked else float("nan"), "locked": locked, "cal_fail": 1 - locked,
            "lock_end": locked, "lock_rises": locked, "band": 7, "amp": 3, "vctrl_end_v": 1.03,
            "f_end_hz": 4.0e9}


def test_cold_start_prints_nan_when_the_flag_never_rose(capsys):
    from spiloc_fit import fig
    for k, v in model.cold_start_figures(run_result(0)):
        fig(k, v)
    out = capsys.readouterr().out
    assert "lock_us = nan\n" in out and "locked = 0\n" in out and "cal_fail = 1\n" in out
    # a printed nan leaves the row without a value (model.figures, like signoff, refuses it)
    with pytest.raises(BenchError):
        model.figures(out, ["lock_us"])
    assert model.figures(out, ["locked", "cal_fail"]) == {"locked": 0, "cal_fail": 1}
    figs = dict(model.cold_start_figures(run_result(1, 7.5)))
    assert figs["lock_us"] == 7.5 and figs["locked"] == 1 and figs["cal_fail"] == 0


def wave(events, t_end=30e-6, f_end_ghz=4.0992):
    """1 ns waveforms: LOCK and CAL_FAIL set from (time, lock, calf) steps."""
    t = np.arange(0, t_end, 1e-9)
    lock, calf = np.zeros_like(t), np.zeros_like(t)
    for te, lk, cf in events:
        lock[t >= te] = 1.8 * lk
        calf[t >= te] = 1.8 * cf
    return t, lock, calf, np.full_like(t, f_end_ghz)


def test_event_outcome_relock_calfail_and_failures():
    f1 = 128.1e6                               # 32 x 128.1 MHz = 4.0992 GHz
    # locked at 9 us, event at 11 us, flag down, up again at 20 us: ok, 9 us
    t, lk, cf, fm = wave([(9e-6, 1, 0), (11.1e-6, 0, 0), (20e-6, 1, 0)])
    ok, dt, _ = model.event_outcome(t, lk, cf, fm, 11e-6, 11e-6, f1, 1.8)
    assert ok == 1 and dt == pytest.approx(9.0, abs=2e-3)
    # counted from a later event (REF back)
    ok, dt, _ = model.event_outcome(t, lk, cf, fm, 11e-6, 12e-6, f1, 1.8)
    assert ok == 1 and dt == pytest.approx(8.0, abs=2e-3)
    # ends in CAL_FAIL, LOCK low
    t, lk, cf, fm = wave([(9e-6, 1, 0), (11.1e-6, 0, 0), (22e-6, 0, 1)])
    ok, dt, why = model.event_outcome(t, lk, cf, fm, 11e-6, 11e-6, f1, 1.8)
    assert ok == 1 and dt == pytest.approx(11.0, abs=2e-3) and why == "CAL_FAIL"
    # neither at the end of the run
    t, lk, cf, fm = wave([(9e-6, 1, 0), (11.1e-6, 0, 0)])
    ok, dt, _ = model.event_outcome(t, lk, cf, fm, 11e-6, 11e-6, f1, 1.8)
    assert ok == 0 and np.isnan(dt)
    # LOCK high at the end with the oscillator at the old frequency: a false lock
    t, lk, cf, fm = wave([(9e-6, 1, 0)], f_end_ghz=3.9008)
    ok, dt, why = model.event_outcome(t, lk, cf, fm, 11e-6, 11e-6, f1, 1.8)
    assert ok == 0 and "off" in why
    # not locked before the event: the case did not start
    t, lk, cf, fm = wave([(12e-6, 1, 0)])
    assert model.event_outcome(t, lk, cf, fm, 11e-6, 11e-6, f1, 1.8)[0] == 0
    # relocked, but later than the window
    t, lk, cf, fm = wave([(1e-6, 1, 0), (2e-6, 0, 0), (29e-6, 1, 0)])
    ok, dt, _ = model.event_outcome(t, lk, cf, fm, 2e-6, 2e-6, f1, 1.8)
    assert ok == 0 and dt == pytest.approx(27.0, abs=2e-3)
    # CAL_FAIL with LOCK high is not an end
    t, lk, cf, fm = wave([(9e-6, 1, 0), (20e-6, 1, 1)])
    assert model.event_outcome(t, lk, cf, fm, 11e-6, 11e-6, f1, 1.8)[0] == 0
