# tg: transmission gates with pmos twice the nmos put charge on every node they open

- Symptom: the ledger of the null word at tt added -8.9 mV of vint in every T4 and ended the frame at
  0.386 V; a lone gate (nmos 2/0.45 um, pmos 4/0.40 um, 2 ns edges) opening between 8 pF and an ideal
  integrator's virtual ground at 1.5 V put +2.4 fC onto the integrator.
- Cause: at 1.5 V both devices run with a large body effect, and the pmos channel and overlap charge
  only equals the nmos one at Wp/Wn of about 2.5. Sweeping the pmos width for a 2 um nmos, the charge
  of the opening crosses zero at 5.0 um at tt, 4.8 um at ff 0 C and 5.0 um at ss 110 C (within
  0.14 fC at 5 um at all three); it moves by 3.4 fC per volt of node level per micron of nmos.
- Fix: every gate of the core, the integrator and the steps has Wp = 2.5 Wn. The null word then ends its
  frame at 1.40 V instead of 0.386 V (ledger at tt, reltol 1e-3). Gates on nodes that move with the
  signal (Cy's vint plate) stay narrow, since the voltage slope remains.
