# dac: a word's charge, dumped through OTA1 and OTA2 in Z, reached the next frame's first digit

- Symptom: in convert at tt (372d894) code 256 landed 19.5 LSB low: its first digit of -1 was 7.5 %
  larger than the others (vint, word against null, at the end of its Td: -2.078 mV against 1.918-1.933 mV
  a unit for -2, +1 and +2), in a frame that followed code 0.
- Cause: the first Z emptied Cy between a and b, through OTA1 and OTA2 on their loop-holds. After a word
  that leaves vint 0.9 V from vcm, 7 pC passed through the two amplifiers, which slewed and had not
  settled when the second Z put C1..C4 at rest; and 50 ns at rest was too short for C1..C4 to settle
  anyway. At the middle of the second Z, C1 held -0.25 mV in the frame after code 0 against -0.41 to
  -0.47 mV after the other words (a copy of the convert deck with the core's nodes saved, 4095f20), 1.3 fC,
  about 8 % of a unit; in the first word after the null, where the preset's release also moves vref by
  0.1 mV, C3 held 0.19 mV less than in the null.
- Fix: in the first Z, Cy stays in the feedback (i) with the integrator at unity (ir), so that its
  charge goes round its own loop and never through OTA1 and OTA2; in the second, Cy's plates go on a and
  b (d), so that it starts the frame from a - b, the reference every C dumps it against; C1..C4 are at
  rest on s through the first Z and the first half of the second, 150 ns. C1 and C3 at the middle of the
  second Z then agree to 0.001 and 0.003 mV in every frame of convert (with Cy in the feedback through
  both Z). What was left was a gain, every first digit 3 % small (-0.057 to -0.063 mV a unit), and a
  digit of +-1 0.036 mV away from one of +-2; vs was raised by 2.8 % for the gain (xrs1, xrs2 from
  1.417 to 1.465 um: 7.30 to 7.51 mV). convert_typical 3.8 LSB at tt (codes 0 -2.5, 256 +3.7, 512 -1.5,
  768 +3.3, 1023 -3.8 LSB), zero -5.0 mV, its 16 mismatch samples -16.2 to +3.1 mV, one outside (`signoff sim
  signoff/maecid.toml convert --corner tt --samples 0`, and zero with its samples, on the tree committed
  with this note).
- Kept only in part: with Cy in the feedback through both Z (reset to 0 V instead of to a - b), the
  zero bench's mismatch samples at tt gave +129, +488, -30, +136, +742, -17 and +315 mV (7 of 16 run
  before it was stopped), against -10.6 to +0.5 mV before: every C dumps Cy against a - b, the offset
  difference of OTA1 and OTA2, so a Cy that starts the frame at 0 V carries that offset through all four
  circulations, 256 times, and the null's vint leaves the range where the subtraction holds.
- Tried first (recorded, not kept), at tt: Cy emptied in the first Z only, on a and b (d) in the second:
  convert_typical 14.5 LSB, zero about -28 mV; Cy in the feedback through both Z, C1..C4 at rest only in
  the first half of the second: 19.2 LSB, C1 and C3 still off by 0.08 and 0.07 mV in the first word
  after the null; the same as kept, before vs was raised: 17.3 LSB (codes 0 +10.7, 1023 -17.3), zero
  +20.9 mV.
