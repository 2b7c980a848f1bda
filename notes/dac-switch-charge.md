# dac: switch charge drives the integrator to its low rail

- Symptom: every code is held near 0.02-0.09 V at tt (zero: -410 mV; codes 256-1023 at the low rail).
  A debug run of the zero bench showed vint stepping by 4.1 to 5.7 times per circulation instead of 4,
  each T4 adding about -10 mV of vint on top of four times the previous sum.
- At ss_hot (convert bench) codes 512, 768, 1023 give 0.63, 1.09, 1.65 V: close to the right slope under a
  constant -0.87 V, which fits a charge that is the same in every circulation.
- Cause: the transfer switches onto the summing node (t) and Cy's feedback and dump switches (i, d) were
  widened to 4-16 um nmos for settling; their channel charge at each opening lands on s or on Cy, the same
  in every digit, and a constant charge a circulation is multiplied by up to 85 (4^3 + 4^2 + 4 + 1).
  The budget is 10 uV of vint a digit; this is a thousand times that. The unit is also 10 % above
  LSB x Cy, since the ladder's vs was not yet set from the measured unit (17.27 fC against 15.64 fC).
- Fix: open. Narrower, charge-balanced switches on s and on Cy's plates (nmos and pmos sized for equal
  channel charge at 1.5 V), opening the s-side switch of each capacitor after the other plate's (bottom-plate
  order), and a vs tap of 7.09 mV. A variant with 1-2 um gates on s and Cy did not reach an operating point
  (a start from zero supplies, as the benches now use, avoids that).
