#!/usr/bin/env python3
"""Run the cell decks of benches/cells/ at a corner, from the project's root.

    python3 benches/cells/run_cell_decks.py --corner ss benches/cells/bias_corner.sp [...]
    python3 benches/cells/run_cell_decks.py --corner tt --header $SIGNOFF_HEADER DECK
    python3 benches/cells/run_cell_decks.py --corner tt --seeds 1-20 DECK     (mismatch samples)

A deck holds no models: this runner writes the corner's header the way signoff does (the kit's
combined library section written out, res/cap sections swapped for the corner's, .temp, .param
vdd and the corner's own .param coil_l, all from signoff/spiloc.limits.toml), or takes the
header given with --header. With --seeds, each seed is one mismatch sample: the header's
MC_MM_SWITCH set to 1 and `.option seed=N`, as signoff writes a sample's header (ngspice draws the
kit's mismatch per device in deck order, so a deck's sample is not the bench's sample of the same
seed; compare spreads, not samples). Each deck runs in build/cells/<deck>_<corner>/ as
<deck>_<corner>.sp = title, .include header, .include deck; ngspice -b, one thread, its log
beside it. The deck .includes the cells it needs by their path from the project's root.

Prints the log's `name = number` lines (from meas and print). Exits non-zero when ngspice fails
or its log holds an error, a failed measure, or a time step too small.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(ROOT, "signoff", "spiloc.limits.toml")
ERR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                 r"Timestep too small|no such command|Unable to open input file|"
                 r"^Too (few|many) parameters for subcircuit|measure .* failed|failed!", re.M)


def corners():
    """The [[corner]] tables of the locked limits file."""
    try:
        import tomllib
    except ImportError:                       # Python < 3.11
        import tomli as tomllib
    with open(LIMITS, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def section(path, name):
    """Cards of a section of the kit's combined library, sections it calls written out."""
    with open(path) as f:
        text = f.read()
    body = re.search(r"^\.lib %s[ \t]*$(.*?)^\.endl" % name, text, re.S | re.M).group(1)
    for line in body.split("\n"):
        w = [x.strip("\"'") for x in line.split()]
        if line.startswith(".lib "):
            yield from section(os.path.join(os.path.dirname(path), w[1]), w[2])
        elif line.startswith(".include "):
            yield ".include " + os.path.join(os.path.dirname(path), w[1])
        elif line.startswith("."):
            yield line


def header_text(c):
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    text = "\n".join(section(lib, c["process"]))
    res, cap = c.get("res", "typ"), c.get("cap", "typ")
    if res != "typ":      # the kit pairs passive corners with typical devices only: swap them in
        text = text.replace("res_nom", "res_" + res).replace("cap_nom", "cap_" + cap)
        text = text.replace("res_typical__cap_typical", "res_%s__cap_%s" % (res, cap))
    lines = text.split("\n") + [".temp %g" % c["temp"], ".param vdd=%g" % c["vdd"]]
    lines += [".param %s=%s" % (k, v) for k, v in c.get("params", {}).items()]
    return "\n".join(lines) + "\n"


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def sample_header(header, seed):
    """A copy of the corner's header for one mismatch sample."""
    with open(header) as f:
        text = f.read()
    if ".param MC_MM_SWITCH=0" not in text:
        raise SystemExit("header %s holds no '.param MC_MM_SWITCH=0' to switch" % header)
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    path = "%s_s%d.spice" % (os.path.splitext(header)[0], seed)
    with open(path, "w") as f:
        f.write(text + ".option seed=%d\n" % seed)
    return path


def seed_list(text):
    """'1-20' or '3,5,9' -> list of ints."""
    out = []
    for part in text.split(","):
        lo, _, hi = part.partition("-")
        out += list(range(int(lo), int(hi or lo) + 1))
    return out


def run(deck, corner, header, tag=""):
    stem = os.path.splitext(os.path.basename(deck))[0] + "_" + corner + tag
    work = os.path.join(ROOT, "build", "cells", stem)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    top = os.path.join(work, stem + ".sp")
    with open(top, "w") as f:
        f.write("* %s at %s (benches/cells/run_cell_decks.py)\n.include %s\n.include %s\n.end\n"
                % (os.path.basename(deck), corner, header, os.path.abspath(deck)))
    logf = os.path.join(work, stem + ".log")
    envv = dict(os.environ, SPICE_USERINIT_DIR=work, SIGNOFF_DIR=work)
    with open(logf, "w") as lf:
        p = subprocess.run(["ngspice", "-b", top], cwd=ROOT, stdout=lf, stderr=subprocess.STDOUT, env=envv)
    with open(logf) as f:
        text = f.read()
    bad = [m.group(0) for m in ERR.finditer(text)]
    vals = re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text)
    for k, v in vals:
        print("%s %s = %s" % (stem, k, v))
    if p.returncode or bad:
        print("%s FAILED (exit %d): %s; see %s" % (stem, p.returncode, "; ".join(bad[:3]), logf))
        return False
    return True


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True, choices=sorted(corners()))
    ap.add_argument("--header", default="", help="header to use instead of the one written here")
    ap.add_argument("--seeds", default="", help="mismatch samples, e.g. 1-20 or 3,5")
    ap.add_argument("decks", nargs="+")
    a = ap.parse_args()
    header = a.header
    if not header:
        header = os.path.join(ROOT, "build", "cells", "header_%s.spice" % a.corner)
        os.makedirs(os.path.dirname(header), exist_ok=True)
        with open(header, "w") as f:
            f.write(header_text(corners()[a.corner]))
    if a.seeds:
        ok = all([run(d, a.corner, os.path.abspath(sample_header(header, n)), "_s%d" % n)
                  for n in seed_list(a.seeds) for d in a.decks])
    else:
        ok = all([run(d, a.corner, os.path.abspath(header)) for d in a.decks])
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
