# tests

`python3 -m pytest -q tests` from the project root checks tools/measure.py and the model's fit, model/fit.py.

## What is tested

- read_wrdata: a hand-written DAC file (tests/cases/dac_step.txt) and a file written by ngspice 45 with
  wr_singlescale and wr_vecnames (tests/cases/pwl_step.txt, a PWL source into an RC) read back to known
  values; names are matched without regard to case. Rejected: a missing file, a directory, an empty file,
  a header only, one row, a header without time or with time twice (wrdata without wr_singlescale),
  a requested name missing, a last line cut mid-number or between fields, a short or long row, a blank
  line, non-numeric tokens (including ones Python's float() would take: `1_0`, `0x1p-1`), nan, inf,
  a repeated and a backwards time point.
- sample, held_level, settle_error_lsb, drift_lsb: known answers on steps, ramps, exponential settling
  and the ngspice file, tight enough to catch a factor of 2, a swapped sign and sampling on the wrong side
  of a step or from the wrong transition; held_level is checked to be time-weighted, not a mean of the
  samples. Each raises on a waveform that ends before the instant or window, on NaN or non-numeric data,
  and on bad windows, delays or instants.
- code_errors_lsb, endpoint_lsb, dnl_lsb, worst, unit_spread_pct: known signed answers, vref, vzero and
  lsb scaling, inputs in both orders giving one answer, ties going to the smallest key; missing codes,
  codes out of range or not integers, pairs not (c, c+1), empty inputs, mixed signs and strings raise.
- A synthetic 1024-code staircase (step 100 -> 101 made 0.25 LSB, step 511 -> 512 made 1.5 LSB, each code
  entered through a 20 LSB glitch) written in wrdata format, read back and measured through the whole
  chain, with codes stepped in ascending and in descending order: the same levels, code errors, DNL,
  endpoint LSB and worst figures either way.

- rising_edges, frame_starts, circulation_fit, digit_residuals (the ledger bench): crossings of a square
  wave at two thresholds; frames found from a synthetic feedback control at known clock edges, also with
  a late rise and with rest clocks before the first frame; a frame cut short, and NaN, must fail. The
  circulation fit recovers a known constant and radix error with either sign, catches a factor of 2 in
  the radix, and gives one answer for the circulations in either order; fewer than two circulations,
  equal sums, unequal lengths, NaN and strings raise. The digit fit recovers a known unit and each
  digit's departure, keeps a zero digit's whole difference, follows the sign of the steps, picks the
  same worst in both orders, and raises for all-zero or fractional digits, unequal lengths and inf.
- model/fit.py: the unit bench's charges (tests/cases/unit_post.log, unit errors +1, -1, +2 and -2 %)
  and the transfer loop's step (tests/cases/loops_run.log, a 10 ns time constant both from the step and
  from the crossover) read back to known values; a log cut short, a garbled number, nan, a figure printed
  twice, a missing or empty file, a negative charge, a Cy far from 8 pF and a step error of 0, below 0 or
  of the whole step must fail. A ledger written from the model's own equations, with the radix error, the
  constant and the idle digit charge of either sign, gives back each of them, the empty level, the unit
  and the four unit errors; a word with no circulation left must fail. Endpoint and best-fit INL: zero on
  a straight line of any gain, a known bump of either sign at its code, a known bow; a missing code and a
  falling line fail. The agreement's sign is checked, and the model's printout must fail when a code is
  missing, cut off, garbled or nan.
- The model in Icarus: with ideal parameters every code lands on 0.5 V + code x LSB within 1e-6 LSB; a
  +1 % error on C1 moves code 0 by -2.56 LSB and code 1023 by +2.55 LSB and leaves code 512, while the
  same error on C2 leaves code 0; a radix error of 1e-3 puts code 768 at (1 - 1e-3)^4 x 256 LSB above VCM.
  tests/model_refresh.sv holds code 1023, raises vref by 10 % and checks that the first two refreshes move
  the held word 1/K of the way to the new conversion, and that a load of code 0 replaces it.

## Known misses

None.
