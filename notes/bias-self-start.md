# bias: start-up bench passes without the start-up

- Symptom: benches/startup.sp gave the same figures with m14 (the start-up device) removed.
- Cause: at tiny currents m2 (8x m1) carries 8x m1's current with no drop on r1, so the model's leakage
  and the ramp's coupling start the core by themselves. Silicon leakage may hold it off instead.
- Fix: the bench now holds the core off as leakage may, with 10 Mohm from ptat_gate_p to the supply and
  from ptat_gate_n to ground in both copies. At tt it still starts (slow 0 us, fast 0.22 us); with m14
  deleted from spice/bias.spice the slow copy never starts. The 100 ns ramp's coupling still starts the
  fast copy at every corner, so only the slow copy catches the missing device. The bench gives a copy that
  never starts the whole 200 us after its supply's 90 % point as its settling time, which fails its row
  at every corner (tests/faults/bias_no_startup.patch).
