# ota_fc: chain settling set by the dump gate

Symptom: ota_fc_step leaves 1.9e-4 of a 0.5 V chain step at 90 ns at ss_hot, against 1.6e-5 at tt.

Cause: after the slew, Cy's charge drains through its dump gate into a, whose impedance is 1/gm of the
OTA at any frequency well above its dominant pole, so the tail is Cy (R_dump + 1/gm), about 11 ns at
ss_hot (dump gate 4u/8u, gm 1.45 mS). With a 10 ohm source in place of the gate the same step leaves
3e-5. In the core Cy is dumped between a and b through two gates and two OTAs, which doubles the time
constant. The same 1/gm is in series with every transfer that passes through a (Td, T4).

Fix: not in the OTA within its 0.35 mA. Wider dump gates, or gm held near 3 mS, bring the chain
within 1e-4 at ss_hot.
