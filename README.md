# maecid

maecid is a 10-bit charge-domain DAC on IHP SG13G2 that sets the voltage-identification (VID) reference of
a processor's adaptive-voltage-scaling regulator: vout = 0.5 V + code x VREF / 1024, 0.5 to 2.5 V in
1.953 mV steps at VREF = 2.000 V. Its linearity does not rest on matched capacitors: a capacitor Cx is
stepped between the virtual grounds of two OTAs, which copy the same unit charge onto whichever storage
capacitor each holds in its loop, and the running sum is multiplied by four by copying it onto four
capacitors at once. A word is five radix-4 signed digits, converted in a 27-phase frame (2.7 us at 10 MHz).
Whatever a frame adds independently of the code is cancelled by a null conversion: the sequencer also
converts a word of all-zero digits, and the flip-around hold holds VCM + VINT(word) - VINT(null).

This is a first cut at the typical corner: every block is transistors, nothing is drawn yet, and the
conversion meets its accuracy row at tt (3.8 LSB) but not yet at the other corners, with mismatch, or in
dnl and settling. The results table says which rows are met.

## Block diagram

```
            code[9:0], load, clk, rst_n (1.2 V)
                         |
                 +-------v--------+      ctl[30:0]      +-------------------+
                 | maecid_seq     |--------------------->| 31 x (kit buffer, |
                 | (SystemVerilog,|  busy               |  level shifter,   |
                 |  d_cosim)      |---> busy            |  driver)          |
                 +----------------+                     +---------+---------+
                                                                  | switch enables, 3.3 V
  vref --> ladder --> vs_hi vcm_g vs_lo                            v
             |   vcm, vcm_h       |           +------------------------------+
             |         +----------v---------+ | ucg_core                     |
             |         |  OTA1 --a--Cx--b-- OTA2 <-> C1 C2 on a, C3 C4 on b |
             |         +----------+---------+ +--------------+---------------+
             |                    | s (summing node)         |
             |         +----------v---------+                |
             +-------->| integrator (amp2,  |<--- Cy dumped between a and b
                       |  Cy = 8 pF)        |
                       +----------+---------+
                                  | vint
                       +----------v-------------------+
                       | hold (amp2; two word and two |---> vout (regulator input: 10 pF || 1 Mohm)
                       |  null 2 pF capacitors)       |
                       +------------------------------+
   bias (beta multiplier): OTA1, OTA2, integrator, hold      monitor: vddl valid, resets the sequencer
```

## Results

Every figure is the schematic's, with estimated wire loads; nothing is drawn or extracted yet. "CI run" is
`bash .ci/run` on a clean clone with an empty HOME (`signoff run signoff/maecid.toml`, reltol 1e-3, see
`notes/dac-reltol.md`) at commit fe08cd9, verdict SIGNOFF OPEN (every row that misses is on `signoff/pending`), 89 minutes on 8 cores.

| row | limit | figure | corner | run |
|---|---|---|---|---|
| convert_typical | <= 8 LSB | met: 3.79 LSB (codes 0 -2.5, 256 +3.7, 512 -1.5, 768 +3.3, 1023 -3.8) | tt | CI run |
| convert | <= 8 LSB | met at tt; missed: 341 (ss_hot), 142 (ss_cold), 237 LSB (ff_cold) | every corner | CI run |
| zero | +-15 mV | met at tt: -5.0 mV; missed: +667 (ss_hot), +278 (ss_cold), +464 mV (ff_cold) | every corner | CI run |
| zero_mismatch | +-15 mV | missed: -16.2 mV (sample 3); -16.2 to +3.1 mV over the 16 samples | tt | CI run |
| dnl | <= 0.5 LSB | missed: 1.54 (tt), 229 (ss_hot), 62.8 (ss_cold), 8.8 LSB (ff_cold) | every corner | CI run |
| dnl_mismatch | <= 0.5 LSB | missed: 0.78 to 3.84 LSB over the 8 samples | tt | CI run |
| dnl_worst (project) | <= 0.5 LSB | missed: 6.42 (tt), 181 (ss_hot), 99.7 (ss_cold), 13.0 LSB (ff_cold) | every corner | CI run |
| settle | <= 0.5 LSB | missed: 4.73 (tt), 729 (ss_hot), 60.4 (ss_cold), 10.1 LSB (ff_cold) | every corner | CI run |
| ledger_circulation (project) | <= 0.3 mV | missed: 3.54 mV | tt | CI run |
| ledger_digit (project) | <= 0.1 % | missed: 19.0 %; radix error -0.13 % | tt | CI run |
| droop | <= 0.5 LSB | met: 0.125 (tt), 0.135 (ss_hot, ss_cold), 0.162 LSB (ff_cold) | every corner, 110 C | CI run |
| power | <= 10 mW | met: 7.34 mW | tt | CI run |
| unit_skew | <= 0.1 % | missed: 2.59 (tt), 13.8 (ss_hot), 8.25 (ss_cold), 0.94 % (ff_cold) | every corner | CI run |
| unit_drawn | <= 0.1 % | no layout; schematic 1.77 (tt), 7.86 (ss_hot), 5.30 (ss_cold), 0.88 % (ff_cold) | every corner | CI run |
| pm_ota | >= 45 deg | met: 64.2-70.5 deg | every corner | CI run (copies of the switch networks, `notes/stability-real-blocks.md`) |
| pm_integrator | >= 45 deg | met: 70.9-73.5 deg | every corner | as above |
| pm_buffer | >= 45 deg | met: 76.4-86.4 deg | every corner | as above |
| startup_slow, startup_fast | <= 20 us | met: 0 us, 0.17-0.40 us | every corner | CI run |
| powerup (project) | <= 50 mV | met: 8.5 (tt), 12.0 (ss_hot), 8.2 (ss_cold), 10.5 mV (ff_cold) | every corner | CI run |
| drivers_blank (project) | >= 5 ns | met: 5.78-13.3 ns | every corner | CI run |
| sequencer_cases (project) | 0 | met: 0 failures | | CI run |
| inl, model_agreement, sequencer_bench, sequencer_reset, flow_* | | not built yet | | |

