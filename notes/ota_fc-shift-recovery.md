# ota_fc: slow recovery of the drain bootstrap

Symptom: after a 0.5 V chain step the output settled to 1e-3 within 30 ns and then crept in with a
30 ns time constant, 1.1e-4 at 90 ns at tt.

Cause: in a slew, one side of the pair cuts off and the shields' gate capacitance kicks the shift node
by up to 0.2 V. At 2.5 uA the shift diode and its sink took tens of ns to bring it back, and the
pair's drain voltage moved with it.

Fix: 10 uA in the shift branch (a copy of the reference) and narrower shields (80u). The same step is
within 1e-4 after 57-68 ns at tt, ss_cold and ff_cold. The 10 uA leaves the tail through its own sink
and adds to the supply current.
