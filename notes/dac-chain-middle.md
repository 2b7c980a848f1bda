# dac: the radix was 4.05

- Symptom: the ledger at tt fitted a radix of 4.05 (radix_error_pct -1.2): each T4 put back 1.25 % more
  than four times the sum, which moves codes 0 and 1023 by about 25 LSB and the signed-digit worst
  transitions by 3 LSB.
- Cause: the middle of each chain (far1 with near2, far3 with near4) carries a bottom plate (37 fF) and the
  junctions of four gates, about 0.13 pF; in C that node moves by q/C, and the capacitor on the chain's
  driven end must carry its charge as well as q. Cy's VINT plate adds the same kind of charge (about 40 fF
  moving by the sum). No orientation of the MIMs avoids it: the capacitor whose o-side plate goes onto s in
  T4 must have its top plate there, so the middle always holds a bottom plate.
- Fix: a capacitor from each chain's middle to its driven end (`spice/ucg_core.spice` xcc1, xcc2), which
  takes that charge back: on the b side it is across C4 only in C, on the a side also across C1 in T4, so
  it is half the size there (0.1 and 0.2 pF). The ledger at tt fits radix_error_pct 0.01-0.09 %. It rests
  on the parasitic estimate and on how junctions move with the corner; the corners show what is left.
