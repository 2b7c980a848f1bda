# bias: vgs loop with little phase margin

- Symptom: the loop m6-m7 that forces vgs across r2 had 33-40 deg of margin at a 360-560 MHz crossover.
- Cause: its only high-impedance node, ctat_drive, carried just gate and drain capacitance, so crossover
  fell on the pole at ctat_force (1/gm of m7 against m6's gate and r2's capacitance).
- Fix: 0.4 pF cap_cmim from ctat_drive to vss; crossover 11-19 MHz, margin 86-88 deg at all corners.
