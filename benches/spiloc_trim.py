"""The amplitude trim as the benches make it (shared by benches/loop.py and benches/osc.py).

The sequencer's trim (AMP_TRIM in "SPILOC architecture", section "Logic") steps the header code
up from 0 and keeps the last code whose step still raised the tank amplitude by more than a share
RISE_THRESHOLD of the amplitude, as the amplitude detector's RISING says. The rule (review L6):
keep a code while its amplitude step is above half its step in current. The header is to add a
fixed share of current a code (geometric steps, 4 to 6 %, 5 % planned), so the share is half of
5 %: 2.5 %. spiloc_ampdet decides on the same share: it compares VPK - VZ (the peak above the
no-swing level, close to proportional to the amplitude) with the held one through a 2.66 %
divider. Its step table (benches/cells/ampdet_step.sp, 0.5 to 1.5 V a side) puts the share it
turns at in 2.0..3.0 % at tt, 3.0..3.5 % at ss and 1.5..3.0 % at ff.
A bench runs each code from its own operating point (one transient a code, CODE_RUN_NS long,
the tank started by the fixture's kick) and reads that code's steady amplitude over the last
AMP_READ_NS. The header's gate GH sits behind the DAC's mirror node VBH and a noise filter of
about 160 ns (spiloc_vco_core's XRF and XCF), so a sweep of a few ns a code in one transient would
read each code long before it settles; the sequencer gives a code 32 REF/2 cycles (512 ns) and
reads RISING 448 ns after the step.
"""
import numpy as np

RISE_THRESHOLD = 0.025  # share of the amplitude a step must add: half the header's 5 % current step;
                        # spiloc_ampdet's RISING decides on the same share
CODE_RUN_NS = 10.0      # one code's transient: start-up from the kick, settled by about 6 ns
AMP_READ_NS = 2.0       # amplitude read over the last 2 ns of the run
N_CODES = 32


def amplitude(t, vdiff):
    """Single-ended peak amplitude of one code's run, from the differential tank voltage over its
    last AMP_READ_NS."""
    t1 = float(t[-1])
    m = (t >= t1 - AMP_READ_NS * 1e-9)
    if m.sum() < 10 or t1 < CODE_RUN_NS * 1e-9 * 0.99:
        raise ValueError("too short a record to read the amplitude (%d points to %.3g s)" % (m.sum(), t1))
    return 0.25 * (float(np.max(vdiff[m])) - float(np.min(vdiff[m])))


def code_levels(code, vdd):
    """{source: level} for VAMP4..VAMP0 at one code (the fixture's constant AMP bus)."""
    return {"VAMP%d" % bit: vdd * ((code >> bit) & 1) for bit in range(5)}


def first_refused(amps):
    """The first code whose step the trim refuses (choose_amp stops there), or None while every
    step in `amps` was taken."""
    for c in range(1, len(amps)):
        if not amps[c] > amps[c - 1] * (1.0 + RISE_THRESHOLD):
            return c
    return None


def choose_amp(amps):
    """Step up from code 0; keep the last code whose step raised the amplitude by more than the
    share RISE_THRESHOLD of the amplitude before it (the detector's RISING); stop at the first
    step that did not (first_refused: the one place the rule is written)."""
    stop = first_refused(amps)
    return (len(amps) if stop is None else stop) - 1
