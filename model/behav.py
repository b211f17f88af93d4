#!/usr/bin/env python3
"""The behavioural loop (model/loop.cir) filled with a corner's fitted figures, run and read.

    run(params, work, fref_hz, tstop_us=30) -> dict(lock_us, locked, cal_fail, ...)

One cold start from power-down with the logic in d_cosim: reset released at trst, then both
calibrations (amplitude trim, band search), closing and lock, as the sequencer makes them.
Optional events in the same run: ref_events (a phase step, a frequency step, loss and return of
REF; see deck_params) and writes (register writes on the APB port, e.g. HOLD set and cleared;
see run). In the
run folder `work` it compiles model/vco.va and model/ref.va with OpenVAF, builds the logic
(tb/spiloc_ctrl_cosim.sv and rtl/*.sv) with `ngspice vlnggen` (Verilator), writes loop.cir with
the figures in its .param lines and runs `ngspice -b` on one thread.

params (a dict of the fitted figures; SI units):
  f_band_hz      16 band frequencies at VCTRL v0_v (band 0 highest)              required
  kvco_hz_per_v  oscillator gain at v0_v                                          required
  amp_by_code    32 tank peaks a side by header code, V, or
  amp_fit        polynomial coefficients of the peak in the code (numpy.polyval order)
  icp_a          pump current at the code icp_code (1: the sequencer's reset code), A
  r_ohm, c1_f, c2_f                the filter
  r_loc_ohm, c_loc_f               the core's series R and capacitance at the varactor node
  vpre_v         preset level, V
  share          the amplitude detector's share s (about 0.02)
optional: v0_v (0.9), kvco2_hz_per_v2 (0), kref_hz and kexp (gain scaling with the band's
  frequency; 0 = flat), dfamp_hz (frequency shift a header code, 0), amp_ref_code (the header code
  of f_band_hz, 7), icp_code (1), c_pump_f and c_core_f (0.05 pF each), vdd_v (1.8),
  taua_s (envelope time constant, 5 ns).

Returned: lock_us (release of reset to the LOCK flag's first rise, nan when it never rose),
locked (1 if LOCK ever rose), cal_fail (CAL_FAIL at the end), lock_end, lock_rises (how often
LOCK rose, from the 1 ns grid of loop_wave.txt), band, amp (codes at the end),
vctrl_end_v, f_end_hz, t_rel_us, wall_s (build and run), deck and log paths; the run folder
keeps loop_wave.txt (VCTRL, frequency, LOCK, CAL_FAIL, band and header codes on a 1 ns grid),
which plot_run() draws.
A run that fails (a tool missing, a build or simulation error, a figure not printed) raises
BehavError.

Command line (a run by hand; figures on standard output as `name = number`):
    python3 model/behav.py --params fit.json --work DIR --fref-mhz 125 [--tstop-us 30]
"""
import argparse
import contextlib
import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spiloc_slots  # noqa: E402  (benches/spiloc_slots.py: the machine's ngspice slots)

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LOOP_CIR = os.path.join(HERE, "loop.cir")
VA_FILES = {"vco.osdi": os.path.join(HERE, "vco.va"), "ref.osdi": os.path.join(HERE, "ref.va")}
COSIM_SV = os.path.join(ROOT, "tb", "spiloc_ctrl_cosim.sv")
COSIM_TOP = "spiloc_ctrl_cosim"
RTL_GLOB = os.path.join(ROOT, "rtl", "*.sv")
SO_NAME = "spiloc_ctrl.so"
TSTOP_US_MAX = 30.0               # R12: a run simulates 30 us at most
NGSPICE_TIMEOUT_S = 1200          # a run that takes longer is a failure (plan: under 10 minutes)
BUILD_TIMEOUT_S = 600
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)"


class BehavError(Exception):
    pass


# --------------------------------------------------------------------------- parameters

REF_EVENTS = ("dph", "tphstep", "fref2", "tfstep", "tloss", "tback")
FPCLK_HZ = 50e6                   # register clock of the deck (spiloc_regs: 50 MHz)
APB_PINS = ["psel", "penable", "pwrite", "paddr3", "paddr2", "paddr1", "paddr0", "pwdata7",
            "pwdata6", "pwdata5", "pwdata4", "pwdata3", "pwdata2", "pwdata1", "pwdata0"]
T_EDGE = 20e-12                   # ramp of the register port's sources


