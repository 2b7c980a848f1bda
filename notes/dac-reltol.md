# dac: reltol 1e-3 moves the held difference by 2.3 LSB

- Symptom: with `chgtol=1e-17 reltol=1e-4` a whole-DAC run costs about twice the CPU time of reltol 1e-3,
  and the sign-off run's 56 whole-DAC runs would take about two hours on 8 cores.
- Check: the ledger bench at tt (null word and code 890) was run at reltol 1e-4, 3e-4 and 1e-3 with the
  same circuit (the charge-balanced gates, the first-cut OTA and amp2, the 64-clock wait). The fitted
  figures agree: unit 2.0629 / 2.0650 / 2.0677 mV, radix error -1.260 / -1.261 / -1.263 %, constant a
  circulation 3.976 / 3.980 / 3.989 mV. VINT at the end of each frame does not: the word's VINT less the
  null's is 541.89 / 542.78 / 546.43 mV, 0.46 and 2.3 LSB off the 1e-4 value. Both frames move the same
  way by about 2.3 mV, so most of it is common to the null and the word, but not all.
- Cause: the OTAs swing towards a rail in each break-before-make gap (notes/dac-transfer-ringing.md), and
  picocoulombs of charge slosh through 8 pF while the solver's relative tolerance sets how closely each
  step conserves it.
- Fix: the sign-off run uses reltol 1e-3 so that it finishes within CI's time, and every whole-DAC figure
  carries this 2.3 LSB uncertainty until the swings are removed. The 0.05 LSB agreement with 1e-4 that
  adopting 1e-3 asks for is not shown; it stands open on signoff/pending.
