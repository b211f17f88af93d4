"""The amplitude trim rule shared by the loop and oscillator benches (benches/spiloc_trim.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spiloc_trim as trim  # noqa: E402


def test_share_is_half_the_planned_current_step():
    # review L6: keep a code while its amplitude step is above half its current step (5 % a code)
    assert trim.RISE_THRESHOLD == pytest.approx(0.5 * 0.05)


def test_keeps_the_code_whose_step_is_above_half_the_current_step():
    # a 5 % current step a code: amplitude steps of 3 % (above half of it) are kept, the first
    # step of 2 % (below half of it) stops the trim
    amps = [0.5 * 1.03 ** min(c, 9) * 1.02 ** max(c - 9, 0) for c in range(32)]
    assert trim.choose_amp(amps) == 9


def test_keeps_last_code_that_still_rose():
    # rises 5 % a code up to code 6, then 1 % a code: the trim keeps 6
    amps = [0.5 * 1.05 ** min(c, 6) * 1.01 ** max(c - 6, 0) for c in range(32)]
    assert trim.choose_amp(amps) == 6


def test_stops_at_first_step_that_did_not_rise():
    # a later rise does not count once a step has failed: the sequencer stops there
    amps = [0.5, 0.55, 0.60, 0.60, 0.70, 0.80] + [0.8] * 26
    assert trim.choose_amp(amps) == 2


def test_code_zero_when_nothing_rises():
    assert trim.choose_amp([1.0] * 32) == 0


def test_threshold_is_strict():
    # exactly the threshold is not a rise
    amps = [1.0, 1.0 * (1 + trim.RISE_THRESHOLD)] + [2.0] * 30
    assert trim.choose_amp(amps) == 0


def test_amplitudes_read_each_code_at_the_end_of_its_step():
    # a synthetic sweep: a 4 GHz differential sine whose amplitude is 0.5 + 0.01 code a side
    t = np.arange(0, trim.sweep_stop_s(), 2e-12)
    code = np.zeros_like(t, dtype=int)
    for k in range(1, trim.N_CODES):
        code[t >= trim.code_start_ns(k) * 1e-9] = k
    a = 0.5 + 0.01 * code
    vdiff = 2 * a * np.sin(2 * np.pi * 4e9 * t)
    amps = trim.amplitudes(t, vdiff)
    assert len(amps) == trim.N_CODES
    assert np.allclose(amps, 0.5 + 0.01 * np.arange(trim.N_CODES), rtol=2e-3)


def test_amplitudes_refuse_a_short_record():
    t = np.arange(0, 5e-9, 2e-12)
    with pytest.raises(ValueError):
        trim.amplitudes(t, np.sin(2 * np.pi * 4e9 * t))


def test_amp_sources_step_every_bit():
    lines = trim.amp_pwl_sources(1.8)
    assert [l.split()[0] for l in lines] == ["VAMP4", "VAMP3", "VAMP2", "VAMP1", "VAMP0"]
    assert all("PWL(" in l for l in lines)
