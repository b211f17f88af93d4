# layout/

`spiloc_vco_core.tcl` draws the oscillator core `spiloc_vco_core` in Magic from the kit's own
device generators (the sky130 PCells of Magic's sky130A.tcl). Its placement and straight wires are
written out in the script, and every size sits in one table at its top. Run it with `make layout`:
it writes build/layout/spiloc_vco_core.gds (never committed). `make layout-png` draws
docs/vco_core_layout.png from that GDS (`plot_gds.py`, KLayout's Python module).

Floorplan, from the top edge down (x = 0 is the tank's axis; the P side is mirrored to the N side):
- TP and TN on metal5 over metal4 buses, where the coil connects. The coil itself is not drawn:
  its pi model, cells/spiloc_coil.spice, stays outside.
- The cross pair at the centre, with a row of MIMs on each side: fixed, bank 3..0, coupling 3..1.
  Under each MIM sits its band switch or varactor.
- The header MH as one array of two rows under the pair, with VS between them.
- A pfet row, two track channels and an nfet row: the DAC, the logic and the band drivers.
- The 50 kohm resistor columns at the outer edges, and the VCTRL filter east of the nfet row.

Check (2026-12-23): `signoff run signoff/osc_core.toml --only drc,lvs,pex` passed drc (the kit's
KLayout deck and Magic's full rules), lvs and pex. Area: 51295 um2 (about 419 by 123 um).
Extracted capacitance on TP and TN: 125.8 and 125.7 fF, counting every capacitor on the node.
The spec row, bench core on this extraction, is not met yet (signoff/pending).
