# ota_fc: phase margin at beta = 1 with 2 pF

Symptom: the first cut, at 116 MHz into 4 pF, had 43 deg of phase margin open loop with 2 pF
(inp driven). A unity-feedback loop gain with inn driven gives 54 deg for the same circuit.

Cause: two non-dominant poles near 0.4-0.7 GHz against a 170 MHz crossover. (1) The folding node
carries the input pair's drain junction and gate-drain overlap (0.17 fF/um of width), and the
overlap is multiplied by the gain of about 1 from inn to the folding node. (2) The mirror node,
through which half of the signal passes. The hv pmos needs about 900u a side for 3.3 mS inside the
current budget.

Fix: 2.5 uA bias stacks, with the current saved given to the cascode branches (78 uA). Minimum-length
mirror, four 7u units a side. A narrower upper cascode (30u) puts less capacitance on out, and out
capacitance forms a pole with a series gate. The phase margin is 54.5 deg at tt and 52-58 deg over
the corners, against a 60 deg target. It is 49-56 deg with 1 kohm gates in the switched feedback
configurations. With the 1u/2u transmission gate (2.6 kohm at 1.5 V) it falls to 42-46 deg in the
receiver configuration, where two gates are in series. The gates in the feedback paths need to be
near 1 kohm.
