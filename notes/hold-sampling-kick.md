# hold: sampling charge on vcm

- Symptom: in the hold bench at tt, connecting a hold capacitor at H1 pulls vcm by up to 210 mV, and 140 ns
  later, when the vcm side opens, vcm is still 5-17 mV away. Words then hold a gain-like error of about
  0.2 % (3.7 mV over 1.9 V); with vcm driven stiffly the same words are within 1-3 mV of each other.
- Cause: a hold capacitor's change of charge, up to 2 pF x 2 V, flows into vcm, which is 3.75 kohm and
  10 pF (37 ns); the capacitor cannot follow vcm's slope through its switches.
- Fix in the hold: the capacitor samples through H1 and H2 and its vcm side opens at the middle of H2,
  with C1..C4 off s so that vint follows vcm alone. The rest needs the ladder: a sampling reference that
  settles from a 4 pC step to within 0.05 mV/ns of slope in 140 ns and to 0.2 uV before the next frame's
  first Td (700 ns), for example vcm at 2 kohm or less with 10 pF, or a tap of its own for the hold.
