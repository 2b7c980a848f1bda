# amp2: slow settling tail from the bias gates

Symptom: a 1 V step in the transfer configuration (ideal switches) took 115 ns to reach 1e-4; the last
few mV crept in over 50-100 ns.
Cause: the output swing couples through the gate-drain overlap of the 580 um output source and of the
output cascode into their gate lines. The pmos gate sat on a 10 uA diode (12 kohm, 1.4 pF, 20-30 ns) shared
with the tail, and the cascode gate on a 5 uA diode shared with the first-stage cascodes.
Fix: 40 uA diode for the output source (recovers in about 5 ns), own diode for the tail, own cascode gate
for the output stage, 2 pF on the load cascode gate. Simulated at tt: 69-79 ns.
