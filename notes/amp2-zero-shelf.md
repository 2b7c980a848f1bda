# amp2: nulling resistor too large

Symptom: with 1.4-1.8 kohm in series with the Miller capacitor the 1-3 pF crossover jumped from about
100 MHz to 400 MHz at ff_cold and the phase margin fell to 10-40 deg; 10 pF looked fine.
Cause: above the zero the gain flattens at gm1 x (Rz - 1/gm6); when that shelf nears 0 dB a light load
crosses over out at the pole set by Rz and the first-stage node.
Fix: keep gm1 x (Rz - 1/gm6) near 0.6 at the fast corner: Rz = 1 kohm (rppd w=2u l=7.5u).
