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

## Charge tolerance, solver and the slow corner (zero and dnl, at 1297936)

- Symptom: the sign-off run at b1c0397 took 101 minutes in CI, about 800 CPU-minutes, and its ss_cold
  runs took about 1.5 times as long as the same runs at the other corners.
- Where the time goes (copies of the zero deck that `signoff sim` wrote, with `rusage all`): 20376
  accepted time points in 9.85 us at tt, 16605 of them inside the two frames (307 a clock); the bias
  wait and reset before them cost 46 of the run's 385 s. In a clock, a third of the points fall in the
  2 ns after the rising edge, when the controls switch, and the rest at the falling edge, the switches'
  closing edges and the step limit. A frame costs the same wherever it sits, so only fewer frames or
  cheaper time points shorten the run.
- Runs (zero at tt unless stated; CPU s of the transient, other simulations shared the machine):

  | change | figure | CPU |
  |---|---|---|
  | as committed (chgtol 1e-17, Sparse) | offset -8.390 mV | 385 s |
  | step limit 5 ns | -9.608 mV | 367 s |
  | step limit 10 ns | -9.147 mV | 375 s |
  | KLU in place of Sparse | -8.390 mV | over 630 s |
  | method=trap | stopped at 5.06 us, timestep too small | |
  | chgtol 1e-16 | -7.816 mV | 275 s |
  | chgtol 1e-15 | stopped at 7.76 us, timestep too small | |
  | ss_cold, as committed | +30.605 mV | 1060 s, of which 355 s factoring |
  | ss_cold, pivrel 1e-5 | | 816 s, of which 282 s factoring |
  | ss_cold, KLU | | over 1600 s, stopped |

  At ss_cold the run takes about the same number of time points and iterations as at tt (20761 and
  81748 against 20376 and 78626), but each factorisation takes about six times as long (Sparse's pivot
  order there fills in more); neither KLU nor a looser pivot threshold removes it.
- dnl at tt (`signoff sim signoff/maecid.toml dnl --corner tt --samples 0 -D reltol=R -D chgtol=C`), pairs
  255/256, 511/512, 767/768 in LSB:

  | reltol, chgtol | dnl pairs | wall s |
  |---|---|---|
  | 1e-3, 1e-17 (the sign-off run's) | +2.2365, -0.8478, -1.1727 | 1866 |
  | 1e-3, 1e-16 | +2.2833, -1.1034, -1.3592 | 1604 |
  | 1e-4, 1e-16 | +2.2453, -1.0027, -1.1707 | 3029 |
  | 1e-4, 1e-17 | +2.2877, -1.0374, -1.2061 | 3482 |

- Fix: none kept. chgtol 1e-16 saves 14-28 % of the CPU but moves dnl 511/512 by 0.26 LSB and zero by
  0.29 LSB against chgtol 1e-17 at the same reltol, far outside the 0.05 LSB that a change of tolerance
  must keep. Against reltol 1e-4 (chgtol 1e-17) the sign-off run's tolerance is 0.19 LSB off at 511/512
  and 1e-3 with chgtol 1e-16 0.15 LSB at 767/768, so neither is converged. The sign-off run keeps chgtol
  1e-17 and reltol 1e-3, and stays over 90 minutes.
