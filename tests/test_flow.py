"""pytest cases of the flow bench's report parsers (benches/flow.py) on the project's inputs in
tests/cases (flow_*) and on variants of them made here (a line removed, changed or cut, each
named where it is made: tests/cases is held under 200 kB); no flow runs here."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
_spec = importlib.util.spec_from_file_location("flow_bench", os.path.join(HERE, "..", "benches", "flow.py"))
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def read(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def test_sta_ok():
    fig = flow.parse_sta(read("flow_sta_ok.log"))
    assert fig["setup_slack_ns"] == pytest.approx(0.147)
    assert fig["hold_slack_ns"] == pytest.approx(0.0295)
    assert fig["max_slew_violations"] == 0 and fig["max_fanout_violations"] == 0
    assert fig["clocks"] == 27 and fig["instances"] == 2530
    assert fig["corner"] == "slow"


def sta_variant(kind):
    """flow_sta_ok.log with its setup slack line removed (no_setup), with the timer's infinity
    as the worst setup slack: nothing timed (untimed), or with an error of the session (error)."""
    ok = read("flow_sta_ok.log")
    line = "spl setup_slack_ns = 0.1470\n"
    assert line in ok
    if kind == "no_setup":
        return ok.replace(line, "")
    if kind == "untimed":
        return ok.replace(line, "spl setup_slack_ns = 100000000000000000000.0000\n")
    return ok.replace("spl clocks = 27\n",
                      "Error: sta.tcl, 17 spiloc_ctrl.sdc: no cell matches u_x_gated.s1$_DFF*\nspl clocks = 27\n")


@pytest.mark.parametrize("kind", ["no_setup", "error", "untimed"])
def test_sta_bad(kind):
    with pytest.raises(flow.BenchError):
        flow.parse_sta(sta_variant(kind))


def test_sta_empty():
    # a session that printed nothing (crashed, or never ran) is never a pass
    with pytest.raises(flow.BenchError):
        flow.parse_sta("")


def test_drc_ok():
    assert flow.parse_drc(read("flow_drc_ok.log")) == 0


def test_drc_count():
    assert flow.parse_drc("spl drc_errors = 92\n") == 92


@pytest.mark.parametrize("text", [read("flow_drc_failed.log"), "", "spl drc_errors = many\n"])
def test_drc_bad(text):
    with pytest.raises(flow.BenchError):
        flow.parse_drc(text)


def test_lvs_match():
    # an unused pin of a standard cell ("(no matching pin)" among the black boxes) is no error
    assert flow.parse_netgen(read("flow_lvs_match.rpt")) == 0


def lvs_variant(kind):
    """flow_lvs_match.rpt changed: one device and one net fewer in the second netlist, one pin of
    the top cell unmatched and the final result a mismatch (mismatch); or cut before the top
    cell's counts and final result (truncated)."""
    text = read("flow_lvs_match.rpt")
    if kind == "truncated":
        return text[:text.index("Number of devices:")]
    for old, new in (("Number of devices: 2530                    |Number of devices: 2530",
                      "Number of devices: 2530                    |Number of devices: 2529"),
                     ("Number of nets: 2662                       |Number of nets: 2662",
                      "Number of nets: 2662                       |Number of nets: 2661"),
                     ("Netlists match uniquely.", "Netlists do not match."),
                     ("pclk                                       |pclk",
                      "pclk                                       |(no matching pin)"),
                     ("Final result: Circuits match uniquely.", "Final result: Netlists do not match.")):
        assert old in text
        text = text.replace(old, new)
    return text


def test_lvs_mismatch():
    # one device, one net, one pin of the top cell: 3
    assert flow.parse_netgen(lvs_variant("mismatch")) == 3


def test_lvs_final_only_mismatch():
    # counts equal but the final result is not a match: at least one error
    text = read("flow_lvs_match.rpt").replace("Final result: Circuits match uniquely.",
                                              "Final result: Netlists do not match.")
    assert flow.parse_netgen(text) >= 1


@pytest.mark.parametrize("text", [lvs_variant("truncated"), ""])
def test_lvs_bad(text):
    with pytest.raises(flow.BenchError):
        flow.parse_netgen(text)


def test_flow_stats():
    assert flow.parse_flow_stats(read("flow_report_area.log")) == (26454.0, 48.0)
    with pytest.raises(flow.BenchError):
        flow.parse_flow_stats("Design area unknown\n")
