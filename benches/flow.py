#!/usr/bin/env python3
"""Bench `flow`: the logic (rtl/, top spiloc_ctrl) through the OpenROAD flow on sky130hd, then
DRC, LVS and timing of what it routed.

Run from the project root: `python3 benches/flow.py`. Under signoff (a command bench with
no_corners) it works in $SIGNOFF_DIR; by hand (`make flow`), in build/flow (--work DIR to change).
It needs no $SIGNOFF_HEADER or $SIGNOFF_NETLIST: no analog cell is simulated.

Steps (each one's log is in the work folder; any step that fails stops the bench, exit 1):
 1. ORFS (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk finish`), WORK_HOME = WORK/orfs,
    emptied first; NUM_CORES = 2 (the tools' threads). Reads flow/spiloc_ctrl.sdc.
 2. OpenSTA (openroad, flow/sta.tcl) on 6_final.odb with the flow's extraction (6_final.spef),
    one Liberty corner a session: slow (ss, 1.60 V, 100 C) for setup, fast (ff, 1.95 V, -40 C) for
    hold; max slew, capacitance and fanout violators counted at both. The slow session also
    writes the final netlist with supply pins for LVS.
 3. DRC: Magic with the kit's deck (drc(full)) on 6_final.gds (flow/drc.tcl).
 4. LVS: Magic's extraction of 6_final.gds (flow/lvs_extract.tcl) against that netlist, Netgen
    with the kit's setup (sky130A_setup.tcl).
 5. The layout's picture (flow/plot_layout.py, KLayout) as WORK/ctrl_layout.png.
Magic's two runs and the two timing sessions go two at a time (2 cores).

Prints on stdout `setup_slack_ns = X` (slow), `hold_slack_ns = X` (fast), `drc_errors = N`,
`lvs_errors = N`, `electrical_violations = N` (slew + capacitance + fanout violators, both
corners), and extras: cell and instance counts, core area and utilisation, each corner's
figures, and the run's seconds. A report that is missing or can't be read is an error, never 0.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "spiloc_ctrl"
PLATFORM = "sky130hd"
NUM_CORES = 2
LIBDIR = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
# the flow's Liberty corners (flow/config.mk: SLOW_LIB_FILES, FAST_LIB_FILES)
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
               "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
STA_KEYS = ["setup_slack_ns", "hold_slack_ns", "setup_violations", "hold_violations",
            "max_slew_violations", "max_cap_violations", "max_fanout_violations", "clocks",
            "instances"]


class BenchError(Exception):
    pass


def log(msg):
    print(f"flow.py: {msg}", file=sys.stderr, flush=True)


# ---- report parsers (tests/test_flow.py)

def _spl_lines(text):
    """The `spl NAME = VALUE` lines of a tool's output, as a dict of strings."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^spl (\w+) = (.*?)\s*$", line)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def _number(value, name, integer=False):
    try:
        x = int(value) if integer else float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{name}: {value!r} is not a number")
    if x != x or x in (float("inf"), float("-inf")):
        raise BenchError(f"{name}: {value!r} is not finite")
    return x


def parse_sta(text):
    """Figures of one corner from flow/sta.tcl's output. Raises BenchError when a figure is
    missing or not a number, when the session reported an error, or when no clock was defined."""
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise BenchError("the timing session reported an error")
    got = _spl_lines(text)
    fig = {}
    for key in STA_KEYS:
        if key not in got:
            raise BenchError(f"timing: no {key} line")
        fig[key] = _number(got[key], key, integer=not key.endswith("_ns"))
    if fig["clocks"] < 1:
        raise BenchError("timing: no clock defined")
    # a worst slack of the timer's infinity means nothing was timed
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if abs(fig[key]) > 1e6:
            raise BenchError(f"timing: {key} = {fig[key]}: no path was timed")
    fig["corner"] = got.get("corner", "")
    return fig


def parse_drc(text):
    """drc_errors from flow/drc.tcl's output (Magic). Raises BenchError when missing."""
    if "spl error:" in text:
        raise BenchError("Magic's DRC run failed: " + text.split("spl error:", 1)[1].strip()[:200])
    got = _spl_lines(text)
    if "drc_errors" not in got:
        raise BenchError("DRC: no drc_errors line")
    n = _number(got["drc_errors"], "drc_errors", integer=True)
    if n < 0:
        raise BenchError(f"DRC: negative count {n}")
    return n