def deck_params(params, fref_hz, tstop_us, ref_events=None):
    """The .param values of loop.cir from the fitted figures (names as in loop.cir).
    ref_events: optional {name: value} of the reference's events (REF_EVENTS: phase step dph in
    cycles at tphstep, frequency fref2 from tfstep, REF absent from tloss to tback; times in s)."""
    p = dict(params)
    out = {}
    for k, v in (ref_events or {}).items():
        if k not in REF_EVENTS:
            raise BehavError("unknown reference event %s (known: %s)" % (k, ", ".join(REF_EVENTS)))
        out[k] = float(v)
    fb = [float(x) for x in p["f_band_hz"]]
    if len(fb) != 16:
        raise BehavError("f_band_hz needs 16 values, got %d" % len(fb))
    for k, f in enumerate(fb):
        out["f%d" % k] = f
    if "amp_by_code" in p:
        amps = [float(x) for x in p["amp_by_code"]]
    elif "amp_fit" in p:
        co = [float(x) for x in p["amp_fit"]]
        amps = []
        for c in range(32):
            a = 0.0
            for x in co:
                a = a * c + x
            amps.append(a)
    else:
        raise BehavError("params need amp_by_code (32 values) or amp_fit")
    if len(amps) != 32:
        raise BehavError("amp_by_code needs 32 values, got %d" % len(amps))
    for k, a in enumerate(amps):
        out["a%d" % k] = a
    out.update({
        "fref": float(fref_hz),
        "fpclk": FPCLK_HZ,
        "tstop": float(tstop_us) * 1e-6,
        "vdd": float(p.get("vdd_v", 1.8)),
        "v0": float(p.get("v0_v", 0.9)),
        "kvco": float(p["kvco_hz_per_v"]),
        "kvco2": float(p.get("kvco2_hz_per_v2", 0.0)),
        "kref": float(p.get("kref_hz", 0.0)),
        "kexp": float(p.get("kexp", 0.0)),
        "dfamp": float(p.get("dfamp_hz", 0.0)),
        "amp_ref": float(p.get("amp_ref_code", 7)),
        "taua": float(p.get("taua_s", 5e-9)),
        "icp": float(p["icp_a"]),
        "icp_code": float(p.get("icp_code", 1)),
        "r": float(p["r_ohm"]),
        "c1": float(p["c1_f"]),
        "c2": float(p["c2_f"]),
        "cpump": float(p.get("c_pump_f", 0.05e-12)),
        "ccore": float(p.get("c_core_f", 0.05e-12)),
        "rloc": float(p["r_loc_ohm"]),
        "cloc": float(p["c_loc_f"]),
        "vpre": float(p["vpre_v"]),
        "share": float(p["share"]),
    })
    for k, v in out.items():
        if not math.isfinite(v):
            raise BehavError("parameter %s is not a number (%r)" % (k, v))
    for k in ("fref", "tstop", "kvco", "icp", "r", "c1", "c2", "rloc", "cloc", "share"):
        if out[k] <= 0:
            raise BehavError("parameter %s must be positive (%g)" % (k, out[k]))
    if out["tstop"] > TSTOP_US_MAX * 1e-6 * (1 + 1e-9):
        raise BehavError("tstop %.3g us is past the %g us a run may simulate" %
                         (out["tstop"] * 1e6, TSTOP_US_MAX))
    return out


def fill_params(text, values):
    """Replace the value of each `name = value` in the deck's .param lines (several may share a
    line). Every name must be found exactly once."""
    lines = text.split("\n")
    seen = {k: 0 for k in values}
    for i, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        body, sep, comment = line.partition("$")

        def sub(m):
            name = m.group(1)
            if name in values:
                seen[name] += 1
                return "%s = %.9g " % (name, values[name])
            return m.group(0)
        body = re.sub(r"(\w+)\s*=\s*(\S+)\s*", sub, body[len(".param"):])
        lines[i] = ".param" + body.rstrip() + ((" " + sep + comment) if sep else "")
    bad = [k for k, n in seen.items() if n != 1]
    if bad:
        raise BehavError("loop.cir: parameters found %s times: %s" %
                         ([seen[k] for k in bad], ", ".join(bad)))
    return "\n".join(lines)


