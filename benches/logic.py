#!/usr/bin/env python3
"""Bench `logic`: the SystemVerilog logic (rtl/) against its Verilator bench (tb/spiloc_tb.sv).

Run from the project root: `python3 benches/logic.py`. Under signoff (a command bench with
no_corners) it builds and runs in $SIGNOFF_DIR; by hand, in build/logic.

Steps:
 1. reads the band tables tests/cases/band_table_{tt,ss,ff}.csv (made by `make band-tables`
    from bench osc; columns band,f_lo_hz,f_hi_hz = frequency at VCTRL 0.4 V and 1.4 V; `#`
    lines are comments) and writes them for the bench as tables.txt. A table that is missing
    or malformed is one failure, and the bench's cases for that corner do not run.
 2. compiles rtl/*.sv and tb/spiloc_tb.sv with Verilator (--binary --timing --coverage-line,
    -Wall; the RTL is lint-clean, the bench's three waivers are in its header), no -march.
 3. runs the bench with a fixed seed; its log is logic_sim.log in the work folder.
 4. line coverage of rtl/ only: verilator_coverage writes an lcov file, and line_cov_pct is
    100 x (lines of rtl/*.sv with a count > 0) / (lines of rtl/*.sv with a coverage point).

Prints on stdout exactly `failures = N` (bench failures plus missing tables),
`line_cov_pct = X` and `known_misses = M` (the bench's listed misses: expectations the design does
not meet yet, each a row of signoff/pending; no row judges the figure, and each MISS line is logged). Exits non-zero when the build or the run fails or the coverage cannot be read.
--tables DIR reads the band tables from DIR instead (development only).
"""
import argparse
import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss", "ff"]
RTL_ORDER = ["spiloc_sync.sv", "spiloc_fcount.sv", "spiloc_fwin.sv", "spiloc_lockdet.sv",
             "spiloc_lor.sv", "spiloc_regs.sv", "spiloc_seq.sv", "spiloc_ctrl.sv"]


def log(msg):
    print(f"logic.py: {msg}", file=sys.stderr, flush=True)


def parse_band_table(text):
    """Parse a band table (band,f_lo_hz,f_hi_hz). Returns a list of 16 (f_lo, f_hi) in Hz.

    Raises ValueError when the table is not 16 bands 0..15 of finite frequencies with
    f_hi > f_lo, falling with BAND."""
    rows = {}
    header = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if not header:
            if [c.strip() for c in line.split(",")] != ["band", "f_lo_hz", "f_hi_hz"]:
                raise ValueError(f"header is not band,f_lo_hz,f_hi_hz: {line!r}")
            header = True
            continue
        cells = [c.strip() for c in line.split(",")]
        if len(cells) != 3:
            raise ValueError(f"row has {len(cells)} cells: {line!r}")
        try:
            band = int(cells[0])
            lo, hi = float(cells[1]), float(cells[2])
        except ValueError as exc:
            raise ValueError(f"bad number in {line!r}") from exc
        if not (math.isfinite(lo) and math.isfinite(hi)):
            raise ValueError(f"not finite: {line!r}")
        if band in rows:
            raise ValueError(f"band {band} twice")
        if not 0 <= band <= 15:
            raise ValueError(f"band {band} out of 0..15")
        if not (1e9 < lo < hi < 1e10):
            raise ValueError(f"band {band}: f_lo {lo} and f_hi {hi} not 1..10 GHz with f_hi > f_lo")
        rows[band] = (lo, hi)
    if not header:
        raise ValueError("no header")
    if sorted(rows) != list(range(16)):
        raise ValueError(f"bands {sorted(rows)}, not 0..15")
    table = [rows[b] for b in range(16)]
    for b in range(15):
        if not (table[b + 1][0] < table[b][0] and table[b + 1][1] < table[b][1]):
            raise ValueError(f"frequency does not fall from band {b} to {b + 1}")
    return table


def parse_lcov_rtl(text, rtl_dir):
    """Line coverage of the files under rtl_dir from an lcov file: (hit, total)."""
    rtl_dir = os.path.realpath(rtl_dir)
    lines = {}
    cur = None
    for raw in text.splitlines():
        if raw.startswith("SF:"):
            path = os.path.realpath(raw[3:].strip())
            cur = path if os.path.dirname(path) == rtl_dir else None
        elif raw.startswith("DA:") and cur is not None:
            parts = raw[3:].split(",")
            key = (cur, int(parts[0]))
            lines[key] = max(lines.get(key, 0), int(parts[1]))
        elif raw.startswith("end_of_record"):
            cur = None
    total = len(lines)
    hit = sum(1 for v in lines.values() if v > 0)
    return hit, total


