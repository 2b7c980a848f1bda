# hold: the buffer-input switches shared one control

- Symptom: xinv and xinl switched the buffer's input between vcm_g and vlo on the same pre/pre_b pair, so
  both conducted for a moment at each change and shorted vlo to vcm_g through two gates.
- Cause: one control for a two-way selection.
- Fix: the selection is gone. The buffer's input stays on vcm_g, and the preset is a resistive inverting
  stage around it (`notes/hold-preset-charge.md`). Every capacitor plate that moves between two sources
  has one control for each source, and the drivers keep them apart.
