# dac: T4 rings and is not settled at the end of its 100 ns

- Symptom: in the ledger at tt the word's VINT overshoots in T4 (0.35 mV above its value at 100 ns,
  still falling 0.17 mV in the last 10 ns) and the following Td dips by 7 mV before it recovers. The fit
  over both frames gives a radix of 4.05 instead of 4 (radix_error_pct -1.3), and each digit step carries
  a part that follows the running sum, so the digit steps of the word and the null word differ by up to
  86 % of a unit.
- Cause: in T4 and Td, C1 and C2 discharge through OTA1's output (about 0.55 kohm as a follower) and
  their n and t gates, and C3 and C4 likewise through OTA2: 16 pF behind each follower, whose loop was
  sized for Cx alone. The two amplifiers' loops meet on s and ring; a second kick comes from each OTA
  swinging towards a rail in the 5-8 ns break-before-make gap, when its loop is open.
- Fix: open. Halving reltol does not change it (ledger figures within 15 uV at 1e-4, 3e-4 and 1e-3).
  Wider gates alone make the ringing worse (notes/amp2-transfer-switches.md); the OTAs need a load
  that includes the transfer capacitors, or the near plates a driven node of their own.
