# unit: the spread between the units is in the transfer, not in what the capacitors receive

- Symptom: unit_drawn 2.19 % at tt and 8.14 % at ss_hot, unit_skew 2.96 % and 14.1 % (fa1d4b9).
- Split: the unit bench now reads each capacitor's charge from its plates at the end of U2 (received)
  and sets it against the step of vint (transferred). Run with `signoff sim signoff/maecid.toml unit
  --corner C --samples 0` and the same for unit_skew:

  | bench | corner | received spread | transfer spread | transfer of C1, C2, C3, C4 |
  |---|---|---|---|---|
  | unit, 4086f12 | tt | 0.12 % | 1.76 % | +1.83, +0.71, +0.08, +0.06 % |
  | unit, fa1d4b9 | tt | 1.38 % | 1.80 % | +1.85, +0.73, +0.04, +0.05 % |
  | unit, fa1d4b9 | ss_hot | 1.29 % | 7.78 % | +6.13, -0.07, -1.70, -1.67 % |
  | unit_skew, fa1d4b9 | tt | 1.55 % | 3.17 % | +2.16, +0.72, -0.87, -1.02 % |
  | unit_skew, fa1d4b9 | ss_hot | 1.49 % | 14.19 % | +7.29, -0.01, -5.60, -6.72 % |

- Cause: the transfer is the larger part at both corners. The A side delivers more than it received and
  C1, whose far plate is the chain middle, most of all; at ss_hot the B side delivers less, and less the
  larger the capacitor. What the capacitors receive differs mainly in C3 (+1.3 %), which carries the
  dummy of t3 on near3 since fa1d4b9; on 4086f12 the received units agreed within 0.12 %.
- Fix: open. The transfer is where the A and B sides differ (far plate against near plate to s), which
  is what a differential integrator or delivery through the plate that sat on the virtual ground would
  change; neither is built.
