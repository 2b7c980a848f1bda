# hold: the buffer-input switches share one control

- Symptom: xinv and xinl switch the buffer's input between vcm_g and vlo on the same pre/pre_b pair, so
  both conduct for a moment at each change and short vlo to vcm_g through two gates.
- Cause: one control for a two-way selection.
- Fix: not made yet; it happens once after reset (pre released) and while vddl drops, and no bench shows an
  effect on a figure. Two controls, or a driver pair with its own non-overlap, would remove it.
