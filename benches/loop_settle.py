#!/usr/bin/env python3
"""Review M4, outside CI: the whole transistor loop run long enough to settle (benches/loop.py --settle).

    python3 benches/loop_settle.py --corner tt [--cycles 213] [--from preset|lock] [--out DIR]

Never part of a sign-off bench. It gives benches/loop.py what a signoff command bench gets, written
the way signoff writes it while no cell is drawn: in DIR (default build/settle/CORNER_FROM), the
corner's header (benches/cells/run_cell_decks.py's header_text: the kit's section for the corner,
.temp, .param vdd and the corner's parameters, from signoff/spiloc.limits.toml), the leaf cells of
signoff/spiloc.toml's [library] one after another (their schematics, cells/{cell}.spice), and
ngspice's start-up file (one thread; run_cell_decks.py's); then it runs
`python3 benches/loop.py --settle CYCLES --settle-from FROM` there with the SIGNOFF_ variables set.
loop.py's figures go to DIR/figures.txt and its log to DIR/command.log as the run goes, and both
to standard output and error at its end. Exits with loop.py's status (non-zero when a run or a reading fails).
213 cycles at 125 MHz are 1.7 us: three R C1 time constants of the filter at tt (0.57 us).
"""
import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "cells"))
import run_cell_decks as rcd  # noqa: E402  (corners(), header_text(), SPICEINIT)


def leaf_cells():
    try:
        import tomllib
    except ImportError:                       # Python < 3.11
        import tomli as tomllib
    with open(os.path.join(ROOT, "signoff", "spiloc.toml"), "rb") as f:
        return tomllib.load(f)["library"]["cells"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True, choices=sorted(rcd.corners()))
    ap.add_argument("--cycles", type=int, default=213, help="reference cycles of the closed run")
    ap.add_argument("--from", dest="start", choices=("preset", "lock"), default="preset",
                    help="C1's start: the fit's preset, or the lock point (loop.py --settle-from)")
    ap.add_argument("--fref-mhz", type=float, default=125.0)
    ap.add_argument("--out", default="")
    a = ap.parse_args()
    c = rcd.corners()[a.corner]
    work = os.path.abspath(a.out or os.path.join(ROOT, "build", "settle", "%s_%s" % (a.corner, a.start)))
    os.makedirs(work, exist_ok=True)
    header = os.path.join(work, "header.spice")
    with open(header, "w") as f:
        f.write("* %s (written by benches/loop_settle.py)\n" % a.corner + rcd.header_text(c))
    netlist = os.path.join(work, "cells.spice")
    with open(netlist, "w") as f:
        f.write("* The leaf cells of signoff/spiloc.toml (written by benches/loop_settle.py)\n")
        for cell in leaf_cells():
            with open(os.path.join(ROOT, "cells", cell + ".spice")) as g:
                f.write(g.read().rstrip("\n") + "\n")
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(rcd.SPICEINIT)
    envv = dict(os.environ, SIGNOFF_CORNER=a.corner, SIGNOFF_PROCESS=c["process"],
                SIGNOFF_VDD="%g" % c["vdd"], SIGNOFF_TEMP="%g" % c["temp"], SIGNOFF_SEED="",
                SIGNOFF_RES=c.get("res", "typ"), SIGNOFF_CAP=c.get("cap", "typ"),
                SIGNOFF_COIL_L=str(c.get("params", {}).get("coil_l", 1.0)),
                SIGNOFF_FREF_MHZ="%g" % a.fref_mhz, SIGNOFF_DIR=work, SIGNOFF_HEADER=header,
                SIGNOFF_NETLIST=netlist, SPICE_USERINIT_DIR=work)
    cmd = [sys.executable, os.path.join(HERE, "loop.py"), "--settle", str(a.cycles),
           "--settle-from", a.start]
    figs, logf = os.path.join(work, "figures.txt"), os.path.join(work, "command.log")
    with open(figs, "w") as fo, open(logf, "w") as fl:      # written as the run goes
        rc = subprocess.run(cmd, cwd=ROOT, env=envv, stdout=fo, stderr=fl).returncode
    for path, stream in ((logf, sys.stderr), (figs, sys.stdout)):
        with open(path) as f:
            stream.write(f.read())
    sys.exit(rc)


if __name__ == "__main__":
    main()
