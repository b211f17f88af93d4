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
