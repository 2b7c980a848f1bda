# unit: capacitor plates share names with the switch enables

Symptom: benches/unit.sp at tt sends vint to 3.3 V as soon as the integrator leaves unity; every
unit step is below 0.01 mV.
Cause: inside spice/ucg_core.spice the plates of C1..C4 are named n1..n4 and f1..f4, the same names as
the enable ports of the n and f switches. Each plate is wired to its switch's enable line, and a closed
switch ties a, b, o1, o2 or s to a 0 / 3.3 V control.
Fix (open, in spice/ucg_core.spice): give the plates their own names (near1..near4, far1..far4).
Simulated at tt on a copy with only that renaming: unit spread 0.130 %, unit_skew spread 0.194 %.
