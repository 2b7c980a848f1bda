# dac: a B-side capacitor follows OTA2's output through the break-before-make gap

- Symptom: in convert at tt (372d894) a first digit of -1 (code 256) lands 0.12 mV of VINT larger at its
  Td than the charges its capacitors hold at the end of U2 (-19.5 LSB at the output); the other first
  digits land within 0.02-0.06 mV.
- Cause: at the U2-to-Td edge n3 opens and t and hb close 7-9 ns later; through that gap OTA2 has no loop
  and its output falls about 0.25 V, and far3, still on o2 through f3, drags near3 with it. near3 then
  joins S 0.25 V off, and its bottom plate and junctions (about 60 fF) put some 15 fC into Cy. The fall
  differs by about 10 mV from frame to frame (246 against 254-255 mV), 0.6 fC, which the first digit
  weighs 256 times. The same happens to near4 at the C-to-T4 edge, where f4 stays closed, and can happen
  at the middle of U1 when an idle capacitor joins its loop and f closes before n.
- Fix: open. Proposed, not yet built or run: B-side far plates off o2 in the first half of T4 and Td
  (they join after t and hb have closed, with OTA2 back in its loop), and in U1 the digit's capacitor put
  on a or b by its near plate already in the first half, so that only the far plate joins the loop at
  the middle (idle) or at U2 (unit) and no near plate ever joins a node while its far plate follows a
  moving output.
