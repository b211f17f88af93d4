"""Netlist and log handling of the shared fixture and fit (benches/spiloc_fit.py), without running ngspice."""
import os
import sys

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
