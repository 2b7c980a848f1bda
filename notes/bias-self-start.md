# bias: start-up bench passes without the start-up

- Symptom: benches/startup.sp gives the same figures with m14 (the start-up device) removed.
- Cause: at tiny currents m2 (8x m1) carries 8x m1's current with no drop on r1, so the model's leakage
  and the ramp's coupling start the core by themselves. Silicon leakage may hold it off instead.
- Fix: the start-up was simulated with 10 M from ptat_gate_p to vdd and from ptat_gate_n to vss holding
  the core off: without m14 it stays at 0 uA on the 1 ms ramp at tt, ss 0/110 C and ff 0 C; with m14 it
  starts at every one of them, on both ramps and on a quasi-static dc ramp.
