# dac: T4 rings and is not settled at the end of its 100 ns

- Symptom: in the ledger at tt the word's VINT overshoots in T4 (0.35 mV above its value at 100 ns,
  still falling 0.17 mV in the last 10 ns) and the following Td dips by 7 mV before it recovers. The fit
  over both frames gave a radix of 4.05 instead of 4 (radix_error_pct -1.3), and the digit steps of the
  word and the null word differed by up to 86 % of a unit.
- Cause, as first read: C1..C4 discharge through the OTA followers and their gates into the integrator's
  loop, and each OTA swings towards a rail in every break-before-make gap. Read again phase by phase, the
  tail that T4 leaves on C1..C4 stays there through U1 and U2 and reaches Cy at Td, so it is not lost
  (about 0.08 % of the sum moved from T4 to Td). The radix and the digit steps had other causes:
  `dac-chain-middle.md`, `dac-receiver-island.md`, `dac-hold-reference-drag.md`, `dac-frame-memory.md`.
- Fix: those four. What remains of this one: the last Td of a frame still leaves about 1e-3 of a large
  final T4 (0.6 V) on C1..C4 when H opens them, a candidate, not yet separated, for the 7.7 LSB at code
  1023 at tt; the
  next frame's Z now takes it off before it can reach a digit.
