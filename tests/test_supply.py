"""Row supply_jitter's arithmetic (model/budget.py: supply_modulation, sine_pm_rms_ps,
ripple_lines; benches/model.py: fit_ripple), without ngspice. The loop is the one bench model
measured at tt (tests/cases/supply_loop_tt.figures)."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import budget as bud  # noqa: E402
import model  # noqa: E402
from spiloc_fit import BenchError  # noqa: E402

CASES = os.path.join(HERE, "cases")
F0 = 4e9
F_RIP, V_PK = bud.SUPPLY_F_HZ, bud.SUPPLY_PK_V


def loop_tt():
    return bud.loop_from_figures(os.path.join(CASES, "supply_loop_tt.figures"))


def test_the_ripple_is_20_mv_peak_at_10_mhz():
    assert F_RIP == 10e6
    assert V_PK == 0.02


def test_static_pushing_without_a_loop_gives_the_reviews_figure():
    # review V1: -415 MHz/V, 20 mV peak at 10 MHz: 8.3 MHz peak FM, 0.83 rad, 23.35 ps rms at 4 GHz
    loop = dict(loop_tt(), icp_a=1e-15)             # the loop opened: E = 1
    th = bud.supply_modulation(loop, F_RIP, V_PK, -415e6, 0)["osc"]
    assert abs(th) == pytest.approx(0.83, rel=1e-6)
    want = 0.83 / math.sqrt(2) / (2 * math.pi * F0) * 1e12
    assert bud.sine_pm_rms_ps(th, F0) == pytest.approx(want, rel=1e-6)
    assert want == pytest.approx(23.35, abs=0.01)


def test_the_loop_leaves_the_oscillators_part_times_its_error_function():
    loop = loop_tt()
    lf = bud.loop_functions(loop, np.array([F_RIP]))
    th = bud.supply_modulation(loop, F_RIP, V_PK, -415e6, 0)["osc"]
    want = 2 * np.pi * -415e6 * V_PK / (2j * np.pi * F_RIP) * lf["e"][0]
    assert th == pytest.approx(complex(want), rel=1e-12)
    # at 10 MHz, three times the bandwidth, the loop gives back little: |E| near 1
    assert 0.9 < abs(lf["e"][0]) < 1.3


def test_a_current_into_vctrl_reads_like_the_loop_equation():
    # th_osc = Z Hv (2 pi KVCO / s) i / (1 + G): the same as (2 pi N / Icp) T i
    loop = loop_tt()
    i_per_v = complex(-11e-6, 17e-6)
    th = bud.supply_modulation(loop, F_RIP, V_PK, 0, i_per_v)["vctrl"]
    lf = bud.loop_functions(loop, np.array([F_RIP]))
    s, z, hv, g = lf["s"][0], lf["z"][0], lf["hv"][0], lf["g"][0]
    want = z * hv * 2 * np.pi * loop["kvco_hz_per_v"] / s * i_per_v * V_PK / (1 + g)
    assert th == pytest.approx(complex(want), rel=1e-9)


def test_the_paths_add_with_their_phases():
    loop = loop_tt()
    one = bud.supply_modulation(loop, F_RIP, V_PK, 80e6, 0)["osc"]
    y = one / bud.supply_modulation(loop, F_RIP, V_PK, 0, 1.0)["vctrl"]   # A/V giving -one
    both = bud.supply_modulation(loop, F_RIP, V_PK, 80e6, -y)
    assert both["vctrl"] == pytest.approx(-one, rel=1e-12)
    assert abs(both["total"]) < 1e-12 * abs(one)
    quad = bud.supply_modulation(loop, F_RIP, V_PK, 80e6, 1j * y)["total"]
    assert abs(quad) == pytest.approx(math.sqrt(2) * abs(one), rel=1e-9)


def test_ripple_lines_give_every_level_at_the_supply_the_ripple():
    lines = ["VDD VDD 0 1.8", "VPD PD 0 0", "VICP0 ICP0 0 1.8", "VUPB UPB 0 dc 1.8",
             "VVCTRL VCTRL 0 0.81", "VX X 0 dc 1.8 ac 1", "RIB1 IB_CML1 0 30k"]
    out = bud.ripple_lines(lines, 1.8)
    assert out == ["VDD VDD 0 dc 1.8 ac 1", "VPD PD 0 0", "VICP0 ICP0 0 dc 1.8 ac 1",
                   "VUPB UPB 0 dc 1.8 ac 1", "VVCTRL VCTRL 0 0.81", "VX X 0 dc 1.8 ac 1",
                   "RIB1 IB_CML1 0 30k"]


def fm_edges(f0, push, t0, tstop, drift_hz=0.0):
    """Rising edges of a carrier f0 + Re-phasor FM: f(t) = f0 + drift (t - t0) / (1 / F_RIP) +
    V_PK Im(push e^{j w (t - t0)}) (the supply V_PK sin(w (t - t0)) pushed by `push` Hz/V),
    by integrating the phase on a fine grid."""
    t = np.arange(0, tstop, 1e-13)
    x = np.clip(t - t0, 0, None)
    f = f0 + drift_hz * x * F_RIP + V_PK * np.imag(push * np.exp(2j * np.pi * F_RIP * x)) \
        * (t >= t0)
    ph = np.concatenate([[0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))])
    k = np.arange(1, int(ph[-1]))
    return np.interp(k, ph, t)


@pytest.mark.parametrize("push", [complex(-352e6, 0), 80e6 * np.exp(1j * np.radians(116.3)),
                                  complex(0, 50e6)])
def test_fit_ripple_recovers_a_known_pushing_phasor(push):
    t0 = 6e-9
    e = fm_edges(4e9, push, t0, t0 + 1 / F_RIP, drift_hz=1.5e6)
    got, resid, c = model.fit_ripple(e, t0, F_RIP, V_PK, t0 + 10e-9)
    assert abs(got - push) < 0.01 * abs(push)
    assert resid < 20e3


def test_fit_ripple_refuses_a_short_record():
    e = np.arange(50) / 4e9
    with pytest.raises(BenchError):
        model.fit_ripple(e, 0.0, F_RIP, V_PK, 0.0)