def apb_sources(writes, vdd, fpclk=FPCLK_HZ):
    """PWL sources of the register port for writes [(t_s, addr, data), ...] in time order: each
    a setup cycle (PSEL, PWRITE, PADDR, PWDATA) from the first falling pclk edge after t, then an
    access cycle (PENABLE); spiloc_regs takes the write on the rising edge that ends it. Every
    change sits on a falling edge, half a cycle from the rising edges that sample it."""
    changes = {p: [] for p in APB_PINS}
    t_free = 0.0
    for t, addr, data in writes:
        addr, data = int(addr), int(data)
        if not (0 <= addr < 16 and 0 <= data < 256):
            raise BehavError("register write out of range: address %r, data %r" % (addr, data))
        k = math.ceil(float(t) * fpclk - 0.5 - 1e-9)      # first falling edge (k + 1/2)/f at or after t
        t_set, t_en, t_end = [(k + 0.5 + j) / fpclk for j in (0, 1, 2)]
        if t_set < t_free + 0.5 / fpclk:
            raise BehavError("register write at %.4g s starts before the one before has ended"
                             " and idled a cycle" % t)
        t_free = t_end
        lv = {"psel": 1, "pwrite": 1}
        lv.update({"paddr%d" % i: (addr >> i) & 1 for i in range(4)})
        lv.update({"pwdata%d" % i: (data >> i) & 1 for i in range(8)})
        for p in APB_PINS:
            if p == "penable":
                changes[p] += [(t_en, 1), (t_end, 0)]
            elif lv.get(p):
                changes[p] += [(t_set, 1), (t_end, 0)]
    lines = []
    for p in APB_PINS:
        if not changes[p]:
            lines.append("V%s %s 0 0" % (p, p))
            continue
        pts, level = ["0 0"], 0
        for tc, new in changes[p]:
            pts.append("%.12g %g %.12g %g" % (tc, level * vdd, tc + T_EDGE, new * vdd))
            level = new
        lines.append("V%s %s 0 PWL(%s)" % (p, p, " ".join(pts)))
    return lines


def fill_apb(text, lines):
    """Replace the register port's sources between *APB_BEGIN and *APB_END."""
    m = re.search(r"(?ms)^\*APB_BEGIN\n.*?^\*APB_END\n", text)
    if not m:
        raise BehavError("loop.cir: no *APB_BEGIN .. *APB_END block")
    return text[:m.start()] + "*APB_BEGIN\n" + "\n".join(lines) + "\n*APB_END\n" + text[m.end():]


def absolute_includes(text):
    """Make the deck's .include paths absolute (relative to model/)."""
    def sub(m):
        path = m.group(1)
        if not os.path.isabs(path):
            path = os.path.join(HERE, path)
        if not os.path.exists(path):
            raise BehavError("included file %s is missing" % path)
        return ".include %s" % path
    return re.sub(r"(?mi)^\.include\s+(\S+)\s*$", sub, text)


# --------------------------------------------------------------------------- tools

def need_tool(name):
    path = shutil.which(name)
    if not path:
        raise BehavError("%s is not on PATH" % name)
    return path


