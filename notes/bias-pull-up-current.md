# bias: start-up pull-up drew more than expected

- Symptom: the start-up pull-up (one sg13_hv_pmos w=0.5u l=20u, gate at vss) drew 2.3 uA at tt, 3.2 uA at
  ff 0 C 3.6 V, a tenth of the block's supply.
- Cause: with its gate at vss the thick-oxide pmos sees 2.6 V of overdrive.
- Fix: four w=0.5u l=50u devices in series: 0.23 uA at tt, 0.32 uA worst (ff, 0 C, 3.6 V); m13 still
  holds kick below 4 mV once the reference runs.
