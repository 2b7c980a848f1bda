# dac: the hold's reference dragged the integrator's

- Symptom: in convert at tt the word at code 512 (every digit 0, as the null word) came out 49-69 mV away
  from the null, and the first digit's Td step of each word differed from the null's by 0.16-0.26 mV. VCM
  fell by about 0.1 mV over the first six phases of every word frame and stayed flat through the null.
- Cause: vcm_h was vcm through 20 kohm into 10 pF; the hold buffer's input and sampling kicks moved vcm_h
  by about 10 mV at each H, and its 0.2 us recovery pulled vcm through the resistor by a tenth of that
  (2 kohm against 20 kohm). C1..C4 were put at rest on S in Z and transfer onto S at Td: a 0.11 mV move of
  S between the two is 32 pF x 0.11 mV, 0.46 mV of VINT at weight 256.
- Fix: vcm_h from its own 0.75 vref divider (four equal rppd units, 20 kohm at the tap) with the same
  10 pF (`spice/ladder.spice`); the buffer's kicks no longer reach vcm.