def run_cmd(cmd, cwd, logname, timeout):
    """cmd in cwd, its output in logname; an ngspice run first takes one of the machine's slots
    (benches/spiloc_slots.py)."""
    slot = spiloc_slots.machine_slot() if os.path.basename(cmd[0]) == "ngspice" else contextlib.nullcontext()
    with slot, open(os.path.join(cwd, logname), "w") as lf:
        try:
            r = subprocess.run(cmd, cwd=cwd, stdout=lf, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BehavError("%s timed out after %d s (log %s)" % (cmd[0], timeout, logname))
    return r.returncode


def compile_va(work):
    """vco.va and ref.va compiled by OpenVAF into the run folder."""
    need_tool("openvaf")
    for osdi, src in VA_FILES.items():
        rc = run_cmd(["openvaf", src, "-o", osdi], work, osdi + ".log", 300)
        if rc != 0 or not os.path.exists(os.path.join(work, osdi)):
            raise BehavError("openvaf failed on %s (log %s)" % (src, os.path.join(work, osdi + ".log")))


def cosim_ports(sv_path=COSIM_SV):
    """The widths of the cosim top's one input and one output vector, read from its header."""
    if not os.path.exists(sv_path):
        raise BehavError("the logic's cosim wrapper %s does not exist" % sv_path)
    with open(sv_path) as f:
        text = re.sub(r"//[^\n]*", "", f.read())
    m = re.search(r"\bmodule\s+%s\b(.*?);" % COSIM_TOP, text, re.S)
    if not m:
        raise BehavError("%s: no module %s" % (sv_path, COSIM_TOP))
    ins = re.findall(r"\binput\s+(?:wire\s+|logic\s+)?\[(\d+)\s*:\s*0\]", m.group(1))
    outs = re.findall(r"\boutput\s+(?:wire\s+|logic\s+|reg\s+)?\[(\d+)\s*:\s*0\]", m.group(1))
    if len(ins) != 1 or len(outs) != 1:
        raise BehavError("%s: the cosim top needs one input vector and one output vector" % sv_path)
    return int(ins[0]) + 1, int(outs[0]) + 1


def build_logic(work, sv_path=COSIM_SV):
    """Verilate the cosim wrapper and the RTL into a shared library for d_cosim (vlnggen)."""
    need_tool("ngspice")
    need_tool("verilator")
    rtl = sorted(glob.glob(RTL_GLOB))
    if not rtl:
        raise BehavError("no RTL in %s" % RTL_GLOB)
    for stale in glob.glob(os.path.join(work, "*.so")) + glob.glob(os.path.join(work, ".so")):
        os.remove(stale)
    # -j 1: the C++ build on one core, as every run here keeps to one
    cmd = ["ngspice", "vlnggen", "--", "-j", "1", "--top-module", COSIM_TOP,
           os.path.abspath(sv_path)] + rtl
    rc = run_cmd(cmd, work, "vlnggen.log", BUILD_TIMEOUT_S)
    # vlnggen names the library after the first *.v source; with *.sv sources only it writes
    # ".so" (an empty stem). Take whichever it made.
    made = [p for p in glob.glob(os.path.join(work, "*.so")) + glob.glob(os.path.join(work, ".so"))]
    if rc != 0 or len(made) != 1:
        raise BehavError("vlnggen did not build the logic (log %s)" % os.path.join(work, "vlnggen.log"))
    os.replace(made[0], os.path.join(work, SO_NAME))
    return os.path.join(work, SO_NAME)


# --------------------------------------------------------------------------- reading the log

def parse_log(text):
    """The figures of a loop.cir run: `name = number` lines. Returns a dict of those found (a
    name printed twice, or a value that is not a number, is an error)."""
    out = {}
    names = ("t_rel_us", "lock_max", "lock_end", "calf_end", "vctrl_end", "f_end_ghz",
             "band_end", "amp_end", "t_lock_us")
    for n in names:
        vals = re.findall(r"(?m)^\s*%s\s*=\s*%s" % (re.escape(n), NUM), text)
        if len(vals) > 1:
            raise BehavError("the run printed %s %d times" % (n, len(vals)))
        if vals:
            v = float(vals[0])
            if not math.isfinite(v):
                raise BehavError("%s is not a number (%s)" % (n, vals[0]))
            out[n] = v
    return out


def judge(fig, vdd):
    """The run's results from its figures: every figure but t_lock_us must be there."""
    need = ("t_rel_us", "lock_max", "lock_end", "calf_end", "vctrl_end", "f_end_ghz",
            "band_end", "amp_end")
    missing = [n for n in need if n not in fig]
    if missing:
        raise BehavError("the run did not print %s" % ", ".join(missing))
    locked = 1 if fig["lock_max"] > vdd / 2 else 0
    if locked and "t_lock_us" not in fig:
        raise BehavError("LOCK rose but its time was not measured")
    if not locked and "t_lock_us" in fig:
        raise BehavError("a lock time was printed but LOCK never rose")
    lock_us = fig["t_lock_us"] - fig["t_rel_us"] if locked else float("nan")
    return {
        "lock_us": lock_us,
        "locked": locked,
        "cal_fail": 1 if fig["calf_end"] > vdd / 2 else 0,
        "lock_end": 1 if fig["lock_end"] > vdd / 2 else 0,
        "band": int(round(fig["band_end"])),
        "amp": int(round(fig["amp_end"])),
        "vctrl_end_v": fig["vctrl_end"],
        "f_end_hz": fig["f_end_ghz"] * 1e9,
        "t_rel_us": fig["t_rel_us"],
    }


# --------------------------------------------------------------------------- the run

def read_wave(work):
    """loop_wave.txt of a run folder: {column name: array} (time first)."""
    import numpy as np
    path = os.path.join(work, "loop_wave.txt")
    try:
        with open(path) as f:
            head = f.readline().split()
        d = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise BehavError("cannot read %s: %s" % (path, e))
    need = ("time", "v(vctrl)", "v(fmon)", "v(lock)", "v(calf)", "bandv", "ampv")
    if tuple(head) != need or d.shape[1] != len(need) or len(d) < 2:
        raise BehavError("%s: columns %s, expected %s" % (path, head, need))
    return {n: d[:, i] for i, n in enumerate(head)}


def rises(x, level):
    """How many times x crosses level upwards."""
    return int(((x[:-1] <= level) & (x[1:] > level)).sum())


def write_deck(params, work, fref_hz, tstop_us, ref_events=None, writes=None):
    with open(LOOP_CIR) as f:
        text = f.read()
    values = deck_params(params, fref_hz, tstop_us, ref_events)
    text = absolute_includes(fill_params(text, values))
    text = fill_apb(text, apb_sources(writes or [], values["vdd"]))
    deck = os.path.join(work, "loop.cir")
    with open(deck, "w") as f:
        f.write(text)
    return deck, values


def run(params, work, fref_hz, tstop_us=30, sv_path=COSIM_SV, ref_events=None, writes=None):
    """One cold start of the behavioural loop in the folder `work` (created if missing).
    ref_events: see deck_params. writes: register writes [(t_s, addr, data), ...] in time order,
    e.g. CTRL (address 0) = 0x02 sets HOLD, 0x00 clears it, 0x04 is START, 0x01 is PD."""
    t0 = time.time()
    os.makedirs(work, exist_ok=True)
    work = os.path.abspath(work)
    n_in, n_out = cosim_ports(sv_path)
    deck, values = write_deck(params, work, fref_hz, tstop_us, ref_events, writes)
    with open(deck) as f:
        joined = re.sub(r"\n\+", " ", f.read())          # SPICE continuation lines
    inst = re.search(r"(?m)^Actrl\s+\[([^\]]*)\]\s*\[([^\]]*)\]\s*ctrl_m\s*$", joined)
    if not inst:
        raise BehavError("loop.cir: no d_cosim instance Actrl")
    nin = len(inst.group(1).split())
    nout = len(inst.group(2).split())
    if (nin, nout) != (n_in, n_out):
        raise BehavError("loop.cir connects %d inputs and %d outputs; %s has %d and %d" %
                         (nin, nout, sv_path, n_in, n_out))
    compile_va(work)
    build_logic(work, sv_path)
    need_tool("ngspice")
    rc = run_cmd(["ngspice", "-b", "loop.cir"], work, "loop.log", NGSPICE_TIMEOUT_S)
    with open(os.path.join(work, "loop.log"), errors="replace") as f:
        text = f.read()
    if rc != 0:
        raise BehavError("ngspice exited with %d (log %s)" % (rc, os.path.join(work, "loop.log")))
    for bad in ("Transient solution failed", "simulation(s) aborted", "Timestep too small",
                "Error: ", "singular matrix"):
        if bad in text:
            raise BehavError("the run failed: '%s' in %s" % (bad.strip(), os.path.join(work, "loop.log")))
    res = judge(parse_log(text), values["vdd"])
    wave = read_wave(work)
    res["lock_rises"] = rises(wave["v(lock)"], values["vdd"] / 2)
    res["wall_s"] = time.time() - t0
    res["deck"] = deck
    res["log"] = os.path.join(work, "loop.log")
    return res


def plot_run(work, png, title):
    """The cold start of a run folder: frequency and VCTRL, codes, flags (loop_wave.txt)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    col = read_wave(work)
    t = col["time"] * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    ax[0].plot(t, col["v(fmon)"], lw=0.8)
    ax[0].set_ylabel("f (GHz)")
    a2 = ax[0].twinx()
    a2.plot(t, col["v(vctrl)"], lw=0.8, color="tab:orange")
    a2.set_ylabel("VCTRL (V)", color="tab:orange")
    ax[1].step(t, col["bandv"], where="post", label="BAND")
    ax[1].step(t, col["ampv"], where="post", label="AMP")
    ax[1].set_ylabel("code")
    ax[1].legend(loc="upper right")
    ax[2].plot(t, col["v(lock)"], label="LOCK")
    ax[2].plot(t, col["v(calf)"], "--", label="CAL_FAIL")
    ax[2].set_ylabel("flag (V)")
    ax[2].set_xlabel("time (us)")
    ax[2].legend(loc="upper left")
    ax[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", required=True, help="JSON file of the fitted figures")
    ap.add_argument("--work", required=True, help="run folder")
    ap.add_argument("--fref-mhz", type=float, required=True)
    ap.add_argument("--tstop-us", type=float, default=30.0)
    ap.add_argument("--cosim", default=COSIM_SV, help="cosim wrapper (default tb/spiloc_ctrl_cosim.sv)")
    ap.add_argument("--plot", help="write the cold start's plot to this PNG")
    a = ap.parse_args(argv)
    with open(a.params) as f:
        params = json.load(f)
    try:
        res = run(params, a.work, a.fref_mhz * 1e6, a.tstop_us, a.cosim)
    except BehavError as e:
        print("behav: %s" % e, file=sys.stderr)
        return 1
    for k in ("lock_us", "locked", "cal_fail", "lock_end", "lock_rises", "band", "amp",
              "vctrl_end_v", "f_end_hz", "wall_s"):
        print("%s = %.6g" % (k, res[k]))
    if a.plot:
        plot_run(a.work, a.plot, "behavioural loop, cold start, fref %.1f MHz" % a.fref_mhz)
    return 0


if __name__ == "__main__":
    sys.exit(main())
