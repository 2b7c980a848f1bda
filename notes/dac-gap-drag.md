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
- Fix: open. Two switch orders were built and run (`signoff sim signoff/maecid.toml ledger --corner tt
  --samples 0`, on 63ee56a with the sequencer changed), and both were taken out again:
  - attempt 1, f3 and f4 open in the first half of T4 and of Td, closed at the middle: ledger_digit
    487 % (from 19.6 %), unit -2.1 mV. The four-fold transfer of the b side then has only the second
    50 ns of T4: at the end of T4 of digit 0 vint still rose 17 mV in 5 ns, and C3 and C4 kept 30 mV
    each, which the next Td delivered (+43 mV for a digit of -2).
  - attempt 2, the same in Td only: ledger_digit 23.2 %, digit residuals -159, -363, -28, +58, -472 uV
    (from -183, -282, -28, +48, -397), and the null's Td step grew from 0.75-0.89 to 1.06-1.34 mV, which
    the circulations carried to a null vint 237 mV above vcm (from 80 mV).
  A different cure is needed: the far plates must stay on o2 for the whole transfer.
- Later finding: the code-256 error itself came from the frame before, through Cy's dump in Z
  (notes/dac-cy-dump.md); with that fixed, convert_typical is 3.5 LSB at tt. The drag through the gap
  is still there; its share of the A-B difference that ledger_digit shows has not been separated.
