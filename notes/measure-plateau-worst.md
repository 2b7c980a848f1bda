# measure: the worst code on a plateau is picked by print noise

- Symptom: a staircase with one short step gives equal code errors on all codes above it, yet worst()
  named code 257, not the first code of the plateau.
- Cause: wrdata prints 9 significant digits, so the equal errors differ by about 1e-6 LSB.
- Fix: none needed in the tool (the magnitude is right and the pick does not depend on code order);
  benches that need the code should report the first code whose error is within a tolerance of the worst.
