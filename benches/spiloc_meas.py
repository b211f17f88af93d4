#!/usr/bin/env python3
"""SPILOC measurements: turn ngspice `wrdata` tables into figures.

Used by the loop bench and the oscillator bench. Every function checks its
input and raises MeasureError rather than return a figure from a bad file or
a bad signal; the command line exits 2 with the message on standard error and
prints no `name = number` line in that case.

Input format: ngspice `wrdata FILE vec...` after `set wr_singlescale` and
`set wr_vecnames`. The first line holds the vector names (`time v(ref)
v(fb)`), every further line one whitespace-separated numeric row, the first
column being the scale (time). ngspice ends every line, the last one too,
with a newline; a file whose last line has none is taken as truncated.
Lines starting with `#` before the name line are comments (ngspice writes
none; the generated test cases carry their origin there).

Treatment of an exactly repeated time point (ngspice can write one at a
breakpoint): the later row is dropped, the first one kept. Any time that goes
backwards is an error.

Edges: rising_edges() and frequency() count an edge only after the signal
has left a hysteresis band around the level (default half width 5 % of the
swing) on both sides, and place it where a least-squares line through the
samples inside the band crosses the level: exact on linear ramps, and it
averages sample noise. frequency() also refuses a window with a double or a
missed edge.

Use from a bench: sys.path.insert(0, "benches"); import spiloc_meas as meas.

Sign of currents: ngspice gives the current through a voltage source V1 as
i(v1), flowing from its + node through the source to its - node, so it is
NEGATIVE when the source delivers power. The current drawn from a supply
VDD is therefore -i(vdd); average_power() wants that drawn current.

Command line:
  spiloc_meas.py freq FILE --signal 'v(x)' --level 0.9 [--from T] [--to T]
  spiloc_meas.py lock FILE --ref 'v(ref)' --fb 'v(fb)' --level 0.9 --fref 125e6
  spiloc_meas.py power FILE --supply 'i(vvdd)' --vdd 1.8 --from T --to T
  spiloc_meas.py amp FILE --signal 'v(x)' [--from T] [--to T]
"""

import argparse
import math
import os
import sys

import numpy as np

MIN_ROWS = 4          # fewer data rows than this is not a simulation result
AUTO_HYST = 0.05      # default hysteresis half band, share of the peak-to-peak swing
DOUBLE_EDGE = 0.5     # a period below this share of the median one means a double edge
MISSED_EDGE = 1.5     # a period above this share of the median one means a missed edge


class MeasureError(Exception):
    """Raised for any bad input: no figure is returned from it."""


# ----------------------------------------------------------------------------
# reading

def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_table(path, names=None):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames).

    Returns a dict {name: 1-D float array}, in file order; the first key is
    the scale (normally `time`). With `names`, only those vectors plus the
    scale are returned, and a missing one is an error (name lookup is exact,
    then case-insensitive since ngspice writes names in lower case).
    Raises MeasureError on: missing or unreadable file, no name line, a
    repeated name, a row with the wrong number of fields, a non-numeric field,
    NaN or inf, a truncated last line, a scale that goes backwards, fewer than
    MIN_ROWS rows. An exactly repeated scale value drops the later row.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, "rb") as fh:
            raw = fh.read()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as exc:
        raise MeasureError(f"{path}: not a text table (byte {exc.start} is not ASCII)") from exc
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no newline: file truncated")

    lines = text.split("\n")[:-1]
    k = 0
    while k < len(lines) and (not lines[k].strip() or lines[k].lstrip().startswith("#")):
        k += 1
    if k == len(lines):
        raise MeasureError(f"{path}: no name line (only comments or blank lines)")
    header = lines[k].split()
    if all(_is_number(tok) for tok in header):
        raise MeasureError(f"{path}: line {k + 1}: no name line (set wr_vecnames before wrdata)")
    bad = [tok for tok in header if _is_number(tok)]
    if bad:
        raise MeasureError(f"{path}: line {k + 1}: numeric vector name {bad[0]!r} in the name line")
    if len(set(header)) != len(header):
        dup = sorted({h for h in header if header.count(h) > 1})
        raise MeasureError(f"{path}: line {k + 1}: repeated vector name(s) {dup} "
                           "(set wr_singlescale before wrdata)")
    ncol = len(header)

    rows = []
    lineno = []
    for j in range(k + 1, len(lines)):
        fields = lines[j].split()
        if not fields:
            continue  # a blank line carries no data
        if len(fields) != ncol:
            raise MeasureError(f"{path}: line {j + 1}: {len(fields)} fields, the name line has {ncol}")
        rows.append(fields)
        lineno.append(j + 1)
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least {MIN_ROWS} needed")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for fields, n in zip(rows, lineno):
            for tok in fields:
                if not _is_number(tok):
                    raise MeasureError(f"{path}: line {n}: non-numeric field {tok!r}") from None
        raise MeasureError(f"{path}: unreadable numbers") from None
    finite = np.isfinite(data)
    if not finite.all():
        r, c = np.argwhere(~finite)[0]
        raise MeasureError(f"{path}: line {lineno[r]}: {header[c]} is {rows[r][c]!r} (not finite)")

    t = data[:, 0]
    dt = np.diff(t)
    if (dt < 0).any():
        r = int(np.argmax(dt < 0)) + 1
        raise MeasureError(f"{path}: line {lineno[r]}: {header[0]} goes backwards "
                           f"({rows[r - 1][0]} then {rows[r][0]})")
    keep = np.concatenate(([True], dt > 0))  # drop the later row of an exact repeat
    data = data[keep]
    if len(data) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(data)} distinct time point(s), at least {MIN_ROWS} needed")

    table = {h: data[:, i].copy() for i, h in enumerate(header)}
    if names is None:
        return table
    if isinstance(names, str):
        names = [names]
    out = {header[0]: table[header[0]]}
    lower = {h.lower(): h for h in header}
    for name in names:
        key = name if name in table else lower.get(name.lower())
        if key is None:
            raise MeasureError(f"{path}: no vector {name!r}; the file has {header}")
        out[name] = table[key]
    return out