One conversion of code 300 at tt (`make code CODE=300`, ad7f734, before the repairs above) held 0.9525 V against 1.0859 V; not run again since.

What the conversion at tt was missing, and what was done (each in `notes/`): a unit digit's receiver
floated as an island that kept its switches' opening charge, which an idle capacitor did not
(`dac-receiver-island.md`: every U1 now starts alike, the step and the idle capacitors follow at its
middle); the chain's middle node made every T4 take 4.05 times the sum (`dac-chain-middle.md`: a 0.2 pF
capacitor switched across the chain's o-side capacitor in C); the hold buffer's reference dragged the
integrator's for a microsecond after each H (`dac-hold-reference-drag.md`: its own divider); and each frame
kept on C1..C4 what the last one left (`dac-frame-memory.md`: C1..C4 on S in the first half of the second
Z); and Cy, emptied through OTA1 and OTA2 in Z, left them slewing into the next frame's reset, so that
a word's first digit depended on the word before (`dac-cy-dump.md`: Cy now empties round its own loop in
Z, C1..C4 rest for 150 ns, and the ladder's vs was raised 2.8 % for the unit's gain). What is left at
tt: a unit on the A side and one on the B side differ by a constant (ledger_digit 19.0 %, CI run), and
each circulation adds 3.54 mV that only the null cancels; the corners miss by far, since the switch charges,
the compensation and the gain were set at tt.

The CI run took 89 minutes on 8 cores (`time bash .ci/run`: 586 CPU-minutes; the spec check 5334 s),
against 94 for the last landing. Each bench's runs and CPU minutes, from the run folders' ngspice times
(frames: a null and the words listed in `benches/dac.py`; dnl_worst starts about an hour in and sets the
end):

| bench | frames a run | runs | CPU-minutes | longest run, minutes |
|---|---|---|---|---|
| dnl | 7 | 12 | 225 | 27.4 |
| zero | 2 | 20 | 114 | 8.9 |
| dnl_worst | 9 | 4 | 90 | 31.5 |
| convert | 6 | 4 | 71 | 24.7 |
| settle | 5 | 4 | 51 | 17.3 |
| powerup | 2 | 4 | 24 | 8.0 |
| ledger, power | 2 | 1 each | 4.7 each | 4.7 |
| unit, unit_skew, droop, startup, stability, drivers | | 4 each | under 1.2 each | 0.3 |

## Running it

Tools the project needs: ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog, the IHP SG13G2
kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's
sign-off command. Its last line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means
that everything that failed is on `signoff/pending`.

One code converted at the typical corner, printing vout, its ideal value and the error in LSB (about
five minutes of CPU):

    make code CODE=300

The tests (the measurement code's tests, then `signoff run`, whole, on each configuration in `signoff/`):

    make test

`.ci/run` installs what these use and runs `make test`. `make sim BENCH=NAME CORNER=tt` runs one bench of
`signoff/maecid.toml` while designing. `make lock` refreshes the committed copy of the locked limits;
nothing that `make test` runs reads outside the project.

Three sweeps are kept out of the sign-off run for their length, and their results are committed:
`make accuracy` runs dnl with each pair in both orders, zero and the ledger at tt at reltol 1e-3, 1e-4
and 3e-5 and writes `doc/accuracy.md` (about 250 CPU-minutes); `make crossings` runs each block's
shortest bench at the crossings of the supply, temperature and process ranges that no locked corner
covers and writes `doc/crossings.md`; `make stability-blocks CORNER=tt` reads every amplifier's loop on
the real blocks in each switched configuration (about 19 minutes a corner).

## Layout of the project

| path | contents |
|---|---|
| `spice/` | one block a file: `ota_fc`, `amp2`, `bias`, `tg`, `tg_dummy`, `lvlshift`, `driver`, `monitor`, `ladder`, `ucg_core`, `integrator`, `hold`, and the top `maecid` |
| `rtl/` | the sequencer `maecid_seq.sv` and its d_cosim shell |
| `benches/` | one ngspice deck a row, their post scripts, `dac.py` (load schedules and a clock model of the sequencer), `seq_cases.sv` |
| `tools/measure.py` | waveform measurements (DNL, unit spread, settling, drift, the ledger's fits), tested in `tests/` |
| `signoff/` | `maecid.toml`, the locked `maecid.limits.toml`, `pending` |
| `sweeps/` | runs kept out of the sign-off run: `code.toml` (`make code`), `accuracy.toml` and `accuracy.py`, `crossings.toml` and `crossings.py`, `stability.toml`, with `runs.py` which they share |
| `doc/` | `design_review.rst` (the review table and the status of each fix), `datasheet.md`, and the generated `accuracy.md` and `crossings.md` |
| `notes/` | one note a design failure met: symptom, cause, fix |
