# dac: each frame kept a trace of the one before

- Symptom: with the same digits as the null word, a word converted after other words differed from the
  null; the first digit's Td step depended on the frame before.
- Cause: whatever the last T4 and Td of a frame left on C1..C4 (a tail of about 1e-4 of a 0.5-1 V
  transfer, and the charge its switches left) stayed there through H, idle and Z, and reached Cy at the
  next frame's first Td, at weight 256. Z left C1..C4 floating.
- Fix: in the first half of the second Z the capacitors go on S with the integrator at unity, which takes
  what was left (the plan's Z); they leave S at the middle of that phase, while S is still driven, and
  float into U1 as after every T4. Two arrangements failed first: on S through both Z phases moved the
  first digit's constant charge to +2.3 mV (E +0.2 V, words at up to 2.6 V clipped); on S in the first Z
  only, Cy's dump into a and b in the same phase left them off rest after a large word (0.46 V of vint
  lost at the first digit of the next word, which then clipped). With the second half of the second Z the
  code-512 word lands within 1.6 LSB of the null at tt (convert).
