# ota_fc: voltage injection overstates the margin

Symptom: the stability bench read 64-71 deg for the OTA over the corners, while the same loops broken
by double injection read 57-64 deg.

Cause: the series source at inn assumes the gate is the high impedance. The 600u pair's gate
capacitance (about 0.5 pF) is not small against Cx and the switch on the network side near 100 MHz,
so the voltage ratio alone reads both the crossover and the margin high.

Fix: the ota_fc bench breaks each switched configuration (loop-hold, z, receiver, chain) by voltage
and current injection and prints the margin from both. The OTA is sized on those figures.
