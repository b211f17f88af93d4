"""The behavioural model's pieces: model/vco.va compiled by OpenVAF and run open, and
model/behav.py's deck filling and log reading on small synthetic files (tests/cases/behav_*).

The oscillator test needs openvaf and ngspice: when either is missing it fails (no skip)."""
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import behav  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as f:
        return f.read()


# --------------------------------------------------------------------------- vco.va, open

def run_open_vco(tmp_path, vc):
    """Compile vco.va, run the open deck at VCTRL vc, return (t, fb8, fmon, ampl)."""
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    r = subprocess.run(["openvaf", os.path.join(ROOT, "model", "vco.va"), "-o", "vco.osdi"],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and (tmp_path / "vco.osdi").exists(), r.stdout + r.stderr
    deck = read_case("behav_vco_open.cir").replace(".param vc = 0.9", ".param vc = %g" % vc)
    (tmp_path / "open.cir").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "open.cir"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    d = np.loadtxt(tmp_path / "behav_vco_open.txt", skiprows=1)
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3]


def rising_edges(t, v, level):
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


@pytest.mark.parametrize("vc", [0.9, 1.2])
def test_fb8_is_f_over_8(tmp_path, vc):
    t, fb8, fmon, ampl = run_open_vco(tmp_path, vc)
    # the deck's model line: band 8 at 3.98 GHz, 100 MHz/V, -20 MHz/V^2 about 0.9 V
    f = 3.98e9 + 100e6 * (vc - 0.9) - 20e6 * (vc - 0.9) ** 2
    edges = rising_edges(t, fb8, 0.9)
    edges = edges[edges > 100e-9]                    # after the start-up
    assert len(edges) > 300
    f8 = (len(edges) - 1) / (edges[-1] - edges[0])
    assert f8 == pytest.approx(f / 8, rel=2e-5)
    # the monitor output agrees, and FB8 swings rail to rail
    assert fmon[-1] * 1e9 == pytest.approx(f, rel=1e-9)
    late = t > 100e-9
    assert fb8[late].max() > 1.75 and fb8[late].min() < 0.05
    # the envelope settled at AMP 7's default peak
    assert ampl[-1] == pytest.approx(1.04, rel=1e-3)


def test_fb8_edges_are_stepped_finely(tmp_path):
    # the step is bounded near FB8 edges, so an adc_bridge places each edge within 2 ps
    t, fb8, _, _ = run_open_vco(tmp_path, 0.9)
    i = np.where((fb8[:-1] - 0.9) * (fb8[1:] - 0.9) < 0)[0]
    i = i[t[i] > 100e-9]
    assert len(i) > 600
    assert np.max(t[i + 1] - t[i]) <= 2.01e-12


# --------------------------------------------------------------------------- XSPICE blocks

def test_xspice_blocks(tmp_path):
    # PFD on-time and pump charge, the divider, the detector's share rule (behav_blocks.cir)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = read_case("behav_blocks.cir").replace(
        ".include xspice_blocks.cir", ".include " + os.path.join(ROOT, "model", "xspice_blocks.cir"))
    (tmp_path / "blocks.cir").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "blocks.cir"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    fig = {}
    for name in ("up_ns", "dn_ns", "dv_pump", "fb_period_ns", "rising_up", "rising_small"):
        vals = [float(line.split("=")[1]) for line in r.stdout.splitlines()
                if line.strip().startswith(name + " =")]
        assert len(vals) == 1, name
        fig[name] = vals[0]
    # UP for the 1 ns phase difference plus the on-time; DN for the on-time alone (AND 211 ps,
    # OR 1 ps, flop reset 30 ps: the cell's 242 ps at tt, model/xspice_blocks.cir)
    assert fig["dn_ns"] == pytest.approx(0.243, abs=0.005)
    assert fig["up_ns"] - fig["dn_ns"] == pytest.approx(1.0, abs=0.002)
    # net charge Icp x 1 ns = 0.2 pC on 1 pF
    assert fig["dv_pump"] == pytest.approx(0.2, rel=0.01)
    assert fig["fb_period_ns"] == pytest.approx(8.0, rel=1e-4)
    assert fig["rising_up"] > 1.7 and fig["rising_small"] < 0.1


# --------------------------------------------------------------------------- behav.py: the log

def test_locked_run():
    fig = behav.parse_log(read_case("behav_locked.log"))
    res = behav.judge(fig, 1.8)
    assert res["locked"] == 1 and res["cal_fail"] == 0 and res["lock_end"] == 1
    assert res["lock_us"] == pytest.approx(9.202062 - 0.05)
    assert res["band"] == 7 and res["amp"] == 5
    assert res["f_end_hz"] == pytest.approx(4.0e9)


def test_calfail_run_has_no_lock_time():
    res = behav.judge(behav.parse_log(read_case("behav_calfail.log")), 1.8)
    assert res["locked"] == 0 and res["cal_fail"] == 1
    assert np.isnan(res["lock_us"])
    assert res["band"] == 0


@pytest.mark.parametrize("name, what", [
    ("behav_missing.log", "calf_end"),
    ("behav_twice.log", "2 times"),
    ("behav_nan.log", "not a number"),
    ("behav_lock_no_time.log", "time was not measured"),
])
def test_garbled_logs_fail(name, what):
    with pytest.raises(behav.BehavError, match=what):
        behav.judge(behav.parse_log(read_case(name)), 1.8)


def test_empty_log_fails():
    with pytest.raises(behav.BehavError, match="did not print"):
        behav.judge(behav.parse_log(""), 1.8)


