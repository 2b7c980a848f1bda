# unit: no operating point at tt

- Symptom: in the CI run at 372d894 the unit and unit_skew benches gave no value at tt: gmin and source
  stepping and then the transient operating point failed, with the bias's ptat_gate_n named; at the
  other corners the operating point came only from ngspice's transient fallback.
- Cause: the benches started with the full supply and reference applied, where the self-biased bias has
  two stable states and the solver has no start.
- Fix: supply and reference ramp up from zero in the first 300 ns, where the operating point is
  trivial, and the bias starts as it does in the DAC; it has settled by the rest at 1 us. At tt the
  benches then read 2.60 % (unit_skew) and 1.84 % (unit) (`signoff sim signoff/maecid.toml unit
  unit_skew --corner tt --samples 0`, uncommitted tree on 4095f20).
