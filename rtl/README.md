# SPILOC logic (not built yet)

The SystemVerilog logic (`spiloc_seq`, `spiloc_lockdet`, `spiloc_lor`, `spiloc_fcount`,
`spiloc_regs`, top `spiloc_ctrl`) is not written yet; it is listed in `signoff/pending`. The plan
is in "SPILOC architecture", section "Logic". Rules that the logic must keep, taken from the
reviews, beyond that plan:

- Loss of lock with REF present (second review, case 2). When the lock detector drops LOCK while
  REF still toggles (LOR low), the sequencer leaves LOCKED: it presets VCTRL to VPRE, counts one
  window, re-closes when the count is within the band's reach, else reruns BAND_SEARCH with AMP
  kept; a re-close or search that fails ends in CAL_FAIL (flag set, loop open, lock low). The
  model bench carries both cases: a reference stepped from 121.9 to 128.1 MHz without stopping,
  and a drift of the band's centre by temperature.
- The output's static clear (second review, case 1). In OFF the logic holds the buffer's CLR high;
  it releases CLR in WAKE once the oscillator runs, and releases OEN only after that. Power-down
  drives OEN low, waits for the buffer's GATED flag, then raises CLR and powers the analog down.
