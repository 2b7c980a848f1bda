# ota_fc: input charge rides on the unit

Symptom: the unit bench read 17.27 fC at tt against Cx.Vs = 15.64 fC, and the excess moved with the corner.

Cause: in loop-hold, inn follows inp and the tail follows both, so the pair's gate-source and gate-bulk
capacitance is bootstrapped. The gate-drain overlap (0.17 fF per um of hv pmos width) is not, because the
fold node stays put. The twelve 75u units a side put 169 fF/V on a (ota_fc_step, old netlist).

Fix: the pair's drains are cascoded by two pmos shields whose gates sit a diode drop below the tail
(shift diode, 10 uA), so the drains follow the tail too. The pair is one 600u device a side.
ota_fc_step reads 5.3-6.0 fF/V over the four corners. The unit bench reads 16.6 fC at tt, so the
remaining excess comes from the core's own parasitics on a.
