# dac: whole-DAC benches too slow for the sign-off run

- Symptom: about 1000 time points per clock in a frame, 10 minutes of ngspice per frame, with
  chgtol=1e-17 reltol=1e-4.
- Cause: d_cosim, an XSPICE device, makes ngspice cut trtol from 7 to 1 for the whole circuit; and a
  shared blanking window (level shifter, rc delay line, gates, a large enable driver) switched at every
  clock edge, idle ones included, re-blanking every closed switch.
- Fix: `set xtrtol=7` in [spice] init; break before make moved into each driver (the level shifter's
  weak rise, 6-13 ns over the corners), so nothing switches at a clock edge that changes no control.
  Reset and the bias wait then cost about 120 time points a clock.