def scale_of(table):
    """The scale (first column) of a table from read_table."""
    return next(iter(table.values()))


# ----------------------------------------------------------------------------
# checks and windows

def _check_tv(t, v, what="signal"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{what}: time and values must be 1-D")
    if len(t) != len(v):
        raise MeasureError(f"{what}: {len(t)} time points but {len(v)} values")
    if len(t) < 2:
        raise MeasureError(f"{what}: fewer than 2 points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError(f"{what}: NaN or inf in the data")
    if not (np.diff(t) > 0).all():
        raise MeasureError(f"{what}: time not strictly increasing")
    return t, v


def _check_edges(e, what):
    e = np.asarray(e, dtype=float)
    if e.ndim != 1:
        raise MeasureError(f"{what} edges must be 1-D")
    if not np.isfinite(e).all():
        raise MeasureError(f"{what} edges hold NaN or inf")
    if len(e) > 1 and not (np.diff(e) > 0).all():
        raise MeasureError(f"{what} edges not strictly increasing")
    return e


def _window(t, v, t_from, t_to):
    """Samples within [t_from, t_to], with the ends linearly interpolated."""
    lo = t[0] if t_from is None else float(t_from)
    hi = t[-1] if t_to is None else float(t_to)
    if not (math.isfinite(lo) and math.isfinite(hi)):
        raise MeasureError("window ends must be finite")
    if hi <= lo:
        raise MeasureError(f"empty window: from {lo:g} s to {hi:g} s")
    if lo < t[0] or hi > t[-1]:
        raise MeasureError(f"window {lo:g}..{hi:g} s outside the data {t[0]:g}..{t[-1]:g} s")
    inside = (t > lo) & (t < hi)
    tw = np.concatenate(([lo], t[inside], [hi]))
    vw = np.concatenate(([np.interp(lo, t, v)], v[inside], [np.interp(hi, t, v)]))
    return tw, vw


# ----------------------------------------------------------------------------
# edges

def crossings(t, v, level, rising=True):
    """Times where v crosses `level`, linearly interpolated between samples.

    Rising: v[i] < level <= v[i+1]; falling: v[i] >= level > v[i+1] (a sample
    exactly at the level counts as above it, so rising and falling alternate).
    No hysteresis: noise near the level gives extra crossings.
    """
    t, v = _check_tv(t, v)
    level = float(level)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) * (t[idx + 1] - t[idx]) / (v1 - v0)


def _line_crossing(ts, vs, level):
    """Crossing of `level` by the least-squares line through (ts, vs), or None
    when that line does not rise through the level inside the run (a run so
    noisy that the fit means nothing)."""
    tc = ts.mean()
    dt = ts - tc
    slope = np.dot(dt, vs - vs.mean()) / np.dot(dt, dt)
    if not slope > 0:
        return None
    tx = tc + (level - vs.mean()) / slope
    return tx if ts[0] <= tx <= ts[-1] else None


def edges_with_hysteresis(t, v, lo, hi, rising=True, method="fit"):
    """Crossings of level = (lo+hi)/2, each counted only after the signal has
    been at or below `lo` and then reaches `hi` (rising; the mirror for
    falling), so noise near the level gives one edge, not several.

    Each edge is estimated from the samples from the last one at or below lo
    to the first one at or above hi:
      method="fit"  (default) least-squares line through those samples, its
                    crossing of the level: exact on a linear ramp, and it
                    averages the noise of every sample in the band;
      method="last" linear interpolation at the last crossing of the level
                    among those samples.
    """
    t, v = _check_tv(t, v)
    lo, hi = float(lo), float(hi)
    if not hi > lo:
        raise MeasureError(f"hysteresis band needs lo < hi (got {lo:g}, {hi:g})")
    if method not in ("fit", "last"):
        raise MeasureError(f"unknown edge method {method!r}")
    if not rising:
        v, lo, hi = -v, -hi, -lo
    level = 0.5 * (lo + hi)
    state = np.zeros(len(v), dtype=np.int8)
    state[v <= lo] = -1
    state[v >= hi] = 1
    idx = np.nonzero(state)[0]
    lab = state[idx]
    k = np.nonzero((lab[:-1] == -1) & (lab[1:] == 1))[0]
    out = np.empty(len(k))
    for n, (a, b) in enumerate(zip(idx[k], idx[k + 1])):
        ts, vs = t[a:b + 1], v[a:b + 1]
        tx = _line_crossing(ts, vs, level) if method == "fit" else None
        if tx is None:
            # last crossing; one exists: the run starts at or below lo and ends at or above hi
            i = np.nonzero((vs[:-1] < level) & (vs[1:] >= level))[0][-1]
            tx = ts[i] + (level - vs[i]) * (ts[i + 1] - ts[i]) / (vs[i + 1] - vs[i])
        out[n] = tx
    if len(out) > 1 and not (np.diff(out) > 0).all():
        raise MeasureError("edge estimates out of order (noise larger than the band?)")
    return out


def rising_edges(t, v, level, hyst=None, t_from=None, t_to=None):
    """Rising edges through `level` within [t_from, t_to].

    hyst: half width of the hysteresis band in volts; None takes AUTO_HYST of
    the peak-to-peak swing of the window; 0 turns hysteresis off (plain
    crossings). MeasureError if the signal never spans the band.
    """
    t, v = _check_tv(t, v)
    tw, vw = _window(t, v, t_from, t_to)
    level = float(level)
    vmin, vmax = float(vw.min()), float(vw.max())
    if not vmin < level < vmax:
        raise MeasureError(f"signal ({vmin:.4g}..{vmax:.4g} V) does not cross level {level:g} V")
    if hyst is None:
        hyst = AUTO_HYST * (vmax - vmin)
    hyst = float(hyst)
    if hyst < 0:
        raise MeasureError("hysteresis must be >= 0")
    if hyst == 0:
        return crossings(tw, vw, level, rising=True)
    if level - hyst < vmin or level + hyst > vmax:
        raise MeasureError(f"signal ({vmin:.4g}..{vmax:.4g} V) does not span the band "
                           f"{level - hyst:.4g}..{level + hyst:.4g} V")
    return edges_with_hysteresis(tw, vw, level - hyst, level + hyst, rising=True)


def _check_regular(e, what):
    """Refuse edge lists with a double edge (a period below DOUBLE_EDGE of the
    median) or a missed one (a period above MISSED_EDGE of the median)."""
    p = np.diff(e)
    med = float(np.median(p))
    if p.min() < DOUBLE_EDGE * med:
        i = int(np.argmin(p))
        raise MeasureError(f"{what}: double edge at {e[i + 1]:.6g} s (period {p[i]:.3g} s, "
                           f"median {med:.3g} s): noise at the level? use hysteresis")
    if p.max() > MISSED_EDGE * med:
        i = int(np.argmax(p))
        raise MeasureError(f"{what}: missed edge between {e[i]:.6g} s and {e[i + 1]:.6g} s "
                           f"(period {p[i]:.3g} s, median {med:.3g} s): swing below the band, "
                           "or a window that is not steady")


def frequency(t, v, level, t_from=None, t_to=None, hyst=None):
    """Frequency in Hz from the rising edges in the window: (n-1)/(t_last-t_first).

    Edges come from rising_edges() (hysteresis of AUTO_HYST of the swing unless
    `hyst` says otherwise). MeasureError if fewer than 3 edges, or if one
    period is below half the median (a double edge) or above 1.5 times it (a
    missed edge): the window must hold a steady signal.
    """
    e = rising_edges(t, v, level, hyst=hyst, t_from=t_from, t_to=t_to)
    if len(e) < 3:
        raise MeasureError(f"{len(e)} rising edge(s) through {float(level):g} V in the window, 3 needed")
    _check_regular(e, "frequency")
    return (len(e) - 1) / (e[-1] - e[0])


# ----------------------------------------------------------------------------
# phase and lock

def phase_errors(ref_edges, fb_edges):
    """For each REF edge, (nearest FB edge) - (REF edge), in seconds.

    Sign: POSITIVE when FB LAGS REF (the FB edge comes after the REF edge),
    negative when FB leads. Ties go to the earlier FB edge.
    """
    ref = _check_edges(ref_edges, "REF")
    fb = _check_edges(fb_edges, "FB")
    if len(ref) == 0 or len(fb) == 0:
        raise MeasureError("phase_errors needs at least one REF and one FB edge")
    if len(fb) == 1:
        return fb[0] - ref
    j = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    before, after = fb[j - 1], fb[j]
    nearest = np.where(ref - before <= after - ref, before, after)
    return nearest - ref


def judge_lock(ref_edges, fb_edges, fref_hz, n_last=8, max_phase_s=50e-12, max_ppm=200):
    """Judge lock over the last n_last REF cycles.

    Scored REF edges: those within half a reference period of the span of the
    FB edges (so a REF edge at the very end of a run, whose lagging FB edge
    fell past the end, is not paired with the previous FB edge); the last
    n_last of them are used.
    Returns a dict:
      locked        1 if phase_err_ps <= max_phase_s and |freq_err_ppm| <= max_ppm, else 0
      phase_err_ps  largest |phase error| over those edges, ps
      mean_phase_ps signed mean phase error (positive: FB lags REF), ps
      freq_err_ppm  FB frequency over its last n_last cycles vs fref_hz, ppm
      fb_freq_hz    that FB frequency
      n_scored      REF edges scored
    MeasureError if fewer than n_last+1 edges of REF or FB.
    """
    ref = _check_edges(ref_edges, "REF")
    fb = _check_edges(fb_edges, "FB")
    fref_hz = float(fref_hz)
    n_last = int(n_last)
    if not (math.isfinite(fref_hz) and fref_hz > 0):
        raise MeasureError(f"fref must be a positive frequency, got {fref_hz!r}")
    if n_last < 1:
        raise MeasureError("n_last must be at least 1")
    if len(ref) < n_last + 1 or len(fb) < n_last + 1:
        raise MeasureError(f"lock needs {n_last + 1} edges of each: REF has {len(ref)}, FB has {len(fb)}")
    half = 0.5 / fref_hz
    scored = ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)]
    if len(scored) < n_last:
        raise MeasureError(f"only {len(scored)} REF edges overlap the FB edges, {n_last} needed")
    err = phase_errors(scored[-n_last:], fb)
    f_fb = n_last / (fb[-1] - fb[-1 - n_last])
    ppm = (f_fb / fref_hz - 1.0) * 1e6
    worst = float(np.max(np.abs(err)))
    locked = int(worst <= max_phase_s and abs(ppm) <= max_ppm)
    return {
        "locked": locked,
        "phase_err_ps": worst * 1e12,
        "mean_phase_ps": float(np.mean(err)) * 1e12,
        "freq_err_ppm": float(ppm),
        "fb_freq_hz": float(f_fb),
        "n_scored": int(n_last),
    }


