#!/usr/bin/env python3
"""core: bench of signoff/osc_core.toml, the drawn spiloc_vco_core alone (its extraction in
$SIGNOFF_NETLIST) with its coil and fixed tap loads.

The same steps and figures as bench osc (benches/osc.py: the amplitude trim, then every band at
VCTRL 0.4 and 1.4 V), with what the netlist lacks stood in: each tap (the first divider, the
amplitude detector, the output buffer) is the capacitance and loss it presents to the tank at
the corner (spiloc_fit.TAP_LOADS, from benches/cells/tap_load.sp), and VB_VAR is held at
spiloc_bias's operating point at the corner (osc.CORE_VB_VAR). Prints range_margin_mhz (the row
core_range_margin) with bench osc's other figures. Exit status non-zero when a simulation or a
measurement fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import osc  # noqa: E402

if __name__ == "__main__":
    sys.exit(osc.run())