def parse_sim_failures(text):
    """The bench's failure count (its last TB_FAILURES line), or None when it did not finish."""
    found = re.findall(r"^TB_FAILURES (\d+)\s*$", text, flags=re.M)
    return int(found[-1]) if found else None


def parse_sim_misses(text):
    """The bench's listed-miss count (its last TB_MISSES line), or None when it did not finish."""
    found = re.findall(r"^TB_MISSES (\d+)\s*$", text, flags=re.M)
    return int(found[-1]) if found else None


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tables", default=os.path.join(ROOT, "tests", "cases"))
    ap.add_argument("--only", default="", help="run one group of cases (development)")
    ap.add_argument("--r6", type=int, default=1, help="0 = skip the R6 sweeps (development)")
    args = ap.parse_args()

    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)

    failures = 0
    rows = []
    for ci, corner in enumerate(CORNERS):
        path = os.path.join(args.tables, f"band_table_{corner}.csv")
        try:
            with open(path) as fh:
                table = parse_band_table(fh.read())
        except (OSError, ValueError) as exc:
            failures += 1
            log(f"FAIL band table {corner}: {exc} (its R5 and R6 cases do not run)")
            continue
        for b, (lo, hi) in enumerate(table):
            rows.append(f"{ci} {b} {lo:.6e} {hi:.6e}")
    tables = os.path.join(work, "tables.txt")
    with open(tables, "w") as fh:
        fh.write("\n".join(rows) + ("\n" if rows else ""))

    obj = os.path.join(work, "obj_dir")
    srcs = [os.path.join(ROOT, "rtl", f) for f in RTL_ORDER]
    extra = sorted(set(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) - set(srcs))
    if extra:
        log(f"rtl files not in the build order: {extra}")
        sys.exit(1)
    cmd = ["verilator", "--binary", "--timing", "--coverage-line", "-Wall",
           "--timescale", "1ns/1ps", "--no-sched-zero-delay", "--top-module", "spiloc_tb", "-Mdir", obj,
           "--build-jobs", "1", "-o", "Vspiloc_tb"] + srcs + [os.path.join(ROOT, "tb", "spiloc_tb.sv")]
    log("build: " + " ".join(cmd))
    res = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "logic_build.log"), "w") as fh:
        fh.write(res.stdout + res.stderr)
    if res.returncode != 0:
        log(f"verilator failed ({res.returncode}); see {work}/logic_build.log")
        sys.stderr.write(res.stderr[-4000:])
        sys.exit(1)

    cov_dat = os.path.join(work, "coverage.dat")
    if os.path.exists(cov_dat):
        os.remove(cov_dat)
    sim = [os.path.join(obj, "Vspiloc_tb"), f"+tables={tables}", "+verilator+seed+1",
           "+verilator+rand+reset+0", f"+r6={args.r6}"]
    if args.only:
        sim.append(f"+only={args.only}")
    log("run: " + " ".join(sim))
    res = subprocess.run(sim, cwd=work, capture_output=True, text=True)
    simlog = res.stdout + res.stderr
    with open(os.path.join(work, "logic_sim.log"), "w") as fh:
        fh.write(simlog)
    for line in simlog.splitlines():
        if line.startswith(("FAIL", "MISS", "INFO", "TB_")):
            log(line)
    tb_fail = parse_sim_failures(simlog)
    tb_miss = parse_sim_misses(simlog)
    if res.returncode != 0 or tb_fail is None or tb_miss is None:
        log(f"simulation failed (exit {res.returncode}); see {work}/logic_sim.log")
        sys.exit(1)
    failures += tb_fail

    info = os.path.join(work, "coverage.info")
    res = subprocess.run(["verilator_coverage", "--write-info", info, cov_dat], cwd=work,
                         capture_output=True, text=True)
    if res.returncode != 0 or not os.path.exists(info):
        log(f"verilator_coverage failed: {res.stderr.strip()}")
        sys.exit(1)
    with open(info) as fh:
        hit, total = parse_lcov_rtl(fh.read(), os.path.join(ROOT, "rtl"))
    if total == 0:
        log("no coverage points in rtl/")
        sys.exit(1)
    log(f"rtl line coverage: {hit} of {total} lines")
    print(f"failures = {failures}")
    print(f"line_cov_pct = {100.0 * hit / total:.2f}")
    print(f"known_misses = {tb_miss}")


if __name__ == "__main__":
    main()