# ----------------------------------------------------------------------------
# power and swing

def average_power(t, i_supply, vdd, t_from, t_to):
    """Mean supply power in W over [t_from, t_to]: trapezoid mean of vdd*i.

    i_supply is the current DRAWN from the supply, positive; from ngspice that
    is -i(vvdd) for a source `Vvdd VDD 0 ...` (i(v) is negative when the source
    delivers power). vdd: a number or a vector on the same time points.
    MeasureError if the mean comes out negative (a sign mistake or a wrong vector).
    """
    t, i = _check_tv(t, i_supply, "supply current")
    if np.ndim(vdd) == 0:
        p = float(vdd) * i
    else:
        t, vv = _check_tv(t, vdd, "supply voltage")
        p = vv * i
    tw, pw = _window(t, p, t_from, t_to)
    mean = float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))
    if not math.isfinite(mean):
        raise MeasureError("power is not finite")
    if mean < 0:
        raise MeasureError(f"mean supply power {mean:.4g} W is negative: pass the drawn current, -i(v)")
    return mean


def amplitude(t, v, t_from=None, t_to=None):
    """(max - min)/2 of v over the window."""
    t, v = _check_tv(t, v)
    _, vw = _window(t, v, t_from, t_to)
    if len(vw) < MIN_ROWS:
        raise MeasureError(f"only {len(vw) - 2} sample(s) inside the window")
    return 0.5 * float(vw.max() - vw.min())


