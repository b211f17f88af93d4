# SPILOC behavioural model (not built yet)

The model (`vco.va` compiled by OpenVAF, `loop.cir` with the logic in d_cosim, `phase.cir`,
`budget.py`) is not written yet; it is listed in `signoff/pending`. The plan is in "SPILOC
architecture", section "Model". Rule taken from the second review of the plan, beyond that plan:

- The jitter budget counts every source (second review, case 3). `budget.py` adds the REF
  receiver's, the PFD's and the dividers' noise (their .noise at the switching points divided by
  the edge slope, as input-referred timing jitter) through the loop's transfer function to the
  pump, filter and oscillator noise, so that the printed rj_ps holds the 0.6 ps budgeted for the
  divider and REF receiver as well.

`standin_cells.spice` in this folder holds behavioural stand-ins with the leaf blocks' ports. They
closed the loop before the transistors existed and let `benches/loop.py --standin` swap one block
at a time; no row is judged on them.
