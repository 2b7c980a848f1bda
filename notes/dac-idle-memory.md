# dac: a word reads differently after an idle word than after a null

- Symptom: the dnl pairs in both orders (doc/accuracy.md, make accuracy at 9b68ad4, tt) flip sign with
  the order at 511/512 (-1.46 against +1.47 LSB at reltol 1e-4) and 767/768 (-1.03 against +0.97), but
  not at 255/256 (-0.14 against +0.11). The mean of the two orders, the circuit's own step, is within
  0.02 LSB of zero at every pair.
- Reading: 255 is converted back to back with the null frame, every later word after about 0.5 us of
  rest with Cy in the feedback at the previous word's vint. With a memory m of the previous word's level,
  511/512 reads m(511) - m(256) in one order and m(256) - m(512) in the other, which fits a slope of about
  -0.006 LSB a code (-1.47 LSB over 255 codes); over a full-scale change that is about 5 LSB, the size of
  the settle row's 4.7 LSB at tt (CI run, fe08cd9).
- Cause: not found. Z1 shorts Cy round its own loop and C1..C4 rest on s through 150 ns, so the memory
  sits in a node that Z does not reset (the integrator's or the hold's references, the hold's word
  capacitors, the bias); a copy of the dnl deck with those nodes saved should show which one moves with
  the previous word.
- Fix: open (pending rows dnl, settle).
