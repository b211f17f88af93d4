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


def test_amplitude_reads_the_end_of_a_code_run():
    # a synthetic run: a 4 GHz differential sine whose amplitude grows to 0.7 V a side; the
    # reading is the last AMP_READ_NS, where it has settled
    t = np.arange(0, trim.CODE_RUN_NS * 1e-9, 2e-12)
    a = 0.7 * (1 - np.exp(-t / 1e-9))
    vdiff = 2 * a * np.sin(2 * np.pi * 4e9 * t)
    assert trim.amplitude(t, vdiff) == pytest.approx(0.7, rel=2e-3)


def test_amplitude_refuses_a_short_record():
    t = np.arange(0, 5e-9, 2e-12)
    with pytest.raises(ValueError):
        trim.amplitude(t, np.sin(2 * np.pi * 4e9 * t))


def test_code_levels_set_every_bit():
    lv = trim.code_levels(0b10110, 1.8)
    assert lv == {"VAMP4": 1.8, "VAMP3": 0.0, "VAMP2": 1.8, "VAMP1": 1.8, "VAMP0": 0.0}


def test_first_refused_is_the_code_the_trim_stops_at():
    amps = [0.5, 0.55, 0.60, 0.60, 0.70, 0.80] + [0.8] * 26
    assert trim.first_refused(amps) == 3
    assert trim.first_refused([0.5 * 1.05 ** c for c in range(32)]) is None


@pytest.mark.parametrize("stop_at", [1, 3, 4, 9, 10, 11, 31])
def test_a_sweep_cut_after_the_first_refused_step_keeps_the_same_code(stop_at):
    # bench loop's sweep stops with the chunk that holds the first refused step: on the codes it
    # ran, the rule keeps what it keeps on all 32
    amps = [0.5 * 1.05 ** min(c, stop_at - 1) * 1.01 ** max(c - stop_at + 1, 0) for c in range(32)]
    full = trim.choose_amp(amps)
    cut = trim.first_refused(amps)
    assert cut == stop_at
    for end in range(cut + 1, 33):
        assert trim.choose_amp(amps[:end]) == full == stop_at - 1
