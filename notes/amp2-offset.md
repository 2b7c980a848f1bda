# amp2: offset above its 1 mV budget

Symptom: fixed-seed mismatch at tt (250 samples) gives an input offset sigma of 1.7 mV against 1 mV.
Cause: the kit draws an absolute 3 nm length mismatch per device besides the threshold term; at
L = 0.5 um it makes the input pair alone 1.3 mV (threshold part 0.64 mV). The mirror load adds 1.2 mV.
Trade found: pair 200u/1u and load 20u/2u give 1.2 mV but cost 20 % of gain-bandwidth and 4-6 deg of
hold phase margin; left at 200u/0.5u and 40u/1u for this cut.
