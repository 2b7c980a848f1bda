# unit: no plate orientation serves both the unit step and the transfer on the A side

- Symptom: unit_skew stays at 0.4-0.5 % with C1..C4 at 0.8, 1.0, 1.2, 1.4 times drawn value.
- Cause: a receiver's plate on A (or B) moves by Vs/2 in U2, and a bottom plate there (37 fF per 8 pF
  to substrate) adds 0.92 % x scale to that unit. Turning the capacitors over puts the top plate there,
  but on the A side the other plate, which then carries the bottom plate, is the one that goes from
  OTA1's output to S in Td, and it adds Cf/C = 0.46 % to every A-side unit (37 fF against 8 pF), so A and
  B units part by as much. The B side transfers through its near plate, which stays at VCM, and could
  be turned over alone, but that leaves A and B with different parasitics on the moving node.
- Fix: open. Not made in the schematic; the drawn core can shield the A-side bottom plates or use a
  split capacitor, and the choice needs the extracted parasitics.
