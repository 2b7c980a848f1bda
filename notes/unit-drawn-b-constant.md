# unit: the drawn core's B-side units carry a constant charge

- Symptom: at ff_cold the unit bench on the extracted core stops in its post script: "C3: vint steps
  -0.4585 mV up and -4.6947 mV down, expected one of each sign" (59bac24).
- Split: half the sum of each capacitor's up and down steps is the constant charge that rides on its
  units, in mV of vint (the unit is half the difference and does not see it):

  | core | corner | C1 | C2 | C3 | C4 |
  |---|---|---|---|---|---|
  | schematic | tt | -0.035 | -0.032 | -0.181 | -0.214 |
  | drawn | tt | -0.026 | -0.064 | -1.184 | -0.971 |
  | schematic | ff_cold | -0.299 | -0.279 | -1.005 | -0.848 |
  | drawn | ff_cold | -0.314 | -0.398 | -2.577 | -2.058 |

- Cause: not found. On the extraction at c5e25c9 (-2.42 mV on C3 at ff_cold) the core with every
  extracted capacitor removed still read -1.94 mV, and removing only those on a and b, on the plates and s, on the enables or on the amplifiers'
  inner nets left it between -2.9 and -2.2 mV, so most of it comes with the extracted devices. The B side is the
  one whose transfer switches and dummies sit on the near plates.
- Fix: open. The unit spread is unaffected, but the constant reaches the ledger and zero rows once the
  DAC runs on the drawn core.
