# amp2: hold buffer margin into the regulator's input

Symptom: with the sizes it shared with the integrator the hold buffer read 41 deg (flip-around) and 43 deg (following vlo)
at tt, 38 deg at ff_cold, in benches/amp2_loops.sp.
Cause: 10 pF on the output puts the second pole near 110 MHz, and the 1 um nmos switches in the feedback
(3 kohm at tt, 7 kohm at ss_hot) add a pole with the 0.3 pF gate of the input pair.
Fix: the hold instance takes source_fingers=28 miller_side=52u zero_length=7.5u (4.1 pF, 290 uA in the
output stage, 0.57 mA in all). Crossover 27-55 MHz, margin 65-77 deg and gain margin 14-16 dB at the four corners.
