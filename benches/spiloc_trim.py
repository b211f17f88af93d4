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
A bench sweeps the code in one transient: code 0 for AMP_LEAD_NS (the tank starts from its kick),
then one code every AMP_STEP_NS, and reads each code's amplitude over the last AMP_READ_NS of its
step.
"""
import numpy as np

RISE_THRESHOLD = 0.025  # share of the amplitude a step must add: half the header's 5 % current step;
                        # spiloc_ampdet's RISING decides on the same share
AMP_LEAD_NS = 6.0       # code 0 is held this long first, for the tank to start
AMP_STEP_NS = 4.0       # envelope settles in about 2Q/w = 0.8 ns, but the header's MSB change
                        # (15 -> 16: four segments off, one on) dips the tank for about 2 ns
AMP_READ_NS = 1.0
N_CODES = 32


def sweep_stop_s():
    """Length of the sweep transient."""
    return (AMP_LEAD_NS + (N_CODES - 1) * AMP_STEP_NS + 0.1) * 1e-9


def code_start_ns(k):
    """When code k is applied (code 0 from t = 0)."""
    return 0.0 if k == 0 else AMP_LEAD_NS + (k - 1) * AMP_STEP_NS


def amplitudes(t, vdiff):
    """Single-ended peak amplitude at the end of each code's step, from the differential tank
    voltage of the sweep transient."""
    amps = []
    for k in range(N_CODES):
        t1 = (AMP_LEAD_NS + k * AMP_STEP_NS) * 1e-9
        m = (t >= t1 - AMP_READ_NS * 1e-9) & (t <= t1 - 0.05e-9)
        if m.sum() < 10:
            raise ValueError("too few points to read the amplitude of code %d" % k)
        amps.append(0.25 * (float(np.max(vdiff[m])) - float(np.min(vdiff[m]))))
    return amps


def choose_amp(amps):
    """Step up from code 0; keep the last code whose step raised the amplitude by more than the
    share RISE_THRESHOLD of the amplitude before it (the detector's RISING); stop at the first
    step that did not."""
    kept = 0
    for c in range(1, len(amps)):
        if amps[c] > amps[c - 1] * (1.0 + RISE_THRESHOLD):
            kept = c
        else:
            break
    return kept


def amp_pwl_sources(vdd):
    """SPICE sources VAMP4..VAMP0 on nets AMP4..AMP0 stepping the code 0, 1, ... 31 as above."""
    lines = []
    for bit in range(4, -1, -1):
        levels = [vdd * ((c >> bit) & 1) for c in range(N_CODES)]
        pts = ["0 %g" % levels[0]]
        for k in range(1, N_CODES):
            t = code_start_ns(k) * 1e-9
            pts.append("%g %g %g %g" % (t - 20e-12, levels[k - 1], t, levels[k]))
        lines.append("VAMP%d AMP%d 0 PWL(%s)" % (bit, bit, " ".join(pts)))
    return lines
