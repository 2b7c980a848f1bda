# amp2: voltage injection overstated the switched loops

Symptom: a series test source alone showed the unity and hold loops crossing 0 dB again at 0.5-5 GHz,
and at their first crossing read 7-22 deg more margin than the loop has (the old hold buffer 58 deg
against 41 deg at tt).
Cause: the switches in the feedback path (1-7 kohm) are not small against the input pair's gate at
crossover, so v(net)/v(in) contains the impedance ratio as well as the loop gain.
Fix: benches/amp2_loops.sp runs a second ac analysis with a test current into the gate side and
combines the two (Middlebrook).