# ----------------------------------------------------------------------------
# command line

def _time(table, path):
    name = next(iter(table))
    if name.lower() != "time":
        raise MeasureError(f"{path}: first column is {name!r}, a transient table (time) is needed")
    return table[name]


def _cmd_freq(a):
    tab = read_table(a.file, [a.signal])
    t = _time(tab, a.file)
    f = frequency(t, tab[a.signal], a.level, a.t_from, a.t_to, hyst=a.hyst)
    return [("freq_hz", f)]


def _cmd_lock(a):
    tab = read_table(a.file, [a.ref, a.fb])
    t = _time(tab, a.file)
    re_ = rising_edges(t, tab[a.ref], a.level, hyst=a.hyst)
    fe = rising_edges(t, tab[a.fb], a.level, hyst=a.hyst)
    res = judge_lock(re_, fe, a.fref, n_last=a.n_last, max_phase_s=a.max_phase, max_ppm=a.max_ppm)
    return list(res.items())


def _cmd_power(a):
    tab = read_table(a.file, [a.supply])
    t = _time(tab, a.file)
    return [("power_w", average_power(t, -tab[a.supply], a.vdd, a.t_from, a.t_to))]


def _cmd_amp(a):
    tab = read_table(a.file, [a.signal])
    t = _time(tab, a.file)
    return [("amplitude_v", amplitude(t, tab[a.signal], a.t_from, a.t_to))]