def parse_netgen(report):
    """LVS errors of the top cell from Netgen's text report (`lvs ... report`).

    Netgen compares each standard cell as a black box first (a cell's unused pin shows there as
    "(no matching pin)" and is no error), then the top cell, after the last "Subcircuit
    summary:". The count is the difference in devices and in nets between the two netlists,
    plus every "(no matching ...)" line of the top cell's block, plus one for property errors;
    0 only when the last final result is "Circuits match uniquely." and that count is 0; at
    least 1 when it is anything else. Raises BenchError when the report has no summary of the
    top cell, no device or net counts in it, or no final result."""
    if "Subcircuit summary:" not in report:
        raise BenchError("Netgen: no summary of the top cell in the report")
    top = report.rsplit("Subcircuit summary:", 1)[1]
    dev = re.findall(r"^Number of devices:\s*(\d+)\s*\|\s*Number of devices:\s*(\d+)", top, re.M)
    net = re.findall(r"^Number of nets:\s*(\d+)\s*\|\s*Number of nets:\s*(\d+)", top, re.M)
    finals = re.findall(r"^Final result:\s*(.*?)\s*$", top, re.M)
    if not dev or not net:
        raise BenchError("Netgen: no device or net counts for the top cell")
    if not finals:
        raise BenchError("Netgen: no final result for the top cell")
    d1, d2 = (int(x) for x in dev[-1])
    n1, n2 = (int(x) for x in net[-1])
    errors = abs(d1 - d2) + abs(n1 - n2)
    errors += len(re.findall(r"\(no matching \w+\)", top))
    if re.search(r"Property errors were found", top):
        errors += 1
    if finals[-1].startswith("Circuits match uniquely") and errors == 0:
        return 0
    return max(errors, 1)


def parse_flow_stats(report_text):
    """Cell area and utilisation from the flow's final report_design_area line (6_report.log:
    "Design area 26454 um^2 48% utilization."). Raises BenchError when missing."""
    m = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", report_text)
    if not m:
        raise BenchError("flow: no design area line in the final report")
    area, util = m[-1]
    return float(area), float(util)


# ---- steps

