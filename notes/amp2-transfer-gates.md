# amp2: transfer phase margin set by the switch resistance

Symptom: the transfer configuration (8 pF from out to inn, 32 pF to VCM, 2 pF at out) rang for more than
100 ns after a 1 V step with 2 kohm of switches in series with the 8 pF.
Cause: the switches and the 6.4 pF series capacitance make a feedback pole at 12 MHz (2 x 1 kohm) or
4.8 MHz (2 x 2.6 kohm, the gate in spice/tg.spice at 1.5 V), below the 18 MHz loop crossover.
Loop gain simulated at tt / ff_cold: ideal switches 81 / 79 deg; 600 ohm 62 / 57 deg; 2 kohm 42 / 37 deg;
5.2 kohm 27 / 24 deg. Fix is outside the amplifier: at most about 500 ohm of switch in that path.
