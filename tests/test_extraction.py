"""The project's merged extraction of the drawn core against signoff's own (layout/cap_total.py).

make extract writes both (build/layout/spiloc_vco_core_merged.spice, and build/extracted_own/ from
signoff extract with the extracted key emptied); make test runs it before pytest. The merged
netlist must hold all of Magic's capacitance: the totals within 1 %. A missing netlist fails."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import cap_total  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
MERGED = os.path.join(ROOT, "build", "layout", "spiloc_vco_core_merged.spice")
OWN = os.path.join(ROOT, "build", "extracted_own", "spiloc_vco_core.spice")


def test_totals_of_a_small_netlist():
    total, ncap, nmos = cap_total.totals(os.path.join(CASES, "extract_small.spice"))
    assert total == pytest.approx(4.0)
    assert (ncap, nmos) == (4, 1)


def test_a_value_it_cannot_read_fails():
    with pytest.raises(ValueError):
        cap_total.totals(os.path.join(CASES, "extract_badcap.spice"))


def test_a_netlist_with_no_capacitor_fails(tmp_path):
    p = tmp_path / "none.spice"
    p.write_text(".subckt x A\nR0 A 0 1k\n.ends\n")
    with pytest.raises(ValueError):
        cap_total.totals(str(p))


def test_merged_extraction_holds_all_of_magics_capacitance():
    for p in (MERGED, OWN):
        assert os.path.isfile(p), "%s is missing: run make extract" % p
    ours, theirs, diff = cap_total.compare(MERGED, OWN)
    assert diff <= cap_total.TOLERANCE, (ours, theirs)
    # the point of the merge: one instance a device of the schematic, where signoff's has a finger each
    assert ours[2] < theirs[2]
