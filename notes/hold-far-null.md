# hold: a null far from vcm

- Symptom: with the null at vcm - 1.1 V the hold bench held vout 26 mV (2.4 % of the null) away from
  vcm_g + (vint_w - vint_n), and took 400 ns to settle instead of 60-130 ns. The whole DAC at tt converts
  its null 1.47 V below vcm today.
- Cause: m sits at 2 vcm - vint_n, 2.6 V here. The plates and junctions on m and the null's plate on g
  (about 33 fF in all) change their voltage by the null between sampling and hold, and an nmos with 3.3 V
  on its gate no longer conducts at 2.6 V.
- Fix: the four switches onto m are transmission gates with a 0.5 um pmos, which keeps them closed for
  any null and costs 0.09 LSB of droop in 100 us at tt 110 C (0.15 at ff). The error stays a fixed share
  of the null, a few mV once the core keeps its null within 0.1 V of vcm.
