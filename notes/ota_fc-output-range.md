# ota_fc: output range at ss_hot, 3.0 V

- Symptom: `signoff sim signoff/maecid.toml ota_fc --corner ss_hot --samples 0` put the -6 dB points of
  the gain at 0.920 and 2.022 V (swing_lo_v, swing_hi_v), so the chain's 1.0-2.0 V had 22 mV to spare
  at the top; the gain was 86.7 dB at 2.0 V and 77.8 dB at 2.2 V.
- Cause: at 2.0 V out the pmos cascode (43u/0.7u) and the mirror below it had 0.57 and 0.42 V, each with
  0.25 V of vdsat, and the gain of the cascode falls off well before vds reaches vdsat. At the low end the
  sink, the lower cascode and the upper cascode's vdsat add to about 0.97 V.
- Fix: pmos cascodes 64.5u (vdsat down at the same 60 uA) and the lower cascodes' bias triode 6u instead
  of 7.5u, which leaves them 0.18-0.20 V, 25-55 mV above vdsat. At ss_hot the -6 dB points are 0.869
  and 2.101 V, with 89.7 dB at 1.0 V and 88.3 dB at 2.0 V. Supply current is unchanged (333 uA at tt).
  The least phase margin (receiver) fell by 0.6-0.8 deg: 59.7 (tt), 62.8 (ss_hot), 59.6 (ss_cold),
  56.5 deg (ff_cold).
- Attempts, on a copy of the bench's swing loop and then the whole bench, at ss_hot and ff_cold:
  pmos cascode l=1u, 2.017 V; pcascode bias triode l=1u, 2.076 V but 87.7 dB peak; pmos cascodes 86u
  with a 44u mirror, 0.883-2.133 V but 54.2 deg at ff_cold; the same with a 33u mirror, 55.1 deg;
  bias triode l=5u, 0.864-2.195 V but 84.9 dB at 1.0 V.
- Chain steps (`ota_fc_step`, 0.5 V each way, gates sized as in the core): the output reaches 0.502 V
  down and 0.502 V up at every corner and is within 1e-4 of the step 90 ns after each edge (worst
  4.4e-5 ss_cold, 2.2e-5 ss_hot). With the bench's former 4u/8u dump gate ss_hot left 3.2e-4 (see
  notes/ota_fc-dump-settling.md); the core's dump gates are 8u/20u.
