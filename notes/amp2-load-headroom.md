# amp2: mirror load squeezed by the faster first stage

Symptom: with the tail raised from 110 to 185 uA the mirror load sat at Vds 0.25 V against vdsat 0.245 V
at ss_hot.
Cause: the load and its cascode each need more vgs at 93 uA, and the 20 uA cascode gate diode (8u/4u)
still gave 1.06-1.11 V.
Fix: cascode gate diode 5u/4u at 20 uA (1.12-1.26 V): the load keeps 0.32-0.37 V at every corner.
