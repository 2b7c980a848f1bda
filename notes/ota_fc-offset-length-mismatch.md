# ota_fc: input offset from length mismatch

Symptom: with each input transistor drawn as one multi-finger device (900u/0.5u, 48 fingers), the
unity-follower offset over 40 mismatch samples at tt had a sigma of 1.5 mV. At l = 0.4u it was 2.2 mV.
Avt alone predicts about 0.4 mV.

Cause: the kit draws a 3 nm length deviation once per instance, whatever its area or finger count.
The hv pmos threshold moves steeply with length near its minimum. A 3 nm shift of one input device
moves the offset by 1.4 mV at l = 0.4u and by 0.8 mV at l = 0.5u.

Fix: l = 0.5u, and each input device is twelve separate 75u units, as a common-centroid layout
draws them. The mirror pmos are four units a side and the sinks five. Offset sigma is 0.78 mV
over 200 samples at tt (input pair 0.47 mV, sinks 0.26 mV, mirror 0.33 mV).
