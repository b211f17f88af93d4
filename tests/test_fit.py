"""Netlist and log handling of the shared fixture and fit (benches/spiloc_fit.py), without running ngspice."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spiloc_fit as loop  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_drop_subckts_removes_only_the_named_cells():
    text = (".subckt spiloc_pfd A B\nR1 A B 1k\n.ends spiloc_pfd\n"
            ".subckt spiloc_cp A B\nR2 A B 2k\n.ends\n"
            ".subckt spiloc_lf A B\nR3 A B 3k\n.ends spiloc_lf\n")
    out = loop.drop_subckts(text, {"spiloc_cp"})
    assert "R2" not in out and "spiloc_cp" not in out
    assert "R1 A B 1k" in out and "R3 A B 3k" in out


def test_op_table_reads_the_initial_solution():
    op = loop.op_table(os.path.join(CASES, "op_log_excerpt.log"))
    assert op["vb_var"] == pytest.approx(0.894145)
    assert op["xbias.x"] == pytest.approx(1.23456)
    assert op["vdd#branch"] == pytest.approx(-0.0101518)


def test_op_table_refuses_a_log_without_it(tmp_path):
    p = tmp_path / "empty.log"
    p.write_text("Circuit: nothing\nNo. of Data Rows : 3\n")
    with pytest.raises(loop.BenchError):
        loop.op_table(str(p))


def test_bus_bits_are_msb_first():
    assert loop.bits(0b10110, 5) == [1, 0, 1, 1, 0]
    assert loop.bus_values("BAND", 4, 9, 1.8) == {"VBAND3": 1.8, "VBAND2": 0.0, "VBAND1": 0.0, "VBAND0": 1.8}


def _cells(tmp_path, names):
    p = tmp_path / "cells.spice"
    p.write_text("".join(".subckt %s A B\n.ends %s\n" % (n, n) for n in names))
    return str(p)


def test_fixture_real_cells_and_bias(tmp_path):
    cells = _cells(tmp_path, ["spiloc_vco_core", "spiloc_bias", "spiloc_div_cml", "spiloc_ampdet",
                              "spiloc_outbuf"])
    lines = loop.fixture(cells, 1.8)
    text = "\n".join(lines)
    assert "xbias VDD 0 PD" in text and "xvco VDD 0 TP TN" in text
    assert "xdet " in text and "xbuf " in text and "xdiv1 " in text
    assert "VDDC" not in text and "VBVAR" not in text


def test_fixture_own_supply_ideal_bias_and_standins(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")     # the stand-ins are the corner's (TAP_LOADS)
    cells = _cells(tmp_path, ["spiloc_vco_core", "spiloc_div_cml", "spiloc_outbuf"])
    bias = {"vb_var": 0.9, "ib_cml1": 20e-6, "ib_det": 20e-6, "ib_buf": 20e-6}
    text = "\n".join(loop.fixture(cells, 1.71, core_supply=True, bias=bias))
    assert "VDDC VDDC 0 1.71" in text and "xvco VDDC 0 TP TN" in text
    assert "VBVAR VB_VAR 0 0.9" in text and "xbias" not in text
    assert "xdet" not in text and "CDTP TP 0 5.86f" in text    # detector stand-in at tt
    assert "RDTP TP 0 564.7k" in text


def test_dlna_dlni_steps():
    s = loop.dlna_dlni([1.0, 1.1, 1.21], [1.0, 1.21, 1.4641])
    assert np.isnan(s[0])
    assert s[1] == pytest.approx(0.5) and s[2] == pytest.approx(0.5)


def test_hf_ripple_keeps_8ghz_drops_slow_parts():
    t = np.arange(0, 64e-9, 2.5e-12)
    v = 0.9 + 1e-3 * t / 64e-9 + 0.01 * np.sin(2 * np.pi * 125e6 * t) + 0.002 * np.sin(2 * np.pi * 8e9 * t)
    assert loop.hf_ripple_pp(t, v, 0, 64e-9) == pytest.approx(0.004, rel=0.05)
