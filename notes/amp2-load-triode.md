# amp2: mirror load at the edge of triode

Symptom: first operating point showed the mirror load at Vds 0.196 V with vdsat 0.205 V.
Cause: cascode gate at 1.02 V and narrow (16 um) load and cascode devices.
Fix: load 40u/1u, cascodes 32u/0.45u, cascode gate diode 2u/4u at 5 uA (about 1.1 V); the load now
has 0.27-0.31 V across it at every corner.
