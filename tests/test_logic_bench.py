"""pytest cases of the logic bench's parsers (benches/logic.py) on hand-made inputs in tests/cases."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
_spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(HERE, "..", "benches", "logic.py"))
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


def read(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def test_band_table_ok():
    table = logic.parse_band_table(read("logic_band_table_ok.csv"))
    assert len(table) == 16
    assert table[0] == pytest.approx((4.31e9, 4.43e9))
    assert table[15][0] < table[0][0]


@pytest.mark.parametrize("name", ["logic_band_table_rising.csv", "logic_band_table_short.csv",
                                  "logic_band_table_dup.csv", "logic_band_table_noheader.csv",
                                  "logic_band_table_nan.csv"])
def test_band_table_bad(name):
    with pytest.raises(ValueError):
        logic.parse_band_table(read(name))


def test_band_table_project_copies():
    # the lead's tables made by `make band-tables`, when they exist
    for corner in logic.CORNERS:
        path = os.path.join(CASES, f"band_table_{corner}.csv")
        if os.path.exists(path):
            assert len(logic.parse_band_table(read(f"band_table_{corner}.csv"))) == 16


def test_lcov_rtl_only():
    # line 11 is counted once (hit in the second record), line 13 is missed; the tb is ignored
    hit, total = logic.parse_lcov_rtl(read("logic_cov.info"), "/proj/rtl")
    assert (hit, total) == (3, 4)


def test_sim_failures():
    assert logic.parse_sim_failures(read("logic_sim_ok.log")) == 1
    assert logic.parse_sim_failures(read("logic_sim_truncated.log")) is None


def test_sim_misses():
    # a listed miss is counted apart from the failures; a log that stops early has no count
    assert logic.parse_sim_misses(read("logic_sim_ok.log")) == 1
    assert logic.parse_sim_misses(read("logic_sim_truncated.log")) is None
