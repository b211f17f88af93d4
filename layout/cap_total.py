"""Total capacitance and MOS instance count of an extracted netlist, and the comparison of the
project's merged extraction of the drawn core with signoff's own (signoff extract).

    python3 layout/cap_total.py OURS SIGNOFFS     (make extract runs it)

Prints each netlist's total of every capacitor element (C lines: wiring and coupling; the MIMs are
devices and not counted) and its MOS instances, and exits 1 where the totals differ by more than
1 %, or where a file is missing or holds no capacitor or a line it cannot read."""
import re
import sys

TOLERANCE = 0.01
UNIT = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)(?:f|F)?$")


def parse_value(text):
    m = VALUE.match(text.lower())
    if not m:
        raise ValueError("not a capacitance: %r" % text)
    return float(m.group(1)) * UNIT[m.group(2)]


def totals(path):
    """(total capacitance in fF, capacitor count, MOS instance count) of one netlist."""
    total, ncap, nmos = 0.0, 0, 0
    with open(path) as f:
        lines = f.read().splitlines()
    for n, line in enumerate(lines, 1):
        tok = line.split()
        if not tok or tok[0].startswith(("*", "+", ".")):
            continue
        if tok[0][0] in "Cc":
            if len(tok) < 4:
                raise ValueError("%s:%d: a capacitor line with no value" % (path, n))
            total += parse_value(tok[3])
            ncap += 1
        elif tok[0][0] in "Xx" and any(re.match(r"sky130_fd_pr__[np]fet", t) for t in tok[1:]):
            nmos += 1
    if ncap == 0:
        raise ValueError("%s: no capacitor" % path)
    return total * 1e15, ncap, nmos


def compare(ours, theirs):
    """Both totals and their relative difference."""
    a, b = totals(ours), totals(theirs)
    return a, b, abs(a[0] - b[0]) / b[0]


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    try:
        a, b, diff = compare(argv[1], argv[2])
    except (OSError, ValueError) as e:
        print("cap_total: %s" % e)
        return 1
    print("merged extraction (%s): %.1f fF in %d capacitors, %d MOS" % ((argv[1],) + a))
    print("signoff extract   (%s): %.1f fF in %d capacitors, %d MOS" % ((argv[2],) + b))
    print("difference: %.3f %% (at most %.0f %%)" % (100 * diff, 100 * TOLERANCE))
    return 0 if diff <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
