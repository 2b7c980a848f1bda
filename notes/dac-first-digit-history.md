# dac: the first digit's U1 followed the second Z, every other digit's followed T4

- Symptom: every first digit came out about 3 % small against the later digits (notes/dac-cy-dump.md),
  and vs had been raised by 2.8 % for the average gain, which left d3..d0 about 3 % heavy; at 127/128 the
  digits are (0, 2, 0, 0, -1) against (1, -2, 0, 0, 0), so dnl_worst read 6.42 LSB at tt (CI run, fe08cd9).
- Cause: d4's U1 began from the second Z (Cy on a and b with the integrator at unity, C1..C4 leaving s at
  its middle), the others from T4 (Cy in the feedback, C1..C4 on s). The switches that open at the Z2-U1
  edge are not those that open at the T4-U1 edge, so the first unit took other charge.
- Fix: the second Z repeats a circulation's C and T4. Its first half has Cy on a and b with the
  integrator at unity and C1..C4 on s, its second half the pattern of T4 (seq_cases checks it against
  the second half of every T4; it fails on the sequencer before). frame_starts now reads the
  integrator's unity switch from its rise spacing, since it is low for only 1.5 phases at a frame's start.
- Ledger at tt (`signoff sim signoff/maecid.toml ledger --corner tt --samples 0`, 4086f12): the constant a
  circulation fell from 3.54 to 0.92 mV, ledger_digit from 19.0 to 13.8 %, the radix error is -0.16 %,
  and the unit is 2.058 mV against an LSB of 1.953 mV (+5.4 %): the raise of vs for the first digit now
  overshoots, and vs must be set again from the measured unit once the switch balance is settled.