def _parser():
    p = argparse.ArgumentParser(prog="spiloc_meas.py",
                                description="Figures from ngspice wrdata tables (exit 2 on any bad input).")
    sub = p.add_subparsers(dest="cmd", required=True)

    f = sub.add_parser("freq", help="frequency from rising edges")
    f.add_argument("file")
    f.add_argument("--signal", required=True)
    f.add_argument("--level", type=float, required=True)
    f.add_argument("--from", dest="t_from", type=float)
    f.add_argument("--to", dest="t_to", type=float)
    f.add_argument("--hyst", type=float, help="hysteresis half band in V (default 5%% of the swing, 0 = off)")
    f.set_defaults(run=_cmd_freq)

    k = sub.add_parser("lock", help="lock judgement of REF and FB")
    k.add_argument("file")
    k.add_argument("--ref", required=True)
    k.add_argument("--fb", required=True)
    k.add_argument("--level", type=float, required=True)
    k.add_argument("--fref", type=float, required=True)
    k.add_argument("--n-last", dest="n_last", type=int, default=8)
    k.add_argument("--max-phase", dest="max_phase", type=float, default=50e-12)
    k.add_argument("--max-ppm", dest="max_ppm", type=float, default=200.0)
    k.add_argument("--hyst", type=float)
    k.set_defaults(run=_cmd_lock)

    w = sub.add_parser("power", help="mean supply power; --supply is ngspice's i(V) of the supply source")
    w.add_argument("file")
    w.add_argument("--supply", required=True)
    w.add_argument("--vdd", type=float, required=True)
    w.add_argument("--from", dest="t_from", type=float, required=True)
    w.add_argument("--to", dest="t_to", type=float, required=True)
    w.set_defaults(run=_cmd_power)

    m = sub.add_parser("amp", help="half the peak-to-peak swing")
    m.add_argument("file")
    m.add_argument("--signal", required=True)
    m.add_argument("--from", dest="t_from", type=float)
    m.add_argument("--to", dest="t_to", type=float)
    m.set_defaults(run=_cmd_amp)
    return p


def main(argv=None):
    args = _parser().parse_args(argv)  # argparse itself exits 2 on bad arguments
    try:
        results = args.run(args)
    except MeasureError as exc:
        print(f"spiloc_meas: error: {exc}", file=sys.stderr)
        return 2
    except Exception as exc:  # never let a crash pass for a figure
        print(f"spiloc_meas: internal error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 2
    for name, value in results:
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