def run(cmd, logpath, env=None, cwd=None):
    """Run cmd with its output to logpath; raise BenchError on a non-zero exit."""
    with open(logpath, "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                           stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise BenchError(f"{os.path.basename(cmd[0])} exited {r.returncode} (log {logpath})")
    with open(logpath) as fh:
        return fh.read()


def run_pair(jobs):
    """Run two (cmd, logpath, env) jobs at once; return their outputs, or raise BenchError."""
    procs = []
    for cmd, logpath, env in jobs:
        fh = open(logpath, "w")
        procs.append((subprocess.Popen(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env,
                                       stdin=subprocess.DEVNULL), fh, cmd, logpath))
    bad = []
    for p, fh, cmd, logpath in procs:
        rc = p.wait()
        fh.close()
        if rc != 0:
            bad.append(f"{os.path.basename(cmd[0])} {os.path.basename(cmd[-1])} exited {rc} (log {logpath})")
    if bad:
        raise BenchError("; ".join(bad))
    outs = []
    for _, _, _, logpath in procs:
        with open(logpath) as fh:
            outs.append(fh.read())
    return outs


def need(path, what):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise BenchError(f"{what} missing: {path}")
    return path


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--work", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    args = ap.parse_args()
    t0 = time.time()
    work = os.path.abspath(args.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            raise BenchError(f"${var} is not set")
    flow_home, pdk = os.environ["FLOW_HOME"], os.environ["PDK_ROOT"]
    for tool in ("make", "yosys", "openroad", "magic", "netgen", "klayout"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    python_exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")

    # 1. the flow, in a fresh WORK_HOME
    orfs = os.path.join(work, "orfs")
    shutil.rmtree(orfs, ignore_errors=True)
    os.makedirs(orfs)
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"          # Yosys's abc hangs with a long TMPDIR (known traps)
    env.setdefault("TERM", "xterm")
    env["NUM_CORES"] = str(NUM_CORES)
    cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
           f"WORK_HOME={orfs}", f"SPILOC_ROOT={ROOT}", f"NUM_CORES={NUM_CORES}", "finish"]
    log("flow: " + " ".join(cmd))
    t = time.time()
    run(cmd, os.path.join(work, "flow.log"), env=env)
    flow_s = time.time() - t
    res = os.path.join(orfs, "results", PLATFORM, TOP, "base")
    logs = os.path.join(orfs, "logs", PLATFORM, TOP, "base")
    odb = need(os.path.join(res, "6_final.odb"), "final database")
    gds = need(os.path.join(res, "6_final.gds"), "final GDS")
    spef = need(os.path.join(res, "6_final.spef"), "final extraction (SPEF)")
    with open(need(os.path.join(logs, "6_report.log"), "final report")) as fh:
        area, util = parse_flow_stats(fh.read())

    # 2. timing, one corner a session, both at once; the slow one writes the powered netlist
    pwr_v = os.path.join(work, f"{TOP}.pwr.v")
    jobs = []
    for corner, lib in CORNER_LIBS.items():
        e = dict(env)
        e.update(SPL_CORNER=corner, SPL_LIB=os.path.join(pdk, LIBDIR, lib), SPL_ODB=odb,
                 SPL_SPEF=spef, SPL_SDC=os.path.join(ROOT, "flow", f"{TOP}.sdc"), SPL_OUT=work,
                 SPL_PWR_V=pwr_v if corner == "slow" else "")
        jobs.append((["openroad", "-no_splash", "-threads", "1", "-exit",
                      os.path.join(ROOT, "flow", "sta.tcl")], os.path.join(work, f"sta_{corner}.log"), e))
    log("timing: slow and fast")
    outs = run_pair(jobs)
    sta = {c: parse_sta(o) for c, o in zip(CORNER_LIBS, outs)}
    need(pwr_v, "final netlist with supplies")

    # 3. and 4. Magic: DRC and the extraction for LVS, at once
    rc = os.path.join(pdk, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    lvs_dir = os.path.join(work, "lvs")
    shutil.rmtree(lvs_dir, ignore_errors=True)
    os.makedirs(lvs_dir)
    e = dict(env)
    e.update(SPL_GDS=gds, SPL_TOP=TOP, SPL_OUT=work)
    e2 = dict(e)
    e2["SPL_OUT"] = lvs_dir
    log("Magic: DRC and extraction")
    drc_out, ext_out = run_pair([
        (["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(ROOT, "flow", "drc.tcl")],
         os.path.join(work, "drc.log"), e),
        (["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(ROOT, "flow", "lvs_extract.tcl")],
         os.path.join(work, "lvs_extract.log"), e2)])
    drc_errors = parse_drc(drc_out)
    if "spl error:" in ext_out or "spl extracted" not in ext_out:
        raise BenchError("Magic's extraction failed (lvs_extract.log)")
    lay = need(os.path.join(lvs_dir, f"{TOP}.spice"), "extracted netlist")
    setup = os.path.join(pdk, "sky130A", "libs.tech", "netgen", "sky130A_setup.tcl")
    e3 = dict(env)
    e3["MAGIC_EXT_USE_GDS"] = "1"   # the kit's setup then ignores fill and tap cells on the layout side
    lvs_rpt = os.path.join(lvs_dir, "lvs.rpt")
    log("Netgen")
    run(["netgen", "-batch", "lvs", f"{lay} {TOP}", f"{pwr_v} {TOP}", setup, lvs_rpt],
        os.path.join(work, "netgen.log"), env=e3)
    with open(need(lvs_rpt, "Netgen's report")) as fh:
        lvs_errors = parse_netgen(fh.read())

    # 5. the picture
    png = os.path.join(work, "ctrl_layout.png")
    run([python_exe, os.path.join(ROOT, "flow", "plot_layout.py"), gds, png],
        os.path.join(work, "plot.log"))

    elec = sum(sta[c][k] for c in CORNER_LIBS
               for k in ("max_slew_violations", "max_cap_violations", "max_fanout_violations"))
    print(f"setup_slack_ns = {sta['slow']['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {sta['fast']['hold_slack_ns']:.4f}")
    print(f"drc_errors = {drc_errors}")
    print(f"lvs_errors = {lvs_errors}")
    print(f"electrical_violations = {elec}")
    for c in CORNER_LIBS:
        for k in ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_cap_violations",
                  "max_fanout_violations"):
            print(f"{c}_{k} = {sta[c][k]}")
    print(f"instances = {sta['slow']['instances']}")
    print(f"design_area_um2 = {area:.0f}")
    print(f"utilisation_pct = {util:.0f}")
    print(f"flow_s = {flow_s:.0f}")
    print(f"run_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        log(f"FAILED: {exc}")
        sys.exit(1)
