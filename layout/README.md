# layout/

`spiloc_vco_core.tcl` draws the oscillator core `spiloc_vco_core` in Magic from the kit's own
device generators (the sky130 PCells of Magic's sky130A.tcl). Its placement and straight wires are
written out in the script, and every size sits in one table at its top. Run it with `make layout`:
it writes build/layout/spiloc_vco_core.gds (never committed). `make layout-png` draws
docs/vco_core_layout.png from that GDS (`plot_gds.py`, KLayout's Python module).

`extract_core.tcl` is the project's own extraction of the drawn core, the netlist that both
configurations simulate (signoff's `extracted` key). Magic flattens the cell, extracts capacitance
only (as signoff's parasitics "c") and writes the netlist with parallel fingers merged (`ext2spice
merge conservative`: same terminals and size), ports in the schematic's order:
build/layout/spiloc_vco_core_merged.spice (never committed). `make extract` runs it after `make
layout`, then signoff's own extraction (`signoff extract` with the key emptied) and `cap_total.py`,
which prints both capacitance totals and fails where they differ by more than 1 % (so does
tests/test_extraction.py). On this drawing (`make extract` in ci-8ea3, 2026-12-25) both hold 2430.8 fF; the
merged netlist has 69 MOS instances, signoff's 455 (a finger each), and every transient evaluates
each instance. The layout script labels the inner nets the benches probe (VS, VCV, VBH, GP1..3,
GN1..3, DP0..3, DN0..3, BD0..3), which signoff's extraction names from the schematic and Magic's
only from labels.

Floorplan, from the top edge down (x = 0 is the tank's axis; the P side is the mirror of the N side):
- TP and TN on a metal4 bus along the top edge, with metal5 over its inner 14 um, where the coil
  connects. The coil itself is not drawn: its pi model, cells/spiloc_coil.spice, stays outside.
- The cross pair at the centre under the bus, and the header MH under it in four rows of 14
  fingers, VS between them; the header's gate GH and its VDD come down metal3 spines at its east end.
- Beside the pair, the bank: four rows of unit cells, 8 / 4 / 2 / 1 units for BAND3..0, aligned
  at the outer end on a 6.1 um column pitch. A unit is one MIM with its own 8.4 um switch under it
  (the switch's inner stripe is its drain); the MIM's side is set by its bit (3.09 / 3.06 / 3.04 /
  3.01 um for BAND0..3, the table CBW), and a narrower unit's cell moves out by half the difference
  so that its bottom-plate strip stays on its column's metal4 tooth, which reaches the bus. Each
  row's drain line ends on its own 50 kohm bar just outside the row (the smallest bit's bar
  innermost, so that no drain line crosses another row's bar). The pitch and the via stack under
  each MIM (3.2 um below its centre) keep the MIM 1.34 um from the next unit's bottom plate and the
  bottom plate 1.2 um from the stack's metal3 (capm.11, capm.2b_a): they allow units up to 3.10 um.
- In the staircase under the shorter rows, the fixed MIM XCF: its capacitor is centred on column
  1's tooth and its top edge is fixed, so that a change of its size in the table moves nothing else
  (drawn at 7, 7.26 and 9 um: the same outline, drc clean).
- Under the bank, the coupling MIMs CV3, CV2, CV1 with a varactor under each; their bottom plates on
  a lower tank line fed by the fixed MIM's top plate. Between the two varactor rows, on the axis,
  C_loc2, whose top plate takes both sides' VCV tracks: the varactors' 2f0 current at VCV closes
  there, not through the long lead to the first section.
- At the outer edges: the bank's bars, the VSS spine and the band gate risers, the varactor gate bars.
- A link channel of metal4 tracks across the cell (VSS, VDD, GH, VB_VAR, VBV2, BDk, BLk).
- The DAC, the logic and the band drivers in eight device rows facing four track channels; west of
  them the nets' joining columns and the input ports; east the reference, filter and ladder
  resistors (XRR, XRF, XRL2, XRL1) and the first VCTRL section (XRLOC1, XCLOC1, XRLOC2).

Check (2026-12-25): `make extract`, then `signoff run -j 2 signoff/osc_core.toml` (with `--out`
to a scratch folder): SIGNOFF PASS, with drc (the kit's KLayout deck and Magic's full rules), lvs
(123 devices and 61 nets match uniquely), pex and bench core (range_margin_mhz 274 / 111 / 127 at tt / ss /
ff). Area: 28392 um2 (about 158 by 179 um). Both extractions hold 2430.8 fF of wiring
(layout/cap_total.py).

Counting every capacitor on the node, the merged extraction gives 123.5 fF on TP and 123.4 fF on
TN, and on the bank's drain nodes DP0..DP3 4.6, 8.9, 17.2 and 35.1 fF (DN0..DN3 the same): 4.6,
4.5, 4.3 and 4.4 fF a unit beside the unit MIMs' 20.4 to 21.4 fF. A generated MIM cell extracted
alone gives 0.95 fF between its plates and 1.0 fF from its bottom plate to the substrate at
2.85 um, 14.4 and 5.0 fF at 12.44 um (CV3), 5.5 and 2.6 fF at 7.45 um (CV2, CV1); of TP's wiring,
17.6 fF couples to VS and 5.7 fF to the other tank node (the pair); these are of the drawing with
2.85 um units (`make extract`, 2026-12-23).
