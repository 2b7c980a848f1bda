# hold: sampling a word near the top of the range kicks vcm

- Symptom: the hold bench holds a word sampled at vint 2.47 V about 220 mV low at ss_hot (frames 2 and
  3; -217.8 mV on 5772b80 as well, so not from the null's new gates), and 51-54 mV low at the ss_bcs_rc
  crossing (doc/crossings.md); within 4 mV at tt.
- Cause: the word capacitor's bottom plate samples onto vcm through xwb0, which pulls vcm up about 65 mV
  at ss_hot; vcm's divider (2 kohm at the tap, 10 pF, wcs resistors) leaves it about 51 mV high when the
  bottom plate opens, and that error is held.
- Fix: open. A stiffer vcm, or a sampling tap of its own for the hold's bottom plates (ladder and the
  hold's schedule), is the candidate.
