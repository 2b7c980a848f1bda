# dac: no operating point for the whole DAC

- Symptom: ngspice found no operating point (gmin and source stepping failed, then the transient
  operating point), and a start from zero volts took minutes per microsecond.
- Cause: at the operating point the sequencer's bridges give all zeros, which opened every switch:
  every capacitor plate floated and every amplifier ran open loop. A series resistor in each supply made
  the solver fail as well.
- Fix: the controls of the switches that are closed in the safe state are active low, so all zeros is the
  safe state (every capacitor shorted, every amplifier at unity, vout on vlo); the supplies go through
  0 V current meters instead of resistors. The bias references of the stability bench also need every
  output loaded, and that bench needs rshunt for its floating plates.
