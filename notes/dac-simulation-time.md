# dac: whole-DAC benches too slow for the sign-off run

- Symptom: about 1000 time points per clock in a frame, 10 minutes of ngspice per frame, with
  chgtol=1e-17 reltol=1e-4.
- Cause: d_cosim, an XSPICE device, makes ngspice cut trtol from 7 to 1 for the whole circuit; and a
  shared blanking window (level shifter, rc delay line, gates, a large enable driver) switched at every
  clock edge, idle ones included, re-blanking every closed switch.
- Fix: `set xtrtol=7` in [spice] init; break before make moved into each driver (the level shifter's
  weak rise, 6-13 ns over the corners), so nothing switches at a clock edge that changes no control.
  Reset and the bias wait then cost about 120 time points a clock.

## Step limit and truncation tolerance (zero bench, tt, copies of its deck at 372d894)

- Symptom: the clean-clone sign-off run at 372d894 took 94 minutes on 8 cores here (105 in the landing's
  CI); about 310 time points a clock in a frame, 66 in an idle clock, where the steps sit at the 2 ns
  limit that `tran 2n` implies.
- Runs of the zero deck, one thread each (held code-0 output, CPU time):

  | change | vout at code 0 | CPU |
  |---|---|---|
  | as committed (trtol 7, step limit 2 ns) | 498.50 mV | 318 s |
  | trtol 3.5 | 497.42 mV | 414 s |
  | trtol 14 | 494.60 mV | 234 s |
  | trtol 30 | stopped at 4.8 us, timestep too small | |
  | method=trap | 519.07 mV | 211 s |
  | KLU in place of Sparse | | over 420 s, stopped |
  | step limit 5 ns | 497.86 mV | 279 s |
  | step limit 10 ns | 495.88 mV | 266 s |

- Fix: none kept. A 5 ns step limit (`tran 2n STOP 0 5n`) cut 12 % of the CPU and landed 0.44 mV from
  the trtol 3.5 run, against 1.08 mV with the 2 ns limit, but a convert run with it stopped at 15.70 us
  (timestep too small, at the sequencer's reset input, just before a clock edge), where the same deck
  with a 3 ns or a 2 ns limit ran through; the benches keep the 2 ns limit that every sign-off run so far
  has run with. trtol stays at 7: doubling it moves the output by 3.9 mV (2 LSB), and trap rings. The
  spread of these runs, about 1 mV, is what the time discretisation leaves on a held level
  (signoff/pending, spice-accuracy).
