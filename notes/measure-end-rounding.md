# measure: an instant summed from floats overshoots the last time point

- Symptom: with a strict bound, sampling at 0.4u + 1.6u on a waveform ending at 2u fails as outside it.
- Cause: the sum is 2.0000000000000003e-06, a few ulps past the last time point.
- Fix: instants within 1e-9 of the waveform span beyond either end count as the end point; anything
  further still raises, so a waveform cut short by even one time step is never clamped.
