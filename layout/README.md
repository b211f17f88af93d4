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
tests/test_extraction.py). On this drawing (`make extract`, 2026-12-23) both hold 2420.5 fF; the
merged netlist has 69 MOS instances, signoff's 455 (a finger each), and every transient evaluates
each instance. The layout script labels the inner nets the benches probe (VS, VCV, VBH, GP1..3,
GN1..3, DP0..3, DN0..3, BD0..3), which signoff's extraction names from the schematic and Magic's
only from labels.

Floorplan, from the top edge down (x = 0 is the tank's axis; the P side is the mirror of the N side):
- TP and TN on a metal4 bus along the top edge, with metal5 over its inner 14 um, where the coil
  connects. The coil itself is not drawn: its pi model, cells/spiloc_coil.spice, stays outside.
- The cross pair at the centre under the bus, and the header MH under it in four rows of 14
  fingers, VS between them; the header's gate GH and its VDD come down metal3 spines at its east end.
- Beside the pair, the bank: four rows of identical unit cells, 8 / 4 / 2 / 1 units for BAND3..0,
  aligned at the outer end. A unit is one 2.85 um MIM with its own 8.4 um switch under it (the
  switch's inner stripe is its drain). Each column's bottom plates reach the bus on one metal4
  tooth; each row's drain line ends on its own 50 kohm bar just outside the row (the smallest
  bit's bar innermost, so that no drain line crosses another row's bar).
- In the staircase under the shorter rows, the fixed MIM XCF: its capacitor is centred on column
  1's tooth and its top edge is fixed, so that a change of its size in the table moves nothing else
  (drawn at 7 and 9 um as well: the same outline, drc clean).
- Under the bank, the coupling MIMs CV3, CV2, CV1 with a varactor under each; their bottom plates on
  a lower tank line fed by the fixed MIM's top plate. Between the two varactor rows, on the axis,
  C_loc2, whose top plate takes both sides' VCV tracks: the varactors' 2f0 current at VCV closes
  there, not through the long lead to the first section.
- At the outer edges: the bank's bars, the VSS spine and the band gate risers, the varactor gate bars.
- A link channel of metal4 tracks across the cell (VSS, VDD, GH, VB_VAR, VBV2, BDk, BLk).
- The DAC, the logic and the band drivers in eight device rows facing four track channels; west of
  them the nets' joining columns and the input ports; east the reference, filter and ladder
  resistors (XRR, XRF, XRL2, XRL1) and the first VCTRL section (XRLOC1, XCLOC1, XRLOC2).

Check (2026-12-23): `make layout`, then
`signoff run -j 2 signoff/osc_core.toml --only drc,lvs,pex` (with `--out` to a scratch folder)
passed drc (the kit's KLayout deck and Magic's full rules), lvs (107 devices and 16 ports match)
and pex. Area: 28153 um2 (about 157 by 179 um; the first floorplan was 98999 um2, 798 by 124 um).
Extracted wiring: 2430 fF in all (was 4859 fF).

Counting every capacitor on the node, the extraction gives 125.5 fF on TP and 125.4 fF on TN (was
125.8 and 125.6). Of TP's, 76 fF is the MIM cells' own: a generated MIM cell extracted alone gives
0.95 fF between its plates and 1.0 fF from its bottom plate to the substrate at 2.85 um (15 units
a side), 14.4 and 5.0 fF at 12.44 um (CV3), 5.5 and 2.6 fF at 7.45 um (CV2, CV1), and 10.2 and
1.1 fF (between the plates, top plate to substrate) at 10.4 um for the fixed MIM, whose top plate
is on the tank. Of the rest, 17.6 fF couples to VS, 5.7 fF to the other tank node (the pair),
about 7 fF to VSS, 6 fF to VDD and 6 fF more to the drain nodes.
On the bank's drain nodes it gives DP0..DP3 4.5, 8.5, 16.6 and 33.9 fF, and DN0..DN3 the same
(was 60.6, 65.6, 74.6 and 75.9 fF): 4.5, 4.3, 4.2 and 4.2 fF a unit beside the 17 fF unit MIM.
Those figures are of the drawing with the fixed MIM at 10.4 um. On them the bands fell about 8 %
(band 8 at 0.9 V: 3.661 GHz at tt against 3.993 on the schematic) and 4.0 GHz lay outside the cover
at tt and ss, so the fixed MIM went to 7.5 um (both files): `make layout` and the same drc, lvs
and pex run pass (2026-12-23), and bench core on that extraction (`signoff sim
signoff/osc_core.toml core -j 3`, 2026-12-23) gives range_margin_mhz 230 / 100 / 68 at tt / ss / ff
(cover 3.463 to 4.200 GHz at ss, 3.832 to 4.468 at ff).
