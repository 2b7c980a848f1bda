# unit: b-side units small with the near plate floating in u1

Symptom: with C3 / C4 receiving while their far plate stayed on o2 and their near plate floated in u1,
the b-side units came out 1.2 % below the a-side ones at tt (16.47 against 16.68 fC).
Cause: the floating near plate carries about 40 fF to substrate (bottom plate and switch junctions).
As b moves by vs/2 in u1, that parasitic takes 0.16 fC from the capacitor.
Fix: drive the b side as the a side mirrored: in u1 the receiver's near plate sits on b and its far
plate (3 fF) floats; u2 closes the far plate onto o2. The two sides now agree within 0.13 %.
