# amp2: compensation into the cascode node rang

Symptom: with the Miller capacitor (0.7 pF) taken to the source of the load cascode, the open-loop gain
peaked by 15-20 dB at 150-250 MHz and the phase margin came out negative at 3 pF and 10 pF.
Cause: the local loop through the cascode (gm about 0.8 mS) is underdamped; its damping needs a cascode
gm of several mS at these loads.
Fix: plain Miller capacitor on the first-stage output with a series poly resistor (1 kohm) for a
left-half-plane zero.
