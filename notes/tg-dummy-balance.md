# tg: a width ratio cancels the switch charge at tt only; dummies of one type track the corners

- Symptom: on 4086f12 the ledger (`signoff sim signoff/maecid.toml ledger --corner C --samples 0`) gave
  circulation_mv 0.92 at tt and 4.64 at ss_hot, and the null word ended its frame at 1.245 V (tt),
  1.197 V (ss_hot) and 0.845 V (ff_cold, circulation_mv 5.36, from the same deck run with more nodes saved).
- Cause: every gate had Wp = 2.5 Wn, which balances the nmos channel charge against the pmos one at one
  supply and corner. The nmos overdrive at a 1.5 V node follows vdd and the pmos one does not, so at
  3.6 V and at 3.0 V each 8/20 um gate leaves several fC. A lone gate opening between 8 pF and an ideal
  source at 1.5 V, with the real driver: source side -0.67, -3.28, +1.58 fC and capacitor side -1.44,
  +1.74, -4.25 fC at tt, ss_hot and ff_cold; with a half-size dummy of each type on the source side the
  source side gets -0.99, -0.80, -1.27 fC.
- The largest single term at ff_cold was cy's own charge: it changed by 2.1 mV (about 17 fC) while the
  transfer gates and cy's feedback gates opened on the same edge, because whatever the transfer gates put
  on s before cy's gates are fully open is still integrated onto cy.
- Fix: `spice/tg_dummy.spice`, half-size nmos and pmos with drain and source on the node, the nmos gate
  on the switch's enb and the pmos gate on its en, so that each dummy turns on at the edge on which the
  switch's other device turns off. They sit on s (t, i, ir), on y2 (i, d), on near1 (n1) and on near3
  (n3, t). Committed as fa1d4b9.

## Attempts (ledger, null word and code 890)

| attempt | corner | circulation_mv | radix_error_pct | unit_mv | null vint at h2 | word vint at h2 |
|---|---|---|---|---|---|---|
| 4086f12, width ratio | tt | 0.919 | -0.156 | 2.058 | 1.245 V | 1.992 V |
| 4086f12, width ratio | ss_hot | 4.643 | +4.495 | 2.031 | 1.197 V | 1.154 V |
| 4086f12, width ratio | ff_cold | 5.361 | -0.375 | 1.979 | 0.845 V | 1.621 V |
| A: nmos dummy from a local inverter after en, on s, y2, near1, near3, a and b | ff_cold | 2.436 | -0.391 | 2.053 | 0.897 V | 1.696 V |
| A | ss_hot | 5.417 | +4.634 | 1.996 | 1.209 V | 1.183 V |
| B: A without the dummies on a and b | ff_cold | 4.413 | -0.371 | 1.974 | 0.706 V | 1.484 V |
| C3: B with dummies on the moving plates too | ff_cold | 2.434 | -1.425 | 1.989 | 0.995 V | 1.814 V |
| C5: as fa1d4b9 with dummies on the moving plates too | ff_cold | 0.105 | -1.415 | 1.991 | 1.277 V | 2.098 V |
| fa1d4b9: B with the nmos dummy on enb | tt | 0.393 | -0.200 | 2.095 | 1.529 V | 2.281 V |
| fa1d4b9 | ss_hot | 8.726 | +5.011 | 4.462 | 1.059 V | 0.683 V |
| fa1d4b9 | ff_cold | 0.223 | -0.420 | 1.986 | 1.501 V | 2.283 V |
| fa1d4b9 | ss_cold | 0.448 | +0.561 | 1.784 | 1.453 V | 2.165 V |
| D: fa1d4b9 with d1, d2 and their dummy at 16/40 um | ss_hot | 4.771 | +4.175 | 1.315 | 1.244 V | 1.378 V |
| D | ff_cold | 3.343 | -0.480 | 2.042 | 1.807 V | 2.592 V |
| E: fa1d4b9 without the dummy of t3 on near3 | tt | 0.687 | -0.209 | 2.083 | 1.464 V | 2.213 V |
| E | ff_cold | 1.918 | -0.442 | 1.983 | 1.382 V | 2.162 V |
| E | ss_hot | 10.382 | +5.241 | 5.495 | 1.005 V | 0.508 V |

The rows at 4086f12 tt and ss_hot and at fa1d4b9 (all four corners) come from `signoff sim`; the others are the deck that
`signoff sim` wrote for that corner, run with `ngspice -b run.sp` with more nodes saved, the circuit edited
in that deck, and `benches/ledger.py` on its output. Attempt A moved the unit by 3.7 % (the dummies' gate
capacitance on a and b steps with every unit), and the dummies on the moving plates put the radix error
past 1.4 %, so neither was kept.

Attempt D halved what cy keeps at the end of C at ss_hot but upset the balance at ff_cold, and attempt E
shows that the dummy of t3 on near3 carries much of the balance, although its gate capacitance rides on
b whenever C3 takes a unit (C3 receives 1.3 % more than C1, C2 and C4 in the unit bench at tt).

- Open: at ss_hot the C phase does not finish the dump of cy. At the end of C cy still holds 3.9 % of
  the sum (time constant about 25 ns; d1 and d2 drop some 40 % of cy's voltage, the OTA loops the rest),
  so the radix error is +5 % and the fitted constant there follows the settling. At small sums the
  constant a circulation at ss_hot is about +0.5 mV on 4086f12 and on fa1d4b9 alike.
