# amp2: transfer settling at ss_hot set by the switches

Symptom: a 1 V transfer step reaches 1e-4 after 97-118 ns at ss_hot (717 ppm left at 90 ns), against
55-85 ns at the other corners, although the loop crosses over at 19.5 MHz with 79 deg.
Cause: at ss_hot the C1 and C2 branch has 1.85 kohm of switches (t 4u/8u 1.22 kohm, n 8u/16u 0.63 kohm),
a 15 ns time constant with 8 pF that the amplifier cannot shorten; s is settled while vint still follows
it. The 4u/8u gate on Cy's vint plate (1.2 kohm) adds overshoot while the output slews.
Fix: outside amp2. With that gate doubled the step becomes a clean 14 ns exponential; with the t, n and
f gates doubled instead the 0.5 V step settles in 85 ns but the others ring longer.
