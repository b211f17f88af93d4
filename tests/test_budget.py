"""The jitter budget's arithmetic and netlist handling (model/budget.py), without ngspice."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import budget as bud  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LOOP = {"icp_a": 160e-6, "kvco_hz_per_v": 115e6, "r_ohm": 23e3, "c1_f": 33e-12, "c2_f": 0.24e-12,
        "c_pump_f": 0.08e-12, "c_core_f": 0.05e-12, "r_loc_ohm": 2.1e3, "c_loc_f": 0.86e-12,
        "n": 32}


def test_loop_is_low_pass_to_the_reference_and_high_pass_to_the_oscillator():
    lf = bud.loop_functions(LOOP, np.array([1e3, 1e9]))
    assert abs(lf["t"][0]) == pytest.approx(1, abs=1e-3)
    assert abs(lf["e"][0]) < 1e-3
    assert abs(lf["t"][1]) < 1e-3
    assert abs(lf["e"][1]) == pytest.approx(1, abs=1e-3)
    np.testing.assert_allclose(lf["t"] + lf["e"], 1)


def test_open_loop_gain_reads_like_its_equation():
    f = np.array([1e5, 2e6])
    lf = bud.loop_functions(dict(LOOP, r_loc_ohm=None, c_loc_f=None, c_pump_f=0, c_core_f=0), f)
    s = 2j * np.pi * f
    z = 1 / (s * LOOP["c2_f"] + 1 / (LOOP["r_ohm"] + 1 / (s * LOOP["c1_f"])))
    g = LOOP["icp_a"] / (2 * np.pi) * z * 2 * np.pi * LOOP["kvco_hz_per_v"] / s / LOOP["n"]
    np.testing.assert_allclose(lf["g"], g, rtol=1e-12)


def test_closed_loop_bandwidth_is_a_few_mhz_for_the_fitted_loop():
    f = np.logspace(5, 8, 3001)
    t = np.abs(bud.loop_functions(LOOP, f)["t"])
    bw = f[np.nonzero(t < 1 / math.sqrt(2))[0][0]]
    assert 1.5e6 < bw < 5e6
    assert 20 * math.log10(t.max()) < 3


def test_gated_pump_noise_is_duty_times_its_white_level():
    f = bud.band_grid()
    lf = bud.loop_functions(LOOP, f)
    s0 = 1e-21
    fs = np.logspace(4, 10, 61)
    pn = {"f": fs, "on": np.full(len(fs), s0), "idle": np.full(len(fs), 1e-40)}
    d = 0.04
    s = bud.pump_spectrum(LOOP, lf, f, d, pn, 125e6)
    want = np.abs(2 * np.pi * 32 / LOOP["icp_a"] * lf["t"]) ** 2 * d * s0
    np.testing.assert_allclose(s, want, rtol=1e-9)


def test_gated_pump_noise_folds_each_harmonic_by_its_sinc():
    f = np.array([1e5])
    lf = bud.loop_functions(LOOP, f)
    fs = np.logspace(4, 11, 71)
    d, fref = 0.04, 125e6
    s_hi = np.where(fs > 1.5 * fref, 1e-22, 4e-22)        # 4x below 1.5 fref, flat above
    pn = {"f": fs, "on": s_hi, "idle": np.full(len(fs), 1e-40)}
    s = bud.pump_spectrum(LOOP, lf, f, d, pn, fref)[0] / abs(2 * np.pi * 32 / LOOP["icp_a"] * lf["t"][0]) ** 2
    c1 = (d * np.sinc(d)) ** 2
    want = d * d * 4e-22 + 2 * c1 * 4e-22 + (d - d * d - 2 * c1) * 1e-22
    assert s == pytest.approx(want, rel=0.02)


def test_filter_resistor_noise_in_band_is_4ktr_through_the_r_branch():
    f = np.array([1e4])
    lf = bud.loop_functions(LOOP, f)
    s_r, s_rl = bud.filter_spectra(LOOP, lf, 125.0)
    kt4 = 4 * 1.380649e-23 * 398.15
    i2 = kt4 * LOOP["r_ohm"] * abs(1 / (LOOP["r_ohm"] + 1 / (2j * np.pi * 1e4 * LOOP["c1_f"]))) ** 2
    assert s_r[0] == pytest.approx(i2 * (2 * np.pi * 32 / LOOP["icp_a"]) ** 2 * abs(lf["t"][0]) ** 2)
    assert s_rl[0] > 0
    s_r2, s_rl2 = bud.filter_spectra(dict(LOOP, r_loc_ohm=None), lf, 125.0)
    assert s_rl2[0] == 0


def test_rj_of_a_flat_phase_noise():
    f = bud.band_grid()
    s0, f0 = 1e-12, 4e9
    want = math.sqrt(s0 * (bud.F_HI - bud.F_LO)) / (2 * math.pi * f0)
    assert bud._rj(np.full(len(f), s0), f, f0) == pytest.approx(want, rel=1e-9)


def test_kick_fit_recovers_steps_under_an_amplitude_tail():
    per = 250e-12
    cf = np.arange(400) * per + 0.1e-12
    kicks = [2e-9 + k * 10.03 * per for k in range(30)]
    rng = np.random.default_rng(1)
    steps = rng.uniform(-90e-15, 90e-15, len(kicks))
    tails = 0.3 * steps
    dc = np.zeros_like(cf)
    for tk, j, b in zip(kicks, steps, tails):
        n = np.nonzero(cf > tk)[0]
        dc[n] += j + b * 0.7 ** (n - n[0])
    x, r, resid = bud.fit_kick_steps(cf, dc, kicks)
    np.testing.assert_allclose(x, steps, atol=1e-17)
    assert r == pytest.approx(0.7, abs=0.011)
    assert resid < 1e-17


def test_flatten_names_nodes_by_instance_and_keeps_kit_devices():
    subs = bud.read_subckts(os.path.join(CASES, "noise_cells.spice"))
    assert subs["noise_inv"][0] == ["vdd", "vss", "a", "y"]
    flat = bud.flatten(subs, [("xb", "noise_buf", ["vdd", "0", "in", "out", "en"])])
    assert "xb_mid" in flat.nodes and "xb_x" in flat.nodes
    assert ("out", "xb_mid", "0", "0") in flat.fets           # nested inverter, ports mapped
    assert any(l.startswith("X_xb_2_MN out xb_mid 0 0 sky130_fd_pr__nfet_01v8 w=1") for l in flat.lines)
    assert ("xb_mid", "0") in flat.caps
    assert any(l.startswith("R_xb_B out 0 1meg") for l in flat.lines)
    assert len(flat.fets) == 6


def test_flatten_refuses_a_missing_cell_and_a_wrong_port_count():
    subs = bud.read_subckts(os.path.join(CASES, "noise_cells.spice"))
    with pytest.raises(bud.BenchError):
        bud.flatten(subs, [("x1", "nokit_cell", ["a"])])
    with pytest.raises(bud.BenchError):
        bud.flatten(subs, [("x1", "noise_buf", ["vdd", "0"])])


def _ramp(t, t0, rise, lo=0.0, hi=1.8):
    return lo + (hi - lo) * np.clip((t - t0) / rise, 0, 1)


def test_edge_path_walks_back_from_the_output_and_skips_stack_nodes():
    subs = bud.read_subckts(os.path.join(CASES, "noise_cells.spice"))
    flat = bud.flatten(subs, [("xb", "noise_buf", ["vdd", "0", "in", "out", "en"])])
    t = np.linspace(0, 2e-9, 2001)
    data = {"time": t, "in": _ramp(t, 0.5e-9, 0.1e-9), "en": np.full_like(t, 1.8),
            "xb_mid": 1.8 - _ramp(t, 0.55e-9, 0.1e-9), "xb_x": 0.5 - _ramp(t, 0.55e-9, 0.1e-9, 0, 0.5),
            "out": _ramp(t, 0.62e-9, 0.08e-9)}
    fixed = ["vdd", "en"]
    got = bud.edge_path(flat, data, ["in"], {"out": 0.66e-9}, fixed, 0.0, 0.9)
    assert set(got) == {"in", "xb_mid", "out"}                 # xb_x: inner stack node, 0.5 V
    assert got["xb_mid"][0] == pytest.approx(0.60e-9, abs=2e-12)
    assert got["out"][1] == pytest.approx(1.8 / 0.08e-9, rel=0.02)


def test_loop_figures_from_a_model_bench_output(tmp_path):
    loop = bud.loop_from_figures(os.path.join(CASES, "noise_model_figures.tab"))
    assert loop["icp_a"] == pytest.approx(161.865e-6)
    assert loop["kvco_hz_per_v"] == pytest.approx(117.5e6)
    assert loop["r_loc_ohm"] == pytest.approx(2148.35)
    assert loop["band"] == 2 and loop["n"] == 32
    p = tmp_path / "short.txt"
    p.write_text("kvco_mhz_per_v = 100\n")
    with pytest.raises(bud.BenchError):
        bud.loop_from_figures(str(p))


# ---- the pump at a real cycle's bias (design review M1) and the reference (M9)

def test_rail_check_fails_with_a_servo_node_at_a_rail():
    ok = {"vbp": 0.775, "s2": 1.051, "s2z": 1.051, "vdum": 0.897, "va1": 0.896}
    assert bud.check_rail(ok, 1.71) == pytest.approx(1.71 - 1.051)
    with pytest.raises(bud.ServoRailError) as e:         # PMOS sources off: VBP at VDD
        bud.check_rail(dict(ok, vbp=1.71), 1.71)
    assert e.value.margin_v == pytest.approx(0.0, abs=1e-12) and e.value.node == "vbp"
    assert "servo_rail_margin_v" in str(e.value)
    with pytest.raises(bud.ServoRailError):              # the integrator run down to 0.05 V
        bud.check_rail(dict(ok, s2=0.05), 1.71)
    with pytest.raises(bud.ServoRailError):              # a node that did not converge
        bud.check_rail(dict(ok, s2=float("nan")), 1.71)
    assert issubclass(bud.ServoRailError, bud.BenchError)


def test_servo_devices_are_a1_a2_and_their_parts_not_the_second_stage():
    for key in ("xcp.xm2a", "x_xcp_m2a", "xcp.xm1b", "xcp.xrs", "xcp.xrz", "xcp.xcb",
                "xcp.xmxa2", "x_xcp_mnt", "xcp.xmps1"):
        assert bud.SERVO_DEVICE_RE.match(bud.cp_device(key)), key
    for key in ("xcp.xmsv", "xcp.xrd", "xcp.xmpd", "xcp.xmnb", "x_xcp_mn0", "xcp.xmsud",
                "xcp.xmp2", "xcp.xmga1"):
        assert not bud.SERVO_DEVICE_RE.match(bud.cp_device(key)), key
    assert bud.cp_device("xbias.xmb6") is None


def _noise_table(path, cols):
    names = ["frequency"] + list(cols)
    f = np.array([1e4, 1e5, 1e6])
    rows = np.column_stack([f] + [cols[n] * np.ones(3) for n in cols])
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        np.savetxt(fh, rows)


def test_device_noise_splits_the_servo_from_the_pump(tmp_path):
    a2, rs, nb, bias = 3e-12, 1e-12, 4e-12, 2e-12        # A/rtHz
    cols = {"inoise_spectrum": 1.0,
            "onoise.m.x_xcp_m2a.msky130_fd_pr__nfet_01v8_lvt": a2,
            "onoise.m.x_xcp_m2a.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.9 * a2,
            "onoise_r.x_xcp_rs.x0.rbody": rs, "onoise_r.x_xcp_rs.x0.rbody_thermal": rs,
            "onoise.m.x_xcp_mnb.msky130_fd_pr__nfet_01v8": nb,
            "onoise.m.xbias.xmb6.msky130_fd_pr__pfet_01v8": bias,
            "onoise_spectrum": math.sqrt(a2 ** 2 + rs ** 2 + nb ** 2 + bias ** 2)}
    p = tmp_path / "slow.txt"
    _noise_table(str(p), cols)
    f, total, dev = bud.device_noise(str(p))
    pump, servo = bud.split_servo(dev)
    np.testing.assert_allclose(servo, a2 ** 2 + rs ** 2)
    np.testing.assert_allclose(pump, nb ** 2 + bias ** 2)
    np.testing.assert_allclose(pump + servo, total)
    cols["onoise_spectrum"] *= 2                          # parts that do not make the total
    _noise_table(str(p), cols)
    with pytest.raises(bud.BenchError):
        bud.device_noise(str(p))


def test_servo_source_is_a_slow_current_gated_like_the_pump_slow_part():
    f = np.array([1e4, 1e5, 1e6])
    lf = bud.loop_functions(LOOP, f)
    d, s0 = 0.04, 9e-22                                   # (30 pA/rtHz)^2, flat
    pn = {"f_slow": np.logspace(4, 7.7, 38), "servo": np.full(38, s0)}
    got = bud.servo_spectrum(LOOP, lf, f, d, pn)
    # hand: (d / (1 - d))^2 = (0.04 / 0.96)^2 = 1.7361e-3 of the current, through 2 pi N / Icp T
    want = (2 * np.pi * 32 / 160e-6) ** 2 * np.abs(lf["t"]) ** 2 * 1.7361111e-3 * s0
    np.testing.assert_allclose(got, want, rtol=1e-6)
    with pytest.raises(bud.BenchError):
        bud.slow_part(1.0)


def test_the_closed_servo_current_replaces_the_on_state_slow_part():
    f = bud.band_grid()
    lf = bud.loop_functions(LOOP, f)
    fs = np.logspace(4, 10, 61)
    d, s_on, s_slow = 0.04, 1e-21, 4e-22
    pn = {"f": fs, "on": np.full(len(fs), s_on), "idle": np.full(len(fs), 1e-40),
          "f_slow": np.logspace(4, 7.7, 38), "slow": np.full(38, s_slow)}
    s = bud.pump_spectrum(LOOP, lf, f, d, pn, 125e6)
    # flat on-state noise folds d - d^2 of itself; the slow part is the closed servo's current
    want = np.abs(2 * np.pi * 32 / LOOP["icp_a"] * lf["t"]) ** 2 \
        * ((d - d * d) * s_on + (d / (1 - d)) ** 2 * s_slow)
    np.testing.assert_allclose(s, want, rtol=1e-9)


def test_rj_with_a_reference_floor_by_hand():
    f = bud.band_grid()
    lf = {"t": np.ones(len(f))}                           # the loop passes it all (a hand case)
    s = bud.reference_spectrum({"n": 32}, lf, -150.0)
    # -150 dBc/Hz: S = 2e-15 rad^2/Hz, x 32^2 = 2.048e-12; over 10 kHz..50 MHz 1.02380e-4 rad^2,
    # 10.118 mrad, over 2 pi 4 GHz: 0.40259 ps; with an IP's 0.3 ps: sqrt(0.09 + 0.16208) ps
    np.testing.assert_allclose(s, 2.048e-12, rtol=1e-12)
    assert bud._rj(s, f, 4e9) * 1e12 == pytest.approx(0.40259, rel=1e-4)
    assert bud.rj_with_reference(0.3, s, f, 4e9) == pytest.approx(0.50208, rel=1e-4)
    assert bud.REF_FLOOR_DBC == -150.0
