# driver: a global blanking window opened every closed switch at every clock

- Symptom: the hold buffer's feedback switch opened for 10 ns every 100 ns, and the first DAC runs spent
  most of their time points on the window.
- Cause: one window signal gated every driver, whether or not its control changed.
- Fix: each driver's level shifter rises slowly through its weak load (30 fF on its output) and falls
  through its wide pull-down, so a switch opens within 1-3 ns of its control and closes 7-17 ns after it;
  benches/drivers.sp prints the window (blank_ns, at least 5 ns at every corner).
