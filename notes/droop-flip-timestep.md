# droop: the transient stops after the flip at ff_cold 110 C

- Symptom: in the CI run at 372d894 the droop bench gave no value at ff_cold, 110 C: "timestep too
  small" at 3.509 us, 87 ns after the word capacitor flipped, with the node pr named.
- Cause: a numerical stall, not the circuit: the high copy's output was slewing past its 2.45 V level
  (2.335, 2.445, 2.511 V on steps of 4.4 and 2.4 ns) when ngspice's step collapsed. A copy of the deck
  with reltol 1e-4, or with KLU, or with a 10 ns step limit instead of 100 ns, all ran through
  (3.52 us reached, outputs within 10 mV of each other).
- Fix: the bench's step limit is 10 ns.
