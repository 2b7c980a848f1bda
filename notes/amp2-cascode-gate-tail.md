# amp2: slow tail from the load cascode gate

Symptom: after a 1 V transfer step the output crept by 30-50 ppm between 100 and 200 ns.
Cause: slewing kicks the load cascode gate by 5 mV through the cascodes' gate capacitance; with 2 pF on
a 5 uA diode it recovered with a time constant near 90 ns and moved the mirror with it.
Fix: 20 uA in the cascode and driver-cascode gate diodes and 0.5 pF on the cascode gate (about 6 ns).
The rest of the creep was the bench's own dc path into Cy, see amp2-step-drift.
