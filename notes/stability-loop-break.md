# stability: loop break hid the amplifier's input capacitance

- Symptom: the receiver configuration of the OTA read 22 deg of phase margin.
- Cause: the loops were opened at the inverting input with 1 GH and 1 F, which drives the gate from an
  ideal source and removes its 0.95 pF from the network node.
- Fix: a series test source between the network node and the gate (voltage injection on the side where
  the gate is the high impedance); the same configuration reads 63 deg with the switch sizes of the core.
