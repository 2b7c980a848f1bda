# amp2: transfer settling with the core's gates

- Symptom: `amp2_loops` as committed used gates the integrator and the core do not have (t1, t2 4u/8u,
  i2 16u/32u, f 8u/16u, ir 2u/4u). With every gate sized as in spice/integrator.spice and
  spice/ucg_core.spice (i1 4u/10u, i2 8u/20u, t and n 8u/20u, f 4u/10u, ir 4u/10u), the 1 V transfer
  step leaves 116.8 (tt), 2098 (ss_hot), 236.4 (ss_cold) and 9.6 ppm (ff_cold) 90 ns after its edge,
  against 100 ppm; the old gates gave 64.8, 717, 97.7 and 4.6 ppm. The loop itself is sound: 17.2 MHz
  with 72.5 deg at ss_hot, 24.9 MHz with 73.1 deg at tt.
- Cause: Cy's path (i1 and i2, about 1.8 kohm at ss_hot) puts a zero at 1/(R Cy), near 11 MHz, into vint's
  response, and the receivers' gates (t + n, about 1.2 kohm with 8 pF) a pole near 17 MHz. vint overshoots
  the 1 V step by about 0.2 V after the slew and rings down at about 12 MHz. With ideal gates the step
  settles to 10 ppm at ss_hot; with i2 at 16u/40u and the rest as in the core, 142 ppm.
- Attempts on amp2 (a copy of the bench's transfer step at ss_hot, margins from the whole bench at
  ff_cold): Miller capacitor 22u, 179 ppm but the holding loop at 48 deg; 80 output fingers with 24u,
  288 ppm and 59.9 deg; 80 fingers with 22u, 144 ppm; tail and Miller capacitor both 1.5x, 3070 ppm;
  80 fingers alone, 1978 ppm; zero resistor 8.5u, 2164 ppm. None reaches 100 ppm at ss_hot with 60 deg
  at beta = 1, so amp2 is unchanged.
- Fix: not in amp2. Cy's gates want a lower resistance (i2 at 16u/40u or more, i1 wider, with the
  moving-plate budget of i1 on vint re-checked), or the transfer a longer phase.