# --------------------------------------------------------------------------- behav.py: the deck

def tt_like_params():
    return {
        "f_band_hz": [4.0e9 - 47.5e6 * (b - 8) for b in range(16)],
        "kvco_hz_per_v": 100e6, "amp_by_code": [0.9 + 0.01 * c for c in range(32)],
        "icp_a": 200e-6, "r_ohm": 22e3, "c1_f": 16.5e-12, "c2_f": 0.69e-12,
        "r_loc_ohm": 2e3, "c_loc_f": 0.87e-12, "vpre_v": 0.9, "share": 0.02,
    }


def test_fill_params_replaces_each_name_once():
    text = behav.fill_params(read_case("behav_params.cir"),
                             {"fref": 121.9e6, "f1": 4.2e9, "kvco": 95e6})
    assert ".param fref = 121900000 $ reference, Hz" in text
    assert ".param f0 = 4.38e9" in text and "f1 = 4.2e+09" in text
    assert ".param kvco = 95000000" in text
    assert "R1 a 0 {kvco}" in text


def test_fill_params_refuses_a_missing_name():
    with pytest.raises(behav.BehavError, match="f2"):
        behav.fill_params(read_case("behav_params.cir"), {"f2": 4.2e9})


def test_deck_params_from_the_fit():
    p = tt_like_params()
    v = behav.deck_params(p, 125e6, 30)
    assert v["f8"] == pytest.approx(4.0e9) and v["a31"] == pytest.approx(1.21)
    assert v["tstop"] == pytest.approx(30e-6) and v["icp_code"] == 1
    # a fit in place of the table
    del p["amp_by_code"]
    p["amp_fit"] = [0.01, 0.9]
    assert behav.deck_params(p, 125e6, 30)["a10"] == pytest.approx(1.0)


@pytest.mark.parametrize("change, what", [
    ({"f_band_hz": [4e9] * 15}, "16 values"),
    ({"amp_by_code": [1.0] * 31}, "32 values"),
    ({"kvco_hz_per_v": float("nan")}, "not a number"),
    ({"c1_f": 0.0}, "positive"),
])
def test_deck_params_refuses_bad_figures(change, what):
    p = tt_like_params()
    p.update(change)
    with pytest.raises(behav.BehavError, match=what):
        behav.deck_params(p, 125e6, 30)


def test_deck_params_refuses_a_long_run():
    with pytest.raises(behav.BehavError, match="30 us"):
        behav.deck_params(tt_like_params(), 125e6, 40)


def test_loop_deck_takes_every_figure(tmp_path):
    # the committed loop.cir has every .param that deck_params writes, once
    deck, values = behav.write_deck(tt_like_params(), str(tmp_path), 128.1e6, 30)
    text = open(deck).read()
    assert ".param fref = 128100000" in text
    assert ".include " + os.path.join(ROOT, "model", "xspice_blocks.cir") in text
    json.dumps(values)


def test_register_write_waveforms():
    # CTRL (address 0) = 0x02 (HOLD) at 12 us: setup from the falling pclk edge at 12.01 us,
    # PENABLE from 12.03 us, all idle again at 12.05 us (50 MHz pclk)
    lines = behav.apb_sources([(12e-6, 0, 0x02)], 1.8)
    src = {ln.split()[0]: ln for ln in lines}
    assert len(lines) == len(behav.APB_PINS)
    assert src["Vpsel"] == "Vpsel psel 0 PWL(0 0 1.201e-05 0 1.201002e-05 1.8 1.205e-05 1.8 1.205002e-05 0)"
    assert "1.203e-05 0 1.203002e-05 1.8" in src["Vpenable"]
    assert src["Vpwdata1"].startswith("Vpwdata1 pwdata1 0 PWL(")
    assert src["Vpwdata0"] == "Vpwdata0 pwdata0 0 0" and src["Vpaddr0"] == "Vpaddr0 paddr0 0 0"


def test_register_writes_refused():
    with pytest.raises(behav.BehavError, match="before the one before"):
        behav.apb_sources([(12e-6, 0, 2), (12.02e-6, 0, 0)], 1.8)
    with pytest.raises(behav.BehavError, match="out of range"):
        behav.apb_sources([(12e-6, 16, 0)], 1.8)


def test_register_writes_in_the_deck(tmp_path):
    deck, _ = behav.write_deck(tt_like_params(), str(tmp_path), 125e6, 30,
                               writes=[(12e-6, 0, 2), (14e-6, 0, 0)])
    text = open(deck).read()
    assert "Vpsel psel 0 PWL(0 0 1.201e-05" in text and "Vpsel psel 0 0\n" not in text


def test_lock_rises_counts_a_glitch():
    # synthetic loop_wave.txt: lock, drop, a 12 ns pulse, lock again
    w = behav.read_wave(case("behav_wave_glitch"))
    assert behav.rises(w["v(lock)"], 0.9) == 3


def test_wave_with_missing_columns_fails():
    with pytest.raises(behav.BehavError, match="columns"):
        behav.read_wave(case("behav_wave_bad"))
    with pytest.raises(behav.BehavError, match="cannot read"):
        behav.read_wave(case("behav_no_such_folder"))


def test_cosim_ports():
    assert behav.cosim_ports(case("behav_cosim_ok.sv")) == (22, 31)
    with pytest.raises(behav.BehavError, match="one input vector"):
        behav.cosim_ports(case("behav_cosim_split.sv"))
    with pytest.raises(behav.BehavError, match="does not exist"):
        behav.cosim_ports(case("behav_no_such.sv"))
