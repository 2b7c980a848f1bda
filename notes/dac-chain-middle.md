# dac: the radix was 4.05

- Symptom: the ledger at tt fitted a radix of 4.05 (radix_error_pct -1.2): each T4 put back 1.25 % more
  than four times the sum, which moves codes 0 and 1023 by about 25 LSB and the signed-digit worst
  transitions by 3 LSB.
- Cause: the middle of each chain (far1 with near2, far3 with near4) carries a bottom plate (37 fF) and the
  junctions of four gates, about 0.13 pF; in C that node moves by q/C, and the capacitor on the chain's
  driven end must carry its charge as well as q. Cy's VINT plate adds the same kind of charge (about 40 fF
  moving by the sum). No orientation of the MIMs avoids it: the capacitor whose o-side plate goes onto s in
  T4 must have its top plate there, so the middle always holds a bottom plate.
- Fix: a 0.2 pF capacitor switched across the o-side capacitor of each chain in C only (ch), emptied
  onto the OTA output while C1..C4 are on s (t) and left on that output otherwise (`spice/ucg_core.spice`
  xcc1, xcc2), which takes that charge back. A first version wired the same capacitors permanently from
  far1 to o1 and far3 to o2 (0.1 and 0.2 pF, since far1 is on s in T4): the ledger at tt then fitted
  radix_error_pct 0.01-0.09 %, but a capacitor floating in U1 or U2 followed its OTA's output through them,
  and that output swings about 0.1 V in every break-before-make gap; the idle B capacitor of a +-1 digit
  then joined its loop 90 mV off and came back 3 fC short (convert at tt: -40 LSB at code 256). The fix
  rests on the parasitic estimate and on how the junctions move with the corner; the corners show what is
  left.
