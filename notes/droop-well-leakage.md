# droop: held output falls with the well leakage of the bottom-plate switches

- Symptom: at 110 C the held output falls in a straight line, by the same amount at 2.45 V and at 0.55 V:
  0.35 LSB in 100 us at tt, 0.26 at ss 3.0 V, 0.62 at ff 3.6 V (over the 0.5 LSB budget); 0.0001 at tt 27 C.
- Cause: about 14 pA flows into the island formed by the bottom plate of the held capacitor and the
  buffer's inverting input (wa, g). It comes from five pmos junctions to the vdd well: both sides of xfab
  and one side each of xsab, xfbb and xpre, about 2.8 pA each at tt 110 C. The nmos junctions add about
  0.05 pA each. Most of this leakage is the gate-edge part, which scales with the width: setting as/ad/ps/pd
  to almost zero removed only 3 %. The top plate is driven through fa, so the held level does not matter.
- Fix: the five switches on the bottom-plate side are nmos alone (1 um / 0.45 um); the node stays near 1.5 V,
  where a 3.3 V gate leaves 1.8 V of drive. `signoff sim signoff/maecid.toml droop --corner ff_cold` (110 C)
  then gives 0.0032 LSB.
